# ==============================================================================
# alpha.py                          import cycle case: top-level import
# ==============================================================================

from import_cycle import beta


def first():
    return beta.second() + 1
