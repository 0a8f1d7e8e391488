#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND_LINE = re.compile(r"^band\s+(\d+):\s+([0-9.]+) to\s+([0-9.]+) MHz$")
LIST_LINE = re.compile(r"^(phase error per cycle|TDC codes|fine codes)\s*\[([^\]]*)\]")
TRANSISTOR_PREFIX = "ten reference cycles on transistors, started in lock:"


class PlotError(Exception):
    pass


def band_edges(log_text):
    """(band, low MHz, high MHz) for every band line of an osc bench log."""
    rows = []
    for line in log_text.splitlines():
        match = BAND_LINE.match(line.strip())
        if match:
            rows.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    bands = [row[0] for row in rows]
    if bands != list(range(16)):
        raise PlotError(f"expected bands 0 to 15 in order, found {bands}")
    if any(low >= high for _, low, high in rows):
        raise PlotError("a band's low edge is not below its high edge")
    return rows


def cycle_lists(log_text, prefix=""):
    """Per-cycle lists printed by the loop bench, keyed by their label."""
    found = {}
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith(prefix):
            continue
        match = LIST_LINE.match(line[len(prefix):].strip())
        if match:
            values = [float(value) for value in match.group(2).split(",") if value.strip()]
            found[match.group(1)] = values
    return found


# TUNING CURVES
def plot_tuning(folders, output, kind):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for folder in folders:
        corner = Path(folder).name
        rows = band_edges((Path(folder) / "command.log").read_text())
        for band, low, high in rows:
            axis.plot([0, 255], [low, high], lw=1.2,
                      color={"tt": "C0", "ss": "C3", "ff": "C2"}.get(corner[:2], "C7"),
                      label=corner if band == 0 else None)
    axis.axhspan(400, 800, color="0.9", zorder=0)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"DCO bands at fine 0 and 255 (osc bench, {kind})")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


# LOCK TRANSIENT
def plot_lock(log_path, output, kind):
    text = Path(log_path).read_text()
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for prefix, label, style in (("", "settling run", "C0"),
                                 (TRANSISTOR_PREFIX, "ten cycles on transistors", "C3")):
        lists = cycle_lists(text, prefix)
        if "phase error per cycle" in lists:
            errors = lists["phase error per cycle"]
            axes[0].plot(range(len(errors)), errors, "o-", ms=3, color=style, label=label)
        if "fine codes" in lists:
            codes = lists["fine codes"]
            axes[1].plot(range(len(codes)), codes, "o-", ms=3, color=style, label=label)
    if not axes[0].lines:
        raise PlotError(f"no per-cycle phase errors in {log_path}")
    axes[0].axhspan(-2, 2, color="0.9", zorder=0)
    axes[0].set_ylabel("phase error (TDC steps)")
    axes[1].set_ylabel("fine code")
    axes[1].set_xlabel("reference cycle")
    axes[0].legend(fontsize=8)
    corner = Path(log_path).parent.name
    axes[0].set_title(f"Lock transient at N = 16, {corner}, {kind} (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet from bench run folders.")
    parser.add_argument("--osc", nargs="*", default=[], help="osc bench run folders, one a corner")
    parser.add_argument("--loop", default=None, help="loop bench command.log")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "img"))
    parser.add_argument("--kind", required=True,
                        help="what the runs simulated, for the titles, such as 'extracted ring core'")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.osc:
            plot_tuning(arguments.osc, out / "tuning.png", arguments.kind)
        if arguments.loop:
            plot_lock(arguments.loop, out / "lock_transient.png", arguments.kind)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
