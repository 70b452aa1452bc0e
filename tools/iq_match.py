#!/usr/bin/env python3
# =============================================================================
# iq_match.py : gain and phase match of two channels
# =============================================================================
"""Gain and phase spread of the channel over mismatch samples at tt, the spread
of the difference between two channels, and the image rejection it implies.

The Q = 1.31 section runs as its extracted netlist; the other blocks run as
their schematics. Writes doc/iq_match.md.
"""
import argparse
import concurrent.futures
import math
import pathlib
import re
import shlex
import shutil
import sys
import textwrap

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402

CORNER = "tt"
CODE = channel.DEFAULT_CODE
SEEDS = range(1, 41)
SWEEP = "ac lin 37 100k 1.9meg"
TABLE_HZ = [0.1e6, 0.5e6, 1.0e6, 1.5e6, 1.9e6]
MOST_JOBS = 2
DOC = sim.ROOT / "doc" / "iq_match.md"


# -----------------------------------------------------------------------------
# shared with curves.py
# -----------------------------------------------------------------------------
def jobs_option(text):
    jobs = int(text)
    if not 1 <= jobs <= MOST_JOBS:
        raise argparse.ArgumentTypeError(f"--jobs must be 1 to {MOST_JOBS}, got {jobs}")
    return jobs


def section_cells(netlist, folder):
    """The cell files, with the extracted biquad_hq netlist in place of its schematic."""
    netlist = sim.require_file(netlist, "extracted biquad_hq netlist")
    if "biquad_hq" not in sim.defined_subcircuits(netlist):
        raise sim.SimulationError(f"extracted biquad_hq netlist {netlist} defines no subcircuit biquad_hq")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (sim.ROOT / "cells").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    shutil.copy(netlist, folder / "biquad_hq.spice")
    return folder


def run_parallel(function, items, jobs):
    """function(item) for every item, at most jobs at a time, results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, item) for item in items]
        return [future.result() for future in futures]


def command_line():
    return "python3 " + shlex.join(["tools/" + pathlib.Path(sys.argv[0]).name] + sys.argv[1:])


# -----------------------------------------------------------------------------
# match figures
# -----------------------------------------------------------------------------
def spread(responses):
    """Sigma of gain (dB) and phase (deg) over samples (rows), about the sample mean."""
    responses = np.asarray(responses, complex)
    if responses.ndim != 2 or responses.shape[0] < 2:
        raise measure.MeasureError("need at least two samples of the response")
    gain = 20 * np.log10(np.abs(responses))
    phase = np.degrees(np.angle(responses / responses.mean(axis=0)))
    return gain.std(axis=0, ddof=1), phase.std(axis=0, ddof=1)


def difference_sigma(sigma):
    """Sigma of the difference of two independent draws of the same spread."""
    return math.sqrt(2) * np.asarray(sigma, float)


def image_rejection_db(gain_ratio, phase_deg):
    """Image rejection of a quadrature pair with amplitude ratio g and phase error phi."""
    cosine = math.cos(math.radians(phase_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def image_rejection_of_pair(gain_db, phase_deg):
    return image_rejection_db(10 ** (gain_db / 20), phase_deg)


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def complex_response(run, name):
    body = channel.fixture(run, CODE, "IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k") + [
        ".control",
        SWEEP,
        "let re = real(i(vload))",
        "let im = imag(i(vload))",
        f"wrdata {name} re im",
        ".endc",
    ]
    sim.run_deck(run.folder, name, f"bbf {name} complex response", body)
    table = measure.read_table(run.folder / name, 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def sample(cells, out, seed):
    run = sim.Local(CORNER, out / f"seed{seed}", mismatch=True, seed=seed, cells=cells)
    return complex_response(run, "iq")


# -----------------------------------------------------------------------------
# record
# -----------------------------------------------------------------------------
def paragraph(text, width=96):
    """Wrapped lines of text, keeping each number beside its unit."""
    text = re.sub(r"(\d) (MHz|kHz|dB|deg|kohm|ohm|pF|V|C)\b", "\\1\x00\\2", " ".join(text.split()))
    return [line.replace("\x00", " ") for line in textwrap.wrap(text, width)] + [""]


def write_doc(path, command, freq, gain_sigma, phase_sigma, pairs):
    gain_difference = difference_sigma(gain_sigma)
    phase_difference = difference_sigma(phase_sigma)
    worst_gain = int(np.argmax(gain_difference))
    worst_phase = int(np.argmax(phase_difference))
    lines = [f"Generated by `{command}`. Do not edit.", "", "# bbf I/Q match", "", "## 1. Run", ""]
    lines += paragraph(f"""
        The I and Q channels are two instances of the same channel, driven by one code, and differ
        by device mismatch alone. The complex response Iout/Iin of one channel was run at corner tt
        (3.3 V, 27 C) at the default code {CODE}, with mismatch drawn at seeds 1 to {len(SEEDS)}. The
        Q = 1.31 section is its extracted layout (capacitance only), and every other block is its
        transistor schematic. The channel sits in the sign-off bench fixture (mixer Norton source
        with 5 kohm and 5 pF, load 200 ohm and 1 pF).""")
    lines += ["## 2. Gain and phase match", ""]
    lines += paragraph(f"""
        Gain (dB) and phase (deg) were taken for each of the {len(SEEDS)} samples, and their sigma
        about the sample mean at each frequency. Two independent channels differ by sqrt(2) times
        the sigma of one, which is the difference sigma of the table below.""")
    lines += [
        "| Frequency | Gain sigma | Gain difference sigma | Phase sigma | Phase difference sigma |",
        "| --- | --- | --- | --- | --- |",
    ]
    for at in TABLE_HZ:
        k = int(np.argmin(np.abs(freq - at)))
        lines.append(f"| {freq[k] / 1e6:.1f} MHz | {gain_sigma[k]:.4f} dB | {gain_difference[k]:.4f} dB "
                     f"| {phase_sigma[k]:.3f} deg | {phase_difference[k]:.3f} deg |")
    lines.append("")
    lines += paragraph(f"""
        Over the passband of 0.1 to 1.9 MHz ({freq.size} points), the gain difference sigma is
        largest at {freq[worst_gain] / 1e6:.2f} MHz with {gain_difference[worst_gain]:.4f} dB, and
        the phase difference sigma at {freq[worst_phase] / 1e6:.2f} MHz with
        {phase_difference[worst_phase]:.3f} deg. Both grow towards the band edge, where the
        response is steepest against a spread of f0.""")
    lines += ["## 3. Image rejection", ""]
    lines += paragraph("A quadrature pair with amplitude ratio g and phase error phi rejects the image by")
    lines += ["    IRR = 10 log10((1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2))", ""]
    lines += paragraph("""
        The table below gives the pairs that are 1 and 3 difference sigma apart in gain and in
        phase at once, at the frequency where they give the lowest rejection.""")
    lines += ["| Pair | Frequency | Gain difference | Phase difference | IRR |", "| --- | --- | --- | --- | --- |"]
    for name, (at, gain_db, phase_deg, irr) in pairs.items():
        lines.append(f"| {name} | {at / 1e6:.2f} MHz | {gain_db:.4f} dB | {phase_deg:.3f} deg | {irr:.1f} dB |")
    lines.append("")
    lines += paragraph("""
        Only the filter is counted here. The mixers, the LO paths and the stages after the filter
        add their own mismatch.""")
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--section-netlist", required=True,
                        help="extracted biquad_hq netlist (signoff extract signoff/biquad_hq.toml)")
    parser.add_argument("--jobs", "-j", type=jobs_option, default=MOST_JOBS, help="ngspice runs at a time")
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "iq_match"), help="run folder")
    parser.add_argument("--doc", default=str(DOC), help="record to write")
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    cells = section_cells(args.section_netlist, out / "cells")
    results = run_parallel(lambda seed: sample(cells, out, seed), SEEDS, args.jobs)
    freq = results[0][0]
    for seed, (seed_freq, _) in zip(SEEDS, results):
        if seed_freq.shape != freq.shape or not np.allclose(seed_freq, freq):
            raise measure.MeasureError(f"seed {seed}: sweep differs from seed {SEEDS[0]}")
    gain_sigma, phase_sigma = spread([response for _, response in results])

    # worst pair over the band
    gain_difference = difference_sigma(gain_sigma)
    phase_difference = difference_sigma(phase_sigma)
    pairs = {}
    for name, scale in (("1 sigma", 1), ("3 sigma", 3)):
        irr = [image_rejection_of_pair(scale * g, scale * p) for g, p in zip(gain_difference, phase_difference)]
        k = int(np.argmin(irr))
        pairs[name] = (freq[k], scale * gain_difference[k], scale * phase_difference[k], irr[k])

    print(f"corner = {CORNER}")
    print(f"code = {CODE}")
    print(f"seeds = {len(SEEDS)}")
    for at in TABLE_HZ:
        k = int(np.argmin(np.abs(freq - at)))
        print(f"f = {freq[k] / 1e6:.2f} MHz  gain_diff_sigma_db = {gain_difference[k]:.4f}  "
              f"phase_diff_sigma_deg = {phase_difference[k]:.3f}")
    print(f"gain_diff_sigma_max_db = {gain_difference.max():.4f}  (at {freq[np.argmax(gain_difference)] / 1e6:.2f} MHz)")
    print(f"phase_diff_sigma_max_deg = {phase_difference.max():.3f}  "
          f"(at {freq[np.argmax(phase_difference)] / 1e6:.2f} MHz)")
    for name, (at, gain_db, phase_deg, irr) in pairs.items():
        print(f"irr_{name.replace(' ', '')}_db = {irr:.2f}  (at {at / 1e6:.2f} MHz, {gain_db:.4f} dB, {phase_deg:.3f} deg)")
    write_doc(pathlib.Path(args.doc), command_line(), freq, gain_sigma, phase_sigma, pairs)
    print(f"record written to {args.doc}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"iq_match: {error}")
