"""Datasheet plots of the column, drawn from the run folders that `signoff run signoff/column.toml` leaves.

    python3 -m hodsar.plots --report build/signoff/column --out doc

Writes doc/staircase.png (the standard staircase's codes against its sampled inputs at each corner, from
the std_stair post script's log), doc/wake.png (the bias cell's tail current after bias_en at both
settings, at tt, from the bias bench's bias_wake.dat) and doc/model_dnl_inl.png (the model's DNL and INL
over all codes at tt, from the parameters the model bench printed for its first sample). These PNGs are
generated files: this script is their generator.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")

# the bias bench's enable times and the first fast strobe after bias_en (benches/bias.sp; the
# sequencer's fast schedule strobes three half-cycles of 50 ns after it enables the bias)
T_STD_S = 100e-9
T_FAST_S = 1.3e-6
FIRST_FAST_STROBE_S = 150e-9


def read_staircase(post_log):
    """(inputs in mV, codes) from the lines 'inputs_mv: ...' and 'codes: ...' of a staircase's post log."""
    path = Path(post_log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the staircase run?)")
    text = path.read_text()
    found = {}
    for key in ("inputs_mv", "codes"):
        lines = re.findall(rf"(?m)^{key}: (.*)$", text)
        if len(lines) != 1:
            raise MeasureError(f"{path}: {len(lines)} lines '{key}: ...', not one")
        try:
            found[key] = np.array([float(word) for word in lines[0].split()])
        except ValueError:
            raise MeasureError(f"{path}: the line '{key}: ...' holds something that is not a number") from None
    if found["inputs_mv"].size != found["codes"].size or found["codes"].size < 2:
        raise MeasureError(f"{path}: {found['inputs_mv'].size} inputs against {found['codes'].size} codes")
    return found["inputs_mv"], found["codes"].astype(int)


def plot_staircase(report, out, plt):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        inputs, codes = read_staircase(Path(report) / "spec" / "std_stair" / corner / "post.log")
        order = np.argsort(inputs)
        axes.plot(inputs[order], codes[order], marker=marker, label=corner)
    axes.set_xlabel("sampled Vr - Vs (mV)")
    axes.set_ylabel("code")
    axes.set_title("Standard staircase, whole column (transistors, extracted core)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(out) / "staircase.png")
    plt.close(figure)


def plot_wake(report, out, plt):
    waves = read_wrdata(Path(report) / "spec" / "bias" / "tt" / "bias_wake.dat")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=False)
    for side, (name, enable, span) in zip(axes, (("standard", T_STD_S, 300e-9), ("fast", T_FAST_S, 300e-9))):
        keep = (waves.time >= enable - 20e-9) & (waves.time <= enable + span)
        current = waves["itail"][keep] * 1e6
        side.plot((waves.time[keep] - enable) * 1e9, current)
        # the turn-on spike is clipped, so that the settling shows
        side.set_ylim(-0.1 * current[-1], 1.6 * current[-1])
        side.axvline(0, color="grey", linestyle=":", label="bias_en")
        if name == "fast":
            side.axvline(FIRST_FAST_STROBE_S * 1e9, color="red", linestyle="--", label="first strobe")
        side.set_xlabel("time after bias_en (ns)")
        side.set_title(f"{name} setting", fontsize=9)
        side.grid(True, alpha=0.3)
        side.legend(fontsize=8)
    axes[0].set_ylabel("tail current (uA)")
    figure.suptitle("Bias wake-up at tt (transistors, schematic bias cell, extracted preamplifier)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(out) / "wake.png")
    plt.close(figure)


def plot_model(report, out, plt):
    from model.bench import linearity_from_log

    log = Path(report) / "spec" / "model" / "tt_sample_1" / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file (did the model bench run?)")
    try:
        dnl, inl = linearity_from_log(log)
    except ValueError as error:
        raise MeasureError(f"{log}: {error}") from None
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    axes[0].plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.7)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, inl.size + 1), inl, linewidth=0.7)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for side, limit in zip(axes, (0.9, 1.5)):
        side.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        side.axhline(-limit, color="red", linestyle="--", linewidth=0.8)
        side.grid(True, alpha=0.3)
    figure.suptitle("Model at tt, first mismatch sample, parameters from block runs (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(out) / "model_dnl_inl.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", required=True, help="the folder of signoff run signoff/column.toml")
    parser.add_argument("--out", required=True, help="where the PNGs go")
    args = parser.parse_args(argv)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plot_staircase(args.report, args.out, plt)
        plot_wake(args.report, args.out, plt)
        plot_model(args.report, args.out, plt)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
