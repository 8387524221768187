# ==============================================================================
# beta.py                           import cycle case: import in a function
# ==============================================================================

def second():
    from import_cycle.gamma import third
    return third() + 1
