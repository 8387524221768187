# ==============================================================================
# middle.py                         clean import case: imports low
# ==============================================================================

from import_clean import low


def word_ps():
    return 8 * low.UI_PS
