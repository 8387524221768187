# ==============================================================================
# gamma.py                          import cycle case: relative import back
# ==============================================================================

from . import alpha

STEP = 1


def third():
    return STEP
