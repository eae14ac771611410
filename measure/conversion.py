# Score a whole-macro run
"""Print error_lsb for each conversion of a run, and the wake-up time where asked.

Usage: python3 -m measure.conversion RECORD --expect N [--wake-us T] [--print-code] [--taps LEVELS]
RECORD is the wrdata file of the deck; SIGNOFF_VDD and SIGNOFF_DVDD give the levels.
"""
import argparse
import os
import sys

from . import codes, taps

NAMES = ["p_trk", "p_smpin", "vin", "pd", "done"] + [f"dout{bit}" for bit in range(7, -1, -1)]
CLOCK_S = 250e-9


def wake_check(record, dvdd, first_sample, wake_us):
    """Fail unless the first sample comes within one clock of the wake-up time and its START was taken by then."""
    release = codes.crossings(record["time"], record["pd"], dvdd / 2, rising=False)
    if not release:
        raise codes.RecordError("PD never falls in the record")
    delay = first_sample - release[-1]
    print(f"first_sample_us = {delay * 1e6:.4f}")
    accepted = delay - CLOCK_S / 2
    if abs(delay - wake_us * 1e-6) > CLOCK_S:
        raise codes.RecordError(f"the first sample came {delay * 1e6:.3f} us after release, not within one clock of {wake_us} us")
    if accepted > wake_us * 1e-6 + 20e-9:
        raise codes.RecordError(f"START was taken {accepted * 1e6:.3f} us after release, later than {wake_us} us")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--expect", type=int, required=True, help="conversions the run must hold")
    parser.add_argument("--wake-us", type=float, help="check the first sample against this wake-up time")
    parser.add_argument("--print-code", action="store_true", help="print each code and input as figures too")
    parser.add_argument("--taps", help="wrdata file of the reference levels; print them at F0 and R2 of each bit")
    args = parser.parse_args(argv)
    try:
        avdd = float(os.environ["SIGNOFF_VDD"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as error:
        print(f"measure: supply levels missing from the environment ({error})", file=sys.stderr)
        return 2

    try:
        record = codes.read_wrdata(args.record, NAMES)
        found = codes.conversions(record, avdd, dvdd, [f"dout{bit}" for bit in range(7, -1, -1)])
        if len(found) != args.expect:
            raise codes.RecordError(f"{len(found)} conversions in the record, {args.expect} expected")
        errors = []
        for number, (moment, code) in enumerate(found, 1):
            vin = codes.value_at(record["time"], record["vin"], moment)
            error = codes.code_error(code, vin)
            errors.append(error)
            print(f"conversion {number}: sampled at {moment * 1e6:.4f} us, vin {vin:.6f} V, x {codes.ideal_position(vin):.3f}, code {code}")
            print(f"error_lsb = {error:.4f}")
            if args.print_code:
                print(f"code = {code}")
                print(f"vin_v = {vin:.6f}")
        print(f"worst error {codes.worst(errors):+.4f} LSB over {len(errors)} conversions")
        if args.wake_us is not None:
            wake_check(record, dvdd, found[0][0], args.wake_us)
        if args.taps:
            taps.report(codes.read_wrdata(args.taps, taps.NAMES), avdd, args.expect)
    except codes.RecordError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
