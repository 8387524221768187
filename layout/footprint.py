# ==============================================================================
# footprint.py                       drawn block against its spiral strip
# ==============================================================================

import math

STRIP_UM = (45.0, 145.0)        # width and height beside the spiral


def footprint_error(width, height, strip=STRIP_UM):
    """Returns what is wrong with a block of this size in the strip, or None."""
    for name, value in (("width", width), ("height", height)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"rx_frontend: {name} {value!r} is no drawn size")
    over = [f"{name} {value:.3f} um over {limit:g} um"
            for name, value, limit in (("width", width, strip[0]), ("height", height, strip[1]))
            if value > limit]
    return "; ".join(over) or None
