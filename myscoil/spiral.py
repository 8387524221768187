# ==============================================================================
# spiral.py                         coupler spiral geometry and inductances
# ==============================================================================

import argparse
import math

import numpy as np
from scipy.optimize import least_squares

MU0 = 4e-7 * math.pi
UM = 1e-6

# ---- geometry of one spiral (um) ---------------------------------------------
OUTER        = 100.0     # outer edge to outer edge
TURNS        = 5
WIDTH        = 4.5       # TopMetal2, sized for 2.3 nH at 5 turns
SPACING      = 2.0       # TopMetal2 minimum space
THICKNESS    = 3.0       # TopMetal2
UNDERPASS_DZ = -5.3      # TopMetal1 centre below the TopMetal2 centre

# ---- metal (ohm per square, ohm, um) -----------------------------------------
SHEET_TM2       = 0.011   # TopMetal2, the kit's typical extraction stack
SHEET_TM1       = 0.018   # TopMetal1, same source
UNDERPASS_WIDTH = 6.0     # wider than the winding to keep its share small
TOPVIA2         = 1.1     # one TopVia2
VIAS_PER_END    = 8       # TopVia2 array at each end of the underpass

# ---- stack and array (um) ----------------------------------------------------
SEPARATION   = 20.0      # TX spiral to RX spiral, face-to-back
PITCH        = 150.0     # coupler sites in the array


# ==============================================================================
# Paths
# ==============================================================================

def square_spiral(outer=OUTER, turns=TURNS, width=WIDTH, spacing=SPACING,
                  underpass_dz=UNDERPASS_DZ, origin=(0.0, 0.0, 0.0)):
    """Centreline of a square spiral as an (n, 3) array of corners in um.

    The path starts at the outer end (tp, rp or ap), winds inward
    counter-clockwise seen from above, drops to the underpass and leaves
    in -y across the turns to the inner-end port (tn, rn or an).
    """
    half = outer / 2 - width / 2
    step = width + spacing
    directions = [(1, 0), (0, 1), (-1, 0), (0, -1)]

    x, y = -half, -half
    corners = [(x, y, 0.0)]
    for k in range(4 * turns):
        length = 2 * half - step * max(0, (k - 1) // 2)
        dx, dy = directions[k % 4]
        x, y = x + dx * length, y + dy * length
        corners.append((x, y, 0.0))

    # underpass out through the turns
    corners.append((x, y, underpass_dz))
    corners.append((x, -half - step, underpass_dz))
    corners.append((x, -half - step, 0.0))

    return np.array(corners) + np.asarray(origin, dtype=float)


def path_length(corners):
    return float(np.sum(np.linalg.norm(np.diff(corners, axis=0), axis=1)))


def spiral_length(outer=OUTER, turns=TURNS, width=WIDTH, spacing=SPACING):
    """Length of the TopMetal2 winding alone, underpass excluded (um)."""
    corners = square_spiral(outer, turns, width, spacing)
    return path_length(corners[: 4 * turns + 1])


# ==============================================================================
# Closed forms for a square spiral
# ==============================================================================

def diameters(outer=OUTER, turns=TURNS, width=WIDTH, spacing=SPACING):
    inner = outer - 2 * (turns * width + (turns - 1) * spacing)
    return inner, (outer + inner) / 2, (outer - inner) / (outer + inner)


def wheeler_inductance(outer=OUTER, turns=TURNS, width=WIDTH, spacing=SPACING):
    """Modified Wheeler formula for a square spiral (H).

    From Mohan et al., "Simple Accurate Expressions for Planar Spiral
    Inductances", IEEE J. Solid-State Circuits, 1999, Section II-A,
    with K1 = 2.34 and K2 = 2.75.
    """
    _, average, fill = diameters(outer, turns, width, spacing)
    return 2.34 * MU0 * turns**2 * average * UM / (1 + 2.75 * fill)


def current_sheet_inductance(outer=OUTER, turns=TURNS, width=WIDTH, spacing=SPACING):
    """Current-sheet formula for a square spiral (H), same paper, Section II-C."""
    _, average, fill = diameters(outer, turns, width, spacing)
    c1, c2, c3, c4 = 1.27, 2.07, 0.18, 0.13
    return (MU0 * turns**2 * average * UM * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill**2))


# ==============================================================================
# Neumann integral over straight segments
# ==============================================================================

def _quadrature(corners, element):
    """Gauss points, weighted tangents and segment index along a path (m)."""
    nodes, weights = np.polynomial.legendre.leggauss(2)
    points, tangents, owners = [], [], []
    for index, (start, end) in enumerate(zip(corners[:-1], corners[1:])):
        span = end - start
        length = np.linalg.norm(span)
        if length == 0:
            continue
        count = max(1, math.ceil(length / element))
        edges = np.linspace(0.0, 1.0, count + 1)
        middle = (edges[:-1] + edges[1:]) / 2
        half = (edges[1] - edges[0]) / 2
        u = (middle[:, None] + half * nodes[None, :]).ravel()
        w = np.tile(half * weights, count)
        points.append(start + u[:, None] * span)
        tangents.append(w[:, None] * span)
        owners.append(np.full(u.size, index))
    return (np.concatenate(points) * UM, np.concatenate(tangents) * UM,
            np.concatenate(owners))


def neumann(path_a, path_b, element=1.0, skip_same_segment=False):
    """Mutual inductance of two filament paths by the Neumann integral (H).

    M = mu0 / (4 pi) * sum over both paths of dl_a . dl_b / |r_a - r_b|,
    with two Gauss points on elements of at most `element` um.
    Paths are (n, 3) corner arrays in um.
    """
    points_a, tangents_a, owners_a = _quadrature(np.asarray(path_a, float), element)
    points_b, tangents_b, owners_b = _quadrature(np.asarray(path_b, float), element)

    total = 0.0
    rows = 2048
    for first in range(0, len(points_a), rows):
        block = slice(first, first + rows)
        distance = np.linalg.norm(points_a[block, None, :] - points_b[None, :, :], axis=2)
        dots = tangents_a[block] @ tangents_b.T
        if skip_same_segment:
            same = owners_a[block, None] == owners_b[None, :]
            dots = np.where(same, 0.0, dots)
            distance = np.where(same, 1.0, distance)
        total += np.sum(dots / distance)
    return MU0 / (4 * math.pi) * total


def bar_inductance(length, width, thickness):
    """Partial self inductance of a straight rectangular bar (H), lengths in um.

    Greenhouse, "Design of Planar Rectangular Microelectronic Inductors",
    IEEE Trans. Parts, Hybrids and Packaging, 1974, equation for a straight
    conductor of rectangular section.
    """
    l, section = length * UM, (width + thickness) * UM
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / section) + 0.50049 + section / (3 * l))


def filament_self_inductance(path, width=WIDTH, thickness=THICKNESS, element=1.0):
    """Self inductance of a path as bar self terms plus Neumann mutual terms (H)."""
    lengths = np.linalg.norm(np.diff(path, axis=0), axis=1)
    own = sum(bar_inductance(l, width, thickness) for l in lengths if l > 0)
    return own + neumann(path, path, element, skip_same_segment=True)


# ==============================================================================
# Winding resistance and skin-effect ladder
# ==============================================================================

def dc_resistance():
    """Winding plus underpass plus via arrays (ohm)."""
    corners = square_spiral()
    underpass = path_length(corners[4 * TURNS + 1: 4 * TURNS + 3])
    return (SHEET_TM2 * spiral_length() / WIDTH
            + SHEET_TM1 * underpass / UNDERPASS_WIDTH
            + 2 * TOPVIA2 / VIAS_PER_END)


def skin_corner():
    """Frequency (Hz) where the skin depth of TopMetal2 equals w t / (2 (w + t)).

    Above it the current keeps to the strip's perimeter, so the target
    resistance is R_dc * sqrt(1 + f / f_c).  Proximity between turns is
    not included.
    """
    resistivity = SHEET_TM2 * THICKNESS * UM
    depth = WIDTH * THICKNESS / (2 * (WIDTH + THICKNESS)) * UM
    return resistivity / (math.pi * MU0 * depth**2)


def ladder_impedance(frequency, resistance, sections):
    omega = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = resistance + 0j * omega
    for r, l in sections:
        impedance = impedance + r * omega * l / (r + omega * l)
    return impedance


def skin_ladder(count=2, low=1e8, high=40e9):
    """Parallel R-L sections that follow R_dc * sqrt(1 + f / f_c) (ohm, H).

    The sections sit in series with the DC resistance.  Returns the list
    of (R, L) and the worst relative error of the real part over the band.
    """
    resistance, corner = dc_resistance(), skin_corner()
    frequency = np.logspace(math.log10(low), math.log10(high), 200)
    target = resistance * np.sqrt(1 + frequency / corner)

    def sections(p):
        return list(zip(np.exp(p[0::2]), np.exp(p[1::2])))

    def error(p):
        return ladder_impedance(frequency, resistance, sections(p)).real / target - 1

    start = []
    for i, f in enumerate(np.logspace(9.7, 10.7, count)):
        r = resistance * 1.5**i
        start += [math.log(r), math.log(r / (2 * math.pi * f))]
    fit = least_squares(error, start)
    return sections(fit.x), float(np.max(np.abs(error(fit.x))))


# ==============================================================================
# Coupler coefficients
# ==============================================================================

def coupling(separation=SEPARATION, pitch=PITCH):
    """Filament-model coefficients of one lane and its neighbour.

    Returns a dict with the self inductance L and the coefficients
    k_ps (primary to secondary), k_ap (aggressor to primary, same plane)
    and k_as (aggressor to secondary), each M / L.  Every spiral is a
    translated copy, so each pair of ports is wound the same way.

    At 20 um this gives k_ps = 0.42, where the specification and the
    field-solver curve of the reference give 0.25; the filament model
    reaches 0.25 only at about 34 um.  The netlist keeps 0.25 for the
    stacked pair and the unscaled filament values for the aggressor,
    which is the pessimistic side of both.
    """
    primary = square_spiral()
    secondary = square_spiral(origin=(0.0, 0.0, separation))
    aggressor = square_spiral(origin=(pitch, 0.0, 0.0))

    inductance = filament_self_inductance(primary)
    return {
        "L": inductance,
        "k_ps": neumann(primary, secondary) / inductance,
        "k_ap": neumann(aggressor, primary) / inductance,
        "k_as": neumann(aggressor, secondary) / inductance,
    }


def separation_for(k_target, low=5.0, high=100.0, steps=16):
    """Vertical separation (um) at which the filament model gives k_target."""
    primary = square_spiral()
    inductance = filament_self_inductance(primary)
    for _ in range(steps):
        middle = (low + high) / 2
        secondary = square_spiral(origin=(0.0, 0.0, middle))
        if neumann(primary, secondary) / inductance > k_target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ==============================================================================
# Report
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="coupler spiral inductances")
    parser.add_argument("--separation", type=float, default=SEPARATION, help="um")
    parser.add_argument("--pitch", type=float, default=PITCH, help="um")
    parser.add_argument("--match", type=float, metavar="K",
                        help="also find the separation that gives this k")
    args = parser.parse_args(argv)

    inner, _, fill = diameters()
    result = coupling(args.separation, args.pitch)
    print(f"winding_length_um     = {spiral_length():.1f}")
    print(f"inner_diameter_um     = {inner:.1f}")
    print(f"fill_ratio            = {fill:.3f}")
    print(f"l_wheeler_nh          = {wheeler_inductance() * 1e9:.3f}")
    print(f"l_current_sheet_nh    = {current_sheet_inductance() * 1e9:.3f}")
    print(f"l_filament_nh         = {result['L'] * 1e9:.3f}")
    print(f"r_dc_ohm              = {dc_resistance():.3f}")
    print(f"skin_corner_ghz       = {skin_corner() / 1e9:.2f}")
    sections, worst = skin_ladder()
    for i, (r, l) in enumerate(sections, 1):
        print(f"ladder{i}_ohm           = {r:.3f}")
        print(f"ladder{i}_ph            = {l * 1e12:.1f}")
    print(f"ladder_fit_error      = {worst:.4f}")
    print(f"k_primary_secondary   = {result['k_ps']:.4f}")
    print(f"k_aggressor_primary   = {result['k_ap']:.5f}")
    print(f"k_aggressor_secondary = {result['k_as']:.5f}")
    if args.match is not None:
        print(f"separation_match_um   = {separation_for(args.match):.1f}")


if __name__ == "__main__":
    main()
