import math

import numpy as np
import pytest

from kimladder import model, trim

F_DESIGN = 50e3


def resonator(coupling_delay=0.5, phases=None):
    """Two lossless integrators in a loop, designed for F_DESIGN at 2 MHz."""
    ratio = 2 * math.pi * F_DESIGN / model.F_CLOCK
    return model.Filter(
        integrating={1: 1e-12, 2: 1e-12},
        branches={(1, "input"): 1e-15, (1, "from_2"): ratio * 1e-12, (2, "from_1"): ratio * 1e-12},
        trim_parked=0.0,
        amplifiers={k: model.Amplifier(gain=1e12, transconductance=1e3, input_capacitance=0.0) for k in (1, 2)},
        switch_resistance=0.0,
        topology=((1, "input", "input", +1), (1, "from_2", 2, -1), (2, "from_1", 1, +1)),
        phases=phases or {1: 1, 2: 2},
        output=2,
        coupling_delay=coupling_delay,
    )


def resonance(filter_model, low=45e3, high=56e3):
    """Frequency where the loop's determinant is smallest on the unit circle."""
    def size(f):
        m, _ = model.system(filter_model, np.exp(2j * math.pi * f * model.T_CLOCK))
        return abs(np.linalg.det(m))

    freqs = np.linspace(low, high, 2201)
    best = freqs[np.argmin([size(f) for f in freqs])]
    for _ in range(60):
        left, right = best - 2.5, best + 2.5
        best = left if size(left) < size(right) else right
        best = min(np.linspace(best - 5, best + 5, 41), key=size)
    return best


# LDI MAPPING

def test_ldi_resonator_sits_where_the_sine_mapping_puts_it():
    expected = model.F_CLOCK / math.pi * math.asin(math.pi * F_DESIGN / model.F_CLOCK)
    assert expected == pytest.approx(50.05e3, abs=10)
    assert resonance(resonator()) == pytest.approx(expected, abs=3)


def test_resonator_is_not_at_the_continuous_design_frequency():
    assert abs(resonance(resonator()) - F_DESIGN) > 40


def test_direct_transform_peaks_where_ldi_stays_flat():
    ldi = model.ideal(model.read_filter())
    direct = model.replace(ldi, phases={k: 1 for k in range(1, 5)}, coupling_delay=1.0)
    band = np.linspace(0.0, 40e3, 81)
    ldi_db = 20 * np.log10(np.abs(model.ladder_response(ldi, band)))
    direct_db = 20 * np.log10(np.abs(model.ladder_response(direct, band)))
    assert np.max(ldi_db - ldi_db[0]) < 0.01
    assert np.max(direct_db - direct_db[0]) > 1.0


# THE DESIGNED LADDER

def test_designed_ladder_is_butterworth_at_fifty_kilohertz():
    # The input branch carries the raise for the source loading, which the input network takes back.
    ladder = model.ideal(model.read_filter())
    raise_db = -20 * math.log10(model.input_gain(ladder))
    assert 20 * math.log10(abs(model.ladder_response(ladder, [0.0])[0])) == pytest.approx(raise_db, abs=0.005)
    assert 20 * math.log10(model.dc_gain(ladder)) == pytest.approx(0.0, abs=0.005)
    gains = 20 * np.log10(np.abs(model.response(ladder, [40e3, 50e3, 60e3])))
    assert gains[1] == pytest.approx(-3.01, abs=0.05)
    assert gains[0] > gains[1] > gains[2]


def test_finite_gain_lowers_the_dc_gain():
    ladder = model.ideal(model.read_filter())
    lossy = model.with_amplifiers(ladder, gain=1e3)
    assert model.dc_gain(lossy) < model.dc_gain(ladder)
    assert model.dc_gain(lossy) > 0.98 * model.dc_gain(ladder)


def test_settling_error_is_the_exponential_of_the_window():
    ladder = model.with_amplifiers(model.read_filter(), transconductance=0.4e-3)
    for k in range(1, 5):
        tau = model.time_constant(ladder, k)
        assert model.settling_error(ladder, k) == pytest.approx(math.exp(-ladder.window / tau), rel=1e-12)
    slower = model.with_amplifiers(ladder, transconductance=0.2e-3)
    assert model.time_constant(slower, 1) > 1.5 * model.time_constant(ladder, 1)


def test_input_gain_is_the_sampled_rc_steady_state():
    # Without a sampling capacitor nothing is lost, and a 1 ns time constant against a 250 ns
    # phase leaves the node fully charged.
    assert model.sampling_loss(6e3, 66e-12, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert model.sampling_loss(1.0, 1e-12, 1e-12) == pytest.approx(0.0, abs=1e-9)
    # circuit/kl_ladder.txt raises the 0.8583 pF input branch by 0.967% for this loss.
    loss = model.sampling_loss(6e3, 66e-12, 0.8583e-12)
    assert loss / (1 - loss) == pytest.approx(0.00967, rel=0.01)


# NOISE

def first_order(c_integrating=2e-12, c_branch=0.5e-12):
    return model.Filter(
        integrating={1: c_integrating},
        branches={(1, "input"): c_branch, (1, "damping"): c_branch},
        trim_parked=0.0,
        amplifiers={1: model.Amplifier(gain=1e12, transconductance=1e3, input_capacitance=0.0)},
        switch_resistance=0.0,
        topology=((1, "input", "input", +1), (1, "damping", 1, -1)),
        phases={1: 1},
        output=1,
    )


def test_ktc_of_one_lowpass_matches_its_closed_form():
    # x[n] = a x[n-1] + q / (CI + C) with a = CI / (CI + C), and 4 kT C of charge from each of
    # the two branches, so the variance is 8 kT C / ((CI + C)^2 - CI^2) = 8 kT / (2 CI + C).
    section = first_order()
    freqs = np.linspace(0.0, model.F_CLOCK / 2, 20001)
    variance = np.trapezoid(model.noise_densities(section, freqs)["ktc"], freqs)
    expected = 8 * model.thermal(section) / (2 * 2e-12 + 0.5e-12)
    assert variance == pytest.approx(expected, rel=2e-3)


def test_ktc_falls_as_the_capacitors_grow():
    small, large = first_order(), first_order(c_integrating=4e-12, c_branch=1e-12)
    freqs = np.linspace(0.0, model.F_CLOCK / 2, 4001)
    ratio = np.trapezoid(model.noise_densities(small, freqs)["ktc"], freqs) / np.trapezoid(
        model.noise_densities(large, freqs)["ktc"], freqs
    )
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_amplifier_noise_grows_with_its_density():
    ladder = model.with_amplifiers(model.read_filter(), noise_white=1e-16, noise_flicker=1e-12)
    _, shares = model.band_noise(ladder)
    doubled = model.with_amplifiers(ladder, noise_white=2e-16, noise_flicker=2e-12)
    _, doubled_shares = model.band_noise(doubled)
    assert doubled_shares["ota1"] == pytest.approx(math.sqrt(2) * shares["ota1"], rel=1e-6)
    assert doubled_shares["ktc"] == pytest.approx(shares["ktc"], rel=1e-9)


def test_noise_grows_with_temperature():
    cold = model.read_filter()
    hot = model.replace(cold, temperature=378.15)
    assert model.band_noise(hot)[1]["ktc"] == pytest.approx(
        model.band_noise(cold)[1]["ktc"] * math.sqrt(378.15 / 300.15), rel=1e-9
    )


# OFFSET AND TRIM

def test_trim_code_moves_the_output_a_quarter_millivolt():
    ladder = model.ideal(model.read_filter())
    lsb = model.output_offset(ladder, 1) / model.dc_gain(ladder)
    assert lsb == pytest.approx(0.25e-3, rel=0.02)
    assert model.output_offset(ladder, -1) == pytest.approx(-model.output_offset(ladder, 1), rel=1e-9)


def test_offset_factors_agree_with_the_offset_budget():
    from kimladder.offset_budget import LADDER_TABLE, TRIM_NETLIST, ladder_branches, ladder_factors, trim_capacitance

    _, factors = ladder_factors(ladder_branches(LADDER_TABLE.read_text()), trim_capacitance(TRIM_NETLIST.read_text()))
    ladder = model.ideal(model.read_filter())
    for k in range(1, 5):
        alone = model.replace(ladder, amplifiers={
            i: model.replace(a, offset=1e-3 if i == k else 0.0) for i, a in ladder.amplifiers.items()
        })
        assert abs(model.output_offset(alone)) / model.dc_gain(ladder) / 1e-3 == pytest.approx(factors[k - 1], rel=0.01)


@pytest.mark.parametrize("offset", [2.7e-3, -2.7e-3, 0.4e-3, -0.4e-3])
def test_trim_procedure_on_the_model_lands_within_half_an_lsb(offset):
    ladder = model.ideal(model.read_filter())
    die = model.ModelDie(model.replace(ladder, amplifiers={
        k: model.replace(a, offset=offset if k == 1 else 0.0) for k, a in ladder.amplifiers.items()
    }))
    result, reasons = trim.trim(die, trim.TRIM_TEMPERATURE, trim.TRIM_VDD)
    assert reasons == []
    assert result["passed"] == 1
    assert abs(result["verify_offset_mv"]) <= 0.5 * 0.25 * 1.01
    assert math.copysign(1, result["code"]) == -math.copysign(1, result["untrimmed_offset_mv"])
    assert abs(result["untrimmed_offset_mv"]) > 0.9


def test_model_die_refuses_a_change_before_it_starts():
    with pytest.raises(model.ModelError):
        model.ModelDie(model.read_filter()).change(3)


# LARGE SIGNAL

def test_linear_amplifier_leaves_no_spur():
    assert model.sfdr_db(model.ideal(model.read_filter()), count=1024, cycles=5, lead=256) > 150


def test_doubling_a_cubic_term_costs_six_decibels():
    base = model.ideal(model.read_filter())

    def with_cubic(k):
        return model.with_amplifiers(base, transfer=(k, 0.0, 1e-4, 0.0))

    first = model.sfdr_db(with_cubic(1e-3), count=1024, cycles=5, lead=256)
    second = model.sfdr_db(with_cubic(2e-3), count=1024, cycles=5, lead=256)
    assert first - second == pytest.approx(6.02, abs=0.5)


def test_read_filter_fails_without_its_netlists(tmp_path):
    with pytest.raises(OSError):
        model.read_filter(tmp_path)


def test_netlist_capacitors_sum_parallel_devices():
    text = "xa a b cap_cmim w=10u l=10u\nxb b a cap_cmim w=10u l=10u\nxc a c cap_cmim w=5u l=5u\n"
    caps = model.netlist_capacitors(text)
    assert caps[("a", "b")] == pytest.approx(2 * (150e-15 + 40e-18 * 40), rel=1e-12)
    assert caps[("a", "c")] == pytest.approx(37.5e-15 + 40e-18 * 20, rel=1e-12)
