import numpy as np
import pytest

from measure import MeasureError
from measure.model import (kick_charges, kick_shifts, nodeset_lines, noise_rms, operating_point, pfd_timing, settling_constant,
                           slope_at_crossings)

PERIOD = 250e-12


def kicked_crossings(shift_of_phase, drift=0.0, kicks=20, spacing=8, cycles=200):
    """Crossings of an oscillator that drifts slowly and is delayed by shift_of_phase(phase) at each kick."""
    kick_times = 2e-9 + (np.arange(kicks) * spacing + np.arange(kicks) / kicks + 0.5 / kicks) * PERIOD
    numbers = np.arange(cycles)
    times = numbers * PERIOD + drift * numbers ** 2
    for kick in kick_times:
        phase = (kick % PERIOD) / PERIOD
        times = np.where(times > kick, times + shift_of_phase(phase), times)
    return times, kick_times


def test_kick_shifts_recover_known_isf():
    isf = lambda phase: 300e-15 * np.sin(2 * np.pi * phase) + 50e-15
    times, kicks = kicked_crossings(isf, drift=2e-17)
    shifts, phases = kick_shifts(times, kicks, 3.5 * PERIOD)
    planted = (kicks % PERIOD) / PERIOD
    # the planted phase ignores the delays already taken, which reach about 2 ps here
    assert np.allclose(phases, planted, atol=0.015)
    assert np.allclose(shifts, isf(planted), rtol=1e-3, atol=1e-18)


def test_kick_shifts_sign_follows_delay():
    later, kicks = kicked_crossings(lambda phase: 200e-15)
    earlier, _ = kicked_crossings(lambda phase: -200e-15)
    assert np.all(kick_shifts(later, kicks, 3.5 * PERIOD)[0] > 0)
    assert np.all(kick_shifts(earlier, kicks, 3.5 * PERIOD)[0] < 0)


def test_kick_shifts_reject_bad_input():
    times, kicks = kicked_crossings(lambda phase: 100e-15)
    with pytest.raises(MeasureError):
        kick_shifts(np.delete(times, 50), kicks, 3.5 * PERIOD)
    with pytest.raises(MeasureError):
        kick_shifts(times, kicks, 7.9 * PERIOD)
    garbled = times.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        kick_shifts(garbled, kicks, 3.5 * PERIOD)


def test_noise_rms_of_flat_density():
    frequency = np.geomspace(1e6, 1e10, 81)
    density = np.full_like(frequency, 3e-9)
    assert noise_rms(frequency, density, 1e6, 4e9) == pytest.approx(3e-9 * np.sqrt(4e9 - 1e6), rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        noise_rms(frequency, density, 1e5, 4e9)
    with pytest.raises(MeasureError):
        noise_rms(frequency, -density, 1e6, 4e9)


def test_slope_at_crossings_of_sine():
    time = np.linspace(0, 4e-9, 20001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert slope_at_crossings(time, value, 0.9) == pytest.approx(2 * np.pi * 1e9 * 0.5, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        slope_at_crossings(time, value, 2.0)


def pfd_wave(lead, delay, overlap, cycles=4, period=8e-9):
    time = np.arange(0, cycles * period, 1e-12)
    phase = time % period
    reference = np.where(phase >= 1e-9, 1.8, 0.0)
    up = np.where((phase >= 1e-9 + delay) & (phase < 1e-9 + lead + delay + overlap), 1.8, 0.0)
    down = np.where((phase >= 1e-9 + lead + delay) & (phase < 1e-9 + lead + delay + overlap), 1.8, 0.0)
    return time, reference, up, down


@pytest.mark.parametrize("delay, overlap", [(400e-12, 150e-12), (150e-12, 400e-12)])
def test_pfd_timing_known_widths(delay, overlap):
    time, reference, up, down = pfd_wave(0.5e-9, delay, overlap)
    found = pfd_timing(time, reference, up, down, 0.9)
    assert found[0] == pytest.approx(delay, rel=0.02, abs=0)
    assert found[1] == pytest.approx(overlap, rel=0.02, abs=0)


def test_pfd_timing_rejects_feedback_leading():
    # the pfd held on the other cycle: down from the feedback edge to the next reference edge
    time, reference, _, _ = pfd_wave(0.5e-9, 400e-12, 150e-12)
    phase = time % 8e-9
    up = np.where((phase >= 1.4e-9) & (phase < 1.55e-9), 1.8, 0.0)
    down = np.where((phase >= 1.75e-9) | (phase < 1.5e-9), 1.8, 0.0)
    with pytest.raises(MeasureError):
        pfd_timing(time, reference, up, down, 0.9)


def test_pfd_timing_allows_down_outlasting_up():
    # at ss the down chain releases about 0.3 ns after up, so down can be the longer pulse
    time, reference, up, _ = pfd_wave(0.5e-9, 400e-12, 150e-12)
    phase = time % 8e-9
    down = np.where((phase >= 1.9e-9) & (phase < 2.75e-9), 1.8, 0.0)
    found = pfd_timing(time, reference, up, down, 0.9)
    assert found[1] == pytest.approx(850e-12, rel=0.02, abs=0)


def test_pfd_timing_needs_down_pulses():
    time, reference, up, down = pfd_wave(0.5e-9, 400e-12, 150e-12)
    with pytest.raises(MeasureError):
        pfd_timing(time, reference, up, np.zeros_like(down), 0.9)
    # a feedback edge lost in the second cycle, as when the pfd is still resetting from power-up
    lost = np.where((time >= 8e-9) & (time < 16e-9), 0.0, down)
    with pytest.raises(MeasureError, match="no down pulse"):
        pfd_timing(time, reference, up, lost, 0.9)


@pytest.mark.parametrize("start_value", [0.0, 1.8])
def test_settling_constant_of_exponential(start_value):
    time = np.linspace(0, 6e-6, 6001)
    value = np.where(time < 0.5e-6, start_value,
                     0.9 + (start_value - 0.9) * np.exp(-(time - 0.5e-6) / 0.8e-6))
    tau, final = settling_constant(time, value, 0.5e-6)
    assert tau == pytest.approx(0.8e-6, rel=0.01, abs=0)
    assert final == pytest.approx(0.9, rel=0.01, abs=0)


def test_settling_constant_needs_a_settled_run():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settling_constant(time, time * 1e6, 0.0)


OPERATING_POINT = """outp = 1.145000000e+00
xbufp.gate = 8.812000000e-01
vdd#branch = -3.655430000e-03
m.xbufp.xn1.msky130_fd_pr__nfet_01v8#body = 4.714931e-11
vco_tank_gn1 = -2.500000000e-02
"""


def test_operating_point_reads_nodes_only():
    values = operating_point(OPERATING_POINT)
    assert sorted(values) == ["outp", "vco_tank_gn1", "xbufp.gate"]
    assert values["outp"] == pytest.approx(1.145, rel=1e-9, abs=0)
    assert values["vco_tank_gn1"] == pytest.approx(-0.025, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", "outp = 1.1\nxbufp.gate = high\n", "outp 1.1\n", "outp = nan\n",
                                  "vdd#branch = 1e-3\n"])
def test_operating_point_rejects_garbled_listing(text):
    with pytest.raises(MeasureError):
        operating_point(text)


def test_nodeset_lines_cover_every_node_but_skipped():
    values = {f"n{index:02d}": 0.1 * index for index in range(10)}
    lines = nodeset_lines(values, skip={"n03"}, per_line=4)
    assert lines[0].startswith(".nodeset v(n00)=0 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    settings = " ".join(line.split(" ", 1)[1] for line in lines).split()
    assert len(settings) == 9 and "v(n03)=0.3" not in settings
    assert "v(n09)=0.9" in settings and "v(n04)=0.4" in settings
    with pytest.raises(MeasureError):
        nodeset_lines({"n00": 0.0}, skip={"n00"})



def triangle_pulses(centres, charges, width, step):
    """Triangles of the given charges and base width at the centres, sampled every step."""
    time = np.arange(0.0, centres[-1] + 4 * width, step)
    current = np.zeros_like(time)
    for centre, charge in zip(centres, charges):
        current += 2 * charge / width * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)
    return time, current


def test_kick_charges_of_fine_triangles_in_both_orders():
    centres = np.array([20e-12, 60e-12])
    for charges in ([10e-15, 30e-15], [30e-15, 10e-15]):
        time, current = triangle_pulses(centres, charges, 5e-12, 0.01e-12)
        assert kick_charges(time, current, centres, 5e-12) == pytest.approx(charges, rel=1e-3, abs=0)


def test_kick_charges_follow_the_samples():
    # a 5 ps, 20 fC triangle seen only at its base and at 1.5 ps from it: 0.6 of its peak there
    peak = 8e-3
    time = np.array([0.0, 17.5e-12, 19e-12, 22.5e-12, 40e-12])
    current = np.array([0.0, 0.0, 0.6 * peak, 0.0, 0.0])
    charge = kick_charges(time, current, np.array([20e-12]), 5e-12, least=2)
    assert charge == pytest.approx([0.6 * 5e-12 * peak / 2], rel=1e-9, abs=0)


def test_kick_charges_reject_bad_input():
    centres = np.array([20e-12, 60e-12])
    time, current = triangle_pulses(centres, [20e-15, 20e-15], 5e-12, 0.1e-12)
    with pytest.raises(MeasureError):
        kick_charges(time, -current, centres, 5e-12)
    with pytest.raises(MeasureError):
        kick_charges(time, current, centres[::-1], 5e-12)
    with pytest.raises(MeasureError):
        kick_charges(time, current, np.array([20e-12, 1e-9]), 5e-12)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        kick_charges(time, garbled, centres, 5e-12)
    with pytest.raises(MeasureError):
        kick_charges(time[::60], current[::60], centres, 5e-12)
