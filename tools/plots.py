#!/usr/bin/env python3
"""Datasheet plots from signoff sim runs on the extracted core, into doc/plots."""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.constants import zero_Celsius as ZERO_CELSIUS

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kitwell.cli import build_parser
from kitwell.errors import ReductionError
from kitwell.noise import BAND_HZ, noise_factor, read_noise, reduce_noise
from kitwell.supply import read_supply, reduce_supply, window_mean
from kitwell.textfile import read_columns
from kitwell.touchstone import read_s2p
from simtools import read_values_csv
from kitwell.wake import (SETTLE_DB, amplitude_db, period_amplitudes, read_enable,
                          read_trace, reduce_wake)

PROJECT = ROOT / "signoff" / "kitwell.toml"
LIMITS = ROOT / "signoff" / "kitwell.limits.toml"
WORK = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
PARETO = PLOTS / "pareto.csv"

RF_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
WAKE_CORNERS = ["ss_cold", "ff_hot"]
SUPPLY_CORNERS = ["tt", "ff_hot"]

# the wake bench is by far the longest, so it goes first
RUNS = [("wake", WAKE_CORNERS), ("sp", RF_CORNERS), ("noise", RF_CORNERS),
        ("supply", SUPPLY_CORNERS), ("model", RF_CORNERS)]

# mean current after the second enable, to show that the core comes back
AGAIN_S = (460e-9, 500e-9)

PARETO_HEADER = ["section", "s21_min_db", "s11_max_db", "source", "kept"]
MAX_PNG_BYTES = 80_000


# runs

def run_bench(bench, corners, jobs):
    command = ["signoff", "sim", "signoff/kitwell.toml", bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", f"build/plots/{bench}"]
    print(" ".join(command), flush=True)
    # signoff sim exits 1 while any row is missed (S11 is, at every corner), so the
    # status is kept in the log and the run files decide
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{bench}.log").write_text(
        result.stdout + result.stderr + f"exit status {result.returncode}\n")


def run_folder(work, bench, corner):
    folder = work / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise ReductionError(f"{folder}: no {bench} run at {corner}, run make plots first")
    return folder


def run_netlists(work, bench, corners):
    """Netlist of each corner's run, from the values.csv that signoff sim writes."""
    path = work / bench / "spec" / "values.csv"
    if not path.is_file():
        raise ReductionError(f"{path}: file not found, the {bench} run gave no figures")
    try:
        records = read_values_csv(path)
    except ValueError as error:
        raise ReductionError(str(error)) from None
    netlists = {}
    for _, where, _, _, netlist in records:
        netlists.setdefault(where.split(" sample ")[0], set()).add(netlist)
    for corner in corners:
        if netlists.get(corner) != {"configured"}:
            found = ", ".join(sorted(netlists.get(corner, []))) or "none"
            raise ReductionError(
                f"{path}: the {bench} run at {corner} is not on the extracted core "
                f"(netlist {found})")
    return netlists


def corner_conditions(limits=LIMITS):
    """corner -> (vdd, temp) from the locked limits."""
    data = tomllib.loads(Path(limits).read_text())
    return {corner["name"]: (float(corner["vdd"]), float(corner["temp"]))
            for corner in data["corner"]}


def spec_limits(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    rows = {row["name"]: row for row in data["spec"]}
    return {"s21": rows["s21"]["min"], "s11": rows["s11"]["max"], "nf": rows["nf"]["max"],
            "wake": rows["wake"]["max"]}


def post_options(bench, project=PROJECT):
    """The reduction options that the project's configuration gives a bench."""
    data = tomllib.loads(Path(project).read_text())
    for entry in data["bench"]:
        if entry["name"] == bench:
            words = entry["post"].split()
            return build_parser().parse_args(words[words.index("kitwell") + 1:])
    raise ReductionError(f"{project}: no bench named {bench}")


# reductions

def sp_curves(folder):
    network = read_s2p(folder / "sp.s2p")
    with np.errstate(divide="ignore"):
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    return network.freq_hz, s21_db, s11_db


def nf_curve(folder, temp_c):
    path = folder / "noise.txt"
    freq_hz, inoise = read_noise(path)

    # the product reduction refuses a density that is not physical, so it runs first
    figures = reduce_noise(freq_hz, inoise, temp_c, what=str(path))
    nf_db = 10 * np.log10(noise_factor(inoise, temp_c + ZERO_CELSIUS))
    return freq_hz, nf_db, figures


def model_curves(folder):
    """S21 in dB of the transistors and of the fitted model, from the model bench's files."""
    curves = []
    for name in ("reference.txt", "model_sp.txt"):
        data = read_columns(folder / name, 5)
        curves.append((data[:, 0], 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))))
    (freq_hz, transistors_db), (model_hz, model_db) = curves
    if freq_hz.shape != model_hz.shape or np.max(np.abs(freq_hz - model_hz)) > 1e-6 * freq_hz[-1]:
        raise ReductionError(f"{folder}: the model and the transistors differ in frequency")
    return freq_hz, transistors_db, model_db


def value_at(freq_hz, values, target_hz):
    index = int(np.argmin(np.abs(freq_hz - target_hz)))
    if abs(freq_hz[index] - target_hz) > 1e-6 * target_hz:
        raise ReductionError(f"no sweep point at {target_hz / 1e9:g} GHz")
    return float(values[index])


def wake_envelope(folder, tone_hz):
    """Per-period tone amplitude in dB against the enabled reference, with time from the en edge."""
    time_on, value_on = read_trace(folder / "wake_on.txt")
    time_ref, value_ref = read_trace(folder / "wake_ref.txt")
    time_en, value_en = read_enable(folder / "wake_en.txt")
    figures = reduce_wake(time_on, value_on, time_ref, value_ref, time_en, value_en, tone_hz,
                          what_on=str(folder / "wake_on.txt"),
                          what_ref=str(folder / "wake_ref.txt"),
                          what_en=str(folder / "wake_en.txt"))

    starts, amplitude = period_amplitudes(time_on, value_on, tone_hz)
    level_db = amplitude_db(amplitude, figures["wake_ref_amplitude_mv"] * 1e-3)
    return starts * 1e9 - figures["wake_edge_ns"], level_db, figures


def supply_trace(folder, active_s, down_s, vdd, negate):
    """Supply current in A against time in s, drawn from vdd, and its figures."""
    time, current = read_supply(folder / "supply.txt")
    figures = reduce_supply(time, current, active_s, down_s, vdd, negate)
    drawn = -current if negate else current
    figures["i_active_ma"] = figures["p_active_mw"] / vdd
    figures["i_again_ma"] = 1e3 * window_mean(time, drawn, *AGAIN_S, what="second active window")
    return time, drawn, figures


def read_pareto(path=PARETO):
    """Points of the S21 against S11 trade, typed in from the note, by section."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReductionError(f"{path}: file not found") from None
    if not lines or not lines[0].startswith("#"):
        raise ReductionError(f"{path}: first line must be a comment naming the source")

    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != PARETO_HEADER:
        raise ReductionError(f"{path}: header is {header}, expected {PARETO_HEADER}")

    sections = {}
    for number, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(PARETO_HEADER):
            raise ReductionError(f"{path}:{number}: {len(fields)} fields, expected 5")
        section, s21, s11, source, kept = (field.strip() for field in fields)
        try:
            point = {"s21_min_db": float(s21), "s11_max_db": float(s11)}
        except ValueError:
            raise ReductionError(f"{path}:{number}: '{s21}' or '{s11}' is not a number") from None
        if not all(np.isfinite(value) for value in point.values()):
            raise ReductionError(f"{path}:{number}: figures must be finite")
        if kept not in ("yes", "no"):
            raise ReductionError(f"{path}:{number}: kept is '{kept}', expected yes or no")
        point.update(source=source, kept=kept == "yes")
        sections.setdefault(section, []).append(point)

    if not sections:
        raise ReductionError(f"{path}: no points")
    for section, points in sections.items():
        if sum(point["kept"] for point in points) != 1:
            raise ReductionError(f"{path}: section '{section}' must hold exactly one kept point")
    return sections


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(footer, rows=1, **options):
    plt = pyplot()
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, **options)
    fig.text(0.01, 0.01, footer, fontsize=6.5, color="0.35")
    return fig, axes


def save(fig, name):
    path = PLOTS / name
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(fig)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise ReductionError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size // 1000} kB")


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.93", zorder=0)


def footer_text(bench, corners):
    return (f"Generated by make plots from signoff sim {bench}, extracted lna_core (C only), "
            f"corners {' '.join(corners)}")


def draw_frequency(curves, name, title, ylabel, limit, kind, footer, top=None,
                   legend="upper right"):
    fig, axes = figure(footer)
    shade_band(axes)
    axes.plot([], [], color="0.93", linewidth=6,
              label=f"{BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    for corner, (freq_hz, values) in curves.items():
        axes.plot(freq_hz / 1e9, values, label=corner, linewidth=1.2)
    axes.axhline(limit, color="red", linestyle="--", linewidth=1,
                 label=f"{kind} {limit:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.5)
    if top is not None:
        axes.set_ylim(top=top)
    axes.legend(fontsize=7, ncol=3, loc=legend)
    save(fig, name)


def draw_wake(envelopes, limit_ns, footer):
    # the lower panel widens the 1 dB band, which the full range squeezes to a line
    fig, (full, zoom) = figure(footer, rows=2, sharex=True,
                               gridspec_kw={"height_ratios": [3, 2]})
    for axes in (full, zoom):
        axes.axhspan(-SETTLE_DB, SETTLE_DB, color="0.88", zorder=0)
        axes.axvline(limit_ns, color="red", linestyle="--", linewidth=1)
        axes.grid(True, color="0.85", linewidth=0.5)
    for corner, (time_ns, level_db, figures) in envelopes.items():
        line, = full.plot(time_ns, level_db, linewidth=1,
                          label=f"{corner}, awake after {figures['t_wake_ns']:.1f} ns")
        zoom.plot(time_ns, level_db, linewidth=1, color=line.get_color())
        for axes in (full, zoom):
            axes.axvline(figures["t_wake_ns"], color=line.get_color(), linestyle=":",
                         linewidth=1)
    full.plot([], [], color="0.88", linewidth=6, label="1 dB band")
    full.plot([], [], color="red", linestyle="--", linewidth=1, label=f"limit {limit_ns:g} ns")
    full.set_xlim(-10, 80)
    full.set_ylim(-80, 5)
    zoom.set_ylim(-3, 2)
    full.set_ylabel("tone re enabled (dB)")
    zoom.set_ylabel("tone re enabled (dB)")
    zoom.set_xlabel("time from the en edge (ns)")
    full.set_title("Wake-up: 6 GHz output tone against the enabled run", fontsize=10)
    full.legend(fontsize=7, loc="lower right")
    save(fig, "wake.png")


def draw_supply(traces, options, footer):
    fig, axes = figure(footer)
    for start, stop in (options.active, options.down, AGAIN_S):
        axes.axvspan(start * 1e9, stop * 1e9, color="0.9", zorder=0)
    for corner, (time, current, figures) in traces.items():
        # the log axis drops the short reverse spikes at the edges of en
        shown = np.where(current > 0, current * 1e3, np.nan)
        axes.plot(time * 1e9, shown, linewidth=1,
                  label=f"{corner}: {figures['i_active_ma']:.2f} mA active, "
                        f"{figures['i_pd_ua']:.3g} uA down")
    axes.set_yscale("log")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("supply current i(vdd) (mA)")
    axes.set_title("Supply current through enable, power-down and enable\n"
                   "(means over the shaded windows)", fontsize=10)
    axes.grid(True, which="both", color="0.88", linewidth=0.5)
    axes.legend(fontsize=7, loc="center right")
    save(fig, "supply.png")


def draw_pareto(sections, limits):
    footer = ("Generated by make plots from doc/plots/pareto.csv, typed in from the note "
              "\"S21 against S11 at the low band edge\"")
    fig, axes = figure(footer)
    markers = iter(["o", "s", "^", "D"])
    for section, points in sections.items():
        s11 = [point["s11_max_db"] for point in points]
        s21 = [point["s21_min_db"] for point in points]
        line, = axes.plot(s11, s21, marker=next(markers), linestyle="none", label=section)
        for point in points:
            if point["kept"]:
                axes.plot(point["s11_max_db"], point["s21_min_db"], marker="*", markersize=14,
                          color=line.get_color(), markeredgecolor="black", linestyle="none")
                axes.annotate("kept", (point["s11_max_db"], point["s21_min_db"]),
                              textcoords="offset points", xytext=(8, -12), fontsize=7)
    axes.axhline(limits["s21"], color="red", linestyle="--", linewidth=1,
                 label=f"S21 min {limits['s21']:g} dB")
    axes.axvline(limits["s11"], color="darkred", linestyle="--", linewidth=1,
                 label=f"S11 max {limits['s11']:g} dB")
    axes.invert_xaxis()
    axes.set_xlabel("worst S11 over the band (dB)")
    axes.set_ylabel("worst S21 over the band (dB)")
    axes.set_title("S21 against S11 of the input match", fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=6.5, loc="lower left")
    save(fig, "pareto.png")


def draw_model(curves, footer):
    fig, axes = figure(footer)
    shade_band(axes)
    for corner, (freq_hz, transistors_db, model_db) in curves.items():
        line, = axes.plot(freq_hz / 1e9, transistors_db, linewidth=1.2, label=corner)
        axes.plot(freq_hz / 1e9, model_db, linewidth=1.2, linestyle="--", color=line.get_color())
    axes.plot([], [], color="0.3", linestyle="--", label="model (dashed)")
    axes.axvline(6.0, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("Model against the extracted transistors", fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(fig, "model.png")


def draw(work=WORK):
    conditions = corner_conditions()
    limits = spec_limits()

    # S-parameters and noise
    for bench in ("sp", "noise"):
        run_netlists(work, bench, RF_CORNERS)
    s21, s11, nf = {}, {}, {}
    for corner in RF_CORNERS:
        freq_hz, s21_db, s11_db = sp_curves(run_folder(work, "sp", corner))
        s21[corner] = (freq_hz, s21_db)
        s11[corner] = (freq_hz, s11_db)
        print(f"{corner}: S21 {value_at(freq_hz, s21_db, 6e9):.2f} dB at 6 GHz, "
              f"{value_at(freq_hz, s21_db, 10.6e9):.2f} dB at 10.6 GHz")
        freq_hz, nf_db, _ = nf_curve(run_folder(work, "noise", corner), conditions[corner][1])
        nf[corner] = (freq_hz, nf_db)
    draw_frequency(s21, "s21.png", "Gain S21", "S21 (dB)", limits["s21"], "min",
                   footer_text("sp", RF_CORNERS), legend="lower center")
    draw_frequency(s11, "s11.png", "Input match S11", "S11 (dB)", limits["s11"], "max",
                   footer_text("sp", RF_CORNERS))
    draw_frequency(nf, "nf.png", "Noise figure", "NF (dB)", limits["nf"], "max",
                   footer_text("noise", RF_CORNERS), top=limits["nf"] + 1.5)

    # wake-up
    run_netlists(work, "wake", WAKE_CORNERS)
    tone_hz = post_options("wake").tone_ghz * 1e9
    envelopes = {corner: wake_envelope(run_folder(work, "wake", corner), tone_hz)
                 for corner in WAKE_CORNERS}
    for corner, (_, _, figures) in envelopes.items():
        print(f"{corner}: wake-up {figures['t_wake_ns']:.2f} ns")
    draw_wake(envelopes, limits["wake"], footer_text("wake", WAKE_CORNERS))

    # supply current
    run_netlists(work, "supply", SUPPLY_CORNERS)
    options = post_options("supply")
    traces = {corner: supply_trace(run_folder(work, "supply", corner), options.active,
                                   options.down, conditions[corner][0], options.negate)
              for corner in SUPPLY_CORNERS}
    for corner, (_, _, figures) in traces.items():
        print(f"{corner}: {figures['i_active_ma']:.2f} mA and {figures['p_active_mw']:.2f} mW "
              f"active, {figures['i_pd_ua']:.3g} uA down, {figures['i_again_ma']:.2f} mA after "
              f"the second enable")
    draw_supply(traces, options, footer_text("supply", SUPPLY_CORNERS))

    # input match trade
    draw_pareto(read_pareto(), limits)

    # model
    run_netlists(work, "model", RF_CORNERS)
    models = {corner: model_curves(run_folder(work, "model", corner)) for corner in RF_CORNERS}
    for corner, (freq_hz, transistors_db, model_db) in models.items():
        print(f"{corner}: S21 at 6 GHz {value_at(freq_hz, transistors_db, 6e9):.2f} dB on the "
              f"transistors, {value_at(freq_hz, model_db, 6e9):.2f} dB on the model")
    draw_model(models, "Generated by make plots from signoff sim model, fitted on the extracted "
                       "lna_core (C only), five corners")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--draw-only", action="store_true",
                        help="draw again from the runs already in build/plots")
    arguments = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if not arguments.draw_only:
        for bench, corners in RUNS:
            run_bench(bench, corners, arguments.jobs)
    try:
        draw()
    except ReductionError as error:
        print(f"make plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
