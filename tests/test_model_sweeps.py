"""Model sweep script tests"""

import csv
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_sweeps.tcl"
CASES = ROOT / "tests" / "cases"

REFUSALS = [
    ("model_garbled.log", "garbled model_a3 line"),
    ("model_missing.log", "no model_off_gain line"),
    ("model_absent.log", "cannot read"),
]


def report(message):
    print(f"test_model_sweeps: {message}", flush=True)


def run_sweeps(work, *options, env=None):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    command = ["tclsh", str(SCRIPT), "--out", str(work), "--doc", str(work / "model_sweeps.rst"), *options]
    report(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT, env=env)
    print(result.stdout, result.stderr, flush=True)
    return result


@pytest.mark.parametrize("case, message", REFUSALS)
def test_refuses_parameters(tmp_path, case, message):
    result = run_sweeps(tmp_path, "--log", str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "model_sweeps.rst").exists()


def stand_in(work, name, script):
    tools = work / "tools"
    tools.mkdir(exist_ok=True)
    (tools / name).write_text(f"#!/bin/sh\n{script}\n")
    (tools / name).chmod(0o755)
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_stops_on_failed_run(tmp_path):
    env = stand_in(tmp_path, "vvp", "echo 'vvp: simulation stopped'; exit 1")
    result = run_sweeps(tmp_path, "--corners", "tt", "--log", str(CASES / "model_plausible.log"), env=env)
    assert result.returncode != 0
    assert "failed in its simulate step" in result.stderr
    assert not (tmp_path / "model_sweeps.rst").exists()


def test_stops_on_failed_bench(tmp_path):
    env = stand_in(tmp_path, "signoff", "echo 'model tt: ngspice failed'; exit 1")
    result = run_sweeps(tmp_path, "--corners", "tt", env=env)
    assert result.returncode != 0
    assert "the model bench failed at tt" in result.stderr


def test_reads_signoff_summary(tmp_path):
    summary = "model $5: model_a1=6.1, model_a3=-45, model_nf_db=1.6, model_off_gain=0.01, model_gain_db=15.7"
    env = stand_in(tmp_path, "signoff", f"echo '{summary}'; echo 'Not a sign-off.'")
    result = run_sweeps(tmp_path, "--corners", "tt,slow_hot", env=env)
    assert result.returncode == 0, result.stderr
    assert "slow_hot a1 6.1 V/V, a3 -45 /V^2, NF 1.6 dB, off gain 0.01 V/V" in result.stdout
    table = (tmp_path / "model_sweeps.rst").read_text()
    assert "signoff sim signoff/miyor_macro.toml model --samples 0` gave on the macro extracted with wire resistance" in table
    assert "one corner at a time" in table


def test_textbook_intercepts(tmp_path):
    # 6.1 V/V and -45 per V^2 compress 1 dB at -7.05 dBm, and IM3 meets the
    # fundamental at 4/3 a1/|a3| V^2 (+2.57 dBm)
    a1, a3 = 6.1, -45.0
    result = run_sweeps(tmp_path, "--corners", "tt", "--log", str(CASES / "model_plausible.log"))
    assert result.returncode == 0, result.stderr

    with open(tmp_path / "compression.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["pin_dbm"]) for row in rows] == list(range(-40, -4))
    target = float(rows[0]["gain_db"]) - 1
    ratio = (1 - 10 ** (-1 / 20)) * a1 / (0.75 * -a3)
    ip1db = 10 * math.log10(ratio / 100 / 1e-3)
    report(f"expected IP1dB {ip1db:.2f} dBm, target gain {target:.3f} dB")
    lower = [row for row in rows if float(row["gain_db"]) > target][-1]
    assert float(lower["pin_dbm"]) <= ip1db <= float(lower["pin_dbm"]) + 1

    with open(tmp_path / "two_tone.csv") as handle:
        rows = {int(row["pin_dbm"]): row for row in csv.DictReader(handle)}
    assert sorted(rows) == list(range(-40, -19))
    iip3 = 10 * math.log10(4 / 3 * a1 / -a3 / 100 / 1e-3)
    report(f"IIP3 {rows[-30]['iip3_dbm']} dBm at -30 dBm a tone, expected {iip3:.2f} dBm")
    assert float(rows[-30]["iip3_dbm"]) == pytest.approx(iip3, abs=0.05)

    table = (tmp_path / "model_sweeps.rst").read_text()
    assert "scripts/model_sweeps.tcl wrote this page from" in table
    assert "model_plausible.log (tt)" in table
    row = next(line.split() for line in table.splitlines() if line.startswith("tt "))
    report(f"table row {row}")
    assert float(row[2]) == pytest.approx(ip1db, abs=0.1) and row[3] == "met"
    assert float(row[4]) == pytest.approx(iip3, abs=0.05) and row[5] == "met"
