"""Cross-check of tcl/stability.tcl against scikit-rf."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tcl" / "stability.tcl"
CASES = ROOT / "tests" / "cases"
VALID_CASES = ["twoport_hand.txt", "band_edges.txt", "attenuator_6db.txt"]
TOUCHSTONE = ROOT / "build" / "touchstone"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BAND = (1e8, 1e10)
TOLERANCE = 1e-6

# Per-point figures straight from the Tcl procs
POINTS_SNIPPET = """
source $env(STABILITY_SCRIPT)
foreach point [stability::band_points $env(STABILITY_CASE)] {
    puts [join $point " "]
}
"""


def read_wrdata(path):
    """Return frequencies and an (N, 2, 2) S array from wrdata output."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or (number == 1 and fields[0] == "frequency"):
            continue
        if len(fields) != 12:
            raise ValueError(f"{path}: line {number}: expected 12 fields, found {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    freq = data[:, 0]
    s11, s21, s12, s22 = (data[:, i] + 1j * data[:, i + 1] for i in (1, 4, 7, 10))
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return freq, s


def run_tcl(*args, stdin=None, env=None):
    result = subprocess.run(
        ["tclsh", *map(str, args)],
        input=stdin,
        capture_output=True,
        text=True,
        cwd=ROOT,
        env=env,
    )
    if result.returncode != 0:
        raise RuntimeError(f"tclsh exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def tcl_points(path):
    env = dict(os.environ, STABILITY_SCRIPT=str(SCRIPT), STABILITY_CASE=str(path))
    output = run_tcl(stdin=POINTS_SNIPPET, env=env)
    return np.array([[float(value) for value in line.split()] for line in output.splitlines()])


def tcl_figures(path):
    figures = {}
    for line in run_tcl(SCRIPT, path).splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def close(actual, expected):
    return abs(actual - expected) <= TOLERANCE * abs(expected)


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, label, actual, expected):
        if close(actual, expected):
            self.passed += 1
            print(f"  pass  {label}: {actual:.10g}")
        else:
            self.failed += 1
            print(f"  FAIL  {label}: tcl {actual:.10g}, skrf {expected:.10g}")

    def fail(self, label, reason):
        self.failed += 1
        print(f"  FAIL  {label}: {reason}")


def check_case(tally, name):
    path = CASES / name
    print(f"{name}")
    try:
        freq, s = read_wrdata(path)
        network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s)
        points = tcl_points(path)
        figures = tcl_figures(path)
    except (OSError, ValueError, RuntimeError) as error:
        tally.fail(name, error)
        return

    # Reference figures from scikit-rf, restricted to the band
    in_band = (freq >= BAND[0]) & (freq <= BAND[1])
    k_ref = network.stability[in_band]
    delta = network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0]
    delta_ref = np.abs(delta)[in_band]
    freq_ref = freq[in_band]

    if len(points) != len(freq_ref):
        tally.fail(f"{name} points", f"tcl has {len(points)}, skrf has {len(freq_ref)}")
        return

    for (freq_tcl, k_tcl, delta_tcl), f, k, d in zip(points, freq_ref, k_ref, delta_ref):
        tally.check(f"{f / 1e9:.6g} GHz frequency", freq_tcl, f)
        tally.check(f"{f / 1e9:.6g} GHz K", k_tcl, k)
        tally.check(f"{f / 1e9:.6g} GHz |Delta|", delta_tcl, d)

    # Worst case over the band from the command line
    expected = {
        "k_min": k_ref.min(),
        "k_min_freq_ghz": freq_ref[np.argmin(k_ref)] / 1e9,
        "delta_max": delta_ref.max(),
        "delta_max_freq_ghz": freq_ref[np.argmax(delta_ref)] / 1e9,
    }
    for key, value in expected.items():
        if key not in figures:
            tally.fail(f"{name} {key}", "missing from command line output")
        else:
            tally.check(f"{name} {key}", figures[key], value)


def check_touchstone(tally, corner):
    source = TOUCHSTONE / f"sparams_{corner}.txt"
    path = TOUCHSTONE / f"sugarmatch_{corner}.s2p"
    print(f"{path.name} (make touchstone)")
    try:
        freq, s = read_wrdata(source)
        network = skrf.Network(str(path))
        figures = tcl_figures(source)
    except (OSError, ValueError, RuntimeError) as error:
        tally.fail(path.name, error)
        return

    # Read back every point of the sp run
    if network.s.shape != s.shape:
        tally.fail(f"{path.name} shape", f"{network.s.shape} read back, {s.shape} simulated")
        return
    tally.check(f"{path.name} 1 + largest relative frequency error", 1 + np.max(np.abs(network.f - freq) / freq), 1)
    tally.check(f"{path.name} 1 + largest S error", 1 + np.max(np.abs(network.s - s)), 1)

    # Stability of the file read back, against tcl/stability.tcl on the source
    in_band = (network.f >= BAND[0]) & (network.f <= BAND[1])
    if "k_min" not in figures:
        tally.fail(f"{path.name} k_min", "missing from command line output")
    else:
        tally.check(f"{path.name} k_min", figures["k_min"], network.stability[in_band].min())


def main():
    tally = Tally()
    for name in VALID_CASES:
        check_case(tally, name)
    for corner in CORNERS:
        check_touchstone(tally, corner)
    print(f"{tally.passed} passed, {tally.failed} failed")
    return 1 if tally.failed else 0


if __name__ == "__main__":
    sys.exit(main())
