"""Datasheet plots from the model bench's parameter files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kunpipe import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (7, 4.2)
DPI = 90


def linearity_plot(parameters, run, path, seed=1):
    """DNL and INL of the nominal instance, before trim and after its own trim with noise."""
    instance = model.nominal_instance(parameters)
    middle = np.full((1, 1), 32)
    offset_code, ref_code = model.trim(instance, seed)
    before = model.linearity(model.transitions(instance, middle, middle))
    after = model.linearity(model.transitions(instance, offset_code, ref_code))

    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = np.arange(1, model.CODES)
    for (dnl, inl), label in ((before, "before trim, codes 32 and 32"),
                              (after, f"after trim, codes {int(offset_code[0, 0])} and {int(ref_code[0, 0])}")):
        axes[0].plot(codes[:-1], dnl[0], linewidth=0.7, label=label)
        axes[1].plot(codes, inl[0], linewidth=0.7, label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title(f"Nominal instance, model, {parameters.corner} ({run})", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def histogram_plot(results, parameters, run, path):
    """Largest |DNL| and |INL| of every instance, before and after trim."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, name, limit in ((axes[0], "dnl", model.DNL_LIMIT), (axes[1], "inl", model.INL_LIMIT)):
        before, after = results["worst"][f"{name}_before"], results["worst"][f"{name}_after"]
        edges = np.linspace(0, max(before.max(), after.max(), limit) * 1.05, 40)
        axis.hist(before, bins=edges, alpha=0.6, label="before trim")
        axis.hist(after, bins=edges, alpha=0.6, label="after trim")
        axis.axvline(limit, color="black", linewidth=0.8, linestyle="--", label=f"limit {limit:g} LSB")
        axis.set_xlabel(f"largest |{name.upper()}| (LSB)")
        axis.set_ylabel("instances")
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    count = len(results["worst"]["dnl_after"])
    figure.suptitle(f"{count} instances, model, {parameters.corner} ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def spectrum_plot(parameters, run, path, seed=1):
    frequencies, power = model.sine_spectrum(parameters, seed)
    instance = model.nominal_instance(parameters)
    offset_code, ref_code = model.trim(instance, seed)
    codes, cycles = model.sine_codes(instance, offset_code, ref_code, seed)
    sndr = model.sndr_db(codes, cycles)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequencies / 1e3, power, linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB below full scale")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"-1 dBFS sine, {model.SAMPLES} samples, SNDR {sndr:.1f} dB, model with kT/C and .noise"
                   f" estimates,\n{parameters.corner} ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from model bench parameter files")
    parser.add_argument("--linearity", type=Path, required=True, help="parameters.json for DNL, INL and histograms")
    parser.add_argument("--spectrum", type=Path, required=True, help="parameters.json for the SNDR spectrum")
    parser.add_argument("--run", required=True, help="the run that made the parameter files, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    try:
        linearity_parameters = model.Parameters.from_json(arguments.linearity)
        spectrum_parameters = model.Parameters.from_json(arguments.spectrum)
    except model.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"linearity of the nominal instance at {linearity_parameters.corner}", flush=True)
    linearity_plot(linearity_parameters, arguments.run, arguments.out / "linearity.png")
    print("instances for the histograms", flush=True)
    results = model.run(linearity_parameters, report=lambda line: print(line, flush=True))
    histogram_plot(results, linearity_parameters, arguments.run, arguments.out / "histograms.png")
    print(f"spectrum at {spectrum_parameters.corner}", flush=True)
    spectrum_plot(spectrum_parameters, arguments.run, arguments.out / "spectrum.png")
    print(f"wrote linearity.png, histograms.png and spectrum.png in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
