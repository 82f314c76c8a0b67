#!/usr/bin/env python3
"""Long model records at one corner: full-code DNL and INL, and long spectra near Nyquist and at 0.2 MHz."""

import json
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import converter  # noqa: E402
import linearity  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

# eight conversions a code over the whole range, noise off
RAMP_POINTS = 8192
RAMP_SPAN = 1.47

# 16384 conversions at 2 MS/s, 8191 cycles (0.99988 MHz) and 1639 cycles (0.20007 MHz)
SAMPLE_RATE = 2e6
RECORD = 16384
CYCLES = 8191
CYCLES_LOW = 1639
AMPLITUDE = 1.4


def spectrum_record(model, cycles, trim, path):
    """Codes of a full-scale coherent tone, with its spectrum in dBc written to path."""
    frequency = cycles / RECORD * SAMPLE_RATE
    record = model.tone(frequency, AMPLITUDE, RECORD + 2, trim=trim)[2:]
    power = spectrum.power(record, cycles)
    power_db = 10 * numpy.log10(power / power[cycles] + 1e-30)
    with open(path, "w") as output:
        output.write("# frequency_mhz power_dbc, model, rectangular window, coherent\n")
        for index in range(1, len(power_db)):
            output.write(f"{index / RECORD * SAMPLE_RATE / 1e6:.6f} {power_db[index]:.2f}\n")
    return record


def print_figures(record, cycles, suffix):
    sndr, enob = spectrum.sndr(record, cycles)
    print(f"sndr_{suffix}_db = {sndr:.3f}")
    print(f"enob_{suffix} = {enob:.3f}")
    print(f"snr_{suffix}_db = {spectrum.snr(record, cycles):.3f}")
    print(f"sfdr_{suffix}_db = {spectrum.sfdr(record, cycles):.3f}")
    print(f"thd_{suffix}_db = {spectrum.thd(record, cycles):.3f}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    parameters = blocks.block_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                         work / "blocks", float(os.environ["SIGNOFF_VREF"]))
    (work / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    model = converter.Converter(work / "model", parameters)

    best, _, _ = trim.production_trim(model)
    print(f"trim_code = {best}")

    inputs = numpy.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_POINTS)
    codes = model.convert([(0, -RAMP_SPAN)] + [(0, level) for level in inputs], trim=best, noise=False)[1:]
    dnl, inl = linearity.dnl_inl(linearity.transitions(inputs, codes))
    with open(work / "linearity.txt", "w") as output:
        output.write("# code dnl_lsb inl_lsb, model, endpoint fit\n")
        for code in range(1, len(inl) - 1):
            output.write(f"{code} {dnl[code - 1]:.4f} {inl[code]:.4f}\n")
    print(f"dnl_max_lsb = {numpy.abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {numpy.abs(inl).max():.3f}")

    record = spectrum_record(model, CYCLES, best, work / "spectrum.txt")
    print_figures(record, CYCLES, "long")

    # harmonics 2 to 4 sit at 0.4, 0.6 and 0.8 MHz, and the higher ones fold back below 1 MHz
    record = spectrum_record(model, CYCLES_LOW, best, work / "spectrum_low.txt")
    print_figures(record, CYCLES_LOW, "low")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, converter.ModelError, trim.TrimError, spectrum.SpectrumError,
            linearity.LinearityError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
