import math
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.dont_write_bytecode = True
sys.path.insert(0, str(BENCH))
import maps  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*\S")


def run_maps(*arguments):
    return subprocess.run([sys.executable, str(BENCH / "maps.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def run_plot(*arguments):
    return subprocess.run([sys.executable, str(BENCH / "plot_map.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def write_pairs(path, pairs, header=""):
    lines = [header] if header else []
    lines += [f"{x!r} {y!r}" for x, y in pairs]
    path.write_text("\n".join(lines) + "\n")
    return path


def orbit_with_errors(f, errors, start=0.3):
    pairs = []
    x = start
    for error in errors:
        pairs.append((x, float(f(x)) + error))
        x = pairs[-1][1]
    return pairs


def assert_refused(result):
    assert result.returncode == 2
    assert not any(FIGURE_LINE.match(line) for line in result.stdout.splitlines())
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("maps.py: ")


# MAP VALUES
@pytest.mark.parametrize("x, expected", [(0.25, 0.49), (0.75, 0.49), (0.5, 0.98)])
def test_tent(x, expected):
    assert maps.tent(x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x, expected", [(0.5, 0.98), (0.25, 0.735)])
def test_logistic(x, expected):
    assert maps.logistic(x) == pytest.approx(expected, abs=1e-12)


def test_neuron_at_the_shift():
    # 0.63 * 0 - 0.78 / 2 + 1.08 = 0.69
    assert maps.neuron(0.5) == pytest.approx(0.69, abs=1e-12)


def test_neuron_one_slope_width_above_the_shift():
    # 0.63 * 0.04 - 0.78 / 1.367879 + 1.08 = 0.0252 - 0.570226 + 1.08 = 0.534974
    assert maps.neuron(0.54) == pytest.approx(0.534974, abs=1e-6)


# PRECISION
def test_precision_of_alternating_errors():
    error = 2.0 ** -7.3
    errors = [error if n % 2 == 0 else -error for n in range(32)]
    rms, bits = maps.precision(orbit_with_errors(maps.tent, errors), "tent")
    assert rms == pytest.approx(error, rel=1e-9)
    assert abs(bits - -math.log2(error)) < 0.05


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_precision_of_unequal_error_sets_in_both_orders(first, second):
    errors = [first, -first] * 8 + [second, -second] * 8
    rms, bits = maps.precision(orbit_with_errors(maps.logistic, errors), "logistic")
    expected = math.sqrt((first ** 2 + second ** 2) / 2)
    assert rms == pytest.approx(expected, rel=1e-9)
    assert bits == pytest.approx(-math.log2(expected), abs=1e-9)


def test_precision_of_an_exact_orbit_is_capped():
    rms, bits = maps.precision(orbit_with_errors(maps.neuron, [0.0] * 8), "neuron")
    assert rms == 0.0
    assert bits == maps.PRECISION_CAP_BITS


def test_precision_just_above_the_cap():
    error = 2.0 ** -29.9
    rms, bits = maps.precision([(0.25, 0.49 + error), (0.75, 0.49 - error)], "tent")
    assert bits == pytest.approx(29.9, abs=1e-6)


def test_precision_of_two_pairs_is_taken():
    rms, bits = maps.precision([(0.25, 0.5), (0.75, 0.48)], "tent")
    assert rms == pytest.approx(0.01, rel=1e-9)


def test_precision_of_one_pair_is_refused():
    with pytest.raises(maps.InputError):
        maps.precision([(0.25, 0.49)], "tent")


# COMMAND LINE
def test_command_line_precision(tmp_path):
    pairs = [(0.25, 0.5), (0.75, 0.48), (0.5, 0.98)]
    path = write_pairs(tmp_path / "pairs.txt", pairs, "# corner tt\n# map tent\n# run short")
    result = run_maps("precision", "tent", path)
    assert result.returncode == 0, result.stderr
    rms = math.sqrt(2 * 0.01 ** 2 / 3)
    assert result.stdout.splitlines() == [
        "pairs = 3",
        f"rms = {rms:.6g}",
        f"precision_bits = {-math.log2(rms):.6g}",
    ]


def test_command_line_evaluate():
    result = run_maps("evaluate", "logistic", 0.5, 0.25)
    assert result.returncode == 0, result.stderr
    assert [float(line) for line in result.stdout.split()] == pytest.approx([0.98, 0.735])


def test_command_line_refuses_a_missing_file(tmp_path):
    assert_refused(run_maps("precision", "tent", tmp_path / "absent.txt"))


@pytest.mark.parametrize("garbled", ["0.25 0.49 0.1", "0.25", "0.25 zero", "0.25 nan", "inf 0.49"])
def test_command_line_refuses_a_garbled_line(tmp_path, garbled):
    path = tmp_path / "pairs.txt"
    path.write_text(f"0.25 0.49\n{garbled}\n0.75 0.49\n")
    assert_refused(run_maps("precision", "tent", path))


def test_command_line_refuses_an_unknown_map(tmp_path):
    path = write_pairs(tmp_path / "pairs.txt", [(0.25, 0.49), (0.75, 0.49)])
    assert_refused(run_maps("precision", "henon", path))
    assert_refused(run_maps("evaluate", "henon", 0.5))


def test_command_line_refuses_one_pair(tmp_path):
    path = write_pairs(tmp_path / "pairs.txt", [(0.25, 0.49)], "# run one pair")
    assert_refused(run_maps("precision", "tent", path))


def test_command_line_refuses_an_empty_file(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("# corner tt\n")
    assert_refused(run_maps("precision", "tent", path))


def test_command_line_refuses_a_bad_value_to_evaluate():
    assert_refused(run_maps("evaluate", "tent", "half"))


# RETURN MAP FIGURE
def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    return width, height, len(data)


def test_plot_of_two_pair_files(tmp_path):
    header = "# corner {}\n# map tent\n# run tent_precision, 3 settling and 32 measured updates"
    errors = [0.006, -0.006] * 16
    tt = write_pairs(tmp_path / "tt.txt", orbit_with_errors(maps.tent, errors), header.format("tt"))
    ss = write_pairs(tmp_path / "ss.txt", orbit_with_errors(maps.tent, errors[::-1], 0.7),
                     header.format("ss"))
    out = tmp_path / "return_map.png"
    result = run_plot("--map", "tent", "--out", out, tt, ss)
    assert result.returncode == 0, result.stderr
    width, height, size = png_size(out)
    assert (width, height) == (500, 400)
    assert size < 60_000


def test_plot_refuses_a_garbled_file(tmp_path):
    good = write_pairs(tmp_path / "tt.txt", [(0.25, 0.49), (0.75, 0.49)], "# run short")
    bad = tmp_path / "ss.txt"
    bad.write_text("# run short\n0.25 0.49\n0.75\n")
    out = tmp_path / "return_map.png"
    result = run_plot("--map", "tent", "--out", out, good, bad)
    assert result.returncode == 2
    assert not out.exists()


def test_plot_refuses_a_file_of_another_map(tmp_path):
    path = write_pairs(tmp_path / "tt.txt", [(0.25, 0.49), (0.75, 0.49)],
                       "# map logistic\n# run short")
    out = tmp_path / "return_map.png"
    result = run_plot("--map", "tent", "--out", out, path)
    assert result.returncode == 2
    assert not out.exists()


def test_plot_refuses_a_file_without_a_run_line(tmp_path):
    path = write_pairs(tmp_path / "tt.txt", [(0.25, 0.49), (0.75, 0.49)], "# corner tt")
    out = tmp_path / "return_map.png"
    result = run_plot("--map", "tent", "--out", out, path)
    assert result.returncode == 2
    assert not out.exists()


# LAYOUT PICTURE
def test_layout_picture_refuses_a_missing_layout(tmp_path):
    out = tmp_path / "layout.png"
    result = subprocess.run([sys.executable, str(BENCH / "plot_layout.py"), "--run", "test", "--out", str(out),
                             str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no layout at" in result.stderr
    assert not out.exists()


def test_layout_picture_needs_the_run_it_names(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH / "plot_layout.py"), "--out", str(tmp_path / "layout.png"),
                             str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--run" in result.stderr
