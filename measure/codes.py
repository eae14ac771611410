# Code error of adc8 conversions
"""Read adc8 transient records and score each conversion as code + 0.5 - x."""
import math

REFL = 0.5
REFH = 2.5
BITS = 8


class RecordError(ValueError):
    """A record that is missing, garbled or does not hold what was asked for."""


def lsb(refl=REFL, refh=REFH, bits=BITS):
    return (refh - refl) / 2 ** bits


def ideal_position(vin, refl=REFL, refh=REFH, bits=BITS):
    """The input in LSB above REFL, x = (VIN - REFL) / LSB."""
    return (vin - refl) / lsb(refl, refh, bits)


def code_error(code, vin, refl=REFL, refh=REFH, bits=BITS):
    """Error of one conversion in LSB, code + 0.5 - x."""
    if not 0 <= code < 2 ** bits or int(code) != code:
        raise RecordError(f"code {code!r} is not a {bits}-bit code")
    if not math.isfinite(vin):
        raise RecordError(f"input {vin!r} is not a number")
    return code + 0.5 - ideal_position(vin, refl, refh, bits)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise RecordError("no conversion to score")
    return max(errors, key=abs)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with the vectors in names, as a dict of lists, time first."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise RecordError(f"{path}:{number}: expected {2 * len(names)} numbers, read {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 2:
        raise RecordError(f"{path} holds no waveform")
    return columns


def crossings(time, values, level, rising):
    """Times where values cross level upwards (rising) or downwards, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """The waveform at one moment, linearly interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise RecordError(f"{moment:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def read_code(bits, threshold):
    """A code from its bit levels, MSB first."""
    code = 0
    for level in bits:
        code = 2 * code + (level > threshold)
    return code


def conversions(record, avdd, dvdd, bit_names):
    """Each conversion as (sampling time, code): S1 opens at the last P_TRK fall before P_SMPIN falls, and DOUT is read mid-DONE."""
    time = record["time"]
    track_open = crossings(time, record["p_trk"], avdd / 2, rising=False)
    input_open = crossings(time, record["p_smpin"], avdd / 2, rising=False)
    done_rise = crossings(time, record["done"], dvdd / 2, rising=True)
    done_fall = crossings(time, record["done"], dvdd / 2, rising=False)
    samples = []
    for moment in input_open:
        before = [edge for edge in track_open if edge < moment]
        if before:
            samples.append(before[-1])
    found = []
    for rise in done_rise:
        fall = next((edge for edge in done_fall if edge > rise), None)
        if fall is None:
            continue
        sampled = [edge for edge in samples if edge < rise]
        if not sampled:
            raise RecordError(f"DONE at {rise * 1e6:.3f} us has no sampling edge before it")
        middle = (rise + fall) / 2
        code = read_code([value_at(time, record[name], middle) for name in bit_names], dvdd / 2)
        found.append((sampled[-1], code))
    return found
