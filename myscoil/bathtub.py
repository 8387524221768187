# ==============================================================================
# bathtub.py                      dual-Dirac bathtub at the retiming flops
# ==============================================================================

"""Bathtub of the sampling point at each retiming flop.

Assumptions, printed with every result:
  - The deterministic part is the spread of the link model's margins (ISI,
    crosstalk, rise and fall delays), taken as two Diracs at the smallest
    and largest margin of each side (dual-Dirac).
  - The random part is Gaussian: a stated random jitter of the clock and
    data paths together, plus the input noise of both receivers from the
    .noise run, turned into time through the slope of the pulse where it
    crosses the latch threshold.
  - An error needs a transition, so each side's rate is scaled by the
    stream's transition density.
  - The rate is an estimate. The transient runs carry no device noise.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv, log_ndtr, logsumexp

RANDOM_JITTER_PS = 3.0       # rms, data and clock paths together, not simulated
TARGET_BER = 1e-12


def q_tail(z):
    """Probability that a unit Gaussian exceeds z."""
    return 0.5 * erfc(np.asarray(z, dtype=float) / math.sqrt(2))


def q_inverse(probability):
    return math.sqrt(2) * float(erfcinv(2 * probability))


@dataclass
class Side:
    """One side of a flop's eye: the dual-Dirac pair of margins in ps."""
    low_ps: float
    high_ps: float

    @classmethod
    def from_margins(cls, margins):
        values = np.asarray(margins, dtype=float)
        values = values[np.isfinite(values)]
        if values.size == 0:
            raise ValueError("a side of the eye has no finite margin")
        return cls(float(values.min()), float(values.max()))


def side_ber(side, shift_ps, sigma_ps, density):
    """Error rate of one side when its margins grow by shift_ps."""
    return density * 0.5 * (q_tail((side.low_ps + shift_ps) / sigma_ps)
                            + q_tail((side.high_ps + shift_ps) / sigma_ps))


def ber(setup, hold, offset_ps, sigma_ps, density):
    """Error rate with the sampling edge moved later by offset_ps."""
    return side_ber(setup, offset_ps, sigma_ps, density) + \
        side_ber(hold, -np.asarray(offset_ps, dtype=float), sigma_ps, density)


def log_ber(setup, hold, offset_ps, sigma_ps, density):
    """Natural log of ber() at one offset, summed in the log domain so that a
    rate far below the smallest float still has a figure."""
    terms = [log_ndtr(-(margin + shift) / sigma_ps)
             for margins, shift in ((setup, offset_ps), (hold, -offset_ps))
             for margin in (margins.low_ps, margins.high_ps)]
    return math.log(density * 0.5) + float(logsumexp(terms))


def _check(sigma_ps, density, target):
    if not (math.isfinite(sigma_ps) and sigma_ps > 0):
        raise ValueError(f"sigma_ps must be positive, got {sigma_ps!r}")
    if not 0 < density <= 1:
        raise ValueError(f"density must lie in (0, 1], got {density!r}")
    if not 0 < target < 0.5:
        raise ValueError(f"target must lie in (0, 0.5), got {target!r}")


def opening_ps(setup, hold, sigma_ps, density, target=TARGET_BER):
    """Edges of the range of sampling offsets (ps) whose rate stays below target.

    Returns (earliest, latest) relative to the present edge, so that
    -earliest is the setup-side margin and latest the hold-side margin at the
    target rate. Both are NaN where no offset reaches the target.
    """
    _check(sigma_ps, density, target)
    span = abs(setup.high_ps) + abs(hold.high_ps) + 40 * sigma_ps + 1.0
    # the rate is smallest where the two sides' worst margins are equal
    best = (hold.low_ps - setup.low_ps) / 2
    if ber(setup, hold, best, sigma_ps, density) > target:
        return math.nan, math.nan

    def excess(offset):
        return math.log(max(float(ber(setup, hold, offset, sigma_ps, density)), 1e-300)) - \
            math.log(target)

    earliest = brentq(excess, best - span, best)
    latest = brentq(excess, best, best + span)
    return earliest, latest


def timing_margin_ui(setup_side_ps, hold_side_ps, sampled_by_ck, ui_ps, sigma_ps, density,
                     target=TARGET_BER):
    """Width of the bathtub at the target rate, in UI, for the worse of the two flops.

    setup_side_ps and hold_side_ps are the link's margins of each bit (setup
    and hold already taken out), NaN where a bit has none, and sampled_by_ck
    says which flop samples each bit. A flop whose bathtub never reaches the
    target gives 0.
    """
    setup_side = np.asarray(setup_side_ps, dtype=float)
    hold_side = np.asarray(hold_side_ps, dtype=float)
    on_ck = np.asarray(sampled_by_ck, dtype=bool)
    if not setup_side.shape == hold_side.shape == on_ck.shape or setup_side.ndim != 1:
        raise ValueError("margins and flop flags must be 1-D arrays of one length")
    if not (math.isfinite(ui_ps) and ui_ps > 0):
        raise ValueError(f"ui_ps must be positive, got {ui_ps!r}")
    widths = []
    for flop in (True, False):
        chosen = on_ck == flop
        setup = Side.from_margins(setup_side[chosen])
        hold = Side.from_margins(hold_side[chosen])
        earliest, latest = opening_ps(setup, hold, sigma_ps, density, target)
        widths.append(0.0 if math.isnan(earliest) else (latest - earliest) / ui_ps)
    return min(widths)


def timing_sigma_ps(random_jitter_ps, noise_mv_rms, slope_mv_per_ps, receivers=2):
    """Random timing spread (ps rms) of a transition against its sampling edge.

    Each receiver's input noise moves its crossing by noise / slope; the data
    and the clock receivers add, with the stated random jitter.
    """
    for name, value in (("random_jitter_ps", random_jitter_ps), ("noise_mv_rms", noise_mv_rms)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    if not (math.isfinite(slope_mv_per_ps) and slope_mv_per_ps > 0):
        raise ValueError(f"slope_mv_per_ps must be positive, got {slope_mv_per_ps!r}")
    noise_ps = noise_mv_rms / slope_mv_per_ps
    return math.sqrt(random_jitter_ps ** 2 + receivers * noise_ps ** 2)


def assumptions(random_jitter_ps, noise_mv_rms, slope_mv_per_ps, sigma_ps, density):
    return [f"bathtub: dual-Dirac, deterministic part from the link model's margins",
            f"bathtub: random jitter {random_jitter_ps:.2f} ps rms (assumed, not simulated)",
            f"bathtub: input noise {noise_mv_rms:.3f} mV rms a receiver (.noise), "
            f"pulse slope {slope_mv_per_ps:.3f} mV/ps at the threshold",
            f"bathtub: total random spread {sigma_ps:.2f} ps rms, transition density "
            f"{density:.3f}, target rate {TARGET_BER:g} (estimate)"]


def curve(setup, hold, sigma_ps, density, offsets_ps):
    """Error rate against the sampling offset, for plotting."""
    return ber(setup, hold, np.asarray(offsets_ps, dtype=float), sigma_ps, density)


def plot(setup_side_ps, hold_side_ps, sampled_by_ck, ui_ps, sigma_ps, density, path, title):
    """Bathtub of both flops against the sampling offset, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    setup_side = np.asarray(setup_side_ps, dtype=float)
    hold_side = np.asarray(hold_side_ps, dtype=float)
    on_ck = np.asarray(sampled_by_ck, dtype=bool)
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for flop, name, colour in ((True, "ck", "tab:blue"), (False, "ckb", "tab:orange")):
        setup = Side.from_margins(setup_side[on_ck == flop])
        hold = Side.from_margins(hold_side[on_ck == flop])
        offsets = np.linspace(-ui_ps / 2, ui_ps / 2, 801)
        rates = np.maximum(curve(setup, hold, sigma_ps, density, offsets), 1e-30)
        axis.semilogy(offsets / ui_ps, rates, color=colour, linewidth=1.2, label=f"flop on {name}")
    axis.axhline(TARGET_BER, color="grey", linewidth=0.6, linestyle="--")
    axis.set_ylim(1e-18, 1)
    axis.set_xlabel("sampling offset from the clock edge (UI)")
    axis.set_ylabel("bit error rate (estimate)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
