import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimladder import blocks, model, tones  # noqa: E402
from kimladder.measure import adc_instants, sample_at  # noqa: E402
from kimladder.waveform import read_wrdata  # noqa: E402
from doc.offset_seeds import read_runs  # noqa: E402

CORNERS = {"typ_1p20V_27C": 27.0, "slow_1p08V_0C": 0.0, "fast_1p32V_105C": 105.0}
COLOURS = {"typ_1p20V_27C": "tab:blue", "slow_1p08V_0C": "tab:green", "fast_1p32V_105C": "tab:red"}
TONES = (10e3, 40e3, 50e3, 60e3, 200e3)
SIZE = (6.4, 4.0)


class PlotError(RuntimeError):
    pass


def folder(run, bench, corner, suffix=""):
    path = Path(run) / "spec" / bench / f"{corner}{suffix}"
    if not path.is_dir():
        raise PlotError(f"{path} does not exist")
    return path


def corner_model(run, corner, temperature, suffix=""):
    parameters = blocks.read_blocks(folder(run, "model", corner, suffix), temperature)
    return blocks.corner_model(parameters, temperature)


def hot_folder_suffix(run, corner):
    matches = sorted(p.name for p in (Path(run) / "spec" / "model").glob(f"{corner}_temp_105*"))
    if len(matches) != 1:
        raise PlotError(f"{len(matches)} model runs of {corner} at 105 C")
    return matches[0][len(corner):]


# RESPONSE

def response(run, output):
    freqs = np.geomspace(1e3, 1e6, 400)
    figure, axes = plt.subplots(figsize=SIZE)
    ideal = model.ideal(model.read_filter())
    axes.semilogx(freqs, 20 * np.log10(np.abs(model.response(ideal, freqs))), "k--", lw=1, label="ideal LDI ladder")
    for corner, temperature in CORNERS.items():
        corner_filter = corner_model(run, corner, temperature)
        axes.semilogx(freqs, 20 * np.log10(np.abs(model.response(corner_filter, freqs))), color=COLOURS[corner],
                      lw=1, label=f"model, {corner}")
        measured = tones.measure(read_wrdata(folder(run, "tones", corner) / "tones.data", ("track", "out", "src")))
        gains = [measured["passband_db"], measured["gain_40k_db"], measured["gain_50k_db"], measured["gain_60k_db"],
                 -measured["attenuation_200k_db"]]
        axes.semilogx(TONES, gains, "o", color=COLOURS[corner], ms=4, label=f"transistors, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-70, 5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# STEP

def step(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_wrdata(folder(run, "step", corner) / "step.data", ("track", "out", "src"))
        instants = adc_instants(data["time"], data["track"])
        axes.plot(instants * 1e6, sample_at(data["time"], data["out"], instants), ".", ms=1.5,
                  color=COLOURS[corner], label=f"output at the ADC, {corner}")
    axes.plot(data["time"] * 1e6, data["src"], "k-", lw=0.8, label="source")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential (V)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# OFFSETS

def offsets(run, output):
    runs = read_runs([run])
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        seeds = runs.get(corner)
        if not seeds:
            raise PlotError(f"no trim runs at {corner}")
        untrimmed = [f["untrimmed_offset_mv"] for f in seeds.values() if f]
        trimmed = [f["offset_mv"] for f in seeds.values() if f]
        if len(trimmed) != len(seeds):
            raise PlotError(f"{len(seeds) - len(trimmed)} trim runs at {corner} gave no figure")
        x = index + np.linspace(-0.25, 0.25, len(trimmed))
        axes.plot(x, untrimmed, "o", mfc="none", color=COLOURS[corner], label=f"before trim, {corner}")
        axes.plot(x, trimmed, "s", color=COLOURS[corner], ms=4, label=f"after trim, magnitude, {corner}")
    axes.axhline(2.0, color="k", lw=0.8, ls="--")
    axes.axhline(-2.0, color="k", lw=0.8, ls="--")
    axes.set_xticks(range(len(CORNERS)), list(CORNERS), fontsize=8)
    axes.set_ylabel("input-referred offset (mV)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# NOISE

def noise(run, output, corner="typ_1p20V_27C"):
    hot = corner_model(run, corner, 105.0, hot_folder_suffix(run, corner))
    freqs = np.geomspace(100, 50e3, 300)
    parts = model.noise_densities(hot, freqs)
    figure, axes = plt.subplots(figsize=SIZE)
    total = sum(parts.values())
    axes.loglog(freqs, np.sqrt(total) * 1e9, "k-", lw=1.5, label="total")
    axes.loglog(freqs, np.sqrt(parts["ktc"]) * 1e9, lw=1, label="kT/C")
    axes.loglog(freqs, np.sqrt(sum(v for k, v in parts.items() if k.startswith("ota"))) * 1e9, lw=1, label="OTAs")
    axes.loglog(freqs, np.sqrt(parts["resistors"]) * 1e9, lw=1, label="prefilter resistors")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"model at {corner} and 105 C", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", required=True, help="the out folder of a whole signoff run of signoff/kimladder.toml")
    parser.add_argument("--output", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        response(arguments.run, output / "kl_response.png")
        step(arguments.run, output / "kl_step.png")
        offsets(arguments.run, output / "kl_offsets.png")
        noise(arguments.run, output / "kl_noise.png")
    except (PlotError, ValueError, OSError, blocks.BlockError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
