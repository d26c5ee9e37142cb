import json

import numpy as np
import pytest

from zinda.model_plots import main


def model_run(folder, transistors=True):
    folder.mkdir()
    frequency = np.logspace(0, 8, 81)
    open_loop = 2000 / (1 + 1j * frequency / 2e3)
    noise = 20e-9 * np.ones_like(frequency)
    harmonics = np.array([0.0, -0.2j, 1e-4, 5e-6, 4e-6, 3e-6, 2e-6, 1e-6, 1e-7, 1e-8])
    curves = dict(
        open_loop_frequency=frequency,
        open_loop=open_loop,
        buffer_noise_frequency=frequency,
        buffer_noise=noise,
        input_noise_frequency=frequency,
        input_noise=noise,
        model_open_loop=open_loop,
        model_noise=noise,
        model_harmonics=harmonics,
    )
    if transistors:
        curves["transistor_harmonics"] = 1.1 * harmonics
    np.savez(folder / "model_curves.npz", **curves)
    figures = {"thd_pct": 0.05, "transistor_thd_pct": 0.055}
    (folder / "model.json").write_text(json.dumps({"figures": figures, "model": {}}))
    return folder


@pytest.mark.parametrize("transistors", [True, False])
def test_plots_of_one_corner(tmp_path, transistors):
    run = model_run(tmp_path / "tt", transistors)
    out = tmp_path / "doc"
    out.mkdir()
    assert main(["--run", str(run), "--out", str(out)]) == 0
    for name in ("model_bode_tt.png", "model_noise_tt.png", "model_thd_tt.png"):
        assert (out / name).stat().st_size > 1000


def test_plots_without_a_run_fail(tmp_path, capsys):
    assert main(["--run", str(tmp_path / "tt"), "--out", str(tmp_path)]) == 1
    assert "model_plots" in capsys.readouterr().err
