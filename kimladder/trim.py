import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kimladder.measure import adc_instants, sample_at
from kimladder.waveform import format_figures, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

CODE_LIMIT = 63
NOMINAL_LSB = 0.253e-3  # input-referred, read at code 8 at typical on the schematic
PROBE_MINIMUM = 8
SETTLE_LIMIT = 0.02 * NOMINAL_LSB
DC_GAIN = 1.0  # nominal, 0 dB
TRIM_TEMPERATURE = 27.0
TRIM_VDD = 1.2
TRAN_STEP = "5n"
TRAN_STOP = 56e-6
TITLE = "kimladder trim session"

PROMPT = re.compile(r"^ngspice \d+ -> ")
NODE_ROW = re.compile(r"^\s*\S+\s+[-+]?[\d.]+(?:[eE][-+]?\d+)?\s*$")  # initial solution table
FAILURE = re.compile(
    r"error|abort|too small|no such|not available|not found|fatal|cannot|can't|unknown",
    re.IGNORECASE,
)


class TrimError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode that runs every read of a trim.

    We drive the ngspice executable rather than the shared library, because only
    the executable reads the .spiceinit that signoff places in SPICE_USERINIT_DIR
    (it loads the kit's OSDI models), and a crash then ends the child alone, which
    shows up here as the end of its output.
    """

    def __init__(self, netlist, workdir):
        self.workdir = Path(workdir)
        self.simulated = 0.0
        self.reads = 0
        self.count = 0
        self.log = open(self.workdir / "trim_session.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        try:
            for setting in ("nomoremode", "noaskquit", "num_threads=1", "wr_singlescale", "wr_vecnames", "numdgt=12"):
                self.command(f"set {setting}")
            self.command(f"source {os.path.relpath(netlist, self.workdir)}")
        except TrimError:
            self.close()
            raise

    def command(self, text):
        self.count += 1
        marker = f"kimladder_trim_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except OSError:
            raise TrimError(f"ngspice is gone before '{text}' (exit code {self.process.poll()})") from None

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait()
                raise TrimError(f"ngspice ended during '{text}' (exit code {code})")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()

        for line in output:
            if PROMPT.match(line) or NODE_ROW.match(line):
                continue
            if FAILURE.search(line):
                raise TrimError(f"ngspice failed on '{text}': {line.strip()}")
        return output

    def read(self, code, temperature, vdd):
        """Settled differential output at one trim code, temperature and supply."""
        self.reads += 1
        file_name = f"trim_read_{self.reads}.data"
        (self.workdir / file_name).unlink(missing_ok=True)

        # Temperature goes after the reset, since a reset brings back the header's .temp.
        self.command(f"alterparam trim_code={code}")
        self.command(f"alterparam vdd={vdd:.12g}")
        self.command("reset")
        self.command(f"option temp={temperature:.12g}")
        self.command(f"tran {TRAN_STEP} {TRAN_STOP:.12g}")
        self.command("let track = v(track)")
        self.command("let out = v(outp) - v(outn)")
        self.command(f"wrdata {file_name} track out")
        self.command("destroy all")

        data = read_wrdata(self.workdir / file_name, ("time", "track", "out"))
        time = data["time"]
        if time[-1] < TRAN_STOP * (1 - 1e-9):
            raise TrimError(f"transient at code {code} stopped at {time[-1] * 1e6:.4g} us")
        self.simulated += time[-1]

        instants = adc_instants(time, data["track"])
        if instants.size < 2:
            raise TrimError(f"fewer than two ADC instants in the read at code {code}")
        last, final = sample_at(time, data["out"], instants[-2:])
        if abs(final - last) > SETTLE_LIMIT * DC_GAIN:
            raise TrimError(
                f"read at code {code}, {temperature:g} C, {vdd:g} V has not settled: "
                f"the output moved {(final - last) * 1e6:.2f} uV over its last clock period"
            )
        return 0.5 * (last + final)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def nearest_code(value):
    code = int(math.copysign(math.floor(abs(value) + 0.5), value))
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


def same_conditions(temperature, vdd):
    return math.isclose(temperature, TRIM_TEMPERATURE, abs_tol=1e-9) and math.isclose(vdd, TRIM_VDD, abs_tol=1e-9)


def trim(session, temperature, vdd):
    """Trim at 27 C and 1.2 V, then read the trimmed output at the corner."""

    def read(code):
        return session.read(code, TRIM_TEMPERATURE, TRIM_VDD)

    # UNTRIMMED READ
    untrimmed = read(0)

    # PROBE AT THE NOMINAL ESTIMATE
    # The probe code is where the nominal LSB puts the trimmed output, so it usually serves as
    # the verify read too. It stays at least PROBE_MINIMUM codes from zero, so that the read
    # noise of a few microvolts moves the measured LSB by well under 1%.
    estimate = nearest_code(-untrimmed / (NOMINAL_LSB * DC_GAIN))
    if abs(estimate) < PROBE_MINIMUM:
        estimate = PROBE_MINIMUM if untrimmed <= 0 else -PROBE_MINIMUM
    probe = read(estimate)

    # CODE
    lsb = (probe - untrimmed) / estimate
    if abs(lsb) < 0.25 * NOMINAL_LSB * DC_GAIN:
        raise TrimError(
            f"code {estimate} moved the output by {(probe - untrimmed) * 1e6:.2f} uV, "
            f"less than a quarter of its nominal {abs(estimate) * NOMINAL_LSB * 1e6:.0f} uV"
        )
    code = nearest_code(-untrimmed / lsb)

    # VERIFY AND CORNER READ
    verify = probe if code == estimate else read(code)
    corner = verify if same_conditions(temperature, vdd) else session.read(code, temperature, vdd)

    return {
        "offset_mv": 1e3 * abs(corner) / DC_GAIN,
        "untrimmed_offset_mv": 1e3 * untrimmed / DC_GAIN,
        "verify_offset_mv": 1e3 * verify / DC_GAIN,
        "code": code,
        "lsb_mv": 1e3 * lsb / DC_GAIN,
        "sim_us": 1e6 * session.simulated,
    }


def session_netlist(deck, header, netlist):
    lines = deck.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT")).splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    if not any(line.strip() for line in lines):
        raise ValueError("the deck is empty")
    return "\n".join([TITLE, f".include {header}", f".include {netlist}", *lines, ".end"]) + "\n"


def existing_file(value, what):
    if not value:
        raise ValueError(f"no {what} given")
    path = Path(value).resolve()
    if not path.is_file():
        raise ValueError(f"{what} {value} does not exist")
    return path


def environment_number(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{name}={value} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.trim")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    session = None
    try:
        deck = existing_file(arguments.deck, "deck")
        header = existing_file(arguments.header, "header")
        netlist = existing_file(arguments.netlist, "netlist")
        if not arguments.workdir or not Path(arguments.workdir).is_dir():
            raise ValueError(f"work folder {arguments.workdir} does not exist")
        workdir = Path(arguments.workdir).resolve()
        temperature = environment_number("SIGNOFF_TEMP")
        vdd = environment_number("SIGNOFF_VDD")

        session_file = workdir / "trim_session.sp"
        session_file.write_text(session_netlist(deck.read_text(), header, netlist))
        session = Session(session_file, workdir)
        figures = trim(session, temperature, vdd)
        text = format_figures(figures)
    except (ValueError, TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
