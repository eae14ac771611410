# Linearity from a ramp histogram
"""Print the worst DNL and INL of a code record taken over a slow ramp past both ends of the range.

Usage: python3 -m measure.linearity CODES [--table FILE]
The end codes collect the overrange and are left out. INL is the running sum of DNL, zero at the first inner code
edge, with the end-point line removed.
"""
import argparse
import sys

import numpy as np

from .spectrum import CODE_BITS, RecordError, read_codes

CODES = 2**CODE_BITS
LEAST_PER_CODE = 8


def dnl_inl(codes):
    """Return DNL and INL in LSB for codes 1 to 254."""
    return dnl_inl_of_counts(np.bincount(np.asarray(codes, dtype=int), minlength=CODES))


def dnl_inl_of_counts(counts):
    """Return DNL and INL in LSB for codes 1 to 254 from the number of times the ramp gave each code."""
    counts = np.asarray(counts, dtype=float)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp does not reach past both ends of the range")
    inner = counts[1:-1]
    average = inner.mean()
    if average < LEAST_PER_CODE:
        raise RecordError(f"{average:.1f} codes a step on average, at least {LEAST_PER_CODE} needed")
    dnl = inner / average - 1.0

    # Sum the widths into edge positions and remove the end-point line
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    line = np.linspace(0.0, edges[-1], len(edges))
    inl = (edges - line)[1:]
    return dnl, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("codes")
    parser.add_argument("--table", help="write code, DNL and INL to this file")
    args = parser.parse_args(argv)
    try:
        dnl, inl = dnl_inl(read_codes(args.codes))
    except RecordError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    if args.table:
        np.savetxt(args.table, np.column_stack((np.arange(1, CODES - 1), dnl, inl)), fmt=["%d", "%.4f", "%.4f"])
    print(f"codes 1 to {CODES - 2}, missing codes {int(np.sum(dnl <= -1.0))}")
    print(f"dnl_lsb = {dnl[np.argmax(np.abs(dnl))]:.4f}")
    print(f"inl_lsb = {inl[np.argmax(np.abs(inl))]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
