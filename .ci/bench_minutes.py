"""Minutes that each bench's runs took in a `signoff run` folder, for CI's report.

Every run is one ngspice process on one thread, so its time from the command file being written to the
last file of the folder being written is its CPU time, within the time that the post script takes.

    python3 .ci/bench_minutes.py build/signoff/column
"""

import pathlib
import sys


def run_seconds(folder):
    """Seconds from a run's command file to the newest file beside it."""
    command = folder / "run.log.cmd"
    if not command.is_file():
        raise ValueError(f"{folder}: no run.log.cmd")
    newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return newest - command.stat().st_mtime


def bench_minutes(report_folder):
    """{bench: (runs, minutes)} over every run folder under REPORT/spec/BENCH/."""
    spec = pathlib.Path(report_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder (did the sign-off run?)")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [command.parent for command in bench.rglob("run.log.cmd")]
        if runs:
            totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60)
    if not totals:
        raise ValueError(f"{spec}: no runs")
    return totals


def main(argv):
    status = 0
    for report_folder in argv:
        try:
            totals = bench_minutes(report_folder)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for bench, (runs, minutes) in sorted(totals.items(), key=lambda item: -item[1][1]):
            print(f"{report_folder}: {bench:<14} {runs:4d} runs {minutes:7.1f} min")
        print(f"{report_folder}: {'all benches':<14} {sum(runs for runs, _ in totals.values()):4d} runs"
              f" {sum(minutes for _, minutes in totals.values()):7.1f} min")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
