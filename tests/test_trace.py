# ==============================================================================
# test_trace.py                         training trace record and plot
# ==============================================================================

import json

import numpy as np
import pytest

from myscoil import trace


def sample_trace(count=40):
    time = np.linspace(0.05, 36.0, count)
    codes = np.zeros((count, trace.RECEIVERS), int)
    codes[count // 4:, 3] = -7
    codes[count // 4:, 16] = 12
    lanes = np.zeros((count, trace.LANES), int)
    lanes[count // 2:, :] = 3
    lanes[count // 2:, 5] = 4
    rx_state = np.minimum(np.arange(count) // 8, 5)
    tx_state = np.minimum(np.arange(count) // 7, 5)
    return trace.Trace(time_us=time, codes=codes, lanes=lanes, rx_state=rx_state,
                       tx_state=tx_state, train_us=33.11)


def test_lane_state_takes_the_furthest_flag_and_failure_last():
    aligned = 0b1111
    locked = 0b0110
    run = 0b0100
    failed = 1 << 15
    state = trace.lane_state(aligned, locked, run, failed)
    assert state[:5].tolist() == [1, 2, 3, 1, 0]
    assert state[15] == trace.LANE_STATES.index("failed")
    assert trace.lane_state(run, 0, 0, 0)[2] == 1
    assert trace.lane_state(0, 0, 0, 0).sum() == 0


def test_round_trip_keeps_every_column(tmp_path):
    original = sample_trace()
    path = tmp_path / "trace.json"
    trace.save_trace(original, path)
    loaded = trace.load_trace(path)
    assert loaded.train_us == pytest.approx(33.11)
    assert loaded.codes[-1, 3] == -7 and loaded.codes[-1, 16] == 12
    assert loaded.lanes[-1, 5] == 4 and loaded.lanes[-1, 6] == 3
    assert np.array_equal(loaded.time_us, original.time_us)


def test_never_trained_is_kept_as_inf(tmp_path):
    original = sample_trace()
    never = trace.Trace(original.time_us, original.codes, original.lanes, original.rx_state,
                        original.tx_state, float("inf"))
    path = tmp_path / "trace.json"
    trace.save_trace(never, path)
    assert np.isinf(trace.load_trace(path).train_us)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        trace.load_trace(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    lambda record: record.pop("codes"),
    lambda record: record.update(codes=[[0] * 16] * len(record["time_us"])),
    lambda record: record.update(time_us=record["time_us"][::-1]),
    lambda record: record.update(lanes=[[9] * 16] * len(record["time_us"])),
    lambda record: record.update(rx_state=[8] * len(record["time_us"])),
    lambda record: record.update(train_us=-1.0),
    lambda record: record.update(codes="garbled"),
])
def test_garbled_record_raises(tmp_path, change):
    path = tmp_path / "trace.json"
    trace.save_trace(sample_trace(), path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        trace.load_trace(path)


def test_text_that_is_not_json_raises(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text("time_us = 1\n")
    with pytest.raises(ValueError):
        trace.load_trace(path)


def test_plot_writes_a_png(tmp_path):
    out = tmp_path / "trace.png"
    trace.plot(sample_trace(), out, "sample")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_on_a_missing_parameter_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        trace.main([str(tmp_path / "out.png"), "--parameters", str(tmp_path / "absent.json")])
