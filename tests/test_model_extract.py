"""Model parameter extraction tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PRELUDE = f"""
proc fail {{message}} {{
    puts stderr "extract: error: $message"
    exit 1
}}
source {ROOT / 'benches' / 'netlist.tcl'}
source {ROOT / 'model' / 'extract.tcl'}
"""


def report(message):
    print(f"test_model_extract: {message}", flush=True)


def tcl(script, timeout=300):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    result = subprocess.run(["tclsh"], input=PRELUDE + script, capture_output=True,
                            text=True, timeout=timeout, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    return result


def values(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def test_divider_gain_and_impedance(tmp_path):
    report("resistive divider: 50 ohm source, 50 ohm series, 100 ohm shunt")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = tcl(f"""
set circuit "vs src 0 dc 1 ac 1\nrs src in 50\nr1 in out 50\nr2 out 0 100"
set result [ac_point {tmp_path} divider {{}} $circuit 2.44e9 {{out_dc v(out)}} \
    {{gain real(v(out)) phase imag(v(out)) zin_re real(v(in)/(-i(vs))) zin_im imag(v(in)/(-i(vs)))}}]
dict for {{name value}} $result {{ puts "$name = $value" }}
""")
    found = values(result)
    assert found["out_dc"] == pytest.approx(0.5, abs=1e-6)
    assert found["gain"] == pytest.approx(0.5, abs=1e-6)
    assert found["phase"] == pytest.approx(0.0, abs=1e-6)
    assert found["zin_re"] == pytest.approx(150.0, rel=1e-6)
    assert found["zin_im"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("resistance, reactance", [(36.8, -546.7), (30.0, 40.0), (-12.0, -300.0)])
def test_impedance_load(tmp_path, resistance, reactance):
    report(f"load of {resistance}{reactance:+}j ohm at 2.44 GHz, blocked at DC")
    result = tcl(f"""
set circuit "vs node 0 dc 1 ac 1\n[impedance_load node {resistance} {reactance} 2.44e9]"
set result [ac_point {tmp_path} load {{}} $circuit 2.44e9 {{dc_current i(vs)}} \
    {{z_re real(-1/i(vs)) z_im imag(-1/i(vs))}}]
dict for {{name value}} $result {{ puts "$name = $value" }}
""")
    found = values(result)
    assert found["dc_current"] == pytest.approx(0.0, abs=1e-12)
    assert found["z_re"] == pytest.approx(resistance, rel=1e-4)
    assert found["z_im"] == pytest.approx(reactance, rel=1e-4)


def polynomial_circuit(a1, a3):
    return f"rin rfin 0 50\\nbpoly rfout 0 v={a1}*v(rfin) + ({a3})*v(rfin)*v(rfin)*v(rfin)"


def test_cubic_from_polynomial_source(tmp_path):
    a1, a3 = 3.0, -200.0
    report(f"polynomial source y = {a1} x + {a3} x^3 at -30, -25 and -22 dBm")
    result = tcl(f"""
set levels {{-30 -25 -22}}
set gains [level_gains {tmp_path} polynomial {{}} "{polynomial_circuit(a1, a3)}" 2.44e9 $levels 5]
set fit [cubic_fit $levels $gains]
dict for {{name value}} $fit {{ puts "$name = $value" }}
""", timeout=600)
    found = values(result)
    assert found["a1"] == pytest.approx(a1, rel=1e-3)
    assert found["a3"] == pytest.approx(a3, rel=0.01)
    assert found["residual_db"] < 0.001


@pytest.mark.parametrize("gains, expected", [
    # a1 = 2 and a3 = -100 at -30, -25 and -22 dBm, worked out by hand
    ((5.9880, 5.9170, 5.8126), None),
])
def test_cubic_fit_known_points(gains, expected):
    levels = (-30, -25, -22)
    a1, a3 = 2.0, -100.0
    computed = []
    for level in levels:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        computed.append(20 * math.log10(a1 + 0.75 * a3 * amplitude ** 2))
    report(f"gains of the cubic: {[round(g, 4) for g in computed]} dB")
    assert computed == pytest.approx(list(gains), abs=1e-3)
    result = tcl(f"""
set fit [cubic_fit {{{' '.join(map(str, levels))}}} {{{' '.join(f'{g:.10f}' for g in computed)}}}]
dict for {{name value}} $fit {{ puts "$name = $value" }}
""")
    found = values(result)
    assert found["a1"] == pytest.approx(a1, rel=1e-6)
    assert found["a3"] == pytest.approx(a3, rel=1e-6)


@pytest.mark.parametrize("levels, gains, message", [
    ("-30 -25", "15.8 15.7", "three or more levels"),
    ("-25 -25 -25", "15.8 15.7 15.6", "levels that differ"),
    ("-30 -25 -22", "15.8 15.7", "three or more levels"),
])
def test_cubic_fit_refusals(levels, gains, message):
    report(f"cubic fit refuses levels {levels} with gains {gains}")
    result = tcl(f"cubic_fit {{{levels}}} {{{gains}}}\nputs done")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("case", ["model_feedthrough_rising.txt", "model_feedthrough_falling.txt"])
def test_feedthrough_takes_the_largest(case):
    report(f"largest EN-low S21 from {case}")
    result = tcl(f"""
lassign [largest_row [data_rows {CASES / case} 2 5] 1] hz gain
puts "hz = $hz"
puts "gain = $gain"
""")
    found = values(result)
    assert found["gain"] == pytest.approx(5.9e-4)
    assert found["hz"] == pytest.approx(2.48e9 if "rising" in case else 2.40e9)


@pytest.mark.parametrize("script, message", [
    (f"data_rows {CASES / 'model_feedthrough_missing.txt'} 2 5", "cannot read"),
    (f"data_rows {CASES / 'model_feedthrough_garbled.txt'} 2 5", "nan(ind)"),
    (f"data_rows {CASES / 'model_feedthrough_rising.txt'} 2 9", "fewer than 9"),
    (f"data_rows {CASES / 'model_feedthrough_rising.txt'} 3 5", "not 3"),
    (f"printed_values {CASES / 'model_log_missing.log'}", "cannot read"),
    (f"printed_values {CASES / 'model_log_garbled.log'}", "not a number"),
    (f"printed [printed_values {CASES / 'model_log_complete.log'}] nf_db here", "prints no nf_db"),
])
def test_refused_inputs(script, message):
    report(f"refusal: {script.split('/')[-1]}")
    result = tcl(script + "\nputs done")
    assert result.returncode != 0
    assert message in result.stderr
    assert "done" not in result.stdout


def test_complete_log():
    report("reading a complete log")
    result = tcl(f"""
set found [printed_values {CASES / 'model_log_complete.log'}]
puts "s21_db = [printed $found s21_db here]"
puts "s21_re = [printed $found s21_re here]"
""")
    found = values(result)
    assert found["s21_db"] == pytest.approx(15.8282)
    assert found["s21_re"] == pytest.approx(-4.1234)


def test_composition():
    report("composed S21 of a front of 1.5 at 30 deg and a follower of 0.8 at -40 deg")
    result = tcl("""
set front [list [expr {1.5*cos(0.5235987756)}] [expr {1.5*sin(0.5235987756)}]]
set follower [list [expr {0.8*cos(-0.6981317008)}] [expr {0.8*sin(-0.6981317008)}]]
puts "composed_db = [complex_db [complex_product [complex_product $front $follower] {2 0}]]"
""")
    assert values(result)["composed_db"] == pytest.approx(20 * math.log10(2 * 1.5 * 0.8), abs=1e-9)
