#!/usr/bin/env python3
"""MIYOR datasheet curves"""

import argparse
import csv
import io
import json
import math
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "slow_cold_bcs"]
COLOURS = {
    "tt": "#000000",
    "slow_hot": "#d62728",
    "slow_cold": "#1f77b4",
    "fast_cold": "#2ca02c",
    "slow_cold_bcs": "#9467bd",
}
LABELS = {
    "tt": "tt, 2.4 V, 27 C",
    "slow_hot": "slow_hot, 2.25 V, 125 C",
    "slow_cold": "slow_cold, 2.25 V, -40 C",
    "fast_cold": "fast_cold, 2.5 V, -40 C",
    "slow_cold_bcs": "slow_cold_bcs, 2.25 V, -40 C",
}

BAND_GHZ = (2.40, 2.48)
S21_MIN_DB = 13.0
S11_MAX_DB = -8.0
NF_MAX_DB = 4.0
IP1DB_MIN_DBM = -22.0
PNG_LIMIT_BYTES = 120_000

# Data files that the benches write: header, least row count, span that the first column must cover
DATA = {
    "sparam": ("sparam_curves.dat", ["frequency", "s21_db", "s11_db"], 100, (2.40e9, 2.48e9)),
    "noise": ("noise_curve.dat", ["frequency", "nf_curve_db"], 40, (2.40e9, 2.48e9)),
    "p1db": ("p1db_gains.dat", ["levels", "gains"], 8, (-40.0, -10.0)),
    "function": ("turn_on.txt", ["time", "vicc#branch", "v(xdut.vcci)", "v(ibias)", "v(en)", "v(envelope)"],
                 1000, (0.0, 1.7e-6)),
}
EN_RISE_S = 200e-9


class DataError(Exception):
    pass


def find_run(folders, bench, corner):
    found = [f for f in folders if os.path.isdir(os.path.join(f, "spec", bench, corner))]
    if not found:
        if not any(os.path.isdir(os.path.join(f, "spec", bench)) for f in folders):
            raise DataError(f"no {bench} bench folder (spec/{bench}) in {', '.join(folders)}")
        raise DataError(f"no {bench} run at corner {corner} in {', '.join(folders)}")
    if len(found) > 1:
        raise DataError(f"{bench} at {corner} is in several folders: {', '.join(found)}")
    return found[0], os.path.join(found[0], "spec", bench, corner)


def check_log(run):
    log = os.path.join(run, "run.log")
    if not os.path.isfile(log):
        raise DataError(f"no run.log in {run}")
    with open(log, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*error\b", line, re.IGNORECASE):
                raise DataError(f"{log} reports: {line.strip()}")


def read_table(path, header, least_rows, span):
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header:
        raise DataError(f"{path}: header is not '{' '.join(header)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path} line {number}: {len(fields)} columns, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number}: not a number in '{' '.join(fields)}'")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number}: value not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise DataError(f"{path}: {len(rows)} rows, fewer than {least_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: first column does not rise")
    if table[0, 0] > span[0] or table[-1, 0] < span[1]:
        raise DataError(f"{path}: first column runs from {table[0, 0]:g} to {table[-1, 0]:g}, "
                        f"short of {span[0]:g} to {span[1]:g}")
    return table


def netlists(run):
    # signoff heads each cell in cells.spice with its name, and adds the extractor's for a layout
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise DataError(f"no cells.spice in {run}, so the source of the curves is unknown")
    with open(path) as handle:
        text = handle.read()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    parts = []
    for name, tool in re.findall(r"^\* (\w+)(?:, extracted by (\w+))?\s*$", text, re.MULTILINE):
        if name in defined:
            parts.append(f"{name} extracted" if tool else f"{name} schematic")
    if not parts:
        raise DataError(f"{path}: no cell headers")
    return ", ".join(parts)


def read_bench(folders, bench):
    name, header, least_rows, span = DATA[bench]
    curves = {}
    sources = set()
    used = []
    for corner in CORNERS:
        folder, run = find_run(folders, bench, corner)
        if folder not in used:
            used.append(folder)
        check_log(run)
        curves[corner] = read_table(os.path.join(run, name), header, least_rows, span)
        sources.add(netlists(run))
        print(f"plot_datasheet: read {bench} at {corner} from {run}")
    if len(sources) != 1:
        raise DataError(f"the {bench} runs mix netlists: {'; '.join(sorted(sources))}")
    return curves, f"{describe(used)}; {sources.pop()}"


def read_ip1db(folders):
    points = {}
    for corner in CORNERS:
        log = os.path.join(find_run(folders, "p1db", corner)[1], "run.log")
        with open(log, errors="replace") as handle:
            found = re.findall(r"^ip1db_dbm\s*=\s*(\S+)", handle.read(), re.MULTILINE)
        if len(found) != 1:
            raise DataError(f"{log}: no single ip1db_dbm line")
        points[corner] = float(found[0])
    return points


def read_model(path):
    if not os.path.isfile(path):
        raise DataError(f"no model file {path}")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = [field.strip() for field in next(reader, [])]
        if header != ["corner", "pin_dbm", "gain_db"]:
            raise DataError(f"{path}: header is not 'corner,pin_dbm,gain_db'")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 3:
                raise DataError(f"{path} line {number}: {len(fields)} columns, not 3")
            corner = fields[0].strip()
            if corner not in CORNERS:
                raise DataError(f"{path} line {number}: unknown corner '{corner}'")
            try:
                point = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise DataError(f"{path} line {number}: not a number")
            if not all(math.isfinite(value) for value in point):
                raise DataError(f"{path} line {number}: value not finite")
            curves.setdefault(corner, []).append(point)
    missing = [corner for corner in CORNERS if len(curves.get(corner, [])) < 2]
    if missing:
        raise DataError(f"{path}: fewer than two points at {', '.join(missing)}")
    return {corner: np.array(sorted(points)) for corner, points in curves.items()}


def caption(figure, text):
    figure.text(0.01, 0.008, text, fontsize=7, color="#444444", ha="left", va="bottom")


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # keep the PNG small, because it is committed
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > PNG_LIMIT_BYTES:
        raise DataError(f"{path} is {size} bytes, over {PNG_LIMIT_BYTES}")
    print(f"plot_datasheet: wrote {path} ({size // 1000} kB)")


def plot_sparam(curves, source, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 6.4))
    for corner in CORNERS:
        table = curves[corner]
        upper.plot(table[:, 0] / 1e9, table[:, 1], color=COLOURS[corner], lw=1.2, label=LABELS[corner])
        lower.plot(table[:, 0] / 1e9, table[:, 2], color=COLOURS[corner], lw=1.2)
    for axes in (upper, lower):
        axes.axvspan(*BAND_GHZ, color="#f0c040", alpha=0.25, lw=0)
        axes.grid(True, color="#dddddd", lw=0.6)
    upper.axhline(S21_MIN_DB, color="#d62728", ls=":", lw=1.2, label=f"limit, at least {S21_MIN_DB:g} dB")
    lower.axhline(S11_MAX_DB, color="#d62728", ls=":", lw=1.2, label=f"limit, at most {S11_MAX_DB:g} dB")
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (GHz)")
    upper.set_title("MIYOR S21 and S11, band 2.40 to 2.48 GHz shaded", fontsize=10)
    upper.legend(fontsize=7, loc="lower center", ncol=2)
    lower.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, source)
    save(figure, path)


def plot_noise(curves, source, path):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        table = curves[corner]
        axes.plot(table[:, 0] / 1e9, table[:, 1], color=COLOURS[corner], lw=1.2, label=LABELS[corner])
    axes.axvspan(*BAND_GHZ, color="#f0c040", alpha=0.25, lw=0)
    axes.axhline(NF_MAX_DB, color="#d62728", ls=":", lw=1.2, label=f"limit, at most {NF_MAX_DB:g} dB")
    axes.set_ylim(0, NF_MAX_DB + 0.5)
    axes.grid(True, color="#dddddd", lw=0.6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("MIYOR noise figure from 50 ohm at 290 K, match included", fontsize=10)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source)
    save(figure, path)


def plot_compression(curves, ip1db, model, source, path):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        table = curves[corner]
        colour = COLOURS[corner]
        axes.plot(table[:, 0], table[:, 1], color=colour, lw=1.2, marker="o", ms=3, label=LABELS[corner])

        # mark the bench's own P1dB on its curve
        level = ip1db[corner]
        axes.plot([level], [np.interp(level, table[:, 0], table[:, 1])], marker="v", ms=7,
                  color=colour, mec="white", ls="none")
        if model is not None:
            axes.plot(model[corner][:, 0], model[corner][:, 1], color=colour, lw=1.0, ls="--")
    axes.axvline(IP1DB_MIN_DBM, color="#d62728", ls=":", lw=1.2,
                 label=f"input P1dB limit, at least {IP1DB_MIN_DBM:g} dBm")
    axes.plot([], [], marker="v", ms=7, color="#777777", ls="none", label="input P1dB of the bench")
    if model is not None:
        axes.plot([], [], color="#777777", lw=1.0, ls="--", label="model")
    axes.grid(True, color="#dddddd", lw=0.6)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Transducer gain at 2.44 GHz (dB)")
    axes.set_title("MIYOR gain compression at 2.44 GHz", fontsize=10)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout(rect=(0, 0.025 * (source.count("\n") + 2), 1, 1))
    caption(figure, source)
    save(figure, path)


def plot_turn_on(curves, source, path):
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(7, 7.6))
    for corner in CORNERS:
        table = curves[corner]
        time_us = (table[:, 0] - EN_RISE_S) * 1e6
        colour = COLOURS[corner]
        panels[0].plot(time_us, table[:, 1] * 1e3, color=colour, lw=1.0, label=LABELS[corner])
        panels[1].plot(time_us, table[:, 2], color=colour, lw=1.0)
        panels[2].plot(time_us, table[:, 3], color=colour, lw=1.0)

        # the envelope is the output's mean square over 2 ns, as a peak amplitude
        panels[3].plot(time_us, np.sqrt(2 * np.maximum(table[:, 5], 0)) * 1e3, color=colour, lw=1.0)
    panels[1].plot(time_us, curves["tt"][:, 4], color="#888888", lw=1.0, ls="--", label="EN (tt)")
    panels[0].set_ylabel("VCC current (mA)")
    panels[1].set_ylabel("vcci (V)")
    panels[2].set_ylabel("IBIAS pin (V)")
    panels[3].set_ylabel("RFOUT envelope (mV)")
    panels[3].set_xlabel("Time from EN rising (us); IBIAS and the -40 dBm tone start with EN")
    for axes in panels:
        axes.axvline(1.0, color="#d62728", ls=":", lw=1.0)
        axes.grid(True, color="#dddddd", lw=0.6)
    panels[0].set_title("MIYOR turn-on, function bench; dotted: EN + 1 us, where enable_settle is read", fontsize=10)
    panels[0].legend(fontsize=7, loc="upper left", ncol=2)
    panels[1].legend(fontsize=7, loc="lower right")
    panels[3].set_xlim(-0.2, 1.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, source)
    save(figure, path)


def describe(folders):
    # A whole signoff run leaves report.json with its verdict, and signoff sim leaves none.
    names = []
    for folder in folders:
        where = os.path.relpath(folder)
        report = os.path.join(folder, "report.json")
        if not os.path.isfile(report):
            names.append(f"signoff sim {where}")
            continue
        try:
            with open(report) as handle:
                verdict = json.load(handle)["verdict"]
        except (ValueError, KeyError, TypeError):
            raise DataError(f"{report}: no verdict")
        names.append(f"signoff run {where} ({verdict})")
    return ", ".join(names)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from sign-off runs")
    parser.add_argument("folders", nargs="+", metavar="RUN",
                        help="run folder holding spec/BENCH/CORNER (build/signoff/miyor)")
    parser.add_argument("--model", metavar="CSV",
                        help="model gain curves with columns corner,pin_dbm,gain_db, drawn dashed")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    options = parser.parse_args()

    try:
        for folder in options.folders:
            if not os.path.isdir(folder):
                raise DataError(f"no run folder {folder}")

        # read every file before drawing any plot
        sparam, sparam_source = read_bench(options.folders, "sparam")
        noise, noise_source = read_bench(options.folders, "noise")
        gains, gains_source = read_bench(options.folders, "p1db")
        ip1db = read_ip1db(options.folders)
        model = read_model(options.model) if options.model else None
        turn_on, turn_on_source = read_bench(options.folders, "function")

        # draw the four plots
        os.makedirs(options.out, exist_ok=True)
        plot_sparam(sparam, sparam_source,
                    os.path.join(options.out, "s_parameters.png"))
        plot_noise(noise, noise_source,
                   os.path.join(options.out, "noise_figure.png"))
        gains_caption = gains_source
        if model is not None:
            gains_caption += f"\ndashed: real-number model, parameters from the macro with wire resistance, {options.model}"
        plot_compression(gains, ip1db, model, gains_caption,
                         os.path.join(options.out, "gain_compression.png"))
        plot_turn_on(turn_on, turn_on_source, os.path.join(options.out, "turn_on.png"))
    except DataError as error:
        sys.exit(f"plot_datasheet: error: {error}")


if __name__ == "__main__":
    main()
