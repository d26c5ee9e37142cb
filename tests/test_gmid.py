import importlib.util
import math
import stat
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "sizing" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL_VOLTAGE = 0.025852
SLOPE = 1.3
SPECIFIC_CURRENT = 0.5e-6  # A per square
THRESHOLD = 0.3
WIDTH = 10.0
LENGTH = 2.0


# SYNTHETIC SWEEP

def ekv_sweep(vgs):
    """Long-channel EKV device in saturation, with known gm/gmb, gds/ID and Cgg."""
    squares = WIDTH / LENGTH
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL_VOLTAGE)
    q = np.logaddexp(0, x)
    ids = SPECIFIC_CURRENT * squares * q**2
    gm = SPECIFIC_CURRENT * squares * q * (1 / (1 + np.exp(-x))) / (SLOPE * THERMAL_VOLTAGE)
    return {
        "vgs": vgs,
        "ids": ids,
        "gm": gm,
        "gmb": gm / 4.5,
        "gds": 0.08 * ids,
        "cgg": np.full_like(vgs, 5e-15 * WIDTH * LENGTH),
        "vth": np.full_like(vgs, THRESHOLD),
    }


def expected_gm_id(density):
    q = math.sqrt(density / SPECIFIC_CURRENT)
    return (1 - math.exp(-q)) / (SLOPE * THERMAL_VOLTAGE * q)


def expected_vgs(density):
    q = math.sqrt(density / SPECIFIC_CURRENT)
    return THRESHOLD + 2 * SLOPE * THERMAL_VOLTAGE * math.log(math.expm1(q))


def write_sweep(path, sweep, header=None):
    names = header or ["v-sweep"] + [f"@n.xdut.nsg13_lv_nmos[{name}]" for name in gmid.COLUMNS[1:]]
    table = np.column_stack([sweep[name] for name in gmid.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.8e}" for value in row) + " \n")
    return path


@pytest.fixture
def sweep_file(tmp_path):
    return write_sweep(tmp_path / "nmos_l2.dat", ekv_sweep(np.arange(-0.2, 0.95, 0.005)))


# INTERPOLATION

def test_at_density_power_law():
    density = np.logspace(-3, 1, 81)
    values = 7.0 * density**0.5
    assert gmid.at_density(density, values, 0.2) == pytest.approx(7.0 * 0.2**0.5, rel=1e-3)


def test_at_density_outside_sweep_raises():
    density = np.logspace(-3, 1, 81)
    with pytest.raises(ValueError):
        gmid.at_density(density, density, 20.0)


def test_at_density_needs_rising_density():
    density = np.logspace(1, -3, 81)
    with pytest.raises(ValueError):
        gmid.at_density(density, density, 0.2)


# SIZING POINT FROM A FILE

@pytest.mark.parametrize("density_ua", [0.05, 0.2, 1.0, 3.0])
def test_sizing_point_matches_ekv(sweep_file, density_ua):
    point = gmid.sizing_point(gmid.read_sweep(sweep_file), LENGTH, density_ua, WIDTH)
    density = density_ua * 1e-6

    assert point["gm_id"] == pytest.approx(expected_gm_id(density), rel=0.01)
    assert point["vgs"] == pytest.approx(expected_vgs(density), abs=1e-3)
    assert point["gm_gmb"] == pytest.approx(4.5, rel=1e-6)
    assert point["gds_id"] == pytest.approx(0.08, rel=1e-6)
    assert point["cgg_area"] == pytest.approx(5.0, rel=1e-6)


def test_weak_inversion_limit(sweep_file):
    point = gmid.sizing_point(gmid.read_sweep(sweep_file), LENGTH, 1e-4, WIDTH)
    assert point["gm_id"] == pytest.approx(1 / (SLOPE * THERMAL_VOLTAGE), rel=0.01)


def test_diode_branch_below_zero_is_dropped(tmp_path):
    # A diode sweep through zero bias gives a current that first falls, then rises.
    vgs = np.arange(-0.2, 0.95, 0.005)
    sweep = ekv_sweep(vgs)
    sweep["ids"] = ekv_sweep(np.abs(vgs))["ids"]
    point = gmid.sizing_point(gmid.read_sweep(write_sweep(tmp_path / "pdiode_l2.dat", sweep)),
                              LENGTH, 0.5, WIDTH)
    assert point["vgs"] == pytest.approx(expected_vgs(0.5e-6), abs=1e-3)


# MISSING AND GARBLED FILES

def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_sweep(tmp_path / "nmos_l2.dat")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "nmos_l2.dat"
    path.write_text("")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_truncated_row_raises(sweep_file):
    lines = sweep_file.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:4])
    sweep_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(sweep_file)


def test_text_in_data_raises(sweep_file):
    lines = sweep_file.read_text().splitlines()
    lines[30] = lines[30].replace("e-", "x-", 1)
    sweep_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(sweep_file)


def test_nan_in_data_raises(tmp_path):
    sweep = ekv_sweep(np.arange(-0.2, 0.95, 0.005))
    sweep["gm"][40] = np.nan
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(write_sweep(tmp_path / "nmos_l2.dat", sweep))


def test_wrong_header_raises(tmp_path):
    header = ["v-sweep"] + [f"@n.xdut.nsg13_lv_nmos[{name}]" for name in ("ids", "gm", "gds", "gmb", "cgg", "vth")]
    path = write_sweep(tmp_path / "nmos_l2.dat", ekv_sweep(np.arange(-0.2, 0.95, 0.005)), header)
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_short_file_raises(tmp_path):
    path = write_sweep(tmp_path / "nmos_l2.dat", ekv_sweep(np.arange(0.0, 0.05, 0.005)))
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_stale_vector_raises(tmp_path):
    # An unsaved operating-point vector comes out of wrdata as one constant value.
    sweep = ekv_sweep(np.arange(-0.2, 0.95, 0.005))
    sweep["ids"] = np.full_like(sweep["ids"], 3e-4)
    sweep_data = gmid.read_sweep(write_sweep(tmp_path / "nmos_l2.dat", sweep))
    with pytest.raises(gmid.SweepError):
        gmid.sizing_point(sweep_data, LENGTH, 0.2, WIDTH)


# SIMULATION FAILURES

@pytest.fixture
def kit(tmp_path, monkeypatch):
    spiceinit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def fake_simulator(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_simulator_exit_code_fails(tmp_path, kit):
    simulator = fake_simulator(tmp_path, "exit 1")
    with pytest.raises(gmid.SimulationError):
        gmid.run_corner("tt", tmp_path / "run", simulator)


def test_error_in_log_fails(tmp_path, kit):
    simulator = fake_simulator(tmp_path, "echo 'Error: no such vector'\nexit 0")
    with pytest.raises(gmid.SimulationError):
        gmid.run_corner("tt", tmp_path / "run", simulator)


def test_missing_data_fails(tmp_path, kit):
    simulator = fake_simulator(tmp_path, "exit 0")
    with pytest.raises(FileNotFoundError):
        gmid.run_corner("tt", tmp_path / "run", simulator)


def test_main_exits_nonzero(tmp_path, kit):
    simulator = fake_simulator(tmp_path, "exit 0")
    figure = tmp_path / "gmid.png"
    assert gmid.main(["--out", str(tmp_path / "run"), "--figure", str(figure), "--ngspice", simulator]) == 1
    assert not figure.exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.SimulationError):
        gmid.run_corner("tt", tmp_path / "run", "ngspice")
