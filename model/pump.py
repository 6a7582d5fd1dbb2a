"""The pump's charge gain from its measured charge curves, and the loop that the agreement run checks."""

import numpy as np

from measure.loop import lock_gain, tuning_fit
from model.loop import step_response
from model.params import LoopParams, ParamsError

# the stand-in's tuning polynomial is sampled this finely, so that the model's spline follows it
TUNING_GRID = 49


def gain_table(curves):
    """LoopParams gain fields from charge curves keyed by (vctrl, trim), each (errors_s, charges_c, run).

    Every vctrl point needs a curve at every trim code.
    """
    if not curves:
        raise ParamsError("no charge curves for the gain table")
    points = sorted({float(vctrl) for vctrl, _ in curves})
    codes = sorted({int(trim) for _, trim in curves})
    gains, offsets, runs = [], [], []
    for vctrl in points:
        row_gain, row_offset, row_runs = [], [], []
        for trim in codes:
            try:
                errors, charges, run = curves[(vctrl, trim)]
            except KeyError:
                raise ParamsError(f"no charge curve at {vctrl:.3f} V and trim {trim}") from None
            offset, slope = lock_gain(errors, charges)
            row_gain.append(slope)
            row_offset.append(offset)
            row_runs.append(str(run))
        gains.append(row_gain)
        offsets.append(row_offset)
        runs.append(row_runs)
    return dict(gain_vctrl_v=points, gain_trim=codes, gain_a=gains, gain_offset_s=offsets, gain_runs=runs)


def stand_in_params(corner, vdd, levels, curves, up, down, trim, filter_values, trips, delay_s, hold_tau_s,
                    load_f, overlap_s, lock_vctrl, pump_curve, run="pump_curve"):
    """LoopParams of the loop bench's settling run: the stand-in's tuning polynomial of each band in curves
    sampled over levels, the static currents up and down of every code, the filter (r, c1, c2) with the
    load on vctrl, and the gain table of the one charge curve at lock_vctrl and trim.

    A spline through the tuning levels alone parts from the polynomial by up to 1 MHz between the middle
    levels (ss), which the model would meet as a frequency step at the start.
    """
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    currents = (up + down) / 2
    grid = np.linspace(min(levels), max(levels), TUNING_GRID)
    bands = {band: list(np.polyval(tuning_fit(levels, values, 0.0)[::-1], grid)) for band, values in curves.items()}
    r_ohm, c1_f, c2_f = filter_values
    errors, charges = pump_curve
    return LoopParams(corner=corner, source="loop bench block runs", vdd=vdd, vctrl_v=list(grid), band_hz=bands,
                      icp_a=list(currents), mismatch=float((down[trim] - up[trim]) / currents[trim]),
                      r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f + load_f, vlow_v=trips[0], vhigh_v=trips[1],
                      delay_s=delay_s, overlap_s=overlap_s, hold_tau_s=hold_tau_s,
                      **gain_table({(lock_vctrl, trim): (errors, charges, run)}))


def stand_in_response(params, fref_hz, band, trim, vctrl, error_s, cycles, pump_curve):
    """Phase error at each reference edge of the charge-curve loop from an initial error."""
    return step_response(params, fref_hz, band, trim, vctrl, error_s, cycles, pump_curve=pump_curve)
