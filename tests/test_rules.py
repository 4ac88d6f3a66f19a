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
METAL4 = (50, 0)
METAL5 = (67, 0)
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


def test_wide_pairs_at_their_limits_pass(tmp_path, capsys):
    boxes = (pair(METAL1, 0.31, 0.22, 2, narrow_width=0.31)
             + pair(METAL4, 0.4, 0.24, 2, narrow_width=0.4, y=10)
             + pair(METAL5, 14.06, 0.64, 14, narrow_width=14.06, y=20)
             + pair(TOPMETAL2, 6, 5, 60, narrow_width=6, y=40))
    status, counts, output = check(tmp_path, capsys, boxes)
    assert status == 0, output.out


def test_n_active_on_the_diagonal_within_20_um_passes(tmp_path, capsys):
    status, counts, output = check(tmp_path, capsys, tie(0, 0, 1, 1) + [(ACTIV, (14, 14, 15, 15))])
    assert status == 0, output.out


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


# the first area, 20.7 to 21.4 um from the tie, lies inside the octagons of the kit's deck; the one
# on the diagonal lies outside them too
@pytest.mark.parametrize("area, corner", [
    ((20.3, 8.5, 20.8, 9), "x 20.300..20.800 y 8.500..9.000 um"),
    ((20, 20, 21, 21), "x 20.000..21.000 y 20.000..21.000 um"),
], ids=["inside_octagon", "diagonal"])
def test_n_active_off_axis_beyond_20_um_fails(tmp_path, capsys, area, corner):
    status, counts, output = check(tmp_path, capsys, tie(0, 0, 1, 1) + [(ACTIV, area)])
    assert status == 1
    assert failing(counts) == {"LU.b": 1}
    assert f"LU.b Activ {corner}" in output.out


WIDE_CASES = [
    (METAL1, 0.31, 0.21, 1.1, "M1.e"),
    (METAL1, 11, 0.5, 12, "M1.f"),
    (METAL2, 0.4, 0.23, 2, "M2.e"),
    (METAL2, 11, 0.5, 12, "M2.f"),
    (METAL3, 0.4, 0.23, 2, "M3.e"),
    (METAL3, 11, 0.5, 12, "M3.f"),
    (METAL4, 0.4, 0.23, 2, "M4.e"),
    (METAL4, 11, 0.5, 12, "M4.f"),
    (METAL5, 0.4, 0.23, 2, "M5.e"),
    (METAL5, 14.06, 0.44, 14, "M5.f"),
    (TOPMETAL2, 6, 4, 60, "TM2.bR"),
]


@pytest.mark.parametrize("layer, wide_width, space, run, rule", WIDE_CASES, ids=[case[-1] for case in WIDE_CASES])
def test_wide_line_spacing_fails(tmp_path, capsys, layer, wide_width, space, run, rule):
    narrow = 2 if layer == TOPMETAL2 else 0.2
    status, counts, output = check(tmp_path, capsys, pair(layer, wide_width, space, run, narrow))
    assert status == 1
    assert failing(counts) == {rule: 1}
    assert f"space {space:.3f} um" in output.out


# both lines wide, as the capacitor array's plates are, which the kit's deck passes
@pytest.mark.parametrize("layer, wide_width, space, run, rule", WIDE_CASES, ids=[case[-1] for case in WIDE_CASES])
def test_two_wide_lines_spacing_fails(tmp_path, capsys, layer, wide_width, space, run, rule):
    status, counts, output = check(tmp_path, capsys, pair(layer, wide_width, space, run, wide_width))
    assert status == 1
    assert failing(counts) == {rule: 1}
    assert f"space {space:.3f} um" in output.out


def test_line_between_two_wide_lines_fails_on_each_side_only(tmp_path, capsys):
    boxes = pair(METAL2, 11, 0.56, 12, narrow_width=11) + [(METAL2, (11.18, 0, 11.38, 12))]
    status, counts, output = check(tmp_path, capsys, boxes)
    assert failing(counts) == {"M2.e": 2, "M2.f": 2}
    assert "space 0.560 um" not in output.out


def test_wide_line_running_on_narrow_fails_once(tmp_path, capsys):
    boxes = [(METAL2, (0, 0, 11, 12)), (METAL2, (10.8, 12, 11, 25)), (METAL2, (11.5, 0, 22.5, 25))]
    status, counts, output = check(tmp_path, capsys, boxes)
    assert failing(counts) == {"M2.f": 1}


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
