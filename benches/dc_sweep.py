#!/usr/bin/env python3
"""dc_sweep: the eight DC points on the whole converter, logic on transistors, as three runs at once."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import transistor_sequence  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dc_sweep.sp"
POINTS = [-1.33, -0.95, -0.57, -0.19, 0.19, 0.57, 0.95, 1.33]
PARTS = [POINTS[:3], POINTS[3:6], POINTS[6:]]
CURRENTS = ("i_analog_ua", "i_logic_ua")


def settings(points):
    """Deck parameters for a warm-up at the first point, then the given points."""
    values = {"points": len(points), "vd0": points[0]}
    values.update({f"vd{index}": level for index, level in enumerate(points, 1)})
    return values


def mean_current(values, parts):
    """The parts' currents weighted by the frames each was averaged over, one fewer than its points."""
    frames = [len(points) - 1 for points in parts]
    if len(values) != len(parts) or min(frames) < 1:
        raise transistor_sequence.SequenceError(f"{len(values)} currents for parts of {[len(p) for p in parts]} points")
    return sum(value * count for value, count in zip(values, frames)) / sum(frames)


def figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise transistor_sequence.SequenceError(f"{name} is printed {len(found)} times, not once")
    return float(found[0])


def main():
    # Each part runs after its own warm-up frame, so the longest run of CI takes four frames
    # instead of nine, and benches/dc_codes.tcl then fits all eight codes together.
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    parts = PARTS
    logs = [None] * len(parts)
    errors = []

    def run(index):
        try:
            logs[index] = transistor_sequence.run_bench(DECK, header, netlist, work / f"part_{index + 1}",
                                                        settings(parts[index]), cosim=False)
        except (transistor_sequence.SequenceError, OSError) as error:
            errors.append(f"part {index + 1}: {error}")

    threads = [threading.Thread(target=run, args=(index,)) for index in range(len(parts))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise transistor_sequence.SequenceError("; ".join(errors))

    # every part's frames in one log for the fit, numbered 1 to 8
    merged = []
    frame = 0
    for index, text in enumerate(logs):
        pairs = transistor_sequence.parse_codes(text, len(parts[index]))
        for (vin, code), level in zip(pairs, parts[index]):
            if abs(vin - level) > 1e-6:
                raise transistor_sequence.SequenceError(f"part {index + 1} converted {vin} V for {level} V")
            frame += 1
            merged += [f"vin_{frame} = {vin:g}", f"code_{frame} = {code}"]
    (work / "codes.log").write_text("\n".join(merged) + "\n")
    print("\n".join(merged))

    # currents over every part's whole frames after its first point
    for name in CURRENTS:
        print(f"{name} = {mean_current([figure(text, name) for text in logs], parts):.4f}")

    fit = subprocess.run(["tclsh", str(ROOT / "benches" / "dc_codes.tcl"), str(work / "codes.log")],
                         capture_output=True, text=True)
    print(fit.stdout, end="")
    if fit.returncode:
        raise transistor_sequence.SequenceError(fit.stderr.strip())


if __name__ == "__main__":
    try:
        main()
    except (transistor_sequence.SequenceError, KeyError, ValueError) as error:
        print(f"dc_sweep: {error}", file=sys.stderr)
        sys.exit(1)
