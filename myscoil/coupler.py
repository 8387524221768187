# ==============================================================================
# coupler.py                      coupler S21 and aggressor coupling from ngspice
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf as rf

# ---- sweep and ports ---------------------------------------------------------
Z0           = 50.0
STEP         = 10e6      # linear grid, so 100 MHz and 1 GHz are exact points
POINTS       = 4000      # 10 MHz to 40 GHz
REPORT       = 1e9       # S21 figure
LOW          = 100e6     # inductances and k, well below every capacitive corner
PORTS        = ("t", "r", "a")

# ---- pulse bench -------------------------------------------------------------
EDGE         = 50e-12
DELAY        = 100e-12
WIDTH        = 1e-9
SWING        = 1.0
TSTOP        = 3e-9
TSTEP        = 0.5e-12

# ngspice reports a bad netlist in several ways, and some of them still exit 0
# (an ignored element line, an unknown model name taken as a value).
FAILURES = re.compile(r"error|fatal|can't find|not a valid|ignored|unknown|no such",
                      re.IGNORECASE)


class CouplerError(RuntimeError):
    pass


# ==============================================================================
# Inputs and ngspice
# ==============================================================================

def resolve(netlist=None, header=None, workdir=None):
    """Explicit paths first, else the SIGNOFF_* variables; nothing else."""
    given = {"netlist": netlist, "header": header, "workdir": workdir}
    variables = {"netlist": "SIGNOFF_NETLIST", "header": "SIGNOFF_HEADER", "workdir": "SIGNOFF_DIR"}
    paths = {}
    for key, variable in variables.items():
        value = given[key] or os.environ.get(variable)
        if not value:
            raise CouplerError(f"no {key}: pass --{key} or set {variable}")
        paths[key] = Path(value).resolve()

    for key in ("netlist", "header"):
        if not paths[key].is_file():
            raise CouplerError(f"{key} {paths[key]} is not a readable file")
    text = paths["netlist"].read_text()
    if not re.search(r"^\s*\.subckt\s+coupler(\s+\S+){7}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise CouplerError(f"{paths['netlist']} holds no '.subckt coupler' with seven ports")

    # header may be empty but must read
    paths["header"].read_text()

    paths["workdir"].mkdir(parents=True, exist_ok=True)
    return paths["netlist"], paths["header"], paths["workdir"]


def run_deck(name, body, control, netlist, header, workdir):
    """Write and run one batch deck whose control lines write NAME.txt."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    (workdir / f"{name}.txt").unlink(missing_ok=True)
    deck.write_text(
        f"coupler {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"{control}\n"
        ".endc\n"
        ".end\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CouplerError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    bad = [line for line in log.read_text().splitlines() if FAILURES.search(line)]
    if bad:
        raise CouplerError(f"ngspice reported '{bad[0].strip()}' on {deck}, see {log}")


def read_table(path, columns, rows, exact=True):
    if not path.is_file():
        raise CouplerError(f"ngspice wrote no {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CouplerError(f"{path} can't be read: {error}") from error
    short = table.shape[0] != rows if exact else table.shape[0] < rows
    if table.shape[1] != columns or short:
        raise CouplerError(f"{path} holds {table.shape}, expected {rows} x {columns}")
    if not np.all(np.isfinite(table)):
        raise CouplerError(f"{path} holds values that are not finite")
    return table


# ==============================================================================
# Z matrix of primary, secondary and aggressor
# ==============================================================================

def z_matrix(netlist, header, workdir):
    """Open-circuit Z of the three differential ports (frequency, 3 x 3).

    Three copies of the coupler are placed, each with a 1 A AC current
    into the outer end of one winding and the other windings open.  A
    floating source across a winding is an ideal balun, so the common
    mode is left to the substrate shunts as it is in the die.
    """
    lines, probes = [], []
    for driven in PORTS:
        nodes = " ".join(f"{port}{end}_{driven}" for port in PORTS for end in "pn")
        lines.append(f"x{driven} {nodes} 0 coupler")
        lines.append(f"i{driven} {driven}n_{driven} {driven}p_{driven} dc 0 ac 1")
        probes += [f"v({port}p_{driven},{port}n_{driven})" for port in PORTS]

    stop = STEP * POINTS
    run_deck("zmatrix", "\n".join(lines),
             f"ac lin {POINTS} {STEP:g} {stop:g}\n"
             f"wrdata zmatrix.txt {' '.join(probes)}",
             netlist, header, workdir)

    table = read_table(workdir / "zmatrix.txt", 1 + 2 * len(probes), POINTS)
    frequency = table[:, 0]
    values = table[:, 1::2] + 1j * table[:, 2::2]
    z = values.reshape(len(frequency), 3, 3).transpose(0, 2, 1)

    if not np.allclose(frequency, STEP * np.arange(1, POINTS + 1), rtol=1e-9):
        raise CouplerError("ngspice returned another frequency grid")
    return frequency, z


def index_of(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise CouplerError(f"{target:g} Hz is not on the grid")
    return index


def coefficients(frequency, z):
    """Inductance matrix and coupling coefficients at LOW."""
    omega = 2 * np.pi * LOW
    inductance = z[index_of(frequency, LOW)].imag / omega
    own = np.diag(inductance)
    if np.any(own <= 0):
        raise CouplerError(f"windings are not inductive at {LOW:g} Hz: {own}")
    k = inductance / np.sqrt(np.outer(own, own))
    return {
        "L": own,
        "k_ps": k[0, 1],
        "k_ap": k[2, 0],
        "k_as": k[2, 1],
        "reciprocity": np.max(np.abs(inductance - inductance.T)) / np.max(own),
    }


def network(frequency, z):
    """Primary to secondary as a 50 ohm two-port, aggressor left open."""
    s = rf.network.z2s(z[:, :2, :2], z0=Z0)
    return rf.Network(frequency=rf.Frequency.from_f(frequency, unit="hz"),
                      s=s, z0=Z0, name="coupler")


def s21_db(two_port, at=REPORT):
    index = index_of(two_port.f, at)
    return float(20 * np.log10(np.abs(two_port.s[index, 1, 0])))


# ==============================================================================
# Pulse response
# ==============================================================================

def source_corners():
    rise = DELAY + EDGE
    fall = rise + WIDTH
    return [(0.0, 0.0), (DELAY, 0.0), (rise, SWING), (fall, SWING), (fall + EDGE, 0.0)]


def pulse_response(netlist, header, workdir):
    """Transient v(rp, rn) for a 1 V trapezoid through 50 ohm into tp-tn.

    The secondary is loaded by 50 ohm and the aggressor is left open,
    which is the two-port of network().
    """
    wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in source_corners())
    body = (
        "xdut tp tn rp rn ap an 0 coupler\n"
        f"vsrc src tn pwl({wave})\n"
        f"rsrc src tp {Z0:g}\n"
        f"rload rp rn {Z0:g}")
    run_deck("pulse", body,
             f"tran {TSTEP:g} {TSTOP:g} 0 {TSTEP:g}\n"
             "wrdata pulse.txt v(src,tn) v(rp,rn)",
             netlist, header, workdir)
    table = read_table(workdir / "pulse.txt", 3, 100, exact=False)
    return table[:, 0], table[:, 1], table[:, 2]


def source_spectrum(frequency):
    """Fourier transform of the trapezoid source (V s), exact."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    rising = DELAY
    falling = DELAY + EDGE + WIDTH
    spectrum = np.full(omega.shape, SWING * (falling - rising), dtype=complex)
    nonzero = omega > 0
    w = omega[nonzero]
    ramps = (np.exp(-1j * w * rising) - np.exp(-1j * w * (rising + EDGE))
             - np.exp(-1j * w * falling) + np.exp(-1j * w * (falling + EDGE)))
    spectrum[nonzero] = SWING * ramps / (EDGE * (1j * w) ** 2)
    return spectrum


def response_from_s21(two_port):
    """v(rp, rn) for the pulse bench by inverse FFT of S21 (time, V).

    b2 = S21 a1 with a1 = Vs / (2 sqrt(Z0)), so the load sees S21 Vs / 2.
    S21 is taken as zero at DC because no DC path links the windings.
    """
    step = two_port.f[1] - two_port.f[0]
    if not np.isclose(two_port.f[0], step) or not np.allclose(np.diff(two_port.f), step):
        raise CouplerError("the inverse FFT needs a linear grid starting at one step")
    frequency = np.concatenate(([0.0], two_port.f))
    s21 = np.concatenate(([0.0], two_port.s[:, 1, 0]))

    spectrum = s21 * source_spectrum(frequency) / 2
    count = 2 * (len(frequency) - 1)
    voltage = np.fft.irfft(spectrum, count) * count * step
    time = np.arange(count) / (count * step)
    return time, voltage


# ==============================================================================
# Plot
# ==============================================================================

def plot(two_port, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = (two_port.f >= 100e6) & (two_port.f <= 20e9)
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.semilogx(two_port.f[band] / 1e9, 20 * np.log10(np.abs(two_port.s[band, 1, 0])),
                  color="tab:blue", linewidth=1.2)
    axis.axvline(REPORT / 1e9, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("coupler, 50 ohm differential ports", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ==============================================================================
# Command
# ==============================================================================

def measure(netlist=None, header=None, workdir=None):
    netlist, header, workdir = resolve(netlist, header, workdir)
    frequency, z = z_matrix(netlist, header, workdir)
    two_port = network(frequency, z)
    return two_port, coefficients(frequency, z)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m myscoil.coupler",
                                     description="coupler S21 and aggressor coupling")
    parser.add_argument("--netlist", help="file holding .subckt coupler (else SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model lines to include (else SIGNOFF_HEADER)")
    parser.add_argument("--workdir", help="folder for decks and logs (else SIGNOFF_DIR)")
    parser.add_argument("--plot", metavar="PATH", help="also draw S21 from 100 MHz to 20 GHz")
    args = parser.parse_args(argv)

    try:
        two_port, k = measure(args.netlist, args.header, args.workdir)
        if k["reciprocity"] > 1e-3:
            raise CouplerError(f"inductance matrix is not symmetric ({k['reciprocity']:.2e})")
        if args.plot:
            plot(two_port, args.plot)
    except CouplerError as error:
        print(f"coupler: {error}", file=sys.stderr)
        return 1

    print(f"s21_db = {s21_db(two_port):.3f}")
    print(f"k_aggressor = {k['k_as']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
