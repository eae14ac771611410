# Loop gain from a double injection
"""Phase margin of a feedback loop broken by Middlebrook's double injection.

A deck breaks the loop between the driving side a (an OTA output) and the
loaded side b (its feedback network) with a series voltage source
V(b) - V(a) and, in a second AC run, a current injected into the joined
node. It writes, for each case, `wrdata FILE tv ti` with

    tv = -V(a) / V(b)     from the voltage run
    ti = -I_a / I_b       from the current run,

where I_a flows from the driving side into the node and I_b from the node
into the loaded side. The loop gain is then

    T = (tv * ti - 1) / (tv + ti + 2),

exact for a loop with a single feedback path whatever the impedances on
either side of the break.
"""
import cmath
import math
import pathlib
import sys


class RecordError(ValueError):
    """A loop-gain record that cannot be read."""


def read_record(path):
    """Frequencies and the complex tv and ti of one wrdata record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    freq, tv, ti = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 6:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected 6 (f, tv, f, ti)")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value not finite")
        if values[0] <= 0 or abs(values[3] - values[0]) > 1e-9 * values[0]:
            raise RecordError(f"{path}:{number}: frequencies {values[0]} and {values[3]} differ")
        if freq and values[0] <= freq[-1]:
            raise RecordError(f"{path}:{number}: frequency does not rise")
        freq.append(values[0])
        tv.append(complex(values[1], values[2]))
        ti.append(complex(values[4], values[5]))
    if len(freq) < 3:
        raise RecordError(f"{path}: {len(freq)} points, too few for a sweep")
    return freq, tv, ti


def loop_gain(tv, ti):
    """Combine the voltage and current return ratios into the loop gain."""
    return [(v * i - 1) / (v + i + 2) for v, i in zip(tv, ti)]


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(freq, gain):
    """Crossover frequency and phase margin, the lowest over every unity crossing."""
    magnitude = [abs(value) for value in gain]
    phase = unwrapped_phase(gain)
    if abs(phase[0]) > 90:
        raise RecordError(f"loop gain starts at {phase[0]:.0f} deg: the loop is not negative feedback, or the injection is reversed")
    if magnitude[0] <= 1:
        raise RecordError(f"loop gain {magnitude[0]:.3g} at the lowest frequency: no crossover to measure")

    # Interpolate each unity crossing on a log-frequency scale
    crossings = []
    for k in range(1, len(freq)):
        above, below = magnitude[k - 1], magnitude[k]
        if (above - 1) * (below - 1) > 0 or above == below:
            continue
        share = math.log(above) / (math.log(above) - math.log(below))
        f_cross = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
        ph_cross = phase[k - 1] + share * (phase[k] - phase[k - 1])
        crossings.append((f_cross, 180 + ph_cross))
    if not crossings:
        raise RecordError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz: no crossover in the sweep")
    return min(crossings, key=lambda crossing: crossing[1])


def main(paths):
    if not paths:
        print("loopgain: no record given", file=sys.stderr)
        return 2
    try:
        for path in paths:
            freq, tv, ti = read_record(path)
            f_cross, margin = phase_margin(freq, loop_gain(tv, ti))
            print(f"{pathlib.Path(path).stem}: crossover {f_cross / 1e6:.4g} MHz")
            print(f"phase_margin_deg = {margin:.4g}")
    except RecordError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
