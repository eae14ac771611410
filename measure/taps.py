# Reference levels at the G2A and S/H edges
"""Print VCM, both ladder taps and both VX levels just ahead of F0 and R2 of each bit of a whole-macro run, and the far plate at R2."""
from . import codes

NAMES = ["p_trk", "p_rst", "vcm", "tapl", "taph", "vxl", "vxh", "far"]
LEVELS = {"vcm": 1.5, "tapl": 1.0, "taph": 2.0, "vxl": 1.0, "vxh": 2.0}
BITS = 8

# Read each level 2 ns ahead of its edge. The switch that opens at the edge kicks the far plate by about a millivolt while
# it turns off, and that charge belongs to the S/H's and the G2A's own offset, which their benches measure.
AHEAD_S = 2e-9


def edges(record, avdd):
    """F0 of each bit (p_trk falling after the first track) and the R2 that follows it within the bit."""
    time = record["time"]
    first_track = codes.crossings(time, record["p_trk"], avdd / 2, rising=True)
    if not first_track:
        raise codes.RecordError("p_trk never rises in the record")
    samples = [t for t in codes.crossings(time, record["p_trk"], avdd / 2, rising=False) if t > first_track[0]]
    resets = codes.crossings(time, record["p_rst"], avdd / 2, rising=False)
    found = []
    for index, f0 in enumerate(samples):
        end = samples[index + 1] if index + 1 < len(samples) else time[-1]
        r2 = [t for t in resets if f0 < t < end]
        found.append((f0, r2[0] if r2 else None))
    return found


def levels_at(record, moment):
    """Each reference against its ideal level in mV."""
    return {name: (codes.value_at(record["time"], record[name], moment) - level) * 1e3 for name, level in LEVELS.items()}


def far_error(record, moment):
    """The far plate against the VX level that it sits on, in mV."""
    far = codes.value_at(record["time"], record["far"], moment)
    levels = [codes.value_at(record["time"], record[name], moment) for name in ("vxl", "vxh")]
    return (far - min(levels, key=lambda level: abs(far - level))) * 1e3


def report(record, avdd, conversions):
    """Print the levels bit by bit, the spread of each over the run and the worst far-plate error; return the spreads in mV."""
    found = edges(record, avdd)
    if len(found) != BITS * conversions:
        raise codes.RecordError(f"{len(found)} sampling edges in the record, {BITS * conversions} expected")
    taken = {name: [] for name in LEVELS}
    far = []
    for number, (f0, r2) in enumerate(found):
        moments = [("F0", f0 - AHEAD_S)] + ([("R2", r2 - AHEAD_S)] if r2 is not None else [])
        for label, moment in moments:
            values = levels_at(record, moment)
            for name, value in values.items():
                taken[name].append(value)
            text = ", ".join(f"{name.upper()} {value:+.3f}" for name, value in values.items()) + " mV from ideal"
            if label == "R2":
                far.append(far_error(record, moment))
                text += f", far plate {far[-1]:+.3f} mV from its VX"
            print(f"levels: conversion {number // BITS + 1} bit {number % BITS + 1} {label} ({moment * 1e6:.4f} us): {text}")
    spreads = {name: max(values) - min(values) for name, values in taken.items()}
    text = ", ".join(f"{name.upper()} {spread:.3f}" for name, spread in spreads.items())
    print(f"levels: spread over every F0 and R2 of the run: {text} mV")
    if far:
        print(f"levels: far plate at R2 within {min(far):+.3f} mV to {max(far):+.3f} mV of its VX")
    return spreads
