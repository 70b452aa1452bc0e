# =============================================================================
# tune.py : decks around the I channel and bbf_tune
# =============================================================================
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

from bbf import channel, measure, sim

RTL = "rtl/tune_sar.sv"
VVP = "tune_sar"
TUNER_LEAVES = ["cells/lvl_up.spice", "cells/lvl_down.spice", "cells/tune_por.spice", "cells/tune_hold_bit.spice",
                "cells/tune_hold_mux.spice", "cells/tune_hold.spice", "cells/tune_inj.spice",
                "cells/tune_sense_stage.spice", "cells/tune_sense_follower.spice", "cells/tune_sense_core.spice",
                "cells/tune_sense.spice"]
TUNER_UPPER = ["cells/tune_sar.spice", "cells/bbf_tune.spice"]
CLOCK_HZ = 16e6
RAMP_S = 5e-6
BITS = range(5)


def vddd(environ=None):
    """The logic supply of the corner that sign-off runs (params vddd)."""
    environ = os.environ if environ is None else environ
    value = environ.get("SIGNOFF_VDDD")
    if value is None:
        raise sim.SimulationError("SIGNOFF_VDDD is unset: the corner names no logic supply")
    return float(value)


def compile_logic(folder):
    """tune_sar compiled for d_cosim into the run folder."""
    source = sim.require_file(sim.ROOT / RTL, "tuning logic")
    if shutil.which("iverilog") is None:
        raise sim.SimulationError("iverilog not found on PATH")
    result = subprocess.run(["iverilog", "-g2012", "-o", VVP, str(source)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (pathlib.Path(folder) / VVP).is_file():
        raise sim.SimulationError(f"iverilog failed on {RTL}: {(result.stderr or result.stdout).strip()}")
    return pathlib.Path(folder) / VVP


def tuner_includes(run):
    """The standard cells, then every tuner cell that sign-off did not hand over."""
    handed = sim.defined_subcircuits(run.netlist) if hasattr(run, "netlist") else set()
    lines = [sim.standard_cells()]
    for relative in TUNER_LEAVES + TUNER_UPPER:
        path = sim.require_file(sim.ROOT / relative, "tuner cell file")
        if not sim.defined_subcircuits(path) <= handed:
            lines.append(f".include {path}")
    return lines


def supplies(logic_supply, ramp=RAMP_S, vdd_delay=0.0, vddd_delay=0.0, vddd_off=None):
    """Both supplies ramped from zero, each with its own delay; VDDD may fall again.
    The sources carry no dc value, so the transient starts from both at zero."""

    def ramp_points(delay, level):
        return [(0.0, 0.0)] + ([(delay, 0.0)] if delay > 0 else []) + [(delay + ramp, level)]

    vdd_points = ramp_points(vdd_delay, "{vdd}")
    vddd_points = ramp_points(vddd_delay, logic_supply)
    if vddd_off is not None:
        vddd_points += [(vddd_off, logic_supply), (vddd_off + 1e-6, 0.0)]

    def pwl(points):
        return " ".join(f"{time:g} {level if isinstance(level, str) else f'{level:g}'}" for time, level in points)

    return [f"VDD vdd 0 pwl({pwl(vdd_points)})", f"VDDD vddd 0 pwl({pwl(vddd_points)})"]


def fixture(run, logic_supply, code_in=channel.DEFAULT_CODE, auto=True, tune_pulse=None,
            bias=True, **supply_options):
    """The I channel on the mixer network with bbf_tune, both supplies ramped from zero.

    Mirrors benches/fixture.inc for the references and the mixer, with the code pins
    driven by TCODE and the channel's output steered through the tuner.
    """
    # a clipped-sine reference clock, from zero at t = 0
    clock = f"sin({logic_supply / 2:g} {logic_supply / 2:g} {CLOCK_HZ:g} 0 0 -90)"
    lines = run.includes() + tuner_includes(run) + supplies(logic_supply, **supply_options) + [
        "* The trapezoidal rule took about 30 % less time than gear on this run (a",
        "* 7.5 us comparison at tt, bbf design failures note 43); KLU solves the",
        "* extracted section with its coupling capacitors faster.",
        ".options method=trap reltol=1e-4 itl1=1000",
        ".options klu",
        "* A shunt on every node keeps the tuner's bias line solvable at the EN edge,",
        "* where ngspice otherwise stops with a timestep too small on IBIAS.",
        ".options rshunt=1e12",
        "* references, following the supply",
        "EVREF vrefs 0 vdd 0 0.5",
        "RVREF vrefs vref 1k",
        "EBENCH vbench 0 vdd 0 1",
        f"IBIAS vbench ibias {'10u' if bias else '0'}",
        "RBIAS ibias 0 100meg",
        "* mixer output impedance, returned to VREF at DC",
        "RMIX iin vrefs 5k",
        "CMIX iin 0 5p",
        "* next stages of both channels",
        "CLOADI outi 0 1p",
        "RLOADI outi nloadi 200",
        "VLOAD nloadi vrefs 0",
        "CLOADQ outq 0 1p",
        "RLOADQ outq nloadq 200",
        "VLOADQ nloadq vrefs 0",
        "* the Q channel's output stands in as its idle current: none",
        "RQIDLE ioutq vrefs 100meg",
        "* logic pins through 1 kohm with real edges",
        f"VCLK clkd 0 {clock}",
        "RCLK clkd clkref 1k",
        "RRESETN vddd resetn 1k",
        "* tuner's own bias",
        f"ITBIAS vbench tbias {'10u' if bias else '0'}",
        "RTBIAS tbias 0 100meg",
    ]
    if tune_pulse is None:
        lines.append("VTUNE tunedrive 0 0")
    else:
        start, width = tune_pulse
        lines.append(f"VTUNE tunedrive 0 pwl(0 0 {start:g} 0 {start + 1e-9:g} {logic_supply:g} "
                     f"{start + width:g} {logic_supply:g} {start + width + 1e-9:g} 0)")
    lines += ["RTUNE tunedrive tune 1k", f"RAUTO {'vdd' if auto else '0'} auto 1k"]
    for bit in BITS:
        level = "vdd" if (code_in >> bit) & 1 else "0"
        lines.append(f"RCIN{bit} {level} codein{bit} 1k")
    codes_in = " ".join(f"codein{bit}" for bit in BITS)
    tcodes = " ".join(f"tcode{bit}" for bit in BITS)
    lines += [
        "* I channel and tuner",
        f"XDUT iin ioutI vref ibias {tcodes} vdd 0 bbf",
        "VTVDD vdd vddt 0",
        f"XTUNE clkref resetn tune done tuned busy auto {codes_in} {tcodes} iin ioutI ioutq outi outq "
        "tbias vref vddt vddd 0 bbf_tune",
    ]
    return lines


# -----------------------------------------------------------------------------
# waveforms of a run
# -----------------------------------------------------------------------------
WAVES = ["v(done)", "v(busy)", "v(vdd)", "v(vddd)", *[f"v(tcode{bit})" for bit in BITS], "i(vtvdd)", "i(vddd)",
         "i(vload)"]
# An edge counts once VDD has passed the power-on detect's range and VDDD is up.
VDD_UP = 0.6
VDDD_UP = 0.75


def read_waves(path):
    """Time and the WAVES columns of a wrdata file, each required finite."""
    table = measure.read_table(path, 2 * len(WAVES))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(WAVES)}


def crossings(time, wave, level, rising=True):
    """Times where wave passes level (rising or falling), linear between points."""
    wave = np.asarray(wave, float)
    above = wave > level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])) for k in edges]


def powered_edges(time, waves, name, logic_supply, vdd_level):
    """Rising edges of DONE (on VDDD) or BUSY (on VDD) while both supplies are up;
    during a ramp a level shifter's output has no defined level to cross."""
    reference = waves["v(vdd)"] / 2 if name == "v(busy)" else logic_supply / 2
    edges = crossings(time, waves[name] - reference, 0.0)
    return [edge for edge in edges
            if value_at(time, waves["v(vdd)"], edge) > VDD_UP * vdd_level
            and value_at(time, waves["v(vddd)"], edge) > VDDD_UP * logic_supply]


def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"{at * 1e6:g} us lies outside the run")
    return float(np.interp(at, time, wave))


def average(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start * 1e6:g} to {stop * 1e6:g} us lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.interp(grid, time, wave).mean())


def code_at(time, waves, at):
    """The code on TCODE at a time, each bit required at a rail of VDD."""
    supply = value_at(time, waves["v(vdd)"], at)
    code = 0
    for bit in BITS:
        level = value_at(time, waves[f"v(tcode{bit})"], at)
        if level > 0.8 * supply:
            code |= 1 << bit
        elif level > 0.2 * supply:
            raise measure.MeasureError(f"TCODE{bit} at {level:.3f} V of {supply:.3f} V at {at * 1e6:g} us is no logic level")
    return code


def transient(run, logic_supply, stop, name, **options):
    """One run from both supplies at zero; time and waves."""
    compile_logic(run.folder)
    body = fixture(run, logic_supply, **options) + [
        ".control",
        f"save {' '.join(WAVES)}",
        f"tran 5n {stop:g} 0 5n",
        f"wrdata {name}_waves {' '.join(WAVES)}",
        ".endc",
    ]
    sim.run_deck(run.folder, name, "bbf tuning loop from both supplies at zero", body)
    return read_waves(run.folder / f"{name}_waves")


# -----------------------------------------------------------------------------
# power-up run
# -----------------------------------------------------------------------------
# The run stops soon after DONE: the tuner's idle current is read over the
# window after it, and VDDD's removal is a case of its own.
POWER_UP_STOP_S = 48e-6
IDLE_WINDOW_S = (2e-6, 5e-6)


def power_up(run, logic_supply, name="tune"):
    """Figures of the power-up run: DONE, the code and the tuner's idle supply current."""
    time, waves = transient(run, logic_supply, POWER_UP_STOP_S, name)
    vdd_level = float(waves["v(vdd)"][-1])
    done = powered_edges(time, waves, "v(done)", logic_supply, vdd_level)
    if not done:
        raise measure.MeasureError(f"DONE never rose within {POWER_UP_STOP_S * 1e6:g} us ({run.folder / name})")
    figures = {"done_us": done[0] * 1e6, "done_rises": len(done),
               "busy_rises": len(powered_edges(time, waves, "v(busy)", logic_supply, vdd_level))}
    figures["code"] = code_at(time, waves, done[0] + 1e-6)
    start, stop = done[0] + IDLE_WINDOW_S[0], done[0] + IDLE_WINDOW_S[1]
    if stop > POWER_UP_STOP_S:
        raise measure.MeasureError(f"DONE at {done[0] * 1e6:.2f} us leaves no idle window before the run's end "
                                   f"at {POWER_UP_STOP_S * 1e6:g} us ({run.folder / name})")
    # the ammeter's current flows into the tuner, the supply's out of it
    figures["idle_vdd_ua"] = 1e6 * average(time, waves["i(vtvdd)"], start, stop)
    figures["idle_vddd_ua"] = -1e6 * average(time, waves["i(vddd)"], start, stop)
    figures["iout_idle_ua"] = 1e6 * average(time, waves["i(vload)"], start, stop)
    return figures


# -----------------------------------------------------------------------------
# response at the chosen code
# -----------------------------------------------------------------------------
def channel_response(run, code, name="tune_ac", temp=None):
    """The I channel's response at the chosen code on the channel's own fixture (the
    trim bench's), at the corner's temperature or at temp. With the tuner attached
    the operating point has no Newton path (the tuner's latches), and the idle
    tuner's switch sits in series with a current output."""
    body = channel.fixture(run, code, "IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k") + [
        ".control",
        channel.SWEEP,
        "let mag = db(i(vload))",
        f"wrdata {name} mag",
        ".endc",
    ]
    if temp is not None:
        body = at_temperature(run, body, temp)
    sim.run_deck(run.folder, name, "bbf I channel at the code that the loop chose", body)
    table = measure.read_table(run.folder / name, 2)
    return measure.response_figures(table[:, 0], table[:, 1])


def at_temperature(run, lines, temp):
    """Deck lines with the corner's .temp moved, in the lines or in sign-off's header."""
    card = f".temp {temp:g}"
    header = getattr(run, "header", None)
    moved, result = 0, []
    for line in lines:
        if re.match(r"\s*\.temp\s", line, re.I):
            line, moved = card, moved + 1
        elif isinstance(header, pathlib.Path) and line == f".include {header}":
            text = header.read_text()
            if not re.search(r"^\s*\.temp\s", text, re.M | re.I):
                raise sim.SimulationError(f"sign-off header {header} sets no .temp")
            copy = run.folder / f"header_{temp:g}C.spice"
            copy.write_text(re.sub(r"^\s*\.temp\s.*$", card, text, flags=re.M | re.I))
            line, moved = f".include {copy}", moved + 1
        result.append(line)
    if moved != 1:
        raise sim.SimulationError(f"expected one temperature card to move, found {moved}")
    return result


# -----------------------------------------------------------------------------
# supply order, TUNE during a run, bias absent
# -----------------------------------------------------------------------------
SUPPLY_DELAY_S = 20e-6
TUNE_AT_S = 30e-6

CASES = {
    "vdd_late": {"stop": 70e-6, "options": {"vdd_delay": SUPPLY_DELAY_S}},
    "vddd_late": {"stop": 70e-6, "options": {"vddd_delay": SUPPLY_DELAY_S}},
    "tune_repeat": {"stop": 74e-6, "options": {"tune_pulse": (TUNE_AT_S, 0.5e-6)}},
    "vddd_off": {"stop": 54e-6, "options": {"vddd_off": 47e-6}},
    "bias_absent": {"stop": 30e-6, "options": {"bias": False}},
}


def case(run, logic_supply, name, reuse=False):
    """Figures of one case: runs started and finished, the code that the channels
    see before the first run and at the end, and DONE against the later supply.
    reuse reads the waves of an earlier run of the case in the same folder."""
    if name not in CASES:
        raise sim.SimulationError(f"no tuning case {name!r}; cases: {', '.join(CASES)}")
    entry = CASES[name]
    if reuse:
        time, waves = read_waves(sim.require_file(run.folder / f"{name}_waves", "earlier run's waves"))
    else:
        time, waves = transient(run, logic_supply, entry["stop"], name, **entry["options"])
    vdd_level = float(waves["v(vdd)"][-1])
    busy = powered_edges(time, waves, "v(busy)", logic_supply, vdd_level)
    done = powered_edges(time, waves, "v(done)", logic_supply, vdd_level)
    figures = {"busy_rises": len(busy), "done_rises": len(done)}
    before = busy[0] - 0.2e-6 if busy else entry["stop"] - 0.5e-6
    figures["code_before_run"] = code_at(time, waves, before)
    figures["code_at_end"] = code_at(time, waves, entry["stop"] - 0.5e-6)
    if done:
        later = max(entry["options"].get("vdd_delay", 0.0), entry["options"].get("vddd_delay", 0.0))
        figures["done_after_ramps_us"] = (done[-1] - later) * 1e6
        figures["code"] = code_at(time, waves, done[-1] + 1e-6)
    return figures
