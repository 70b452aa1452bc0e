#!/usr/bin/env python3
# =============================================================================
# logic.py : tune_sar against its channel model in Icarus
# =============================================================================
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tune_sar.sv"
BENCH = ROOT / "tests" / "logic" / "tb_tune_sar.sv"
TABLES = ROOT / "tests" / "cases"
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


def run_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not found on PATH")
    return path


def require_file(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError(f"missing file: {path}")
    return path


# -----------------------------------------------------------------------------
# Readings tables
# -----------------------------------------------------------------------------
def read_table(path):
    """Readings of codes 0..31 from `code reading` lines; # starts a comment line."""
    path = require_file(path)
    readings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            code, reading = int(fields[0]), float(fields[1])
        except ValueError:
            raise LogicError(f"{path.name} line {number} not read: {line!r}") from None
        if not 0 <= code <= 31 or code in readings:
            raise LogicError(f"{path.name} line {number}: code {code} outside 0..31 or repeated")
        readings[code] = reading
    missing = sorted(set(range(32)) - set(readings))
    if missing:
        raise LogicError(f"{path.name}: no reading for codes {missing}")
    return [readings[code] for code in range(32)]


def tables():
    found = sorted(TABLES.glob("readings_*.txt"))
    if not found:
        raise LogicError(f"no readings table in {TABLES}")
    for path in found:
        read_table(path)
    return found


# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------
def simulate(sources, name, folder, plusargs=()):
    """Compile sources with iverilog into folder/name and return the output of vvp."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    for source in sources:
        require_file(source)
    image = folder / name
    image.unlink(missing_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        first = (compiled.stderr or compiled.stdout).strip().splitlines()[:1]
        raise LogicError(f"iverilog failed on {name}: {first[0] if first else 'no message'}")
    try:
        result = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True,
                                cwd=ROOT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp {name} timed out after {TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp {name} exit code {result.returncode} (log {folder / (name + '.log')})")
    return result.stdout


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_bench(text):
    """Failure count and failure lines of the bench's output; anything else unread is an error."""
    failures, lines, counts = [], [], {}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if line.startswith("FAIL "):
            lines.append(line)
            continue
        match = re.fullmatch(r"(failures|tables|runs) = (\d+)", line)
        if not match:
            raise LogicError(f"bench output not read: {line!r}")
        if match[1] in counts:
            raise LogicError(f"bench printed {match[1]} twice")
        counts[match[1]] = int(match[2])
        failures.append(line)
    if "failures" not in counts:
        raise LogicError("bench printed no failure count")
    if counts["failures"] != len(lines):
        raise LogicError(f"bench counted {counts['failures']} failures but printed {len(lines)}")
    if counts["failures"] == 0 and (counts.get("tables", 0) < 1 or counts.get("runs", 0) < 1):
        raise LogicError("bench checked no run")
    return counts, lines


def main():
    folder = run_folder()
    found = tables()
    listing = folder / "tables.txt"
    listing.write_text("".join(f"{path.relative_to(ROOT)}\n" for path in found))
    output = simulate([RTL, BENCH], "tb_tune_sar", folder, [f"+tables={listing}"])
    counts, lines = parse_bench(output)
    for line in lines:
        print(line)
    print(f"tables checked: {counts.get('tables', 0)} of {len(found)}, runs checked: {counts.get('runs', 0)}")
    print(f"failures = {counts['failures']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic: {error}")
