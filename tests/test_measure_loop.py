import numpy as np
import pytest

from measure import MeasureError
from measure.loop import average_power, settled_errors, solve_lock

PERIOD = 8e-9


def edges(count, offset=0.0):
    return np.arange(count) * PERIOD + 1e-9 + offset


def test_settled_errors_sign_and_window():
    ref = edges(40)
    fb = ref + 30e-12
    fb[-5:] -= 80e-12
    used, errors = settled_errors(ref, fb, stop=ref[-1] + 5e-9, period=PERIOD, cycles=32)
    assert used.size == 32
    assert used[-1] == ref[-1]
    assert errors[0] == pytest.approx(30e-12, abs=0, rel=1e-6)
    assert errors[-1] == pytest.approx(-50e-12, abs=0, rel=1e-6)


def test_settled_errors_drops_edges_near_the_end():
    ref = edges(40)
    fb = ref - 20e-12
    used, _ = settled_errors(ref, fb, stop=ref[-1] + 1e-9, period=PERIOD, cycles=32)
    assert used[-1] == ref[-2]


def test_settled_errors_needs_enough_edges():
    ref = edges(20)
    with pytest.raises(MeasureError):
        settled_errors(ref, ref, stop=ref[-1] + PERIOD, period=PERIOD)
    with pytest.raises(MeasureError):
        settled_errors(edges(40), edges(3), stop=edges(40)[-1] + PERIOD, period=PERIOD)
    with pytest.raises(MeasureError):
        settled_errors(edges(40), [np.nan] * 40, stop=1e-6, period=PERIOD)


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -2e-3, -6e-3)
    assert average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(7.2e-3, rel=0.02, abs=0)
    assert average_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(10.8e-3, rel=1e-6, abs=0)


def test_average_power_rejects_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(100), 1.8, 0, 5e-9)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(101), 1.8, 0, 20e-9)
    with pytest.raises(MeasureError):
        average_power(time, np.full(101, np.nan), 1.8, 0, 5e-9)


def test_solve_lock_rising_and_falling():
    values = np.array([0.7, 0.9, 1.1])
    rising = 4.0e9 + 130e6 * (values - 0.95)
    root, gain = solve_lock(values, rising, 4.0e9)
    assert root == pytest.approx(0.95, abs=1e-6, rel=1e-6)
    assert gain == pytest.approx(130e6, rel=1e-6, abs=0)
    root, gain = solve_lock(values[::-1], rising[::-1], 4.0e9)
    assert root == pytest.approx(0.95, abs=1e-6, rel=1e-6)
    falling = 4.0e9 - 130e6 * (values - 0.8)
    root, gain = solve_lock(values, falling, 4.0e9)
    assert root == pytest.approx(0.8, abs=1e-6, rel=1e-6)
    assert gain == pytest.approx(-130e6, rel=1e-6, abs=0)


def test_solve_lock_rejects_bad_curves():
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9], [3.9e9, 4.0e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.9e9, 4.1e9, 3.95e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.0e9, 3.01e9, 3.02e9], 4.0e9)
    with pytest.raises(MeasureError):
        solve_lock([0.7, 0.9, 1.1], [3.0e9, np.nan, 3.02e9], 4.0e9)


from measure.loop import (agreement_pct, capacitance_fit, count_error, divider_delay_from_runs, drift,
                          edge_lock_point, filter_fit, net_charge, opposes, pulse_overlap, cycle_charges,
                          lock_offset, period_at, settled_frequency, step_delay, tuning_fit)


def sine(frequency, stop, points_per_cycle=50, start_frequency=None):
    time = np.arange(0, stop, 1 / (points_per_cycle * frequency))
    if start_frequency is None:
        return time, np.sin(2 * np.pi * frequency * time)
    # frequency moving linearly from start_frequency to frequency over the run
    rate = (frequency - start_frequency) / stop
    return time, np.sin(2 * np.pi * (start_frequency * time + 0.5 * rate * time ** 2))


def test_settled_frequency_known_and_moving():
    time, value = sine(4e9, 10e-9)
    assert settled_frequency(time, value, 2e-9, 8e-9, 5e-4) == pytest.approx(4e9, rel=1e-4, abs=0)
    time, value = sine(4.04e9, 10e-9, start_frequency=3.96e9)
    with pytest.raises(MeasureError):
        settled_frequency(time, value, 2e-9, 8e-9, 5e-4)
    with pytest.raises(MeasureError):
        settled_frequency(time, value[:-1], 2e-9, 8e-9, 5e-4)


def test_step_delay_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    source = (np.sin(2 * np.pi * 125e6 * time) > 0).astype(float)
    output = (np.sin(2 * np.pi * 125e6 * (time - 150e-12)) > 0).astype(float)
    assert step_delay(time, source, output, 0.5) == pytest.approx(150e-12, rel=0.02, abs=0)
    with pytest.raises(MeasureError):
        step_delay(time, source, np.zeros_like(time), 0.5)


def divider_run(frequency, delay, count=6, first=20):
    """Input crossings from t = 0 and output edges clocked by every 64th half cycle from the first one."""
    half = 0.5 / frequency
    inputs = np.arange(0, (first + 64 * count + 8)) * half
    outputs = inputs[first + 64 * np.arange(count)] + delay
    return inputs, outputs


def test_divider_delay_from_runs_known_answer():
    for delay in (515e-12, 130e-12):
        first = divider_run(4e9, delay)
        second = divider_run(3.6e9, delay + 2e-12)
        assert divider_delay_from_runs(first, second, 4e9, 3.6e9) == pytest.approx(delay, rel=0.01, abs=0)


def test_divider_delay_from_runs_rejects_a_walking_count():
    first = divider_run(4e9, 515e-12)
    inputs, outputs = divider_run(3.6e9, 515e-12)
    outputs = outputs.copy()
    outputs[3] += 0.5 / 3.6e9
    with pytest.raises(MeasureError):
        divider_delay_from_runs(first, (inputs, outputs), 4e9, 3.6e9)
    with pytest.raises(MeasureError):
        divider_delay_from_runs(first, (inputs[:2], outputs), 4e9, 3.6e9)


def test_capacitance_fit_known_and_not_a_capacitor():
    hertz = np.array([0.5e6, 1e6, 2e6])
    assert capacitance_fit(hertz, 2 * np.pi * hertz * 0.3e-12) == pytest.approx(0.3e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        capacitance_fit(hertz, np.full(3, 1e-6))
    with pytest.raises(MeasureError):
        capacitance_fit(hertz, -2 * np.pi * hertz * 0.3e-12)


def test_filter_fit_known_answer():
    hertz = np.geomspace(1e3, 1e10, 71)
    omega = 2 * np.pi * hertz
    admittance = 1j * omega * 0.5e-12 + 1 / (1e4 + 1 / (1j * omega * 30e-12))
    r, c1, c2 = filter_fit(hertz, admittance.real, admittance.imag)
    assert r == pytest.approx(1e4, rel=1e-3, abs=0)
    assert c1 == pytest.approx(30e-12, rel=1e-3, abs=0)
    assert c2 == pytest.approx(0.5e-12, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        filter_fit(hertz, np.zeros_like(hertz), admittance.imag)
    with pytest.raises(MeasureError):
        filter_fit(hertz[:5], admittance.real[:5], admittance.imag[:5])


def test_tuning_fit_through_points_and_monotonic():
    levels = [0.4, 0.6, 1.2, 1.4]
    frequencies = [3.85e9 + 170e6 * (v - 0.4) - 30e6 * (v - 0.4) ** 2 for v in levels]
    coefficients = tuning_fit(levels, frequencies, 0.9)
    assert coefficients[0] == pytest.approx(3.85e9 + 170e6 * 0.5 - 30e6 * 0.25, rel=1e-9, abs=0)
    assert coefficients[1] == pytest.approx(170e6 - 60e6 * 0.5, rel=1e-6, abs=0)
    assert np.polyval(coefficients[::-1], 0.6 - 0.9) == pytest.approx(frequencies[1], rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        tuning_fit(levels, [3.9e9, 4.0e9, 3.95e9, 4.1e9], 0.9)
    with pytest.raises(MeasureError):
        tuning_fit(levels, frequencies[:3], 0.9)


def test_edge_lock_point_nearest_nominal_in_either_order():
    frequencies = {3: 4.12e9, 4: 4.05e9, 5: 3.98e9, 6: 3.92e9}
    for order in (frequencies, dict(reversed(list(frequencies.items())))):
        band, fref = edge_lock_point(order, 32, (121.9e6, 128.1e6), 125e6)
        assert band == 5
        assert fref == pytest.approx(3.98e9 / 32, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        edge_lock_point({0: 4.5e9}, 32, (121.9e6, 128.1e6), 125e6)
    with pytest.raises(MeasureError):
        edge_lock_point({0: np.nan}, 32, (121.9e6, 128.1e6), 125e6)


def test_drift_of_a_settling_error():
    ramp = -26e-12 + 0.1e-12 * np.arange(200)
    assert drift(ramp, 32) == pytest.approx(3.2e-12, rel=1e-9, abs=0)
    assert drift(ramp[::-1], 32) == pytest.approx(3.2e-12, rel=1e-9, abs=0)
    step = np.concatenate((np.zeros(32), np.full(32, 3e-12)))
    assert drift(step, 32) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert drift(step[::-1], 32) == pytest.approx(3e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        drift(np.zeros(63), 32)
    with pytest.raises(MeasureError):
        drift(np.full(64, np.nan), 32)


def test_pulse_overlap_known_answer():
    time = np.linspace(0, 24e-9, 24001)
    phase = time % 8e-9
    up = ((phase > 1e-9) & (phase < 2.0e-9)).astype(float)
    down = ((phase > 1.3e-9) & (phase < 2.0e-9)).astype(float)
    assert pulse_overlap(time, up, down, 0.5) == pytest.approx(0.7e-9, rel=0.01, abs=0)
    assert pulse_overlap(time, down, up, 0.5) == pytest.approx(0.7e-9, rel=0.01, abs=0)
    with pytest.raises(MeasureError):
        pulse_overlap(time, up, np.zeros_like(time), 0.5)


def test_agreement_pct_known_and_sign_free():
    simulated = np.array([200e-12, 120e-12, 40e-12, -10e-12])
    modelled = np.array([200e-12, 110e-12, 50e-12, -40e-12])
    assert agreement_pct(simulated, modelled, 200e-12) == pytest.approx(15.0, rel=1e-9, abs=0)
    assert agreement_pct(modelled, simulated, -200e-12) == pytest.approx(15.0, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        agreement_pct(simulated, modelled[:3], 200e-12)
    with pytest.raises(MeasureError):
        agreement_pct(simulated, modelled, 0.0)


def test_count_error_exact_and_slipped():
    oscillator = np.arange(0, 400) * 0.25e-9
    feedback = oscillator[5::32][:10] + 0.1e-9
    assert count_error(oscillator, feedback, 32) == 0
    slipped = np.concatenate((feedback[:4], feedback[4:] + 0.25e-9))
    assert count_error(oscillator, slipped, 32) == 1
    assert count_error(oscillator, slipped, 31) == 2
    short = np.concatenate((feedback[:4], feedback[4:] - 0.25e-9))
    assert count_error(oscillator, short, 32) == 1
    assert count_error(oscillator, short, 33) == 2
    with pytest.raises(MeasureError):
        count_error(oscillator, feedback[:1], 32)
    with pytest.raises(MeasureError):
        count_error(oscillator[100:], feedback, 32)


def test_net_charge_known_answer():
    time = np.linspace(0, 8e-9, 801)
    current = np.where((time > 1.005e-9) & (time < 1.505e-9), 400e-6, 0.0)
    current = current - np.where((time > 1.005e-9) & (time < 1.305e-9), 400e-6, 0.0)
    assert net_charge(time, current, 0, 8e-9) == pytest.approx(80e-15, rel=0.03, abs=0)
    assert net_charge(time, -current, 0, 8e-9) == pytest.approx(-80e-15, rel=0.03, abs=0)
    with pytest.raises(MeasureError):
        net_charge(time, current, 0, 9e-9)


def test_cycle_charges_keep_each_pulse_whole():
    time = np.linspace(0, 40e-9, 400001)
    reference = np.array([4e-9, 12e-9, 20e-9, 28e-9])
    current = np.zeros_like(time)

    # a dn pulse of 60 ps that ends 10 ps after its edge, then up pulses after theirs
    current[(time > 3.95e-9) & (time < 4.01e-9)] = -500e-6
    current[(time > 12e-9) & (time < 12.08e-9)] = 500e-6
    current[(time > 20e-9) & (time < 20.02e-9)] = 500e-6
    charges = cycle_charges(time, current, reference, 8e-9)
    assert charges == pytest.approx([-30e-15, 40e-15, 10e-15, 0.0], rel=0.03, abs=1e-18)

    # the edge-to-edge window loses the dn pulse that starts ahead of its edge
    assert net_charge(time, current, reference[0], reference[-1]) == pytest.approx(45e-15, rel=0.03, abs=0)
    assert np.sum(charges) == pytest.approx(20e-15, rel=0.03, abs=0)


def test_cycle_charges_reject_bad_input():
    time = np.linspace(0, 40e-9, 4001)
    current = np.zeros_like(time)
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [12e-9, 4e-9], 8e-9)
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [4e-9, np.nan], 8e-9)
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [4e-9, 12e-9], 0.0)
    with pytest.raises(MeasureError):
        cycle_charges(time, current, [2e-9, 10e-9], 8e-9)
    with pytest.raises(MeasureError):
        cycle_charges(time, current[:-1], [4e-9, 12e-9], 8e-9)


def test_lock_offset_known_answer_in_either_order():
    errors = np.array([7.0, 12.0, 18.0, 24.0, 27.0]) * 1e-12
    charges = 0.6e-3 * (errors - 9e-12)
    for order in (slice(None), slice(None, None, -1)):
        offset, gain = lock_offset(errors[order], charges[order])
        assert offset == pytest.approx(9e-12, rel=1e-6, abs=0)
        assert gain == pytest.approx(0.6e-3, rel=1e-6, abs=0)

    # a negative offset keeps its sign
    offset, _ = lock_offset(errors - 30e-12, 0.6e-3 * (errors - 21e-12))
    assert offset == pytest.approx(-9e-12, rel=1e-6, abs=0)


def test_lock_offset_rejects_what_gives_no_offset():
    errors = np.array([7.0, 12.0, 18.0, 24.0]) * 1e-12
    with pytest.raises(MeasureError):
        lock_offset(errors, -0.6e-3 * (errors - 9e-12))
    with pytest.raises(MeasureError):
        lock_offset(np.full(4, 8e-12), [1e-15, 2e-15, 3e-15, 4e-15])
    with pytest.raises(MeasureError):
        lock_offset(errors, 0.6e-3 * (errors - 200e-12))
    with pytest.raises(MeasureError):
        lock_offset(errors[:2], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        lock_offset(errors, [1e-15, np.nan, 3e-15, 4e-15])


def test_period_at_moves_the_period_by_the_tuning_slope():
    time = np.linspace(0, 40e-9, 4001)
    edges = 4e-9 + 8e-9 * np.arange(5)

    # 4 GHz at a mean of 1.0 V; 10 mV lower at 200 MHz/V is 2 MHz slower
    period, mean = period_at(edges, time, np.full_like(time, 1.0), 0.99, 200e6, 32)
    assert mean == pytest.approx(1.0, rel=1e-9)
    assert period == pytest.approx(32 / 3.998e9, rel=1e-9, abs=0)
    period, _ = period_at(edges, time, np.full_like(time, 1.0), 1.01, 200e6, 32)
    assert period == pytest.approx(32 / 4.002e9, rel=1e-9, abs=0)

    # the mean is taken between the first and last edge only
    ramp = np.where(time < 4e-9, 2.0, 1.0 + (time - 4e-9) / 32e-9 * 0.02)
    _, mean = period_at(edges, time, ramp, 0.99, 200e6, 32)
    assert mean == pytest.approx(1.01, rel=1e-6)


def test_period_at_rejects_bad_input():
    time = np.linspace(0, 40e-9, 401)
    value = np.ones_like(time)
    with pytest.raises(MeasureError):
        period_at([4e-9], time, value, 1.0, 200e6, 32)
    with pytest.raises(MeasureError):
        period_at([12e-9, 4e-9], time, value, 1.0, 200e6, 32)
    with pytest.raises(MeasureError):
        period_at([4e-9, 44e-9], time, value, 1.0, 200e6, 32)
    with pytest.raises(MeasureError):
        period_at([4e-9, 12e-9], time, value, np.nan, 200e6, 32)
    with pytest.raises(MeasureError):
        period_at([4e-9, 12e-9], time, value, -30.0, 200e6, 32)


def test_opposes_every_sign():
    assert opposes(50e-12, 10e-15, 170e6)
    assert not opposes(50e-12, -10e-15, 170e6)
    assert opposes(-50e-12, -10e-15, 170e6)
    assert opposes(-50e-12, 10e-15, -170e6)
    with pytest.raises(MeasureError):
        opposes(50e-12, 0.0, 170e6)
    with pytest.raises(MeasureError):
        opposes(np.nan, 1e-15, 170e6)


def test_lock_vctrl_rising_falling_and_out_of_reach():
    from measure.loop import lock_vctrl
    levels = [0.4, 0.6, 1.2, 1.4]
    rising = [3.9e9 + 170e6 * (v - 0.9) - 30e6 * (v - 0.9) ** 2 for v in levels]
    vctrl, gain = lock_vctrl(levels, rising, 3.9e9 + 170e6 * 0.1 - 30e6 * 0.01)
    assert vctrl == pytest.approx(1.0, rel=1e-6, abs=0)
    assert gain == pytest.approx(170e6 - 60e6 * 0.1, rel=1e-6, abs=0)
    falling = [8.0e9 - value for value in rising]
    vctrl, gain = lock_vctrl(levels[::-1], falling[::-1], 8.0e9 - 3.9e9)
    assert vctrl == pytest.approx(0.9, rel=1e-6, abs=0)
    assert gain == pytest.approx(-170e6, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        lock_vctrl(levels, rising, 4.2e9)


def ripple_case(amplitudes, harmonic=2):
    # a pump bump at each reference edge that decays through the filter, with a fast ripple on top
    oscillator = 0.25e-9
    time = np.arange(0, 3 * PERIOD + 2e-9, 2e-12)
    ref = np.arange(3) * PERIOD + 1e-9
    value = np.full(time.size, 0.9)
    for edge, amplitude in zip(ref, amplitudes):
        after = time >= edge
        value[after] += 0.05 * np.exp(-(time[after] - edge) / 5e-9)
        inside = after & (time < edge + PERIOD)
        value[inside] += amplitude / 2 * np.sin(2 * np.pi * harmonic * time[inside] / oscillator)
    return time, value, ref, oscillator


def test_fast_ripple_known_answer_and_worst_in_either_order():
    from measure.loop import fast_ripple
    time, value, ref, oscillator = ripple_case([0.03, 0.10])
    assert fast_ripple(time, value, ref, oscillator, 1e-9, 0.3e-9) == pytest.approx(0.10, rel=0.02, abs=0)
    time, value, ref, oscillator = ripple_case([0.10, 0.03])
    assert fast_ripple(time, value, ref, oscillator, 1e-9, 0.3e-9) == pytest.approx(0.10, rel=0.02, abs=0)
    time, value, ref, oscillator = ripple_case([0.05, 0.05], harmonic=1)
    assert fast_ripple(time, value, ref, oscillator, 1e-9, 0.3e-9) == pytest.approx(0.05, rel=0.02, abs=0)


def test_fast_ripple_leaves_out_the_reference_rate():
    from measure.loop import fast_ripple
    time, value, ref, oscillator = ripple_case([0.0, 0.0])
    assert fast_ripple(time, value, ref, oscillator, 1e-9, 0.3e-9) < 1e-4
    # the pump bump itself lies outside the windows
    time, value, ref, oscillator = ripple_case([0.02, 0.02])
    value[(time > ref[1]) & (time < ref[1] + 0.4e-9)] += 0.2
    assert fast_ripple(time, value, ref, oscillator, 1e-9, 0.3e-9) == pytest.approx(0.02, rel=0.02, abs=0)


def test_fast_ripple_rejects_bad_input():
    from measure.loop import fast_ripple
    time, value, ref, oscillator = ripple_case([0.05, 0.05])
    with pytest.raises(MeasureError):
        fast_ripple(time, value[:-1], ref, oscillator, 1e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        fast_ripple(time, value, ref[:1], oscillator, 1e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        fast_ripple(time, value, ref, oscillator, 1e-9, 7.5e-9)
    with pytest.raises(MeasureError):
        fast_ripple(time, value, ref + 10e-9, oscillator, 1e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        fast_ripple(time, np.full(time.size, np.nan), ref, oscillator, 1e-9, 0.3e-9)


def pulse_case(error, up=400e-6, down=380e-6, overlap=0.2e-9):
    # two periods of pfd pulses, fb lagging ref by error, the pump currents flat while each side conducts
    time = np.arange(0, 2 * PERIOD + 2e-9, 1e-12)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    current = np.zeros(time.size)
    for edge in (1.5e-9, 1.5e-9 + PERIOD):
        ref[(time >= edge) & (time < edge + PERIOD / 2)] = 1.8
        fb[(time >= edge + error) & (time < edge + error + PERIOD / 2)] = 1.8
        reset = edge + max(error, 0.0) + overlap
        current += np.where((time >= edge) & (time < reset), up, 0.0)
        current -= np.where((time >= edge + error) & (time < reset), down, 0.0)
    return time, ref, fb, current


def test_pulse_charge_known_answer_either_sign():
    from measure.loop import pulse_charge
    time, ref, fb, current = pulse_case(50e-12)
    error, charge = pulse_charge(time, ref, fb, current, 0.9, PERIOD)
    assert error == pytest.approx(50e-12, rel=0.02, abs=0)
    assert charge == pytest.approx(400e-6 * 250e-12 - 380e-6 * 200e-12, rel=0.02, abs=0)
    time, ref, fb, current = pulse_case(-80e-12)
    error, charge = pulse_charge(time, ref, fb, current, 0.9, PERIOD)
    assert error == pytest.approx(-80e-12, rel=0.02, abs=0)
    assert charge == pytest.approx(400e-6 * 200e-12 - 380e-6 * 280e-12, rel=0.02, abs=0)


def test_pulse_charge_rejects_bad_input():
    from measure.loop import pulse_charge
    time, ref, fb, current = pulse_case(50e-12)
    with pytest.raises(MeasureError):
        pulse_charge(time, ref, np.zeros(time.size), current, 0.9, PERIOD)
    with pytest.raises(MeasureError):
        pulse_charge(time[:9000], ref[:9000], fb[:9000], current[:9000], 0.9, PERIOD)
    with pytest.raises(MeasureError):
        pulse_charge(time, ref, fb, current[:-1], 0.9, PERIOD)


def test_charge_curve_sorted_and_checked():
    from measure.loop import charge_curve
    errors, charges = charge_curve([50e-12, -100e-12, 0.0], [10e-15, -40e-15, -5e-15])
    assert list(errors) == [-100e-12, 0.0, 50e-12]
    assert list(charges) == [-40e-15, -5e-15, 10e-15]
    with pytest.raises(MeasureError):
        charge_curve([-100e-12, 0.0, 50e-12], [-40e-15, 5e-15, -5e-15])
    with pytest.raises(MeasureError):
        charge_curve([-100e-12, 0.0, 50e-12], [1e-15, 5e-15, 10e-15])
    with pytest.raises(MeasureError):
        charge_curve([0.0, 0.0, 50e-12], [-1e-15, 5e-15, 10e-15])
    with pytest.raises(MeasureError):
        charge_curve([0.0, 50e-12], [-1e-15, 10e-15])


# the loop model's step response with a measured pump curve, as the bench compares it

def plain_curve(params, trim=8):
    # the plain model's pump as a curve: up for the lead plus the overlap, down for the overlap
    mean, overlap = params.icp_a[trim], params.overlap_s
    up, down = mean * (1 - params.mismatch / 2), mean * (1 + params.mismatch / 2)
    errors = np.array([-1e-9, 0.0, 1e-9])
    charges = up * (np.maximum(errors, 0) + overlap) - down * (np.maximum(-errors, 0) + overlap)
    return errors, charges


@pytest.mark.parametrize("mismatch", [0.0, 0.1])
def test_step_response_with_the_plain_curve_is_the_plain_model(mismatch):
    import dataclasses
    from model.loop import step_response
    from model.params import LoopParams
    params = dataclasses.replace(LoopParams.plan(), mismatch=mismatch)
    vctrl = params.lock_vctrl(8, params.ratio * 125e6)
    plain = step_response(params, 125e6, 8, 8, vctrl, 200e-12, 80)
    curve = step_response(params, 125e6, 8, 8, vctrl, 200e-12, 80, pump_curve=plain_curve(params))
    assert np.max(np.abs(curve - plain)) < 1e-3 * 200e-12
    assert plain[30] < 0


@pytest.mark.parametrize("offset", [-20e-12, 30e-12])
def test_step_response_settles_at_the_curve_offset(offset):
    from model.loop import step_response
    from model.params import LoopParams
    params = LoopParams.plan()
    vctrl = params.lock_vctrl(8, params.ratio * 125e6)
    errors = np.array([-300e-12, offset, 300e-12])
    charges = 430e-6 * (errors - offset) * np.array([1.0, 1.0, 2.0])
    error = step_response(params, 125e6, 8, 8, vctrl, 200e-12, 300, pump_curve=(errors, charges))
    assert error[-1] == pytest.approx(offset, rel=0.02, abs=0)


def test_step_response_rejects_a_bad_curve():
    from model.loop import step_response
    from model.params import LoopParams
    from model.zdomain import LoopError
    params = LoopParams.plan()
    vctrl = params.lock_vctrl(8, params.ratio * 125e6)
    for curve in (([0.0, 1e-10, 2e-10], [0.0, -1e-15, 1e-15]), ([0.0], [0.0]),
                  ([0.0, 1e-10], [0.0, np.nan]), ([1e-10, 0.0], [1e-15, 0.0])):
        with pytest.raises(LoopError):
            step_response(params, 125e6, 8, 8, vctrl, 200e-12, 10, pump_curve=curve)
