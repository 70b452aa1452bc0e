#!/usr/bin/env python3
# =============================================================================
# model_report.py : channel model at the four corners, noise plot
# =============================================================================
"""Run the channel model and its transistor check at each corner, outside sign-off.

The blocks run as schematics and the Q = 1.31 section as its extracted netlist,
as in sign-off. Writes doc/model.md and doc/noise_tt.png.
"""
import argparse
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bbf import blocks, measure, model, modelrun, sim  # noqa: E402
from iq_match import command_line, jobs_option, run_parallel, section_cells  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
DOC = sim.ROOT / "doc" / "model.md"
PLOT = sim.ROOT / "doc" / "noise_tt.png"


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def channel_noise(run, code):
    """Output current noise of the transistor channel from .noise, in A^2/Hz on the model's grid.

    The bench fixture is used less KLU, which breaks .noise, and with its own resistors
    noiseless, so the figure holds the channel's devices alone.
    """
    fixture = sim.require_file(sim.ROOT / sim.FIXTURE, "bench fixture").read_text()
    fixture = fixture.replace(".options klu", "")
    fixture, count = re.subn(r"^(R\w+\s+\S+\s+\S+\s+\S+)\s*$", r"\1 noisy=0", fixture, flags=re.M)
    if count == 0:
        raise sim.SimulationError("no bench resistor found in the fixture to make noiseless")
    folder = pathlib.Path(run.folder) / "channel_noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fixture.inc").write_text(fixture)
    table = folder / "spectrum"
    table.unlink(missing_ok=True)
    body = run.includes() + [
        f".param code = {code}", ".param rmix = 5k", "VDD vdd 0 {vdd}", "IMIX vrefs iin dc 0 ac 1",
        f".include {folder / 'fixture.inc'}", "HOUT hout 0 VLOAD 1",
        ".control", "noise v(hout) IMIX dec 40 10k 100meg", "setplot noise1", f"wrdata {table.name} onoise_spectrum",
        ".endc",
    ]
    sim.run_deck(folder, "noise", "bbf channel output noise", body)
    spectrum = measure.read_table(table, 2)
    if spectrum.shape[0] != blocks.FREQS.size or not np.allclose(spectrum[:, 0], blocks.FREQS, rtol=1e-6):
        raise measure.MeasureError(f"{table}: not the model's frequency grid")
    return spectrum[:, 1] ** 2


def corner_run(cells, out, corner):
    run = sim.Local(corner, pathlib.Path(out) / corner, cells=cells)
    result = modelrun.evaluate(run)
    result["transistor_noise_a"] = model.integrated_rms(blocks.FREQS, channel_noise(run, result["code"]))
    return result


def grouped_noise(parts):
    groups = {"followers": 0, "OTAs": 0, "section references": 0, "mixer 5 kohm": 0}
    for name, psd in parts.items():
        if name.startswith("follower"):
            groups["followers"] = groups["followers"] + psd
        elif name.startswith("ota"):
            groups["OTAs"] = groups["OTAs"] + psd
        elif name.startswith("reference"):
            groups["section references"] = groups["section references"] + psd
        else:
            groups["mixer 5 kohm"] = groups["mixer 5 kohm"] + psd
    return groups


# -----------------------------------------------------------------------------
# outputs
# -----------------------------------------------------------------------------
def plot_noise(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    freqs = blocks.FREQS
    parts = result["noise_parts"]
    own = sum(psd for name, psd in parts.items() if name != "mixer_source")
    axis.loglog(freqs, np.sqrt(own) * 1e12, color="black", lw=1.4, label="channel, own noise")
    for name, psd in grouped_noise(parts).items():
        axis.loglog(freqs, np.sqrt(psd) * 1e12, lw=0.9, label=name)
    axis.axvspan(1e4, 2e6, color="0.92", zorder=0)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(1e-2, 1e2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output current noise (pA/sqrt(Hz))")
    axis.set_title(f"bbf model, tt, code {result['code']}: {result['noise_a'] * 1e9:.1f} nA rms, "
                   f"10 kHz to 2 MHz")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def block_rows(result):
    rows = []
    for place, (follower, ota) in result["blocks"].items():
        s = 2j * math.pi * 2e6
        rows.append(f"| {place} | {follower.alpha:.5f} | {follower.delay * 1e9:+.2f} | {follower.pole_hz / 1e6:.1f} | "
                    f"{abs(follower.zin(s)):.0f} | {ota.gp * 1e6:.1f} | {-ota.gn / ota.gp:.5f} | "
                    f"{ota.delay_p * 1e9:.2f} | {ota.pole_p_hz / 1e6:.1f} | {ota.exponent:.3f} |")
    return rows


def write_doc(path, command, results):
    lines = [
        f"Generated by `{command}`. Do not edit.",
        "",
        "# bbf channel model",
        "",
        "## 1. Runs",
        "",
        "Each corner ran the block decks of the model (bias DAC, MIM units, follower and OTA AC at the",
        "four places, 40 mismatch copies of each block, block noise and the section reference noise)",
        "and the transistor channel at the default code. The blocks are schematics and the Q = 1.31",
        "section is its extracted netlist (capacitance only), whose capacitors and couplings on the",
        "section's nets the model reads.",
        "",
        "## 2. Model against transistors",
        "",
        "The table below gives the model's figures beside those of the transistor channel at the same",
        "corner and code.",
        "",
        "| Corner | f-3dB model (MHz) | f-3dB transistors (MHz) | Error (%) | Gain model (dB) | "
        "Gain transistors (dB) | f-3dB code 0 / 31, model (MHz) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, result in results.items():
        transistors = result["transistors"]
        edges = result["edges_hz"]
        lines.append(f"| {corner} | {result['f3db_model_hz'] / 1e6:.4f} | {transistors['f3db_hz'] / 1e6:.4f} | "
                     f"{result['f3db_err_pct']:+.2f} | {result['gain_db']:.4f} | {transistors['gain_db']:.4f} | "
                     f"{edges[0] / 1e6:.3f} / {edges[31] / 1e6:.3f} |")
    lines += [
        "",
        "## 3. Offset and noise",
        "",
        "The offset combines the block errors of 40 mismatch copies in the DC relation of the sections.",
        "The noise is the blocks' own, integrated from 10 kHz to 2 MHz at the output, and the dynamic",
        "range is 20 uA peak (its rms) over it. The mixer's 5 kohm is listed apart. The transistor",
        "column is a .noise run of the whole channel in the bench fixture, without KLU and with the",
        "fixture's resistors noiseless.",
        "",
        "| Corner | Offset mean (uA) | Offset 3 sigma (uA) | Noise (nA rms) | Transistor .noise (nA rms) | "
        "Dynamic range (dB) | With the mixer's 5 kohm (dB) | Largest three contributors (nA rms) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, result in results.items():
        own = {name: psd for name, psd in result["noise_parts"].items() if name != "mixer_source"}
        top = ", ".join(f"{name} {rms * 1e9:.1f}" for name, rms in model.top_contributors(own, blocks.FREQS))
        lines.append(f"| {corner} | {result['offset_a'] * 1e6:+.3f} | {result['offset_3sigma_a'] * 1e6:.3f} | "
                     f"{result['noise_a'] * 1e9:.2f} | {result['transistor_noise_a'] * 1e9:.2f} | "
                     f"{result['dr_db']:.2f} | {result['dr_with_mixer_db']:.2f} | "
                     f"{top} |")
    lines += [
        "",
        "## 4. Block parameters",
        "",
        "The parameters below were fitted on the block runs at each corner. The follower's gain is",
        "-alpha exp(-s tau) / (1 + s / wp), Zin is given at 2 MHz, and the OTA's XP transconductance is",
        "gm exp(-s tau) / (1 + s / wp), with gm following the tail current by the exponent.",
        "",
    ]
    for corner, result in results.items():
        lines += [
            f"Corner {corner}:",
            "",
            "| Place | alpha | tau (ns) | wp (MHz) | Zin at 2 MHz (ohm) | gm (uS) | XN/XP | OTA tau (ns) | "
            "OTA wp (MHz) | Exponent |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
            *block_rows(result),
            "",
        ]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--section-netlist", required=True, help="extracted biquad_hq netlist")
    parser.add_argument("--jobs", type=jobs_option, default=1)
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "model_report"))
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    cells = section_cells(args.section_netlist, out / "cells")
    results = dict(zip(CORNERS, run_parallel(lambda corner: corner_run(cells, out, corner), CORNERS, args.jobs)))
    write_doc(DOC, command_line(), results)
    plot_noise(results["tt"], PLOT)
    for corner, result in results.items():
        print(f"{corner}: f3db model {result['f3db_model_hz'] / 1e6:.4f} MHz, transistors "
              f"{result['transistors']['f3db_hz'] / 1e6:.4f} MHz ({result['f3db_err_pct']:+.2f} %), "
              f"noise model {result['noise_a'] * 1e9:.2f} nA, transistors {result['transistor_noise_a'] * 1e9:.2f} nA, "
              f"dr {result['dr_db']:.2f} dB")
    print(f"written {DOC} and {PLOT}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        sys.exit(f"model_report: {error}")
