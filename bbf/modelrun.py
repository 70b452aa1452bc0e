# =============================================================================
# modelrun.py : channel model built from block runs at one corner
# =============================================================================
import numpy as np

from bbf import blocks, channel, model, noise, sim

DEFAULT_CODE = channel.DEFAULT_CODE
EDGE_CODES = (0, 31)
SAMPLES = 40
PEAK_A = 20e-6
SECTION_NETS = ["Z1", "Z2", "IN", "F2", "OUT"]
CHANNEL_NETS = ["IIN", "MID", "IOUT"]
FOLLOWER_GROUP = {"lq1": "follower_45", "lq2": "follower_45", "hq1": "follower_30", "hq2": "follower_30"}


# -----------------------------------------------------------------------------
# netlists of the run
# -----------------------------------------------------------------------------
def included_text(run):
    """Every cell file that the run includes, kit libraries left out."""
    texts = []
    for line in run.includes():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            path = sim.require_file(words[1].strip(), "included cell file")
            texts.append(path.read_text())
    return "\n".join(texts)


def capacitances(run):
    text = included_text(run)
    units = {}

    def mim(side_um):
        if side_um not in units:
            units[side_um] = blocks.mim_capacitance(run, side_um)
        return units[side_um]

    lq = model.net_capacitances(text, "biquad_lq", SECTION_NETS, mim)
    hq = model.net_capacitances(text, "biquad_hq", SECTION_NETS, mim)
    top, top_couplings = model.net_capacitances(text, "bbf", CHANNEL_NETS, mim)
    if top_couplings:
        raise model.ModelError(f"capacitors between the channel's own nets: {sorted(top_couplings)}")
    return lq, hq, top, units


# -----------------------------------------------------------------------------
# model of the run's corner
# -----------------------------------------------------------------------------
def build_channel(run, code):
    freqs = blocks.FREQS
    followers = blocks.follower_ac(run, code)
    otas = blocks.ota_ac(run, code)
    low, high = (blocks.ota_ac(run, edge) for edge in EDGE_CODES)

    made = {}
    for place in model.PLACES:
        exponent = model.gm_exponent(low[place], high[place])
        made[place] = (model.follower_from_run(freqs, followers[place], place),
                       model.ota_from_run(freqs, otas[place], place, exponent))

    lq, hq, top, units = capacitances(run)

    def section(nets, first, second):
        caps, couplings = nets
        return model.Section(c1=caps["Z1"], c2=caps["Z2"], c_in=caps["IN"], c_f2=caps["F2"],
                             first=made[first][0], second=made[second][0], ota1=made[first][1], ota2=made[second][1],
                             couplings=tuple((a, b, value) for (a, b), value in sorted(couplings.items())))

    built = model.Channel(lq=section(lq, "lq1", "lq2"), hq=section(hq, "hq1", "hq2"),
                          c_iin=top["IIN"], c_mid=top["MID"] + lq[0]["OUT"], c_iout=top["IOUT"] + hq[0]["OUT"])
    return built, made, (lq, hq, top, units)


def block_errors(run, code):
    measured = blocks.block_errors(run, code, SAMPLES)
    errors = {}
    for place in model.PLACES:
        follower = measured[FOLLOWER_GROUP[place]]
        ota = measured["ota"]
        errors[place] = {
            "z": {"nominal": follower["nominal"] * 1e-6, "samples": np.asarray(follower["samples"]) * 1e-6},
            "f": {"nominal": follower["f_mv"]["nominal"] * 1e-3,
                  "samples": np.asarray(follower["f_mv"]["samples"]) * 1e-3},
            "ota": {"nominal": ota["nominal"] * 1e-6, "samples": np.asarray(ota["samples"]) * 1e-6},
        }
    return errors


def evaluate(run, code=DEFAULT_CODE):
    """Every model figure at the run's corner, with the transistor channel at the same code."""
    built, made, (lq, hq, top, units) = build_channel(run, code)
    dac = blocks.dac_currents(run, [code, *EDGE_CODES])

    # response
    model_f3db = model.f3db(built)
    transistors = channel.responses(run, [code], name="model_channel")[code]

    # offset
    mean, three_sigma = model.offset(built, block_errors(run, code))

    # noise
    spectra = noise.block_noise(run, code)
    source = noise.thermal_current_psd(built.r_mix, noise.corner_temperature(run))
    parts = model.output_noise(built, blocks.FREQS, spectra, source_psd=source, reference_psd=noise.vref_noise(run))
    own = {name: psd for name, psd in parts.items() if name != "mixer_source"}
    own_rms = model.integrated_rms(blocks.FREQS, sum(own.values()))
    all_rms = model.integrated_rms(blocks.FREQS, sum(parts.values()))

    edges = {}
    for edge in EDGE_CODES:
        biases = [current * 1e-6 for current in dac[edge]["it_ua"]]
        edges[edge] = model.f3db(built.at_biases(biases))

    return {
        "code": code,
        "channel": built,
        "blocks": made,
        "sections": {"lq": lq, "hq": hq},
        "f3db_model_hz": model_f3db,
        "transistors": transistors,
        "f3db_err_pct": 100 * (model_f3db - transistors["f3db_hz"]) / transistors["f3db_hz"],
        "gain_db": model.gain_db(built),
        "edges_hz": edges,
        "offset_a": mean,
        "offset_3sigma_a": three_sigma,
        "noise_parts": parts,
        "noise_a": own_rms,
        "dr_db": model.dynamic_range_db(PEAK_A, own_rms),
        "dr_with_mixer_db": model.dynamic_range_db(PEAK_A, all_rms),
        "rppd_noise_ratio": noise.resistor_noise_ratio(run),
    }
