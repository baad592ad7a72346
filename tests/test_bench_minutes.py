import os

import pytest

from script import load_script


def load():
    return load_script("bench_minutes", ".ci/bench_minutes.py")


def run_folder(root, bench, corner, began, ended):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (began, began))
    os.utime(folder / "run.log", (ended, ended))


def test_minutes_add_up_per_bench(tmp_path):
    run_folder(tmp_path, "offset", "tt", 1000, 1120)
    run_folder(tmp_path, "offset", "ss_cold", 1000, 1060)
    run_folder(tmp_path, "noise", "tt", 2000, 2030)
    totals = load().bench_minutes(tmp_path)
    assert totals["offset"] == (2, pytest.approx(3.0))
    assert totals["noise"] == (1, pytest.approx(0.5))


def test_missing_report_or_runs_fail(tmp_path, capsys):
    module = load()
    with pytest.raises(ValueError, match="no such folder"):
        module.bench_minutes(tmp_path / "none")
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(ValueError, match="no runs"):
        module.bench_minutes(tmp_path)
    assert module.main([str(tmp_path / "none")]) == 1


def command_folder(root, bench, corner, began, ended):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n")
    (folder / "blocks").mkdir()
    (folder / "blocks" / "bank.log").write_text("done\n")
    os.utime(folder / "header.spice", (began, began))
    os.utime(folder / "blocks" / "bank.log", (ended, ended))


def test_command_benches_are_timed_from_their_header(tmp_path):
    command_folder(tmp_path, "model", "tt_sample_1", 1000, 1030)
    command_folder(tmp_path, "model", "tt_sample_2", 1000, 1090)
    run_folder(tmp_path, "noise", "tt", 2000, 2030)
    totals = load().bench_minutes(tmp_path)
    assert totals["model"] == (2, pytest.approx(2.0))
    assert totals["noise"] == (1, pytest.approx(0.5))
