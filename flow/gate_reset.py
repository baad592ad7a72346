"""The sequencer's reset test (verif/tb_sar_seq_reset.sv) on the routed gate-level netlist, with the
cell delays of the flow's slow corner, in Icarus. Prints gate_reset_unknowns, gate_reset_pulses and
gate_reset_code_wrong."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

STAGE = pathlib.Path("ihp-sg13g2") / "sar_seq" / "base"
ROOT = pathlib.Path(__file__).resolve().parent.parent
TEST = ROOT / "verif" / "tb_sar_seq_reset.sv"
FIGURES = ("reset_unknowns", "reset_pulses", "reset_code_wrong")


class GateResetError(Exception):
    pass


def cell_delays(text):
    """The SDF of OpenSTA cut to what Icarus reads: each cell's unconditional IOPATH delays, with the
    corner's value as the typical one. Icarus reads neither INTERCONNECT (the flow's escaped names)
    nor COND entries, nor a min::max triple."""
    if not text.lstrip().startswith("(DELAYFILE"):
        raise GateResetError("not an SDF file")
    kept = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        if line.startswith("(COND"):
            # the conditional path is the next line, which also closes the COND
            if index + 1 >= len(lines) or not re.fullmatch(r"\(IOPATH .*\)\)\)", lines[index + 1].strip()):
                raise GateResetError(f"line {index + 1}: COND without its IOPATH")
            index += 2
            continue
        if not line.startswith(("(INTERCONNECT", "(VOLTAGE", "(PROCESS", "(TEMPERATURE")):
            kept.append(lines[index])
        index += 1
    cut = "\n".join(kept) + "\n"
    if "(IOPATH" not in cut:
        raise GateResetError("no IOPATH delay")
    cut = re.sub(r"\((-?[\d.]+)::(-?[\d.]+)\)", r"(\1:\2:\2)", cut)
    # the top cell's block holds only interconnect, and an empty ABSOLUTE is refused
    return re.sub(r" \(CELL\n  \(CELLTYPE \"[^\"]+\"\)\n  \(INSTANCE\)\n  \(DELAY\n   \(ABSOLUTE\n   \)\n  \)\n \)\n",
                  "", cut)


def read_figures(output):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise GateResetError(f"the reset test printed {name} {len(found)} times")
        values[name] = int(found[0])
    return values


def run(work, folder):
    results = pathlib.Path(work).resolve() / "results" / STAGE
    netlist, sdf = results / "6_final.v", results / "6_final_slow.sdf"
    for path in (netlist, sdf):
        if not path.is_file():
            raise GateResetError(f"{path}: missing")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sdf").write_text(cell_delays(sdf.read_text()))
    (folder / "annotate.sv").write_text(
        'module sdf_annotation;\n  initial $sdf_annotate("cells.sdf", tb_sar_seq_reset.dut);\nendmodule\n')
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v", netlist, TEST, folder / "annotate.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Wno-timescale", "-o", "reset.vvp",
                               *map(str, sources)], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "compile.txt").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise GateResetError(f"iverilog failed, see {folder / 'compile.txt'}")
    ran = subprocess.run(["vvp", "-n", "reset.vvp", "+figures"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    (folder / "run.txt").write_text(output)
    refused = [line for line in output.splitlines() if line.startswith("SDF ERROR")]
    if refused:
        raise GateResetError(f"Icarus refused the delays: {refused[0]}")
    if ran.returncode != 0:
        raise GateResetError(f"the reset test failed, see {folder / 'run.txt'}")
    return read_figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    parser.add_argument("--folder", help="where the test runs", default=None)
    args = parser.parse_args(argv)
    try:
        values = run(args.work, args.folder or pathlib.Path(args.work) / "gate_reset")
    except (GateResetError, OSError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"gate reset test: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"gate_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
