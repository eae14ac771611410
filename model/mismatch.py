# Converter accuracy over mismatch
"""Draw dies from the 30-seed block spreads of a sign-off run and convert a slow ramp through the model on each.

Usage: python3 -m model.mismatch RUN [--dies N] [--seed S] [--per-code P] [--workdir DIR]
RUN is a sign-off run folder of signoff/adc.toml. Its spec/values.csv names the samples that each row with mismatch
was judged on, and each sample's run log (spec/BENCH/tt_sample_N/run.log) holds the figure that the bench printed for
that seed. Each block value of a die is an independent normal draw from the mean and sigma of that block's seeds, and
every other model parameter is the typical corner's from RUN/spec/model_enob/tt/model_parameters.txt, with the noise
estimates set to zero so that the figures are static.
"""
import argparse
import csv
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.linearity import dnl_inl_of_counts
from measure.spectrum import RecordError

from .blocks import ROOT, BlockError

LEAST_SAMPLES = 30
DIES = 1000
SEED = 20261224
PER_CODE = 16
CODES = 256
LOW_V, HIGH_V = 0.5, 2.5
LSB_V = (HIGH_V - LOW_V) / CODES
RAMP_LOW_V, RAMP_HIGH_V = 0.49, 2.51
NOISE = ("sha_noise", "amp_reset_noise", "amp_noise", "comp_noise")
SOURCES = ["model/adc8_mismatch_tb.sv", "model/adc8_model.sv", "rtl/adc_ctrl.sv", "rtl/adc_sequencer.sv",
           "rtl/adc_clock_gate.sv"]

# Block values: the row with mismatch, the bench and printed figure of that row, and the scale from the printed unit
# to the model's volts. The G2A offset is printed referred to the input, and the model adds it at RES, after the gain
# of two.
BLOCKS = {
    "comp_offset": ("comp_offset_mismatch", "comp_offset", "offset_mv", 1e-3),
    "vxl_offset": ("refbuf_lo_offset_mismatch", "refbuf_offset", "lo_offset_mv", 1e-3),
    "vxh_offset": ("refbuf_hi_offset_mismatch", "refbuf_offset", "hi_offset_mv", 1e-3),
    "tap_lo": ("ladder_tap_lo_mismatch", "refbuf_offset", "tap_lo_error_mv", 1e-3),
    "tap_mid": ("ladder_tap_mid_mismatch", "refbuf_offset", "tap_mid_error_mv", 1e-3),
    "tap_hi": ("ladder_tap_hi_mismatch", "refbuf_offset", "tap_hi_error_mv", 1e-3),
    "amp_offset": ("amp_offset_mismatch", "amp_offset", "offset_mv", 2e-3),
    "amp_gain": ("amp_gain_mismatch", "amp_gain", "gain", 1.0),
    "sha_offset": ("sha_offset_mismatch", "sha_offset", "offset_mv", 1e-3),
}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class MismatchError(BlockError):
    """A run whose values can't give the dies."""


def read_values(path):
    """Return the seeded values of a values.csv: {row: {sample: [values]}}, and {row: samples} for the rows that
    it gives only as a statistic over their samples."""
    if not os.path.exists(path):
        raise MismatchError(f"{path} is missing")
    seeded, judged = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "value", "where"} <= set(reader.fieldnames):
            raise MismatchError(f"{path}: no row, value and where columns in {reader.fieldnames}")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise MismatchError(f"{path}:{number}: not a number: {entry['value']!r}") from error
            if not math.isfinite(value):
                raise MismatchError(f"{path}:{number}: {value} is not a figure")
            where = entry["where"] or ""
            statistic = re.search(r"of (\d+) samples", where)
            sample = re.fullmatch(r"\w+ sample (\d+)", where.strip())
            if statistic:
                judged[entry["row"]] = int(statistic.group(1))
            elif sample:
                seeded.setdefault(entry["row"], {}).setdefault(int(sample.group(1)), []).append(value)
            elif "sample" in where:
                raise MismatchError(f"{path}:{number}: unreadable sample in {where!r}")
    return seeded, judged


def read_sample_logs(run, bench, printed, expected):
    """Return one value for each sample run of a bench: the mean of the lines that print the figure in its log."""
    logs = sorted(glob.glob(os.path.join(run, "spec", bench, "tt_sample_*", "run.log")))
    if len(logs) != expected:
        raise MismatchError(f"{bench}: {len(logs)} sample logs, {expected} in values.csv")
    values = []
    pattern = re.compile(rf"^{re.escape(printed)} = (\S+)$", re.MULTILINE)
    for log in logs:
        with open(log, errors="replace") as handle:
            texts = pattern.findall(handle.read())
        if not texts:
            raise MismatchError(f"{log}: no line prints {printed}")
        if not all(re.fullmatch(NUMBER, text) for text in texts):
            raise MismatchError(f"{log}: {printed} is not a number in {texts}")
        values.append(sum(float(text) for text in texts) / len(texts))
    return values


def read_run(run):
    """Return {block: [one value a seed]} from a sign-off run folder.

    values.csv gives every seed's values of a row that each sample must hold, and only the mean - 3 sigma and
    mean + 3 sigma of a row judged on that statistic; the seeds of such a row come from its sample logs. A seed
    that printed several values (the G2A gain at each output level) counts with their mean.
    """
    seeded, judged = read_values(os.path.join(run, "spec", "values.csv"))
    found = {}
    for block, (row, bench, printed, _) in BLOCKS.items():
        if row in seeded:
            found[block] = [sum(values) / len(values) for values in seeded[row].values()]
        elif row in judged:
            found[block] = read_sample_logs(run, bench, printed, judged[row])
        else:
            raise MismatchError(f"values.csv holds no row {row} over samples")
    return found


def fit(values):
    """Return the mean and the sample standard deviation of a block's values."""
    values = np.asarray(values, dtype=float)
    if len(values) < LEAST_SAMPLES:
        raise MismatchError(f"{len(values)} values, at least {LEAST_SAMPLES} needed")
    return float(values.mean()), float(values.std(ddof=1))


def block_spreads(found):
    """Fit each block's mean and sigma, in the model's volts, from its seeds."""
    spreads = {}
    for block, (row, _, _, scale) in BLOCKS.items():
        try:
            mean, sigma = fit([scale * value for value in found[block]])
        except MismatchError as error:
            raise MismatchError(f"{row}: {error}") from error
        spreads[block] = (mean, sigma, len(found[block]))
    return spreads


def read_parameters(path):
    """Read the typical corner's model parameters and zero the noise estimates."""
    if not os.path.exists(path):
        raise MismatchError(f"{path} is missing")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                name, value = fields[0], float(fields[1])
            except (IndexError, ValueError) as error:
                raise MismatchError(f"{path}:{number}: garbled line {line.strip()!r}") from error
            if len(fields) != 2:
                raise MismatchError(f"{path}:{number}: garbled line {line.strip()!r}")
            parameters[name] = value
    for name in NOISE:
        parameters[name] = 0.0
    return parameters


def draw_dies(spreads, dies, seed):
    """Draw each block value of each die independently, and return the model's die columns."""
    generator = np.random.default_rng(seed)
    drawn = {}
    for block in BLOCKS:
        mean, sigma, _ = spreads[block]
        drawn[block] = mean + sigma * generator.standard_normal(dies)
    return die_columns(drawn)


def die_columns(drawn):
    """Turn block values into the testbench's columns: VCM, VXL, VXH, comparator, G2A offset and gain, S/H offset."""
    return np.column_stack([
        1.5 + drawn["tap_mid"],
        1.0 + drawn["tap_lo"] + drawn["vxl_offset"],
        2.0 + drawn["tap_hi"] + drawn["vxh_offset"],
        drawn["comp_offset"],
        drawn["amp_offset"],
        drawn["amp_gain"],
        drawn["sha_offset"],
    ])


def ramp_count(per_code):
    """Conversions of a ramp from RAMP_LOW_V to RAMP_HIGH_V with at least per_code points a code."""
    return math.ceil(per_code * (RAMP_HIGH_V - RAMP_LOW_V) / LSB_V)


def build(workdir):
    """Build the mismatch testbench with Verilator and return the program."""
    folder = os.path.join(workdir, "obj")
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps", "-O3", "-MAKEFLAGS", "OPT_FAST=-O2",
               "--top-module", "adc8_mismatch_tb", "--Mdir", folder, "-o", "adc8_mismatch_tb"]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    print("mismatch: building the model with Verilator", flush=True)
    log = os.path.join(workdir, "build.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MismatchError(f"verilator failed, log in {log}")
    return os.path.join(folder, "adc8_mismatch_tb")


def convert(program, columns, parameters, per_code, workdir):
    """Convert the ramp on every die and return the code histograms, one row a die."""
    parameter_file = os.path.join(workdir, "parameters.txt")
    with open(parameter_file, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
    die_file = os.path.join(workdir, "dies.txt")
    np.savetxt(die_file, columns, fmt="%.9g")
    count_file = os.path.join(workdir, "counts.txt")
    count = ramp_count(per_code)
    print(f"mismatch: converting a ramp of {count} points on each of {len(columns)} dies", flush=True)
    result = subprocess.run([program, f"+params={parameter_file}", f"+dies={die_file}", f"+counts={count_file}",
                             f"+count={count}", f"+low={RAMP_LOW_V}", f"+high={RAMP_HIGH_V}"],
                            cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fatal" in output.lower():
        raise MismatchError(f"the mismatch testbench failed: {output.strip()[-500:]}")
    return read_counts(count_file, len(columns), count)


def read_counts(path, dies, count):
    """Read one histogram a die and check that each holds the whole ramp."""
    histograms = []
    with open(path) as handle:
        for line in handle:
            label, _, numbers = line.partition(":")
            values = [int(text) for text in numbers.split()]
            if not label.startswith("die") or len(values) != CODES or sum(values) != count:
                raise MismatchError(f"{path}: garbled histogram {line[:60]!r}")
            histograms.append(values)
    if len(histograms) != dies:
        raise MismatchError(f"{path}: {len(histograms)} histograms for {dies} dies")
    return np.array(histograms, dtype=float)


def linearity(histogram, count):
    """Return offset and gain error in LSB, worst DNL and INL in LSB, and the missing codes of one die.

    The code edges come from the running sum of the histogram along the ramp. The offset is the first edge against
    REFL + 1 LSB and the gain error the span from the first to the last edge against 254 LSB; DNL and INL are those
    of measure.linearity, against the line through the first and last edges.
    """
    try:
        dnl, inl = dnl_inl_of_counts(histogram)
    except RecordError as error:
        raise MismatchError(str(error)) from error
    edges = RAMP_LOW_V + (RAMP_HIGH_V - RAMP_LOW_V) / count * np.cumsum(histogram)[:-1]
    offset = (edges[0] - (LOW_V + LSB_V)) / LSB_V
    gain = (edges[-1] - edges[0]) / LSB_V - (CODES - 2)
    missing = [code for code in range(1, CODES - 1) if histogram[code] == 0]
    return {"offset": offset, "gain": gain, "dnl": worst(dnl), "inl": worst(inl), "missing": missing}


def worst(values):
    """Return the value of largest magnitude, the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise MismatchError("no values to pick the worst from")
    return max(values, key=abs)


def summary(results):
    """Mean minus and plus 3 sigma, and the worst die, of each figure over the dies."""
    lines = {}
    for name in ("offset", "gain", "dnl", "inl"):
        values = np.array([result[name] for result in results])
        mean, sigma = values.mean(), values.std(ddof=1) if len(values) > 1 else 0.0
        lines[name] = (mean - 3 * sigma, mean + 3 * sigma, worst(values))
    lines["missing_share"] = sum(1 for result in results if result["missing"]) / len(results)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--per-code", type=int, default=PER_CODE)
    parser.add_argument("--workdir", default="build/mismatch")
    args = parser.parse_args(argv)
    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        if args.per_code < PER_CODE:
            raise MismatchError(f"{args.per_code} points a code, at least {PER_CODE} needed")

        # Fit each block's spread
        spreads = block_spreads(read_run(args.run))
        for block, (mean, sigma, samples) in spreads.items():
            row, bench, printed, scale = BLOCKS[block]
            unit = "mV" if printed.endswith("_mv") else ""
            print(f"mismatch: {row} ({bench}.{printed}): mean {mean / scale:+.4f} {unit}, sigma {sigma / scale:.4f} "
                  f"{unit} over {samples} seeds".replace("  ", " "))
        parameters = read_parameters(os.path.join(args.run, "spec", "model_enob", "tt", "model_parameters.txt"))

        # Convert the ramp on every die
        columns = draw_dies(spreads, args.dies, args.seed)
        histograms = convert(build(workdir), columns, parameters, args.per_code, workdir)
        count = ramp_count(args.per_code)
        results = [linearity(histogram, count) for histogram in histograms]
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    # Print the figures
    figures = summary(results)
    print(f"mismatch: {args.dies} dies, seed {args.seed}, {args.per_code} points a code, untrimmed, static")
    for name, label in (("offset", "offset"), ("gain", "gain error"), ("dnl", "DNL"), ("inl", "INL")):
        low, high, extreme = figures[name]
        print(f"mismatch: {label} {low:+.3f} LSB to {high:+.3f} LSB at 3 sigma, worst die {extreme:+.3f} LSB")
    missing = sum(1 for result in results if result["missing"])
    print(f"mismatch: {missing} of {len(results)} dies ({100 * figures['missing_share']:.1f}%) miss a code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
