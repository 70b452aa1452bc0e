# =============================================================================
# channel.py : decks around one bbf channel for the command benches
# =============================================================================
import numpy as np

from bbf import measure, sim

CODES = range(32)
DEFAULT_CODE = 12
TARGET_HZ = 2e6
SWEEP = "ac dec 50 10k 100meg"

# tail current 0.816 uA x (27 + code), and f-3dB near its 0.75 power over the codes
DAC_OFFSET = 27
F3DB_EXPONENT = 0.75


def check_code(code):
    if not isinstance(code, int) or code not in CODES:
        raise ValueError(f"code {code!r} is outside 0 to 31")
    return code


def fixture(run, code, *sources):
    return run.includes() + [
        f".param code = {check_code(code)}",
        "VDD vdd 0 {vdd}",
        *sources,
        f".include {sim.ROOT / sim.FIXTURE}",
    ]


def code_drive(code):
    """Control lines that set the code drive sources to code without a reset.

    A reset parses the whole deck again, and each analysis finds its operating point
    from the start in either case, so only the parse is saved.
    """
    code = check_code(code)
    return [f"alter @ecode{bit}[gain] = {(code >> bit) & 1}" for bit in range(5)]


def responses(run, codes, name="ac"):
    """|Iout/Iin| in dB over the sweep, one table per code, from one ngspice run."""
    codes = [check_code(code) for code in codes]
    control = [".control"]
    for index, code in enumerate(codes):
        if index:
            control += code_drive(code)
        control += [
            SWEEP,
            "let mag = db(i(vload))",
            "let hr = real(i(vload))",
            "let hi = imag(i(vload))",
            f"wrdata {name}_code{code} mag hr hi",
        ]
    control.append(".endc")
    body = fixture(run, codes[0], "IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k") + control
    sim.run_deck(run.folder, name, f"bbf {name} response", body)
    result = {}
    for code in codes:
        table = measure.read_table(run.folder / f"{name}_code{code}", 6)
        result[code] = measure.response_figures(table[:, 0], table[:, 1])
        result[code]["freq"] = table[:, 0]
        result[code]["response"] = table[:, 3] + 1j * table[:, 5]
    return result


def nearest_code(f3db_of_code, target, start=DEFAULT_CODE):
    """The code whose f-3dB lies nearest the target, read first at start and at a guess.

    The guess follows the DAC (tail current in proportion to DAC_OFFSET + code) and
    F3DB_EXPONENT. From the guess the search walks one code at a time until two
    neighbours bracket the target, so a poor guess costs runs but never the answer.
    For a rising f-3dB the answer is that of measure.trim_search, ties included.
    Returns (code, f3db, every reading).
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = f3db_of_code(check_code(code))
        return readings[code]

    first = read(check_code(start))
    if first <= 0:
        raise measure.MeasureError(f"f-3dB at code {start} is {first}, not positive")
    scale = (target / first) ** (1 / F3DB_EXPONENT)
    guess = min(max(round((DAC_OFFSET + start) * scale - DAC_OFFSET), CODES[0]), CODES[-1])

    code = guess
    step = 1 if read(code) < target else -1
    while CODES[0] <= code + step <= CODES[-1]:
        code += step
        if (read(code) < target) != (step > 0):
            break
    best = min(readings, key=lambda code: (abs(readings[code] - target), code))
    return best, readings[best], readings


def trimmed(run):
    """The code whose f-3dB lies nearest 2 MHz, with its response figures."""
    figures = {}

    def f3db(code):
        figures[code] = responses(run, [code], name=f"trim{code}")[code]
        return figures[code]["f3db_hz"]

    code, _, _ = nearest_code(f3db, TARGET_HZ)
    return code, figures[code]


def tone_samples(run, code, peak, tone_hz, name="thd", settle_periods=2, periods=4, points=256, rmix="5k"):
    """Output current over whole periods of a mixer tone, uniform samples (time, current)."""
    period = 1 / tone_hz
    step = period / points
    start = settle_periods * period
    stop = start + periods * period
    body = fixture(run, code, f"IMIX vrefs iin dc 0 sin(0 {peak} {tone_hz})", f".param rmix = {rmix}") + [
        ".control",
        f"tran {step:.6g} {stop:.6g} {start:.6g} {step / 4:.6g}",
        "linearize i(vload)",
        f"wrdata {name}_wave i(vload)",
        ".endc",
    ]
    sim.run_deck(run.folder, name, f"bbf {name} tone at {tone_hz:g} Hz", body)
    samples = measure.read_table(run.folder / f"{name}_wave", 2)[: periods * points]
    if samples.shape[0] < periods * points or not np.allclose(np.diff(samples[:, 0]), step, rtol=1e-3):
        raise measure.MeasureError("transient samples are not the expected uniform grid")
    return samples


def idle(run, code, name="idle", rmix="5k"):
    """Output offset (uA) and supply current (mA) at zero input, from a transient as in the idle deck."""
    body = fixture(run, code, "IMIX vrefs iin dc 0", f".param rmix = {rmix}") + [
        ".control",
        "tran 10n 4u",
        "meas tran iout avg i(vload) from=2u to=4u",
        "meas tran idd avg i(vdd) from=2u to=4u",
        "let iout_ua = iout*1e6",
        "let idd_ma = -idd*1e3",
        'echo "iout_ua = $&iout_ua"',
        'echo "idd_ma = $&idd_ma"',
        ".endc",
    ]
    log = sim.run_deck(run.folder, name, "bbf idle output current", body)
    figures = measure.parse_figures(log)
    missing = [key for key in ("iout_ua", "idd_ma") if key not in figures]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in {run.folder / (name + '.log')}")
    return {key: figures[key] for key in ("iout_ua", "idd_ma")}
