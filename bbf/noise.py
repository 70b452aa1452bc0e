# =============================================================================
# noise.py : block noise spectra for the channel model
# =============================================================================
import pathlib
import re

import numpy as np

from bbf import channel, measure, sim

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

FREQS  = np.logspace(4, 8, 161)
SWEEP  = "dec 40 10k 100meg"
PLACES = ("lq1", "lq2", "hq1", "hq2")

# KLU breaks .noise in ngspice, so these decks set the solver options alone.
OPTIONS = ".options method=gear reltol=1e-4 itl1=1000"

# source conditions at F: the mixer at the channel input, OTA outputs elsewhere
RMIX = "5k"
CMIX = "5p"
ROTA = "1meg"

# rppd check
RPPD     = "rppd w=1u l=77u"
CHECK_HZ = 100e3

# ngspice only warns when an analysis stops short of its tables
FAILED  = re.compile(r"aborted|not available|not found|no such", re.I)
OP_LINE = re.compile(r"^\s*([a-z0-9_.]+)\s+=\s+([-+]?\d\.\d+e[-+]\d+)\s*$", re.I)


# -----------------------------------------------------------------------------
# tables
# -----------------------------------------------------------------------------

def on_grid(path):
    """Value column of one wrdata table, checked against FREQS."""
    table = measure.read_table(path, 2)
    freqs = table[:, 0]
    if freqs.size != FREQS.size or not np.allclose(freqs, FREQS, rtol=1e-6):
        raise measure.MeasureError(f"{path}: {freqs.size} points from {freqs[0]:g} to {freqs[-1]:g} Hz, "
                                   f"not the {FREQS.size} points of {SWEEP}")
    return table[:, 1]


def spectrum(path):
    """Squared density of one table of onoise_spectrum."""
    density = on_grid(path) ** 2
    if not np.all(density > 0):
        raise measure.MeasureError(f"{path}: noise is zero at {np.count_nonzero(density <= 0)} frequencies")
    return density


def cross_spectrum(s_xp, s_xn, s_diff):
    """Re<i_XP i_XN*> from the two outputs and their difference."""
    s_xp, s_xn, s_diff = (np.asarray(value, float) for value in (s_xp, s_xn, s_diff))
    s_pn = (s_xp + s_xn - s_diff) / 2
    excess = np.abs(s_pn) - np.sqrt(s_xp * s_xn)
    if np.any(excess > 1e-4 * np.sqrt(s_xp * s_xn)):
        raise measure.MeasureError("cross spectrum exceeds the geometric mean of its outputs "
                                   "(correlation beyond 1)")
    return s_pn


def thermal_current_psd(resistance, temp_c):
    """4kT/R in A^2/Hz."""
    if resistance <= 0:
        raise ValueError(f"resistance {resistance!r} is not positive")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin / resistance


# -----------------------------------------------------------------------------
# corner header
# -----------------------------------------------------------------------------

def header_cards(lines):
    """The include lines and the cards of every file they include."""
    cards = []
    for line in lines:
        cards.append(line)
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
        if match:
            path = pathlib.Path(match.group(1))
            if not path.is_file():
                raise sim.SimulationError(f"included file missing: {path}")
            cards += path.read_text(errors="replace").splitlines()
    return cards


def corner_temperature(source):
    """The .temp of the corner header, in C, from a run or from its include lines."""
    lines = source.includes() if hasattr(source, "includes") else source
    values = set()
    for card in header_cards(lines):
        match = re.match(r"\s*\.temp\s+(\S+)", card, re.I)
        if match:
            try:
                values.add(float(match.group(1)))
            except ValueError:
                raise sim.SimulationError(f"unreadable temperature card: {card.strip()}") from None
    if not values:
        raise sim.SimulationError("the corner header has no .temp card")
    if len(values) > 1:
        raise sim.SimulationError(f"the corner header sets several temperatures: {sorted(values)}")
    return values.pop()


def check_solver(lines):
    """Refuse a header that turns on KLU."""
    for card in header_cards(lines):
        if re.match(r"\s*\.options?\b.*\bklu\b", card, re.I):
            raise sim.SimulationError(f"the corner header sets KLU, which breaks .noise: {card.strip()}")


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

def checked_run(folder, name, title, body):
    """run_deck, failing also on an analysis that ngspice gave up with a warning."""
    log = sim.run_deck(folder, name, title, body)
    failed = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if failed:
        raise sim.SimulationError(f"{name}.sp: {failed[0]} (log {folder / (name + '.log')})")
    return log


def operating_point(folder, name, title, deck):
    """Node voltages of one operating point, as ngspice prints them."""
    log = checked_run(folder, name, title, deck + [".control", "op", "print all", ".endc"])
    voltages = {}
    for line in log.splitlines():
        match = OP_LINE.match(line)
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = match.group(2)
    if not voltages:
        raise sim.SimulationError(f"{name}.sp printed no operating point (log {folder / (name + '.log')})")
    return voltages


def run_noise(run, name, title, circuit, outputs, before=()):
    """One deck with one noise analysis per output; returns the squared spectra.

    outputs holds (label, node, input source) for each analysis, and before
    holds control lines run ahead of the first.
    """
    includes = run.includes()
    check_solver(includes)
    folder = pathlib.Path(run.folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    deck = includes + [OPTIONS] + circuit

    # Every noise analysis solves its own operating point, and the blocks'
    # takes gmin stepping (1.7 s at tt). Nodesets from one operating point of
    # the same deck let each analysis converge in a few iterations. They are
    # released before the final solution, so the spectra are unchanged.
    voltages = operating_point(folder, f"{name}_op", title, deck)
    nodesets = [f".nodeset v({node})={value}" for node, value in voltages.items()]

    # Each analysis adds a spectrum plot and an integrated plot, so the k-th
    # spectrum is plot noise(2k-1). Naming it keeps a failed analysis from
    # passing on the tables of the one before.
    control = [".control", *before]
    for index, (label, node, source) in enumerate(outputs):
        table = folder / f"{name}_{label}"
        table.unlink(missing_ok=True)
        control += [
            f"noise v({node}) {source} {SWEEP}",
            f"setplot noise{2 * index + 1}",
            f"wrdata {table.name} onoise_spectrum",
        ]
    control.append(".endc")

    checked_run(folder, name, title, deck + nodesets + control)
    return {label: spectrum(folder / f"{name}_{label}") for label, _, _ in outputs}


def bench_fixture(code):
    """Supply, references, bias and code drive, as in the channel fixture.

    Every fixture resistor is noiseless (noisy=0), so the spectra hold the
    blocks and their DAC alone. The reference network's own noise (the external source
    and each section's VREF filter) is common to several blocks and is left
    to the model.
    """
    bits = [(channel.check_code(code) >> bit) & 1 for bit in range(5)]
    lines = [
        "VDD    vdd    0      {vdd}",
        "VREFS  vrefs  0      {vdd/2} ac 1",
        "RVREF  vrefs  vref   1k noisy=0",
        "IBIAS  vdd    ibias  10u",
        "RBIAS  ibias  0      100meg noisy=0",
    ]
    for bit, level in enumerate(bits):
        lines += [
            f"ECODE{bit} drive{bit} 0      vdd 0 {level}",
            f"RCODE{bit} drive{bit} code{bit}  1k noisy=0",
        ]
    lines.append("XDAC ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac")
    return lines


def place_blocks(place, index):
    """Follower and OTA of one place.

    Each output pin is held at VREF by a 0 V source, and a 1 ohm CCVS reads
    the current out of the pin into that source.
    """
    if place == "lq1":
        source = [f"RSRC_{place} f_{place} vrefs {RMIX} noisy=0", f"CSRC_{place} f_{place} 0 {CMIX}"]
    else:
        source = [f"RSRC_{place} f_{place} vrefs {ROTA} noisy=0"]
    return [
        # follower, LA and LB tied, ZC to VDD
        f"XCF_{place} f_{place} z_{place} vdd loop_{place} loop_{place} vref ic{index} vdd 0 cf",
        *source,
        f"VZ_{place}  z_{place}  vrefs 0",
        f"HZ_{place}  hz_{place}  0 VZ_{place} 1",

        # OTA, input at AC ground
        f"XOTA_{place} in_{place} xp_{place} xn_{place} vref it{index} vdd 0 bota",
        f"VIN_{place} in_{place} vrefs 0",
        f"VXP_{place} xp_{place} vrefs 0",
        f"VXN_{place} xn_{place} vrefs 0",
        f"HXP_{place} hxp_{place} 0 VXP_{place} 1",
        f"HXN_{place} hxn_{place} 0 VXN_{place} 1",
    ]


def block_noise(run, code):
    """Output current noise of every place's follower and OTA at the code, in A^2/Hz.

    Each place draws its IT and IC from one shared DAC, so every spectrum holds
    the DAC noise once. The correlation that the one DAC brings across the
    places is not represented.
    """
    circuit = bench_fixture(code)
    outputs = []
    for index, place in enumerate(PLACES, start=1):
        circuit += place_blocks(place, index)
        outputs += [
            (f"z_{place}", f"hz_{place}", "vrefs"),
            (f"xp_{place}", f"hxp_{place}", "vrefs"),
            (f"xn_{place}", f"hxn_{place}", "vrefs"),
            (f"diff_{place}", f"hxp_{place},hxn_{place}", "vrefs"),
        ]
    spectra = run_noise(run, f"blocks_code{code}", f"bbf block noise, code {code}", circuit, outputs)

    result = {}
    for place in PLACES:
        s_xp, s_xn = spectra[f"xp_{place}"], spectra[f"xn_{place}"]
        result[place] = {
            "z": spectra[f"z_{place}"],
            "p": s_xp,
            "n": s_xn,
            "pn": cross_spectrum(s_xp, s_xn, spectra[f"diff_{place}"]),
        }
    return result


def resistor_noise_ratio(run):
    """Noise of one rppd at zero bias over 4kT/R, at 100 kHz and the corner temperature.

    The resistor carries no current, so its flicker term is absent and a
    correct model reads 1.
    """
    temp_c = corner_temperature(run)
    circuit = [
        "VR     top    0      dc 0 ac 1",
        f"XR     top    bottom 0 {RPPD}",
        "VS     bottom 0      0",
        "HS     out    0      VS 1",
    ]

    # conductance from an AC run on the same grid, ahead of the noise run
    table = pathlib.Path(run.folder) / "noise" / "rppd_conductance"
    table.unlink(missing_ok=True)
    before = [f"ac {SWEEP}", f"wrdata {table.name} mag(i(VS))"]
    current = run_noise(run, "rppd", "rppd thermal noise", circuit, [("current", "out", "VR")], before)["current"]
    conductance = on_grid(table)

    at = int(np.argmin(np.abs(FREQS - CHECK_HZ)))
    if not conductance[at] > 0:
        raise measure.MeasureError(f"{table}: conductance {conductance[at]!r} at {CHECK_HZ:g} Hz is not positive")
    return float(current[at] / thermal_current_psd(1 / conductance[at], temp_c))


def vref_noise(run):
    """Voltage noise at one section's filtered reference (VRL), in V^2/Hz.

    The filter is drawn as in the sections (10 kohm rppd into 2 x 5 pF MIM). Its
    voltage reaches every block of that section, so the model treats it as one
    source per section. The reference fed to the channel is outside the IP and
    is noiseless here.
    """
    circuit = [
        "VDD    vdd    0      {vdd}",
        "VREFS  vrefs  0      {vdd/2} ac 1",
        "RVREF  vrefs  vref   1k noisy=0",
        "XRV    vref   vrl    0  rppd w=1u l=38u",
        "XCV1   vrl    0      cap_cmim w=57.68u l=57.68u",
        "XCV2   vrl    0      cap_cmim w=57.68u l=57.68u",
    ]
    return run_noise(run, "vref", "section reference noise", circuit, [("vrl", "vrl", "VREFS")])["vrl"]
