# =============================================================================
# model.py  Charge-equation model of one biquad section
# =============================================================================
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# cap_cmim of the kit: 1.5 fF/um2 at the typical corner, 40 aF/um of edge,
# and a unit-area mismatch of 1% over the square root of the area in um2
CMIM_AREA_F_UM2   = 1.5e-15
CMIM_EDGE_F_UM    = 40e-18
CMIM_MISMATCH_PCT = 1.0

# Rated output, A1 at vcm +- 0.5 V
RATED_PEAK_V = 0.5

# Clocks of the two ranges
FM_CLOCK = 42.8e6
AM_CLOCK = 1.82e6

# The integrating window is the half period less the non-overlap gap, the
# early phase's lead and the bottom-plate edge, about 1 ns together as the
# clock_phases bench reads them.
PHASE_LOSS = 1.0e-9

# The range pin cuts op-amp current by eight
AM_CURRENT_RATIO = 8

# The benches feed vcm through 100 ohm
VCM_SOURCE_OHM = 100

ARRAY_NAMES = ("c1", "cq", "cf", "c2", "cb", "cin")


class ModelError(ValueError):
    """A netlist or block result the model cannot use."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Capacitors:
    """The six arrays and the strays on the four summing nodes, in farads.

    g1 and g2 stay on the virtual grounds in both phases. x1 and x2 are the
    shared top plates, which join the virtual ground while their integrator
    integrates and sit at vcm otherwise.
    """
    c1:  float
    cq:  float
    cf:  float
    c2:  float
    cb:  float
    cin: float
    g1:  float = 0.0
    x1:  float = 0.0
    g2:  float = 0.0
    x2:  float = 0.0

    @property
    def k1(self):
        return self.cf / self.c1

    @property
    def k2(self):
        return self.cb / self.c2

    @property
    def kd(self):
        return self.cq / self.c1

    @property
    def kin(self):
        return self.cin / self.c1

    @property
    def total1(self):
        return self.c1 + self.cq + self.cin + self.cf + self.g1 + self.x1

    @property
    def total2(self):
        return self.c2 + self.cb + self.g2 + self.x2

    @property
    def beta1(self):
        return (self.c1 + self.cq) / self.total1

    @property
    def beta2(self):
        return self.c2 / self.total2


@dataclass(frozen=True)
class OpAmp:
    gain:      float = math.inf  # open-loop DC gain, V/V
    ugf:       float = math.inf  # unity-gain frequency into its load, Hz
    slew:      float = math.inf  # V/s
    noise:     float = 0.0       # input-referred density near f0, V^2/Hz
    supply:    float = 0.0       # vdd ripple referred to the op-amp input at f0, V/V


@dataclass(frozen=True)
class Timing:
    fs:     float  # clock, Hz
    settle: float  # integrating window of each phase, s


@dataclass(frozen=True)
class Vcm:
    """The vcm pin's source resistance and on-chip decoupling."""
    resistance:  float  # ohm
    capacitance: float  # F


@dataclass(frozen=True)
class Section:
    caps:   Capacitors
    opamp:  OpAmp
    timing: Timing
    tails:  tuple = (0.0, 0.0)  # settling residue beyond the single pole, A1 and A2
    temp_c: float = 27.0
    vcm:    Vcm = None


def kick(section, charge):
    """vcm's error at the end of a phase after the switches drew charge from it."""
    if section.vcm is None:
        return 0.0
    tau = section.vcm.resistance * section.vcm.capacitance
    return charge / section.vcm.capacitance * math.exp(-section.timing.settle / tau)


# -----------------------------------------------------------------------------
# Settling of one integrating phase
# -----------------------------------------------------------------------------
def rate(section, beta):
    """Closing rate of a single-pole op-amp at feedback factor beta, 1/s."""
    opamp = section.opamp
    if math.isinf(opamp.ugf):
        return math.inf
    return 2 * math.pi * opamp.ugf * (beta + 1 / opamp.gain)


def residue(section, beta, tail):
    """Share of the step still missing at the end of the window (linear)."""
    closing = rate(section, beta)
    if math.isinf(closing):
        return tail
    return math.exp(-closing * section.timing.settle) + tail


def settle(section, beta, tail, start, target):
    """Output at the end of the window, slewing first where the step asks for it."""
    closing = rate(section, beta)
    linear = residue(section, beta, tail)
    step = target - start
    slew = section.opamp.slew
    if math.isinf(slew) or math.isinf(closing) or abs(step) * closing <= slew:
        return target - step * linear

    # Slew until the exponential's own rate falls to the slew rate
    knee = slew / closing
    slewing = (abs(step) - knee) / slew
    window = section.timing.settle
    if slewing >= window:
        return start + math.copysign(slew * window, step)
    scale = linear / math.exp(-closing * window)
    return target - math.copysign(knee * math.exp(-closing * (window - slewing)) * scale, step)


# -----------------------------------------------------------------------------
# One clock period
# -----------------------------------------------------------------------------
def hold(charge, feedback, stray, gain):
    """Settled output of an integrator that holds charge on its virtual ground.

    A holding integrator's feedback factor is near one, so it is taken as
    settled by the end of its hold phase.
    """
    return -charge / (feedback * (1 + 1 / gain) + stray / gain)


def period(section, q1, q2, vin, noise1=0.0, noise2=0.0, linear=True):
    """Advance the charges on vg1 and vg2 by one period; return (q1, q2, v1 held).

    Voltages are deviations from vcm. Phase 1: A2 integrates Cb*v1 while A1
    holds, Cin samples vin and Cf samples v2 at its phase end. Phase 2: A1
    integrates Cin, Cf and the delay-free Cq on v1 while A2 holds.
    """
    caps = section.caps
    gain = section.opamp.gain
    tail1, tail2 = section.tails

    # Phase 1, A2 integrates
    v1 = hold(q1, caps.c1, caps.g1, gain)
    v2_start = hold(q2, caps.c2, caps.g2, gain)
    charge2 = q2 + noise2
    v2_target = -(charge2 + caps.cb * v1) / (caps.c2 + caps.total2 / gain)
    if linear:
        v2 = v2_target + (v2_start - v2_target) * residue(section, caps.beta2, tail2)
    else:
        v2 = settle(section, caps.beta2, tail2, v2_start, v2_target)
    error2 = (charge2 + caps.c2 * v2 + caps.cb * v1) / caps.total2
    q2 = caps.c2 * (error2 - v2) + caps.g2 * error2

    # x1 reset to vcm with Cin on vin and Cf on v2, while Cq's plate brings
    # v1's charge to vcm
    vcm1 = kick(section, caps.cq * v1)
    sampled = -caps.cin * vin - caps.cf * v2 + (caps.cin + caps.cf + caps.x1) * vcm1

    # Phase 2, A1 integrates, with the plates of Cin and Cf returned to vcm
    vcm2 = kick(section, caps.cin * vin + caps.cf * v2)
    feedback1 = caps.c1 + caps.cq
    charge1 = q1 + sampled + noise1 + (caps.cin + caps.cf) * vcm2
    v1_target = -charge1 / (feedback1 + caps.total1 / gain)
    if linear:
        v1_end = v1_target + (v1 - v1_target) * residue(section, caps.beta1, tail1)
    else:
        v1_end = settle(section, caps.beta1, tail1, v1, v1_target)
    error1 = (charge1 + feedback1 * v1_end) / caps.total1
    q1 = caps.c1 * (error1 - v1_end) + caps.g1 * error1
    return q1, q2, v1


# -----------------------------------------------------------------------------
# State space of the linear section
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class StateSpace:
    a:     np.ndarray  # charges (q1, q2) from one period to the next
    b:     np.ndarray  # inputs (vin, then noise charges)
    c:     np.ndarray  # v1 held in phase 1 from the charges
    fs:    float


def state_space(section):
    def advance(state, inputs):
        q1, q2, _ = period(section, state[0], state[1], inputs[0], inputs[1], inputs[2])
        return np.array([q1, q2])

    zero2, zero3 = np.zeros(2), np.zeros(3)
    a = np.column_stack([advance(column, zero3) for column in np.eye(2)])
    b = np.column_stack([advance(zero2, column) for column in np.eye(3)])
    c = np.array([period(section, *column, 0.0)[2] for column in np.eye(2)])
    return StateSpace(a, b, c, section.timing.fs)


def response(space, frequencies, column=0):
    """Complex gain from input column to v1 at each frequency."""
    result = []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * frequency / space.fs)
        identity = np.eye(space.a.shape[0])
        result.append(space.c @ np.linalg.solve(z * identity - space.a, space.b[:, column]))
    return np.array(result)


@dataclass(frozen=True)
class Pole:
    f0:     float
    q:      float
    radius: float
    angle:  float


def pole(space):
    """The section's upper pole, read as the ring fit reads it."""
    roots = np.linalg.eigvals(space.a)
    upper = roots[np.argmax(roots.imag)]
    if upper.imag <= 0:
        raise ModelError("the section has no complex pole pair")
    radius, angle = abs(upper), float(np.angle(upper))
    log_radius = math.log(radius)
    if log_radius >= 0:
        raise ModelError(f"pole at r = {radius:.6g} does not decay")
    f0 = angle * space.fs / (2 * math.pi)
    q = math.hypot(angle, log_radius) / (-2 * log_radius)
    return Pole(f0, q, radius, angle)


def centre_gain_db(space, f0):
    return 20 * math.log10(abs(response(space, f0)[0]))


# -----------------------------------------------------------------------------
# Noise, kT/C and the op-amp's estimate
# -----------------------------------------------------------------------------
def noise_charges(section):
    """Variance of the noise charge into vg1 and vg2 each period, C^2."""
    caps, opamp = section.caps, section.opamp
    kt = BOLTZMANN * (section.temp_c + 273.15)

    # Every switched capacitor is sampled twice a period
    ktc1 = kt * (2 * (caps.cin + caps.cf + caps.cq) + caps.x1)
    ktc2 = kt * (2 * caps.cb + caps.x2)

    # Op-amp noise through the closing rate's noise bandwidth, an estimate:
    # ngspice has no periodic noise analysis.
    def amplifier(beta, total):
        closing = rate(section, beta)
        if math.isinf(closing) or opamp.noise == 0:
            return 0.0
        return opamp.noise * closing / 4 * total ** 2

    return (ktc1 + amplifier(caps.beta1, caps.total1),
            ktc2 + amplifier(caps.beta2, caps.total2))


def noise_rms(space, variances):
    """RMS of the output samples from white charges into the noise columns, V."""
    noise = space.b[:, 1:]
    drive = noise @ np.diag(variances) @ noise.T
    # P = A P A' + drive, solved through the Kronecker form
    size = space.a.shape[0]
    kron = np.eye(size * size) - np.kron(space.a, space.a)
    covariance = np.linalg.solve(kron, drive.reshape(-1)).reshape(size, size)
    return float(math.sqrt(space.c @ covariance @ space.c))


def output_noise_v(section, space=None):
    """RMS of the held v1 samples from every noise charge, V."""
    return noise_rms(space or state_space(section), noise_charges(section))


def dynamic_range_db(section, space=None):
    return 20 * math.log10(RATED_PEAK_V / math.sqrt(2) / output_noise_v(section, space))


# -----------------------------------------------------------------------------
# Supply coupling through the op-amps
# -----------------------------------------------------------------------------
def supply_rejection_db(section, f0, space=None):
    """Signal gain over the gain from a vdd ripple at f0, both op-amps in phase.

    The ripple reaches each op-amp input as opamp.supply per volt of vdd and
    leaves a charge of that error times the summing node's capacitance.
    """
    space = space or state_space(section)
    caps, opamp = section.caps, section.opamp
    if opamp.supply == 0:
        return math.inf
    signal = abs(response(space, f0, 0)[0])
    path1 = abs(response(space, f0, 1)[0]) * caps.total1 * opamp.supply
    path2 = abs(response(space, f0, 2)[0]) * caps.total2 * opamp.supply
    return 20 * math.log10(signal / (path1 + path2))


# -----------------------------------------------------------------------------
# Two-tone intermodulation through the slewing section
# -----------------------------------------------------------------------------
def run(section, vin):
    """Held v1 for each input sample, with slew."""
    q1 = q2 = 0.0
    out = np.empty(len(vin))
    for index, value in enumerate(vin):
        q1, q2, out[index] = period(section, q1, q2, value, linear=False)
    return out


def intermodulation_dbc(section, f0, spacing, output_peak, count=4096, settle_count=1024):
    """Third-order product below either tone, both tones of equal output."""
    fs = section.timing.fs
    space = state_space(section)
    bin_f0 = round(f0 / fs * count)
    step = max(1, round(spacing / fs * count))
    bins = (bin_f0 - step, bin_f0 + step)
    amplitude = [output_peak / 2 / abs(response(space, k * fs / count)[0]) for k in bins]

    index = np.arange(settle_count + count)
    vin = sum(a * np.sin(2 * np.pi * k * index / count) for a, k in zip(amplitude, bins))
    out = run(section, vin)[settle_count:]
    spectrum = np.abs(np.fft.rfft(out)) / count
    tones = max(spectrum[bins[0]], spectrum[bins[1]])
    products = max(spectrum[2 * bins[0] - bins[1]], spectrum[2 * bins[1] - bins[0]])
    floor = 1e-15 * tones
    return 20 * math.log10(max(products, floor) / tones)


# -----------------------------------------------------------------------------
# Capacitors from the netlist
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Array:
    units:    list = field(default_factory=list)  # (w_um, l_um) of each cap_cmim
    top:      float = 0.0                         # top-plate wire load, F
    bottom:   float = 0.0                         # bottom-plate wire load, F


SUBCKT = re.compile(r"^\.subckt\s+purif_(\w+)\s", re.I)
CMIM = re.compile(r"^x\S+\s+top\s+bottom\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.I)
LOAD = re.compile(r"^x\S+\s+(top|bottom)\s+vss\s+cparasitic\s+c=([\d.]+)f\s*$", re.I)
WIRE = re.compile(r"^x\S+\s+(\w+)\s+vss\s+cparasitic\s+c=([\d.]+)f\s*$", re.I)


def read_arrays(text):
    """Unit sizes and wire loads of each purif_<name> capacitor array."""
    arrays, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            arrays[name] = Array()
            continue
        if line.lower().startswith(".ends"):
            name = None
            continue
        if name is None:
            continue
        if match := CMIM.match(line):
            arrays[name].units.append((float(match.group(1)), float(match.group(2))))
        elif match := LOAD.match(line):
            plate = match.group(1).lower()
            arrays[name] = replace(arrays[name], **{plate: float(match.group(2)) * 1e-15})
        else:
            raise ModelError(f"line {number} of the capacitor netlist is not read: {line}")
    missing = [name for name in ARRAY_NAMES if name not in arrays or not arrays[name].units]
    if missing:
        raise ModelError(f"capacitor arrays missing from the netlist: {', '.join(missing)}")
    return arrays


def read_wires(text):
    """Estimated wire loads of the filter netlist, by node."""
    wires = {}
    for line in text.splitlines():
        if match := WIRE.match(line.strip()):
            node = match.group(1).lower()
            wires[node] = wires.get(node, 0.0) + float(match.group(2)) * 1e-15
    return wires


NODE_MIM = re.compile(r"^x\S+\s+(\w+)\s+vss\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.I)


def read_decoupling(text, node, area_scale=1.0):
    """cap_cmim and wire load from a node to vss in the filter netlist, F."""
    total = read_wires(text).get(node, 0.0)
    for line in text.splitlines():
        match = NODE_MIM.match(line.strip())
        if match and match.group(1).lower() == node:
            total += unit_farads(float(match.group(2)), float(match.group(3)), area_scale)
    return total


def unit_farads(w_um, l_um, area_scale=1.0):
    return area_scale * CMIM_AREA_F_UM2 * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)


def unit_sigma(w_um, l_um):
    return CMIM_MISMATCH_PCT / 100 / math.sqrt(w_um * l_um)


def capacitors(arrays, wires, area_scale=1.0, rng=None):
    """Capacitors of the section, each unit drawn from its mismatch when rng is given."""
    def total(name):
        value = 0.0
        for w_um, l_um in arrays[name].units:
            draw = 1.0 if rng is None else 1 + unit_sigma(w_um, l_um) * rng.standard_normal()
            value += unit_farads(w_um, l_um, area_scale) * draw
        return value

    values = {name: total(name) for name in ARRAY_NAMES}
    top = {name: arrays[name].top for name in ARRAY_NAMES}
    return Capacitors(
        **values,
        g1=top["c1"] + wires.get("vg1", 0.0),
        x1=top["cin"] + top["cf"] + top["cq"] + wires.get("x1", 0.0),
        g2=top["c2"] + wires.get("vg2", 0.0),
        x2=top["cb"] + wires.get("x2", 0.0),
    )


def load_capacitors(caps_path, filter_path, area_scale=1.0, rng=None):
    arrays = read_arrays(Path(caps_path).read_text())
    wires = read_wires(Path(filter_path).read_text())
    return capacitors(arrays, wires, area_scale, rng)


def load_vcm(filter_path, area_scale=1.0):
    """The vcm pin's source and its decoupling in the filter netlist."""
    return Vcm(VCM_SOURCE_OHM, read_decoupling(Path(filter_path).read_text(), "vcm", area_scale))


# -----------------------------------------------------------------------------
# Figures of one section
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Figures:
    f0:           float
    q:            float
    gain_db:      float
    noise_v:      float
    dr_db:        float
    psr_db:       float


def figures(section):
    space = state_space(section)
    found = pole(space)
    return Figures(
        f0=found.f0,
        q=found.q,
        gain_db=centre_gain_db(space, found.f0),
        noise_v=output_noise_v(section, space),
        dr_db=dynamic_range_db(section, space),
        psr_db=supply_rejection_db(section, found.f0, space),
    )


# -----------------------------------------------------------------------------
# Section from the block simulations of one corner
# -----------------------------------------------------------------------------
def section_from_blocks(blocks, caps, temp_c, mode="fm", vcm=None):
    """Settling is the single pole of the op-amp's unity-gain frequency at each
    integrator's feedback factor. The measured step residues ring through zero
    near the window's end, and as tails they moved f0 further from the
    transistors (design notes, section 15).

    AM takes the AM unity-gain frequency, the FM slew rate over the current
    ratio and the FM noise density, since the blocks are simulated in FM.
    """
    supply = 10 ** ((blocks["vdda_filter_db"] - blocks["psrr_db"]) / 20)
    if mode == "fm":
        fs, ugf, slew = FM_CLOCK, blocks["ugf"], blocks["slew"]
    elif mode == "am":
        fs, ugf, slew = AM_CLOCK, blocks["ugf_am"], blocks["slew"] / AM_CURRENT_RATIO
    else:
        raise ModelError(f"unknown range {mode}")
    opamp = OpAmp(gain=blocks["gain"], ugf=ugf, slew=slew, noise=blocks["noise"],
                  supply=supply)
    return Section(caps, opamp, Timing(fs, 0.5 / fs - PHASE_LOSS), temp_c=temp_c, vcm=vcm)
