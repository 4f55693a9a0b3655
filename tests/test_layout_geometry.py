import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from geometry import latchup_distance, wide_space  # noqa: E402


def region(*boxes):
    return db.Region([db.Box(*box) for box in boxes])


# LATCH-UP DISTANCE

def test_latchup_far_corner():
    # tie at x 0..1 um, N+ from 5 to 7 um and 0 to 1 um high: the far corner is 6 um away
    activ = region((0, 0, 1000, 1000), (5000, 0, 7000, 1000))
    psd = region((-100, -100, 1100, 1100))
    assert latchup_distance(activ, psd, db.Region()) == pytest.approx(6000, abs=1)


def test_latchup_diagonal():
    activ = region((0, 0, 1000, 1000), (4000, 5000, 5000, 6000))
    psd = region((0, 0, 1000, 1000))
    assert latchup_distance(activ, psd, db.Region()) == pytest.approx(math.hypot(4000, 5000), abs=1)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_worst_of_two(order):
    near, far = (2000, 0, 3000, 1000), (12000, 0, 13000, 1000)
    areas = [near, far] if order == 0 else [far, near]
    activ = region((0, 0, 1000, 1000), *areas)
    psd = region((0, 0, 1000, 1000))
    assert latchup_distance(activ, psd, db.Region()) == pytest.approx(12000, abs=1)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_nearest_tie(order):
    # N+ from 4 to 12 um between ties ending at 1 and starting at 20 um: each point takes its
    # nearer tie, so the worst point is at 10.5 um, 9.5 um from both
    ties = [(0, 0, 1000, 1000), (20000, 0, 21000, 1000)]
    activ = region(*(ties if order == 0 else ties[::-1]), (4000, 0, 12000, 1000))
    psd = region(*ties)
    assert latchup_distance(activ, psd, db.Region()) == pytest.approx(9500, abs=1)


def test_latchup_ignores_nwell_and_ties():
    activ = region((0, 0, 1000, 1000), (30000, 0, 31000, 1000), (40000, 0, 41000, 1000))
    psd = region((0, 0, 1000, 1000), (40000, 0, 41000, 1000))
    nwell = region((29000, -1000, 32000, 2000))
    assert latchup_distance(activ, psd, nwell) == 0


def test_latchup_without_tie_fails():
    with pytest.raises(ValueError):
        latchup_distance(region((0, 0, 1000, 1000)), db.Region(), db.Region())


# WIDE-LINE SPACE

def test_wide_beside_narrow():
    metal = region((0, 0, 10000, 1000), (0, 1300, 10000, 1500))
    assert wide_space(metal, 390, 1000) == 300


def test_short_run_not_counted():
    metal = region((0, 0, 10000, 1000), (0, 1300, 800, 1500))
    assert wide_space(metal, 390, 1000) is None


def test_narrow_lines_not_counted():
    metal = region((0, 0, 10000, 300), (0, 550, 10000, 850))
    assert wide_space(metal, 390, 1000) is None


def test_two_wide_lines_facing():
    metal = region((0, 0, 10000, 1000), (0, 1250, 10000, 2250))
    assert wide_space(metal, 390, 1000) == 250


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_of_two(order):
    lines = [(0, 1400, 10000, 1600), (0, -500, 10000, -300)]
    metal = region((0, 0, 10000, 1000), *(lines if order == 0 else lines[::-1]))
    assert wide_space(metal, 390, 1000) == 300


def test_ten_micron_rule():
    # 12 um wide with 0.6 um beside it over 20 um of run, and 0.5 um over only 5 um
    metal = region((0, 0, 20000, 12000), (0, 12600, 20000, 12800), (0, -500, 5000, -300))
    assert wide_space(metal, 10000, 10000) == 600
