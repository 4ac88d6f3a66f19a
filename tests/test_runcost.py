import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runcost  # noqa: E402

RUSAGE = """Total elapsed time (seconds) = {seconds}
Total iterations = {iterations}
Accepted timepoints = {timepoints}
"""


def write_run(folder, **figures):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("deck output\n" + RUSAGE.format(**figures))


def test_sums_by_bench_and_lists_runs_without_rusage(tmp_path, capsys):
    root = tmp_path / "pritone"
    write_run(root / "spec" / "trim" / "tt", seconds=120.5, iterations=80000, timepoints=18000)
    write_run(root / "spec" / "trim" / "tt_temp_85", seconds=79.5, iterations=20000, timepoints=2000)
    write_run(root / "spec" / "ring" / "tt", seconds=2400, iterations=900000, timepoints=200000)
    (root / "spec" / "tgate" / "tt").mkdir(parents=True)
    (root / "spec" / "tgate" / "tt" / "run.log").write_text("timestep too small\n")
    assert runcost.main([str(root)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:4] == ["2", "200", "100000", "20000"] and line.endswith("spec/trim") for line in lines)
    assert any(line.split()[:2] == ["3", "2600"] and "total" in line for line in lines)
    assert "1 runs without rusage lines" in "\n".join(lines)


def test_missing_folder_fails(tmp_path):
    assert runcost.main([str(tmp_path / "absent")]) == 1
    assert runcost.main([str(tmp_path)]) == 1
