"""Minutes that each bench's runs took in a `signoff run` folder, for CI's report.

A deck's run is one ngspice process on one thread, so its time from the command file being written to
the last file of the folder being written is its CPU time, within the time that the post script takes.
A command bench's run (model, agree, logic, flow) is timed from the header that signoff writes just
before it starts to the last file of its folder. The model's and agree's simulations run one at a time
on one thread, so that is their CPU time too; Verilator (logic) and OpenROAD (flow) use two threads,
so theirs is wall time, short of their CPU time by up to half. CI's own total, from the shell's
accounting, counts every thread.

    python3 .ci/bench_minutes.py build/signoff/column
"""

import pathlib
import sys


STARTS = ("run.log.cmd", "header.spice")


def run_seconds(folder):
    """Seconds from a run's first file (a deck's command file, or a command bench's header) to the
    newest file beside it."""
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        raise ValueError(f"{folder}: neither run.log.cmd nor header.spice")
    newest = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return newest - start.stat().st_mtime


def bench_minutes(report_folder):
    """{bench: (runs, minutes)} over every run folder under REPORT/spec/BENCH/."""
    spec = pathlib.Path(report_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder (did the sign-off run?)")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted({start.parent for name in STARTS for start in bench.rglob(name)})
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
