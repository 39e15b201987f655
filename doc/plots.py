#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet figures from sign-off run folders
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from typing import NamedTuple, Optional, Tuple

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plt
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# 750 px wide at 100 dpi, inside the 800 px of the documents
WIDTH_IN = 7.5
DPI      = 100

EXTRACTED = "extracted comparator and trim DAC, other blocks schematic"


class PlotError(Exception):
    pass


class DriftMissing(PlotError):
    pass


# ============================================================================
# Run folders
# ============================================================================

def run_name(folder):
    """Name a run by the commit of the checkout that holds its folder."""
    try:
        commit = subprocess.run(["git", "-C", folder, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"run in {folder}"
    return f"run of commit {commit}"


def bench_folder(run, config, bench):
    path = os.path.join(run, config, "spec", bench)
    if not os.path.isdir(path):
        raise PlotError(f"no runs of bench {bench} in {path}")
    return path


def figures(path):
    """The 'name = value' lines of a post or run log; the last value of a name wins."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    return found


def figure(path, name):
    values = figures(path).get(name)
    if not values:
        raise PlotError(f"{path} prints no {name}")
    return values[-1]


def samples(folder, corner, log, name):
    """Sample numbers and one figure from every mismatch sample of a corner.

    A run that printed no figure gives NaN and a message, so the plot keeps its gap.
    """
    pattern = re.compile(rf"^{corner}_sample_(\d+)$")
    numbered = sorted((int(match.group(1)), entry) for entry in os.listdir(folder)
                      if (match := pattern.match(entry)))
    if not numbered:
        raise PlotError(f"no {corner} samples in {folder}")
    values = []
    for number, entry in numbered:
        try:
            values.append(figure(os.path.join(folder, entry, log), name))
        except PlotError as error:
            print(f"plots: {corner} sample {number} left out, {error}", file=sys.stderr)
            values.append(np.nan)
    return np.array([number for number, _ in numbered]), np.array(values)


def save(fig, out, name):
    """Write a palette PNG, which keeps every figure well under 100 kB."""
    path = os.path.join(out, name)
    fig.set_dpi(DPI)
    fig.canvas.draw()
    pixels = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    pixels.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    plt.close(fig)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


# ============================================================================
# Threshold over samples and corners
# ============================================================================

class Channel(NamedTuple):
    figure:    str
    untrimmed: Optional[str]
    limits:    Tuple[float, float]
    stretch:   Tuple[float, float]
    span:      Tuple[float, float]
    label:     str
    height:    float
    file:      str


UV = Channel(figure="threshold_fall_v", untrimmed="threshold_v",
             limits=(1.068, 1.092), stretch=(1.074, 1.086), span=(1.064, 1.104),
             label="Falling threshold", height=4.2, file="threshold.png")
OV = Channel(figure="ov_release_v", untrimmed=None,
             limits=(1.338, 1.362), stretch=(1.344, 1.356), span=(1.334, 1.367),
             label="OV release threshold", height=3.8, file="ov_threshold.png")


def threshold(run, name, out, channel):
    monitor = bench_folder(run, "fustrim", "monitor")
    untrimmed = channel.untrimmed and bench_folder(run, "fustrim", "untrimmed")
    low, high = channel.span

    fig, axis = plt.subplots(figsize=(WIDTH_IN, channel.height))
    axis.axhspan(*channel.limits, color="0.92", zorder=0)
    for level in channel.stretch:
        axis.axhline(level, color="0.5", linestyle="--", linewidth=0.8)

    missing = []
    for index, corner in enumerate(CORNERS):
        base = index * 25
        if untrimmed:
            numbers, before = samples(untrimmed, corner, "post.log", channel.untrimmed)
            axis.plot(base + numbers, before, "o", markerfacecolor="none", color=COLOURS[corner],
                      markersize=5, label="before trim, code 16" if index == 0 else None)
            missing += [f"{corner} {number} before trim" for number in numbers[np.isnan(before)]]
        numbers, trimmed = samples(monitor, corner, "post.log", channel.figure)
        axis.plot(base + numbers, trimmed, "o", color=COLOURS[corner], markersize=4,
                  label="after calibration" if index == 0 else None)
        missing += [f"{corner} {number}" for number in numbers[np.isnan(trimmed)]]
        nominal = figure(os.path.join(monitor, corner, "post.log"), channel.figure)
        axis.plot(base - 1, nominal, "*", color=COLOURS[corner], markersize=10,
                  label="no mismatch" if index == 0 else None)
        axis.text(base + 10.5, high - 0.1 * (high - low), corner, ha="center",
                  color=COLOURS[corner])

    if missing:
        axis.text(0.01, 0.03, "no value, sample " + ", ".join(missing), transform=axis.transAxes,
                  fontsize=7, wrap=True)
    axis.set_ylim(low, high)
    axis.set_xticks([])
    axis.set_xlabel("mismatch samples 1 to 20 at each corner")
    axis.set_ylabel(f"{channel.label} (V)")
    axis.legend(loc="lower right", fontsize=8, ncol=3 if untrimmed else 2)
    axis.set_title(f"{channel.label}, {EXTRACTED}\n{name}; shaded: specification, "
                   "dashed: stretch", fontsize=9)
    fig.tight_layout()
    save(fig, out, channel.file)


# ============================================================================
# Trim DAC transfer
# ============================================================================

def dac_transfer(run, name, out):
    folder = bench_folder(run, "fustrim", "trim_dac")
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.0), sharex=True,
                                       gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(32)
    for corner in CORNERS:
        levels = figures(os.path.join(folder, corner, "run.log")).get("code_level_mv", [])
        if len(levels) != 32:
            raise PlotError(f"{folder}/{corner}/run.log has {len(levels)} code levels, 32 expected")
        level = np.array(levels)
        step = (level[-1] - level[0]) / 31
        line = level[0] + step * codes
        upper.plot(codes, level, ".-", color=COLOURS[corner], label=f"{corner}, step {step:.3f} mV")
        lower.plot(codes, (level - line) / step, ".-", color=COLOURS[corner])

    upper.set_ylabel("refin - vref (mV)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("from end-point\nline (LSB)")
    lower.set_xlabel("trim code")
    lower.grid(alpha=0.3)
    upper.set_title(f"Trim DAC transfer, extracted trim DAC, bias tree and RS schematic\n"
                    f"trim_dac testbench, operating point at each code, {name}", fontsize=9)
    fig.tight_layout()
    save(fig, out, "dac_transfer.png")


# ============================================================================
# Calibration and trip waveform
# ============================================================================

def calibration(run, name, out):
    path = os.path.join(bench_folder(run, "fustrim", "monitor"), "typ", "monitor.dat")
    waves = measure.load(path)
    time = waves["scale"] * 1e6
    rail = waves["vcore"]
    logic_high = 0.5 * np.maximum(rail, measure.RAIL_PRESENT)
    codes = {channel: sum((waves[f"c_{channel}{bit}"] > logic_high).astype(int) << bit
                          for bit in range(5))
             for channel in ("uv", "ov")}

    fig, axes = plt.subplots(3, 1, figsize=(WIDTH_IN, 6.6), sharex=True,
                             gridspec_kw={"height_ratios": [1.6, 3.2, 1.1]})
    axes[0].plot(time, rail, color="k")
    axes[0].set_ylabel("vcore (V)")
    axes[0].set_ylim(1.04, 1.43)

    ready = measure.calibration(waves)[1]
    flag = measure.first_after(measure.edges(waves, "ov", rising=True), ready, "an OV flag")
    marks = [measure.ov_release(waves, flag), measure.falling_trip(waves, ready)]
    for (when, level), label, side in zip(marks, ("OV release", "UV trip"), ("left", "right")):
        axes[0].plot(when * 1e6, level, "o", color="tab:red")
        axes[0].annotate(f"{label} {level:.4f} V", (when * 1e6, level), ha=side,
                         xytext=(6 if side == "left" else -6, 6), textcoords="offset points",
                         fontsize=8)

    traces = ("clk", "por_n", "low", "high_b", "ready", "rst_n", "ov")
    for offset, trace in enumerate(reversed(traces)):
        axes[1].plot(time, offset * 1.5 + waves[trace], linewidth=0.6 if trace == "clk" else 1.0)
    axes[1].set_yticks([offset * 1.5 + 0.6 for offset in range(len(traces))])
    axes[1].set_yticklabels(list(reversed(traces)))

    for channel, colour, style in (("uv", "tab:purple", "-"), ("ov", "tab:orange", "--")):
        axes[2].step(time, codes[channel], style, where="post", color=colour,
                     label=f"code_{channel}")
    axes[2].set_ylabel("code")
    axes[2].set_ylim(-1, 32)
    axes[2].set_yticks([0, 16, 31])
    axes[2].legend(fontsize=8, loc="lower right", ncol=2)
    axes[2].set_xlabel("time (us)")

    axes[0].set_title(f"Calibration, OV release and UV trip, monitor testbench, typical corner\n"
                      f"{EXTRACTED}, {name}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out, "calibration.png")


# ============================================================================
# Hysteresis
# ============================================================================

def hysteresis(run, name, out):
    folder = bench_folder(run, "fustrim", "hysteresis")
    fig, axis = plt.subplots(figsize=(WIDTH_IN, 4.6))
    for index, corner in enumerate(CORNERS):
        waves = measure.load(os.path.join(folder, corner, "hysteresis.dat"))
        ready = measure.calibration(waves)[1]
        fall_time, fall = measure.falling_trip(waves, ready)
        rise = measure.rising_trip(waves, fall_time)[1]
        armed = waves["scale"] > ready
        rail = waves["vcore"][armed]
        level = waves["low"][armed] / rail + index * 0.04
        axis.plot(rail, level, color=COLOURS[corner],
                  label=f"{corner}: {fall:.4f} V falling, {rise:.4f} V rising, "
                        f"{(rise - fall) * 1e3:.1f} mV")
    axis.set_xlim(1.06, 1.12)
    axis.set_xlabel("vcore (V)")
    axis.set_ylabel("low / vcore, offset\n0.04 a corner")
    axis.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=1)
    axis.grid(alpha=0.3)
    axis.set_title(f"Hysteresis at 1 mV/us, hysteresis testbench\n{EXTRACTED}, {name}",
                   fontsize=9)
    fig.tight_layout()
    save(fig, out, "hysteresis.png")


# ============================================================================
# Window transfer
# ============================================================================

def armed_ramps(waves, ready, turn):
    """The armed part of a run, split where the rail turns at its lowest
    (turn = "low") or highest (turn = "high") point."""
    armed = waves["scale"] > ready
    rail = waves["vcore"]
    index = np.flatnonzero(armed)
    pivot = index[np.argmin(rail[index]) if turn == "low" else np.argmax(rail[index])]
    return slice(index[0], pivot + 1), slice(pivot, index[-1] + 1)


def window(run, name, out):
    under = measure.load(os.path.join(bench_folder(run, "fustrim", "hysteresis"), "typ",
                                      "hysteresis.dat"))
    over = measure.load(os.path.join(bench_folder(run, "fustrim", "ov_hysteresis"), "typ",
                                     "ov_hysteresis.dat"))

    ready = measure.calibration(under)[1]
    fall_time, fall = measure.falling_trip(under, ready)
    rise = measure.rising_trip(under, fall_time)[1]
    first, second = armed_ramps(under, ready, "low")
    uv = (under, ("low", "rst_n"), (first, "rail falling"), (second, "rail rising"),
          ((fall, "falling"), (rise, "rising")), (1.060, 1.120))

    ready = measure.calibration(over)[1]
    trip_time, trip = measure.ov_trip(over, ready)
    release = measure.ov_release(over, trip_time)[1]
    first, second = armed_ramps(over, ready, "high")
    ov = (over, ("high_b", "ov"), (second, "rail falling"), (first, "rail rising"),
          ((trip, "rising"), (release, "release")), (1.330, 1.395))

    fig, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.2))
    for axis, (waves, traces, falling, rising, trips, span) in zip(axes, (uv, ov)):
        rail = waves["vcore"]
        for (part, label), colour in ((falling, "tab:blue"), (rising, "tab:red")):
            for offset, trace in enumerate(traces):
                axis.plot(rail[part], offset * 1.5 + waves[trace][part] / rail[part],
                          color=colour, label=label if offset == 0 else None)
        for level, label in trips:
            axis.axvline(level, color="0.5", linestyle=":", linewidth=0.8)
            axis.text(level, 2.7, f"{label}\n{level:.4f} V", ha="center", fontsize=7)
        axis.set_xlim(*span)
        axis.set_ylim(-0.2, 3.1)
        axis.set_xlabel("vcore (V)")
        axis.set_yticks([0.5, 2.0])
        axis.set_yticklabels(traces)
        axis.grid(alpha=0.3)
    fig.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=2, fontsize=8)
    axes[0].set_title(f"UV, hysteresis {(rise - fall) * 1e3:.1f} mV", fontsize=9)
    axes[1].set_title(f"OV, hysteresis {(trip - release) * 1e3:.1f} mV", fontsize=9)
    fig.suptitle(f"Window at 1 mV/us, typical corner, hysteresis and ov_hysteresis testbenches\n"
                 f"{EXTRACTED}, {name}", fontsize=9)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out, "window.png")


# ============================================================================
# Drift at a fixed code
# ============================================================================

DRIFT_RUN = re.compile(r"^(typ|slow|fast)_temp_(-?[0-9.]+)_vdd_([0-9.]+)(?:_sample_(\d+))?$")


def drift_points(base):
    """(corner, sample, temp, vdd) -> threshold from the drift runs under base; sample 0 has no mismatch.

    A run that printed no threshold maps to None, so the figure can show the gap.
    """
    points = {}
    # make drift runs outside CI, so a checkout without its runs keeps the committed figure
    if not os.path.isdir(base):
        raise DriftMissing(f"no drift runs in {base}, drift.png left as it is")
    for run in ("grid", "samples_temp", "samples_vdd"):
        folder = os.path.join(base, run, "spec", "drift")
        if not os.path.isdir(folder):
            raise PlotError(f"no drift runs in {folder}")
        for entry in os.listdir(folder):
            match = DRIFT_RUN.match(entry)
            if match:
                key = (match.group(1), int(match.group(4) or 0), float(match.group(2)), float(match.group(3)))
                try:
                    points[key] = figure(os.path.join(folder, entry, "post.log"), "threshold_v")
                except PlotError as error:
                    print(f"plots drift: {entry} left out, {error}", file=sys.stderr)
                    points[key] = None
    if not points:
        raise PlotError(f"no drift runs under {base}")
    return points


def drift_from_reference(points, corner, sample, temp, vdd):
    reference = points.get((corner, sample, 27.0, 3.3))
    value = points.get((corner, sample, temp, vdd))
    if reference is None or value is None:
        return None
    return (value - reference) * 1e3


def sample_range(points, temp, vdd):
    numbers = [drift_from_reference(points, "typ", sample, temp, vdd)
               for sample in {key[1] for key in points if key[1] > 0}]
    numbers = [number for number in numbers if number is not None]
    return (min(numbers), max(numbers)) if numbers else None


def drift(base, name, out):
    """Threshold at the code of 27 C and 3.3 V, against temperature and avdd."""
    points = drift_points(base)
    temps = sorted({key[2] for key in points if key[1] == 0})
    supplies = sorted({key[3] for key in points if key[1] == 0})

    fig, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.9), sharey=True,
                                      gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        for vdd, style in zip(supplies, (":", "-", "--")):
            if corner != "typ" and vdd != 3.3:
                continue
            values = np.array([drift_from_reference(points, corner, 0, temp, vdd) for temp in temps],
                              dtype=float)
            left.plot(temps, values, style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, avdd {vdd:.1f} V")
        values = np.array([drift_from_reference(points, corner, 0, 27.0, vdd) for vdd in supplies],
                          dtype=float)
        right.plot(supplies, values, "-", marker="o", markersize=3, color=COLOURS[corner],
                   label=f"{corner}, 27 C")

    for temp in temps:
        spread = sample_range(points, temp, 3.3)
        if spread and temp != 27.0:
            left.vlines(temp, *spread, color="0.4", linewidth=9, alpha=0.3, zorder=0)
    for vdd in supplies:
        spread = sample_range(points, 27.0, vdd)
        if spread and vdd != 3.3:
            right.vlines(vdd, *spread, color="0.4", linewidth=9, alpha=0.3, zorder=0)

    failed = [f"{corner}, {temp:g} C, {vdd:g} V" for (corner, sample, temp, vdd), value in sorted(points.items())
              if value is None and sample == 0]
    if failed:
        left.text(0.02, 0.02, "no result: " + "; ".join(failed), transform=left.transAxes, fontsize=7)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("threshold - threshold at 27 C, 3.3 V (mV)")
    right.set_xlabel("avdd (V)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    fig.suptitle(f"Falling threshold at code 14, DC sweep; grey bars: 20 typ mismatch samples\n"
                 f"{EXTRACTED}, {name}", fontsize=9)
    fig.tight_layout()
    save(fig, out, "drift.png")


# ============================================================================
# Routed logic
# ============================================================================

def routed_logic(picture, name, out):
    try:
        pixels = image.imread(picture)
    except OSError as error:
        raise PlotError(f"cannot read {picture}: {error}") from error
    fig = plt.figure(figsize=(6.0, 6.3))
    axis = fig.add_axes([0, 0, 1, 0.95])
    axis.imshow(pixels, interpolation="antialiased")
    axis.axis("off")
    fig.suptitle(f"fustrim_ctrl after routing, stock flow, {name}", fontsize=9, y=0.985)
    save(fig, out, "layout_logic.png")


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff",
                        help="sign-off output folder that holds fustrim/ (default build/signoff)")
    parser.add_argument("--name", help="run name printed on every figure (default: the commit)")
    parser.add_argument("--drift", help="folder that holds the drift runs grid, samples_temp and samples_vdd")
    parser.add_argument("--drift-name", help="run name printed on the drift figure")
    parser.add_argument("--routing", help="routed logic picture (default: the flow bench's in the run)")
    parser.add_argument("--routing-name", help="run name printed on the routed logic picture")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(argv)

    name = options.name or run_name(options.run)
    status = 0
    jobs = [(threshold, (options.run, name, options.out, UV)),
            (threshold, (options.run, name, options.out, OV)),
            (dac_transfer, (options.run, name, options.out)),
            (calibration, (options.run, name, options.out)),
            (hysteresis, (options.run, name, options.out)),
            (window, (options.run, name, options.out))]
    if options.drift:
        jobs.append((drift, (options.drift, options.drift_name or run_name(options.drift),
                             options.out)))
    routing = options.routing or os.path.join(options.run, "fustrim", "spec", "flow", "typ", "orfs",
                                              "reports", "ihp-sg13g2", "fustrim_ctrl", "base",
                                              "final_routing.webp.png")
    jobs.append((routed_logic, (routing, options.routing_name or name, options.out)))

    for job, arguments in jobs:
        try:
            job(*arguments)
        except DriftMissing as error:
            print(f"plots {job.__name__}: {error}", file=sys.stderr)
        except (PlotError, measure.MeasureError) as error:
            print(f"plots {job.__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
