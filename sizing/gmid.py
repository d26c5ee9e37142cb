#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZING = Path(__file__).resolve().parent
REPO = SIZING.parent

CORNERS = {
    "tt": "mos_tt, 27 C",
    "slow_cold": "mos_ss, -20 C",
    "fast_hot": "mos_ff, 85 C",
}

WIDTH = 10.0  # um, every device in gmid_bench.inc
DEVICES = {
    "nmos_l0p5": 0.5,
    "nmos_l1": 1.0,
    "nmos_l2": 2.0,
    "nmos_l4": 4.0,
    "pmos_l0p5": 0.5,
    "pmos_l1": 1.0,
    "pmos_l2": 2.0,
    "pmos_l4": 4.0,
    "pforward_l0p5": 0.5,
    "pforward_l1": 1.0,
    "pforward_l2": 2.0,
    "pforward_l4": 4.0,
    "pdiode_l2": 2.0,
}

COLUMNS = ("vgs", "ids", "gm", "gmb", "gds", "cgg", "vth")
MINIMUM_ROWS = 20
TABLE_DENSITIES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0)  # uA per square
THRESHOLD_DENSITY = 0.1  # uA per square, where the model threshold is read


class SweepError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# DATA READER

def read_sweep(path):
    """Read one wrdata file of the bench into arrays keyed by COLUMNS."""
    path = Path(path)
    with path.open() as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty file")

    header = lines[0]
    suffixes = [f"[{name}]" for name in COLUMNS[1:]]
    if (len(header) != len(COLUMNS) or header[0] != "v-sweep"
            or not all(name.endswith(suffix) for name, suffix in zip(header[1:], suffixes))):
        raise SweepError(f"{path}: unexpected header {' '.join(header)}")

    rows = lines[1:]
    if len(rows) < MINIMUM_ROWS:
        raise SweepError(f"{path}: {len(rows)} rows, expected at least {MINIMUM_ROWS}")
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == len(COLUMNS)])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if len(table) != len(rows):
        raise SweepError(f"{path}: rows with a wrong number of columns")
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: values that are not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise SweepError(f"{path}: sweep voltage does not rise")

    return dict(zip(COLUMNS, table.T))


def rising_branch(sweep):
    """Keep the rows above the last point where the current stops rising."""
    current = sweep["ids"]
    falling = np.nonzero((np.diff(current) <= 0) | (current[1:] <= 0))[0]
    start = falling[-1] + 2 if len(falling) else 0
    if len(current) - start < MINIMUM_ROWS:
        raise SweepError("current rises over too few points to interpolate")
    return {name: values[start:] for name, values in sweep.items()}


# MEASUREMENTS

def current_density(sweep, length, width=WIDTH):
    """ID/(W/L) in uA per square."""
    return sweep["ids"] * 1e6 * length / width


def at_density(density, values, target):
    """Interpolate values at a current density, linear in log(density)."""
    density = np.asarray(density, dtype=float)
    values = np.asarray(values, dtype=float)
    target = np.asarray(target, dtype=float)
    if density.shape != values.shape or density.ndim != 1 or len(density) < 2:
        raise ValueError("density and values must be 1-D arrays of the same length")
    if np.any(density <= 0) or not np.all(np.diff(density) > 0):
        raise ValueError("density must be positive and rising")
    if np.any(target < density[0]) or np.any(target > density[-1]):
        raise ValueError(f"density {target} outside the sweep ({density[0]:.3g} to {density[-1]:.3g})")
    return PchipInterpolator(np.log(density), values)(np.log(target))


def figures_of_merit(sweep, length, width=WIDTH):
    """Sizing figures of merit along the sweep."""
    ids = sweep["ids"]
    return {
        "density": current_density(sweep, length, width),
        "vgs": sweep["vgs"],
        "gm_id": sweep["gm"] / ids,
        "gm_gmb": sweep["gm"] / sweep["gmb"],
        "gds_id": sweep["gds"] / ids,
        "cgg_area": sweep["cgg"] * 1e15 / (width * length),  # fF/um2
        "vth": sweep["vth"],
    }


def sizing_point(sweep, length, density, width=WIDTH):
    merit = figures_of_merit(rising_branch(sweep), length, width)
    return {name: float(at_density(merit["density"], values, density))
            for name, values in merit.items() if name != "density"}


# SIMULATION

def run_corner(corner, folder, ngspice="ngspice"):
    """Run the bench at one corner in its own folder and read every data file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")

    deck = SIZING / f"gmid_{corner}.sp"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{corner}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # ngspice exits 0 after most control-block errors, so the log is checked too.
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{corner}: ngspice failed ({detail}), see {folder / 'run.log'}")

    return {device: read_sweep(folder / f"{device}.dat") for device in DEVICES}


# TABLES

def table_rows(results):
    rows = []
    for corner, sweeps in results.items():
        for device, length in DEVICES.items():
            for density in TABLE_DENSITIES:
                point = sizing_point(sweeps[device], length, density)
                rows.append({"corner": corner, "device": device, "l_um": length,
                             "density_ua": density, **point})
    return rows


def write_csv(rows, path):
    headings = {"corner": "corner", "device": "device", "l_um": "l_um", "density_ua": "density_ua_per_square",
                "vgs": "vgs_magnitude_v", "gm_id": "gm_id_per_v", "gm_gmb": "gm_gmb", "gds_id": "gds_id_per_v",
                "cgg_area": "cgg_ff_per_um2", "vth": "vth_magnitude_v"}
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(headings.values())
        for row in rows:
            writer.writerow([f"{row[name]:.5g}" if isinstance(row[name], float) else row[name]
                             for name in headings])


def summary(results):
    lines = []
    for corner, sweeps in results.items():
        lines.append(f"{corner} ({CORNERS[corner]})")

        lines.append("  PMOS L=2 um, well 0.3 V below source")
        lines.append("    ID/(W/L) uA   gm/ID 1/V   gm/gmb   gds/ID 1/V   Cgg fF/um2")
        for density in (0.05, 0.1, 0.2, 0.5):
            point = sizing_point(sweeps["pforward_l2"], 2.0, density)
            lines.append(f"    {density:11.2f}   {point['gm_id']:9.1f}   {point['gm_gmb']:6.2f}"
                         f"   {point['gds_id']:10.3f}   {point['cgg_area']:10.2f}")

        for device, length in (("nmos_l1", 1.0), ("nmos_l2", 2.0)):
            lines.append(f"  NMOS L={length:g} um")
            lines.append("    ID/(W/L) uA   VGS V   gm/ID 1/V   Cgg fF/um2")
            for density in (0.05, 0.2, 1.0, 3.0):
                point = sizing_point(sweeps[device], length, density)
                lines.append(f"    {density:11.2f}   {point['vgs']:5.3f}   {point['gm_id']:9.1f}"
                             f"   {point['cgg_area']:10.2f}")

        thresholds = {device: sizing_point(sweeps[device], 4.0, THRESHOLD_DENSITY)["vth"]
                      for device in ("nmos_l4", "pmos_l4", "pforward_l4")}
        lines.append(f"  Model threshold at L=4 um, VDS=0.3 V: NMOS {thresholds['nmos_l4']:.3f} V,"
                     f" PMOS {-thresholds['pmos_l4']:.3f} V,"
                     f" PMOS with well forward {-thresholds['pforward_l4']:.3f} V")

        diode = [sizing_point(sweeps["pdiode_l2"], 2.0, density)["vgs"] for density in (0.1, 0.5)]
        lines.append(f"  PMOS diode L=2 um, well on source: VSG {diode[0]:.3f} V at 0.1 uA/sq,"
                     f" {diode[1]:.3f} V at 0.5 uA/sq")
        lines.append("")
    return "\n".join(lines)


# FIGURE

def plot(results, path):
    figure, (nmos_axes, pmos_axes) = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    colors = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

    for corner, sweeps in results.items():
        for axes, device, style, label in (
                (nmos_axes, "nmos_l2", "-", corner),
                (pmos_axes, "pmos_l2", "-", f"{corner}, well on source"),
                (pmos_axes, "pforward_l2", "--", f"{corner}, well 0.3 V forward")):
            merit = figures_of_merit(rising_branch(sweeps[device]), 2.0)
            axes.semilogx(merit["density"], merit["gm_id"], style, color=colors[corner],
                          linewidth=1.2, label=label)

    for axes, title in ((nmos_axes, "sg13_lv_nmos, L = 2 um"), (pmos_axes, "sg13_lv_pmos, L = 2 um")):
        axes.set_title(title, fontsize=9)
        axes.set_xlim(1e-3, 1e1)
        axes.set_ylim(0, 40)
        axes.set_xlabel("ID/(W/L) (uA)", fontsize=8)
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=5.5, loc="lower left")
    nmos_axes.set_ylabel("gm/ID (1/V)", fontsize=8)
    figure.suptitle("gm/ID at VDS = 0.3 V", fontsize=9)
    figure.tight_layout()

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID sweeps of the sg13_lv devices at three corners")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "sizing", help="run folder")
    parser.add_argument("--figure", type=Path, default=REPO / "doc" / "gmid.png")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(arguments)

    try:
        results = {}
        for corner in CORNERS:
            results[corner] = run_corner(corner, options.out / corner, options.ngspice)
        rows = table_rows(results)
        text = summary(results)
    except (SimulationError, ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    write_csv(rows, options.out / "gmid_table.csv")
    (options.out / "gmid_summary.txt").write_text(text)
    plot(results, options.figure)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
