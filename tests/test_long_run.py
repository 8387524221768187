# ==============================================================================
# test_long_run.py                 long model run, its bit count and its rates
# ==============================================================================

import argparse
import math
import types
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from myscoil import lane, link, model

RECORD = Path(__file__).parent / "cases" / "link_parameters_tt.json"


def tail(z):
    return 0.5 * erfc(z / math.sqrt(2))


def stream(ck_margin_ps, ckb_margin_ps, ck_share=0.5, count=8):
    """A long run whose bits on each flop all have the same margin on both sides."""
    on_ck = np.arange(count) < ck_share * count
    margins = np.where(on_ck, ck_margin_ps, ckb_margin_ps).astype(float)
    return types.SimpleNamespace(sampled_by_ck=on_ck, setup_side_ps=margins,
                                 hold_side_ps=margins.copy())


# ------------------------------------------------------------------------------
# Observed rate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, bits, rate", [
    (0, 1_000_000, 3e-6), (12, 1_000_000, 1.2e-5), (1, 4, 0.25), (0, 100_000, 3e-5)])
def test_observed_rate_known_answers(errors, bits, rate):
    assert model.observed_rate(errors, bits) == pytest.approx(rate, rel=1e-12)


def test_observed_rate_takes_numpy_counts():
    assert model.observed_rate(np.int64(5), np.int64(1000)) == pytest.approx(5e-3)


@pytest.mark.parametrize("errors, bits", [
    (0, 0), (-1, 100), (101, 100), (1.5, 100), (1, 1e6), (None, 100), (True, 100),
    ("3", 100)])
def test_observed_rate_rejects_garbled_counts(errors, bits):
    with pytest.raises(ValueError):
        model.observed_rate(errors, bits)


# ------------------------------------------------------------------------------
# Bathtub rate at the sampling edges
# ------------------------------------------------------------------------------

def rate(*args):
    return 10 ** model.log10_rate_at_edge(*args)


def test_rate_at_edge_known_answer():
    # each side of each flop is one Dirac pair at the margin; both sides add
    found = rate(stream(30.0, 50.0), 10.0, 0.5)
    expected = 0.5 * (2 * 0.5 * tail(3.0)) + 0.5 * (2 * 0.5 * tail(5.0))
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(6.75e-4, rel=0.01)


@pytest.mark.parametrize("ck, ckb", [(30.0, 50.0), (50.0, 30.0)])
def test_rate_at_edge_in_both_orders(ck, ckb):
    assert rate(stream(ck, ckb), 10.0, 0.5) == \
        pytest.approx(0.5 * tail(3.0) + 0.5 * tail(5.0), rel=1e-9)


def test_rate_at_edge_weights_each_flop_by_its_bits():
    found = rate(stream(30.0, 50.0, ck_share=0.75), 10.0, 1.0)
    assert found == pytest.approx(0.75 * 2 * tail(3.0) + 0.25 * 2 * tail(5.0), rel=1e-9)


def test_rate_at_edge_grows_when_a_margin_turns_negative():
    assert rate(stream(-30.0, 50.0), 10.0, 1.0) > 0.49
    assert rate(stream(30.0, 50.0), 20.0, 1.0) > 10 * rate(stream(30.0, 50.0), 10.0, 1.0)


def test_rate_at_edge_below_the_smallest_float_keeps_its_exponent():
    # 300 ps against 3 ps rms is z = 100, where Q(z) underflows to 0 and its
    # log10 is -(z^2/2 + ln(z sqrt(2 pi))) / ln 10 to within 1e-4; the rate is
    # 2 Q(z): two Diracs a side, each weighted by half, on both sides
    z = 100.0
    expected = math.log10(2) - (z * z / 2 + math.log(z * math.sqrt(2 * math.pi))) / math.log(10)
    assert tail(z) == 0.0
    found = model.log10_rate_at_edge(stream(300.0, 300.0), 3.0, 1.0)
    assert found == pytest.approx(expected, abs=1e-3)
    # the smaller margin sets the figure: 240 ps moves it by orders of magnitude
    assert model.log10_rate_at_edge(stream(240.0, 300.0), 3.0, 1.0) > found + 500


def test_rate_at_edge_without_a_spread_is_nan():
    assert math.isnan(model.log10_rate_at_edge(stream(30.0, 50.0), math.nan, 0.5))
    assert math.isnan(model.log10_rate_at_edge(stream(30.0, 50.0), 10.0, math.nan))


def test_rate_at_edge_rejects_a_run_without_bits():
    with pytest.raises(ValueError, match="no bits"):
        model.log10_rate_at_edge(stream(30.0, 50.0, count=0), 10.0, 0.5)


def test_rate_at_edge_rejects_a_flop_without_margins():
    long = stream(30.0, math.nan)
    with pytest.raises(ValueError):
        model.log10_rate_at_edge(long, 10.0, 0.5)
    with pytest.raises(ValueError):
        model.log10_rate_at_edge(stream(30.0, 50.0), -1.0, 0.5)


# ------------------------------------------------------------------------------
# Bit count of the long run
# ------------------------------------------------------------------------------

def test_default_long_run_is_unchanged():
    assert model.LONG_BITS == 100_000


def test_bit_count_from_the_command_line():
    assert model.bit_count("1000000") == 1_000_000
    for text in ("abc", "1e6", "", str(model.PRBS7_BITS - 1), "-5"):
        with pytest.raises(argparse.ArgumentTypeError):
            model.bit_count(text)


def test_link_runs_take_the_bit_count():
    parameters = link.load_parameters(RECORD)
    short, long = model.link_runs(parameters, 0.0, 0.0, long_bits=3000)
    assert short.received.size == model.PRBS7_BITS
    assert long.received.size == 3000
    with pytest.raises(ValueError):
        model.link_runs(parameters, 0.0, 0.0, long_bits=model.PRBS7_BITS - 1)


def test_lane_refuses_a_bad_bit_count():
    with pytest.raises(SystemExit) as stopped:
        lane.main(["model", "--bits", "100"])
    assert stopped.value.code == 2


def test_model_command_prints_the_long_run(monkeypatch, tmp_path, capsys):
    parameters = link.load_parameters(RECORD)
    codes = tuple(model.trim_code(parameters.dac_mv, parameters.offset_mv) for _ in range(17))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(lane.plan, "corner_from_environment",
                        lambda: types.SimpleNamespace(workdir=tmp_path))
    monkeypatch.setattr(model.blocks, "measure", lambda corner, rflop=None: parameters)
    monkeypatch.setattr(model, "train", lambda side: (20.0, codes))
    monkeypatch.setattr(model, "draw_bathtub", lambda result, path: None)

    assert lane.main(["model", "--bits", "2540"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert int(figures["long_bits"]) == 2540
    assert int(figures["long_errors"]) == 0
    assert float(figures["long_ber"]) == pytest.approx(3 / 2540, rel=1e-5)
    assert float(figures["bathtub_log10_ber"]) < -3
