# =============================================================================
# blocks.py : block characterisation runs for the channel model
# =============================================================================
"""Small-signal and DC figures of cf, bota and bias_dac at one corner.

Every current is taken out of the block's pin into the external node, and every
voltage against the block's own VREF node. AC tables come back on FREQS.
"""
import pathlib
import re

import numpy as np

from bbf import channel, measure, sim

FREQS = np.logspace(4, 8, 161)
SWEEP = "ac dec 40 10k 100meg"
PLACES = ("lq1", "lq2", "hq1", "hq2")
OPTIONS = ".options method=gear reltol=1e-4 itl1=1000"

# KLU takes about half the time of the default solver on these decks.
KLU = ".options klu"

# Stand-in levels of the DAC pins where no block sits. The OTA tail diode
# holds IT at 0.85 to 0.95 V over the corners. The follower IBC pin follows
# the supply, 1.5 to 1.7 V below VDD at 7.5 uA and 1.25 to 1.45 V below it at
# 5 uA. Both outputs are cascoded, so a level within 0.2 V is close enough.
IT_LEVEL = 0.9
IC_DROP = (1.5, 1.5, 1.3, 1.3)

MISMATCH_LIBS = ("cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")
MISMATCH_SEED = 1


# -----------------------------------------------------------------------------
# readouts
# -----------------------------------------------------------------------------

def check_grid(freq, where):
    freq = np.asarray(freq, float)
    if freq.shape != FREQS.shape or not np.allclose(freq, FREQS, rtol=1e-6, atol=0):
        raise measure.MeasureError(f"{where}: frequencies are not the 161-point grid of 10 kHz to 100 MHz")
    return freq


def read_ac(path, count):
    """count complex vectors of one wrdata table, each on the frequency grid."""
    table = measure.read_table(path, 3 * count)
    if table.shape[1] != 3 * count:
        raise measure.MeasureError(f"{path}: expected {3 * count} columns, got {table.shape[1]}")
    vectors = []
    for k in range(count):
        check_grid(table[:, 3 * k], path)
        vectors.append(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2])
    return vectors


def read_figures(log, names, where):
    """The named figures printed by a deck; a missing or garbled one fails."""
    figures = measure.parse_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise measure.MeasureError(f"{where}: no readable {shown} in the log")
    return {name: figures[name] for name in names}


def figure(name, expression):
    """Control lines that print one DC figure at full precision."""
    return [f"let {name} = {expression}", f"print {name}"]


def simulate(run, name, title, body, tables=()):
    """One deck in its own subfolder, with stale tables removed first."""
    folder = pathlib.Path(run.folder) / name
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    log = sim.run_deck(folder, name, title, body)
    # ngspice falls back to a transient without an error when every DC method fails
    if re.search(r"^Note: Transient op started", log, re.M):
        raise sim.SimulationError(f"{name}: no DC operating point, only ngspice's transient fallback "
                                  f"(log {folder / (name + '.log')})")
    return folder, log


# -----------------------------------------------------------------------------
# mismatch header
# -----------------------------------------------------------------------------

def lib_sections(path):
    path = sim.require_file(path, "kit model library")
    return {name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(), re.I | re.M)}


def mismatch_header(lines, seed=MISMATCH_SEED, base=None):
    """Header lines with the mismatch sections of the MOS, resistor and capacitor libraries.

    Sections that already end in _mismatch stay. Every seed option is replaced by one
    fixed seed, so that the draws repeat.
    """
    result = []
    found = set()
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 3 and pathlib.PurePath(words[1]).name in MISMATCH_LIBS:
            path = pathlib.Path(words[1])
            if not path.is_absolute() and base is not None:
                path = pathlib.Path(base) / path
            section = words[2] if words[2].lower().endswith("_mismatch") else words[2] + "_mismatch"
            if section.lower() not in lib_sections(path):
                raise sim.SimulationError(f"{path} has no section {section} for the mismatch run")
            found.add(path.name)
            line = f".lib {words[1]} {section}"
        elif keyword in (".option", ".options"):
            kept = [word for word in words[1:] if not word.lower().startswith("seed=")]
            if len(kept) < len(words) - 1:
                if not kept:
                    continue
                line = " ".join([words[0]] + kept)
        result.append(line)
    missing = [name for name in MISMATCH_LIBS if name not in found]
    if missing:
        raise sim.SimulationError(f"header loads no {', '.join(missing)}, so it has no mismatch variant")
    result.append(f".option seed={seed}")
    return result


def mismatch_includes(run):
    """run.includes() with the corner header swapped for its mismatch variant."""
    includes = run.includes()
    if isinstance(run, sim.Signoff):
        first = f".include {run.header}"
        if includes[0] != first:
            raise sim.SimulationError(f"sign-off includes do not start with {first}")
        header = run.header.read_text().splitlines()
        return mismatch_header(header, base=run.header.parent) + includes[1:]
    if isinstance(run, sim.Local):
        count = len(run.header)
        header = sim.corner_header(run.corner, mismatch=True, seed=MISMATCH_SEED)
        return mismatch_header(header) + includes[count:]
    raise sim.SimulationError(f"no mismatch header for a run of type {type(run).__name__}")


# -----------------------------------------------------------------------------
# fixture parts
# -----------------------------------------------------------------------------

def supplies(code):
    """Supply, VREF, the 10 uA reference and the code pins through 1 kohm."""
    lines = [OPTIONS, f".param code = {channel.check_code(code)}", "VDD vdd 0 {vdd}",
             "EVREF vrefs 0 vdd 0 0.5", "IBIAS vdd ibias 10u"]
    for bit in range(5):
        lines += [f".param bit{bit} = {{floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})}}",
                  f"ECODE{bit} drive{bit} 0 vdd 0 {{bit{bit}}}",
                  f"RCODE{bit} drive{bit} code{bit} 1k"]
    return lines


def dac(it="it", ic="ic"):
    its = " ".join(f"{it}{n}" for n in range(1, 5))
    ics = " ".join(f"{ic}{n}" for n in range(1, 5))
    return [f"XDAC ibias code0 code1 code2 code3 code4 {its} {ics} vdd 0 bias_dac"]


def it_stand_ins(node="it"):
    # i(VITn) is the current out of the DAC pin
    return [f"VIT{n} {node}{n} 0 {IT_LEVEL}" for n in range(1, 5)]


def ic_stand_ins(node="ic"):
    # i(VICn) is the current out of the DAC pin, negative for a sink
    return [f"VIC{n} {node}{n} vdd {-drop}" for n, drop in enumerate(IC_DROP, 1)]


def drives(steps):
    """One AC sweep per (sources, lines) step, with those sources alone at AC magnitude 1.

    A step drives the same pin of all four places at once. Each sweep repeats the
    operating point, which takes dynamic gmin stepping, so a sweep per place would
    cost four times as long. Against one place driven alone, the figures moved by
    at most 6e-5 (a, zin, gp, gn, yin, yp, yn) and 6e-4 (yz of lq1) at tt, through
    the shared bias_dac.
    """
    lines = []
    for sources, readout in steps:
        lines += [f"alter @{source}[acmag] = 1" for source in sources]
        lines += [SWEEP, *readout]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    return lines


# -----------------------------------------------------------------------------
# bias_dac
# -----------------------------------------------------------------------------

def dac_currents(run, codes):
    """{code: {"it_ua": [IT1..IT4], "ic_ua": [IC1..IC4]}}, out of the DAC pins, one deck.

    The IC sinks read negative by the sign convention.
    """
    codes = [channel.check_code(code) for code in codes]
    if not codes:
        raise ValueError("no codes")
    body = run.includes() + supplies(codes[0]) + dac() + it_stand_ins() + ic_stand_ins()
    control = [".control"]
    names = []
    for code in codes:
        control += [f"alterparam code = {code}", "reset", "op"]
        for kind in ("it", "ic"):
            for n in range(1, 5):
                name = f"dac_code{code}_{kind}{n}"
                names.append(name)
                control += figure(name, f"i(v{kind}{n}) * 1e6")
    control.append(".endc")
    _, log = simulate(run, "dac", "bias_dac output currents over codes", body + control)
    figures = read_figures(log, names, "dac")
    return {code: {kind + "_ua": [figures[f"dac_code{code}_{kind}{n}"] for n in range(1, 5)]
                   for kind in ("it", "ic")}
            for code in codes}


# -----------------------------------------------------------------------------
# MIM unit
# -----------------------------------------------------------------------------

def mim_capacitance(run, side_um):
    """Farads of one square cap_cmim unit, from its admittance at 1 MHz."""
    side_um = float(side_um)
    if not side_um > 0:
        raise ValueError(f"side {side_um!r} um is not positive")
    tag = f"{side_um:.3f}".replace(".", "p")
    body = run.includes() + [
        KLU,
        "VC top 0 dc 0 ac 1",
        f"XC top 0 cap_cmim w={side_um}u l={side_um}u",
        ".control",
        SWEEP,
        "let y = -i(vc) / v(top)",
        "wrdata mim y",
        ".endc",
    ]
    folder, _ = simulate(run, f"mim_{tag}", f"cap_cmim unit of {side_um} um", body, ["mim"])
    (admittance,) = read_ac(folder / "mim", 1)
    at = int(np.argmin(np.abs(FREQS - 1e6)))
    capacitance = admittance[at].imag / (2 * np.pi * FREQS[at])
    if not capacitance > 0:
        raise measure.MeasureError(f"cap_cmim of {side_um} um reads {capacitance:g} F at 1 MHz")
    return float(capacitance)


# -----------------------------------------------------------------------------
# follower
# -----------------------------------------------------------------------------

def follower_ac(run, code):
    """{place: {"a", "zin", "yz"}} of the four followers, biased by one bias_dac at the code.

    a = I_Z,out / I_F,in and zin = V_F / I_F,in with F driven by an ideal AC current and
    Z held at VREF, then yz = I_Z,out / V_Z with an AC voltage on Z and F undriven.
    """
    body = run.includes() + [KLU] + supplies(code) + dac() + it_stand_ins()
    for n, place in enumerate(PLACES, 1):
        body += [
            f"* place {place}",
            f"RREF{n} vrefs vref{n} 1k",
            f"IF{n} vrefs node{n} dc 0 ac 0",
            f"VF{n} node{n} f{n} 0",
            f"ROTA{n} node{n} vrefs 1meg",
            f"VZ{n} z{n} vrefs dc 0 ac 0",
            f"XCF{n} f{n} z{n} vdd loop{n} loop{n} vref{n} ic{n} vdd 0 cf",
        ]
        if place == "lq1":
            # The mixer admittance is outside the block: the model puts it on the
            # node. It sits beyond VF1, so i(VF1) is still the pin current.
            body += [f"RMIX{n} node{n} vrefs 5k", f"CMIX{n} node{n} vrefs 5p"]

    numbers = range(1, len(PLACES) + 1)
    drive = []
    output = []
    for n, place in zip(numbers, PLACES):
        drive += [f"let a{n} = i(vz{n}) / i(vf{n})",
                  f"let zin{n} = (v(f{n}) - v(vref{n})) / i(vf{n})",
                  f"wrdata drive_{place} a{n} zin{n}"]
        output += [f"let yz{n} = i(vz{n}) / (v(z{n}) - v(vref{n}))", f"wrdata output_{place} yz{n}"]
    steps = [([f"if{n}" for n in numbers], drive), ([f"vz{n}" for n in numbers], output)]
    saved = [f"{name}{n}{end}" for n in numbers
             for name, end in (("vf", "#branch"), ("vz", "#branch"), ("f", ""), ("z", ""), ("vref", ""))]
    control = [".control", "save " + " ".join(saved)] + drives(steps) + [".endc"]

    tables = [f"drive_{place}" for place in PLACES] + [f"output_{place}" for place in PLACES]
    folder, _ = simulate(run, f"follower_code{code}", "cf small-signal figures in four places",
                         body + control, tables)
    result = {}
    for place in PLACES:
        gain, impedance = read_ac(folder / f"drive_{place}", 2)
        (output,) = read_ac(folder / f"output_{place}", 1)
        result[place] = {"a": gain, "zin": impedance, "yz": output}
    return result


# -----------------------------------------------------------------------------
# OTA
# -----------------------------------------------------------------------------

def ota_ac(run, code):
    """{place: {"gp", "gn", "yin", "yp", "yn", "it_ua"}} of four OTAs on one bias_dac.

    gp, gn and yin come with both outputs held at VREF, yp and yn with IN at AC ground
    and an AC voltage on that output alone. it_ua is the DC tail current, out of the DAC
    pin into the OTA's IT pin.
    """
    body = run.includes() + [KLU] + supplies(code) + dac(it="dac_it") + ic_stand_ins()
    for n, place in enumerate(PLACES, 1):
        body += [
            f"* place {place}",
            f"RREF{n} vrefs vref{n} 1k",
            f"VIN{n} in{n} vrefs dc 0 ac 0",
            f"VXP{n} xp{n} vrefs dc 0 ac 0",
            f"VXN{n} xn{n} vrefs dc 0 ac 0",
            f"VIT{n} dac_it{n} it{n} 0",
            f"XOTA{n} in{n} xp{n} xn{n} vref{n} it{n} vdd 0 bota",
        ]

    numbers = range(1, len(PLACES) + 1)
    names = [f"ota_it{n}" for n in numbers]
    control = [".control", "op"]
    for n, name in zip(numbers, names):
        control += figure(name, f"i(vit{n}) * 1e6")

    # input drive, then each output alone
    control.append("save " + " ".join(f"{name}{n}{end}" for n in numbers for name, end in
                                      (("vin", "#branch"), ("vxp", "#branch"), ("vxn", "#branch"),
                                       ("in", ""), ("xp", ""), ("xn", ""), ("vref", ""))))
    steps = [([f"vin{n}" for n in numbers], [])]
    for n, place in zip(numbers, PLACES):
        steps[0][1].extend([f"let gp{n} = i(vxp{n}) / (v(in{n}) - v(vref{n}))",
                            f"let gn{n} = i(vxn{n}) / (v(in{n}) - v(vref{n}))",
                            f"let yin{n} = -i(vin{n}) / (v(in{n}) - v(vref{n}))",
                            f"wrdata input_{place} gp{n} gn{n} yin{n}"])
    for pin in ("xp", "xn"):
        readout = []
        for n, place in zip(numbers, PLACES):
            readout += [f"let y{pin}{n} = i(v{pin}{n}) / (v({pin}{n}) - v(vref{n}))",
                        f"wrdata output_{pin}_{place} y{pin}{n}"]
        steps.append(([f"v{pin}{n}" for n in numbers], readout))
    control += drives(steps) + [".endc"]

    tables = [f"{kind}_{place}" for kind in ("input", "output_xp", "output_xn") for place in PLACES]
    folder, log = simulate(run, f"ota_code{code}", "bota small-signal figures in four places",
                           body + control, tables)
    tails = read_figures(log, names, f"ota_code{code}")
    result = {}
    for n, place in zip(numbers, PLACES):
        gp, gn, yin = read_ac(folder / f"input_{place}", 3)
        (yp,) = read_ac(folder / f"output_xp_{place}", 1)
        (yn,) = read_ac(folder / f"output_xn_{place}", 1)
        result[place] = {"gp": gp, "gn": gn, "yin": yin, "yp": yp, "yn": yn, "it_ua": tails[f"ota_it{n}"]}
    return result


# -----------------------------------------------------------------------------
# DC errors and mismatch
# -----------------------------------------------------------------------------

FOLLOWER_GROUPS = {"follower_45": "f45", "follower_30": "f30"}


def error_deck(includes, copies, bias_ua):
    """copies of each block on ideal bias sources, and the names of their printed errors."""
    body = includes + [OPTIONS, KLU, "VDD vdd 0 {vdd}", "EVREF vrefs 0 vdd 0 0.5", "RREF vrefs vref 1k"]
    saved = ["vref"]
    control = [".control"]
    names = []
    for group, tag in FOLLOWER_GROUPS.items():
        for k in range(1, copies + 1):
            body += [
                f"IB{tag}_{k} {tag}_ibc_{k} 0 {bias_ua[group]:.10g}u",
                f"RF{tag}_{k} {tag}_f_{k} vrefs 1meg",
                f"VZ{tag}_{k} {tag}_z_{k} vrefs 0",
                f"X{tag}_{k} {tag}_f_{k} {tag}_z_{k} vdd {tag}_loop_{k} {tag}_loop_{k} vref {tag}_ibc_{k} vdd 0 cf",
            ]
            saved += [f"vz{tag}_{k}#branch", f"{tag}_f_{k}"]
            names += [f"err_{tag}_iz_{k}", f"err_{tag}_fmv_{k}"]
            control += figure(f"err_{tag}_iz_{k}", f"i(vz{tag}_{k}) * 1e6")
            control += figure(f"err_{tag}_fmv_{k}", f"(v({tag}_f_{k}) - v(vref)) * 1e3")
    for k in range(1, copies + 1):
        body += [
            f"ITota_{k} vdd ota_it_{k} {bias_ua['ota']:.10g}u",
            f"VXPota_{k} ota_xp_{k} vrefs 0",
            f"VXNota_{k} ota_xn_{k} vrefs 0",
            f"Xota_{k} vrefs ota_xp_{k} ota_xn_{k} vref ota_it_{k} vdd 0 bota",
        ]
        saved += [f"vxpota_{k}#branch", f"vxnota_{k}#branch"]
        names.append(f"err_ota_sum_{k}")
        control += figure(f"err_ota_sum_{k}", f"(i(vxpota_{k}) + i(vxnota_{k})) * 1e6")
    # Only the vectors read out are saved. With every vector kept, the readout
    # of 40 copies took 6 s.
    control[1:1] = ["save " + " ".join(saved), "op"]
    control.append(".endc")
    return body + control, names


def block_errors(run, code, samples=40):
    """Nominal DC errors and samples mismatch draws of the follower and OTA.

    follower_45 and follower_30 give "nominal" and "samples" of I_Z,out in uA, and
    "f_mv" holds the same pair for V_F - V_REF in mV. ota gives "nominal" and
    "samples" of I_XP,out + I_XN,out in uA.
    """
    code = channel.check_code(code)
    if not isinstance(samples, int) or samples < 2:
        raise ValueError(f"samples {samples!r} must be an integer of at least 2")

    # Ideal sources at the nominal DAC currents bias every copy, so the samples
    # hold the block's own mismatch and none of the DAC's.
    currents = dac_currents(run, [code])[code]
    bias_ua = {"follower_45": -currents["ic_ua"][PLACES.index("lq1")],
               "follower_30": -currents["ic_ua"][PLACES.index("hq1")],
               "ota": currents["it_ua"][PLACES.index("lq1")]}
    for group, value in bias_ua.items():
        if not value > 0:
            raise measure.MeasureError(f"bias of {group} reads {value:g} uA at code {code}")

    # The mismatch deck reaches its operating point by dynamic gmin stepping
    # (about 650 iterations at tt). Nodesets from the nominal run cut the
    # iterations but make each one far slower in ngspice, so none are set.
    readings = {}
    for label, includes, copies in (("nominal", run.includes(), 1),
                                    ("mismatch", mismatch_includes(run), samples)):
        body, names = error_deck(includes, copies, bias_ua)
        title = f"cf and bota DC errors, {copies} copies, {label} devices"
        _, log = simulate(run, f"errors_{label}_code{code}", title, body)
        readings[label] = read_figures(log, names, f"errors_{label}_code{code}")

    def values(label, name, copies):
        return np.array([readings[label][f"err_{name}_{k}"] for k in range(1, copies + 1)])

    result = {}
    for group, tag in FOLLOWER_GROUPS.items():
        result[group] = {"nominal": float(values("nominal", f"{tag}_iz", 1)[0]),
                         "samples": values("mismatch", f"{tag}_iz", samples),
                         "f_mv": {"nominal": float(values("nominal", f"{tag}_fmv", 1)[0]),
                                  "samples": values("mismatch", f"{tag}_fmv", samples)}}
    result["ota"] = {"nominal": float(values("nominal", "ota_sum", 1)[0]),
                     "samples": values("mismatch", "ota_sum", samples)}
    for group, figures in result.items():
        if np.ptp(figures["samples"]) == 0:
            raise measure.MeasureError(f"{group}: every mismatch copy reads the same, the draws did not differ")
    return result
