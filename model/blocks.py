"""Block runs that give the converter model its values, at one corner and mismatch sample."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PERIOD = 31.25e-9
FRAME = 16 * PERIOD
COMMON_MODE = 0.9
STAIRCASE = [0.3, -0.3, 0.9, -0.9, 1.4, -1.4]
TONE_FREQUENCY = 0.99e6
TONE_AMPLITUDE = 1.4
LEAK_INPUTS = [-1.4, 0.0, 1.4]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockRunError(RuntimeError):
    pass


def decisions_for(difference, gain=0.94, vref=1.4):
    """Decisions of an ideal conversion, 1 where the P plate is higher, to order the steps."""
    level = difference * gain
    decisions = []
    for half in range(7, -1, -1):
        decision = 1 if level > 0 else 0
        decisions.append(decision)
        step = vref * (1 << half) / 512.0
        level += -step if decision else step
    decisions.append(1 if level > 0 else 0)
    return decisions


def _pwl(points):
    """Differential levels about the common mode, scaled by the deck's stair parameter."""
    return " ".join(f"{time:.6e} {{{COMMON_MODE}+stair*{value:.6g}}}" for time, value in points)


def _line_source(name, node, levels, buffered=True):
    """A PWL source with 100 ps edges, levels as (time, 0 or 1), through a kit buffer or 100 ohm."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points.append((time, points[-1][1]))
        points.append((time + 100e-12, level))
    text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    source = f"v{name} {name}_source 0 pwl({text})\n"
    if buffered:
        return source + f"x{name} {name}_source 0 0 vdda vdda {node} sky130_fd_sc_hd__buf_2\n"
    return source + f"r{name} {name}_source {node} 100\n"


def staircase_deck(header, netlist):
    """One deck of the sampling network, arrays and comparator, so that every value of the
    array and the core comes from the same mismatch draw: a staircase of sampled levels with a
    SAR-like step sequence, two instants of a full-scale tone, .ac in hold and .op with the
    top plates pinned."""
    frames = len(STAIRCASE)
    start = 50e-9
    frame_start = [start + frame * FRAME for frame in range(frames)]
    stop = frame_start[-1] + 14 * PERIOD

    # control lines per side: hi7..hi0 at 0, lo7..lo0 and ls at 1 in the initial state
    control = {}
    for side in "pn":
        for half in range(8):
            control[f"c_hi_{side}{half}"] = [(0.0, 0)]
            control[f"c_lo_{side}{half}"] = [(0.0, 1)]
        control[f"c_ls_{side}"] = [(0.0, 1)]
    measures = []
    for frame, difference in enumerate(STAIRCASE):
        origin = frame_start[frame]
        measures.append((f"held_{frame}", origin + 4.5 * PERIOD))
        for step, decision in enumerate(decisions_for(difference)):
            edge = origin + (5 + step) * PERIOD
            if step < 8:
                half = 7 - step
                lowered, raised = ("p", "n") if decision else ("n", "p")
                control[f"c_hi_{lowered}{half}"].append((edge, 1))
                control[f"c_lo_{raised}{half}"].append((edge, 0))
            else:
                control[f"c_ls_{'n' if decision else 'p'}"].append((edge, 0))
            measures.append((f"step_{frame}_{step}", origin + (5.5 + step) * PERIOD))
        back = origin + FRAME
        for name, levels in control.items():
            if levels[-1][1] != levels[0][1]:
                levels.append((back, levels[0][1]))

    # comparator clock in cycles 4 to 13, high in the low half of the clock
    clock = [(0.0, 0)]
    for origin in frame_start:
        for cycle in range(4, 14):
            clock.append((origin + (cycle + 0.5) * PERIOD, 1))
            clock.append((origin + (cycle + 1) * PERIOD, 0))

    # inputs, each level set in the middle of cycle 14 of the frame before
    stair_p = [(0.0, STAIRCASE[0] / 2)]
    stair_n = [(0.0, -STAIRCASE[0] / 2)]
    for frame in range(1, frames):
        change = frame_start[frame] - 1.5 * PERIOD
        for points, sign in ((stair_p, 1), (stair_n, -1)):
            points.append((change, points[-1][1]))
            points.append((change + 2e-9, sign * STAIRCASE[frame] / 2))

    lines = [
        "* model block runs: sampling network, arrays and comparator",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
        f".include {ROOT / 'spice/sar_adc.spice'}",
        "",
        ".param code=8 rpin=1e15 acpin=0 acin=0 tone=0 stair=1 level=0",
        ".param phase=0",
        ".param bit0={code - 2 * floor(code / 2)}",
        ".param bit1={floor(code / 2) - 2 * floor(code / 4)}",
        ".param bit2={floor(code / 4) - 2 * floor(code / 8)}",
        ".param bit3={floor(code / 8)}",
        "",
        "* supplies",
        "vvdda vdda 0 {vdd}",
        "vvref vref 0 {vref}",
        "",
        "* inputs: staircase, tone, DC level for leakage and AC for feedthrough, through 100 ohm",
        f"vstairp stairp 0 pwl({_pwl(stair_p)})",
        f"vstairn stairn 0 pwl({_pwl(stair_n)})",
        f"vtonep tonep stairp sin(0 {{tone * {TONE_AMPLITUDE / 2}}} {TONE_FREQUENCY} 0 0 {{phase}})",
        f"vtonen tonen stairn sin(0 {{-tone * {TONE_AMPLITUDE / 2}}} {TONE_FREQUENCY} 0 0 {{phase}})",
        "vlevelp levelp tonep {level / 2}",
        "vleveln leveln tonen {-level / 2}",
        "vacp srcp levelp dc 0 ac {acin / 2}",
        "vacn srcn leveln dc 0 ac {acin / 2} 180",
        "rsrcp srcp vinp 100",
        "rsrcn srcn vinn 100",
        "",
        "* trim pins",
        "vtrim0 trim0 0 {vdd * bit0}",
        "vtrim1 trim1 0 {vdd * bit1}",
        "vtrim2 trim2 0 {vdd * bit2}",
        "vtrim3 trim3 0 {vdd * bit3}",
        "",
        "* sample, 125 ns of every frame, from a kit buffer",
        f"vsample sample_source 0 pulse(0 {{vdd}} {start:.6e} 100p 100p {4 * PERIOD - 100e-12:.6e} {FRAME:.6e})",
        "xsample sample_source 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2",
        "",
        "* comparator clock from a kit buffer",
        _line_source("comp_clk", "comp_clk", clock).rstrip(),
        "",
        "* sampling network",
        "xbootp vinp gatep sample vdda 0 bootstrap",
        "xbootn vinn gaten sample vdda 0 bootstrap",
        "xcore vinp vinn topp topn gatep gaten trim0 trim1 trim2 trim3 vdda 0 sampler_core",
        "xwires topp topn 0 top_plate_wires",
        "",
        "* top-plate pins, open except in .ac and .op",
        "rpinp topp pinp {rpin}",
        "rpinn topn pinn {rpin}",
        "vpinp pinp 0 dc 0.9 ac {acpin}",
        "vpinn pinn 0 dc 0.9 ac {acpin}",
        "",
        "* control lines through 100 ohm rather than 34 kit buffers, to keep the run short",
    ]
    for name, levels in control.items():
        lines.append(_line_source(name, name.replace("c_", "ctl_"), levels, buffered=False).rstrip())
    bottom = {}
    for side in "pn":
        ctl = lambda kind, half: f"ctl_{kind}_{side}{half}"
        lines += [
            "",
            f"* {side.upper()} side array",
            f"xarr{side} top{side} " + " ".join(f"hi{side}{h}" for h in range(7, -1, -1)) + " "
            + " ".join(f"lo{side}{h}" for h in range(7, -1, -1)) + f" ls{side} 0 cdac_array",
            f"xdrv{side} vin{side} gate{side} sample " + " ".join(ctl("hi", h) for h in range(7, -1, -1)) + " "
            + " ".join(ctl("lo", h) for h in range(7, -1, -1)) + f" ctl_ls_{side} "
            + " ".join(f"hi{side}{h}" for h in range(7, -1, -1)) + " "
            + " ".join(f"lo{side}{h}" for h in range(7, -1, -1)) + f" ls{side} vref vdda 0 cdac_drivers",
        ]
        for line in [f"hi{side}{h}" for h in range(8)] + [f"lo{side}{h}" for h in range(8)] + [f"ls{side}"]:
            lines.append(f"cw{line} {line} 0 2f")
    lines += [
        "",
        "* comparator, loaded by the logic's input flops",
        "xcmp topp topn comp_clk outp outn vdda 0 comparator",
        "xflopp 0 outp vdda 0 0 vdda vdda qp sky130_fd_sc_hd__dfrtp_1",
        "xflopn 0 outn vdda 0 0 vdda vdda qn sky130_fd_sc_hd__dfrtp_1",
        "",
        ".options klu bypass=1 trtol=20 vntol=1e-5 abstol=1e-10",
        "",
        ".control",
        "* staircase with the SAR step sequence",
        "save v(topp) v(topn)",
        f"tran 1n {stop:.6e}",
    ]
    for name, time in measures:
        lines.append(f"meas tran {name}_p find v(topp) at={time:.6e}")
        lines.append(f"meas tran {name}_n find v(topn) at={time:.6e}")

    # two sampling instants of a 0.99 MHz tone, at its rising and falling zero crossings
    sample_first = start + 4 * PERIOD
    phase_degrees = -360.0 * TONE_FREQUENCY * sample_first
    lines += [
        "",
        "* range lines at the two steepest phases of the tone",
        "destroy all",
        "alterparam stair=0",
        "alterparam tone=1",
        f"alterparam phase={phase_degrees:.6f}",
        "reset",
        "save v(topp) v(topn) v(vinp) v(vinn) v(gatep) v(gaten) v(hip4) v(lop4) v(hin4) v(lon4)",
        f"tran 0.5n {start + FRAME + 4 * PERIOD + 5e-9:.6e}",
    ]
    for instant in (1, 2):
        lines += [
            f"let t_from = {start + (instant - 1) * FRAME + 3 * PERIOD:.6e}",
            "let drive_p = v(gatep) - v(vinp)",
            "let drive_n = v(gaten) - v(vinn)",
            "meas tran open_p when drive_p=0.5 fall=1 td=$&t_from",
            "meas tran open_n when drive_n=0.5 fall=1 td=$&t_from",
        ]
        for side in "pn":
            lines += [
                f"let t_early = open_{side} - 1n",
                f"let t_late = open_{side} + 1n",
                f"meas tran top_{side} find v(top{side}) at=$&open_{side}",
                f"meas tran high_{side} find v(hi{side}4) at=$&open_{side}",
                f"meas tran low_{side} find v(lo{side}4) at=$&open_{side}",
                f"meas tran early_{side} find v(vin{side}) at=$&t_early",
                f"meas tran late_{side} find v(vin{side}) at=$&t_late",
                f"let error_{side} = (high_{side} + low_{side}) / 2 - top_{side}",
                f"let slope_{side} = (late_{side} - early_{side}) / 2n",
                f"echo range_error_{instant}_{side} = $&error_{side}",
                f"echo range_slope_{instant}_{side} = $&slope_{side}",
            ]

    # .ac in hold: total top-plate capacitance, then feedthrough per code
    lines += [
        "",
        "* top-plate capacitance in hold, plates pinned",
        "destroy all",
        "alterparam tone=0",
        "alterparam rpin=1e-3",
        "alterparam acpin=1",
        "reset",
        "ac lin 1 1meg 1meg",
        "let c_total_p = abs(imag(i(vpinp))) / (2 * pi * 1e6) * 1e15",
        "let c_total_n = abs(imag(i(vpinn))) / (2 * pi * 1e6) * 1e15",
        "echo c_total_p = $&c_total_p",
        "echo c_total_n = $&c_total_n",
        "",
        "* feedthrough per code, plates held at 0.9 V through 1 Gohm",
        "destroy all",
        "alterparam rpin=1e9",
        "alterparam acpin=0",
        "alterparam acin=1",
        "let code = 0",
        "repeat 16",
        "  alterparam code = $&code",
        "  reset",
        "  ac lin 1 1meg 1meg",
        "  let ratio = real((v(topp) - v(topn)) / (v(vinp) - v(vinn)))",
        "  echo feedthrough_$&code = $&ratio",
        "  destroy all",
        "  let code = code + 1",
        "end",
        "",
        "* hold leakage out of each plate, pinned at 0.9 V, at three inputs",
        "alterparam code=8",
        "alterparam acin=0",
        "alterparam rpin=1e-3",
    ]
    for index, level in enumerate(LEAK_INPUTS):
        lines += [
            f"alterparam level={level}",
            "reset",
            "op",
            "let leak_p = i(vpinp)",
            "let leak_n = i(vpinn)",
            f"echo leak_{index}_p = $&leak_p",
            f"echo leak_{index}_n = $&leak_n",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck_text, work, name):
    """Run one deck in work/, return the printed values; any error raises."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failure = re.search(r"^\s*(error|Error|ERROR|Fatal|fatal).*$|Timestep too small|failed!|"
                        r"simulation\(s\) aborted|no such command|Undefined parameter", text, re.M)
    if result.returncode != 0 or failure:
        raise BlockRunError(f"ngspice {deck} failed: {failure.group(0) if failure else result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def _need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BlockRunError(f"block run printed no value for {name}")
    return values[name]


def fit_parameters(values, vref):
    """Model values from the printed figures of the block deck."""
    frames = len(STAIRCASE)

    # each half's weight, from every step it took part in
    weights = {(kind, side, half): [] for kind in ("high", "low") for side in "pn" for half in range(8)}
    weights.update({("single", side, 0): [] for side in "pn"})
    for frame, difference in enumerate(STAIRCASE):
        before = {side: _need(values, f"held_{frame}_{side}") for side in "pn"}
        for step, decision in enumerate(decisions_for(difference)):
            after = {side: _need(values, f"step_{frame}_{step}_{side}") for side in "pn"}
            moved = {side: after[side] - before[side] for side in "pn"}
            if step < 8:
                lowered, raised = ("p", "n") if decision else ("n", "p")
                weights[("high", lowered, 7 - step)].append(-moved[lowered] / vref)
                weights[("low", raised, 7 - step)].append(moved[raised] / vref)
            else:
                raised = "n" if decision else "p"
                weights[("single", raised, 0)].append(moved[raised] / vref)
            before = after
    for key, found in weights.items():
        if not found:
            raise BlockRunError(f"the staircase never stepped {key}")
    weight = {key: float(numpy.mean(found)) for key, found in weights.items()}

    total = {side: _need(values, f"c_total_{side}") for side in "pn"}
    parameters = {
        "vref": vref,
        "c_total": total,
        "c_high": {side: [weight[("high", side, half)] * total[side] for half in range(8)] for side in "pn"},
        "c_low": {side: [weight[("low", side, half)] * total[side] for half in range(8)] for side in "pn"},
        "c_single": {side: weight[("single", side, 0)] * total[side] for side in "pn"},
    }

    # pedestal: held difference less the range halves' return
    held_model = []
    held_measured = []
    for frame, difference in enumerate(STAIRCASE):
        opened = {}
        for side, sign in (("p", 1), ("n", -1)):
            level = COMMON_MODE + sign * difference / 2
            opened[side] = level + weight[("high", side, 4)] * (vref - level) - weight[("low", side, 4)] * level
        held_model.append(opened["p"] - opened["n"])
        held_measured.append(_need(values, f"held_{frame}_p") - _need(values, f"held_{frame}_n"))
    residual = numpy.array(held_measured) - numpy.array(held_model)
    parameters["pedestal"] = [float(value) for value in numpy.polynomial.polynomial.polyfit(STAIRCASE, residual, 3)]
    parameters["pedestal_points"] = [float(value) for value in residual]

    # range lines: the error's change between the two slopes, so a DC error drops out
    parameters["range_delay"] = {}
    for side in "pn":
        error = [_need(values, f"range_error_{instant}_{side}") for instant in (1, 2)]
        slope = [_need(values, f"range_slope_{instant}_{side}") for instant in (1, 2)]
        if abs(slope[0] - slope[1]) < 1e5:
            raise BlockRunError(f"the tone's two instants have the same slope on side {side}")
        # ns, positive when the line lags its input
        parameters["range_delay"][side] = -(error[0] - error[1]) / (slope[0] - slope[1]) * 1e9

    parameters["feedthrough"] = [_need(values, f"feedthrough_{code}") for code in range(16)]
    parameters["leak_input"] = [COMMON_MODE + level / 2 for level in LEAK_INPUTS]
    # the pin's current is what the plate pushes into it, so the plate alone loses the opposite
    parameters["leak_current"] = {side: [-_need(values, f"leak_{index}_{side}") for index in range(3)]
                                  for side in "pn"}
    return parameters


def step_asymmetry(parameters, half=7):
    """How much further a side's lowered half steps than its raised half of the same weight, in percent
    of their mean, for each side, and the larger magnitude. The comparator's gate capacitance on the
    plates makes it nonzero."""
    asymmetry = {}
    for side in "pn":
        lowered = parameters["c_high"][side][half]
        raised = parameters["c_low"][side][half]
        if not (math.isfinite(lowered) and math.isfinite(raised)) or lowered <= 0 or raised <= 0:
            raise BlockRunError(f"half {half} of side {side} has no positive step ({lowered}, {raised})")
        asymmetry[side] = 200.0 * (lowered - raised) / (lowered + raised)
    return asymmetry, max(abs(value) for value in asymmetry.values())


def plain_deck(path, header, netlist):
    """A project deck with its own model and cell lines replaced by signoff's."""
    lines = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".lib") or (stripped.startswith(".include") and "../spice/" in stripped):
            continue
        lines.append(line)
    if not lines:
        raise BlockRunError(f"{path} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def comparator_values(header, netlist, work):
    """Offset and the .noise estimate from the comparator's own benches."""
    offset = run_ngspice(plain_deck(ROOT / "benches/comparator_offset.sp", header, netlist), work, "offset")
    noise = run_ngspice(plain_deck(ROOT / "benches/comparator_noise.sp", header, netlist), work, "noise")
    return _need(offset, "offset_mv") * 1e-3, _need(noise, "noise_estimate_mv_rms") * 1e-3


def block_parameters(header, netlist, work, vref):
    """Every model value at this corner and sample."""
    values = run_ngspice(staircase_deck(header, netlist), work, "blocks")
    parameters = fit_parameters(values, vref)
    parameters["offset"], parameters["noise_sigma"] = comparator_values(header, netlist, work)
    return parameters
