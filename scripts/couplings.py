#!/usr/bin/env python3
import argparse
import re
import sys

import simnetlist

# largest p/n difference of a pair
BOUND = 0.05e-15

# the dac's code lines change only at a decision, in the cycle that sets clr, and the clear in the next phi1
# shorts o1 and v2, so their kick does not reach a decision or the trimmed filter. listed, not bounded
CODE = re.compile(r"trim\d|half|xdac_(true|bar)\w*")


def swapped(net):
    """The net's twin by name, and the side of the net itself."""
    prefix, _, leaf = net.rpartition("_")
    other, side = simnetlist.twin_leaf(leaf)
    if other is None:
        return None, None
    return (prefix + "_" if prefix else "") + other, side


def twin(net, nets):
    other, _ = swapped(net)
    return other if other in nets else None


def couplings(path):
    _, body, _, ports = simnetlist.split(path)
    capacitors, transistors, _ = simnetlist.elements(body)
    switching = simnetlist.switching(ports, transistors)

    wiring = {}
    nets = set()
    for _, one, other, value, _ in capacitors:
        nets.update((one, other))
        if one != other:
            key = frozenset((one, other))
            wiring[key] = wiring.get(key, 0.0) + value
    for _, terminals, _, _ in transistors:
        nets.update(terminals)

    found = []
    for key, value in wiring.items():
        one, other = sorted(key)
        for aggressor, victim in ((one, other), (other, one)):
            if simnetlist.watched(aggressor, victim, switching):
                found.append((aggressor, victim, value))
    return found, wiring, nets


def pairs(found, wiring, nets):
    seen = set()
    paired, single = [], []
    for aggressor, victim, value in found:
        if (aggressor, victim) in seen:
            continue
        # a victim without a twin, such as cmref, is listed alone: a kick there is common to both sides
        mate = (twin(aggressor, nets) or aggressor, twin(victim, nets) or victim)
        if mate[1] == victim:
            single.append((aggressor, victim, value))
            continue
        seen.update(((aggressor, victim), mate))
        # a twin that magic did not extract counts as 0 fF
        other = wiring.get(frozenset(mate), 0.0)
        sides = [(aggressor, victim, value), (*mate, other)]
        # the p side goes first: by the victim, or by the aggressor where the victim has no twin
        named = 1 if mate[1] != victim else 0
        sides.sort(key=lambda side: swapped(side[named])[1] != "p")
        paired.append((sides[0], sides[1], abs(value - other)))
    paired.sort(key=lambda pair: -pair[2])
    single.sort(key=lambda one: -one[2])
    return paired, single


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction", help="magic's netlist, build/extracted/integ2.spice")
    args = parser.parse_args(argv)
    try:
        found, wiring, nets = couplings(args.extraction)
        paired, single = pairs(found, wiring, nets)
    except (OSError, ValueError, KeyError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 2
    if not paired:
        print("couplings: no coupling of a p/n pair found", file=sys.stderr)
        return 2

    print(f"{'aggressor':<14} {'victim':<16} {'fF':>8}   {'aggressor':<14} {'victim':<16} {'fF':>8} {'difference':>10}")
    for (aggressor, victim, value), (mate, mate_victim, other), difference in paired:
        flag = "  code" if CODE.fullmatch(aggressor) else "  over" if difference > BOUND else ""
        print(f"{aggressor:<14} {victim:<16} {value * 1e15:8.3f}   {mate:<14} {mate_victim:<16} "
              f"{other * 1e15:8.3f} {difference * 1e15:10.3f}{flag}")
    if single:
        print("\ncouplings without a twin:")
        for aggressor, victim, value in single:
            print(f"{aggressor:<14} {victim:<16} {value * 1e15:8.3f}")

    bounded = [pair[2] for pair in paired if not CODE.fullmatch(pair[0][0])]
    over = sum(1 for difference in bounded if difference > BOUND)
    print(f"\nbound_ff = {BOUND * 1e15:g}")
    print(f"pairs = {len(paired)}")
    print(f"worst_pair_ff = {max(bounded) * 1e15:.3f}")
    print(f"pairs_over = {over}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
