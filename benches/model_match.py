#!/usr/bin/env python3
"""model_match: the model's codes for the transistor DC sequence, noise off, against the transistors."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import converter  # noqa: E402
import decisions  # noqa: E402
import transistor_sequence  # noqa: E402

TRIM_CODE = 8
WARM_UP = -1.33


def differences(model_codes, transistor_codes):
    """Transistor minus model code of each frame, and the largest magnitude."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    each = [transistor - model for model, transistor in zip(model_codes, transistor_codes)]
    return each, max(abs(value) for value in each)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])

    pairs = transistor_sequence.run_sequence(header, netlist, work / "sequence", TRIM_CODE, decisions=True)
    inputs = [vin for vin, _ in pairs]
    transistor_codes = [code for _, code in pairs]

    # each decision of the transistor run against the plates' difference just before it
    time, waves = decisions.read_waveforms(work / "sequence" / "decisions.txt")
    judged, worst = decisions.against(time, waves, float(os.environ["SIGNOFF_VDD"]))

    # the noise term is off, so the comparator's .noise run is not needed
    values = blocks.run_ngspice(blocks.staircase_deck(header, netlist), work / "blocks", "blocks")
    parameters = blocks.fit_parameters(values, vref)
    offset = blocks.run_ngspice(blocks.plain_deck(blocks.ROOT / "benches/comparator_offset.sp", header, netlist),
                                work / "blocks", "offset")
    parameters["offset"] = offset["offset_mv"] * 1e-3
    parameters["noise_sigma"] = 0.0
    (work / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    model = converter.Converter(work / "model", parameters)
    schedule = [(0, WARM_UP)] + [(0, vin) for vin in inputs]
    model_codes = model.convert(schedule, trim=TRIM_CODE, noise=False)[1:]

    each, largest = differences(model_codes, transistor_codes)
    for frame, (vin, model_code, transistor_code, difference) in enumerate(
            zip(inputs, model_codes, transistor_codes, each), 1):
        print(f"vin_{frame} = {vin:g}")
        print(f"code_transistor_{frame} = {transistor_code}")
        print(f"code_model_{frame} = {model_code}")
        print(f"code_diff_{frame}_lsb = {difference}")
    print(f"decisions = {len(judged)}")
    print(f"decisions_against = {sum(1 for _, difference, high_p in judged if decisions.went_against(difference, high_p))}")
    print(f"decision_against_max_mv = {worst * 1e3:.4f}")
    print(f"held_cubic_signed_mv_per_v3 = {parameters['pedestal'][3] * 1e3:.4f}")
    print(f"held_cubic_mv_per_v3 = {abs(parameters['pedestal'][3]) * 1e3:.4f}")
    asymmetry, worst_asymmetry = blocks.step_asymmetry(parameters)
    for side in "pn":
        print(f"step_asymmetry_{side}_pct = {asymmetry[side]:.4f}")
    print(f"step_asymmetry_pct = {worst_asymmetry:.4f}")
    print(f"code_neg_fs = {transistor_codes[8]}")
    print(f"code_pos_fs = {transistor_codes[9]}")
    print(f"code_diff_max_lsb = {largest}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, converter.ModelError, transistor_sequence.SequenceError, decisions.DecisionError,
            KeyError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        sys.exit(1)
