# Coherent spectrum of a code record
"""Print sinad_db and enob_bits of a coherent sine record of codes.

Usage: python3 -m measure.spectrum CODES --bin K [--points N]
CODES holds one code a line. The record must hold exactly N codes of a sine that completes K cycles, with K odd.
"""
import argparse
import math
import sys

import numpy as np

CODE_BITS = 8
LEAKAGE_DBC = -50.0


class RecordError(Exception):
    """A record that can't give a figure."""


def read_codes(path, points=None):
    """Read one integer code a line, and fail on anything else or on a count other than points."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    values = []
    for number, line in enumerate(lines, 1):
        if not line.isdigit():
            raise RecordError(f"{path}:{number}: not a code: {line!r}")
        code = int(line)
        if code >= 2**CODE_BITS:
            raise RecordError(f"{path}:{number}: code {code} is out of range")
        values.append(code)
    if not values:
        raise RecordError(f"{path}: no codes")
    if points is not None and len(values) != points:
        raise RecordError(f"{path}: {len(values)} codes, {points} expected")
    return np.array(values, dtype=float)


def analyse(samples, cycles):
    """Return SINAD in dB of a coherent record with its tone in bin CYCLES."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if cycles % 2 == 0 or math.gcd(cycles, points) != 1:
        raise RecordError(f"bin {cycles} shares a factor with {points} points, so the record repeats codes")
    if not 0 < cycles < points // 2:
        raise RecordError(f"bin {cycles} is outside the first Nyquist zone of {points} points")

    # Take the one-sided power spectrum without DC
    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if peak != cycles:
        raise RecordError(f"the largest tone is in bin {peak}, not in bin {cycles}")

    # Refuse a record whose tone leaks into its neighbours
    for neighbour in (cycles - 1, cycles + 1):
        if neighbour < len(power) and power[neighbour] > 0:
            leakage = 10 * math.log10(power[neighbour] / power[cycles])
            if leakage > LEAKAGE_DBC:
                raise RecordError(f"bin {neighbour} is at {leakage:.1f} dBc, so the record is not coherent")

    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        raise RecordError("the record holds no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def enob(sinad_db):
    return (sinad_db - 1.76) / 6.02


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("codes")
    parser.add_argument("--bin", type=int, required=True, help="cycles of the sine in the record")
    parser.add_argument("--points", type=int, default=2048)
    args = parser.parse_args(argv)
    try:
        samples = read_codes(args.codes, args.points)
        sinad = analyse(samples, args.bin)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"record of {args.points} codes, tone in bin {args.bin}, codes {int(samples.min())} to {int(samples.max())}")
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob_bits = {enob(sinad):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
