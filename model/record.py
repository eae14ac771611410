# Model records in Icarus
"""Build the model with Icarus and run its testbenches."""
import os
import subprocess

from .blocks import ROOT, BlockError

SOURCES = ["model/adc8_model.sv", "rtl/adc_ctrl.sv", "rtl/adc_sequencer.sv", "rtl/adc_clock_gate.sv"]


def build(top, workdir):
    """Compile one testbench with the model and the logic, and return the simulation file."""
    output = os.path.join(workdir, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", output, os.path.join(ROOT, "model", f"{top}.sv")]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    print(f"record: building {top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"iverilog failed on {top}: {result.stderr.strip()[:500]}")
    return output


def simulate(program, arguments, workdir):
    """Run a compiled testbench and return its output, failing on any error."""
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BlockError(f"vvp failed: {output.strip()[-500:]}")
    return output
