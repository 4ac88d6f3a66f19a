import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import simnetlist  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "simnetlist_block.spice"


def convert(tmp_path, names=None, text=None):
    source = tmp_path / "block.spice"
    source.write_text(text if text is not None else CASE.read_text())
    target = tmp_path / "block_sim.spice"
    simnetlist.convert(str(source), str(target), 0.5e-15, names)
    return source, target


def devices(target):
    lines = target.read_text().splitlines()
    return {line.split()[0]: line for line in lines if line[:1] in "Xx"}


def capacitors(target):
    lines = target.read_text().splitlines()
    return {frozenset(line.split()[1:3]) for line in lines if line.startswith("C")}


def test_merge_keeps_junctions_of_each_net(tmp_path):
    source, target = convert(tmp_path)
    merged = devices(target)
    assert sum("ng=2" in line for line in merged.values()) == 2
    rows, moved = simnetlist.compare(str(source), str(target))
    assert moved == []
    areas = {row[0]: row[2] for row in rows}
    # o1p is the drain of one finger and the source of the other
    assert areas["o1p"] == pytest.approx((1.5e-12, 1.5e-12))
    assert areas["tail"] == pytest.approx((10.5e-12, 10.5e-12))


def test_moved_junction_is_caught(tmp_path):
    source, target = convert(tmp_path)
    target.write_text(target.read_text().replace("ad=3.4e-13", "ad=3e-13"))
    _, moved = simnetlist.compare(str(source), str(target))
    assert moved == ["p1gb"]


def test_clock_coupling_kept_and_quiet_one_dropped(tmp_path):
    _, target = convert(tmp_path)
    kept = capacitors(target)
    assert frozenset(("phi1", "o1p")) in kept
    # p1gb is switching because phi1 drives it to the rails
    assert frozenset(("p1gb", "wgn")) in kept
    assert frozenset(("o1p", "o1n")) not in kept
    assert frozenset(("vbias", "tail")) not in kept
    assert frozenset(("vbias", "o1p")) in kept


def test_switching_nets_grow_from_the_ports(tmp_path):
    _, body, _, ports = simnetlist.split(str(CASE))
    _, transistors, _ = simnetlist.elements(body)
    assert simnetlist.switching(ports, transistors) == {"phi1", "p1gb"}


def test_named_pair_keeps_its_path(tmp_path):
    _, target = convert(tmp_path, {"xota.xpairp": ("o1p", "wgp"), "xota.xpairn": ("o1n", "wgn")})
    merged = devices(target)
    assert " wgp " in merged["xota.xpairp"] and "ng=2" in merged["xota.xpairp"]
    assert " wgn " in merged["xota.xpairn"] and "ng=2" in merged["xota.xpairn"]


def test_name_without_its_device_fails(tmp_path):
    with pytest.raises(ValueError):
        convert(tmp_path, {"xota.xpairp": ("o1p", "wgn")})


def test_main_prints_each_net(tmp_path, capsys):
    target = tmp_path / "block_sim.spice"
    assert simnetlist.main([str(CASE), str(target)]) == 0
    text = capsys.readouterr().out
    assert "junction bound: 0.1%" in text
    assert any(line.split()[:1] == ["o1p"] for line in text.splitlines())


@pytest.mark.parametrize("old, new", [
    ("Cw2 o1p o1n 1e-16", "Cw2 o1p o1n 1x-16"),
    ("Cw2 o1p o1n 1e-16", "Cw2 o1p o1n"),
    (" ad=3p", " ad=three"),
    (" ps=8u w=5u", " w=5u"),
    (".ends block", ""),
    ("phi1 wgp", "clk wgp"),
])
def test_garbled_input_fails(tmp_path, old, new):
    source = tmp_path / "block.spice"
    text = CASE.read_text()
    assert old in text
    source.write_text(text.replace(old, new, 1))
    target = tmp_path / "block_sim.spice"
    assert simnetlist.main([str(source), str(target)]) == 1
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    target = tmp_path / "block_sim.spice"
    assert simnetlist.main([str(tmp_path / "absent.spice"), str(target)]) == 1
    assert not target.exists()
