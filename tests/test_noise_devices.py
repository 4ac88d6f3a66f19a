import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise_devices  # noqa: E402

FREQUENCY = np.logspace(3, 11, 321)
# flat densities in V/rtHz
PAIR, LOAD, SWITCH = 3e-9, 2e-9, 1e-9

NETLIST = """* extracted
.subckt integ2 o1p o1n v2p v2n wgp wgn avdd vss
X34 o1p xota_loadgate vss vss sg13_lv_nmos w=6.4e-05 l=8u ng=8
X41 xota_zerop o1p vss rppd w=1e-06 l=2.3e-05
X12 avdd xota_sourcegate v2n avdd sg13_lv_pmos w=2.5e-05 l=8u ng=10
X3 xdac_bit5 xdac_unitgate avdd avdd sg13_lv_pmos w=3.2e-05 l=8u ng=32
X427 c2tn p1eg wgp vss sg13_lv_nmos w=2e-06 l=0.13u
X5 avdd xota_tailgate xota_tail avdd sg13_lv_pmos
+ w=2e-05 l=2u ng=4
.ends
"""


def write_raw(path, vectors, points=FREQUENCY.size, truncate=0):
    names = ["frequency"] + list(vectors)
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
              "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names[1:], 1)]
    data = np.column_stack([FREQUENCY] + list(vectors.values())).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - truncate])


def flat(value):
    return np.full(FREQUENCY.size, value)


def held(total=None):
    total = np.sqrt(PAIR ** 2 + LOAD ** 2 + SWITCH ** 2) if total is None else total
    return {
        "onoise_spectrum": flat(total),
        "onoise_n.xint2.xota.xpairp.nsg13_lv_pmos": flat(PAIR),
        "onoise_n.xint2.xota.xpairp.nsg13_lv_pmos_idid": flat(PAIR),
        "onoise_n.xint2.x34.nsg13_lv_nmos": flat(LOAD),
        "onoise_n.xint2.x34.nsg13_lv_nmos_flicker": flat(LOAD / 2),
        "onoise_n.xint1.xg1ip.nsg13_lv_nmos": flat(SWITCH),
        "onoise_n.xint1.xcap.xc1.nr1_body 1/f noise": flat(SWITCH),
        "onoise_r.xint2.rfloat1": flat(0.0),
        "onoise_r.xint2.rfloat1_thermal": flat(0.0),
    }


def test_shares_of_planted_densities(tmp_path):
    write_raw(tmp_path / "cb_1_devices.raw", held())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    parts, total = noise_devices.device_parts(*noise_devices.read_raw(tmp_path / "cb_1_devices.raw"))
    shares = noise_devices.groups(parts, total, noise_devices.extracted_devices(netlist))
    whole = PAIR ** 2 + LOAD ** 2 + SWITCH ** 2
    assert shares[("integ2", "pair")] == pytest.approx(100 * PAIR ** 2 / whole)
    assert shares[("integ2", "loads")] == pytest.approx(100 * LOAD ** 2 / whole)
    assert shares[("integ1", "switches")] == pytest.approx(100 * SWITCH ** 2 / whole)
    assert list(shares)[0] == ("integ2", "pair")
    assert sum(shares.values()) == pytest.approx(100)


def test_extracted_devices_go_to_their_groups(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    devices = noise_devices.extracted_devices(netlist)
    found = {name: noise_devices.extracted_group(*device) for name, device in devices.items()}
    assert found == {"x34": "loads", "x41": "compensation", "x12": "output", "x3": "dac",
                     "x427": "switches", "x5": "cmfb"}


def test_parts_that_miss_the_total_fail(tmp_path):
    write_raw(tmp_path / "held.raw", held(total=2 * PAIR))
    with pytest.raises(noise_devices.BreakdownError, match="add up"):
        noise_devices.device_parts(*noise_devices.read_raw(tmp_path / "held.raw"))


def test_missing_or_cut_summary_fails(tmp_path):
    with pytest.raises(noise_devices.BreakdownError, match="missing"):
        noise_devices.read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "cut.raw", held(), truncate=8)
    with pytest.raises(noise_devices.BreakdownError, match="bytes"):
        noise_devices.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(noise_devices.BreakdownError, match="binary"):
        noise_devices.read_raw(tmp_path / "text.raw")


def test_summary_without_devices_fails(tmp_path):
    write_raw(tmp_path / "bare.raw", {"onoise_spectrum": flat(PAIR)})
    with pytest.raises(noise_devices.BreakdownError, match="no device"):
        noise_devices.device_parts(*noise_devices.read_raw(tmp_path / "bare.raw"))


def test_unknown_devices_fail():
    with pytest.raises(noise_devices.BreakdownError, match="no group"):
        noise_devices.group_of("xint2.xota.xnew", {})
    with pytest.raises(noise_devices.BreakdownError, match="not in the netlist"):
        noise_devices.group_of("xint2.x999", {})
