# Datasheet plots from a sign-off run
"""Draw the transfer with DNL and INL, the ENOB spectrum and the wake-up transient from one run's folders.

Usage: python3 doc/make_plots.py RUN_FOLDER [--corner tt] [--out doc]
RUN_FOLDER is the folder that `signoff run signoff/adc.toml` wrote (build/signoff/adc).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import linearity, spectrum  # noqa: E402
from model import model_enob  # noqa: E402

LOW, HIGH = 0.49, 2.51
LSB = 2.0 / 256


def need(path):
    if not os.path.isfile(path):
        raise SystemExit(f"make_plots: {path} is missing")
    print(f"make_plots: reading {path}")
    return path


def transfer(folder, out):
    codes = spectrum.read_codes(need(os.path.join(folder, "ramp_codes.txt")), model_enob.RAMP_CODES).astype(int)
    dnl, inl = linearity.dnl_inl(codes)
    volts = LOW + (HIGH - LOW) * np.arange(len(codes)) / len(codes)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False)
    top.step(volts, codes, where="post", linewidth=0.8)
    top.plot([0.5, 2.5], [0, 256], linewidth=0.5, color="gray")
    top.set_xlabel("VIN (V)")
    top.set_ylabel("code")
    top.set_xlim(0.45, 2.55)
    steps = np.arange(1, 255)
    middle.bar(steps, dnl, width=1.0)
    middle.set_ylabel("DNL (LSB)")
    bottom.plot(steps, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (middle, bottom):
        axis.set_xlim(0, 255)
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transfer.png"), dpi=90)
    print(f"make_plots: worst DNL {max(dnl, key=abs):+.3f} LSB, worst INL {max(inl, key=abs):+.3f} LSB")


def spectrum_plot(folder, out):
    codes = spectrum.read_codes(need(os.path.join(folder, "sine_codes.txt")), model_enob.POINTS)
    sinad = spectrum.analyse(codes, model_enob.BIN)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (128 * len(codes) / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    frequency = np.arange(len(power)) / len(codes) * 125.0
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency[1:], level[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz), sampled at 125 kS/s")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"{len(codes)} points, tone in bin {model_enob.BIN}: SINAD {sinad:.2f} dB, "
                   f"ENOB {spectrum.enob(sinad):.2f} bits", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"), dpi=90)
    print(f"make_plots: SINAD {sinad:.3f} dB")


def wakeup(folder, out):
    data = np.loadtxt(need(os.path.join(folder, "wakeup_analog.txt")))
    if data.ndim != 2 or data.shape[1] != 14:
        raise SystemExit(f"make_plots: wakeup_analog.txt has {data.shape} numbers, 14 columns expected")
    time = data[:, 0] * 1e6
    pd, vxl, vxh, vcm, vsh, res, current = (data[:, column] for column in range(1, 14, 2))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for values, name in ((vxh, "VXH"), (vcm, "VCM"), (vxl, "VXL"), (res, "RES"), (vsh, "S/H out")):
        top.plot(time, values, linewidth=0.8, label=name)
    top.plot(time, pd, linewidth=0.8, color="black", label="PD")
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=3)
    top.grid(True, linewidth=0.3)
    bottom.plot(time, -current * 1e3, linewidth=0.6)
    bottom.set_ylabel("AVDD current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wakeup.png"), dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args(argv)
    model_folder = os.path.join(args.run, "spec", "model_enob", args.corner)
    transfer(model_folder, args.out)
    spectrum_plot(model_folder, args.out)
    wakeup(os.path.join(args.run, "spec", "wakeup", args.corner), args.out)
    print(f"make_plots: wrote transfer.png, spectrum.png and wakeup.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
