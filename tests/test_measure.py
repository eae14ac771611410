# Tests of the code-error measure
import math
import os
import subprocess
import sys

import pytest

from measure import codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 2.0 / 256


def ideal_code(vin):
    return min(255, max(0, math.floor((vin - 0.5) / LSB)))


def test_ideal_quantizer_scores_within_half_lsb():
    inputs = [0.5 + 2.0 * step / 4000 for step in range(4000)]
    errors = [codes.code_error(ideal_code(vin), vin) for vin in inputs]
    print(f"ideal quantizer over {len(errors)} inputs: worst {codes.worst(errors):+.4f} LSB")
    assert max(abs(error) for error in errors) <= 0.5 + 1e-9


def test_code_centres_score_zero():
    assert codes.code_error(25, 0.69921875) == pytest.approx(0.0, abs=1e-9)
    assert codes.code_error(230, 2.30078125) == pytest.approx(0.0, abs=1e-9)


def test_mid_scale_edge_takes_either_neighbour():
    assert codes.code_error(127, 1.5) == pytest.approx(-0.5)
    assert codes.code_error(128, 1.5) == pytest.approx(0.5)


def test_one_lsb_shift_is_caught():
    inputs = [0.5 + 2.0 * (step + 0.5) / 1000 for step in range(1000)]
    errors = [codes.code_error(min(255, ideal_code(vin) + 1), vin) for vin in inputs[:-10]]
    assert max(abs(error) for error in errors) > 1.0
    assert codes.worst(errors) > 1.0


def test_factor_of_two_in_lsb_is_caught():
    errors = [codes.code_error(ideal_code(vin), vin, refh=4.5) for vin in (0.9, 1.5, 2.2)]
    assert max(abs(error) for error in errors) > 1.0


def test_worst_keeps_sign_in_both_orders():
    assert codes.worst([0.2, -0.9, 0.5]) == -0.9
    assert codes.worst([0.5, -0.9, 0.2]) == -0.9
    assert codes.worst([-0.3, 0.8]) == 0.8
    assert codes.worst([0.8, -0.3]) == 0.8


def test_worst_of_nothing_fails():
    with pytest.raises(codes.RecordError):
        codes.worst([])


def test_bad_code_fails():
    with pytest.raises(codes.RecordError):
        codes.code_error(256, 1.0)
    with pytest.raises(codes.RecordError):
        codes.code_error(12.5, 1.0)
    with pytest.raises(codes.RecordError):
        codes.code_error(12, float("nan"))


def test_swapped_bit_order_is_caught():
    vin = 0.5 + 37.5 * LSB
    bits = [(37 >> (7 - index)) & 1 for index in range(8)]
    assert codes.read_code([1.2 * bit for bit in bits], 0.6) == 37
    swapped = codes.read_code([1.2 * bit for bit in reversed(bits)], 0.6)
    assert abs(codes.code_error(swapped, vin)) > 1.0


def record_lines(conversions, avdd=3.3, dvdd=1.2, garble=None):
    """A wrdata record of back-to-back conversions with the schedule's edges, 1 ns steps."""
    lines = []
    names = 13
    step = 1e-9
    start = 3.125e-6
    for index in range(int((start + 8e-6 * len(conversions) + 0.5e-6) / step)):
        moment = index * step
        offset = moment - start
        number = int(offset // 8e-6) if offset >= 0 else -1
        within = offset - 8e-6 * number if number >= 0 else -1
        active = 0 <= number < len(conversions)
        vin, code = conversions[number] if active else conversions[0]
        bit_time = within % 1e-6 if active else 0
        bit_index = int(within // 1e-6) if active else 0
        track = (not active) or bit_time < 125e-9 or (bit_index == 7 and bit_time >= 250e-9)
        input_switch = (not active) or (bit_index == 0 and bit_time < 250e-9) or (bit_index == 7 and bit_time >= 250e-9)
        done = active and bit_index == 7 and 250e-9 <= bit_time < 500e-9
        shown = conversions[number][1] if active and within >= 7.25e-6 else (conversions[number - 1][1] if number >= 1 else 0)
        values = [avdd * track, avdd * input_switch, vin, 0.0, dvdd * done]
        values += [dvdd * ((shown >> (7 - bit)) & 1) for bit in range(8)]
        line = " ".join(f"{moment:.9e} {value:.6e}" for value in values)
        assert len(values) == names
        lines.append(line)
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def run_measure(tmp_path, text, expect):
    path = tmp_path / "record.txt"
    path.write_text(text)
    environment = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_DVDD="1.2")
    return subprocess.run([sys.executable, "-m", "measure.conversion", str(path), "--expect", str(expect)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.split("\n") if line.startswith(f"{name} =")]


def test_record_of_three_conversions(tmp_path):
    cases = [(0.69921875, 25), (1.5, 128), (2.30078125, 230)]
    done = run_measure(tmp_path, record_lines(cases), 3)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "error_lsb") == pytest.approx([0.0, 0.5, 0.0], abs=1e-3)


def test_record_with_a_wrong_code(tmp_path):
    cases = [(0.69921875, 25), (1.5, 126), (2.30078125, 230)]
    done = run_measure(tmp_path, record_lines(cases), 3)
    assert done.returncode == 0, done.stderr
    assert min(figures(done.stdout, "error_lsb")) == pytest.approx(-1.5, abs=1e-3)


def test_record_with_too_few_conversions_fails(tmp_path):
    done = run_measure(tmp_path, record_lines([(0.69921875, 25)]), 3)
    assert done.returncode != 0
    assert "1 conversions" in done.stderr


def test_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_DVDD="1.2")
    done = subprocess.run([sys.executable, "-m", "measure.conversion", str(tmp_path / "absent.txt"), "--expect", "1"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_record_fails(tmp_path):
    done = run_measure(tmp_path, record_lines([(0.69921875, 25)], garble=500), 1)
    assert done.returncode != 0
    assert "record.txt:501" in done.stderr


def test_truncated_line_fails(tmp_path):
    text = record_lines([(0.69921875, 25)])
    lines = text.split("\n")
    lines[40] = " ".join(lines[40].split()[:-2])
    done = run_measure(tmp_path, "\n".join(lines), 1)
    assert done.returncode != 0


def write_levels(path, bits, kick_mv=0.0, kick_bit=None):
    """A record of p_trk, p_rst and the five levels over bits of 1 us after a power-down, with one kick on VCM."""
    avdd = 3.3
    rows = []
    steps = bits * 40 + 20
    for step in range(steps):
        t = step * 25e-9
        phase = t - 250e-9
        bit = int(phase // 1e-6) if phase >= 0 else -1
        within = phase - bit * 1e-6
        track = 100e-9 <= t and (phase < 0 or within < 125e-9)
        reset = phase < 0 or bit >= bits or 250e-9 <= within < 500e-9
        vcm = 1.5 + (kick_mv * 1e-3 if bit == kick_bit and 100e-9 <= within < 200e-9 else 0.0)
        values = [avdd if track and (bit < bits) else 0.0, avdd if reset else 0.0, vcm, 1.0002, 1.9999, 1.0, 2.0, 2.0003]
        rows.append(" ".join(f"{t:.6e} {value:.9f}" for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def test_levels_read_at_each_edge(tmp_path, capsys):
    from measure import taps
    path = tmp_path / "levels.txt"
    write_levels(path, 16, kick_mv=7.0, kick_bit=9)
    spreads = taps.report(codes.read_wrdata(path, taps.NAMES), 3.3, 2)
    printed = capsys.readouterr().out
    print(printed)
    assert spreads["vcm"] == pytest.approx(7.0, abs=1e-6)
    assert spreads["tapl"] == pytest.approx(0.0, abs=1e-6)
    assert "far plate at R2 within +0.300 mV to +0.300 mV" in printed


def test_levels_with_missing_edges_fail(tmp_path):
    from measure import taps
    path = tmp_path / "levels.txt"
    write_levels(path, 12)
    with pytest.raises(codes.RecordError):
        taps.report(codes.read_wrdata(path, taps.NAMES), 3.3, 2)
