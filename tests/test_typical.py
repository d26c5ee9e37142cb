import os
import subprocess
import sys
from pathlib import Path

import pytest

from zinda.typical import entries, judge, pending_keys

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PENDING = pending_keys(CASES / "typical_pending.txt")
ROWS = ["cm_step", "step_overshoot", "quiescent_power", "psrr_dc", "psrr_10khz", "psrr_100khz"]


def recorded(name):
    return (CASES / name).read_text()


# JUDGE

@pytest.mark.parametrize(
    "name, returncode",
    [
        ("typical_step_pending.txt", 1),
        ("typical_cmstep_pending.txt", 1),
        ("typical_power_met.txt", 0),
    ],
)
def test_pending_or_met_rows_pass(name, returncode):
    assert judge(recorded(name), returncode, PENDING, "zinda", ROWS) == []


def test_wildcard_pending_key_covers_row():
    output = "row gain_margin_mismatch, missed on the schematic: 8.3 dB (at least 10) at tt\n"
    assert judge(output, 1, PENDING, "zinda", ["gain_margin_mismatch"]) == []


def test_miss_not_pending_fails():
    problems = judge(recorded("typical_psrr_missed.txt"), 1, PENDING, "zinda", ROWS)
    assert problems == ["row psrr_100khz missed, and zinda:spec:psrr_100khz is not pending"]


def test_pending_row_of_another_configuration_fails():
    problems = judge(recorded("typical_step_pending.txt"), 1, PENDING, "zinda_input", ROWS)
    assert len(problems) == 1 and "zinda_input:spec:step_overshoot" in problems[0]


def test_miss_with_exit_zero_fails():
    output = recorded("typical_psrr_missed.txt")
    assert judge(output, 0, PENDING, "zinda", ROWS) != []


def test_garbled_row_line_fails():
    problems = judge(recorded("typical_garbled.txt"), 1, PENDING, "zinda", ROWS)
    assert len(problems) == 1 and problems[0].startswith("unparsed row line")


@pytest.mark.parametrize(
    "line",
    [
        "row step_overshoot, failed on the schematic: 28.013 % (at most 25) at tt",
        "row step_overshoot, missed on the schematic:",
        "row step_overshoot",
        "rows left out: 4",
    ],
)
def test_other_row_lines_fail(line):
    assert judge(line + "\n", 0, PENDING, "zinda", ROWS) != []


def test_unknown_row_fails():
    output = recorded("typical_power_met.txt").replace("row quiescent_power,", "row idle_power,")
    assert judge(output, 0, PENDING, "zinda", ROWS) == ["row idle_power is not in the configuration"]


def test_crash_without_rows_fails():
    problems = judge(recorded("typical_bias_crash.txt"), 1, PENDING, "zinda", ROWS)
    assert problems == ["signoff sim exited with 1, and no pending row accounts for it"]


def test_exit_one_beside_met_rows_fails():
    assert judge(recorded("typical_power_met.txt"), 1, PENDING, "zinda", ROWS) != []


@pytest.mark.parametrize("returncode", [2, -9, 137])
def test_signoff_error_fails(returncode):
    assert judge(recorded("typical_signoff_error.txt"), returncode, PENDING, "zinda", ROWS) != []


# CONFIGURATION AND PENDING LIST

def test_entries_follow_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\n')
    config = tmp_path / "zinda.toml"
    config.write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[[bench]]\nname = "power"\n[[spec]]\nname = "own"\n'
    )
    assert entries(config, "bench") == ["power"]
    assert entries(config, "spec") == ["own", "locked"]


def test_pending_keys_skip_blank_and_comment_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nzinda:spec:cm_step   open: reason\n")
    assert pending_keys(path) == ["zinda:spec:cm_step"]


# WHOLE RUN

def run_typical(tmp_path, cases, pending="typical_pending.txt"):
    """Run zinda.typical against a stand-in signoff that replays one recorded output per bench."""
    config = tmp_path / "zinda.toml"
    benches = "".join(f'[[bench]]\nname = "{bench}"\n' for bench in cases)
    specs = "".join(f'[[spec]]\nname = "{row}"\n' for row in ROWS)
    config.write_text(benches + specs)
    replies = tmp_path / "replies"
    replies.mkdir()
    for bench, (name, returncode) in cases.items():
        (replies / bench).write_text(f"{returncode}\n{CASES / name}\n")
    stand_in = tmp_path / "bin" / "signoff"
    stand_in.parent.mkdir()
    stand_in.write_text(
        f'#!/bin/sh\nset -- $(cat "{replies}/$3")\ncat "$2"\nexit "$1"\n'
    )
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(
        [sys.executable, "-m", "zinda.typical", "--config", str(config), "--pending", str(CASES / pending)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_run_passes_with_pending_misses(tmp_path):
    result = run_typical(
        tmp_path,
        {"step": ("typical_step_pending.txt", 1), "power": ("typical_power_met.txt", 0)},
    )
    assert result.returncode == 0, result.stdout
    assert recorded("typical_step_pending.txt") in result.stdout
    assert recorded("typical_power_met.txt") in result.stdout
    assert result.stdout.splitlines()[-1] == "typical: 2 benches run, every miss is pending"


def test_run_goes_on_after_a_failing_bench(tmp_path):
    result = run_typical(
        tmp_path,
        {"bias": ("typical_bias_crash.txt", 1), "psrr": ("typical_psrr_missed.txt", 1), "step": ("typical_step_pending.txt", 1)},
    )
    assert result.returncode == 1
    assert recorded("typical_step_pending.txt") in result.stdout
    assert "typical: bias: signoff sim exited with 1" in result.stdout
    assert "typical: psrr: row psrr_100khz missed" in result.stdout
    assert result.stdout.splitlines()[-1] == "typical: 2 of 3 benches failed"
