import math
import re
import subprocess
from pathlib import Path

import numpy as np

from kimladder import model as ladder_model
from kimladder.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# The blocks that the decks below need, beyond the cells that signoff puts in its netlist.
# ngspice keeps the first definition of a repeated subcircuit, so signoff's copy wins.
LEAVES = ("kl_switch", "kl_prefilter", "kl_ota", "kl_cmfb", "kl_bias")

SWEEP_LIMIT = 0.6  # differential drive of the transfer sweep, V
SWING = 0.40  # differential output at full scale, V
FIT_SWING = 0.42  # transfer curve fitted over the output swing and a little beyond
FIT_ORDER = 5
REFERENCE_SIDE = 20.0  # um, the cap_cmim whose value gives the corner's capacitor scale
GM_FREQUENCY = 100e3
REFERENCE_FREQUENCY = 1e6
WHITE_FREQUENCY = 1e6
RESISTOR_NOISE_TOLERANCE = 0.2
FAILURE = re.compile(r"\berror\b|failed|too small|not found|no such|cannot|singular", re.IGNORECASE)
FIGURE = re.compile(r"^\s*block_(\w+)\s*=\s*([-+\d.eE]+)\s*$")


class BlockError(RuntimeError):
    pass


# DECKS

def preamble(title, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuit' / (leaf + '.spice')}" for leaf in LEAVES]
    lines += [f".include {ROOT / 'circuit' / 'kl_trim.spice'}"]
    return lines


OTA_FIXTURE = """
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ib vdd ibias {ibias}
xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias
xota ip in outp outn cmfb vbp vbpc vbnc vbn vdd 0 kl_ota
* unity-gain servo with a drive in the loop, and a common-mode servo onto the top sources
vdrive drive 0 0 ac 1
esp ip vcmi poly(2) outn cm drive 0 0 1 0.5
esn in vcmi poly(2) outp cm drive 0 0 1 -0.5
ecm csum vbp poly(2) outp 0 outn 0 0 0.5 0.5
vcmo csum cmfb {vcm}
cloadp outp 0 1p
cloadn outn 0 1p
.nodeset v(outp)={vcm} v(outn)={vcm} v(ip)=0.3 v(in)=0.3 v(xota.foldp)=0.2 v(xota.foldn)=0.2
"""

GM_FIXTURE = """
vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias
xota ip in outp outn vbp vbp vbpc vbnc vbn vdd 0 kl_ota
* outputs held at VCM, so the short-circuit current gives gm and the inputs their capacitance
vholdp outp 0 {vcm}
vholdn outn 0 {vcm}
vinp ip vcmi dc 0 ac 0.5
vinn in vcmi dc 0 ac -0.5
"""


def ota_deck(header, netlist):
    lines = preamble("kimladder model blocks, OTA", header, netlist) + OTA_FIXTURE.strip().splitlines()
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdrive {-SWEEP_LIMIT} {SWEEP_LIMIT} 0.005",
        "let vo = v(outp) - v(outn)",
        "let vx = v(ip) - v(in)",
        "wrdata ota_transfer.data vo vx",
        "destroy all",
        # KLU gives wrong densities in .noise, so the noise runs on the sparse solver.
        "option sparse",
        "noise v(outp,outn) vdrive dec 10 10 10meg",
        "setplot noise1",
        "let density = inoise_spectrum * inoise_spectrum",
        "wrdata ota_noise.data density",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gm_deck(header, netlist):
    lines = preamble("kimladder model blocks, transconductance", header, netlist) + GM_FIXTURE.strip().splitlines()
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {GM_FREQUENCY:g} {GM_FREQUENCY:g}",
        "let gm = abs(real(i(vholdn) - i(vholdp)))",
        "let cin = abs(imag(i(vinp))) / (0.5 * 2 * pi * frequency)",
        'echo "block_gm = $&gm"',
        'echo "block_input_capacitance = $&cin"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def passives_deck(header, netlist):
    side = f"{REFERENCE_SIDE:g}u"
    lines = preamble("kimladder model blocks, passives and switch", header, netlist) + [
        "vdd vdd 0 {vdd}",
        # prefilter resistance, one side, with the capacitor held at both ends
        "vpi pi 0 1m",
        "vpo po 0 0",
        "vni ni 0 0",
        "vno no 0 0",
        "xpre pi ni po no 0 kl_prefilter",
        # reference capacitor
        "vcref cref 0 dc 0 ac 1",
        f"xcref cref 0 cap_cmim w={side} l={side}",
        # switch at VCMI and at VCM, 1 mV across
        "vsa sa 0 0.3",
        "vsb sb sa 1m",
        "xsa sa sb vdd 0 vdd 0 kl_switch",
        "vta ta 0 {vcm}",
        "vtb tb ta 1m",
        "xsb ta tb vdd 0 vdd 0 kl_switch",
        # a lone rppd fed by a current source, for its noise
        "inoise 0 rn dc 0 ac 1",
        "xrn rn 0 0 rppd w=1u l=10u b=0",
        ".control",
        "set num_threads=1",
        "op",
        "let rpre = 1m / abs(i(vpi))",
        "let rsw = max(1m / abs(i(vsb)), 1m / abs(i(vtb)))",
        'echo "block_prefilter_resistance = $&rpre"',
        'echo "block_switch_resistance = $&rsw"',
        f"ac lin 1 {REFERENCE_FREQUENCY:g} {REFERENCE_FREQUENCY:g}",
        "let reference = abs(imag(i(vcref)))",
        "let lone = real(v(rn))",
        'echo "block_reference_admittance = $&reference"',
        'echo "block_rppd_resistance = $&lone"',
        "option sparse",
        "noise v(rn) inoise lin 1 10k 10k",
        "setplot noise1",
        "let density = onoise_spectrum * onoise_spectrum",
        'echo "block_rppd_noise = $&density"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def run_deck(text, name, workdir):
    deck = Path(workdir) / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(workdir) / (deck.stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise BlockError(f"{name}: {line.strip()}")
    return output


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no figure for {missing}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise BlockError(f"figures {bad} are not positive: {[values[name] for name in bad]}")
    return values


# MEASUREMENTS

def transfer_fit(vo, vx):
    """Gain at zero output, smallest gain over the swing, and the polynomial of input against output."""
    vo, vx = np.asarray(vo, dtype=float), np.asarray(vx, dtype=float)
    if vo.size < 20 or vo.shape != vx.shape:
        raise BlockError("the OTA transfer sweep is missing")
    if vo.min() > -FIT_SWING or vo.max() < FIT_SWING:
        raise BlockError(f"the OTA output spans {vo.min():.3f} to {vo.max():.3f} V, less than the swing")
    inside = np.abs(vo) <= FIT_SWING
    if np.any(np.diff(vo[inside]) <= 0):
        raise BlockError("the OTA output is not monotonic over the swing")
    centred = vx - np.interp(0.0, vo, vx)
    polynomial = np.polyfit(vo[inside], centred[inside], FIT_ORDER)
    slopes = np.polyval(np.polyder(polynomial), np.linspace(-SWING, SWING, 81))
    if not np.all(slopes > 0):
        raise BlockError("the OTA transfer curve has no positive slope over the swing")
    return 1 / np.polyval(np.polyder(polynomial), 0.0), 1 / slopes.max(), tuple(polynomial)


def noise_fit(freqs, density):
    """White density at WHITE_FREQUENCY and the K of K / f that gives the same band power below it."""
    freqs, density = np.asarray(freqs, dtype=float), np.asarray(density, dtype=float)
    if freqs.size < 10 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BlockError("the OTA noise density is missing or not positive")
    white = float(np.exp(np.interp(math.log(WHITE_FREQUENCY), np.log(freqs), np.log(density))))
    band = (freqs >= 100) & (freqs <= 50e3)
    excess = np.trapezoid(np.clip(density[band] - white, 0, None), freqs[band])
    flicker = excess / math.log(freqs[band][-1] / freqs[band][0])
    return white, flicker


def measure_blocks(header, netlist, workdir, temperature):
    """Parameters of the model from block simulations at the corner of the header."""
    workdir = Path(workdir)
    run_deck(ota_deck(header, netlist), "model_ota.sp", workdir)
    run_deck(gm_deck(header, netlist), "model_gm.sp", workdir)
    run_deck(passives_deck(header, netlist), "model_passives.sp", workdir)
    return read_blocks(workdir, temperature)


def read_blocks(workdir, temperature):
    """Parameters of the model from the files that the block simulations left in a folder."""
    workdir = Path(workdir)
    transfer = read_wrdata(workdir / "ota_transfer.data", ("vo", "vx"), scale="v-sweep")
    gain, swing_gain, polynomial = transfer_fit(transfer["vo"], transfer["vx"])
    noise = read_wrdata(workdir / "ota_noise.data", ("density",), scale="frequency")
    white, flicker = noise_fit(noise["frequency"], noise["density"])
    small = figures((workdir / "model_gm.log").read_text(), ("gm", "input_capacitance"))
    passive = figures(
        (workdir / "model_passives.log").read_text(),
        ("prefilter_resistance", "switch_resistance", "reference_admittance", "rppd_resistance", "rppd_noise"),
    )

    # Check that the kit's poly resistor makes noise before any noise figure is trusted.
    kt = ladder_model.BOLTZMANN * (temperature + 273.15)
    expected = 4 * kt * passive["rppd_resistance"]
    if abs(passive["rppd_noise"] / expected - 1) > RESISTOR_NOISE_TOLERANCE:
        raise BlockError(
            f"rppd gives {passive['rppd_noise']:.3g} V2/Hz in .noise where 4kTR is {expected:.3g}"
        )

    return {
        "gain": gain,
        "swing_gain": swing_gain,
        "transfer": polynomial,
        "noise_white": white,
        "noise_flicker": flicker,
        "transconductance": small["gm"],
        "input_capacitance": small["input_capacitance"],
        "switch_resistance": passive["switch_resistance"],
        "prefilter_resistance": passive["prefilter_resistance"],
        "capacitor_scale": passive["reference_admittance"] / (2 * math.pi * REFERENCE_FREQUENCY)
        / ladder_model.cap_cmim(REFERENCE_SIDE, REFERENCE_SIDE),
        "resistor_noise": passive["rppd_noise"] / passive["rppd_resistance"] * passive["prefilter_resistance"],
    }


def corner_model(blocks, temperature, root=ROOT):
    """The model at a corner, with its capacitors from the netlists and the rest from the blocks."""
    base = ladder_model.read_filter(root)
    scale = blocks["capacitor_scale"]
    amplifier = ladder_model.Amplifier(
        gain=blocks["gain"],
        transconductance=blocks["transconductance"],
        input_capacitance=blocks["input_capacitance"],
        noise_white=blocks["noise_white"],
        noise_flicker=blocks["noise_flicker"],
        transfer=blocks["transfer"],
    )
    return ladder_model.Filter(
        integrating={k: c * scale for k, c in base.integrating.items()},
        branches={key: c * scale for key, c in base.branches.items()},
        trim_unit=base.trim_unit * scale,
        trim_parked=base.trim_parked * scale,
        amplifiers={k: amplifier for k in range(1, 5)},
        switch_resistance=blocks["switch_resistance"],
        temperature=temperature + 273.15,
        prefilter_resistance=blocks["prefilter_resistance"],
        prefilter_capacitance=base_prefilter(root) * scale,
        resistor_noise=blocks["resistor_noise"],
    )


def base_prefilter(root=ROOT):
    caps = ladder_model.netlist_capacitors((Path(root) / "circuit" / "kl_prefilter.spice").read_text())
    total = caps.get(("outn", "outp"), 0.0)
    if not total > 0:
        raise BlockError("kl_prefilter has no capacitor between outp and outn")
    return total
