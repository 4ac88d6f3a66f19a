import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)


def write_gds(path, boxes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tops[0])
    for name in tops[1:]:
        layout.create_cell(name)
    for (layer, datatype), (left, bottom, right, top) in boxes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    box = (left, bottom, right, top)
    return [(ACTIV, box), (PSD, box)]


def pair(layer, wide_width, space, run, narrow_width=0.2, y=0.0):
    return [(layer, (0, y, wide_width, y + run)),
            (layer, (wide_width + space, y, wide_width + space + narrow_width, y + run))]


def check(tmp_path, capsys, boxes, *arguments):
    path = write_gds(tmp_path / "layout.gds", boxes)
    status = rules.main([str(path), *arguments])
    output = capsys.readouterr()
    counts = {}
    for line in output.out.splitlines():
        if " violations = " in line:
            name, count = line.split(" violations = ")
            counts[name] = int(count)
    return status, counts, output


def failing(counts):
    return {name: count for name, count in counts.items() if count}


@pytest.fixture(autouse=True)
def kit():
    if not (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")


def test_clean_layout_passes_both_rules(tmp_path, capsys):
    boxes = (tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 20, 1))]
             + [(NWELL, (40, -5, 100, 5)), (ACTIV, (90, 0, 92, 1))]
             + pair(METAL1, 0.3, 0.2, 2)
             + pair(METAL1, 0.4, 0.22, 2, y=10)
             + pair(METAL1, 0.4, 0.2, 1, y=20)
             + pair(METAL3, 0.39, 0.23, 2)
             + pair(METAL2, 10, 0.5, 12, y=30)
             + pair(METAL2, 11, 0.5, 10, y=50)
             + pair(TOPMETAL2, 6, 4, 50)
             + pair(TOPMETAL2, 6, 5, 60, narrow_width=2, y=100))
    status, counts, output = check(tmp_path, capsys, boxes)
    assert status == 0, output.out
    assert len(counts) == 12 and not failing(counts)


def test_n_active_25_um_from_only_tie_fails(tmp_path, capsys):
    status, counts, output = check(tmp_path, capsys, tie(0, 0, 1, 1) + [(ACTIV, (26, 0, 28, 1))])
    assert status == 1
    assert failing(counts) == {"LU.b": 1}
    assert "LU.b Activ x 26.000..28.000 y 0.000..1.000 um" in output.out


def test_far_end_of_long_n_active_fails(tmp_path, capsys):
    status, counts, output = check(tmp_path, capsys, tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 25, 1))])
    assert failing(counts) == {"LU.b": 1}
    assert "LU.b Activ x 21.000..25.000" in output.out


def test_p_active_in_nwell_is_no_tie(tmp_path, capsys):
    boxes = tie(0, 0, 1, 1) + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (5, 0, 6, 1))]
    status, counts, output = check(tmp_path, capsys, boxes)
    assert failing(counts) == {"LU.b": 1}


@pytest.mark.parametrize("layer, wide_width, space, run, rule", [
    (METAL1, 0.31, 0.21, 1.1, "M1.e"),
    (METAL3, 0.4, 0.23, 2, "M3.e"),
    (METAL2, 11, 0.5, 12, "M2.f"),
    (TOPMETAL2, 6, 4, 60, "TM2.bR"),
])
def test_wide_line_spacing_fails(tmp_path, capsys, layer, wide_width, space, run, rule):
    narrow = 2 if layer == TOPMETAL2 else 0.2
    status, counts, output = check(tmp_path, capsys, pair(layer, wide_width, space, run, narrow))
    assert status == 1
    assert failing(counts) == {rule: 1}
    assert f"space {space:.3f} um" in output.out


def test_inductor_topmetal2_is_not_wide(tmp_path, capsys):
    boxes = pair(TOPMETAL2, 6, 4, 60, narrow_width=2) + [(IND, (-1, -1, 6.5, 61))]
    status, counts, output = check(tmp_path, capsys, boxes)
    assert status == 0, output.out


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 8)
    assert rules.main([str(path)]) == 2
    assert "cannot read layout" in capsys.readouterr().err


def test_several_top_cells_fail_without_top(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", tie(0, 0, 1, 1), tops=("top", "other"))
    assert rules.main([str(path)]) == 2
    assert "several top cells" in capsys.readouterr().err
    assert rules.main([str(path), "--top", "top"]) == 0


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    path = write_gds(tmp_path / "layout.gds", tie(0, 0, 1, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert rules.main([str(path)]) == 2
    assert "not found under PDK_ROOT" in capsys.readouterr().err


def test_unresolved_layer_table_fails(tmp_path, capsys, monkeypatch):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    copy = tmp_path / "kit" / "ihp-sg13g2"
    for relative in (rules.LAYER_TABLE, rules.RULE_VALUES):
        (copy / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / relative, copy / relative)
    table = copy / rules.LAYER_TABLE
    table.write_text(table.read_text().replace("<name>TopMetal2.drawing</name>", ""))
    path = write_gds(tmp_path / "layout.gds", tie(0, 0, 1, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert rules.main([str(path)]) == 2
    assert "TopMetal2.drawing not in layer table" in capsys.readouterr().err


def test_command_line_exit_status(tmp_path):
    path = write_gds(tmp_path / "layout.gds", pair(METAL1, 0.4, 0.2, 2))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "M1.e violations = 1" in result.stdout
