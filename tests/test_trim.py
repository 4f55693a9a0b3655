import os
import subprocess
import sys
from pathlib import Path

import pytest

from kimladder.trim import TRAN_STOP, Session, TrimError, nearest_code, session_netlist
from kimladder.waveform import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STUB = CASES / "trim_stub.sp"
HEADER = CASES / "trim_stub_header.spice"
CELLS = CASES / "trim_stub_cells.spice"

# KNOWN ANSWERS OF THE STUB
OFFSET = 3.1  # mV
SLOPE = 0.26  # mV per code
BOW = 0.5e-3  # mV per code squared
PER_KELVIN = 0.01  # mV
PER_VOLT = 5.0  # mV


def stub_output(code, temperature=27.0, vdd=1.2, offset=OFFSET):
    return offset + SLOPE * code + BOW * code**2 + PER_KELVIN * (temperature - 27) + PER_VOLT * (vdd - 1.2)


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
    # The stub header says 105 C and 1.32 V, so each read must set both itself.
    value = session.read(code, temperature, vdd)
    assert value * 1e3 == pytest.approx(stub_output(code, temperature, vdd), abs=1e-6)


def test_simulated_time_counts_every_read(session):
    before = session.simulated
    session.read(0, 27.0, 1.2)
    assert (session.simulated - before) == pytest.approx(TRAN_STOP, abs=1e-15)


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
    assert figures["sim_us"] == pytest.approx(3 * TRAN_STOP * 1e6, abs=1e-6)
    assert list(figures) == ["offset_mv", "untrimmed_offset_mv", "verify_offset_mv", "code", "lsb_mv", "sim_us"]


def test_trim_at_27c_and_1v2_uses_the_verify_read(tmp_path):
    result = run_trim(tmp_path, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["offset_mv"] == pytest.approx(abs(figures["verify_offset_mv"]), abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(stub_output(-12), abs=1e-5)
    assert figures["sim_us"] == pytest.approx(2 * TRAN_STOP * 1e6, abs=1e-6)


def test_code_is_clamped_to_the_array(tmp_path):
    deck = stub_variant(tmp_path, "offset=3.1m", "offset=-20m")
    result = run_trim(tmp_path, deck=deck, temperature="0", vdd="1.08")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["code"] == 63
    assert figures["verify_offset_mv"] == pytest.approx(stub_output(63, offset=-20.0), abs=1e-5)
    assert figures["offset_mv"] == pytest.approx(abs(stub_output(63, 0.0, 1.08, offset=-20.0)), abs=1e-5)


def test_a_weak_array_takes_a_third_read_at_the_measured_code(tmp_path):
    deck = stub_variant(tmp_path, "slope=0.26m bow=0.5u", "slope=0.15m bow=0.5u")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    lsb = 0.15 + BOW * -12  # probe at -12, where the nominal LSB puts it
    code = -22  # -3.1 / 0.144 = -21.53
    assert figures["lsb_mv"] == pytest.approx(lsb, abs=1e-6)
    assert figures["code"] == code
    assert figures["verify_offset_mv"] == pytest.approx(OFFSET + 0.15 * code + BOW * code**2, abs=1e-5)
    assert figures["sim_us"] == pytest.approx(4 * TRAN_STOP * 1e6, abs=1e-6)


def test_a_small_offset_probes_eight_codes_away(tmp_path):
    deck = stub_variant(tmp_path, "offset=3.1m", "offset=-0.4m")
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["lsb_mv"] == pytest.approx(SLOPE + BOW * 8, abs=1e-6)
    assert figures["code"] == 2
    assert figures["sim_us"] == pytest.approx(4 * TRAN_STOP * 1e6, abs=1e-6)


def test_node_names_in_the_initial_solution_are_not_errors(tmp_path):
    deck = stub_variant(tmp_path, "diff", "error_sum")
    result = run_trim(tmp_path, deck=deck, temperature="27", vdd="1.2")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["code"] == -12


def test_nearest_code_rounds_half_away_from_zero_and_clamps():
    assert [nearest_code(x) for x in (2.5, -2.5, 2.49, -0.4, 70.2, -63.6)] == [3, -3, 2, 0, 63, -63]


# FAILURES

def test_unsettled_read_fails(tmp_path):
    result = run_trim(tmp_path, deck=CASES / "trim_stub_unsettled.sp")
    assert result.returncode != 0
    assert "has not settled" in result.stderr
    assert result.stdout == ""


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
        ("boutn outn 0", "boutn outm 0", "outn"),
        ("vsupply supply 0 {vdd}", "vsupply supply 0 {vdd}\nxmissing supply 0 kl_missing", "ngspice failed"),
        ("slope=0.26m bow=0.5u", "slope=0 bow=0", "less than a quarter"),
    ],
    ids=["missing vector", "ngspice error", "trim array that does nothing"],
)
def test_broken_deck_fails(tmp_path, old, new, message):
    deck = stub_variant(tmp_path, old, new)
    result = run_trim(tmp_path, deck=deck)
    assert result.returncode != 0
    assert message in result.stderr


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
