import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import simnetlist  # noqa: E402

EXTRACTED = """* small block
.subckt block inp inn outp outn tail vss
X0 outp inp tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
X1 tail inp outp tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
X2 outn inn tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
X3 tail inn outn tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
C0 outp vss 2f
.ends
"""


def convert(tmp_path, names):
    source = tmp_path / "block.spice"
    source.write_text(EXTRACTED)
    target = tmp_path / "block_sim.spice"
    simnetlist.convert(str(source), str(target), 0.5e-15, names)
    return target.read_text().splitlines()


def test_named_pair_keeps_its_path(tmp_path):
    lines = convert(tmp_path, {"xota.xpairp": ("outp", "inp"), "xota.xpairn": ("outn", "inn")})
    devices = {line.split()[0]: line for line in lines if line.startswith("x")}
    assert set(devices) == {"xota.xpairp", "xota.xpairn"}
    assert " inp " in devices["xota.xpairp"] and "ng=2" in devices["xota.xpairp"]
    assert " inn " in devices["xota.xpairn"] and "ng=2" in devices["xota.xpairn"]


def test_name_without_its_device_fails(tmp_path):
    with pytest.raises(ValueError):
        convert(tmp_path, {"xota.xpairp": ("outp", "inn")})
