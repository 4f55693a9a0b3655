import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.spice"))
MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s", re.IGNORECASE)
START = re.compile(r"^\s*let\s+(\w+)\s*=", re.IGNORECASE)


def unguarded_measures(text):
    """Measures whose vector was not given a start value since its last measure."""
    armed = set()
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        if match := START.match(line):
            armed.add(match.group(1).lower())
        elif match := MEASURE.match(line):
            name = match.group(1).lower()
            if name not in armed:
                found.append(f"line {number}: {line.strip()}")
            armed.discard(name)
    return found


# DECKS

@pytest.mark.parametrize("deck", DECKS, ids=[d.name for d in DECKS])
def test_every_measure_starts_from_a_value_that_marks_its_failure(deck):
    text = deck.read_text()
    assert unguarded_measures(text) == []
    if MEASURE.search(text) or re.search(r"^\s*meas\s", text, re.MULTILINE):
        assert re.search(r"^\s*quit 1\s*$", text, re.MULTILINE), f"{deck.name} has no error exit"


# THE CHECK ITSELF

def test_a_measure_without_a_start_value_is_found():
    text = "let a = 1\nmeas tran a find v(x) at=1u\nmeas tran a find v(x) at=2u\n"
    assert unguarded_measures(text) == ["line 3: meas tran a find v(x) at=2u"]


def test_start_values_are_matched_by_name():
    assert unguarded_measures("let a = 1\nlet b = 1\nmeas tran b avg v(x)\nmeas tran a avg v(y)\n") == []
    assert unguarded_measures("let b = 1\nmeas tran a avg v(x)\n") == ["line 2: meas tran a avg v(x)"]
    assert unguarded_measures("* let a = 1\nmeas tran a avg v(x)\n") == ["line 2: meas tran a avg v(x)"]


def test_a_failed_measure_keeps_its_start_value(tmp_path):
    # The guards rely on ngspice leaving a vector alone when its measure fails.
    deck = tmp_path / "guard.sp"
    deck.write_text(
        "guard\nv1 a 0 pulse(0 1 1u 1n 1n 1u 4u)\nr1 a 0 1k\n.control\ntran 10n 3u\n"
        "let late = 1e9\nmeas tran late find v(a) at=5u\nlet inside = 1e9\nmeas tran inside find v(a) at=1.5u\n"
        "echo \"late = $&late\"\necho \"inside = $&inside\"\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "late = 1e+09" in result.stdout.lower()
    assert "inside = 1" in result.stdout.lower()
