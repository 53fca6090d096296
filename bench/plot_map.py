#!/usr/bin/env python3
"""Return map of measured pair files, drawn over the reference map."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import maps  # noqa: E402

MARKERS = ["o", "s", "^", "D", "v", "x", "+", "*"]
AXIS_LIMIT = 1.1


class Refusal(Exception):
    pass


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="plot_map.py")
    parser.add_argument("--map", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("pairs", nargs="+")
    return parser.parse_args(arguments)


# READ AND CHECK
def load(paths, map_name):
    runs = []
    for path in paths:
        try:
            pairs, notes = maps.read_pairs(path)
        except maps.InputError as problem:
            raise Refusal(str(problem)) from None
        if len(pairs) < maps.MINIMUM_PAIRS:
            raise Refusal(f"{path}: {len(pairs)} pairs, at least {maps.MINIMUM_PAIRS} are needed")
        if notes.get("map", map_name) != map_name:
            raise Refusal(f"{path} was measured on the {notes['map']} map, not {map_name}")
        if not notes.get("run"):
            raise Refusal(f"{path} has no '# run' line to name the run")
        label = notes.get("corner") or Path(path).stem
        runs.append((label, notes["run"], pairs))
    return runs


# DRAW
def draw(runs, map_name, out):
    f = maps.lookup(map_name)
    run_texts = list(dict.fromkeys(run for _, run, _ in runs))
    caption = "\n".join(run_texts)

    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    x = np.linspace(0.0, AXIS_LIMIT, 441)
    axes.plot(x, f(x), color="black", linewidth=1.0, label="numpy map")
    for index, (label, _, pairs) in enumerate(runs):
        axes.plot(pairs[:, 0], pairs[:, 1], linestyle="none",
                  marker=MARKERS[index % len(MARKERS)], markersize=4,
                  fillstyle="none", label=label)

    axes.set_xlim(0.0, AXIS_LIMIT)
    axes.set_ylim(0.0, AXIS_LIMIT)
    axes.set_xlabel("x(n)")
    axes.set_ylabel("x(n+1)")
    axes.set_title(f"Return map, {maps.TITLES[map_name]}\n{maps.PARAMETERS[map_name]}", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")

    # Room below the axes grows with the number of run lines in the caption.
    bottom = 0.17 + 0.04 * len(run_texts)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.88, bottom=bottom)
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(arguments=None):
    options = parse_arguments(sys.argv[1:] if arguments is None else arguments)
    try:
        maps.lookup(options.map)
        runs = load(options.pairs, options.map)
    except (maps.InputError, Refusal) as problem:
        print(f"plot_map.py: {problem}", file=sys.stderr)
        return 2
    draw(runs, options.map, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
