import numpy as np
import pytest

from model.jitter import (JitterError, cycle_mean, figure_of_merit, frequency_grid, integrate, isf_diffusion,
                          jitter_cases, loop_shaping, nearest_point, oscillator_points, oscillator_shaping,
                          periodic_shift, phase_density, phase_noise_dbc, pulsed_density, pump_to_time,
                          random_walk, rate_noise, reference_shaping, sampled_white, shared_density, summed_amplitude,
                          upconverted_gain, voltage_to_rate, weighted_diffusion, worst_case)
from model.params import LoopParams
from model.zdomain import crossover, open_loop_gain

PHASES = np.arange(24) / 24


def test_cycle_mean_of_sine_square():
    assert cycle_mean(PHASES, np.sin(2 * np.pi * PHASES) ** 2) == pytest.approx(0.5, rel=1e-9, abs=0)
    shuffled = np.random.default_rng(1).permutation(24)
    assert cycle_mean(PHASES[shuffled], (1 + PHASES)[shuffled]) == pytest.approx(
        cycle_mean(PHASES, 1 + PHASES), rel=1e-12, abs=0)


@pytest.mark.parametrize("phases", [PHASES[:2], np.append(PHASES, 1.0), np.append(PHASES, PHASES[3])])
def test_cycle_mean_rejects_bad_phases(phases):
    with pytest.raises(JitterError):
        cycle_mean(phases, np.ones_like(phases))


def test_periodic_shift_by_half_a_cycle():
    values = np.sin(2 * np.pi * PHASES)
    assert np.allclose(periodic_shift(PHASES, values, 0.5), -values, atol=1e-12)


def test_white_noise_on_a_constant_isf():
    # 1 fs/fC everywhere and 1e-22 A^2/Hz: variance grows at 0.5e-22 s^2/s
    diffusion = isf_diffusion(PHASES, np.ones(24), np.full(24, 1e-22))
    assert diffusion == pytest.approx(0.5e-22, rel=1e-9, abs=0)
    with pytest.raises(JitterError):
        isf_diffusion(PHASES, np.ones(24), np.full(24, -1e-22))


def test_leeson_slope_and_known_level():
    # S_tau = 2 D / (2 pi f)^2; at 4 GHz and D = 1e-22 s^2/s, L(1 MHz) = (2 pi 4e9)^2 D / (2 pi 1e6)^2
    density = random_walk(np.array([1e6, 1e7]), 1e-22)
    noise = phase_noise_dbc(4e9, density)
    assert noise[0] - noise[1] == pytest.approx(20.0, rel=1e-9, abs=0)
    assert noise[0] == pytest.approx(10 * np.log10((4e9 / 1e6) ** 2 * 1e-22), rel=1e-9, abs=0)


def test_upconversion_cancels_for_odd_isf():
    isf = np.sin(2 * np.pi * PHASES)
    assert abs(upconverted_gain(PHASES, isf, np.ones(24))) < 1e-12
    assert upconverted_gain(PHASES, 1 + isf, np.ones(24)) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_figure_of_merit_known_answer():
    assert figure_of_merit(-110.0, 4e9, 1e6, 5e-3) == pytest.approx(-110 - 72.04 + 6.99, rel=1e-3, abs=0)
    with pytest.raises(JitterError):
        figure_of_merit(-110.0, 4e9, 1e6, 0.0)


def test_sampled_white_integrates_to_sigma():
    grid = np.linspace(1.0, 62.5e6, 1001)
    density = np.full_like(grid, sampled_white(125e6, 1e-12))
    assert np.sqrt(np.trapezoid(density, grid)) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_integrate_flat_density_and_band():
    grid = frequency_grid(125e6)
    assert grid[0] == pytest.approx(1e4, rel=1e-12, abs=0) and grid[-1] < 62.5e6
    assert integrate(grid, np.full_like(grid, 1e-30), 1e4, grid[-1]) == pytest.approx(
        np.sqrt(1e-30 * (62.5e6 - 1e4)), rel=1e-3, abs=0)
    with pytest.raises(JitterError):
        integrate(grid[10:], np.full(grid.size - 10, 1e-30), 1e4, grid[-1])


def test_loop_shaping_high_and_low_pass():
    params = LoopParams.plan()
    low, high = np.array([1e4]), np.array([50e6])
    reference_low, oscillator_low = loop_shaping(params, 125e6, 430e-6, 130e6, low)
    reference_high, oscillator_high = loop_shaping(params, 125e6, 430e-6, 130e6, high)
    assert reference_low[0] == pytest.approx(1.0, rel=1e-3, abs=0)
    assert oscillator_low[0] < 1e-4
    assert reference_high[0] < 0.05
    assert oscillator_high[0] == pytest.approx(1.0, rel=0.1, abs=0)


def test_pulsed_density_splits_white_and_flicker():
    density = np.array([1e-20, 1e-21, 1e-22])
    result = pulsed_density(density, 1e-22, 0.1)
    assert result[2] == pytest.approx(1e-23, rel=1e-9, abs=0)
    assert result[0] == pytest.approx(0.1 * 1e-22 + 0.01 * (1e-20 - 1e-22), rel=1e-9, abs=0)
    with pytest.raises(JitterError):
        pulsed_density(density, 1e-22, 0.0)


def test_weighted_diffusion_is_half_the_cycle_mean():
    assert weighted_diffusion(PHASES, np.full(24, 2e-22)) == pytest.approx(1e-22, rel=1e-9, abs=0)
    isf = 1 + np.sin(2 * np.pi * PHASES)
    assert isf_diffusion(PHASES, isf, np.full(24, 3e-22)) == pytest.approx(
        weighted_diffusion(PHASES, isf ** 2 * 3e-22), rel=1e-12, abs=0)
    with pytest.raises(JitterError):
        weighted_diffusion(PHASES, np.full(24, -1e-22))


def test_summed_amplitude_keeps_the_sign_of_correlated_sources():
    # one slow source into both nodes, at 1 and 3 units, or at 1 and -1 units, against weights 2 and -1
    isf_p, isf_n = np.array([2.0, 2.0, 2.0]), np.array([-1.0, -1.0, -1.0])
    density_p, density_n = np.array([1.0, 1.0, 1.0]), np.array([9.0, 1.0, 1.0])
    true = np.array([2 * 1 - 1 * 3, 2 * 1 - 1 * 1, 2 * 1 + 1 * 1])
    amplitude = summed_amplitude(isf_p, isf_n, density_p, density_n, true ** 2)
    assert np.allclose(amplitude, true, rtol=1e-12, atol=0)


def test_summed_amplitude_of_independent_sources_and_bad_input():
    # independent currents: the sum's density is the sum of the weighted densities
    amplitude = summed_amplitude(np.array([2.0]), np.array([1.0]), np.array([1.0]), np.array([4.0]),
                                 np.array([8.0]))
    assert amplitude[0] == pytest.approx(np.sqrt(8.0), rel=1e-12, abs=0)
    with pytest.raises(JitterError):
        summed_amplitude(np.ones(3), np.ones(3), np.ones(3), np.ones(3), np.ones(2))
    with pytest.raises(JitterError):
        summed_amplitude(np.ones(3), np.ones(3), np.ones(3), -np.ones(3), np.ones(3))


def test_correlated_states_cancel_in_the_upconversion():
    # half the cycle slows the edge and half speeds it by as much: no slow noise reaches the rate
    phases = np.arange(4) / 4
    isf_p, isf_n = np.array([1.0, 1.0, -1.0, -1.0]), np.zeros(4)
    amplitude = summed_amplitude(isf_p, isf_n, np.ones(4), np.ones(4), np.ones(4))
    assert abs(cycle_mean(phases, amplitude)) < 1e-12
    assert cycle_mean(phases, np.sqrt(np.ones(4))) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_pump_noise_to_time():
    # 1e-24 A^2/Hz over 500 uA of loop gain at 125 MHz: (1e-12 / 62.5e3)^2 = 2.56e-34 s^2/Hz
    assert pump_to_time(np.array([1e-24]), 500e-6, 125e6)[0] == pytest.approx(2.56e-34, rel=1e-9, abs=0)
    with pytest.raises(JitterError):
        pump_to_time(np.array([1e-24]), 0.0, 125e6)


def test_tuning_voltage_noise_to_phase_noise():
    # 1e-16 V^2/Hz on 100 MHz/V is 1 Hz^2/Hz of frequency noise, 1e-12 rad^2/Hz of phase at 1 MHz,
    # so L(1 MHz) = 5e-13, -123.01 dBc/Hz, whatever the carrier
    for f0 in (4e9, 3.9e9):
        rate = voltage_to_rate(np.array([1e-16]), 100e6, f0)
        assert rate[0] == pytest.approx((100e6 / f0) ** 2 * 1e-16, rel=1e-12, abs=0)
        assert phase_noise_dbc(f0, rate_noise(np.array([1e6]), rate))[0] == pytest.approx(
            -123.0103, rel=1e-5, abs=0)
    with pytest.raises(JitterError):
        voltage_to_rate(np.array([1e-16]), -100e6, 4e9)


def test_time_noise_to_phase():
    # 1e-33 s^2/Hz at 4 GHz: (2 pi 4e9)^2 1e-33 = 6.3165e-13 rad^2/Hz
    assert rate_noise(np.array([1e6]), np.array([1e-20]))[0] == pytest.approx(2.5330e-34, rel=1e-4, abs=0)
    assert phase_density(4e9, np.array([1e-33]))[0] == pytest.approx(6.3165e-13, rel=1e-4, abs=0)
    with pytest.raises(JitterError):
        phase_density(0.0, np.array([1e-33]))
    with pytest.raises(JitterError):
        phase_density(4e9, np.array([]))


def test_shaping_of_known_loop_gains():
    loops = np.array([1j, 2.0, 1000.0])
    assert np.allclose(reference_shaping(loops), [0.5, 4 / 9, (1000 / 1001) ** 2], rtol=1e-12, atol=0)
    assert np.allclose(oscillator_shaping(loops), [0.5, 1 / 9, (1 / 1001) ** 2], rtol=1e-12, atol=0)


def test_loop_shaping_at_crossover_and_with_twice_the_gain():
    # at the crossover |L| = 1, so both transfers are 1 / |1 + L|^2 = 1 / (2 - 2 cos(margin))
    params = LoopParams.plan()
    bandwidth, margin = crossover(lambda f: open_loop_gain(params, 125e6, 430e-6, 130e6, f), 1e3, 62.5e6)
    reference, oscillator = loop_shaping(params, 125e6, 430e-6, 130e6, np.array([bandwidth]))
    expected = 1 / (2 - 2 * np.cos(np.radians(margin)))
    assert reference[0] == pytest.approx(expected, rel=1e-3, abs=0)
    assert oscillator[0] == pytest.approx(expected, rel=1e-3, abs=0)
    # far inside the loop 1/(1+L) goes as 1/L, so twice the pump's gain is a quarter of the power
    _, single = loop_shaping(params, 125e6, 430e-6, 130e6, np.array([1e4]))
    _, double = loop_shaping(params, 125e6, 860e-6, 130e6, np.array([1e4]))
    assert double[0] / single[0] == pytest.approx(0.25, rel=1e-3, abs=0)


def lock_case(band, fref, vctrl, bandwidth, trim=15):
    return dict(band=band, fref=fref, vctrl=vctrl, trim=trim, kvco=150e6, gain=430e-6, bandwidth=bandwidth,
                margin=60.0)


CASES = [lock_case(4, 125e6, 0.594, 4.7e6), lock_case(5, 125e6, 0.789, 5.3e6), lock_case(6, 125e6, 0.979, 5.7e6),
         lock_case(7, 125e6, 1.239, 3.1e6), lock_case(6, 121.9e6, 0.495, 2.9e6), lock_case(9, 121.9e6, 1.112, 3.9e6),
         lock_case(2, 128.1e6, 0.639, 4.9e6), lock_case(5, 128.1e6, 1.360, 1.8e6),
         lock_case(9, 122.84e6, 1.449, 1.05e6), lock_case(8, 124.13e6, 1.449, 1.1e6),
         lock_case(5, 122.76e6, 0.351, 1.47e6), lock_case(3, 125.39e6, 0.351, 1.53e6)]


def picked(cases):
    return {(case["band"], round(case["fref"]), case["vctrl"]): case["reasons"] for case in cases}


def test_jitter_cases_picks_extremes_and_trip_neighbours():
    chosen = picked(jitter_cases(CASES, 0.351, 1.449))
    assert set(chosen) == {(9, 122840000, 1.449), (6, 125000000, 0.979), (6, 121900000, 0.495),
                           (9, 121900000, 1.112), (4, 125000000, 0.594), (7, 125000000, 1.239),
                           (2, 128100000, 0.639), (5, 128100000, 1.360)}
    assert chosen[(9, 122840000, 1.449)] == ["least bandwidth"]
    assert chosen[(6, 125000000, 0.979)] == ["greatest bandwidth"]
    assert chosen[(7, 125000000, 1.239)] == ["nearest the high trip at 125.0 MHz"]


def test_jitter_cases_in_any_order_and_once_each():
    forward = picked(jitter_cases(CASES, 0.351, 1.449))
    assert picked(jitter_cases(CASES[::-1], 0.351, 1.449)) == forward
    shuffled = [CASES[index] for index in np.random.default_rng(3).permutation(len(CASES))]
    assert picked(jitter_cases(shuffled, 0.351, 1.449)) == forward
    # one case that is both the narrowest loop and nearest the high trip at its reference is taken once
    narrow = CASES + [lock_case(9, 128.1e6, 1.44, 0.9e6)]
    chosen = picked(jitter_cases(narrow, 0.351, 1.449))
    assert chosen[(9, 128100000, 1.44)] == ["least bandwidth", "nearest the high trip at 128.1 MHz"]
    assert len(chosen) == 7


def test_jitter_cases_refuse_bad_input():
    with pytest.raises(JitterError):
        jitter_cases([], 0.351, 1.449)
    with pytest.raises(JitterError):
        jitter_cases([{key: value for key, value in CASES[0].items() if key != "gain"}] + CASES[1:], 0.351, 1.449)
    with pytest.raises(JitterError):
        jitter_cases(CASES[:1] + [dict(CASES[1], bandwidth=float("nan"))] + CASES[2:], 0.351, 1.449)
    with pytest.raises(JitterError):
        jitter_cases([case for case in CASES if case["fref"] != 128.1e6], 0.351, 1.449)
    with pytest.raises(JitterError):
        jitter_cases(CASES, 1.449, 0.351)


def test_oscillator_points_near_targets():
    points = oscillator_points(CASES, (0.351, 0.9, 1.449))
    # of the bands that lock at a trip, the narrowest loop
    assert points == [(5, 0.351), (6, 0.979), (9, 1.449)]
    assert oscillator_points(CASES[::-1], (0.351, 0.9, 1.449)) == points
    assert oscillator_points(CASES, (1.449,)) == [(9, 1.449)]
    assert oscillator_points([lock_case(6, 125e6, 0.9, 5e6), lock_case(7, 125e6, 1.2, 3e6)],
                             (0.351, 0.9, 1.449)) == [(6, 0.9), (7, 1.2)]
    with pytest.raises(JitterError):
        oscillator_points(CASES, ())


def test_nearest_point_and_worst_case():
    points = [(5, 0.351), (6, 0.979), (9, 1.449)]
    assert nearest_point(points, 0.6) == (5, 0.351)
    assert nearest_point(points, 1.3) == (9, 1.449)
    assert nearest_point(points[::-1], 0.665) == (5, 0.351)
    with pytest.raises(JitterError):
        nearest_point([], 0.9)
    assert worst_case([0.4e-12, 0.55e-12, 0.5e-12]) == 1
    assert worst_case([0.5e-12, 0.55e-12, 0.4e-12][::-1]) == 1
    with pytest.raises(JitterError):
        worst_case([])


def test_shared_density_keeps_the_correlation():
    # one source n in both: core = n, varactor = n, so core + w varactor has (1 + w)^2 of its density
    core, varactor = np.array([1.0]), np.array([1.0])
    both = np.array([9.0])
    for weight in (1.0, -1.0, 0.5, 2.0, 0.0):
        assert shared_density(core, varactor, both, 2.0, weight)[0] == pytest.approx(
            (1 + weight) ** 2, rel=1e-12, abs=1e-12)
    # independent: the densities add whatever the weight's sign
    for weight in (3.0, -3.0):
        assert shared_density(np.array([1.0]), np.array([4.0]), np.array([1 + 4 * 4.0]), 2.0, weight)[0] == (
            pytest.approx(1 + 4 * 9.0, rel=1e-12, abs=0))
    with pytest.raises(JitterError):
        shared_density(core, varactor, both, 0.0, 1.0)
    with pytest.raises(JitterError):
        shared_density(core, -varactor, both, 2.0, 1.0)
