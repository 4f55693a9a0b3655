import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kimladder.measure import sample_at
from kimladder.trim import (
    AFTER_CHANGE,
    AFTER_RESET,
    CLOCK_PERIOD,
    PIN_EDGE,
    RELEASE,
    RING_DECAY,
    RING_PERIOD,
    SETTLE_TARGET,
    SLOT_PERIOD,
    SLOT_PHASE,
    TRAN_END,
    Session,
    TrimError,
    extension,
    nearest_code,
    pin_levels,
    pin_waveforms,
    planned_wait,
    ring_envelope,
    session_netlist,
    slot_after,
    verdict,
)
from kimladder.waveform import parse_figures, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STUB = CASES / "trim_stub.sp"
HEADER = CASES / "trim_stub_header.spice"
CELLS = CASES / "trim_stub_cells.spice"

# KNOWN ANSWERS OF THE STUB
OFFSET = 3.8  # mV
SLOPE = 0.32  # mV per code
BOW = 0.5e-3  # mV per code squared
PER_KELVIN = 0.01  # mV
PER_VOLT = 5.0  # mV
FIRST_READ = RELEASE + AFTER_RESET  # s


def stub_output(code, temperature=27.0, vdd=1.2, offset=OFFSET, slope=SLOPE):
    return offset + slope * code + BOW * code**2 + PER_KELVIN * (temperature - 27) + PER_VOLT * (vdd - 1.2)


def probe_read_end(probe):
    return slot_after(FIRST_READ) + planned_wait(probe)


def run_trim(tmp_path, deck=STUB, temperature="105", vdd="1.32", header=HEADER, extra=()):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_TEMP=temperature, SIGNOFF_VDD=vdd, SIGNOFF_NETLIST=str(CELLS), SIGNOFF_DIR=str(tmp_path))
    if header is not None:
        environment["SIGNOFF_HEADER"] = str(header)
    return subprocess.run(
        [sys.executable, "-m", "kimladder.trim", "--deck", str(deck), *extra],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def stub_variant(tmp_path, old, new):
    text = STUB.read_text()
    assert old in text
    deck = tmp_path / "variant.sp"
    deck.write_text(text.replace(old, new))
    return deck


# SCHEDULE

def test_planned_wait_grows_with_the_size_of_the_change():
    # 63 codes ring at 0.173 x 19.8 mV per period at the change, which decays to 2.53 uV in 59.9 us.
    assert planned_wait(63) == pytest.approx(59.86e-6, abs=0.02e-6)
    assert planned_wait(-63) == planned_wait(63)
    assert planned_wait(126) - planned_wait(63) == pytest.approx(RING_DECAY * math.log(2), rel=1e-9)
    assert planned_wait(1) == AFTER_CHANGE
    assert planned_wait(0, minimum=AFTER_RESET) == AFTER_RESET


def test_extension_rounds_up_to_whole_clock_periods():
    # e times the target takes one decay time, 8.3 us, so 17 periods
    assert extension(SETTLE_TARGET * math.e) == pytest.approx(17 * CLOCK_PERIOD, abs=1e-15)
    assert extension(SETTLE_TARGET * 1.001) == pytest.approx(CLOCK_PERIOD, abs=1e-15)
    assert extension(SETTLE_TARGET) == 0.0
    assert extension(0.0) == 0.0


def test_slots_follow_the_read():
    assert slot_after(FIRST_READ) == pytest.approx(43.01e-6, abs=1e-12)
    assert slot_after(45.1e-6) == pytest.approx(46.01e-6, abs=1e-12)
    assert slot_after(2e-6) == pytest.approx(42.01e-6, abs=1e-12)
    with pytest.raises(TrimError, match="no change slot"):
        slot_after(TRAN_END - 0.5e-6)


def test_slots_share_the_rising_edge_of_the_track():
    harness = (ROOT / "benches" / "harness.spice").read_text()
    match = re.search(r"^vtrack track 0 pulse\(0 \{vdd\} (\S+)n (\S+)n ", harness, re.MULTILINE)
    assert match, "no track pulse in the harness"
    assert SLOT_PHASE == pytest.approx(float(match.group(1)) * 1e-9, abs=1e-15)
    assert PIN_EDGE == pytest.approx(float(match.group(2)) * 1e-9, abs=1e-15)


# RING ENVELOPE

def adc_times(start, stop):
    return np.arange(start, stop, CLOCK_PERIOD)


def test_envelope_of_a_plain_decay_is_its_last_step():
    times = adc_times(2e-6, 42e-6)
    samples = 1e-3 * np.exp(-times / RING_DECAY)
    last_step = samples[-2] - samples[-1]
    assert ring_envelope(times, samples) == pytest.approx(last_step, rel=1e-9)
    assert ring_envelope(times, -samples) == pytest.approx(last_step, rel=1e-9)


def test_envelope_sees_a_ring_at_its_turning_point():
    # The last step is near zero, while the ring still moves 50 uV a period at its envelope.
    times = adc_times(2e-6, 42e-6)
    age = times - times[-1]
    steps = 50e-6 * np.exp(-age / RING_DECAY) * np.sin(2 * math.pi * age / RING_PERIOD)
    samples = np.cumsum(steps)
    assert abs(samples[-1] - samples[-2]) < 1e-18
    assert ring_envelope(times, samples) == pytest.approx(50e-6, rel=0.005)


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_envelope_takes_the_larger_carried_step_in_either_order(order):
    times = adc_times(2e-6, 42e-6)
    samples = np.zeros(times.size)
    early, late = times.size - 30, times.size - 5
    sizes = {"early first": (40e-6, 4e-6), "late first": (4e-6, 40e-6)}[order]
    samples[early:] += sizes[0]
    samples[late:] += sizes[1]
    carried = [sizes[0] * math.exp(-29 * CLOCK_PERIOD / RING_DECAY), sizes[1] * math.exp(-4 * CLOCK_PERIOD / RING_DECAY)]
    assert ring_envelope(times, samples) == pytest.approx(max(carried), rel=1e-9)


@pytest.mark.parametrize(
    "times, samples, message",
    [
        (adc_times(2e-6, 20e-6), None, "ringing period"),
        (adc_times(2e-6, 42e-6), "nan", "non-finite"),
        (adc_times(2e-6, 42e-6)[::-1], None, "increasing"),
        (adc_times(2e-6, 42e-6), "short", "shape"),
    ],
    ids=["shorter than a ring", "garbled sample", "time backwards", "missing samples"],
)
def test_envelope_rejects_short_or_garbled_records(times, samples, message):
    values = np.zeros(times.size)
    if samples == "nan":
        values[3] = float("nan")
    elif samples == "short":
        values = values[:-1]
    with pytest.raises(ValueError, match=message):
        ring_envelope(times, values)


# TRIM PINS

def test_pin_levels_carry_the_bits_and_the_sign():
    assert pin_levels(37, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 0.0]
    assert pin_levels(-37, 1.2) == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2]
    assert pin_levels(0, 1.08) == [0.0] * 7
    assert pin_levels(-63, 1.32) == [1.32] * 7


@pytest.mark.parametrize("code", [64, -64, 2.5])
def test_pin_levels_reject_codes_outside_the_array(code):
    with pytest.raises(ValueError, match="outside"):
        pin_levels(code, 1.2)


def test_pin_waveforms_change_at_the_slot_with_a_real_edge():
    slot = 50.01e-6
    waveforms = pin_waveforms([(0.0, 1), (slot, -2)], 1.2)
    sign = np.array(waveforms[6])
    bit0 = np.array(waveforms[0])
    bit1 = np.array(waveforms[1])
    assert list(sign[:2]) == [0.0, 0.0]
    corners = sign[2:].reshape(-1, 4)
    assert corners[0, 0] == pytest.approx(42.01e-6, abs=1e-12)
    assert corners[-1, 2] < TRAN_END
    np.testing.assert_allclose(np.diff(corners[:, 0]), SLOT_PERIOD, rtol=0, atol=1e-12)
    np.testing.assert_allclose(corners[:, 2] - corners[:, 0], PIN_EDGE, rtol=0, atol=1e-15)

    change = int(np.argmin(np.abs(corners[:, 0] - slot)))
    assert list(corners[change, [1, 3]]) == [0.0, 1.2]
    assert set(corners[:change, [1, 3]].ravel()) == {0.0}
    assert set(corners[change + 1:, [1, 3]].ravel()) == {1.2}
    assert list(bit0[2:].reshape(-1, 4)[change, [1, 3]]) == [1.2, 0.0]
    assert list(bit1[2:].reshape(-1, 4)[change, [1, 3]]) == [0.0, 1.2]


def test_pin_waveforms_fit_one_alter_command():
    # ngspice's alter takes about 1000 words and answers "too many args" beyond that.
    waveforms = pin_waveforms([(0.0, 0)], 1.2)
    assert max(len(waveform) for waveform in waveforms) + 5 <= 990


def test_pin_waveforms_without_slots_hold_one_level():
    assert pin_waveforms([(0.0, -5)], 1.08, slots=False) == [[0.0, v] for v in [1.08, 0.0, 1.08, 0.0, 0.0, 0.0, 1.08]]


@pytest.mark.parametrize(
    "changes, slots, message",
    [
        ([(0.0, 1), (50.2e-6, 2)], True, "not on a change slot"),
        ([(1e-6, 1)], True, "time 0"),
        ([], True, "time 0"),
        ([(0.0, 1), (50.01e-6, 2)], False, "need the change slots"),
    ],
    ids=["off the slots", "late start", "no code", "changes without slots"],
)
def test_pin_waveforms_reject_changes_they_cannot_draw(changes, slots, message):
    with pytest.raises(ValueError, match=message):
        pin_waveforms(changes, 1.2, slots)


# SESSION

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session")
    netlist = folder / "trim_session.sp"
    netlist.write_text(session_netlist(STUB.read_text(), HEADER, CELLS))
    session = Session(netlist, folder)
    yield session
    session.close()


@pytest.mark.parametrize(
    "code, temperature, vdd",
    [(0, 27.0, 1.2), (0, 105.0, 1.2), (0, 27.0, 1.32), (0, 0.0, 1.08), (-63, 27.0, 1.2), (17, 27.0, 1.2)],
)
def test_read_follows_code_temperature_and_supply(session, code, temperature, vdd):
    # The stub header says 105 C and 1.32 V, so each transient must set both itself.
    session.start(temperature, vdd, code, changes=False)
    value = session.read(RELEASE, AFTER_RESET)
    session.finish()
    assert value * 1e3 == pytest.approx(stub_output(code, temperature, vdd), abs=1e-6)


def test_codes_change_within_one_transient(session):
    session.start(27.0, 1.2, 0)
    assert session.read(RELEASE, AFTER_RESET) * 1e3 == pytest.approx(stub_output(0), abs=1e-6)
    for code, previous in ((17, 0), (-63, 17), (5, -63)):
        slot = session.change(code)
        assert session.read(slot, planned_wait(code - previous)) * 1e3 == pytest.approx(stub_output(code), abs=1e-6)
    session.finish()


def test_a_change_takes_effect_at_its_slot(session):
    # The stub follows its pins through a 1 us lag, so one microsecond after the slot the output
    # has moved 1 - 1/e of the step, and before the slot it has not moved at all.
    session.start(27.0, 1.2, 0)
    session.read(RELEASE, AFTER_RESET)
    slot = session.change(-20)
    session.read(slot, AFTER_CHANGE)
    session.finish()
    data = read_wrdata(session.workdir / "trim_record.data")
    output = 1e3 * (data["v(adctp)"] - data["v(adctn)"])
    before, after = sample_at(data["time"], output, [slot - 50e-9, slot + PIN_EDGE + 1e-6])
    old, new = stub_output(0), stub_output(-20)
    assert before == pytest.approx(old, abs=1e-6)
    assert after == pytest.approx(new + (old - new) / math.e, abs=0.01 * abs(new - old))


def test_simulated_time_counts_every_transient(session):
    before = session.simulated
    session.start(27.0, 1.2, 3, changes=False)
    session.read(RELEASE, AFTER_RESET)
    session.start(27.0, 1.2, 0)
    session.read(RELEASE, AFTER_RESET)
    slot = session.change(1)
    session.read(slot, AFTER_CHANGE)
    session.finish()
    expected = FIRST_READ + slot + AFTER_CHANGE
    assert session.simulated - before == pytest.approx(expected, abs=2 * CLOCK_PERIOD / 100)


def test_a_change_needs_a_running_transient(session):
    session.start(27.0, 1.2, 0)
    with pytest.raises(TrimError, match="running transient"):
        session.change(4)
    session.finish()


# PROCEDURE

def test_trim_at_a_hot_corner(tmp_path):
    result = run_trim(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    code = round(-OFFSET / SLOPE)
    assert code == -12
    verify = stub_output(code)
    corner = stub_output(code, 105.0, 1.32)
    assert figures["code"] == code
    assert figures["untrimmed_offset_mv"] == pytest.approx(OFFSET, abs=1e-5)
    assert figures["lsb_mv"] == pytest.approx(SLOPE + BOW * code, abs=1e-6)
    assert figures["verify_offset_mv"] == pytest.approx(verify, abs=1e-5)
    assert figures["offset_mv"] == pytest.approx(abs(corner), abs=1e-5)
    assert figures["settle_uv"] < 0.01
    assert figures["sim_us"] == pytest.approx(1e6 * (probe_read_end(code) + FIRST_READ), abs=0.02)
    assert figures["passed"] == 1
    assert list(figures) == ["offset_mv", "untrimmed_offset_mv", "verify_offset_mv", "code", "lsb_mv", "settle_uv", "sim_us", "passed"]
    assert result.stdout.splitlines()[-1] == "verdict: pass"


def test_trim_at_27c_and_1v2_uses_the_verify_read(tmp_path):
    result = run_trim(tmp_path, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["offset_mv"] == pytest.approx(abs(figures["verify_offset_mv"]), abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(stub_output(-12), abs=1e-5)
    assert figures["sim_us"] == pytest.approx(1e6 * probe_read_end(-12), abs=0.02)


@pytest.mark.parametrize("offset, code, wanted", [(-25.0, 63, 71), (25.0, -63, -87)])
def test_a_die_beyond_the_span_fails_at_the_clamped_code(tmp_path, offset, code, wanted):
    # The probe sits at the clamped code, where the stub's bow makes the LSB 0.3515 mV going up and
    # 0.2885 mV going down, so 25 mV asks for 71 and 87 codes.
    deck = stub_variant(tmp_path, "offset=3.8m", f"offset={offset}m")
    result = run_trim(tmp_path, deck=deck, temperature="0", vdd="1.08")
    assert result.returncode == 1
    figures = parse_figures(result.stdout)
    assert figures["code"] == code
    assert figures["passed"] == 0
    assert figures["verify_offset_mv"] == pytest.approx(stub_output(code, offset=offset), abs=1e-5)
    assert "offset_mv" not in figures
    assert figures["sim_us"] == pytest.approx(1e6 * probe_read_end(code), abs=0.02)
    verdict = result.stdout.splitlines()[-1]
    assert verdict.startswith("verdict: fail, the offset needs code ")
    assert f"code {wanted:+d}, beyond" in verdict
    assert "verify read" in verdict
    assert "the die fails" in result.stderr


@pytest.mark.parametrize("offset, code", [(0.17, -1), (-0.17, 1), (0.15, 0), (-0.15, 0)])
def test_an_offset_at_the_sign_boundary_passes_at_its_nearest_code(tmp_path, offset, code):
    # Half an LSB is 0.16 mV, so 0.17 mV takes a code of the other sign and 0.15 mV keeps code 0.
    deck = stub_variant(tmp_path, "offset=3.8m", f"offset={offset}m")
    result = run_trim(tmp_path, deck=deck, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["code"] == code
    assert figures["passed"] == 1
    assert figures["offset_mv"] == pytest.approx(abs(stub_output(code, offset=offset)), abs=1e-5)
    assert abs(figures["verify_offset_mv"]) <= 0.5 * figures["lsb_mv"]
    assert result.stdout.splitlines()[-1] == "verdict: pass"


def test_a_die_whose_verify_misses_fails(tmp_path):
    # A bowed array: the probe at -12 measures 0.2 mV a code, which sends the code to -19, where
    # the output is 3.8 - 6.08 + 3.61 = 1.33 mV, far over 0.75 of that LSB.
    deck = stub_variant(tmp_path, "slope=0.32m bow=0.5u", "slope=0.32m bow=10u")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 1
    figures = parse_figures(result.stdout)
    assert figures["lsb_mv"] == pytest.approx(0.32 - 0.01 * 12, abs=1e-6)
    assert figures["code"] == -19
    assert figures["verify_offset_mv"] == pytest.approx(3.8 - 0.32 * 19 + 0.01 * 361, abs=1e-5)
    assert figures["passed"] == 0
    assert "offset_mv" not in figures
    verdict = result.stdout.splitlines()[-1]
    assert verdict.startswith("verdict: fail, the verify read of +1.3")
    assert "beyond" not in verdict


@pytest.mark.parametrize("verify, lsb, fails", [(0.24e-3, 0.32e-3, False), (-0.24e-3, 0.32e-3, False), (0.241e-3, 0.32e-3, True), (-0.241e-3, 0.32e-3, True), (0.1e-3, -0.32e-3, False)])
def test_verify_limit_is_three_quarters_of_the_measured_lsb(verify, lsb, fails):
    assert bool(verdict(0, verify, lsb)) == fails


def test_verdict_names_each_reason():
    assert verdict(63, 0.0, 0.32e-3) == []
    reasons = verdict(-64, 0.5e-3, 0.32e-3)
    assert len(reasons) == 2
    assert "code -64" in reasons[0]
    assert "+0.5000 mV" in reasons[1]
    assert verdict(0, float("nan"), 0.32e-3)


def test_a_weak_array_takes_a_third_read_at_the_measured_code(tmp_path):
    deck = stub_variant(tmp_path, "slope=0.32m bow=0.5u", "slope=0.18m bow=0.5u")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    lsb = 0.18 + BOW * -12  # probe at -12, where the nominal LSB puts it
    code = -22  # -3.8 / 0.174 = -21.84
    assert figures["lsb_mv"] == pytest.approx(lsb, abs=1e-6)
    assert figures["code"] == code
    assert figures["verify_offset_mv"] == pytest.approx(stub_output(code, slope=0.18), abs=1e-5)
    assert figures["offset_mv"] == pytest.approx(abs(stub_output(code, 105.0, 1.32, slope=0.18)), abs=1e-5)
    verify_end = slot_after(probe_read_end(-12)) + planned_wait(code + 12)
    assert figures["sim_us"] == pytest.approx(1e6 * (verify_end + FIRST_READ), abs=0.02)


def test_a_small_offset_probes_its_own_code(tmp_path):
    # -0.5 mV is 1.52 nominal LSBs, so the probe is at 2, the measured LSB puts the code there too,
    # and the probe read serves as the verify read.
    deck = stub_variant(tmp_path, "offset=3.8m", "offset=-0.5m")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["lsb_mv"] == pytest.approx(SLOPE + BOW * 2, abs=1e-6)
    assert figures["code"] == 2
    assert figures["verify_offset_mv"] == pytest.approx(stub_output(2, offset=-0.5), abs=1e-5)
    assert figures["sim_us"] == pytest.approx(1e6 * (probe_read_end(2) + FIRST_READ), abs=0.02)


@pytest.mark.parametrize("offset, probe", [(0.1, -1), (-0.1, 1)])
def test_an_offset_under_half_an_lsb_probes_one_code_toward_its_trim(tmp_path, offset, probe):
    deck = stub_variant(tmp_path, "offset=3.8m", f"offset={offset}m")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["lsb_mv"] == pytest.approx(SLOPE + BOW * probe, abs=1e-6)
    assert figures["code"] == 0
    # Code zero takes the untrimmed read as its verify read, so the run ends with the probe.
    assert figures["verify_offset_mv"] == pytest.approx(offset, abs=1e-5)
    assert figures["verify_offset_mv"] == figures["untrimmed_offset_mv"]
    assert figures["sim_us"] == pytest.approx(1e6 * (probe_read_end(probe) + FIRST_READ), abs=0.02)


def test_a_ringing_release_extends_its_read(tmp_path):
    # The stub's 1 us lag turns a 20 mV tail into 22.7 mV, which at the first stop moves the output
    # 9.2 uV a period, so the read waits ln(9.2 / 2.53) x 8.3 us longer, rounded up to 22 periods.
    deck = stub_variant(tmp_path, "tail=0 ", "tail=20m ")
    result = run_trim(tmp_path, deck=deck, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    tail = 20e-3 * RING_DECAY / (RING_DECAY - 1e-6)
    first_stop = 41.7505e-6
    step = tail * math.exp(-first_stop / RING_DECAY) * (math.exp(CLOCK_PERIOD / RING_DECAY) - 1)
    periods = math.ceil(RING_DECAY * math.log(step / SETTLE_TARGET) / CLOCK_PERIOD)
    assert (step, periods) == (pytest.approx(9.22e-6, rel=0.01), 22)
    read = first_stop + periods * CLOCK_PERIOD
    residue = tail * math.exp(-(read - 0.5 * CLOCK_PERIOD) / RING_DECAY) * math.cosh(0.5 * CLOCK_PERIOD / RING_DECAY)
    assert figures["untrimmed_offset_mv"] == pytest.approx(OFFSET + 1e3 * residue, abs=1e-4)
    assert figures["settle_uv"] == pytest.approx(1e6 * step * math.exp(-periods * CLOCK_PERIOD / RING_DECAY), rel=0.01)
    assert figures["sim_us"] == pytest.approx(1e6 * (slot_after(read) + planned_wait(-12)), abs=0.02)


@pytest.mark.parametrize(
    "window, reads",
    [("drift_start=0 drift_stop=1", "every"), ("drift_start=0 drift_stop=60u", "first"), ("drift_start=60u drift_stop=1", "later")],
)
def test_settle_figure_is_the_worst_read(tmp_path, window, reads):
    # 3 uV a period is above the 2.53 uV target, so each read drifting so takes every extension,
    # and below the 5.06 uV limit, so every read settles. A die that drifts through every read
    # moves 0.26 mV between its probe and its verify read and fails that read's limit.
    deck = stub_variant(tmp_path, "drift=0 drift_start=0 drift_stop=1", f"drift=6 {window}")
    result = run_trim(tmp_path, deck=deck, temperature="27", vdd="1.2")
    if reads == "every":
        assert result.returncode == 1
        assert result.stdout.splitlines()[-1].startswith("verdict: fail, the verify read")
    else:
        assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["settle_uv"] == pytest.approx(3.0, abs=1e-3)


def test_node_names_in_the_initial_solution_are_not_errors(tmp_path):
    deck = stub_variant(tmp_path, "bcode code", "bcode error_sum")
    deck.write_text(deck.read_text().replace("v(code)", "v(error_sum)"))
    result = run_trim(tmp_path, deck=deck, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["code"] == -12


def test_nearest_code_rounds_half_away_from_zero_and_clamps():
    assert [nearest_code(x) for x in (2.5, -2.5, 2.49, -0.4, 70.2, -63.6)] == [3, -3, 2, 0, 63, -63]


# FAILURES

def test_unsettled_read_fails(tmp_path):
    deck = stub_variant(tmp_path, "drift=0 ", "drift=40 ")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode != 0
    assert "has not settled" in result.stderr
    assert "20.00 uV" in result.stderr
    assert result.stdout.startswith("verdict: fail, read at ")
    assert "has not settled" in result.stdout


def test_missing_header_fails(tmp_path):
    result = run_trim(tmp_path, header=None)
    assert result.returncode != 0
    assert "header" in result.stderr


def test_header_that_does_not_exist_fails(tmp_path):
    result = run_trim(tmp_path, extra=("--header", str(tmp_path / "absent.spice")))
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_missing_corner_fails(tmp_path):
    result = run_trim(tmp_path, temperature="")
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("boutn adctn 0", "boutn adctm 0", "adctn"),
        ("vsupply supply 0 {vdd}", "vsupply supply 0 {vdd}\nxmissing supply 0 kl_missing", "ngspice failed"),
        ("vtrimsign trim_sign", "vtrimsgn trim_sign", "vtrimsign"),
        ("slope=0.32m bow=0.5u", "slope=0 bow=0", "less than a quarter"),
        ("vtrack track 0 pulse(0 {vdd} 0 1n 1n 249n 500n)", "vtrack track 0 0", "track never goes high"),
    ],
    ids=["missing vector", "ngspice error", "missing trim pin", "trim array that does nothing", "no ADC instants"],
)
def test_broken_deck_fails(tmp_path, old, new, message):
    deck = stub_variant(tmp_path, old, new)
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_ngspice_crash_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nread line\nexit 3\n")
    (fake / "ngspice").chmod(0o755)
    environment_path = f"{fake}{os.pathsep}{os.environ['PATH']}"
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(PATH=environment_path, SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = subprocess.run(
        [sys.executable, "-m", "kimladder.trim", "--deck", str(STUB), "--header", str(HEADER),
         "--netlist", str(CELLS), "--workdir", str(tmp_path)],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "ngspice" in result.stderr and "exit code 3" in result.stderr


# SESSION NETLIST

def test_session_netlist_puts_the_header_and_cells_before_the_deck():
    deck = ".include $ROOT/circuit/kl_filter.spice\nxdut a b kl_filter\n.end\n"
    lines = session_netlist(deck, Path("/h.spice"), Path("/c.spice")).splitlines()
    assert lines == [
        "kimladder trim session",
        ".include /h.spice",
        ".include /c.spice",
        f".include {ROOT}/circuit/kl_filter.spice",
        "xdut a b kl_filter",
        ".end",
    ]


@pytest.mark.parametrize("deck", ["", "\n\n", "\n.end\n"])
def test_empty_deck_fails(deck):
    with pytest.raises(ValueError, match="empty"):
        session_netlist(deck, Path("/h.spice"), Path("/c.spice"))


def test_deck_with_a_title_line_fails(tmp_path):
    # A title line would land among the elements, where ngspice must reject it.
    deck = tmp_path / "titled.sp"
    deck.write_text("trim bench with a title\n" + STUB.read_text())
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_session_reports_an_error_of_its_own(session):
    with pytest.raises(TrimError, match="nosuch"):
        session.command("alterparam nosuch=1")

