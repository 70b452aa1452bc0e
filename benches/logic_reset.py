#!/usr/bin/env python3
# =============================================================================
# logic_reset.py : unknown outputs of tune_sar after reset
# =============================================================================
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic import FINISH, ROOT, RTL, LogicError, run_folder, simulate  # noqa: E402

BENCH = ROOT / "tests" / "logic" / "tb_tune_sar_reset.sv"


def parse_reset(text):
    """Unknown count and the named unknown outputs; anything else unread is an error."""
    counts, lines = {}, []
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if line.startswith("UNKNOWN "):
            lines.append(line)
            continue
        match = re.fullmatch(r"(unknowns|samples) = (\d+)", line)
        if not match or match[1] in counts:
            raise LogicError(f"reset test output not read: {line!r}")
        counts[match[1]] = int(match[2])
    if "unknowns" not in counts or counts.get("samples", 0) < 1:
        raise LogicError("reset test printed no unknown count or took no sample")
    if counts["unknowns"] != len(lines):
        raise LogicError(f"reset test counted {counts['unknowns']} unknowns but named {len(lines)}")
    return counts["unknowns"], lines


def main():
    output = simulate([RTL, BENCH], "tb_tune_sar_reset", run_folder())
    unknowns, lines = parse_reset(output)
    for line in lines:
        print(line)
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic_reset: {error}")
