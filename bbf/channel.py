# =============================================================================
# channel.py : decks around one bbf channel for the command benches
# =============================================================================
from bbf import measure, sim

CODES = range(32)
TARGET_HZ = 2e6
SWEEP = "ac dec 50 10k 100meg"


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


def responses(run, codes, name="ac"):
    """|Iout/Iin| in dB over the sweep, one table per code, from one ngspice run."""
    codes = [check_code(code) for code in codes]
    control = [".control"]
    for code in codes:
        control += [
            f"alterparam code = {code}",
            "reset",
            SWEEP,
            "let mag = db(i(vload))",
            f"wrdata {name}_code{code} mag",
        ]
    control.append(".endc")
    body = fixture(run, codes[0], "IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k") + control
    sim.run_deck(run.folder, name, f"bbf {name} response", body)
    result = {}
    for code in codes:
        table = measure.read_table(run.folder / f"{name}_code{code}", 2)
        result[code] = measure.response_figures(table[:, 0], table[:, 1])
    return result


def trimmed(run):
    """The code whose f-3dB lies nearest 2 MHz, with its response figures."""
    figures = {}

    def f3db(code):
        figures[code] = responses(run, [code], name=f"trim{code}")[code]
        return figures[code]["f3db_hz"]

    code, _, _ = measure.trim_search(f3db, TARGET_HZ)
    return code, figures[code]
