# ==============================================================================
# test_eye.py                           eye folding on a known clock and data
# ==============================================================================

import numpy as np
import pytest

from myscoil import eye, plan

VDD = 1.2
NS = 1e-9


def ramp_clock(time, first_rise, period=1 * NS, edge=20e-12):
    phase = np.mod(time - first_rise, period)
    level = np.where(phase < period / 2, np.clip(phase / edge, 0, 1),
                     1 - np.clip((phase - period / 2) / edge, 0, 1))
    return VDD * np.where(time < first_rise, 0.0, level)


def test_transitions_land_half_a_ui_before_the_edge():
    time = np.arange(0, 200 * NS, 2e-12)
    # data toggles every UI, 250 ps before each clock crossing (ramps cross 10 ps in)
    toggles = np.floor((time - 0.25 * NS) / (0.5 * NS)) % 2
    table = {"time": time, "v(xlane.dq)": VDD * toggles, "v(xlane.dqb)": VDD * (1 - toggles),
             "v(xlane.ck)": ramp_clock(time, 0.49 * NS), "v(xlane.ckb)": ramp_clock(time, 0.99 * NS)}
    offsets, traces = eye.folded_traces(table, VDD)
    assert traces.shape[1] == offsets.size
    # every trace changes level half a UI either side of the edge, nowhere else
    for trace in traces:
        jumps = offsets[1:][np.abs(np.diff(trace)) > VDD / 2]
        assert len(jumps) == 2
        assert jumps == pytest.approx([-plan.UI / 2, plan.UI / 2], abs=10e-12)


def test_no_clock_after_preamble_fails():
    time = np.arange(0, 50 * NS, 2e-12)
    flat = np.zeros_like(time)
    table = {"time": time, "v(xlane.dq)": flat, "v(xlane.dqb)": flat,
             "v(xlane.ck)": flat, "v(xlane.ckb)": flat}
    with pytest.raises(ValueError):
        eye.folded_traces(table, VDD)
