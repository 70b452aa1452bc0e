# =============================================================================
# sim.py : ngspice runs for the command benches
# =============================================================================
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

LIMITS = ROOT / "signoff" / "bbf.limits.toml"
LEAVES = ["cells/cf.spice", "cells/bota.spice", "cells/bias_dac.spice"]

# levels above the leaf cells, in the order they are defined
UPPER = ["cells/zc_cfta.spice", "cells/biquad_lq.spice", "cells/biquad_hq.spice", "cells/bbf.spice"]
FIXTURE = "benches/fixture.inc"


class SimulationError(RuntimeError):
    pass


def require_file(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{what} missing: {path}")
    return path


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    require_file(models / "models" / "cornerMOShv.lib", "kit model library")
    return models


def standard_cells():
    """The kit's 1.2 V standard-cell netlist, on the LV models of the corner header."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f".include {require_file(path, 'standard-cell netlist')}"


def spiceinit(folder):
    models = kit_models()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / 'osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def defined_subcircuits(path):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", pathlib.Path(path).read_text(), re.I | re.M)
    return {name.lower() for name in names}


class Signoff:
    """The corner, header and leaf netlist that sign-off hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by sign-off: {', '.join(missing)} unset")
        self.header = require_file(environ["SIGNOFF_HEADER"], "sign-off header")
        self.netlist = require_file(environ["SIGNOFF_NETLIST"], "sign-off netlist")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.corner = environ.get("SIGNOFF_CORNER", "unnamed")
        if not self.folder.is_dir():
            raise SimulationError(f"sign-off run folder missing: {self.folder}")

    def includes(self):
        """Leaf cells from sign-off, then every level above that it did not hand over."""
        leaves = defined_subcircuits(self.netlist)
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for relative in UPPER:
            path = require_file(ROOT / relative, "cell file")
            if not defined_subcircuits(path) <= leaves:
                lines.append(f".include {path}")
        return lines


CROSSING_VALUES = {"process": {"tt", "ss", "ff", "sf", "fs"}, "res": {"typ", "wcs", "bcs"},
                   "cap": {"typ", "wcs", "bcs"}}
CROSSING_KEYS = {"vdd", "temp", *CROSSING_VALUES}


def corner_params(name):
    """The .params of a corner of the locked limits (the logic supply vddd)."""
    require_file(LIMITS, "limits file")
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}")
    return dict(corners[name].get("params", {}))


def corner_header(name, mismatch=False, seed=1, at=None):
    """Kit libraries, temperature and supply of a corner of the locked limits.

    at moves single keys of the corner (process, vdd, temp, res, cap) for a crossing run.
    """
    require_file(LIMITS, "limits file")
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}")
    corner = corners[name]
    if at:
        unknown = sorted(set(at) - CROSSING_KEYS)
        if unknown:
            raise SimulationError(f"crossing of corner {name!r} names unknown keys: {', '.join(unknown)}")
        for key, allowed in CROSSING_VALUES.items():
            if key in at and at[key] not in allowed:
                raise SimulationError(f"crossing of corner {name!r}: {key} = {at[key]!r} is none of "
                                      f"{', '.join(sorted(allowed))}")
        corner = {**corner, **at}
        name = name + " at " + ", ".join(f"{key}={value}" for key, value in sorted(at.items()))
    suffix = "_mismatch" if mismatch else ""
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    lib = kit_models() / "models"
    return [
        f"* corner {name}",
        f".lib {lib}/cornerMOShv.lib mos_{corner['process']}{suffix}",
        f".lib {lib}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {lib}/cornerRES.lib {res}{suffix}",
        f".lib {lib}/cornerCAP.lib {cap}{suffix}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *(f".param {key}={value}" for key, value in corner.get("params", {}).items()),
    ]


class Local:
    """The same view of a corner for design runs outside sign-off."""

    def __init__(self, corner, folder, mismatch=False, seed=1, cells=None, at=None):
        self.cells = pathlib.Path(cells) if cells else ROOT / "cells"
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = corner_header(corner, mismatch, seed, at)

    def includes(self):
        files = [require_file(self.cells / pathlib.Path(relative).name, "cell file") for relative in LEAVES + UPPER]
        return self.header + [f".include {path}" for path in files]


def run_deck(folder, name, title, body):
    """Write NAME.sp in folder, run ngspice on it and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(title + "\n" + "\n".join(body) + "\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=5400)
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} timed out") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck.name} failed: {first} (log {folder / (name + '.log')})")
    return log
