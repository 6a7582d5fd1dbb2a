import numpy as np
import pytest

from model.jitter import (JitterError, cycle_mean, figure_of_merit, frequency_grid, integrate,
                          isf_diffusion, loop_shaping, periodic_shift, phase_noise_dbc, pulsed_density,
                          random_walk, sampled_white, upconverted_gain)
from model.params import LoopParams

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
