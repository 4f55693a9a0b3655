import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kimladder.measure import adc_instants, held_sample, sample_at
from kimladder.waveform import format_figures, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# TRIM ARRAY
CODE_LIMIT = 63
# The drawn array's top-plate tabs add about a fifth to each unit, so the LSB as extracted is
# near 0.31 mV where the schematic gives 0.253 mV. The probes of the thirty trim runs in the
# clean-clone CI run of commit f3c7cc2 measured 0.303 to 0.327 mV, with a median of 0.314 mV.
# With the earlier 0.33 mV, nine of those runs missed their code at the probe and took a third
# read, and with 0.315 mV four would have. The settle limit keeps the schematic's LSB.
NOMINAL_LSB = 0.315e-3  # input-referred, median of the probe reads with integrator 4 extracted
SCHEMATIC_LSB = 0.253e-3
DC_GAIN = 1.0  # nominal, 0 dB
TRIM_TEMPERATURE = 27.0
TRIM_VDD = 1.2

# READ SCHEDULE
# A read waits at least AFTER_RESET from the release of RST_N, or AFTER_CHANGE from a code change,
# and longer while the ringing of the slowest Butterworth pole pair could still move the output by
# more than SETTLE_TARGET from one clock period to the next.
RELEASE = 2.1e-6  # RST_N rises this far into every transient of the harness
AFTER_RESET = 40e-6
AFTER_CHANGE = 35e-6
SETTLE_LIMIT = 0.02 * SCHEMATIC_LSB
SETTLE_TARGET = 0.5 * SETTLE_LIMIT
RING_DECAY = 8.3e-6  # 1 / (2 pi 50 kHz cos 67.5 deg)
RING_PERIOD = 21.7e-6  # 1 / (50 kHz sin 67.5 deg)
RING_GAIN = 0.173  # ring envelope per clock period at a code change, over the output step
EXTENSIONS = 4
CLOCK_PERIOD = 500e-9

# VERDICT
# Rounding to the nearest code leaves at most half an LSB. The verify read may lie a quarter of
# an LSB further out, for the reads' settle error and the array's nonlinearity away from its
# major carry. As extracted, the array's wiring adds more to its small bits than to bit 5, so
# code 32 reads below code 31, and a die that needs a code near +/-32 can fail here with its
# trimmed offset inside the specification.
VERIFY_LIMIT = 0.75  # of the die's measured LSB

# TRIM PINS
# ngspice sets a breakpoint at a PWL corner only when it lands on the corner before it, so a corner
# written by alter in the middle of a run is stepped over. Every transient therefore starts with
# its change slots already in the pin waveforms, and a code change only rewrites their levels.
PINS = ("vtrim0", "vtrim1", "vtrim2", "vtrim3", "vtrim4", "vtrim5", "vtrimsign")
# A slot shares the rising edge of the ADC's track in the harness, so the pins add no breakpoints
# of their own, where a slot mid P1 added 5% to the time points. P2 has fallen by then at each
# of the three corners, so the trim array's right plates are off integrator 4 while its left
# plates move.
SLOT_PERIOD = 1e-6
SLOT_PHASE = 10e-9
SLOT_FIRST = 42
PIN_EDGE = 1e-9
TRAN_STEP = "5n"
# A 25 ns step limit in place of the 5 ns default saves 28% of the CPU. Two typical samples on
# the schematic read within 0.2 uV of the 5 ns runs, and a 100 ns limit saved no more.
TRAN_MAX = 25e-9
TRAN_END = 260e-6
RECORD = "trim_record.data"
VECTORS = ("v(track)", "v(adctp)", "v(adcbp)", "v(adctn)", "v(adcbn)")
TITLE = "kimladder trim session"

PROMPT = re.compile(r"^ngspice \d+ -> ")
NODE_ROW = re.compile(r"^\s*\S+\s+[-+]?[\d.]+(?:[eE][-+]?\d+)?\s*$")  # initial solution table
# The first stop after an operating point that needed gmin stepping repeats that point's "Too many
# iterations without convergence", so of the messages with "too many" only alter's counts.
FAILURE = re.compile(
    r"error|abort|too small|too many args|no such|not available|not found|fatal|cannot|can't|unknown",
    re.IGNORECASE,
)


class TrimError(RuntimeError):
    pass


class UnsettledRead(TrimError):
    pass


# SCHEDULE

def planned_wait(step_codes, minimum=AFTER_CHANGE):
    """Time from a code change to its read, from the size of the change."""
    ring = RING_GAIN * abs(step_codes) * NOMINAL_LSB * DC_GAIN
    if ring <= SETTLE_TARGET:
        return minimum
    return max(minimum, RING_DECAY * math.log(ring / SETTLE_TARGET))


def ring_envelope(instants, samples):
    """Largest output step per clock period that the ringing can still make at the last instant.

    Each step over the last ringing period is carried forward to the last instant at the ring's
    decay rate, so that a ring caught near its turning point is not taken for a settled output.
    """
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.ndim != 1 or samples.shape != instants.shape:
        raise ValueError(f"instants and samples differ in shape: {instants.shape} and {samples.shape}")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(samples))):
        raise ValueError("non-finite instant or sample")
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise ValueError("at least two instants in increasing order are needed")
    if instants[-1] - instants[0] < RING_PERIOD:
        raise ValueError(
            f"{(instants[-1] - instants[0]) * 1e6:.3g} us of samples, one ringing period of "
            f"{RING_PERIOD * 1e6:.3g} us needed"
        )
    steps = np.abs(np.diff(samples))
    ages = instants[-1] - instants[1:]
    window = ages < RING_PERIOD
    return float(np.max(steps[window] * np.exp(-ages[window] / RING_DECAY)))


def extension(envelope):
    """Further wait, in whole clock periods, until the envelope falls to SETTLE_TARGET."""
    if not envelope > SETTLE_TARGET:
        return 0.0
    periods = math.ceil(RING_DECAY * math.log(envelope / SETTLE_TARGET) / CLOCK_PERIOD - 1e-9)
    return max(1, periods) * CLOCK_PERIOD


def slot_after(time):
    """First change slot after the given time."""
    index = max(SLOT_FIRST, math.floor((time - SLOT_PHASE) / SLOT_PERIOD) + 1)
    slot = index * SLOT_PERIOD + SLOT_PHASE
    if slot + PIN_EDGE >= TRAN_END:
        raise TrimError(f"no change slot left after {time * 1e6:.4g} us")
    return slot


def pin_levels(code, vdd):
    """Levels of TRIM[5:0] and TRIM_SIGN for a code from -63 to 63."""
    if not -CODE_LIMIT <= code <= CODE_LIMIT or code != int(code):
        raise ValueError(f"code {code} is outside -{CODE_LIMIT} to {CODE_LIMIT}")
    magnitude = abs(int(code))
    return [vdd * ((magnitude >> bit) & 1) for bit in range(6)] + [vdd * (code < 0)]


def pin_waveforms(changes, vdd, slots=True):
    """PWL corners of each trim pin for a list of (slot, code), the first at time 0."""
    if not changes or changes[0][0] != 0.0:
        raise ValueError("the first code must start at time 0")
    levels = [pin_levels(code, vdd) for _, code in changes]
    waveforms = [[0.0, level] for level in levels[0]]
    if not slots:
        if len(changes) > 1:
            raise ValueError("code changes need the change slots")
        return waveforms

    current = 0
    index = SLOT_FIRST
    while (slot := index * SLOT_PERIOD + SLOT_PHASE) + PIN_EDGE < TRAN_END:
        following = current
        if current + 1 < len(changes) and math.isclose(changes[current + 1][0], slot, rel_tol=0, abs_tol=1e-12):
            following = current + 1
        for pin, waveform in enumerate(waveforms):
            waveform += [slot, levels[current][pin], slot + PIN_EDGE, levels[following][pin]]
        current = following
        index += 1
    if current != len(changes) - 1:
        raise ValueError(f"the change at {changes[current + 1][0] * 1e6:.6g} us is not on a change slot")
    return waveforms


# SESSION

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
        self.settle = 0.0
        self.count = 0
        self.running = False
        self.end = 0.0
        self.changes = []
        self.slots = True
        self.vdd = None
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
            raise TrimError(f"ngspice is gone before '{text[:60]}' (exit code {self.process.poll()})") from None

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait()
                raise TrimError(f"ngspice ended during '{text[:60]}' (exit code {code})")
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
                raise TrimError(f"ngspice failed on '{text[:60]}': {line.strip()}")
        return output

    def start(self, temperature, vdd, code, changes=True):
        """A new transient from reset at the given conditions and code."""
        self.finish()
        self.command("delete all")
        self.command(f"alterparam vdd={vdd:.12g}")
        self.command("reset")
        # Temperature goes after the reset, since a reset brings back the header's .temp.
        self.command(f"option temp={temperature:.12g}")
        self.vdd = vdd
        self.slots = changes
        self.changes = [(0.0, code)]
        self.write_pins()

    def write_pins(self):
        for pin, waveform in zip(PINS, pin_waveforms(self.changes, self.vdd, self.slots)):
            self.command(f"alter @{pin}[pwl] = [ {' '.join(f'{value:.12g}' for value in waveform)} ]")

    def change(self, code):
        """Write a new code at the next change slot, and return the slot."""
        if not self.running:
            raise TrimError("a code change needs a running transient")
        slot = slot_after(self.end)
        self.changes.append((slot, code))
        self.write_pins()
        return slot

    def run_to(self, time):
        if time >= TRAN_END:
            raise TrimError(f"a read at {time * 1e6:.4g} us is beyond the {TRAN_END * 1e6:.4g} us transient")
        self.command("delete all")
        self.command(f"stop when time > {time:.12g}")
        self.command("resume" if self.running else f"tran {TRAN_STEP} {TRAN_END:.12g} 0 {TRAN_MAX:.12g}")
        self.running = True

        (self.workdir / RECORD).unlink(missing_ok=True)
        self.command(f"wrdata {RECORD} {' '.join(VECTORS)}")
        data = read_wrdata(self.workdir / RECORD, ("time", *VECTORS))
        self.end = data["time"][-1]
        if self.end < time:
            raise TrimError(f"transient stopped at {self.end * 1e6:.4g} us, before {time * 1e6:.4g} us")
        return data

    def read(self, after, wait):
        """Settled differential output, read at least `wait` after the change or release at `after`."""
        target = after + wait
        for extended in range(EXTENSIONS + 1):
            data = self.run_to(target)
            instants = adc_instants(data["time"], data["v(track)"])
            instants = instants[instants > after]
            if instants.size < 2:
                raise TrimError(f"fewer than two ADC instants after {after * 1e6:.4g} us")
            held = held_sample(data["v(adctp)"], data["v(adcbp)"], data["v(adctn)"], data["v(adcbn)"])
            samples = sample_at(data["time"], held, instants)
            envelope = ring_envelope(instants, samples)
            if envelope <= SETTLE_TARGET * DC_GAIN or extended == EXTENSIONS:
                break
            # A quarter period keeps the stop clear of the falling track edge of the new read.
            target = instants[-1] + extension(envelope / DC_GAIN) + 0.25 * CLOCK_PERIOD

        last, final = samples[-2:]
        moved = final - last
        self.settle = max(self.settle, abs(moved))
        if abs(moved) > SETTLE_LIMIT * DC_GAIN:
            raise UnsettledRead(
                f"read at {instants[-1] * 1e6:.4g} us has not settled: "
                f"the output moved {moved * 1e6:.2f} uV over its last clock period"
            )
        return 0.5 * (last + final)

    def finish(self):
        if self.running:
            self.simulated += self.end
            self.running = False
            self.command("destroy all")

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


# PROCEDURE

def rounded_code(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def nearest_code(value):
    return max(-CODE_LIMIT, min(CODE_LIMIT, rounded_code(value)))


def verdict(wanted_code, verify, lsb):
    """Reasons for which a trimmed die fails, none for a die that passes."""
    reasons = []
    if abs(wanted_code) > CODE_LIMIT:
        reasons.append(f"the offset needs code {wanted_code:+d}, beyond the array's +/-{CODE_LIMIT}")
    limit = VERIFY_LIMIT * abs(lsb)
    if not abs(verify) <= limit:
        reasons.append(
            f"the verify read of {verify * 1e3 / DC_GAIN:+.4f} mV is further from zero than "
            f"{VERIFY_LIMIT:g} LSB ({limit * 1e3 / DC_GAIN:.4f} mV)"
        )
    return reasons


def same_conditions(temperature, vdd):
    return math.isclose(temperature, TRIM_TEMPERATURE, abs_tol=1e-9) and math.isclose(vdd, TRIM_VDD, abs_tol=1e-9)


def trim(session, temperature, vdd):
    """Trim at 27 C and 1.2 V in one transient, then read the trimmed output at the corner."""

    # UNTRIMMED READ
    session.start(TRIM_TEMPERATURE, TRIM_VDD, 0)
    untrimmed = session.read(RELEASE, AFTER_RESET)

    # PROBE AT THE NOMINAL ESTIMATE
    # The probe code is where the nominal LSB puts the trimmed output, so it usually serves as
    # the verify read too. A small probe measures the LSB coarsely, but the code that it sets is
    # small too, so the error stays within a code. An offset under half an LSB is probed one
    # code toward its trim.
    estimate = nearest_code(-untrimmed / (NOMINAL_LSB * DC_GAIN))
    if estimate == 0:
        estimate = 1 if untrimmed <= 0 else -1
    probe = session.read(session.change(estimate), planned_wait(estimate))

    # CODE
    lsb = (probe - untrimmed) / estimate
    if abs(lsb) < 0.25 * NOMINAL_LSB * DC_GAIN:
        raise TrimError(
            f"code {estimate} moved the output by {(probe - untrimmed) * 1e6:.2f} uV, "
            f"less than a quarter of its nominal {abs(estimate) * NOMINAL_LSB * 1e6:.0f} uV"
        )
    wanted = rounded_code(-untrimmed / lsb)
    code = nearest_code(-untrimmed / lsb)

    # VERIFY
    # Code zero is the untrimmed read, taken at the same conditions in the same transient.
    if code == estimate:
        verify = probe
    elif code == 0:
        verify = untrimmed
    else:
        verify = session.read(session.change(code), planned_wait(code - estimate))

    # VERDICT
    # A failing die leaves production here, so it has no corner read.
    reasons = verdict(wanted, verify, lsb)
    figures = {}
    if not reasons:
        if same_conditions(temperature, vdd):
            corner = verify
        else:
            session.start(temperature, vdd, code, changes=False)
            corner = session.read(RELEASE, AFTER_RESET)
        figures["offset_mv"] = 1e3 * abs(corner) / DC_GAIN
    session.finish()

    figures.update({
        "untrimmed_offset_mv": 1e3 * untrimmed / DC_GAIN,
        "verify_offset_mv": 1e3 * verify / DC_GAIN,
        "code": code,
        "lsb_mv": 1e3 * lsb / DC_GAIN,
        "settle_uv": 1e6 * session.settle / DC_GAIN,
        "sim_us": 1e6 * session.simulated,
        "passed": int(not reasons),
    })
    return figures, reasons


def verdict_line(reasons):
    if not reasons:
        return "verdict: pass"
    return "verdict: fail, " + "; ".join(reasons)


# COMMAND

def session_netlist(deck, header, netlist, title=TITLE):
    lines = deck.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT")).splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    if not any(line.strip() for line in lines):
        raise ValueError("the deck is empty")
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines, ".end"]) + "\n"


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
        figures, reasons = trim(session, temperature, vdd)
        text = format_figures(figures)
    except UnsettledRead as error:
        print(verdict_line([str(error)]))
        print(f"trim: {error}", file=sys.stderr)
        return 1
    except (ValueError, TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    print(text)
    print(verdict_line(reasons))
    if reasons:
        print(f"trim: the die fails, {'; '.join(reasons)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
