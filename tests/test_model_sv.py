"""Real-number model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "miyor_lna.sv"
BENCH = ROOT / "model" / "miyor_lna_tb.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

A1 = 6.1
A3 = -45.0


def report(message):
    print(f"test_model_sv: {message}", flush=True)


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def load_dbm(volts):
    return 10 * math.log10(volts ** 2 / 100 / 1e-3)


def run_bench(work, **parameters):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    options = [f"-Pmiyor_lna_tb.{name}={value}" for name, value in parameters.items()]
    image = work / "miyor_lna_tb.vvp"
    command = ["iverilog", "-g2012", *options, "-o", str(image), str(MODEL), str(BENCH)]
    report(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == "", f"iverilog printed: {result.stdout}{result.stderr}"

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            match = FIGURE.match(line)
            assert match, f"unparsed figure line: {line}"
            figures[match[1]] = float(match[2])
    return figures


def test_gain_of_two(tmp_path):
    figures = run_bench(tmp_path, GAIN=2, CUBIC=0, NOISE_FIGURE_DB=0)
    report(f"gain {figures['model_gain_db']} dB, expected 6.0206 dB")
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_noise_figure_recovered(tmp_path):
    # A factor of 2 in noise power reads 4.77 dB and one in amplitude 6.99 dB,
    # so 0.25 dB separates both from a correct 3 dB.
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=A3, NOISE_FIGURE_DB=3)
    report(f"noise figure {figures['model_nf_db']} dB, expected 3 dB")
    assert figures["model_nf_db"] == pytest.approx(3.0, abs=0.25)


def test_noise_figure_of_other_seed(tmp_path):
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=0, NOISE_FIGURE_DB=1.6, SEED=12345)
    report(f"noise figure {figures['model_nf_db']} dB with seed 12345, expected 1.6 dB")
    assert figures["model_nf_db"] == pytest.approx(1.6, abs=0.25)


def test_compression(tmp_path):
    level = -15
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=A3, NOISE_FIGURE_DB=0, TONE_DBM=level)
    expected = 20 * math.log10(A1 + 0.75 * A3 * amplitude(level) ** 2)
    report(f"gain {figures['model_gain_db']} dB at {level} dBm, expected {expected:.4f} dB")
    assert figures["model_gain_db"] == pytest.approx(expected, abs=0.01)


def test_two_tone_products(tmp_path):
    level = -30
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=A3, NOISE_FIGURE_DB=0, TONE_DBM=level, TWO_TONE=1)
    tone = amplitude(level)
    product = load_dbm(0.75 * abs(A3) * tone ** 3)
    fundamental = load_dbm(A1 * tone + 2.25 * A3 * tone ** 3)
    for name in ("model_p2430_dbm", "model_p2460_dbm"):
        report(f"{name} {figures[name]}, expected {product:.4f}")
        assert figures[name] == pytest.approx(product, abs=0.01)
    for name in ("model_p2440_dbm", "model_p2450_dbm"):
        report(f"{name} {figures[name]}, expected {fundamental:.4f}")
        assert figures[name] == pytest.approx(fundamental, abs=0.01)


def test_enable_low(tmp_path):
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=A3, NOISE_FIGURE_DB=3, OFF_GAIN=0.02)
    expected = 20 * math.log10(0.02)
    report(f"EN low {figures['model_off_db']} dB, expected {expected:.4f} dB")
    assert figures["model_off_db"] == pytest.approx(expected, abs=0.001)


def test_clip_at_peak(tmp_path):
    # The crest of a 0 dBm tone is 0.316 V, beyond the peak at 0.213 V,
    # where the polynomial alone would give 0.507 V.
    figures = run_bench(tmp_path, GAIN=A1, CUBIC=A3, NOISE_FIGURE_DB=0, TONE_DBM=0)
    peak = 2 / 3 * A1 * math.sqrt(-A1 / (3 * A3))
    report(f"output at the crest {figures['model_crest_out_v']} V, expected {peak:.6f} V")
    assert figures["model_crest_out_v"] == pytest.approx(peak, abs=1e-5)


def test_verilator_gives_same_figures(tmp_path):
    # The noise comes from the model's own generator, so both simulators must
    # draw the same sequence and print the same figures.
    for tool in ("verilator", "g++", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "miyor_lna_tb",
               "-GNOISE_FIGURE_DB=3", "-GTONE_DBM=-12", "--Mdir", str(tmp_path / "obj_dir"), str(MODEL), str(BENCH)]
    report(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([str(tmp_path / "obj_dir" / "Vmiyor_lna_tb")], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0, result.stderr
    verilator = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines() if FIGURE.match(line))

    icarus = run_bench(tmp_path, NOISE_FIGURE_DB=3, TONE_DBM=-12)
    report(f"Verilator {verilator}")
    assert verilator.keys() == icarus.keys()
    for name, value in verilator.items():
        assert float(value) == icarus[name], name


@pytest.mark.parametrize("sources", [[MODEL], [MODEL, BENCH]], ids=["model", "model and testbench"])
def test_verilator_lint(sources):
    assert shutil.which("verilator"), "verilator is not on PATH"
    timing = ["--timing"] if BENCH in sources else []
    command = ["verilator", "--lint-only", "-Wall", *timing, *map(str, sources)]
    report(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr
