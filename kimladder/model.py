import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
F_CLOCK = 2e6
T_CLOCK = 1 / F_CLOCK
C_AREA = 1.5e-15  # cap_cmim per um2
C_EDGE = 40e-18  # cap_cmim per um of edge

# Integrators 1 and 3 integrate in P1, 2 and 4 in P2, and the ADC reads integrator 4.
PHASE = {1: 1, 2: 2, 3: 1, 4: 2}
OUTPUT = 4

# Each branch as (integrator, name, source, sign). The source is the input or an integrator's
# output, the integrator's own in a damping branch.
BRANCHES = (
    (1, "input", "input", +1),
    (1, "damping", 1, -1),
    (1, "from_2", 2, -1),
    (2, "from_1", 1, +1),
    (2, "from_3", 3, -1),
    (3, "from_2", 2, +1),
    (3, "from_4", 4, -1),
    (4, "from_3", 3, +1),
    (4, "damping", 4, -1),
)


class ModelError(RuntimeError):
    pass


# PARAMETERS

@dataclass
class Amplifier:
    gain: float = 1e4  # DC differential gain
    transconductance: float = 0.4e-3  # differential, A/V
    load: float = 0.45e-12  # CMFB sense and refresh capacitors and wiring, per side, estimated
    input_capacitance: float = 0.3e-12  # virtual ground to AC ground, per side
    offset: float = 0.0  # input-referred, V
    noise_white: float = 0.0  # differential input-referred density, V2/Hz
    noise_flicker: float = 0.0  # K in K / f, differential input-referred, V2
    transfer: tuple = ()  # polynomial of input against output, highest power first

    def input_for(self, output):
        """Differential input that holds the given differential output."""
        if self.transfer:
            return np.polyval(self.transfer, output)
        return output / self.gain


@dataclass
class Filter:
    integrating: dict  # integrator -> integrating capacitor, F
    branches: dict  # (integrator, name) -> branch capacitor, F
    trim_unit: float = 3.0e-15
    trim_parked: float = 0.189e-12  # trim array on integrator 4's right plate at code zero, per side
    amplifiers: dict = field(default_factory=lambda: {k: Amplifier() for k in range(1, 5)})
    switch_resistance: float = 3e3
    window: float = 210e-9  # time that each phase leaves for settling
    temperature: float = 300.15
    source_resistance: float = 5e3  # bench source, per side
    prefilter_resistance: float = 1e3  # per side
    prefilter_capacitance: float = 33e-12  # differential
    resistor_noise: float = None  # measured density of one prefilter resistor, V2/Hz
    vref: float = 0.05
    topology: tuple = BRANCHES
    phases: dict = field(default_factory=lambda: dict(PHASE))
    output: int = OUTPUT
    # A branch from an integrator on the other phase waits half a clock (LDI). A direct
    # transform, with every integrator on one phase, waits a whole clock.
    coupling_delay: float = 0.5


# CAPACITORS FROM THE NETLIST

CAPACITOR = re.compile(r"^\s*(x\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)


def cap_cmim(w_um, l_um):
    return C_AREA * w_um * l_um + C_EDGE * 2 * (w_um + l_um)


def netlist_capacitors(text):
    """Total cap_cmim capacitance between each pair of nets of a netlist."""
    totals = {}
    for line in text.splitlines():
        match = CAPACITOR.match(line.split(";")[0])
        if match:
            key = tuple(sorted((match.group(2).lower(), match.group(3).lower())))
            totals[key] = totals.get(key, 0.0) + cap_cmim(float(match.group(4)), float(match.group(5)))
    return totals


# Left-plate net of each branch, positive side, in the integrator files.
LEFT_PLATES = {
    (1, "input"): "linp", (1, "damping"): "ldap", (1, "from_2"): "lfbp",
    (2, "from_1"): "lf1p", (2, "from_3"): "lf3p",
    (3, "from_2"): "lf2p", (3, "from_4"): "lf4p",
    (4, "from_3"): "lf3p", (4, "damping"): "ldap",
}


def read_filter(root=ROOT):
    """Integrating and branch capacitors of the four integrators, and the trim unit."""
    integrating, branches = {}, {}
    for k in range(1, 5):
        caps = netlist_capacitors((Path(root) / "circuit" / f"kl_integrator{k}.spice").read_text())
        integrating[k] = caps.get(("outp", "vgn"), 0.0)
        if not integrating[k] > 0:
            raise ModelError(f"integrator {k} has no capacitor from outp to vgn")
        for (integrator, name), plate in LEFT_PLATES.items():
            if integrator == k:
                value = caps.get(tuple(sorted((plate, "rpp"))), 0.0)
                if not value > 0:
                    raise ModelError(f"integrator {k} has no {name} capacitor from {plate} to rpp")
                branches[(k, name)] = value
    trim = netlist_capacitors((Path(root) / "circuit" / "kl_trim.spice").read_text())
    parked = sum(value for (a, b), value in trim.items() if "platep" in (a, b))
    unit = trim.get(("l0p", "platep"), 0.0)
    if not (unit > 0 and parked > 0):
        raise ModelError("the trim array has no unit capacitor on platep")
    return Filter(integrating=integrating, branches=branches, trim_unit=unit, trim_parked=parked)


# INTEGRATOR EQUATIONS
# Charge at integrator k's virtual ground is kept from one integrating phase to the next:
#
#   CI (vg[n] - x[n]) + Cp vg[n] + sum_b Cb (vg[n] + s_b v_b[n]) = CI (vg[n-1] - x[n-1]) + Cp vg[n-1]
#
# With vg = -x / A this is D x[n] - E x[n-1] = sum_b s_b Cb v_b[n], where
#
#   D = CI (1 + 1/A) + (Cp + sum Cb) / A,    E = CI (1 + 1/A) + Cp / A.
#
# Settling that leaves eps of each step gives x[n] = x[n-1] + (1 - eps) (x*[n] - x[n-1]), where
# x* solves the settled equation, so D becomes D / (1 - eps) and E becomes E + D eps / (1 - eps).

def switched_total(model, k):
    total = sum(c for (i, _), c in model.branches.items() if i == k)
    if k == model.output:
        total += model.trim_parked
    return total


def feedback_factor(model, k):
    ci = model.integrating[k]
    return ci / (ci + model.amplifiers[k].input_capacitance + switched_total(model, k))


def time_constant(model, k):
    """Settling time constant of integrator k in its integrating phase."""
    amplifier = model.amplifiers[k]
    ci = model.integrating[k]
    shunt = amplifier.input_capacitance + switched_total(model, k)
    load = amplifier.load + ci * shunt / (ci + shunt)
    amplifier_tau = load / (feedback_factor(model, k) * amplifier.transconductance)
    switch_tau = 2 * model.switch_resistance * max(c for (i, _), c in model.branches.items() if i == k)
    return amplifier_tau + switch_tau


def settling_error(model, k):
    return math.exp(-model.window / time_constant(model, k))


def coefficients(model, k):
    """D and E of integrator k, with finite gain and settling."""
    amplifier = model.amplifiers[k]
    ci = model.integrating[k]
    cp = amplifier.input_capacitance
    a = amplifier.gain
    d = ci * (1 + 1 / a) + (cp + switched_total(model, k)) / a
    e = ci * (1 + 1 / a) + cp / a
    eps = settling_error(model, k)
    return d / (1 - eps), e + d * eps / (1 - eps)


def delay(model, source, k, z):
    """Delay from integrator `source`'s update to integrator k's, as a power of z."""
    if source == k:
        return 1
    if model.phases[source] == model.phases[k]:
        return z ** -1.0 if model.coupling_delay == 1.0 else 1
    return z ** -model.coupling_delay


def system(model, z):
    """Matrix M and input vector b of M x = b u, one row for each integrator."""
    count = len(model.integrating)
    m = np.zeros((count, count), dtype=complex)
    b = np.zeros(count, dtype=complex)
    for k in range(1, count + 1):
        d, e = coefficients(model, k)
        m[k - 1, k - 1] += d - e / z
    for k, name, source, sign in model.topology:
        c = model.branches[(k, name)]
        if source == "input":
            b[k - 1] += sign * c
        else:
            m[k - 1, source - 1] -= sign * c * delay(model, source, k, z)
    return m, b


def charge_responses(model, freqs):
    """Output response to a unit charge a clock at each integrator's virtual ground, V/C."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    count = len(model.integrating)
    out = np.zeros((count, freqs.size), dtype=complex)
    for column, f in enumerate(freqs):
        m, _ = system(model, np.exp(2j * math.pi * f * T_CLOCK))
        out[:, column] = np.linalg.solve(m.T, np.eye(count)[model.output - 1])
    return out


def ladder_response(model, freqs):
    """Discrete-time response from the sampled input to the output of integrator 4."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    out = np.zeros(freqs.size, dtype=complex)
    for column, f in enumerate(freqs):
        m, b = system(model, np.exp(2j * math.pi * f * T_CLOCK))
        out[column] = np.linalg.solve(m, b)[model.output - 1]
    return out


# INPUT NETWORK

def sampling_loss(r_total, c_node, c_sample, duty=0.5, period=T_CLOCK):
    """Share of a DC source lost where an RC node feeds a sampling capacitor reset every clock."""
    t_on = period * duty
    t_off = period - t_on
    share = c_node / (c_node + c_sample)
    a_on = math.exp(-t_on / (r_total * (c_node + c_sample)))
    a_off = math.exp(-t_off / (r_total * c_node))
    v_end = (1 - a_on + share * a_on * (1 - a_off)) / (1 - share * a_on * a_off)
    return 1 - v_end


def prefilter_response(model, freqs):
    r_total = model.source_resistance + model.prefilter_resistance
    pole = 1 / (2 * math.pi * 2 * r_total * model.prefilter_capacitance)
    return 1 / (1 + 1j * np.asarray(freqs, dtype=float) / pole)


def input_gain(model):
    """DC share of the source that the input branch samples."""
    c_node = 2 * model.prefilter_capacitance
    c_sample = model.branches[(1, "input")]
    return 1 - sampling_loss(model.source_resistance + model.prefilter_resistance, c_node, c_sample)


def response(model, freqs):
    """Source to sampled output, as the tones bench reads it."""
    return input_gain(model) * prefilter_response(model, freqs) * ladder_response(model, freqs)


def gain_db(model, freq):
    return float(20 * np.log10(np.abs(response(model, [freq])[0])))


# OFFSET AND TRIM

def output_offset(model, code=0):
    """Settled differential output with zero input, from OTA offsets and the trim charge."""
    m, _ = system(model, 1.0)
    drive = np.zeros(len(model.integrating))
    for k in model.integrating:
        drive[k - 1] = switched_total(model, k) * model.amplifiers[k].offset
    # A set bit moves C vref a clock into each side of integrator 4 in opposite directions.
    drive[model.output - 1] += 2 * code * model.trim_unit * model.vref
    return float(np.real(np.linalg.solve(m, drive)[model.output - 1]))


def dc_gain(model):
    return float(np.real(input_gain(model) * ladder_response(model, [0.0])[0]))


class ModelDie:
    """A die of the model behind the trim procedure's session calls."""

    def __init__(self, model):
        self.model = model
        self.code = 0
        self.time = 0.0
        self.settle = 0.0
        self.simulated = 0.0
        self.running = False

    def start(self, temperature, vdd, code, changes=True):
        self.code = code
        self.time = 0.0
        self.running = True

    def change(self, code):
        if not self.running:
            raise ModelError("a code change needs a running die")
        self.code = code
        return self.time

    def read(self, after, wait):
        self.time = after + wait
        self.simulated = max(self.simulated, self.time)
        return output_offset(self.model, self.code)

    def finish(self):
        self.running = False


# NOISE
# Every switched capacitor takes kT/C in each phase on each side, a differential charge of
# 4 kT C a clock. An OTA's input noise reaches the virtual ground's charge as
# (CI + Cp + sum Cb) vn[n] - (CI + Cp) vn[n-1], which at low frequencies is one plus input over
# feedback capacitance times vn referred to the output of the integrator. Its white part is
# sampled once a clock over the closed-loop bandwidth and folds into the band, while its flicker
# part stays where it is.

def thermal(model):
    return BOLTZMANN * model.temperature


def amplifier_density(model, k, freqs):
    """Sampled input noise of OTA k, folded white plus in-band flicker, V2/Hz one-sided."""
    amplifier = model.amplifiers[k]
    freqs = np.asarray(freqs, dtype=float)
    closed_loop = 1 / (2 * math.pi * time_constant(model, k))
    folded = amplifier.noise_white * math.pi * closed_loop / F_CLOCK
    flicker = amplifier.noise_flicker / np.maximum(freqs, 1.0)
    return folded + flicker


def noise_densities(model, freqs):
    """Output noise density of each contributor, V2/Hz one-sided over the sampled output."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    z = np.exp(2j * math.pi * freqs * T_CLOCK)
    g = charge_responses(model, freqs)
    kt = thermal(model)
    parts = {}

    # kT/C
    ktc = np.zeros(freqs.size)
    for (k, _), c in model.branches.items():
        ktc += 4 * kt * c * np.abs(g[k - 1]) ** 2 * 2 / F_CLOCK
    ktc += 4 * kt * model.trim_parked * np.abs(g[model.output - 1]) ** 2 * 2 / F_CLOCK
    parts["ktc"] = ktc

    # OTAs
    for k in model.integrating:
        amplifier = model.amplifiers[k]
        ci = model.integrating[k]
        cp = amplifier.input_capacitance
        shaping = (ci + cp + switched_total(model, k)) - (ci + cp) / z
        parts[f"ota{k}"] = amplifier_density(model, k, freqs) * np.abs(g[k - 1] * shaping) ** 2

    # PREFILTER RESISTORS
    if model.resistor_noise is not None:
        source = np.zeros(freqs.size)
        for alias in range(-20, 21):
            source += 2 * model.resistor_noise * np.abs(prefilter_response(model, freqs + alias * F_CLOCK)) ** 2
        parts["resistors"] = source * np.abs(input_gain(model) * ladder_response(model, freqs)) ** 2
    return parts


def band_noise(model, low=100.0, high=50e3, points=2000):
    """Output noise in rms volts over the band, and each contributor's share."""
    freqs = np.geomspace(low, high, points)
    parts = noise_densities(model, freqs)
    shares = {name: math.sqrt(np.trapezoid(density, freqs)) for name, density in parts.items()}
    total = math.sqrt(sum(value**2 for value in shares.values()))
    return total, shares


# LARGE SIGNAL
# Each integrator solves its charge equation with the OTA's measured transfer curve in place of
# vg = -x / A, by Newton steps from the previous output. The damping branch samples the output
# that the step itself sets.

def simulate(model, source, iterations=8):
    """Integrator 4's output, one sample a clock, for one input sample a clock."""
    source = np.asarray(source, dtype=float)
    count = len(model.integrating)
    x = np.zeros(count)
    vg = np.zeros(count)
    out = np.empty(source.size)
    gain = input_gain(model)
    order = sorted(model.integrating, key=lambda k: (model.phases[k], k))
    for n, u in enumerate(source):
        for k in order:
            amplifier = model.amplifiers[k]
            ci = model.integrating[k]
            cp = amplifier.input_capacitance
            cs = switched_total(model, k)
            kept = ci * (vg[k - 1] - x[k - 1]) + cp * vg[k - 1]
            inflow, own = 0.0, 0.0
            for i, name, src, sign in model.topology:
                if i != k:
                    continue
                c = model.branches[(k, name)]
                if src == "input":
                    inflow += sign * c * gain * u
                elif src == k:
                    own += sign * c
                else:
                    inflow += sign * c * x[src - 1]

            # (CI + Cp + Cs) vg - (CI - own) x + inflow = kept, with vg = -input_for(x)
            guess = x[k - 1]
            for _ in range(iterations):
                vgi = -amplifier.input_for(guess)
                residual = (ci + cp + cs) * vgi - (ci - own) * guess + inflow - kept
                step = 1e-6
                slope = ((ci + cp + cs) * -amplifier.input_for(guess + step) - (ci - own) * (guess + step)
                         + inflow - kept - residual) / step
                guess -= residual / slope
            x[k - 1] = guess
            vg[k - 1] = -amplifier.input_for(guess)
        out[n] = x[model.output - 1]
    return out


def sfdr_db(model, amplitude=0.4, cycles=11, count=4096, lead=512):
    """Spurious-free range of a coherent full-scale tone, in dB below the tone."""
    n = np.arange(lead + count)
    source = amplitude * np.sin(2 * math.pi * cycles * n / count)
    out = simulate(model, source)[lead:]
    spectrum = np.abs(np.fft.rfft(out)) / count
    tone = spectrum[cycles]
    if not tone > 0:
        raise ModelError("the tone is missing at the output")
    spurs = np.delete(spectrum[1:], cycles - 1)
    return float(20 * math.log10(tone / spurs.max()))


def with_amplifiers(model, **changes):
    return replace(model, amplifiers={k: replace(a, **changes) for k, a in model.amplifiers.items()})


def ideal(model):
    """The same ladder with ideal OTAs and switches."""
    model = with_amplifiers(model, gain=1e12, transconductance=1e3, input_capacitance=0.0)
    return replace(model, switch_resistance=0.0)
