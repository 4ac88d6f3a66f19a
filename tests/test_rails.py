import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rails  # noqa: E402


def draw(path, label="vss"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal3, via3, metal4, pin = (layout.layer(*rails.LAYERS[name]) for name in ("Metal3", "Via3", "Metal4", "Metal4.pin"))
    via2 = layout.layer(*rails.LAYERS["Via2"])

    # a 5 um trunk, 100 um tall, with its pin at the bottom; a 1 um track 50 um long at y = 80 um with two vias
    top.shapes(metal4).insert(db.Box(0, 0, 5000, 100000))
    top.shapes(pin).insert(db.Text(label, db.Trans(2500, 500)))
    top.shapes(metal3).insert(db.Box(-50000, 79500, 5000, 80500))
    for x in (1000, 3000):
        top.shapes(via3).insert(db.Box(x - 95, 79905, x + 95, 80095))
    top.shapes(via2).insert(db.Box(-49000, 79905, -48810, 80095))

    # a shield track with no device on it does not count
    top.shapes(metal3).insert(db.Box(-90000, 89900, 5000, 90100))
    top.shapes(via3).insert(db.Box(2405, 89905, 2595, 90095))
    layout.write(str(path))


def test_far_end_resistance(tmp_path, capsys):
    path = tmp_path / "block.gds"
    draw(path)
    sys.argv = ["rails.py", str(path), "--current-ua", "100", "--nets", "vss"]
    rails.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = 0.088 * 79.5 / 5 + 9.0 / 2 + 0.088 * 50 / 1
    assert float(out["rails.vss_ohm"]) == pytest.approx(expected, abs=0.01)
    assert float(out["rails.vss_drop_mv"]) == pytest.approx(expected * 0.1, abs=0.001)


def test_missing_pin_fails(tmp_path):
    path = tmp_path / "block.gds"
    draw(path, label="avdd")
    sys.argv = ["rails.py", str(path), "--current-ua", "100", "--nets", "vss"]
    with pytest.raises(SystemExit, match="no Metal4 pin labelled vss"):
        rails.main()


def test_missing_file_fails(tmp_path):
    sys.argv = ["rails.py", str(tmp_path / "absent.gds"), "--current-ua", "100"]
    with pytest.raises(SystemExit):
        rails.main()
