import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kimladder import blocks, model
from kimladder.measure import adc_instants, sample_at, tone_phasors
from kimladder.trim import session_netlist
from kimladder.waveform import format_figures, read_wrdata

TONE = 50e3
CLOCK = 2e6
WINDOW = 20e-6
SAMPLES = 40
DATA = "agree.data"


class AgreeError(RuntimeError):
    pass


def transistor_gain_db(data):
    """Gain of the tone over the last window, read at the ADC instants."""
    time = data["time"]
    instants = adc_instants(time, data["track"])
    instants = instants[instants > time[-1] - WINDOW]
    if instants.size != SAMPLES:
        raise AgreeError(f"{instants.size} ADC instants in the last {WINDOW * 1e6:g} us, expected {SAMPLES}")
    out = tone_phasors(sample_at(time, data["out"], instants), CLOCK, [TONE])[0]
    src = tone_phasors(sample_at(time, data["src"], instants), CLOCK, [TONE])[0]
    if not (abs(src) > 1e-3 and abs(out) > 0):
        raise AgreeError(f"tone of {abs(src):.3g} V at the source and {abs(out):.3g} V at the output")
    return 20 * math.log10(abs(out) / abs(src))


def run_transistors(deck, header, netlist, workdir):
    text = session_netlist(deck.read_text(), header, netlist, title="kimladder agree")
    blocks.run_deck(text, "agree_filter.sp", workdir)
    return read_wrdata(workdir / DATA, ("track", "out", "src"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.agree")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        deck = Path(arguments.deck).resolve()
        header, netlist = Path(arguments.header or "").resolve(), Path(arguments.netlist or "").resolve()
        for path, what in ((deck, "deck"), (header, "header"), (netlist, "netlist")):
            if not path.is_file():
                raise AgreeError(f"{what} {path} does not exist")
        if not arguments.workdir or not Path(arguments.workdir).is_dir():
            raise AgreeError(f"work folder {arguments.workdir} does not exist")
        workdir = Path(arguments.workdir).resolve()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temperature):
            raise AgreeError("SIGNOFF_TEMP is not set")

        parameters = blocks.measure_blocks(header, netlist, workdir, temperature)
        model_db = model.gain_db(blocks.corner_model(parameters, temperature), TONE)
        transistor_db = transistor_gain_db(run_transistors(deck, header, netlist, workdir))
        text = format_figures({
            "gain_50k_model_db": model_db,
            "gain_50k_transistor_db": transistor_db,
            "gain_50k_delta_db": abs(model_db - transistor_db),
        })
    except (AgreeError, ValueError, OSError, blocks.BlockError, model.ModelError, np.linalg.LinAlgError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
