import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import couplings  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "couplings_block.spice"


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_pairs_and_worst(capsys):
    found, wiring, nets = couplings.couplings(str(CASE))
    paired, single = couplings.pairs(found, wiring, nets)
    table = {(first[0], first[1], second[0], second[1]): difference for first, second, difference in paired}
    assert table == pytest.approx({
        ("p1eg", "c2tp", "p1eg", "c2tn"): 0.81e-15,
        ("phi2", "o1p", "phi2", "o1n"): 0.3e-15,
        ("c2bn", "c2tp", "c2bp", "c2tn"): 0.02e-15,
        ("phi1", "v2p", "phi1", "v2n"): 0.02e-15,
    })
    assert single == []

    assert couplings.main([str(CASE)]) == 1
    result = figures(capsys.readouterr().out)
    assert result["bound_ff"] == "0.05"
    assert result["worst_pair_ff"] == "0.810"
    assert result["pairs_over"] == "2"


def test_matched_pairs_pass(tmp_path, capsys):
    text = CASE.read_text()
    for old, new in (("Cw1 p1eg c2tn 4.6e-17", "Cw1 p1eg c2tn 8.3e-16"), ("Cw8 vbias o1n 1e-15", "Cw8 phi2 o1n 2.8e-16")):
        assert old in text
        text = text.replace(old, new)
    source = tmp_path / "block.spice"
    source.write_text(text)
    assert couplings.main([str(source)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["pairs_over"] == "0"
    assert result["worst_pair_ff"] == "0.026"


def test_twins_by_name():
    nets = {"xcmp_outpb", "xcmp_outnb", "xcmp_drainn", "xcmp_drainp", "c2tp", "c2tn", "phi1", "p1eg"}
    assert couplings.twin("xcmp_outpb", nets) == "xcmp_outnb"
    assert couplings.twin("xcmp_drainn", nets) == "xcmp_drainp"
    assert couplings.twin("c2tn", nets) == "c2tp"
    assert couplings.twin("phi1", nets) is None
    assert couplings.twin("p1eg", nets) is None


@pytest.mark.parametrize("old, new", [
    ("Cw4 phi1 v2p 1e-16", "Cw4 phi1 v2p 1e-1x"),
    (".subckt block", "* .subckt block"),
    ("phi1 phi2", "clk1 clk2"),
])
def test_garbled_input_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    source = tmp_path / "block.spice"
    source.write_text(text.replace(old, new))
    assert couplings.main([str(source)]) == 2


def test_missing_input_fails(tmp_path):
    assert couplings.main([str(tmp_path / "absent.spice")]) == 2


def test_latch_and_code_twins():
    nets = {"xcmp_hold", "xcmp_heldn", "xcmp_srm1", "xcmp_srm2", "cmp", "cmpb", "xdac_bar3", "xdac_true3"}
    assert couplings.twin("xcmp_hold", nets) == "xcmp_heldn"
    assert couplings.twin("xcmp_srm2", nets) == "xcmp_srm1"
    assert couplings.twin("cmp", nets) == "cmpb"
    assert couplings.twin("xdac_true3", nets) == "xdac_bar3"


def test_code_lines_listed_not_bounded(tmp_path, capsys):
    text = CASE.read_text().replace("Cw6 phi2 o1p 3e-16", "Cw6 trim3 o1p 3e-16").replace("phi1 phi2 v1p", "phi1 phi2 trim3 v1p")
    source = tmp_path / "block.spice"
    source.write_text(text)
    assert couplings.main([str(source)]) == 1
    out = capsys.readouterr().out
    assert any(line.startswith("trim3") and line.endswith("code") for line in out.splitlines())
    assert figures(out)["pairs_over"] == "1"


def test_victim_without_twin_is_listed_alone(tmp_path, capsys):
    text = CASE.read_text().replace("Cw7 vbias o1p 5e-15", "Cw7 phi2 xota_cmref 5e-15")
    source = tmp_path / "block.spice"
    source.write_text(text)
    found, wiring, nets = couplings.couplings(str(source))
    paired, single = couplings.pairs(found, wiring, nets)
    assert ("phi2", "xota_cmref", 5e-15) in single
    assert all("xota_cmref" not in (first[1], second[1]) for first, second, _ in paired)
