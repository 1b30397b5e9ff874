#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

GENERATOR = "bench/plot_lock.py"


def fail(message):
    print(f"plot_lock: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not header or not rows:
        fail(f"{path} has no header or no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        fail(f"{path} has a row that does not match its header of {width} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        fail(f"{path} has a field that is not a number")
    return header, data


def column(header, data, name):
    for candidate in (name, f"v({name})"):
        if candidate in header:
            return data[:, header.index(candidate)]
    fail(f"no column {name} in {', '.join(header)}")


def rising_edges(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    parser = argparse.ArgumentParser(description="lock transient of a dll from a wrdata table")
    parser.add_argument("table")
    parser.add_argument("reference")
    parser.add_argument("feedback")
    parser.add_argument("release", type=float, help="release time in seconds")
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("--control", default="vc")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    header, data = read_table(args.table)
    if header[0] != "time":
        fail(f"first column of {args.table} is {header[0]}, not time")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        fail(f"time in {args.table} is not monotonic")
    if not time[0] <= args.release < time[-1]:
        fail(f"release {args.release:g} s lies outside the run")

    threshold = args.vdd / 2
    reference_edges = rising_edges(time, column(header, data, args.reference), threshold)
    feedback_edges = rising_edges(time, column(header, data, args.feedback), threshold)
    control = column(header, data, args.control)
    if len(reference_edges) < 4 or len(feedback_edges) < 4:
        fail("fewer than four rising edges on the reference or the feedback")
    period = np.median(np.diff(reference_edges))

    # pair each reference edge with the nearest feedback edge within half a period
    compared = reference_edges[reference_edges > args.release]
    compared = compared[(compared > feedback_edges[0]) & (compared < feedback_edges[-1])]
    if len(compared) < 2:
        fail("fewer than two reference edges after release")
    nearest = np.searchsorted(feedback_edges, compared)
    before = feedback_edges[nearest - 1]
    after = feedback_edges[np.minimum(nearest, len(feedback_edges) - 1)]
    closest = np.where(compared - before < after - compared, before, after)
    error_ps = (closest - compared) * 1e12
    if np.any(np.abs(error_ps) > period * 1e12 / 2):
        fail("a phase error exceeds half a period")

    cycles = (compared - args.release) / period
    control_cycles = (time - args.release) / period

    # plot
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True)
    top.plot(cycles, error_ps, marker="o", markersize=3, linewidth=1)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel(f"{args.feedback} - {args.reference} (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(control_cycles, control, linewidth=1, color="tab:red")
    bottom.axvline(0, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel(f"{args.control} (V)")
    bottom.set_xlabel("reference cycles from release")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(args.title)
    figure.text(0.01, 0.005, f"{GENERATOR} from {os.path.basename(args.table)}",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.output, dpi=100)


if __name__ == "__main__":
    main()
