#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

GENERATOR = "bench/plot_tuning.py"


def fail(message):
    print(f"plot_tuning: {message}", file=sys.stderr)
    sys.exit(1)


def read_bands(path):
    bands = {}
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != ["band", "vc", "delay_ps"]:
                fail(f"{path} does not start with the header band vc delay_ps")
            for line in handle:
                fields = line.split()
                if len(fields) != 3:
                    fail(f"{path} has a row without three fields: {line.strip()}")
                band, vc, delay = int(fields[0]), float(fields[1]), float(fields[2])
                bands.setdefault(band, []).append((vc, delay))
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if not bands:
        fail(f"{path} has no rows")
    return bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("--vlow", type=float, default=0.12)
    parser.add_argument("--vhigh", type=float, default=0.58)
    args = parser.parse_args()

    bands = read_bands(args.table)
    figure, axis = plt.subplots(figsize=(8, 5.5), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band])
        axis.plot([vc for vc, _ in points], [1e6 / delay for _, delay in points], marker=".", label=f"band {band}")
    axis.axvspan(args.vlow, args.vhigh, color="0.93", zorder=0)
    for mhz in (600, 1200):
        axis.axhline(mhz, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("vc (V)")
    axis.set_ylabel("locked reference, 1 / line delay (MHz)")
    axis.set_title(args.title, fontsize=10)
    axis.legend()
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"made by {GENERATOR}", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
