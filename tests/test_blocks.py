import math

import numpy as np
import pytest

from kimladder import blocks


# TRANSFER CURVE

def sweep(gain=3000.0, cubic=0.0, limit=0.55):
    vo = np.linspace(-limit, limit, 221)
    vx = vo / gain + cubic * vo**3 + 37e-6
    return vo, vx


def test_transfer_fit_gives_the_gain_at_zero_output():
    gain, swing_gain, polynomial = blocks.transfer_fit(*sweep())
    assert gain == pytest.approx(3000.0, rel=1e-6)
    assert swing_gain == pytest.approx(3000.0, rel=1e-6)
    assert np.polyval(polynomial, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_transfer_fit_takes_the_smallest_gain_at_the_ends_of_the_swing():
    gain, swing_gain, _ = blocks.transfer_fit(*sweep(gain=3000.0, cubic=1e-3))
    assert gain == pytest.approx(3000.0, rel=1e-6)
    assert 1 / swing_gain == pytest.approx(1 / 3000.0 + 3 * 1e-3 * 0.4**2, rel=1e-6)


def test_transfer_fit_refuses_a_short_sweep():
    with pytest.raises(blocks.BlockError):
        blocks.transfer_fit(*sweep(limit=0.3))


def test_transfer_fit_refuses_a_folded_curve():
    vo, vx = sweep()
    vo = vo.copy()
    vo[100] = vo[99]
    with pytest.raises(blocks.BlockError):
        blocks.transfer_fit(vo, vx)


def test_transfer_fit_refuses_an_inverted_amplifier():
    vo, vx = sweep()
    with pytest.raises(blocks.BlockError):
        blocks.transfer_fit(vo, -vx)


# NOISE

def test_noise_fit_separates_white_and_flicker():
    freqs = np.geomspace(10, 10e6, 61)
    density = 2e-16 + 1.5e-11 / freqs
    white, flicker = blocks.noise_fit(freqs, density)
    assert white == pytest.approx(2e-16 + 1.5e-17, rel=1e-3)
    band = (freqs >= 100) & (freqs <= 50e3)
    excess = np.trapezoid(density[band] - white, freqs[band])
    assert flicker * math.log(freqs[band][-1] / freqs[band][0]) == pytest.approx(excess, rel=1e-9)
    assert flicker == pytest.approx(1.5e-11, rel=0.1)


@pytest.mark.parametrize("density", [np.full(61, -1e-16), np.full(61, np.nan), np.full(5, 1e-16)])
def test_noise_fit_refuses_a_garbled_density(density):
    with pytest.raises(blocks.BlockError):
        blocks.noise_fit(np.geomspace(10, 10e6, density.size), density)


# PRINTED FIGURES

def test_figures_reads_the_block_lines():
    text = "Circuit: x\nblock_gm = 4.35e-04\nblock_input_capacitance = 7.4E-13\n"
    assert blocks.figures(text, ("gm", "input_capacitance")) == {"gm": 4.35e-4, "input_capacitance": 7.4e-13}


def test_figures_refuses_a_missing_line():
    with pytest.raises(blocks.BlockError):
        blocks.figures("block_gm = 1e-3\n", ("gm", "input_capacitance"))


def test_figures_refuses_a_zero():
    with pytest.raises(blocks.BlockError):
        blocks.figures("block_gm = 0\n", ("gm",))


def test_figures_refuses_a_garbled_value():
    with pytest.raises(blocks.BlockError):
        blocks.figures("block_gm = \n", ("gm",))


# DECKS

def test_decks_include_the_header_and_netlist_first():
    for deck in (blocks.ota_deck, blocks.gm_deck, blocks.passives_deck):
        lines = deck("/h/header.spice", "/n/cells.spice").splitlines()
        assert lines[1] == ".include /h/header.spice"
        assert lines[2] == ".include /n/cells.spice"
        assert lines[-1] == ".end"
