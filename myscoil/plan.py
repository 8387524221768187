# ==============================================================================
# plan.py                           lane timing plan and the sign-off corner
# ==============================================================================

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Rates and bench edges
# ------------------------------------------------------------------------------

UI               = 0.5e-9      # 2 Gb/s
WORD_PERIOD      = 4e-9        # 8 bits at 250 MHz
FIRST_CK250_RISE = 4e-9        # every bench phase rises here; ck1g and ck500 also before
WORD_START       = 2e-9        # words change at ck250's falling edge
SEND_START       = FIRST_CK250_RISE + 3.5e-9   # d0 of word 0 leaves ser8 on ck1g falling
CLOCK_EDGE       = 30e-12      # ramp of the bench phases, 24 ps from 10 to 90 %
DATA_EDGE        = 40e-12      # ramp of the bench words, 32 ps from 10 to 90 %
CONTROL_EDGE     = 100e-12     # logic outputs
SOURCE_OHMS      = 50          # bench source impedance
CONTROL_OHMS     = 1000        # logic outputs driving en, rel, clken, rst and codes
LOAD_F           = 3e-15       # FIFO pin and wire on each des8 output
AGGRESSOR_DELAY  = 100e-12     # aggressor launch after ck1g, as the data lane's
MAX_STEP         = 25e-12      # transient step limit

# period, first rise and delay of each bench phase
PHASES = {"ck250": (4e-9, FIRST_CK250_RISE, 0.0), "ck500": (2e-9, 2e-9, 0.0),
          "ck1g": (1e-9, 1e-9, 0.0), "ck1gb": (1e-9, 1.5e-9, 0.0),
          "ck1gq": (1e-9, 1e-9, 250e-12)}

# ------------------------------------------------------------------------------
# Sequence of the logic
# ------------------------------------------------------------------------------

# The logic's sequence, in one transient from the calibration state. The
# divider's first word after clken carries no data, so the comparison starts
# at the third word edge (20.5 ns at tt, 21 ns at ss). At ss the words of the
# second and third edges already read without error.
REL_FALL         = 2e-9
EN_RISE          = 2.5e-9
RST_FALL         = 9.5e-9
CLKEN_RISE       = 11.5e-9
COMPARE_FROM     = 18.5e-9     # first word edge compared comes after this
COMPARED_WORDS   = 32          # 256 bits

# The bit in q0 of a word was sent this long before the ck250_rx edge that
# loads it, counted from the start of its ser8 slot. With rst released before
# clken the divider starts on the first forwarded ck edge, so this holds from
# the second word on. The clock path's delay against the data path's moves
# it by whole bits between corners (11.99 UI at ss), which the bit slip of
# the logic absorbs.
LATENCY_UI       = 11.0

# ------------------------------------------------------------------------------
# Receivers and trim codes
# ------------------------------------------------------------------------------

RECEIVERS        = 17
LANES            = 16
CLOCK_RECEIVER   = 16
CODE_LIMIT       = 63
DAC_CODES        = 2 * CODE_LIMIT + 1      # codes -63..63, a table's index is code + 63
CODE_BITS        = ["sgn", "c0", "c1", "c2", "c3", "c4", "c5"]


def code_levels(code, vdd):
    """Levels of sgn, c0..c5 for a signed code.

    The code is sign and magnitude, sgn = 1 for a negative code, and c0 is
    magnitude bit 0 (the DAC's half unit).
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > CODE_LIMIT:
        raise ValueError(f"a code must be an integer in -{CODE_LIMIT}..{CODE_LIMIT}, got {code!r}")
    magnitude = abs(int(code))
    bits = [int(code < 0)] + [(magnitude >> index) & 1 for index in range(len(CODE_BITS) - 1)]
    return [bit * vdd for bit in bits]


# ------------------------------------------------------------------------------
# Length of the run
# ------------------------------------------------------------------------------

def run_stop():
    """End of the transient, which at ss comes 1.5 ns after the last word is read."""
    return COMPARE_FROM + (COMPARED_WORDS + 0.5) * WORD_PERIOD


def simulated_ui():
    return run_stop() / UI


def words_needed():
    """Data words that cover every bit sent up to the end of the run."""
    return math.ceil((run_stop() - WORD_START) / WORD_PERIOD) + 1


def aggressor_bits_needed():
    return math.ceil((run_stop() - 1e-9) / UI) + 1


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float


def corner_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; run it through signoff")
    corner = Corner(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    corner.workdir.mkdir(parents=True, exist_ok=True)
    return corner
