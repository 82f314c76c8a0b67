#!/usr/bin/env python3
"""model_sndr: block runs, production trim on the model, then a near-Nyquist tone."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import converter  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

# coherent tone: 1021 cycles in 2048 conversions at 2 MS/s, 0.99707 MHz
SAMPLE_RATE = 2e6
RECORD = 2048
CYCLES = 1021
AMPLITUDE = 1.4
SETTLING_FRAMES = 2


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    parameters = blocks.block_parameters(header, netlist, work / "blocks", vref)
    (work / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    model = converter.Converter(work / "model", parameters)

    best, level, movement = trim.production_trim(model, seed=seed)
    for code, moved in enumerate(movement):
        print(f"trim_move_{code}_lsb = {moved:.4f}")
    print(f"trim_level_mv = {level * 1e3:.3f}")
    print(f"trim_code = {best}")

    frequency = CYCLES / RECORD * SAMPLE_RATE
    codes = model.tone(frequency, AMPLITUDE, RECORD + SETTLING_FRAMES, trim=best, seed=seed)
    record = codes[SETTLING_FRAMES:]
    (work / "tone_codes.txt").write_text("".join(f"{code}\n" for code in record))
    sndr, enob = spectrum.sndr(record, CYCLES)
    print(f"tone_frequency_mhz = {frequency / 1e6:.5f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {enob:.3f}")
    print(f"snr_db = {spectrum.snr(record, CYCLES):.3f}")
    print(f"sfdr_db = {spectrum.sfdr(record, CYCLES):.3f}")
    print(f"thd_db = {spectrum.thd(record, CYCLES):.3f}")
    print(f"feedthrough_trimmed_db = {converter.decibels(parameters['feedthrough'][best]):.2f}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.3f}")
    print("noise_mv_rms is an estimate from .noise of the integration phase")
    print(f"noise_mv_rms = {parameters['noise_sigma'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, converter.ModelError, trim.TrimError, spectrum.SpectrumError, KeyError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
