# Tests of the double-injection loop gain
import cmath
import math
import subprocess
import sys

import pytest

from measure import loopgain
from tests.test_measure import ROOT


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def bilateral_loop(freqs, dc_gain=1000.0, pole1=10e3, pole2=20e6, r_drive=5e3, c_load=1e-12):
    """tv, ti and the true loop gain of a driver with output resistance into a capacitive load."""
    tv, ti, true = [], [], []
    for freq in freqs:
        forward = two_pole(freq, dc_gain, pole1, pole2)
        z_drive = r_drive
        z_load = 1 / (2j * math.pi * freq * c_load) + 20e3
        tv.append(forward + z_drive / z_load)
        ti.append((1 + forward) * z_load / z_drive)
        true.append(forward * z_load / (z_drive + z_load))
    return tv, ti, true


def sweep(start=1e3, stop=1e10, per_decade=40):
    decades = math.log10(stop / start)
    return [start * 10 ** (k / per_decade) for k in range(int(decades * per_decade) + 1)]


def write_record(path, freqs, tv, ti):
    rows = [f" {f:.8e} {v.real:.8e} {v.imag:.8e} {f:.8e} {i.real:.8e} {i.imag:.8e}" for f, v, i in zip(freqs, tv, ti)]
    path.write_text("\n".join(rows) + "\n")


def test_combination_recovers_the_true_loop_gain():
    freqs = sweep()
    tv, ti, true = bilateral_loop(freqs)
    combined = loopgain.loop_gain(tv, ti)
    worst = max(abs(c - t) / abs(t) for c, t in zip(combined, true))
    print(f"largest relative error of the combined loop gain: {worst:.2e}")
    assert worst < 1e-9


def test_single_pole_loop_has_ninety_degrees():
    freqs = sweep()
    gain = [two_pole(f, 1000.0, 1e3, 1e15) for f in freqs]
    f_cross, margin = loopgain.phase_margin(freqs, gain)
    print(f"single pole: crossover {f_cross:.4g} Hz, margin {margin:.3f} deg")
    assert f_cross == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_two_pole_margin_matches_its_formula():
    freqs = sweep(per_decade=200)
    gain = [two_pole(f, 1e4, 1e3, 10e6) for f in freqs]
    f_cross, margin = loopgain.phase_margin(freqs, gain)
    expected_f = 10e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(expected_f / 1e3)) - math.degrees(math.atan(expected_f / 10e6))
    print(f"two poles: {margin:.3f} deg against {expected:.3f} deg")
    assert margin == pytest.approx(expected, abs=0.3)


def test_voltage_injection_alone_reads_high_where_the_load_is_heavy():
    freqs = sweep(per_decade=100)
    tv, ti, true = bilateral_loop(freqs, r_drive=50e3)
    margin_true = loopgain.phase_margin(freqs, true)[1]
    margin_combined = loopgain.phase_margin(freqs, loopgain.loop_gain(tv, ti))[1]
    margin_voltage = loopgain.phase_margin(freqs, tv)[1]
    print(f"true {margin_true:.2f}, combined {margin_combined:.2f}, voltage only {margin_voltage:.2f} deg")
    assert margin_combined == pytest.approx(margin_true, abs=0.1)
    assert abs(margin_voltage - margin_true) > 1.0


def test_factor_of_two_in_gain_is_seen():
    freqs = sweep(per_decade=100)
    base = loopgain.phase_margin(freqs, [two_pole(f, 1e4, 1e3, 10e6) for f in freqs])
    doubled = loopgain.phase_margin(freqs, [two_pole(f, 2e4, 1e3, 10e6) for f in freqs])
    print(f"margin {base[1]:.2f} deg, with twice the gain {doubled[1]:.2f} deg")
    assert doubled[0] > 1.3 * base[0]
    assert doubled[1] < base[1] - 5


def test_lowest_margin_of_several_crossings_is_taken_in_either_order():
    freqs = [1e3, 1e4, 1e5, 1e6, 1e7]
    worst_last = [cmath.rect(3, 0), cmath.rect(0.5, math.radians(-100)), cmath.rect(2, math.radians(-110)), cmath.rect(0.5, math.radians(-150)), cmath.rect(0.1, math.radians(-170))]
    f_cross, margin = loopgain.phase_margin(freqs, worst_last)
    print(f"worst crossing last: {margin:.2f} deg at {f_cross:.4g} Hz")
    assert margin == pytest.approx(50.0, abs=0.01)
    assert 1e5 < f_cross < 1e6
    worst_first = [cmath.rect(3, math.radians(-80)), cmath.rect(0.5, math.radians(-160)), cmath.rect(2, math.radians(-60)), cmath.rect(0.5, math.radians(-60)), cmath.rect(0.1, math.radians(-60))]
    f_cross, margin = loopgain.phase_margin(freqs, worst_first)
    share = math.log(3) / (math.log(3) - math.log(0.5))
    print(f"worst crossing first: {margin:.2f} deg at {f_cross:.4g} Hz")
    assert margin == pytest.approx(180 - 80 - 80 * share, abs=0.01)
    assert 1e3 < f_cross < 1e4


def test_reversed_injection_fails():
    freqs = sweep()
    tv, ti, _ = bilateral_loop(freqs)
    flipped = [-value for value in loopgain.loop_gain(tv, ti)]
    with pytest.raises(loopgain.RecordError, match="negative feedback"):
        loopgain.phase_margin(freqs, flipped)


def test_no_crossover_fails():
    freqs = sweep(stop=1e5)
    gain = [two_pole(f, 1000.0, 1e3, 1e15) for f in freqs]
    with pytest.raises(loopgain.RecordError, match="no crossover"):
        loopgain.phase_margin(freqs, gain)


def test_record_round_trip_and_command(tmp_path):
    freqs = sweep()
    tv, ti, true = bilateral_loop(freqs)
    record = tmp_path / "amplify.txt"
    write_record(record, freqs, tv, ti)
    read_freqs, read_tv, read_ti = loopgain.read_record(record)
    assert len(read_freqs) == len(freqs)
    result = subprocess.run([sys.executable, "-m", "measure.loopgain", str(record)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed = float(result.stdout.split("phase_margin_deg = ")[1])
    assert printed == pytest.approx(loopgain.phase_margin(freqs, true)[1], abs=0.05)


def test_missing_and_garbled_records_fail(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "measure.loopgain", str(tmp_path / "none.txt")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0
    assert "phase_margin_deg" not in missing.stdout

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e3 1 0 1e3 1 0\n 1e4 1 0 1e4 nan-ish 0\n 1e5 1 0 1e5 1 0\n")
    with pytest.raises(loopgain.RecordError, match="not a number"):
        loopgain.read_record(garbled)

    short = tmp_path / "short.txt"
    short.write_text(" 1e3 1 0 1e3 1 0\n 1e4 1 0\n 1e5 1 0 1e5 1 0\n")
    with pytest.raises(loopgain.RecordError, match="columns"):
        loopgain.read_record(short)

    skewed = tmp_path / "skewed.txt"
    skewed.write_text(" 1e3 1 0 1e3 1 0\n 1e4 1 0 2e4 1 0\n 1e5 1 0 1e5 1 0\n")
    with pytest.raises(loopgain.RecordError, match="differ"):
        loopgain.read_record(skewed)

    nothing = subprocess.run([sys.executable, "-m", "measure.loopgain"], cwd=ROOT, capture_output=True, text=True)
    assert nothing.returncode != 0
