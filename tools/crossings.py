#!/usr/bin/env python3
# =============================================================================
# crossings.py : channel runs at the crossings of its corners
# =============================================================================
"""Run the bbf channel at the crossings of its corners and write doc/crossings.md.

Cases: headroom, fast_hot, passives, mixer_cap, iout_window, tones, overload,
bias_loss, or all. Every device is nominal, so no seed enters. The table is
written only when every case runs.
"""
import argparse
import concurrent.futures
import dataclasses
import functools
import hashlib
import math
import pathlib
import re
import shutil
import sys
import threading
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402

# -----------------------------------------------------------------------------
# aims of the plan and bench settings
# -----------------------------------------------------------------------------
HEADROOM_V = 0.1           # Vds >= Vdsat + 0.1 V
TONE_SHIFT_A = 0.5e-6      # output DC shift under a full-scale tone
RECOVERY_BAND_A = 1e-6     # back within 1 uA of idle
RAIL_V = 0.1               # a node this close to VSS or VDD sits at a rail
OFF_A = 1e-9               # a device below this current is off
DEFAULT_CODE = channel.DEFAULT_CODE
TOP_CODE = 31
FULL_SCALE_A = 20e-6
LOAD_SHIFT_V = 0.25
MIXER_CAPS = ["2p", "20p"]
MIXER_OHM = 5e3
MIXER = f".param rmix = {MIXER_OHM:g}"

# These work in triode on purpose (the pair degeneration and the DAC switches).
TRIODE = {("bota", "xm3"), ("bota", "xm4"),
          *(("bias_dac", f"xms{bit}") for bit in range(5))}

# signal nodes of the channel, which must not sit at a rail in any state
SIGNAL_NODES = ["iin", "iout", "xdut.mid",
                "xdut.xlq.z1", "xdut.xlq.z2", "xdut.xlq.f2",
                "xdut.xhq.z1", "xdut.xhq.z2", "xdut.xhq.f2"]

CASES = ["headroom", "fast_hot", "passives", "mixer_cap", "iout_window", "tones", "overload", "bias_loss"]
DOC = sim.ROOT / "doc" / "crossings.md"
MARKER = ".crossings"


# -----------------------------------------------------------------------------
# corners and their crossings
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Crossing:
    label: str
    corner: str
    at: tuple = ()

    def header(self):
        return sim.corner_header(self.corner, at=dict(self.at))

    def about(self):
        header = self.header()
        process, res, cap = [line.split()[-1] for line in header if line.startswith(".lib")]
        temp = next(line.split()[1] for line in header if line.startswith(".temp"))
        return (f"{process.removeprefix('mos_')} MOS, {res.removeprefix('res_')} resistors, "
                f"{cap.removeprefix('cap_')} MIM, {vdd_of(self):g} V, {temp} C")


CROSSINGS = {crossing.label: crossing for crossing in [
    Crossing("tt", "tt"),
    Crossing("slow", "slow"),
    Crossing("fast", "fast"),
    Crossing("cold", "cold"),
    Crossing("fast_hot", "fast", (("temp", 85), ("vdd", 3.0))),
    Crossing("ss_bcs", "slow", (("cap", "bcs"), ("res", "bcs"))),
    Crossing("ff_wcs", "fast", (("cap", "wcs"), ("res", "wcs"))),
]}


# -----------------------------------------------------------------------------
# limits
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    source: str

    def text(self, unit):
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                bound = f"+-{self.high:g} {unit}"
            else:
                bound = f"{self.low:g} to {self.high:g} {unit}"
        elif self.low is not None:
            bound = f"at least {self.low:g} {unit}"
        else:
            bound = f"at most {self.high:g} {unit}"
        return f"{bound.strip()} ({self.source})"

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@functools.cache
def spec_rows():
    rows = {}
    for path, kind in [(sim.LIMITS, "specification row"), (sim.ROOT / "signoff" / "bbf.toml", "project row")]:
        sim.require_file(path, "limits file")
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = Limit(row.get("min"), row.get("max"), f"{kind} {row['name']}")
    return rows


def row_limit(name):
    if name not in spec_rows():
        raise sim.SimulationError(f"no row {name!r} in the sign-off configuration")
    return spec_rows()[name]


def aim(low=None, high=None, source="plan aim"):
    return Limit(low, high, source)


def f3db_limit(code):
    return row_limit("f3db_default" if code == DEFAULT_CODE else "f3db_trimmed")


# -----------------------------------------------------------------------------
# result rows
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Row:
    case: str
    key: str
    figure: str
    value: float
    unit: str
    digits: int = 3
    limit: Limit | None = None
    failure: str | None = None

    def result(self):
        if self.failure:
            return f"run failed: {self.failure}"
        return f"{self.text()} {self.unit}".strip()

    def text(self):
        return f"{round(self.value, self.digits) + 0.0:.{self.digits}f}"

    def met(self):
        if self.failure:
            return "no"
        if self.limit is None:
            return "printed"
        return "yes" if self.limit.met(self.value) else "no"


def figure_name(*parts):
    return "_".join(re.sub(r"[^a-z0-9]+", "_", str(part).lower()).strip("_") for part in parts if part != "")


# -----------------------------------------------------------------------------
# readouts
# -----------------------------------------------------------------------------
def settling_time(time, value, start, target, band, hold=0.0):
    """Time from start until value stays within band of target to the end of the record."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("record holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("record time does not rise")
    if not band > 0:
        raise measure.MeasureError(f"band {band!r} is not positive")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"start {start:g} s lies outside the record")

    after = time >= start
    times = time[after]
    deviation = np.abs(value[after] - target)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        settled = start
    else:
        k = outside[-1]
        if k == times.size - 1:
            raise measure.MeasureError(f"never settles within {band:g} of {target:g}")
        fraction = (deviation[k] - band) / (deviation[k] - deviation[k + 1])
        settled = times[k] + fraction * (times[k + 1] - times[k])
    if time[-1] - settled < hold:
        raise measure.MeasureError(f"settled {time[-1] - settled:g} s before the end of the record, "
                                   f"{hold:g} s needed")
    return float(settled - start)


def nodes_at_rail(voltages, vdd, margin=RAIL_V):
    """Names of the nodes within margin of VSS or VDD."""
    if not voltages:
        raise measure.MeasureError("no node voltages")
    for name, volts in voltages.items():
        if not math.isfinite(volts):
            raise measure.MeasureError(f"node {name} reads {volts}")
    return sorted(name for name, volts in voltages.items() if volts < margin or volts > vdd - margin)


PRINTED = re.compile(r"^@n\.(\S+)\.nsg13_hv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)


def device_readings(log, paths, quantities=("vds", "vdss", "ids")):
    """Operating-point values printed by ngspice for every device path; a missing one fails."""
    readings = {}
    for path, quantity, text in PRINTED.findall(log):
        try:
            readings.setdefault(path, {})[quantity] = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path} {quantity} reads {text!r}") from None
    for path in paths:
        missing = [quantity for quantity in quantities if quantity not in readings.get(path, {})]
        if missing:
            raise measure.MeasureError(f"no {', '.join(missing)} printed for {path}")
    return {path: readings[path] for path in paths}


def figures_of(log, names):
    figures = measure.parse_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"the run printed no {', '.join(missing)}")
    return figures


# -----------------------------------------------------------------------------
# devices of the channel
# -----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Device:
    path: str       # ngspice instance path below n., without the kit device
    block: str      # cf, bota or bias_dac
    section: str    # biquad_lq, biquad_hq or bias_dac
    name: str


def subcircuits(folder):
    """Instance lines of every subcircuit in the cell files: name -> [(instance, cell)]."""
    cells = {}
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        current = None
        for raw in path.read_text().splitlines():
            line = raw.split(" ; ")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.lower().split()
            if words[0] == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                model = [word for word in words[1:] if "=" not in word][-1]
                current.append((words[0], model))
    return cells


SECTIONS = {"biquad_lq", "biquad_hq", "bias_dac"}


def channel_devices(folder):
    cells = subcircuits(folder)
    if "bbf" not in cells:
        raise sim.SimulationError(f"no bbf subcircuit in {folder}")
    devices = []

    def expand(cell, path, section):
        for instance, model in cells[cell]:
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                devices.append(Device(".".join(path + [instance]), cell, section, instance))
            elif model in cells:
                expand(model, path + [instance], model if model in SECTIONS else section)

    expand("bbf", ["xdut"], "")
    if not devices:
        raise sim.SimulationError(f"no MOS device found under bbf in {folder}")
    return devices


# -----------------------------------------------------------------------------
# runs shared by several cases
# -----------------------------------------------------------------------------
class Runs:
    def __init__(self, out, cells):
        self.out = out
        self.cells = cells
        self.lock = threading.Lock()
        self.memo = {}

    def local(self, crossing, folder):
        run = sim.Local(crossing.corner, self.out / folder, cells=self.cells)
        run.header = crossing.header()
        return run

    def once(self, key, compute):
        with self.lock:
            future = self.memo.get(key)
            owner = future is None
            if owner:
                future = self.memo[key] = concurrent.futures.Future()
        if owner:
            try:
                future.set_result(compute())
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def trim(self, crossing):
        return self.once(("trim", crossing.label),
                         lambda: channel.trimmed(self.local(crossing, f"common/trim_{crossing.label}")))

    def code(self, crossing):
        """The default code at typical, the chosen code elsewhere."""
        return DEFAULT_CODE if crossing.label == "tt" else self.trim(crossing)[0]

    def idle(self, crossing, code):
        def compute():
            run = self.local(crossing, f"common/idle_{crossing.label}_code{code}")
            return channel.idle(run, code, rmix=f"{MIXER_OHM:g}")
        return self.once(("idle", crossing.label, code), compute)


def vdd_of(crossing):
    return float(next(line for line in crossing.header() if line.startswith(".param vdd=")).split("=")[1])


def sweep_variants(run, name, code, variants):
    """One ngspice run of AC sweeps, each after its own alter lines; figures per variant."""
    control = [".control"]
    for label, lines in variants:
        control += lines + [channel.SWEEP, "let mag = db(i(vload))", f"wrdata {name}_{label} mag"]
    control.append(".endc")
    body = channel.fixture(run, code, "IMIX vrefs iin dc 0 ac 1", MIXER) + control
    log = sim.run_deck(run.folder, name, f"bbf {name} sweeps", body)
    result = {}
    for label, _ in variants:
        table = measure.read_table(run.folder / f"{name}_{label}", 2)
        result[label] = measure.response_figures(table[:, 0], table[:, 1])
    return result, log


def loop_margins(run, name, mixer_cap=None):
    """The loop bench as signed off, or its case a alone with another mixer capacitance."""
    bench = sim.require_file(sim.ROOT / "benches" / "loop.sp", "loop bench").read_text().splitlines()
    lines = [line for line in bench[1:] if line.strip().lower() != ".end"]
    if mixer_cap:
        cases = [line for line in lines if line.startswith("foreach case a ")]
        if "cmixa" not in " ".join(lines).lower() or lines.count(".control") != 1 or len(cases) != 2:
            raise sim.SimulationError("loop bench has no single control block with CMIXA and its case loops")
        lines = ["foreach case a" if line in cases else line for line in lines]
        lines.insert(lines.index(".control") + 1, f"alter cmixa = {mixer_cap}")
    log = sim.run_deck(run.folder, name, bench[0], run.includes() + lines)
    return figures_of(log, ["pm_a_deg", "pm_deg"])


def thd_run(run, code, name, peak=FULL_SCALE_A, tone=200e3, settle=2, periods=4, points=256):
    samples = channel.tone_samples(run, code, peak, tone, name=name, settle_periods=settle, periods=periods,
                                   points=points, rmix=f"{MIXER_OHM:g}")
    return measure.thd_pct(samples[:, 1], periods)


# -----------------------------------------------------------------------------
# case 1: headroom at the top code
# -----------------------------------------------------------------------------
BLOCKS = [("bias_dac", "bias_dac"), ("biquad_lq", "cf"), ("biquad_lq", "bota"),
          ("biquad_hq", "cf"), ("biquad_hq", "bota")]


def headroom(runs):
    return [functools.partial(headroom_run, runs, CROSSINGS[label]) for label in ("slow", "cold")]


def headroom_run(runs, crossing):
    case = "headroom"
    devices = channel_devices(runs.cells)
    run = runs.local(crossing, f"{case}/{crossing.label}")
    body = channel.fixture(run, TOP_CODE, "IMIX vrefs iin dc 0", MIXER) + [".control", "op"]
    for device in devices:
        kit = kit_device(runs, device)
        body.append(" ".join(["print"] + [f"@n.{device.path}.{kit}[{quantity}]"
                                          for quantity in ("vds", "vdss", "ids")]))
    body.append(".endc")
    log = sim.run_deck(run.folder, "op", f"bbf headroom at code {TOP_CODE}", body)
    readings = device_readings(log, [device.path for device in devices])

    rows, worst = [], {}
    for device in devices:
        reading = readings[device.path]
        if (device.block, device.name) in TRIODE or abs(reading["ids"]) < OFF_A:
            continue
        margin = reading["vds"] - reading["vdss"]
        print(f"{figure_name(case, crossing.label, device.path.removeprefix('xdut.'), 'mv')} = {margin * 1e3:.1f}")
        key = (device.section, device.block)
        if key not in worst or margin < worst[key][0]:
            worst[key] = (margin, device.path.removeprefix("xdut."))
    below = sum(1 for device in devices
                if (device.block, device.name) not in TRIODE and abs(readings[device.path]["ids"]) >= OFF_A
                and readings[device.path]["vds"] - readings[device.path]["vdss"] < HEADROOM_V)
    for section, block in BLOCKS:
        if (section, block) not in worst:
            raise measure.MeasureError(f"no saturated device of {block} in {section}")
        margin, path = worst[(section, block)]
        where = block if section == block else f"{block} in {section}"
        rows.append(Row(case, figure_name(case, crossing.label, section, block, "min_mv"),
                        f"{crossing.label}, code {TOP_CODE}: smallest Vds - Vdsat of {where} ({path})",
                        margin * 1e3, "mV", 0, aim(low=HEADROOM_V * 1e3)))
    rows.append(Row(case, figure_name(case, crossing.label, "below_aim"),
                    f"{crossing.label}, code {TOP_CODE}: saturated devices below the aim", below, "", 0,
                    aim(high=0)))
    return rows


@functools.cache
def kit_models_of(folder):
    """Kit device of every MOS instance line: (cell, instance) -> sg13_hv_nmos or sg13_hv_pmos."""
    models = {}
    for cell, instances in subcircuits(folder).items():
        for instance, model in instances:
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                models[(cell, instance)] = "n" + model
    return models


def kit_device(runs, device):
    return kit_models_of(runs.cells)[(device.block, device.name)]


# -----------------------------------------------------------------------------
# case 2: fast MOS, hot, low supply
# -----------------------------------------------------------------------------
def fast_hot(runs):
    crossing = CROSSINGS["fast_hot"]
    return [functools.partial(job, runs, crossing) for job in
            (fast_hot_default, fast_hot_trim, fast_hot_thd, fast_hot_loop, fast_hot_offset)]


def fast_hot_default(runs, crossing):
    run = runs.local(crossing, "fast_hot/default")
    figures = channel.responses(run, [DEFAULT_CODE], name="default")[DEFAULT_CODE]
    tag = f"{crossing.label}, code {DEFAULT_CODE}"
    return [
        Row("fast_hot", figure_name("fast_hot", "default", "f3db_mhz"), f"{tag}: f-3dB",
            figures["f3db_hz"] / 1e6, "MHz", 3),
        Row("fast_hot", figure_name("fast_hot", "default", "gain_db"), f"{tag}: passband gain",
            figures["gain_db"], "dB", 3, row_limit("gain_passband")),
    ]


def trim_rows(case, runs, crossing):
    code, figures = runs.trim(crossing)
    tag = f"{crossing.label}, chosen code"
    return [
        Row(case, figure_name(case, crossing.label, "code"), f"{tag}", code, "", 0),
        Row(case, figure_name(case, crossing.label, "f3db_mhz"), f"{tag} {code}: f-3dB",
            figures["f3db_hz"] / 1e6, "MHz", 3, row_limit("f3db_trimmed")),
        Row(case, figure_name(case, crossing.label, "gain_db"), f"{tag} {code}: passband gain",
            figures["gain_db"], "dB", 3, row_limit("gain_passband")),
        Row(case, figure_name(case, crossing.label, "atten8_db"), f"{tag} {code}: attenuation at 8 MHz",
            figures["atten_db"], "dB", 1, row_limit("atten_8mhz")),
        Row(case, figure_name(case, crossing.label, "flat_db"), f"{tag} {code}: passband against the prototype",
            figures["flat_db"], "dB", 3, row_limit("passband_flat")),
        Row(case, figure_name(case, crossing.label, "shape_2x_db"), f"{tag} {code}: shape at 2 x f-3dB",
            figures["shape_2x_db"], "dB", 3, row_limit("response_shape_2x")),
        Row(case, figure_name(case, crossing.label, "shape_4x_db"), f"{tag} {code}: shape at 4 x f-3dB",
            figures["shape_4x_db"], "dB", 3, row_limit("response_shape_4x")),
    ]


def fast_hot_trim(runs, crossing):
    return trim_rows("fast_hot", runs, crossing)


def fast_hot_thd(runs, crossing):
    code = runs.code(crossing)
    thd = thd_run(runs.local(crossing, "fast_hot/thd"), code, "thd")
    return [Row("fast_hot", figure_name("fast_hot", "thd_pct"),
                f"{crossing.label}, chosen code {code}: THD at 200 kHz, 20 uA peak", thd, "%", 3,
                row_limit("thd_200k"))]


def fast_hot_loop(runs, crossing):
    figures = loop_margins(runs.local(crossing, "fast_hot/loop"), "loop")
    return [Row("fast_hot", figure_name("fast_hot", "pm_deg"),
                f"{crossing.label}, code {DEFAULT_CODE}: follower loop phase margin, worst of the loop bench", figures["pm_deg"],
                "deg", 1,
                row_limit("cf_loop_pm"))]


def fast_hot_offset(runs, crossing):
    figures = runs.idle(crossing, DEFAULT_CODE)
    return [Row("fast_hot", figure_name("fast_hot", "iout_ua"),
                f"{crossing.label}, code {DEFAULT_CODE}: output offset, nominal devices", figures["iout_ua"],
                "uA", 3, row_limit("offset_systematic"))]


# -----------------------------------------------------------------------------
# case 3: passives against transistors
# -----------------------------------------------------------------------------
def passives(runs):
    return [functools.partial(trim_rows, "passives", runs, CROSSINGS[label]) for label in ("ss_bcs", "ff_wcs")]


# -----------------------------------------------------------------------------
# case 4: mixer capacitance
# -----------------------------------------------------------------------------
def mixer_cap(runs):
    jobs = []
    for label in ("tt", "fast"):
        crossing = CROSSINGS[label]
        jobs.append(functools.partial(mixer_cap_response, runs, crossing))
        jobs += [functools.partial(mixer_cap_loop, runs, crossing, cap) for cap in MIXER_CAPS]
    return jobs


def cap_text(cap):
    return cap.replace("p", " pF")


def mixer_cap_response(runs, crossing):
    case = "mixer_cap"
    code = runs.code(crossing)
    run = runs.local(crossing, f"{case}/{crossing.label}")
    variants = [(f"c{cap}", [f"alter cmix = {cap}"]) for cap in ["5p"] + MIXER_CAPS]
    figures, _ = sweep_variants(run, "mixer", code, variants)
    rows = []
    for cap in MIXER_CAPS:
        values = figures[f"c{cap}"]
        tag = f"{crossing.label}, code {code}, mixer {cap_text(cap)}"
        key = figure_name(case, crossing.label, cap)
        rows += [
            Row(case, f"{key}_gain_db", f"{tag}: passband gain", values["gain_db"], "dB", 3,
                row_limit("gain_passband")),
            Row(case, f"{key}_f3db_mhz", f"{tag}: f-3dB (5 pF: {figures['c5p']['f3db_hz'] / 1e6:.3f} MHz)",
                values["f3db_hz"] / 1e6, "MHz", 3, f3db_limit(code)),
            Row(case, f"{key}_peak_db", f"{tag}: passband peak", values["peak_db"], "dB", 3,
                row_limit("passband_peak")),
            Row(case, f"{key}_flat_db", f"{tag}: passband against the prototype", values["flat_db"], "dB", 3,
                row_limit("passband_flat")),
            Row(case, f"{key}_shape_4x_db", f"{tag}: shape at 4 x f-3dB", values["shape_4x_db"], "dB", 3,
                row_limit("response_shape_4x")),
        ]
    return rows


def mixer_cap_loop(runs, crossing, cap):
    case = "mixer_cap"
    figures = loop_margins(runs.local(crossing, f"{case}/loop_{crossing.label}_{cap}"), "loop", mixer_cap=cap)
    return [Row(case, figure_name(case, crossing.label, cap, "pm_a_deg"),
                f"{crossing.label}, code {DEFAULT_CODE}, mixer {cap_text(cap)}: input follower loop phase margin", figures["pm_a_deg"], "deg", 1,
                row_limit("cf_loop_pm"))]


# -----------------------------------------------------------------------------
# case 5: load return moved
# -----------------------------------------------------------------------------
def iout_window(runs):
    return [functools.partial(iout_window_run, runs, CROSSINGS[label]) for label in ("tt", "slow")]


def iout_window_run(runs, crossing):
    case = "iout_window"
    code = runs.code(crossing)
    run = runs.local(crossing, f"{case}/{crossing.label}")
    shifts = {"mid": 0.0, "up": LOAD_SHIFT_V, "down": -LOAD_SHIFT_V}
    variants = [(label, [f"alter vload dc = {volts}", "op", "let iout_ua = i(vload)*1e6",
                         f'echo "iout_{label}_ua = $&iout_ua"'])
                for label, volts in shifts.items()]
    figures, log = sweep_variants(run, "window", code, variants)
    offsets = figures_of(log, [f"iout_{label}_ua" for label in shifts])
    rows = []
    for label in ("up", "down"):
        values = figures[label]
        tag = f"{crossing.label}, code {code}, IOUT at VREF {shifts[label]:+.2f} V"
        key = figure_name(case, crossing.label, label)
        shift = offsets[f"iout_{label}_ua"] - offsets["iout_mid_ua"]
        rows += [
            Row(case, f"{key}_gain_db", f"{tag}: passband gain", values["gain_db"], "dB", 3,
                row_limit("gain_passband")),
            Row(case, f"{key}_f3db_mhz", f"{tag}: f-3dB (at VREF: {figures['mid']['f3db_hz'] / 1e6:.3f} MHz)",
                values["f3db_hz"] / 1e6, "MHz", 3, f3db_limit(code)),
            Row(case, f"{key}_shift_ua", f"{tag}: output offset shift", shift, "uA", 3),
            Row(case, f"{key}_iout_ua", f"{tag}: output offset, nominal devices", offsets[f"iout_{label}_ua"],
                "uA", 3, row_limit("offset_systematic")),
        ]
    return rows


# -----------------------------------------------------------------------------
# case 6: full-scale tones above the passband
# -----------------------------------------------------------------------------
TONES = [8e6, 16e6]
TONE_SETTLE_S = 4e-6
TONE_WINDOW_S = 2e-6
CG_INPUT = "@n.xdut.xlq.xa.xcf.xmcg.nsg13_hv_pmos[ids]"


def tones(runs):
    return [functools.partial(tone_run, runs, CROSSINGS[label], tone)
            for label in ("tt", "slow", "fast") for tone in TONES]


def tone_run(runs, crossing, tone):
    case = "tones"
    code = runs.code(crossing)
    idle = runs.idle(crossing, code)
    megahertz = f"{tone / 1e6:g}"
    run = runs.local(crossing, f"{case}/{crossing.label}_{megahertz}m")
    step = 1 / (32 * tone)
    stop = TONE_SETTLE_S + TONE_WINDOW_S
    body = channel.fixture(run, code, f"IMIX vrefs iin dc 0 sin(0 {FULL_SCALE_A} {tone})", MIXER) + [
        ".control",
        f"save i(vload) {CG_INPUT}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran iout avg i(vload) from={TONE_SETTLE_S} to={stop}",
        f"meas tran cgmin min {CG_INPUT} from={TONE_SETTLE_S} to={stop}",
        "let iout_ua = iout*1e6",
        "let cgmin_ua = cgmin*1e6",
        'echo "iout_ua = $&iout_ua"',
        'echo "cgmin_ua = $&cgmin_ua"',
        ".endc",
    ]
    log = sim.run_deck(run.folder, "tone", f"bbf full-scale tone at {megahertz} MHz", body)
    figures = figures_of(log, ["iout_ua", "cgmin_ua"])
    periods = tone * TONE_WINDOW_S
    if abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"the averaging window holds {periods:g} periods")
    tag = f"{crossing.label}, code {code}, 20 uA at {megahertz} MHz"
    key = figure_name(case, crossing.label, megahertz, "mhz")
    return [
        Row(case, f"{key}_shift_ua", f"{tag}: output DC shift against no tone",
            figures["iout_ua"] - idle["iout_ua"], "uA", 3, aim(-TONE_SHIFT_A * 1e6, TONE_SHIFT_A * 1e6)),
        Row(case, f"{key}_cg_min_ua", f"{tag}: least current of the input common-gate device",
            figures["cgmin_ua"], "uA", 1, aim(low=0, source="class A")),
    ]


# -----------------------------------------------------------------------------
# case 7: twice full scale, then removed
# -----------------------------------------------------------------------------
OVERLOAD_HZ = 200e3
OVERLOAD_START_S = 2e-6
OVERLOAD_SETTLE = 2
OVERLOAD_PERIODS = 4
OVERLOAD_AFTER_S = 20e-6
POINTS = 256


def overload(runs):
    return [functools.partial(overload_run, runs, CROSSINGS[label]) for label in ("tt", "slow", "fast")]


def overload_run(runs, crossing):
    case = "overload"
    code = runs.code(crossing)
    run = runs.local(crossing, f"{case}/{crossing.label}")
    period = 1 / OVERLOAD_HZ
    step = period / POINTS
    thd_start = OVERLOAD_START_S + OVERLOAD_SETTLE * period
    off = thd_start + OVERLOAD_PERIODS * period
    stop = off + OVERLOAD_AFTER_S
    peak = 2 * FULL_SCALE_A

    # A second source, in antiphase from the end of the last period, removes the tone at a zero crossing.
    body = channel.fixture(run, code, f"IMIX vrefs iin dc 0 sin(0 {peak} {OVERLOAD_HZ} {OVERLOAD_START_S})",
                           f"IMIXOFF vrefs iin dc 0 sin(0 {-peak} {OVERLOAD_HZ} {off:.6g})",
                           MIXER) + [
        ".control",
        "save i(vload)",
        f"tran {step:.6g} {stop:.6g} 0 {step / 2:.6g}",
        "linearize i(vload)",
        "wrdata overload_wave i(vload)",
        ".endc",
    ]
    sim.run_deck(run.folder, "overload", "bbf overload at 200 kHz", body)
    table = measure.read_table(run.folder / "overload_wave", 2)
    time, iout = table[:, 0], table[:, 1]
    if not np.allclose(np.diff(time), step, rtol=1e-3):
        raise measure.MeasureError("transient samples are not the expected uniform grid")

    first = int(round(thd_start / step))
    window = iout[first: first + OVERLOAD_PERIODS * POINTS]
    if window.size < OVERLOAD_PERIODS * POINTS:
        raise measure.MeasureError("overload record too short")
    idle = float(np.mean(iout[(time >= OVERLOAD_START_S / 4) & (time < OVERLOAD_START_S)]))
    recovery = settling_time(time, iout, off, idle, RECOVERY_BAND_A, hold=OVERLOAD_AFTER_S / 4)
    tag = f"{crossing.label}, code {code}, 40 uA at 200 kHz"
    key = figure_name(case, crossing.label)
    return [
        Row(case, f"{key}_thd_pct", f"{tag}: THD while overloaded", measure.thd_pct(window, OVERLOAD_PERIODS),
            "%", 2),
        Row(case, f"{key}_amplitude_ua", f"{tag}: output amplitude", np.ptp(window) / 2 * 1e6, "uA", 2),
        Row(case, f"{key}_recovery_us", f"{tag}: time after removal to within 1 uA of idle",
            recovery * 1e6, "us", 3),
    ]


# -----------------------------------------------------------------------------
# case 8: bias current absent, code pin open
# -----------------------------------------------------------------------------
FAULT_S = 2e-6
EDGE_S = 100e-9
RECOVER_S = 25e-6
FINAL_S = 3e-6


def bias_loss(runs):
    return [functools.partial(bias_loss_run, runs, CROSSINGS[label], fault)
            for label in ("tt", "cold") for fault in ("ibias", "code4")]


def bias_loss_run(runs, crossing, fault):
    case = "bias_loss"
    code = runs.code(crossing)
    idle = runs.idle(crossing, code)
    vdd = vdd_of(crossing)
    run = runs.local(crossing, f"{case}/{crossing.label}_{fault}")
    on = FAULT_S + EDGE_S
    stop = FAULT_S + RECOVER_S
    if fault == "ibias":
        # The fixture's IBIAS stays, and a source in the opposite direction cancels it until it steps off.
        sources = [f"IBIASOFF ibias vbench dc 10u pwl(0 10u {FAULT_S} 10u {on:.6g} 0)"]
        alters = []
        state = "IBIAS absent"
    else:
        # An open gate has no DC level of its own; mid-supply is the worst one for its switch.
        level = vdd * ((code >> 4) & 1)
        sources = [f"VPIN4 pin4 0 dc {vdd / 2} pwl(0 {vdd / 2} {FAULT_S} {vdd / 2} {on:.6g} {level})",
                   "RPIN4 pin4 code4 1k"]
        alters = ["alter rcode4 = 1e15"]
        state = "CODE4 open at mid-supply"
    echoes = []
    for index, node in enumerate(SIGNAL_NODES):
        vector = "v(iout)" if node == "iout" else f"v({node})"
        echoes += [f"let node{index} = {vector}[0]", f'echo "node_{index}_v = $&node{index}"']
    body = channel.fixture(run, code, "IMIX vrefs iin dc 0", MIXER, *sources) + [
        ".control",
        *alters,
        f"tran 20n {stop:.6g} 0 20n",
        "let idd0_ua = -i(vdd)[0]*1e6",
        "let iout0_ua = i(vload)[0]*1e6",
        f"let iin0_ua = (v(vrefs)[0] - v(iin)[0])/{MIXER_OHM:g}*1e6",
        'echo "idd0_ua = $&idd0_ua"',
        'echo "iout0_ua = $&iout0_ua"',
        'echo "iin0_ua = $&iin0_ua"',
        *echoes,
        f"wrdata {fault}_wave i(vload)",
        ".endc",
    ]
    log = sim.run_deck(run.folder, fault, f"bbf {state}, then restored", body)
    figures = figures_of(log, ["idd0_ua", "iout0_ua", "iin0_ua"] + [f"node_{index}_v" for index in range(len(SIGNAL_NODES))])
    voltages = {node: figures[f"node_{index}_v"] for index, node in enumerate(SIGNAL_NODES)}
    at_rail = nodes_at_rail(voltages, vdd)
    for node, volts in voltages.items():
        print(f"{figure_name(case, crossing.label, fault, node, 'v')} = {volts:.4f}")

    table = measure.read_table(run.folder / f"{fault}_wave", 2)
    time, iout = table[:, 0], table[:, 1]
    final = float(np.mean(iout[time >= stop - FINAL_S]))
    settle = settling_time(time, iout, FAULT_S, final, RECOVERY_BAND_A, hold=FINAL_S)
    tag = f"{crossing.label}, code {code}, {state}"
    key = figure_name(case, crossing.label, fault)
    rail_text = ", ".join(at_rail) if at_rail else "none"
    return [
        Row(case, f"{key}_idd_ua", f"{tag}: supply current", figures["idd0_ua"], "uA", 1),
        Row(case, f"{key}_iout_ua", f"{tag}: output current", figures["iout0_ua"], "uA", 2),
        Row(case, f"{key}_iin_ua", f"{tag}: DC current drawn from the mixer", figures["iin0_ua"], "uA", 1),
        Row(case, f"{key}_rail_nodes", f"{tag}: signal nodes at a rail ({rail_text})", len(at_rail), "", 0,
            aim(high=0, source="defined state")),
        Row(case, f"{key}_settle_us", f"{tag}: settling after it is restored, to within 1 uA",
            settle * 1e6, "us", 2, row_limit("powerup")),
        Row(case, f"{key}_final_ua", f"{tag}: output after restoring against idle",
            (final * 1e6 - idle["iout_ua"]), "uA", 3, aim(-RECOVERY_BAND_A * 1e6, RECOVERY_BAND_A * 1e6)),
    ]


# -----------------------------------------------------------------------------
# running and the table
# -----------------------------------------------------------------------------
BUILDERS = {"headroom": headroom, "fast_hot": fast_hot, "passives": passives, "mixer_cap": mixer_cap,
            "iout_window": iout_window, "tones": tones, "overload": overload, "bias_loss": bias_loss}
ABOUT = {
    "headroom":    ("Vds - Vdsat of every saturated MOS device at the operating point, code 31", "slow, cold"),
    "fast_hot":    ("ff MOS and best-case passives at 85 C and 3.0 V", "fast_hot"),
    "passives":    ("passive corners against the transistor corner, code chosen again", "ss_bcs, ff_wcs"),
    "mixer_cap":   ("mixer capacitance 2 pF and 20 pF in place of 5 pF", "tt, fast"),
    "iout_window": ("load return of IOUT moved to VREF +-0.25 V", "tt, slow"),
    "tones":       ("20 uA peak at 8 and 16 MHz from the mixer source", "tt, slow, fast"),
    "overload":    ("40 uA peak at 200 kHz for six periods, then removed", "tt, slow, fast"),
    "bias_loss":   ("IBIAS absent, or CODE4 open, then restored", "tt, cold"),
}


# crossings whose chosen code a case needs
TRIMMED = {"fast_hot": ["fast_hot"], "passives": ["ss_bcs", "ff_wcs"], "mixer_cap": ["fast"],
           "iout_window": ["slow"], "tones": ["slow", "fast"], "overload": ["slow", "fast"], "bias_loss": ["cold"]}


def run_cases(runs, cases, jobs):
    work = [(case, job) for case in cases for job in BUILDERS[case](runs)]
    rows = {case: [] for case in cases}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # Code searches go first, so that no worker sits waiting for another's search. A failed
        # search is reported by every case that needs it.
        labels = sorted({label for case in cases for label in TRIMMED.get(case, [])}, key=list(CROSSINGS).index)
        for label in labels:
            pool.submit(runs.trim, CROSSINGS[label])
        futures = {pool.submit(job): (index, case, job) for index, (case, job) in enumerate(work)}
        for future in concurrent.futures.as_completed(futures):
            index, case, job = futures[future]
            try:
                rows[case] += [(index, row) for row in future.result()]
            except (sim.SimulationError, measure.MeasureError, ValueError) as error:
                name = figure_name(case, *[getattr(arg, "label", arg) for arg in job.args[1:]], job.func.__name__)
                rows[case].append((index, Row(case, name, f"{job.func.__name__} "
                                              f"{' '.join(str(getattr(arg, 'label', arg)) for arg in job.args[1:])}",
                                              math.nan, "", failure=str(error).replace("|", "/"))))
            print(f"crossings: {case} {job.func.__name__} done", file=sys.stderr, flush=True)
    return {case: [row for _, row in sorted(rows[case], key=lambda pair: pair[0])] for case in cases}


def cell_digest(folder):
    digest = hashlib.sha256()
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def table(rows, digest):
    lines = [
        "# bbf crossing runs",
        "",
        "Generated by `python3 tools/crossings.py all` from the transistor schematics in `cells/` "
        f"(cell files sha256 {digest}), with estimated wire loads and no extracted layout. Do not edit.",
        "",
        "## 1. Crossings",
        "",
        "Each case runs the whole channel in the shared bench fixture, at the corners and crossings below.",
        f"At typical the default code {DEFAULT_CODE} is used, and elsewhere the code whose f-3dB lies nearest",
        "2 MHz, found by the trim search of the sign-off benches.",
        "",
        "| Label | Kit corner | Process, passives, supply, temperature |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {label} | {crossing.corner} | {crossing.about()} |" for label, crossing in CROSSINGS.items()]
    lines += [
        "",
        "## 2. Cases",
        "",
        "The cases below are run, each by its own command.",
        "",
        "| Case | Condition | Run at | Command |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {case} | {ABOUT[case][0]} | {ABOUT[case][1]} | `python3 tools/crossings.py {case}` |"
              for case in rows]
    lines += [
        "",
        "## 3. Results",
        "",
        "Each figure is held to a row of the specification, a project row or an aim of the plan. A figure",
        "with no limit is printed only.",
        "",
        "| Case | Figure | Result | Limit or aim | Met |",
        "| --- | --- | --- | --- | --- |",
    ]
    misses = []
    for case, case_rows in rows.items():
        for row in case_rows:
            limit = row.limit.text(row.unit) if row.limit else "none"
            lines.append(f"| {case} | {row.figure} | {row.result()} | {limit} | {row.met()} |")
            if row.met() == "no":
                misses.append(row)
    lines += ["", "## 4. Misses", ""]
    if misses:
        lines += ["The rows below miss their limit or aim, or did not run.", ""]
        lines += [f"- {row.case}: {row.figure}, {row.result()}" for row in misses]
    else:
        lines.append("Every row meets its limit or aim.")
    lines += [
        "",
        "## 5. Method",
        "",
        "The headroom case reads Vds and Vdsat (the PSP quantity vdss) of every MOS device of the channel at",
        f"its operating point. Devices below {OFF_A * 1e9:g} nA are off (the unused ZC branches, whose pin is at",
        "VDD), and the triode devices of the OTA pair and the DAC switches are left out. The mixer capacitance",
        "case runs case a of the loop bench alone with CMIXA changed, and the loop bench keeps its own code.",
        f"The tone case averages the output over {TONE_WINDOW_S * 1e6:g} us of whole periods after "
        f"{TONE_SETTLE_S * 1e6:g} us and",
        "compares it with an idle transient of the same code. The open code pin is held at mid-supply through",
        "1 kohm, because a floating gate has no DC level in the simulator, and is then driven back to its",
        f"level. IBIAS is restored, and the pin driven back, with a {EDGE_S * 1e9:g} ns edge. Settling is read to "
        "within",
        f"1 uA of the output's final value (mean of the last {FINAL_S * 1e6:g} us).",
        "",
    ]
    return "\n".join(lines)


def prepare(out, cells):
    if out.exists():
        if any(out.iterdir()) and not (out / MARKER).is_file():
            raise sim.SimulationError(f"{out} is not empty and was not made by crossings.py")
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / MARKER).write_text("run folder of tools/crossings.py\n")
    snapshot = out / "cells"
    snapshot.mkdir()
    for relative in sim.LEAVES + sim.UPPER:
        source = sim.require_file(pathlib.Path(cells) / pathlib.Path(relative).name, "cell file")
        shutil.copy(source, snapshot / source.name)
    return snapshot


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cases", nargs="+", choices=CASES + ["all"])
    parser.add_argument("--cells", default=str(sim.ROOT / "cells"), help="folder of the cell files")
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "crossings"), help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", default=str(DOC), help="table written when every case runs")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cases = CASES if "all" in args.cases else [case for case in CASES if case in args.cases]
    out = pathlib.Path(args.out).resolve()
    snapshot = prepare(out, args.cells)
    rows = run_cases(Runs(out, snapshot), cases, args.jobs)

    for case in cases:
        for row in rows[case]:
            if row.failure:
                print(f"{row.key}: run failed: {row.failure}")
            else:
                print(f"{row.key} = {row.text()}")
    if cases == CASES:
        pathlib.Path(args.table).write_text(table(rows, cell_digest(snapshot)))
        print(f"table written to {args.table}", file=sys.stderr)
    failed = [row for case in cases for row in rows[case] if row.failure]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"crossings: {error}")
