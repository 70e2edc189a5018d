"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


class PlotError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of one run log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such run log")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def series(found, prefix, count, where):
    names = [f"{prefix}{index}" for index in range(1, count + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{where}: no {missing[0]}")
    return [found[name] for name in names]


def run_logs(folder, bench, corner, name="run.log"):
    """The run logs of one bench at one corner, one a mismatch sample where it has samples."""
    base = folder / "spec" / bench
    logs = sorted(base.glob(f"{corner}_sample_*/{name}")) or [base / corner / name]
    return logs


def plot_dnl(folder, out):
    fig, ax = plt.subplots(figsize=(5, 3))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        for number, log in enumerate(run_logs(folder, "ramp", corner, "post.log")):
            thresholds = series(figures(log), "threshold_mv_", 15, log)
            widths = [b - a for a, b in zip(thresholds, thresholds[1:])]
            dnl = [width / 25.0 - 1 for width in widths]
            ax.plot(range(1, 15), dnl, marker="o", markersize=3, color=colour, label=corner if number == 0 else None)
    ax.axhline(0.5, color="grey", linewidth=0.8)
    ax.axhline(-0.5, color="grey", linewidth=0.8)
    ax.set_xlabel("code")
    ax.set_ylabel("DNL (LSB)")
    ax.set_title("DNL after trim, schematic slice, two samples a corner")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "dnl.png", dpi=100)


def plot_offsets(folder, out):
    fig, ax = plt.subplots(figsize=(5, 3))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        for number, log in enumerate(run_logs(folder, "offset", corner)):
            found = figures(log)
            before = series(found, "offset_before_mv_", 8, log)
            after = series(found, "offset_after_mv_", 8, log)
            label = corner if number == 0 else None
            ax.plot(range(1, 9), before, "x", color=colour, markersize=4, label=f"{label}, before" if label else None)
            ax.plot(range(1, 9), after, "o", color=colour, markersize=3, label=f"{label}, after" if label else None)
    ax.axhline(6, color="grey", linewidth=0.8)
    ax.axhline(-6, color="grey", linewidth=0.8)
    ax.set_xlabel("main comparator")
    ax.set_ylabel("threshold offset (mV)")
    ax.set_title("Offsets before and after trim, five samples")
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(out / "offsets.png", dpi=100)


def plot_model_sndr(folder, out):
    found = figures(folder / "spec" / "model" / "tt" / "command.log")
    points = sorted((float(mhz), value) for name, value in found.items()
                    for mhz in re.findall(r"^sndr_(\d+)mhz_db$", name))
    if len(points) < 3:
        raise PlotError("model run at tt: too few SNDR points")
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot([p[0] for p in points], [p[1] for p in points], "o-", markersize=4)
    ax.axhline(24, color="grey", linewidth=0.8)
    ax.set_xlabel("input frequency (MHz)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title("Model SNDR after trim at tt, first draw")
    fig.tight_layout()
    fig.savefig(out / "model_sndr.png", dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/signoff/chodroop", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    try:
        plot_dnl(args.folder, args.out)
        plot_offsets(args.folder, args.out)
        plot_model_sndr(args.folder, args.out)
    except PlotError as error:
        print(f"chodroop_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
