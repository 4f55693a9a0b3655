import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kimladder import blocks, model, trim
from kimladder.waveform import format_figures

# Offsets of the model die that the trim procedure runs on: each OTA at the sigma of the offset
# budget bench at typ_1p20V_27C (0.51 mV, schematic), with the signs that make all four add.
TRIM_DIE_OFFSET = 0.51e-3


def corner_model(header, netlist, workdir, temperature):
    parameters = blocks.measure_blocks(header, netlist, workdir, temperature)
    return blocks.corner_model(parameters, temperature), parameters


def trim_die(filter_model):
    """The production trim procedure on a model die with the budget's offsets."""
    amplifiers = {}
    for k, amplifier in filter_model.amplifiers.items():
        alone = model.replace(filter_model, amplifiers={
            i: model.replace(a, offset=TRIM_DIE_OFFSET if i == k else 0.0) for i, a in filter_model.amplifiers.items()
        })
        sign = math.copysign(1.0, model.output_offset(alone))
        amplifiers[k] = model.replace(amplifier, offset=sign * TRIM_DIE_OFFSET)
    die_model = model.replace(filter_model, amplifiers=amplifiers)
    die = model.ModelDie(die_model)
    trimmed, reasons = trim.trim(die, trim.TRIM_TEMPERATURE, trim.TRIM_VDD)
    if reasons:
        raise model.ModelError(f"the model die fails its trim: {'; '.join(reasons)}")
    return trimmed, model.dc_gain(die_model)


def figures(filter_model, parameters):
    total, shares = model.band_noise(filter_model)
    amplifiers = math.sqrt(sum(v**2 for k, v in shares.items() if k.startswith("ota")))
    trimmed, gain = trim_die(filter_model)
    return {
        "noise_uvrms": 1e6 * total,
        "noise_ktc_uvrms": 1e6 * shares["ktc"],
        "noise_ota_uvrms": 1e6 * amplifiers,
        "noise_resistors_uvrms": 1e6 * shares["resistors"],
        "sfdr_db": model.sfdr_db(filter_model),
        "gain_50k_db": model.gain_db(filter_model, 50e3),
        "dc_gain_db": 20 * math.log10(model.dc_gain(filter_model)),
        "ota_gain_db": 20 * math.log10(parameters["gain"]),
        "ota_gain_swing_db": 20 * math.log10(parameters["swing_gain"]),
        "ota_gm_us": 1e6 * parameters["transconductance"],
        "settling_error_pct": 100 * max(model.settling_error(filter_model, k) for k in range(1, 5)),
        "trim_code": trimmed["code"],
        "trimmed_offset_uv": 1e3 * abs(trimmed["verify_offset_mv"]) / gain,
        "untrimmed_offset_mv": trimmed["untrimmed_offset_mv"] / gain,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.model_bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        header = trim.existing_file(arguments.header, "header")
        netlist = trim.existing_file(arguments.netlist, "netlist")
        if not arguments.workdir or not Path(arguments.workdir).is_dir():
            raise ValueError(f"work folder {arguments.workdir} does not exist")
        temperature = trim.environment_number("SIGNOFF_TEMP")
        filter_model, parameters = corner_model(header, netlist, Path(arguments.workdir).resolve(), temperature)
        text = format_figures(figures(filter_model, parameters))
    except (ValueError, OSError, blocks.BlockError, model.ModelError, trim.TrimError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
