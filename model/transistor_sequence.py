#!/usr/bin/env python3
"""The DC sequence of dc_sweep on the analog transistors, with sar_logic co-simulated in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dc_sweep.sp"
WRAPPER = ROOT / "model" / "sar_logic_cosim.spice"
VERILOG_TOP = ROOT / "model" / "sar_logic_cosim.sv"
RTL = ROOT / "rtl" / "sar_logic.sv"

# The wrapper's d_cosim model loads this file from the folder ngspice runs in.
VVP = "sar_logic_cosim.vvp"

FRAMES = 10
LARGEST_CODE = 1023

FATAL = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"undefined parameter|unable to open|cannot open|no such command|too (few|many) parameters|"
    r"mismatched xspice|impossible delay|time reversal|event is in the past|queue overflow|"
    r"failed to load|\bfailed!",
    re.I | re.M,
)
PRINTED = re.compile(r"^\s*(vin|code)_(\d+)\s*=\s*(\S+)\s*$")


class SequenceError(RuntimeError):
    pass


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise SequenceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def log_errors(text):
    """Lines that void a run, failed measures included, since a failed meas keeps its old value."""
    return [line.strip()[:200] for line in text.splitlines() if FATAL.search(line)]


def parse_codes(text, frames=FRAMES):
    """The (vin, code) pair of each frame, from lines such as 'vin_3 = -0.57' and 'code_3 = 308'."""
    printed = {"vin": {}, "code": {}}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        kind, frame, value = match[1], int(match[2]), match[3]
        if frame in printed[kind]:
            raise SequenceError(f"{kind}_{frame} is printed twice")
        printed[kind][frame] = value

    unexpected = sorted((set(printed["vin"]) | set(printed["code"])) - set(range(1, frames + 1)))
    if unexpected:
        raise SequenceError(f"frames {unexpected} are not in the sequence")

    pairs = []
    for frame in range(1, frames + 1):
        for kind in ("vin", "code"):
            if frame not in printed[kind]:
                raise SequenceError(f"{kind}_{frame} is missing")
        try:
            vin = float(printed["vin"][frame])
            code = float(printed["code"][frame])
        except ValueError:
            raise SequenceError(f"frame {frame} is not a number: vin {printed['vin'][frame]}, "
                                f"code {printed['code'][frame]}") from None
        if vin != vin or not code.is_integer() or not 0 <= code <= LARGEST_CODE:
            raise SequenceError(f"frame {frame} has vin {vin} and code {code}")
        pairs.append((vin, int(code)))
    return pairs


def read_log(text):
    errors = log_errors(text)
    if errors:
        raise SequenceError("ngspice failed: " + "; ".join(errors[:3]))
    return parse_codes(text)


def bench_body(bench, settings):
    """A deck below its title, with absolute includes and each .param of settings set once."""
    body = []
    found = {name: 0 for name in settings}
    for line in Path(bench).read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            line = f".include {(Path(bench).parent / words[1]).resolve()}"
        elif words[:1] == [".param"]:
            for name, value in settings.items():
                line, count = re.subn(rf"\b{name}\s*=\s*[^\s{{}}]+", f"{name}={value}", line)
                found[name] += count
        elif line.strip().lower() == ".end":
            break
        body.append(line)
    for name, count in found.items():
        if count != 1:
            raise SequenceError(f"{Path(bench).name} sets {name} {count} times, not once")
    return "\n".join(body)


def bench_trtol(deck):
    """The trtol that the deck's .options set, or ngspice's default of 7."""
    found = re.findall(r"^\.options?\b.*\btrtol\s*=\s*(\S+)", Path(deck).read_text(), re.M | re.I)
    value = float(found[-1]) if found else 7
    if not value.is_integer() or value < 1:
        raise SequenceError(f"trtol {found[-1]} is not a whole number, which xtrtol needs")
    return int(value)


def kit_cells(text, netlist):
    """The kit's own subcircuits of the sky130_fd_sc_hd cells that the text instantiates and the netlist lacks."""
    library = (kit_folder() / "spice" / "sky130_fd_sc_hd.spice").read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    cells = []
    for name in sorted(set(re.findall(r"^x\S*\s.*\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M | re.I))):
        if name.lower() in defined:
            continue
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b", library, re.M | re.S | re.I)
        if not match:
            raise SequenceError(f"{name} is not in the kit's SPICE")
        cells.append(match[0])
    return "\n".join(cells)


def write_deck(header, netlist, work, bench, settings, cosim=True):
    body = bench_body(bench, settings)

    # dc_sweep sets vdd and vref itself, so the corner's parameters are repeated at the end,
    # where they win, exactly as in the sign-off tool's own decks.
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.I) for line in corner):
        raise SequenceError(f"{header} sets no vdd")

    deck = Path(work) / f"{Path(bench).stem}.sp"
    deck.write_text("\n".join([
        f"* {Path(bench).stem}, analog blocks on transistors, sar_logic "
        + ("in Icarus" if cosim else "on transistors"),
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        *([f".include {WRAPPER}"] if cosim else []),
        kit_cells(body, Path(netlist).read_text()),
        body,
        *corner,
        ".end",
        "",
    ]))
    return deck


def compile_logic(work):
    """Compiles the Verilog top afresh into the run folder, as tests/logic/run.tcl compiles the RTL."""
    verilog = kit_folder() / "verilog"
    target = Path(work) / VVP
    target.unlink(missing_ok=True)

    # UNIT_DELAY reaches only the kit's flops, which the RTL does not use, so no output
    # gets a delay of Icarus's own.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "sar_logic_cosim",
               "-o", str(target), str(VERILOG_TOP), str(verilog / "primitives.v"),
               str(verilog / "sky130_fd_sc_hd.v"), str(RTL)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (Path(work) / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode or not target.exists():
        raise SequenceError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")


def run_bench(bench, header, netlist, work, settings, minutes=30, cosim=True):
    """Writes and runs a bench in work, with the co-simulated logic unless cosim is false, and returns its log."""
    for path in (bench, header, netlist):
        if not Path(path).is_file():
            raise SequenceError(f"{path} is missing")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    if cosim:
        compile_logic(work)
    deck = write_deck(header, netlist, work, bench, settings, cosim)
    trtol = bench_trtol(deck) if cosim else 1

    # start-up file of our own, with one thread and the kit's compatibility mode
    # ngspice drops trtol to 1 in any circuit with XSPICE devices unless xtrtol is set, and
    # that would give the analog blocks another time-step control than the bench sets.
    # Progress lines are off, since they can run into a printed value.
    (work / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue",
        *([f"set xtrtol={trtol}"] if cosim else []), ""]))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(work), "OMP_NUM_THREADS": "1"}

    log = work / f"{deck.stem}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SequenceError(f"ngspice ran longer than {minutes} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    if done.returncode:
        raise SequenceError(f"ngspice exited with {done.returncode}: {'; '.join(log_errors(text)[:3])}, see {log}")
    if trtol > 1 and f"Override trtol to {trtol} " not in text:
        raise SequenceError(f"ngspice did not keep trtol at {trtol}, see {log}")
    errors = log_errors(text)
    if errors:
        raise SequenceError("ngspice failed: " + "; ".join(errors[:3]))
    return text


def run_sequence(header, netlist, work, trim_code=8, minutes=30, decisions=False):
    """dc_sweep's DC sequence with its two range points, as ten (vin, code) pairs. With decisions,
    the deck also writes the top plates and the comparator to decisions.txt in work."""
    if not 0 <= trim_code <= 15:
        raise SequenceError(f"trim code {trim_code} is outside 0 to 15")
    settings = {"trim_code": trim_code, "points": FRAMES, "decisions": 1 if decisions else 0}
    text = run_bench(BENCH, header, netlist, work, settings, minutes)
    return parse_codes(text)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate the sequence at the header's corner")
    run.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    run.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    run.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    run.add_argument("--trim", type=int, default=8)
    parse = commands.add_parser("parse", help="read the codes of a finished run's log")
    parse.add_argument("log")
    bench = commands.add_parser("bench", help="run another bench with the co-simulated logic and print its log")
    bench.add_argument("deck")
    arguments = parser.parse_args()

    try:
        if arguments.command == "bench":
            for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
                if variable not in os.environ:
                    parser.error(f"bench needs {variable}")
            print(run_bench(arguments.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            Path(os.environ["SIGNOFF_DIR"]) / "run", {}))
            return 0
        if arguments.command == "parse":
            pairs = read_log(Path(arguments.log).read_text(errors="replace"))
        else:
            if not (arguments.header and arguments.netlist and arguments.work):
                parser.error("run needs --header, --netlist and --work")
            before = child_seconds()
            pairs = run_sequence(arguments.header, arguments.netlist, arguments.work, arguments.trim)
            print(f"sequence_cpu_s = {child_seconds() - before:.1f}")
    except (SequenceError, OSError) as error:
        print(f"error: transistor_sequence: {error}", file=sys.stderr)
        return 1

    for frame, (vin, code) in enumerate(pairs, 1):
        print(f"vin_{frame} = {vin:g}")
        print(f"code_{frame} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
