import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import runcost  # noqa: E402

RUSAGE = """Total elapsed time (seconds) = {seconds}
Total iterations = {iterations}
Accepted timepoints = {timepoints}
"""


def write_run(folder, name="run", **figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("deck\n")
    (folder / f"{name}.log").write_text("deck output\n" + RUSAGE.format(**figures))


def test_sums_by_bench_and_lists_runs_without_rusage(tmp_path, capsys):
    root = tmp_path / "pritone"
    write_run(root / "spec" / "trim" / "tt", seconds=120.5, iterations=80000, timepoints=18000)
    write_run(root / "spec" / "trim" / "tt_temp_85", seconds=79.5, iterations=20000, timepoints=2000)
    write_run(root / "spec" / "ring" / "tt", seconds=2400, iterations=900000, timepoints=200000)
    (root / "spec" / "tgate" / "tt").mkdir(parents=True)
    (root / "spec" / "tgate" / "tt" / "run.sp").write_text("deck\n")
    (root / "spec" / "tgate" / "tt" / "run.log").write_text("timestep too small\n")
    # a post script's log has no deck beside it
    (root / "spec" / "trim" / "tt" / "post.log").write_text(RUSAGE.format(seconds=1e6, iterations=1, timepoints=1))
    assert runcost.main([str(root)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:4] == ["2", "200", "100000", "20000"] and line.endswith("spec/trim") for line in lines)
    assert any(line.split()[:2] == ["3", "2600"] and "total" in line for line in lines)
    assert "1 runs without rusage lines" in "\n".join(lines)


def test_missing_folder_fails(tmp_path):
    assert runcost.main([str(tmp_path / "absent")]) == 1
    assert runcost.main([str(tmp_path)]) == 1


def test_command_bench_decks_count_beside_their_logs(tmp_path, capsys):
    root = tmp_path / "pritone"
    folder = root / "spec" / "noise" / "ff_hot"
    write_run(folder, name="noise_phase1", seconds=20, iterations=9000, timepoints=0)
    write_run(folder, name="noise_phase2", seconds=10, iterations=5000, timepoints=0)
    (folder / "command.log").write_text(RUSAGE.format(seconds=1e6, iterations=1, timepoints=1))
    write_run(root / "spec" / "model" / "tt", name="ring", seconds=390, iterations=300000, timepoints=40000)
    assert runcost.main([str(root)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:3] == ["2", "30", "14000"] and line.endswith("spec/noise") for line in lines)
    assert any(line.split()[:2] == ["3", "420"] and "total" in line for line in lines)
