# Model against the transistors, one residue at a time
"""Run one transistor conversion at the corner, give the model each held sample and decision, and print the worst
difference of the residue at the end of amplify as residue_error_mv.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD name the corner.
"""
import argparse
import os
import re
import sys

from measure import codes

from . import blocks, record

DECKS = {
    "reference": "benches/refbuf_offset.sp",
    "amp": "benches/amp_gain.sp",
}
CONVERSION = "model/decks/agreement.sp"
NAMES = ["res", "vsh", "p_top", "p_amp", "p_rst", "p_refhi", "avdd"]
RESIDUES = 7

# Read RES just before S7 opens, because the edge itself kicks RES by about 2 mV for 10 ns
SETTLED_BEFORE_HOLD_S = 3e-9


def transistor_steps(path, avdd):
    """Return (held sample, decision, amplify ns, residue) for each amplify of the record."""
    record_data = codes.read_wrdata(path, NAMES)
    time = record_data["time"]
    level = avdd / 2
    holds = codes.crossings(time, record_data["p_top"], level, rising=False)
    starts = codes.crossings(time, record_data["p_amp"], level, rising=True)
    charges = codes.crossings(time, record_data["p_rst"], level, rising=False)
    steps = []
    for hold in holds:
        if codes.value_at(time, record_data["p_amp"], hold) < level:
            continue
        start = max((moment for moment in starts if moment < hold), default=None)
        charge = max((moment for moment in charges if moment < hold), default=None)
        if start is None or charge is None:
            raise codes.RecordError(f"the amplify that ends at {hold * 1e6:.4f} us has no start or no reset edge")
        decision = int(codes.value_at(time, record_data["p_refhi"], charge) > level)
        sample = codes.value_at(time, record_data["vsh"], hold)
        residue = codes.value_at(time, record_data["res"], hold - SETTLED_BEFORE_HOLD_S)
        steps.append((sample, decision, (hold - start) * 1e9, residue))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        avdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_agreement: no supply level in the environment ({error})", file=sys.stderr)
        return 2
    if not args.workdir:
        print("model_agreement: no working folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        # Measure the G2A and the references at the corner, and convert once on transistors, one run at a time
        logs = blocks.run_all(dict(DECKS, conversion=CONVERSION), workdir)
        parameters = blocks.reference_parameters(logs["reference"])
        parameters.update(blocks.amp_parameters(logs["amp"]))
        parameter_file = os.path.join(workdir, "model_parameters.txt")
        blocks.write_parameters(parameter_file, parameters)
        for name, value in parameters.items():
            print(f"parameter {name} {value:.9g}")

        # Read every amplify of the transistor conversion
        steps = transistor_steps(os.path.join(workdir, "agreement", "agreement.txt"), avdd)
        if len(steps) != RESIDUES:
            raise codes.RecordError(f"{len(steps)} residues in the conversion, {RESIDUES} expected")
        step_file = os.path.join(workdir, "steps.txt")
        with open(step_file, "w") as handle:
            for sample, decision, amplify_ns, _ in steps:
                handle.write(f"{sample:.9f} {decision} {amplify_ns:.4f}\n")

        # Give the model each step and compare
        program = record.build("adc8_step_tb", workdir)
        output = record.simulate(program, [f"+params={parameter_file}", f"+steps={step_file}"], workdir)
        modelled = [float(value) for value in re.findall(r"^step \d+: residue (\S+)$", output, re.MULTILINE)]
        if len(modelled) != len(steps):
            raise codes.RecordError(f"the model gave {len(modelled)} residues for {len(steps)} steps")
    except (blocks.BlockError, codes.RecordError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for number, ((sample, decision, amplify_ns, residue), model) in enumerate(zip(steps, modelled), 1):
        difference = (model - residue) * 1e3
        print(f"residue {number}: sample {sample:.6f} V, d {decision}, amplify {amplify_ns:.1f} ns, "
              f"transistors {residue:.6f} V, model {model:.6f} V, difference {difference:+.3f} mV")
        if abs(difference) > abs(worst):
            worst = difference
    print(f"residue_error_mv = {worst:.4f}")
    blocks.report_cpu("model_agreement")
    return 0


if __name__ == "__main__":
    sys.exit(main())
