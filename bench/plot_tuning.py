#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

GENERATOR = "bench/plot_tuning.py"
BANDS = 4


def fail(message):
    print(f"plot_tuning: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].split() != ["band", "vc", "delay_ps"]:
        fail(f"{path} has no header 'band vc delay_ps'")
    curves = {band: ([], []) for band in range(BANDS)}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            fail(f"{path}: row '{line}' does not have three fields")
        try:
            band, vc, delay = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            fail(f"{path}: row '{line}' is not numeric")
        if band not in curves:
            fail(f"{path}: band {band} is outside 0 to {BANDS - 1}")
        curves[band][0].append(vc)
        curves[band][1].append(delay)
    for band, (vc, _) in curves.items():
        if len(vc) < 2:
            fail(f"{path}: band {band} has fewer than two rows")
    return curves


def main():
    parser = argparse.ArgumentParser(description="line delay against vc, every band, from dline bench tables")
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("tables", nargs="+", help="CORNER=PATH, a DelayTable written by the dline bench")
    args = parser.parse_args()

    styles = {"tt": "-", "ss": "--", "ff": ":"}
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    sources = []
    for entry in args.tables:
        corner, separator, path = entry.partition("=")
        if not separator or not path:
            fail(f"'{entry}' is not CORNER=PATH")
        curves = read_table(path)
        sources.append(os.path.basename(path))
        for band, (vc, delay) in curves.items():
            axes.plot(vc, delay, styles.get(corner, "-."), color=colours[band], linewidth=1.2,
                      label=f"band {band}, {corner}")

    for period_ps, label in ((1e6 / 1200, "1200 MHz"), (1e6 / 600, "600 MHz")):
        axes.axhline(period_ps, color="grey", linewidth=0.6)
        axes.text(0.01, period_ps, label, transform=axes.get_yaxis_transform(), fontsize=7, va="bottom")
    axes.set_xlabel("vc (V)")
    axes.set_yscale("log")
    axes.set_ylabel("ph0 to ph8 delay (ps), log scale")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.suptitle(args.title)
    figure.text(0.01, 0.005, f"{GENERATOR} from {', '.join(sources)}", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.output, dpi=100)


if __name__ == "__main__":
    main()
