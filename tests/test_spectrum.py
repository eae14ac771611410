# Tests of the coherent spectrum and the ramp histogram
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import linearity, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS = 2048
BIN = 1021


def sine(amplitude, cycles=BIN, points=POINTS, offset=0.0):
    phase = 2 * math.pi * cycles * np.arange(points) / points
    return offset + amplitude * np.sin(phase + 0.3)


def quantise(volts):
    return np.clip(np.floor((volts - 0.5) / (2.0 / 256)), 0, 255).astype(int)


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return str(path)


def test_known_sinad_of_a_noisy_sine():
    noise = np.random.default_rng(7).normal(0.0, 0.01, POINTS)
    expected = 10 * math.log10(0.5 / 0.01**2)
    found = spectrum.analyse(sine(1.0) + noise, BIN)
    print(f"sine with noise: SINAD {found:.2f} dB, expected {expected:.2f} dB")
    assert found == pytest.approx(expected, abs=0.3)


def test_twice_the_amplitude_gains_six_db():
    noise = np.random.default_rng(11).normal(0.0, 0.01, POINTS)
    small = spectrum.analyse(sine(0.5) + noise, BIN)
    large = spectrum.analyse(sine(1.0) + noise, BIN)
    print(f"amplitude 0.5: {small:.2f} dB, amplitude 1.0: {large:.2f} dB")
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_ideal_eight_bit_quantiser_gives_eight_bits():
    codes = quantise(sine(0.98, offset=1.5))
    found = spectrum.enob(spectrum.analyse(codes, BIN))
    print(f"ideal quantiser at -0.18 dBFS: ENOB {found:.3f}")
    assert 7.8 < found < 8.05


def test_record_that_is_not_coherent_fails():
    phase = 2 * math.pi * (BIN + 0.37) * np.arange(POINTS) / POINTS
    codes = quantise(1.5 + 0.98 * np.sin(phase))
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        spectrum.analyse(codes, BIN)


def test_tone_in_another_bin_fails():
    with pytest.raises(spectrum.RecordError, match="largest tone"):
        spectrum.analyse(quantise(sine(0.98, cycles=1019, offset=1.5)), BIN)


def test_even_bin_fails():
    with pytest.raises(spectrum.RecordError, match="shares a factor"):
        spectrum.analyse(quantise(sine(0.98, cycles=1020, offset=1.5)), 1020)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="cannot read"):
        spectrum.read_codes(str(tmp_path / "absent.txt"), POINTS)


def test_short_record_fails(tmp_path):
    path = write_codes(tmp_path / "short.txt", quantise(sine(0.98, offset=1.5))[:-1])
    with pytest.raises(spectrum.RecordError, match="2047 codes"):
        spectrum.read_codes(path, POINTS)


def test_garbled_record_fails_from_the_command_line(tmp_path):
    codes = [str(code) for code in quantise(sine(0.98, offset=1.5))]
    codes[100] = "12x"
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(codes) + "\n")
    result = subprocess.run([sys.executable, "-m", "measure.spectrum", str(path), "--bin", str(BIN)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "enob_bits" not in result.stdout


def test_command_line_prints_enob(tmp_path):
    path = write_codes(tmp_path / "ideal.txt", quantise(sine(0.98, offset=1.5)))
    result = subprocess.run([sys.executable, "-m", "measure.spectrum", path, "--bin", str(BIN)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0
    value = float(result.stdout.split("enob_bits = ")[1])
    assert 7.8 < value < 8.05


def ramp_codes(edges, per_lsb=32):
    """Codes of a slow ramp through a transfer with the given code edges in LSB."""
    positions = np.arange(-2 * per_lsb, 258 * per_lsb) / per_lsb + 0.5 / per_lsb
    return np.searchsorted(edges, positions, side="right")


def test_known_dnl_and_inl():
    edges = np.arange(1, 256, dtype=float)
    edges[99] += 0.5
    dnl, inl = linearity.dnl_inl(ramp_codes(edges))
    print(f"edge 100 moved by half an LSB: DNL at codes 99 and 100 {dnl[98]:+.3f} {dnl[99]:+.3f}, INL {inl[98]:+.3f}")
    assert dnl[98] == pytest.approx(0.5, abs=0.02)
    assert dnl[99] == pytest.approx(-0.5, abs=0.02)
    assert inl[98] == pytest.approx(0.5, abs=0.03)
    assert max(abs(value) for index, value in enumerate(dnl) if index not in (98, 99)) < 0.02


def test_missing_code_reads_minus_one():
    edges = np.arange(1, 256, dtype=float)
    edges[49] = edges[50]
    dnl, _ = linearity.dnl_inl(ramp_codes(edges))
    assert dnl[49] == pytest.approx(-1.0, abs=0.01)


def test_ramp_that_misses_an_end_fails():
    codes = ramp_codes(np.arange(1, 256, dtype=float))
    with pytest.raises(spectrum.RecordError, match="both ends"):
        linearity.dnl_inl(codes[codes < 255])


def test_garbled_histogram_record_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("1\n2\n-3\n")
    with pytest.raises(spectrum.RecordError, match="not a code"):
        linearity.dnl_inl(linearity.read_codes(str(path)))
