# =============================================================================
# model.py : small-signal, offset and noise model of one bbf channel
# =============================================================================
"""Nodal model of the channel built from the blocks' own equations.

Each section follows the ZC-CFTA biquad of the datasheet,

    s C1 V1 = Iin - gm1 V1 - gm2 V2,   s C2 V2 = gm1 V1,   Iout = gm2 V2,

with each ideal term replaced by what the transistors add: the follower's
current gain a(s) = -alpha exp(-s tau) (1 + s / wz) / (1 + s / wp), its input impedance
Zin(s) = r / (1 + A(s)) with the error amplifier's gain A(s) = A0 / ((1 + s / wa)
(1 + s / wb)) and its output admittance at Z, and for the
OTA a signed transconductance per output g(s) = g0 exp(-s tau) (1 + s / wz) / (1 + s / wp),
its input capacitance and the admittance of each output. gm follows the tail
current as I^a. The capacitors carry their extracted wiring.
"""
import dataclasses
import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
PLACES = ("lq1", "lq2", "hq1", "hq2")
BAND_HZ = (1e5, 1e7)
REFERENCE_HZ = 100e3


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# blocks
# -----------------------------------------------------------------------------
def lead(s, zero_hz):
    """1 + s / wz, or 1 where the block has no zero."""
    return 1 + s / (2 * math.pi * zero_hz) if math.isfinite(zero_hz) else np.ones_like(s)


@dataclasses.dataclass(frozen=True)
class Follower:
    alpha: float
    delay: float
    pole_hz: float
    r_cg: float
    loop_gain: float
    amp_pole_hz: float
    amp_second_hz: float
    gz: float
    cz: float
    zero_hz: float = math.inf

    def gain(self, s):
        return -self.alpha * np.exp(-s * self.delay) * lead(s, self.zero_hz) / (1 + s / (2 * math.pi * self.pole_hz))

    def zin(self, s):
        """1/gm of the common-gate device, divided by one plus the error amplifier's gain."""
        amplifier = (1 + s / (2 * math.pi * self.amp_pole_hz)) * (1 + s / (2 * math.pi * self.amp_second_hz))
        return self.r_cg * amplifier / (amplifier + self.loop_gain)

    def yz(self, s):
        return self.gz + s * self.cz


@dataclasses.dataclass(frozen=True)
class Ota:
    gp: float
    gn: float
    delay_p: float
    delay_n: float
    pole_p_hz: float
    pole_n_hz: float
    cin: float
    gop: float
    cop: float
    gon: float
    con: float
    bias: float
    exponent: float
    zero_p_hz: float = math.inf
    zero_n_hz: float = math.inf

    def gain_p(self, s):
        return self.gp * np.exp(-s * self.delay_p) * lead(s, self.zero_p_hz) / (1 + s / (2 * math.pi * self.pole_p_hz))

    def gain_n(self, s):
        return self.gn * np.exp(-s * self.delay_n) * lead(s, self.zero_n_hz) / (1 + s / (2 * math.pi * self.pole_n_hz))

    def at_bias(self, bias):
        """The same OTA at another tail current, gm scaled by the current exponent."""
        if bias <= 0:
            raise ModelError(f"OTA tail current {bias!r} is not positive")
        factor = (bias / self.bias) ** self.exponent
        return dataclasses.replace(self, gp=self.gp * factor, gn=self.gn * factor, bias=bias)


@dataclasses.dataclass(frozen=True)
class Section:
    c1: float
    c2: float
    c_in: float
    c_f2: float
    first: Follower
    second: Follower
    ota1: Ota
    ota2: Ota
    couplings: tuple = ()


@dataclasses.dataclass(frozen=True)
class Channel:
    lq: Section
    hq: Section
    r_mix: float = 5e3
    c_mix: float = 5e-12
    r_load: float = 200.0
    c_load: float = 1e-12
    c_iin: float = 0.0
    c_mid: float = 0.0
    c_iout: float = 0.0

    def at_biases(self, biases):
        """The channel with the four OTA tail currents of one code (lq1, lq2, hq1, hq2)."""
        lq = dataclasses.replace(self.lq, ota1=self.lq.ota1.at_bias(biases[0]), ota2=self.lq.ota2.at_bias(biases[1]))
        hq = dataclasses.replace(self.hq, ota1=self.hq.ota1.at_bias(biases[2]), ota2=self.hq.ota2.at_bias(biases[3]))
        return dataclasses.replace(self, lq=lq, hq=hq)


# -----------------------------------------------------------------------------
# nodal equations
# -----------------------------------------------------------------------------
# nodes of the channel, VREF the AC reference
IIN, LQ_Z1, LQ_F2, LQ_Z2, MID, HQ_Z1, HQ_F2, HQ_Z2, IOUT = range(9)
NODES = 9

# where each block sits: (F, Z) of a follower, (IN, XP, XN) of an OTA
FOLLOWER_NODES = {"lq1": (IIN, LQ_Z1), "lq2": (LQ_F2, LQ_Z2), "hq1": (MID, HQ_Z1), "hq2": (HQ_F2, HQ_Z2)}
OTA_NODES = {"lq1": (LQ_Z1, IIN, LQ_F2), "lq2": (LQ_Z2, IIN, MID), "hq1": (HQ_Z1, MID, HQ_F2), "hq2": (HQ_Z2, MID, IOUT)}


# section nets on the channel's nodes
SECTION_NODES = {"lq": {"IN": IIN, "Z1": LQ_Z1, "F2": LQ_F2, "Z2": LQ_Z2, "OUT": MID},
                 "hq": {"IN": MID, "Z1": HQ_Z1, "F2": HQ_F2, "Z2": HQ_Z2, "OUT": IOUT}}


def blocks(channel):
    return {"lq1": (channel.lq.first, channel.lq.ota1), "lq2": (channel.lq.second, channel.lq.ota2),
            "hq1": (channel.hq.first, channel.hq.ota1), "hq2": (channel.hq.second, channel.hq.ota2)}


def admittance(channel, s):
    """Nodal admittance matrix at complex frequency s; every block output a controlled source."""
    y = np.zeros((NODES, NODES), dtype=complex)
    for place, (follower, ota) in blocks(channel).items():
        f, z = FOLLOWER_NODES[place]
        pin = 1 / follower.zin(s)
        y[f, f] += pin
        y[z, f] -= follower.gain(s) * pin
        y[z, z] += follower.yz(s)

        node_in, xp, xn = OTA_NODES[place]
        y[node_in, node_in] += s * ota.cin
        y[xp, node_in] -= ota.gain_p(s)
        y[xn, node_in] -= ota.gain_n(s)
        y[xp, xp] += ota.gop + s * ota.cop
        y[xn, xn] += ota.gon + s * ota.con

    # capacitors and wiring
    for section, nodes in ((channel.lq, SECTION_NODES["lq"]), (channel.hq, SECTION_NODES["hq"])):
        y[nodes["Z1"], nodes["Z1"]] += s * section.c1
        y[nodes["Z2"], nodes["Z2"]] += s * section.c2
        y[nodes["IN"], nodes["IN"]] += s * section.c_in
        y[nodes["F2"], nodes["F2"]] += s * section.c_f2
        for first, second, capacitance in section.couplings:
            a, b = nodes[first], nodes[second]
            y[a, a] += s * capacitance
            y[b, b] += s * capacitance
            y[a, b] -= s * capacitance
            y[b, a] -= s * capacitance
    y[IIN, IIN] += 1 / channel.r_mix + s * (channel.c_mix + channel.c_iin)
    y[MID, MID] += s * channel.c_mid
    y[IOUT, IOUT] += 1 / channel.r_load + s * (channel.c_load + channel.c_iout)
    return y


def sensitivities(channel, s):
    """Iout per unit current injected into each node, at complex frequency s."""
    pick = np.zeros(NODES, dtype=complex)
    pick[IOUT] = 1 / channel.r_load
    return np.linalg.solve(admittance(channel, s).T, pick)


def response(channel, freqs):
    """Complex Iout / Iin of the Norton mixer current at each frequency."""
    return np.array([sensitivities(channel, 2j * math.pi * f)[IIN] for f in np.atleast_1d(freqs)])


def gain_db(channel, freq=REFERENCE_HZ):
    return 20 * math.log10(abs(response(channel, [freq])[0]))


def f3db(channel, low=2e5, high=2e7):
    """Frequency at which the response falls 3 dB below its 100 kHz value."""
    reference = gain_db(channel)

    def excess(log_f):
        return 20 * math.log10(abs(response(channel, [10 ** log_f])[0])) - reference + 3

    grid = np.linspace(math.log10(low), math.log10(high), 60)
    values = [excess(x) for x in grid]
    for left, right, v_left, v_right in zip(grid, grid[1:], values, values[1:]):
        if v_left > 0 >= v_right:
            return 10 ** optimize.brentq(excess, left, right, xtol=1e-9)
    raise ModelError(f"the model's response never falls 3 dB between {low:g} and {high:g} Hz")


def butterworth_db(freqs, corner_hz, order=4):
    return -10 * np.log10(1 + (np.asarray(freqs) / corner_hz) ** (2 * order))


# -----------------------------------------------------------------------------
# offset
# -----------------------------------------------------------------------------
def offset(channel, errors):
    """Output offset from the block errors: mean of the nominal devices and 3 sigma of mismatch.

    errors[place] holds "z" (follower I_Z at zero F current, A), "f" (follower F offset, V) and
    "ota" (XP plus XN sum, A), each a dict with "nominal" and "samples". At DC each error enters
    the node where the block delivers it; the F offset is a source in series with Zin, so it
    drives its own node and, through the follower's gain, the Z node.
    """
    h = sensitivities(channel, 0.0).real
    mean = 0.0
    variance = 0.0
    for place, (follower, _) in blocks(channel).items():
        if place not in errors:
            raise ModelError(f"no block errors for place {place}")
        f, z = FOLLOWER_NODES[place]
        _, xp, _ = OTA_NODES[place]
        pin = 1 / follower.zin(0.0).real
        a = follower.gain(0.0).real
        record = errors[place]

        def contribution(kind):
            return h[z] * record["z"][kind] + (h[f] - a * h[z]) * pin * record["f"][kind]

        mean += contribution("nominal") + h[xp] * record["ota"]["nominal"]
        follower_samples = np.asarray(contribution("samples"), dtype=float)
        ota_samples = h[xp] * np.asarray(record["ota"]["samples"], dtype=float)
        if follower_samples.size < 2 or ota_samples.size < 2:
            raise ModelError(f"place {place} has fewer than two mismatch samples")
        variance += np.var(follower_samples, ddof=1) + np.var(ota_samples, ddof=1)
    return mean, 3 * math.sqrt(variance)


# -----------------------------------------------------------------------------
# noise
# -----------------------------------------------------------------------------
def reference_transfer(channel, follower_places, h, s):
    """Iout per volt on one section's filtered reference, from the sensitivities h at s.

    Each follower regulates F to the reference, so the voltage drives its F node through Zin
    and its Z node through the follower's gain. Each OTA takes the reference as its second
    input, so the voltage enters both outputs with the opposite sign of its transconductance.
    """
    total = 0j
    for place in follower_places:
        follower, ota = blocks(channel)[place]
        f, z = FOLLOWER_NODES[place]
        _, xp, xn = OTA_NODES[place]
        total += (h[f] - follower.gain(s) * h[z]) / follower.zin(s)
        total -= ota.gain_p(s) * h[xp] + ota.gain_n(s) * h[xn]
    return total


SECTION_PLACES = {"lq": ("lq1", "lq2"), "hq": ("hq1", "hq2")}


def output_noise(channel, freqs, spectra, source_psd=None, reference_psd=None):
    """Output current noise density (A^2/Hz) of each block, shaped by its transfer to IOUT.

    spectra[place] holds "z" (follower noise at Z), "p", "n" (OTA noise at XP and XN) and
    "pn" (their real cross spectrum) on freqs. source_psd is the mixer's own current noise and
    reference_psd the voltage noise of each section's filtered reference, on freqs. Returns a
    dict of contributions by name.
    """
    freqs = np.asarray(freqs, dtype=float)
    parts = {}
    for place in PLACES:
        if place not in spectra:
            raise ModelError(f"no noise spectra for place {place}")
        parts[f"follower_{place}"] = np.zeros(freqs.size)
        parts[f"ota_{place}"] = np.zeros(freqs.size)
    if source_psd is not None:
        parts["mixer_source"] = np.zeros(freqs.size)
    if reference_psd is not None:
        reference_psd = np.asarray(reference_psd, dtype=float)
        if reference_psd.shape != freqs.shape:
            raise ModelError("reference noise does not match the frequency grid")
        for section in SECTION_PLACES:
            parts[f"reference_{section}"] = np.zeros(freqs.size)

    for index, freq in enumerate(freqs):
        s = 2j * math.pi * freq
        h = sensitivities(channel, s)
        if reference_psd is not None:
            for section, places in SECTION_PLACES.items():
                parts[f"reference_{section}"][index] = (abs(reference_transfer(channel, places, h, s)) ** 2
                                                        * reference_psd[index])
        for place in PLACES:
            record = spectra[place]
            _, z = FOLLOWER_NODES[place]
            _, xp, xn = OTA_NODES[place]
            parts[f"follower_{place}"][index] = abs(h[z]) ** 2 * record["z"][index]
            parts[f"ota_{place}"][index] = (abs(h[xp]) ** 2 * record["p"][index] + abs(h[xn]) ** 2 * record["n"][index]
                                            + 2 * (h[xp] * np.conj(h[xn])).real * record["pn"][index])
        if source_psd is not None:
            parts["mixer_source"][index] = abs(h[IIN]) ** 2 * source_psd
    return parts


def integrated_rms(freqs, psd, low=1e4, high=2e6):
    """rms of a density over low..high, trapezoids on log-interpolated points."""
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9):
        raise ModelError(f"noise band {low:g} to {high:g} Hz lies outside the spectrum")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("noise density is negative or not finite")
    grid = np.geomspace(low, high, 2001)
    dense = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(psd, 1e-60))))
    return math.sqrt(np.trapezoid(dense, grid))


def dynamic_range_db(peak, noise_rms):
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


def thermal_psd(resistance, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance


# -----------------------------------------------------------------------------
# parameters from block runs
# -----------------------------------------------------------------------------
def _band(freqs):
    freqs = np.asarray(freqs, dtype=float)
    return (freqs >= BAND_HZ[0]) & (freqs <= BAND_HZ[1])


def _check_table(freqs, values, what):
    values = np.asarray(values)
    if values.shape != np.shape(freqs) or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: table does not match the frequency grid or holds no number")
    return values


def fit_delay_pole(freqs, values, what):
    """Delay and pole of values / values(lowest f) as exp(-s tau) / (1 + s / wp), over the band."""
    freqs = np.asarray(freqs, dtype=float)
    values = _check_table(freqs, values, what)
    band = _band(freqs)
    ratio = values[band] / values[0].real
    s = 2j * math.pi * freqs[band]

    def residual(x):
        delay_ns, log_pole = x
        shape = np.exp(-s * delay_ns * 1e-9) / (1 + s / (2 * math.pi * 10 ** log_pole))
        error = shape / ratio - 1
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, [2.0, 8.0], bounds=([-50.0, 6.0], [50.0, 10.0]), xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ModelError(f"{what}: delay and pole fit did not converge")
    return fit.x[0] * 1e-9, 10 ** fit.x[1]


def fit_delay_pole_zero(freqs, values, what):
    """Delay, pole and zero of values / values(lowest f) as exp(-s tau) (1 + s / wz) / (1 + s / wp).

    A lead that cancels a mirror pole leaves a gain that rises a little before it falls,
    which a delay and a pole alone cannot follow. The zero is dropped (returned as
    infinity) where no start converges or it does not lower the residual by a third.
    """
    freqs = np.asarray(freqs, dtype=float)
    values = _check_table(freqs, values, what)
    band = _band(freqs)
    ratio = values[band] / values[0].real
    s = 2j * math.pi * freqs[band]

    def residual(x):
        delay_ns, log_pole, log_zero = x
        shape = (np.exp(-s * delay_ns * 1e-9) * (1 + s / (2 * math.pi * 10 ** log_zero))
                 / (1 + s / (2 * math.pi * 10 ** log_pole)))
        error = shape / ratio - 1
        return np.concatenate([error.real, error.imag])

    delay, pole = fit_delay_pole(freqs, values, what)
    plain = residual([delay * 1e9, math.log10(pole), 12.0])
    best = None
    for log_zero in (6.5, 7.0, 7.5, 8.0):
        fit = optimize.least_squares(residual, [delay * 1e9, min(math.log10(pole), 9.5), log_zero],
                                     bounds=([-50.0, 6.0, 6.0], [50.0, 10.0, 10.0]), xtol=1e-12, ftol=1e-12,
                                     max_nfev=400)
        if fit.success and (best is None or fit.cost < best.cost):
            best = fit
    if best is None or best.cost > 0.64 * 0.5 * float(np.sum(plain ** 2)):
        return delay, pole, math.inf
    return best.x[0] * 1e-9, 10 ** best.x[1], 10 ** best.x[2]


def fit_zin(freqs, zin, what="follower Zin"):
    """1/gm, loop gain A0 and the two amplifier poles of Zin = r (1 + A(s))^-1 over the band."""
    freqs = np.asarray(freqs, dtype=float)
    zin = _check_table(freqs, zin, what)
    band = freqs <= BAND_HZ[1] * 2
    s = 2j * math.pi * freqs[band]

    def shape(x):
        log_r, log_gain, log_pole, log_second = x
        amplifier = (1 + s / (2 * math.pi * 10 ** log_pole)) * (1 + s / (2 * math.pi * 10 ** log_second))
        return 10 ** log_r * amplifier / (amplifier + 10 ** log_gain)

    def residual(x):
        error = shape(x) / zin[band] - 1
        return np.concatenate([error.real, error.imag])

    r_high = abs(zin[band][-1])
    start = [math.log10(r_high), math.log10(max(r_high / abs(zin[0]), 2.0)), 4.0, 7.5]
    fit = optimize.least_squares(residual, start, bounds=([0, 0, 1, 5], [6, 6, 8, 10]), xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ModelError(f"{what}: fit did not converge")
    return tuple(10 ** value for value in fit.x)


def conductance_capacitance(freqs, y, what):
    """Real part at the lowest frequency and capacitance from the imaginary part at 1 MHz."""
    freqs = np.asarray(freqs, dtype=float)
    y = _check_table(freqs, y, what)
    index = int(np.argmin(abs(np.log(freqs / 1e6))))
    return float(y[0].real), float(y[index].imag / (2 * math.pi * freqs[index]))


def follower_from_run(freqs, record, place):
    what = f"follower {place}"
    a = _check_table(freqs, record["a"], what + " gain")
    alpha = -float(a[0].real)
    if not 0.5 < alpha < 1.5:
        raise ModelError(f"{what}: current gain {a[0]} is not near -1")
    delay, pole, zero = fit_delay_pole_zero(freqs, a, what + " gain")
    r_cg, loop_gain, amp_pole, amp_second = fit_zin(freqs, record["zin"], what + " Zin")
    # the runs give the current out of the pin, the model the admittance into it
    gz, cz = conductance_capacitance(freqs, -np.asarray(record["yz"]), what + " Z admittance")
    return Follower(alpha, delay, pole, r_cg, loop_gain, amp_pole, amp_second, gz, cz, zero)


def ota_from_run(freqs, record, place, exponent):
    what = f"OTA {place}"
    gp = _check_table(freqs, record["gp"], what + " XP")
    gn = _check_table(freqs, record["gn"], what + " XN")
    if not (gp[0].real > 0 > gn[0].real):
        raise ModelError(f"{what}: XP {gp[0]} and XN {gn[0]} do not have opposite signs")
    delay_p, pole_p, zero_p = fit_delay_pole_zero(freqs, gp, what + " XP")
    delay_n, pole_n, zero_n = fit_delay_pole_zero(freqs, gn, what + " XN")
    _, cin = conductance_capacitance(freqs, record["yin"], what + " input")
    gop, cop = conductance_capacitance(freqs, -np.asarray(record["yp"]), what + " XP admittance")
    gon, con = conductance_capacitance(freqs, -np.asarray(record["yn"]), what + " XN admittance")
    return Ota(float(gp[0].real), float(gn[0].real), delay_p, delay_n, pole_p, pole_n, cin, gop, cop, gon, con,
               record["it_ua"] * 1e-6, exponent, zero_p, zero_n)


def gm_exponent(low_record, high_record):
    """Exponent a of gm = k I^a from the XP transconductance at two tail currents."""
    ratio_gm = low_record["gp"][0].real / high_record["gp"][0].real
    ratio_i = low_record["it_ua"] / high_record["it_ua"]
    if ratio_gm <= 0 or ratio_i <= 0 or abs(math.log(ratio_i)) < 1e-3:
        raise ModelError("the two OTA runs do not span distinct positive tail currents")
    return math.log(ratio_gm) / math.log(ratio_i)


# -----------------------------------------------------------------------------
# capacitors from the netlists
# -----------------------------------------------------------------------------
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    text = text.strip().lower()
    for suffix, scale in SPICE_SCALE.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    return float(text)


def subcircuit_lines(netlist_text, name):
    """Joined element lines of one .subckt of a netlist."""
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ModelError(f"no subcircuit {name} in the netlist")


def net_capacitances(netlist_text, name, nets, mim_capacitance):
    """Capacitance of each named net of a subcircuit to AC ground, and between named nets.

    MIM units, wire estimates and extracted capacitors are summed; mim_capacitance(side_um)
    gives one square MIM unit at the corner. A capacitor between two named nets is kept as a
    coupling, keyed by the pair in the order of nets; every other node is taken as AC ground.
    Returns (grounded, couplings).
    """
    order = {net.lower(): index for index, net in enumerate(nets)}
    grounded = {net: 0.0 for net in nets}
    couplings = {}
    for line in subcircuit_lines(netlist_text, name):
        words = line.split()
        keys = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        plain = [word for word in words if "=" not in word]
        if plain[0][0] in "cC" and len(plain) >= 4:
            value = spice_number(plain[3])
        elif plain[0][0] in "xX" and plain[-1].lower() == "cap_cmim":
            width, length = spice_number(keys["w"]), spice_number(keys["l"])
            if abs(width - length) > 1e-9:
                raise ModelError(f"MIM {plain[0]} is not square ({keys['w']} x {keys['l']})")
            value = mim_capacitance(round(width * 1e6, 4))
        elif plain[0][0] in "xX" and plain[-1].lower() == "cparasitic":
            value = spice_number(keys["c"])
        else:
            continue
        named = [order[net.lower()] for net in plain[1:3] if net.lower() in order]
        if len(named) == 2 and named[0] != named[1]:
            pair = tuple(nets[index] for index in sorted(named))
            couplings[pair] = couplings.get(pair, 0.0) + value
        else:
            for index in named:
                grounded[nets[index]] += value
    return grounded, couplings


def top_contributors(parts, freqs, count=3, low=1e4, high=2e6):
    """The largest noise contributions over the band, as (name, rms) from the largest down."""
    ranked = sorted(((name, integrated_rms(freqs, psd, low, high)) for name, psd in parts.items()),
                    key=lambda item: item[1], reverse=True)
    return ranked[:count]
