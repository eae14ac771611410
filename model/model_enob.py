# Model ENOB at one corner
"""Measure the block parameters at the corner, run the model on a coherent sine and a ramp, and print enob_bits.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner's runs.
"""
import argparse
import os
import sys

from measure import codes, linearity, spectrum

from . import blocks, record

DECKS = {
    "sha": "model/decks/sha_hold.sp",
    "comp": "benches/comp_offset.sp",
    "reference": "benches/refbuf_offset.sp",
    "amp": "benches/amp_gain.sp",
    "noise": "model/decks/noise.sp",
}
POINTS = 2048
BIN = 1021
AMPLITUDE = 0.98
RAMP_CODES = 8192
SEED = 1


def measure_parameters(workdir):
    """Run the block decks at the corner, one after another, and collect the model's parameters."""
    logs = blocks.run_all(DECKS, workdir)
    parameters = {}
    parameters.update(blocks.reference_parameters(logs["reference"]))
    parameters.update(blocks.sha_parameters(os.path.join(workdir, "sha_hold", "sha_hold.txt")))
    parameters.update(blocks.comp_parameters(logs["comp"]))
    parameters.update(blocks.amp_parameters(logs["amp"]))
    parameters.update(blocks.noise_parameters(logs["noise"]))
    parameters["seed"] = SEED
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parameters", help="use this parameter file instead of running the block decks")
    args = parser.parse_args(argv)
    if not args.workdir:
        print("model_enob: no working folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        # Measure the blocks, or read a parameter file
        if args.parameters:
            parameter_file = os.path.abspath(args.parameters)
        else:
            parameters = measure_parameters(workdir)
            parameter_file = os.path.join(workdir, "model_parameters.txt")
            blocks.write_parameters(parameter_file, parameters)
        with open(parameter_file) as handle:
            for line in handle:
                print(f"parameter {line.strip()}")

        # Convert the coherent sine and score it
        program = record.build("adc8_model_tb", workdir)
        common = [f"+params={parameter_file}"]
        sine_file = os.path.join(workdir, "sine_codes.txt")
        record.simulate(program, common + [f"+codes={sine_file}", "+mode=sine", f"+count={POINTS}", f"+bin={BIN}",
                                           f"+amplitude={AMPLITUDE}"], workdir)
        sinad = spectrum.analyse(spectrum.read_codes(sine_file, POINTS), BIN)
        print(f"sine of {POINTS} points in bin {BIN} at {AMPLITUDE} V amplitude: SINAD {sinad:.3f} dB")
        print(f"enob_bits = {spectrum.enob(sinad):.4f}")

        # Convert the ramp for DNL and INL
        # A ramp that misses an end code gives no DNL, which is said, but the ENOB above stands.
        ramp_file = os.path.join(workdir, "ramp_codes.txt")
        record.simulate(program, common + [f"+codes={ramp_file}", "+mode=ramp", f"+count={RAMP_CODES}"], workdir)
        try:
            dnl, inl = linearity.dnl_inl(spectrum.read_codes(ramp_file))
            print(f"ramp of {RAMP_CODES} conversions: worst DNL {max(dnl, key=abs):+.4f} LSB, "
                  f"worst INL {max(inl, key=abs):+.4f} LSB")
        except spectrum.RecordError as error:
            print(f"ramp of {RAMP_CODES} conversions gives no DNL: {error}")
    except (codes.RecordError, spectrum.RecordError) as error:
        print(f"model_enob: {error}", file=sys.stderr)
        return 1
    blocks.report_cpu("model_enob")
    return 0


if __name__ == "__main__":
    sys.exit(main())
