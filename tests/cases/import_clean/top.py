# ==============================================================================
# top.py                            clean import case: imports both below
# ==============================================================================

from . import middle


def words_ps(count):
    from import_clean.low import UI_PS
    return count * middle.word_ps() + UI_PS
