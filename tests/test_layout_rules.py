"""Layout rule measurement tests"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
LAYER_NAMES = {ACTIV: "Activ", PSD: "pSD", NSD_BLOCK: "nSD.block", NWELL: "NWell",
               PWELL_BLOCK: "PWell.block", METAL1: "Metal1",
               METAL2: "Metal2", METAL3: "Metal3", TOPMETAL2: "TopMetal2"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# A substrate tie and a Metal1 patch far from everything else, so that every
# layout has the layers the script needs; neither takes part in a check.
TIE_FAR = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-500.1, -500.1, -498.9, -498.9))]
M1_FAR = [(METAL1, (-500, -400, -499.5, -399.5))]


def report(message):
    print(f"test_layout_rules: {message}", flush=True)


def draw(path, shapes, *, top="TOP", extra_tops=()):
    """Write a GDS with boxes (layer, (x1, y1, x2, y2) in um) in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name in extra_tops:
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for ld, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
        report(f"draw {LAYER_NAMES.get(ld, ld)} ({x1}, {y1}) to ({x2}, {y2}) um")
    layout.write(str(path))
    return path


def run(path, *options):
    command = [sys.executable, str(SCRIPT), str(path), *options]
    report(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr, flush=True)
    return result


def measure(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    figures = {}
    plain = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert "=" not in line, f"a line that is not a figure holds '=': {line}"
            plain.append(line)
    return figures, plain


def nothing_qualified(plain, name):
    return any(line.startswith(f"{name}_margin_um:") and "nothing qualified" in line
               for line in plain)


def lines(ld, width, space, length, *, x=0.0, y=0.0, other_width=None):
    """Two vertical lines: the first `width` wide, the second `other_width` wide, `space` apart."""
    other_width = width if other_width is None else other_width
    return [(ld, (x, y, x + width, y + length)),
            (ld, (x + width + space, y, x + width + space + other_width, y + length))]


# ----------------------------------------------------------------------------
# Wide-metal spacing

SPACING_CASES = [
    # name, layer, line width, space, run, expected count, expected margin
    ("m1_wide", METAL1, 0.5, 0.21, 5.0, 1, -0.01),
    ("m1_wide", METAL1, 0.5, 0.23, 5.0, 0, 0.01),
    ("mn_wide", METAL2, 0.5, 0.23, 5.0, 1, -0.01),
    ("mn_wide", METAL2, 0.5, 0.25, 5.0, 0, 0.01),
    ("m1_huge", METAL1, 12.0, 0.59, 12.0, 1, -0.01),
    ("m1_huge", METAL1, 12.0, 0.61, 12.0, 0, 0.01),
    ("mn_huge", METAL3, 12.0, 0.59, 12.0, 1, -0.01),
    ("mn_huge", METAL3, 12.0, 0.61, 12.0, 0, 0.01),
    ("tm2_wide", TOPMETAL2, 6.0, 4.9, 60.0, 1, -0.1),
    ("tm2_wide", TOPMETAL2, 6.0, 5.1, 60.0, 0, 0.1),
]


@pytest.mark.parametrize("name,ld,width,space,run_um,count,margin", SPACING_CASES)
def test_spacing_either_side(tmp_path, name, ld, width, space, run_um, count, margin):
    report(f"{name}: {width} um wide lines, {space} um apart over {run_um} um")
    gds = draw(tmp_path / "spacing.gds", TIE_FAR + M1_FAR + lines(ld, width, space, run_um, x=0, y=0))
    figures, plain = measure(gds)
    assert figures[f"{name}_count"] == count
    assert figures[f"{name}_margin_um"] == pytest.approx(margin, abs=0.005)


def test_space_exactly_at_rule_passes(tmp_path):
    report("Metal1 0.5 um lines exactly 0.22 um apart over 5 um")
    gds = draw(tmp_path / "exact.gds", TIE_FAR + M1_FAR + lines(METAL1, 0.5, 0.22, 5.0))
    figures, _ = measure(gds)
    assert figures["m1_wide_count"] == 0
    assert figures["m1_wide_margin_um"] == pytest.approx(0.0, abs=0.0005)


def test_huge_plates_also_meet_wide_rule(tmp_path):
    report("Metal3 12 um plates 0.59 um apart: mn_huge fails, mn_wide holds with 0.35 um")
    gds = draw(tmp_path / "plates.gds", TIE_FAR + M1_FAR + lines(METAL3, 12.0, 0.59, 12.0))
    figures, _ = measure(gds)
    assert figures["mn_huge_count"] == 1
    assert figures["mn_wide_count"] == 0
    assert figures["mn_wide_margin_um"] == pytest.approx(0.35, abs=0.005)


def test_huge_needs_run_above_ten(tmp_path):
    report("Metal3 12 um wide plates 0.59 um apart over a 9.5 um run: mn_huge has nothing")
    shapes = [(METAL3, (0, 0, 12, 12)), (METAL3, (12.59, 2.5, 24.59, 12))]
    gds = draw(tmp_path / "plates_short.gds", TIE_FAR + M1_FAR + shapes)
    figures, plain = measure(gds)
    assert figures["mn_huge_count"] == 0
    assert nothing_qualified(plain, "mn_huge")


def test_width_exactly_at_threshold_is_not_wide(tmp_path):
    report("Metal1 line exactly 0.30 um wide, 0.20 um from a 0.20 um line over 5 um")
    gds = draw(tmp_path / "w030.gds",
               TIE_FAR + M1_FAR + lines(METAL1, 0.30, 0.20, 5.0, other_width=0.20))
    figures, plain = measure(gds)
    assert figures["m1_wide_count"] == 0
    assert "m1_wide_margin_um" not in figures
    assert nothing_qualified(plain, "m1_wide")


def test_width_just_over_threshold_is_wide(tmp_path):
    report("Metal1 line 0.31 um wide, 0.20 um from a 0.20 um line over 5 um")
    gds = draw(tmp_path / "w031.gds",
               TIE_FAR + M1_FAR + lines(METAL1, 0.31, 0.20, 5.0, other_width=0.20))
    figures, _ = measure(gds)
    assert figures["m1_wide_count"] == 1
    assert figures["m1_wide_margin_um"] == pytest.approx(-0.02, abs=0.005)


def test_metal2_width_threshold(tmp_path):
    report("Metal2 lines exactly 0.39 um wide 0.20 um apart: not wide; a 0.40 um pair: wide")
    shapes = lines(METAL2, 0.39, 0.20, 5.0) + lines(METAL2, 0.40, 0.20, 5.0, x=20)
    gds = draw(tmp_path / "m2w.gds", TIE_FAR + M1_FAR + shapes)
    figures, _ = measure(gds)
    assert figures["mn_wide_count"] == 1
    assert figures["mn_wide_margin_um"] == pytest.approx(-0.04, abs=0.005)


@pytest.mark.parametrize("run_um, count, margin_um", [(0.9, 0, None), (1.0, 0, None), (1.1, 1, -0.02)])
def test_run_length_threshold(tmp_path, run_um, count, margin_um):
    report(f"Metal1 0.5 um line and a 0.2 um stub {run_um} um long, 0.20 um apart")
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 1, 0.9, 1 + run_um))]
    gds = draw(tmp_path / "run.gds", TIE_FAR + M1_FAR + shapes)
    figures, plain = measure(gds)
    assert figures["m1_wide_count"] == count
    if margin_um is None:
        assert nothing_qualified(plain, "m1_wide")
    else:
        assert figures["m1_wide_margin_um"] == pytest.approx(margin_um, abs=0.005)


def test_run_counts_only_along_the_wide_part(tmp_path):
    report("Metal1 polygon wide (0.5 um) for 0.8 um, then 0.2 um wide; neighbour 0.20 um away over 5 um")
    shapes = [(METAL1, (0, 0, 0.5, 0.8)), (METAL1, (0.3, 0.8, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5))]
    gds = draw(tmp_path / "neck.gds", TIE_FAR + M1_FAR + shapes)
    figures, plain = measure(gds)
    assert figures["m1_wide_count"] == 0
    assert nothing_qualified(plain, "m1_wide")


def test_notch_of_one_polygon(tmp_path):
    report("Metal1 U: two 0.5 um arms 5 um long joined at the foot, a 0.20 um notch between")
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5)), (METAL1, (0, 0, 1.2, 0.5))]
    gds = draw(tmp_path / "notch.gds", TIE_FAR + M1_FAR + shapes)
    figures, _ = measure(gds)
    assert figures["m1_wide_count"] == 1
    assert figures["m1_wide_margin_um"] == pytest.approx(-0.02, abs=0.005)


SHIELD_CASES = [
    # layer, three lines (x1, x2), run, name, expected count and margin
    ("Metal2", METAL2, [(0, 0.5), (0.7, 0.9), (1.1, 1.3)], 5, "mn_wide", 1, -0.04),
    ("TopMetal2", TOPMETAL2, [(0, 6), (7, 8.64), (9.64, 15.64)], 60, "tm2_wide", 2, -4.0),
]


@pytest.mark.parametrize("label,ld,spans,run_um,name,count,margin", SHIELD_CASES)
def test_shielded_shape_is_not_counted(tmp_path, label, ld, spans, run_um, name, count, margin):
    report(f"{label}: three lines {spans} um over {run_um} um; the third hides behind the second")
    shapes = [(ld, (x1, 0, x2, run_um)) for x1, x2 in spans]
    gds = draw(tmp_path / "shield.gds", TIE_FAR + M1_FAR + shapes)
    figures, _ = measure(gds)
    assert figures[f"{name}_count"] == count
    assert figures[f"{name}_margin_um"] == pytest.approx(margin, abs=0.005)


def test_violations_are_located(tmp_path):
    report("Metal1 0.5 um lines 0.21 um apart at (100, 200)")
    gds = draw(tmp_path / "where.gds", TIE_FAR + M1_FAR + lines(METAL1, 0.5, 0.21, 5.0, x=100, y=200))
    result = run(gds)
    assert result.returncode == 0, result.stderr
    located = [line for line in result.stdout.splitlines() if line.startswith("m1_wide violation")]
    assert len(located) == 1
    assert "100.500" in located[0] and "100.710" in located[0]


# ----------------------------------------------------------------------------
# LU.b

TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2))]


def nplus(x1, x2, y1=0.5, y2=1.5):
    return [(ACTIV, (x1, y1, x2, y2))]


@pytest.mark.parametrize("far_end,count,margin", [(2 + 19.9, 0, 0.1), (2 + 20.1, 1, -0.1)])
def test_lu_b_either_side(tmp_path, far_end, count, margin):
    report(f"N+ strip from 5 um to {far_end} um, tie from 0 to 2 um: farthest point "
           f"{far_end - 2:.1f} um from the tie")
    gds = draw(tmp_path / "lub.gds", TIE + nplus(5, far_end) + M1_FAR)
    figures, _ = measure(gds)
    assert figures["lu_b_count"] == count
    assert figures["lu_b_margin_um"] == pytest.approx(margin, abs=0.01)


def test_lu_b_long_strip_starting_near_a_tie(tmp_path):
    report("N+ strip from 2 um off a tie out to 41 um from it: the deck passes it, a violation here")
    gds = draw(tmp_path / "strip.gds", TIE + nplus(4, 43) + M1_FAR)
    figures, plain = measure(gds)
    assert figures["lu_b_count"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-21.0, abs=0.01)
    located = [line for line in plain if line.startswith("LU.b violation")]
    assert len(located) == 1
    assert "N+ area (4.000, 0.500) to (43.000, 1.500)" in located[0]
    assert "within (22.000, 0.500) to (43.000, 1.500)" in located[0]


@pytest.mark.parametrize("scale,count,margin", [(0.99, 0, 0.2), (1.01, 1, -0.2)])
def test_lu_b_diagonal_distance_is_euclidean(tmp_path, scale, count, margin):
    dx, dy = 12 * scale, 16 * scale
    report(f"N+ square whose far corner is {dx:.2f} um right of and {dy:.2f} um above "
           f"the tie's corner: {20 * scale:.1f} um away")
    square = [(ACTIV, (2 + dx - 1, 2 + dy - 1, 2 + dx, 2 + dy))]
    gds = draw(tmp_path / "diag.gds", TIE + square + M1_FAR)
    figures, _ = measure(gds)
    assert figures["lu_b_count"] == count
    assert figures["lu_b_margin_um"] == pytest.approx(margin, abs=0.01)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    report("N+ in an NWell 100 um from any tie, and an N+ strip ending 6 um from the tie")
    shapes = TIE + nplus(5, 8) + [(NWELL, (100, -10, 130, 10)), (ACTIV, (110, -1, 120, 1))]
    gds = draw(tmp_path / "nwell.gds", shapes + M1_FAR)
    figures, _ = measure(gds)
    assert figures["lu_b_count"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(14.0, abs=0.01)


def test_lu_b_ptap_in_nwell_is_not_a_tie(tmp_path):
    report("pSD Activ inside an NWell next to an N+ strip; the real tie is 30 um away")
    shapes = TIE + [(NWELL, (30, -5, 40, 5)), (ACTIV, (31, 0, 33, 2)), (PSD, (30.8, -0.2, 33.2, 2.2)),
                    (ACTIV, (42, 0.5, 44, 1.5))]
    gds = draw(tmp_path / "ntie.gds", shapes + M1_FAR)
    figures, _ = measure(gds)
    assert figures["lu_b_count"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 42.0, abs=0.01)


def test_lu_b_follows_the_deck_derivation(tmp_path):
    report("Activ under nSD.block, and N+ under PWell.block, 40 um from the tie: neither is N+ in PWell")
    shapes = TIE + [(ACTIV, (40, 0, 42, 2)), (NSD_BLOCK, (39.8, -0.2, 42.2, 2.2)),
                    (ACTIV, (50, 0, 52, 2)), (PWELL_BLOCK, (49, -1, 53, 3))] + nplus(5, 8)
    gds = draw(tmp_path / "deck.gds", shapes + M1_FAR)
    figures, _ = measure(gds)
    assert figures["lu_b_count"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(14.0, abs=0.01)


def test_lu_b_no_nplus_qualifies_nothing(tmp_path):
    report("only a tie and an N+ area in an NWell")
    shapes = TIE + [(NWELL, (100, -10, 130, 10)), (ACTIV, (110, -1, 120, 1))]
    gds = draw(tmp_path / "none.gds", shapes + M1_FAR)
    figures, plain = measure(gds)
    assert figures["lu_b_count"] == 0
    assert "lu_b_margin_um" not in figures
    assert nothing_qualified(plain, "lu_b")


# ----------------------------------------------------------------------------
# Refusals


def refused(result, text):
    assert result.returncode != 0
    assert text in result.stderr, result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_gds(tmp_path):
    report("a GDS that does not exist")
    refused(run(tmp_path / "absent.gds"), "no such file")


def test_garbled_gds(tmp_path):
    report("a file of text posing as GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    refused(run(path), "cannot read")


def test_truncated_gds(tmp_path):
    report("a real GDS cut in half")
    gds = draw(tmp_path / "whole.gds", TIE + nplus(5, 8) + M1_FAR)
    data = gds.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    refused(run(path), "cannot read")


def test_no_activ(tmp_path):
    report("Metal1 only, no Activ")
    gds = draw(tmp_path / "noactiv.gds", lines(METAL1, 0.5, 0.3, 5.0))
    refused(run(gds), "no Activ")


def test_no_metal(tmp_path):
    report("a tie and N+ only, no metal")
    gds = draw(tmp_path / "nometal.gds", TIE + nplus(5, 8))
    refused(run(gds), "no shapes on any of Metal1")


def test_missing_top_cell(tmp_path):
    report("--cell naming a cell that is not there")
    gds = draw(tmp_path / "cell.gds", TIE + nplus(5, 8) + M1_FAR)
    refused(run(gds, "--cell", "MIYOR_CORE"), "no cell named MIYOR_CORE")


def test_several_tops_need_cell(tmp_path):
    report("two top cells without --cell, then with --cell TOP")
    gds = draw(tmp_path / "tops.gds", TIE + nplus(5, 8) + M1_FAR, extra_tops=["OTHER"])
    refused(run(gds), "2 top cells")
    figures, _ = measure(gds, "--cell", "TOP")
    assert figures["lu_b_margin_um"] == pytest.approx(14.0, abs=0.01)


# ----------------------------------------------------------------------------
# Extracted netlist against the layout's port labels


def labelled(path, names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("TOP")
    for index, name in enumerate(names):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(-400.0 + index, -400.0)))
        report(f"label {name} on Metal1")
    layout.write(str(path))
    return path


def test_netlist_ports_labelled(tmp_path):
    report("a netlist whose subcircuit ports are all labelled")
    gds = labelled(draw(tmp_path / "ports.gds", TIE + nplus(5, 8) + M1_FAR), ["a", "b"])
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt TOP a b\nR1 a b 1\n.ends\n")
    figures, _ = measure(gds, "--netlist", str(netlist))
    assert figures["lu_b_count"] == 0


def test_netlist_port_missing_from_layout(tmp_path):
    report("a netlist with a port that the layout does not label")
    gds = labelled(draw(tmp_path / "ports.gds", TIE + nplus(5, 8) + M1_FAR), ["a"])
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt TOP a b\nR1 a b 1\n.ends\n")
    refused(run(gds, "--netlist", str(netlist)), "no label for the ports b")


def test_netlist_without_the_cell(tmp_path):
    report("a netlist of another cell, then a missing netlist")
    gds = labelled(draw(tmp_path / "ports.gds", TIE + nplus(5, 8) + M1_FAR), ["a"])
    netlist = tmp_path / "other.spice"
    netlist.write_text("* extracted\n.subckt OTHER a\nR1 a 0 1\n.ends\n")
    refused(run(gds, "--netlist", str(netlist)), "defines no subcircuit TOP")
    refused(run(gds, "--netlist", str(tmp_path / "absent.spice")), "cannot read the netlist")
