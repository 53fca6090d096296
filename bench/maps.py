#!/usr/bin/env python3
"""Reference maps of the CSCG and the precision of a measured return map.

The maps are written in numpy apart from the Tcl map code of heimap, so that
the precision of a bench run is taken against an independent f.
"""

import math
import sys

import numpy as np

# MAP PARAMETERS
TENT_HEIGHT = 0.98
LOGISTIC_GAIN = 0.98

# The chaotic neuron map is equation (7) of "A Current-Sampling-Mode CMOS
# Arbitrary Chaos Generator Circuit Using Pulse Modulation Approach", Section 5,
# with the parameters given there for the CSCG.
NEURON_P = 1.08
NEURON_B = 0.63
NEURON_C = 0.78
NEURON_D = 0.04
NEURON_E = 0.5

# A zero RMS error would give an infinite precision, so any RMS at or below
# 2^-30 is reported as 30 bits, far beyond what the circuit can resolve.
PRECISION_CAP_BITS = 30.0

MINIMUM_PAIRS = 2


class InputError(Exception):
    pass


# MAPS
def tent(x, h=TENT_HEIGHT):
    x = np.asarray(x, dtype=float)
    return h * (1.0 - np.abs(2.0 * x - 1.0))


def logistic(x, a=LOGISTIC_GAIN):
    x = np.asarray(x, dtype=float)
    return 4.0 * a * x * (1.0 - x)


def neuron(x, p=NEURON_P, b=NEURON_B, c=NEURON_C, d=NEURON_D, e=NEURON_E):
    x = np.asarray(x, dtype=float)
    return b * (x - e) - c / (1.0 + np.exp(-(x - e) / d)) + p


MAPS = {"tent": tent, "logistic": logistic, "neuron": neuron}

TITLES = {"tent": "tent map", "logistic": "logistic map", "neuron": "chaotic neuron map"}

PARAMETERS = {
    "tent": f"h = {TENT_HEIGHT}",
    "logistic": f"a = {LOGISTIC_GAIN}",
    "neuron": (f"p = {NEURON_P}, b = {NEURON_B}, c = {NEURON_C}, "
               f"d = {NEURON_D}, e = {NEURON_E}"),
}


def lookup(name):
    try:
        return MAPS[name]
    except KeyError:
        raise InputError(f"unknown map {name!r}, expected one of {', '.join(MAPS)}") from None


# PRECISION
def precision(pairs, map):
    """Return (rms, precision_bits) of x_next - f(x_n) over the pairs."""
    f = lookup(map) if isinstance(map, str) else map
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise InputError("pairs must be rows of x_n and x_next")
    if len(pairs) < MINIMUM_PAIRS:
        raise InputError(f"{len(pairs)} pairs, at least {MINIMUM_PAIRS} are needed")
    if not np.all(np.isfinite(pairs)):
        raise InputError("pairs hold a value that is not finite")

    error = pairs[:, 1] - f(pairs[:, 0])
    rms = float(np.sqrt(np.mean(error * error)))
    if rms <= 2.0 ** -PRECISION_CAP_BITS:
        return rms, PRECISION_CAP_BITS
    return rms, -math.log2(rms)


# PAIR FILES
def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_pairs(path):
    """Return the pairs of a file and the values of its '# KEY TEXT' lines."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise InputError(f"cannot read {path}: {getattr(problem, 'strerror', None) or problem}") from None

    pairs = []
    notes = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, _, value = text[1:].strip().partition(" ")
            if key and key not in notes:
                notes[key] = value.strip()
            continue
        fields = text.split()
        values = [parse_number(field) for field in fields]
        if len(values) != 2 or None in values:
            raise InputError(f"{path}:{number}: expected two finite numbers, found {text!r}")
        pairs.append(values)
    return np.array(pairs, dtype=float).reshape(-1, 2), notes


# COMMAND LINE
USAGE = "usage: maps.py precision MAP FILE | maps.py evaluate MAP X..."


def run(arguments):
    if len(arguments) < 3:
        raise InputError(USAGE)
    command, name, rest = arguments[0], arguments[1], arguments[2:]

    if command == "precision":
        if len(rest) != 1:
            raise InputError(USAGE)
        f = lookup(name)
        pairs, _ = read_pairs(rest[0])
        rms, bits = precision(pairs, f)
        return [f"pairs = {len(pairs)}", f"rms = {rms:.6g}", f"precision_bits = {bits:.6g}"]

    if command == "evaluate":
        f = lookup(name)
        values = [parse_number(text) for text in rest]
        if None in values:
            bad = rest[values.index(None)]
            raise InputError(f"expected a finite number, found {bad!r}")
        return [repr(float(y)) for y in f(np.array(values))]

    raise InputError(f"unknown command {command!r}; {USAGE}")


def main(arguments=None):
    try:
        lines = run(sys.argv[1:] if arguments is None else arguments)
    except InputError as problem:
        print(f"maps.py: {problem}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
