#!/usr/bin/env python3
"""Simulation netlist of a drawn block from Magic's extraction.

Parallel fingers of one width become one device with ng fingers, which the
kit's model evaluates finger by finger at the same width (mismatch of the sum is
unchanged, since the kit's mismatch scales with the area of the one device); a
plain wider device would lose the narrow-width effects of 1 um units. Shorted dummy
capacitors go, and wiring capacitors under a threshold go unless they couple a
switching net into a sensitive one. The whole-filter benches spend their time per
Newton iteration, which these set.
"""
import argparse
import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAILS = ("avdd", "vss", "0")

# relative change of a net's junction area or perimeter that fails the merge
JUNCTION_BOUND = 1e-3

# integ2's clock and logic ports
LOGIC_PORTS = re.compile(r"phi[12]e?b?|cmpclk|cmp|rst|clr|half|trim\d")

# high-impedance analog nets of integ2, with ota2's and the comparator's own
SENSITIVE = re.compile(r"(o1|wg|c2t|c2b|v2)[pn]|(xota_)?cmref|cmfb|xcmp_(source|drain[pn]|decision[pn])")

# twins named otherwise than by a last p or n: the comparator's latch and output, the dac's code lines
NAMED_TWINS = {"hold": "heldn", "srm1": "srm2", "cmp": "cmpb"}
CODE_TWINS = (("bar", "true"), ("true", "bar"))

# c2's bottom plates swing with v1 and count as aggressors onto its top plates
PLATES = re.compile(r"c2b[pn]")
TOPS = re.compile(r"c2t[pn]")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    try:
        return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise ValueError(f"not a number: {text}") from None


def joined(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def split(path):
    header, body, footer = [], [], []
    inside = False
    for line in joined(path):
        if line.lower().startswith(".subckt"):
            inside = True
            header.append(line)
        elif line.lower().startswith(".ends"):
            inside = False
            footer.append(line)
        elif inside:
            body.append(line)
        elif not footer:
            header.append(line)
        else:
            footer.append(line)
    ports = [line.split()[2:] for line in header if line.lower().startswith(".subckt")]
    if len(ports) != 1 or not body or not footer:
        raise ValueError(f"{path}: not one subcircuit with a body")
    return header, body, footer, [port for port in ports[0] if "=" not in port]


def parameters(name, fields):
    try:
        return dict(item.split("=", 1) for item in fields)
    except ValueError:
        raise ValueError(f"{name}: parameters not of the form key=value") from None


def elements(body):
    """Capacitors as (name, a, b, farads, line), transistors as (name, nodes, model, params), other lines as read."""
    capacitors, transistors, others = [], [], []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        name = fields[0]
        if name[0] in "Cc":
            if len(fields) < 4:
                raise ValueError(f"{name}: capacitor without a value")
            capacitors.append((name, fields[1], fields[2], number(fields[3]), line))
        elif name[0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
            params = parameters(name, fields[6:])
            for field in ("w", "l") + JUNCTION:
                if field not in params:
                    raise ValueError(f"{name}: no {field}")
                number(params[field])
            transistors.append((name, fields[1:5], fields[5], params))
        else:
            others.append(line)
    return capacitors, transistors, others


def switching(ports, transistors):
    """Nets that swing rail to rail: integ2's logic ports and the gates built from them.

    A net joins when a transistor with a switching gate ties it to a rail or to
    another switching net, and when it is the gate of a transistor that ties a
    switching net to a rail (which reaches the comparator's latch from its output).
    Sensitive nets never join: the comparator's reset pulls its front end to vss
    on the clock, but those nodes are the ones watched.
    """
    nets = {port for port in ports if LOGIC_PORTS.fullmatch(port)}
    if not nets:
        raise ValueError("no clock or logic port, so no coupling could be kept")
    grown = True
    while grown:
        grown = False
        for _, (drain, gate, source, _), _, _ in transistors:
            found = set()
            for one, other in ((drain, source), (source, drain)):
                if gate in nets and (other in RAILS or other in nets):
                    found.add(one)
                if one in nets and one not in RAILS and other in RAILS:
                    found.add(gate)
            for net in found - nets:
                if net not in RAILS and not SENSITIVE.fullmatch(net):
                    nets.add(net)
                    grown = True
    return nets


def twin_leaf(leaf):
    """The name of a net's twin on the other side, and the side of the net itself, or (None, None)."""
    for first, second in NAMED_TWINS.items():
        if leaf == first:
            return second, "p"
        if leaf == second:
            return first, "n"
    for first, second in CODE_TWINS:
        if leaf.startswith(first):
            return second + leaf[len(first):], "p" if first == "bar" else "n"
    match = re.fullmatch(r"(.*)([pn])([^pn]*)", leaf)
    if not match:
        return None, None
    head, side, tail = match.groups()
    return head + ("n" if side == "p" else "p") + tail, side


def watched(aggressor, victim, nets):
    if not SENSITIVE.fullmatch(victim):
        return False
    return aggressor in nets or bool(PLATES.fullmatch(aggressor) and TOPS.fullmatch(victim))


def census(path):
    """Wiring capacitance and junction area and perimeter of every net."""
    _, body, _, _ = split(path)
    capacitors, transistors, _ = elements(body)
    wiring, area, perimeter = {}, {}, {}
    for _, one, other, value, _ in capacitors:
        if one != other:
            for net in (one, other):
                wiring[net] = wiring.get(net, 0.0) + value
    for _, (drain, _, source, _), _, params in transistors:
        for net, size, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
            area[net] = area.get(net, 0.0) + number(params[size])
            perimeter[net] = perimeter.get(net, 0.0) + number(params[edge])
    return wiring, area, perimeter


def compare(source, target):
    """Rows of (net, wiring, area, perimeter), each as (magic, simulation), and the nets past the bound."""
    before = census(source)
    after = census(target)
    nets = sorted(set().union(*before, *after))
    rows, moved = [], []
    for net in nets:
        row = [net]
        for old, new in zip(before, after):
            row.append((old.get(net, 0.0), new.get(net, 0.0)))
        rows.append(row)
        for old, new in row[2:]:
            if abs(new - old) > JUNCTION_BOUND * abs(old) + 1e-18:
                moved.append(net)
                break
    return rows, moved


def convert(source, target, threshold, names=None):
    header, body, footer, ports = split(source)
    capacitors, transistors, others = elements(body)
    nets = switching(ports, transistors)

    kept = []
    total = dropped = 0.0
    coupled = 0
    for _, one, other, value, line in capacitors:
        total += value
        if value < threshold:
            if not (watched(one, other, nets) or watched(other, one, nets)):
                dropped += value
                continue
            coupled += 1
        kept.append(line)
    if total and (total - dropped) < 0.5 * total:
        raise ValueError("fewer than half of the extracted capacitance would remain")

    # fingers of one device may swap drain and source, so junctions are summed per net
    merged = {}
    order = []
    fingers = 0
    for name, (drain, gate, source_node, bulk), model, params in transistors:
        if "ng" in params or "m" in params:
            raise ValueError(f"{name}: ng or m in the extracted netlist")
        ends = tuple(sorted((drain, source_node)))
        key = (ends, gate, bulk, model, params["l"], params["w"])
        if key not in merged:
            merged[key] = {"nodes": [name, drain, gate, source_node, bulk, model], "params": params,
                           "count": 0, "w": 0.0, "area": {}, "perimeter": {}}
            order.append(key)
        else:
            fingers += 1
        device = merged[key]
        device["count"] += 1
        device["w"] += number(params["w"])
        for net, size, edge in ((drain, "ad", "pd"), (source_node, "as", "ps")):
            device["area"][net] = device["area"].get(net, 0.0) + number(params[size])
            device["perimeter"][net] = device["perimeter"].get(net, 0.0) + number(params[edge])

    dummies = 0
    lines = []
    for line in others:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 3 and fields[3] == "cap_cmim" and fields[1] == fields[2]:
            dummies += 1
        else:
            lines.append(line)

    # named devices keep their schematic path, so that a bench's alter reaches them
    for name, (drain, gate) in (names or {}).items():
        found = [key for key in order if drain in key[0] and key[1] == gate]
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} merged devices with drain {drain} and gate {gate}")
        merged[found[0]]["nodes"][0] = name

    with open(target, "w") as out:
        out.write(f"* generated by scripts/simnetlist.py from {source}: parallel fingers merged with the junctions\n")
        out.write(f"* of each net kept, {dummies} shorted dummy capacitors and {dropped * 1e15:.1f} of {total * 1e15:.1f} fF "
                  f"of quiet wiring under {threshold * 1e15:g} fF dropped\n")
        for line in header:
            out.write(line + "\n")
        for key in order:
            device = merged[key]
            _, drain, _, source_node, _, _ = device["nodes"]
            values = {"w": device["w"]}
            if drain == source_node:
                values["ad"] = values["as"] = device["area"][drain] / 2
                values["pd"] = values["ps"] = device["perimeter"][drain] / 2
            else:
                values["ad"] = device["area"][drain]
                values["as"] = device["area"][source_node]
                values["pd"] = device["perimeter"][drain]
                values["ps"] = device["perimeter"][source_node]
            text = " ".join(device["nodes"])
            for field, value in device["params"].items():
                text += f" {field}={values[field]:.6g}" if field in values else f" {field}={value}"
            if device["count"] > 1:
                text += f" ng={device['count']}"
            out.write(text + "\n")
        for line in lines:
            out.write(line + "\n")
        for line in kept:
            out.write(line + "\n")
        for line in footer:
            out.write(line + "\n")
    return {"devices": len(order), "fingers": fingers, "dummies": dummies, "total": total,
            "dropped": dropped, "coupled": coupled, "capacitors": len(kept), "switching": nets}


def report(rows, moved):
    print(f"{'net':<20} {'wiring fF':>19} {'junction um2':>19} {'perimeter um':>19}")
    print(f"{'':<20} {'magic':>9} {'sim':>9} {'magic':>9} {'sim':>9} {'magic':>9} {'sim':>9}")
    for net, wiring, area, perimeter in rows:
        text = f"{net:<20}"
        for (old, new), scale in ((wiring, 1e15), (area, 1e12), (perimeter, 1e6)):
            text += f" {old * scale:9.3f} {new * scale:9.3f}"
        if net in moved:
            text += "  moved"
        print(text)
    print(f"junction bound: {JUNCTION_BOUND:.1%} of each net's area and perimeter")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--threshold", type=float, default=0.5e-15)
    parser.add_argument("--name", action="append", default=[], metavar="PATH=DRAIN,GATE",
                        help="instance name for the merged device on these nets")
    args = parser.parse_args(argv)
    try:
        names = {}
        for item in args.name:
            path, _, nets = item.partition("=")
            drain, _, gate = nets.partition(",")
            if not (path and drain and gate):
                raise ValueError(f"--name {item}: expected PATH=DRAIN,GATE")
            names[path] = (drain, gate)
        result = convert(args.source, args.target, args.threshold, names)
        rows, moved = compare(args.source, args.target)
    except (OSError, ValueError, KeyError) as error:
        print(f"simnetlist: {error}", file=sys.stderr)
        if os.path.exists(args.target):
            os.remove(args.target)
        return 1

    report(rows, moved)
    print(f"simnetlist: {result['devices']} transistors ({result['fingers']} fingers merged), "
          f"{result['dummies']} dummies dropped, {result['capacitors']} wiring capacitors kept "
          f"({result['coupled']} of them under the threshold, from a switching net), "
          f"{(result['total'] - result['dropped']) * 1e15:.1f} of {result['total'] * 1e15:.1f} fF kept")
    if moved:
        # the netlist is removed so that make does not take it as built
        os.remove(args.target)
        print(f"simnetlist: junctions moved on {len(moved)} nets: {' '.join(moved)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
