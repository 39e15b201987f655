#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    Figures from whole-circuit testbench waveforms
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = [_vector_name(field) for field in lines[0].split()]
    if names[0] != "time" and names[0] != "v-sweep":
        raise MeasureError(f"{path}: first column is {names[0]}, not the scale")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    waves["scale"] = waves[names[0]]
    return waves


def _vector_name(field):
    field = field.strip().lower()
    if field.startswith("v(") and field.endswith(")"):
        return field[2:-1]
    return field


def signal(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[name]


def crossings(scale, values, rising):
    """Scale points where values cross zero in one direction, interpolated."""
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before <= 0) & (after > 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return scale[index] + fraction * (scale[index + 1] - scale[index])


# below this rail the core-domain signals carry no logic level
RAIL_PRESENT = 0.5


def edges(waves, name, rising):
    """Edges of a core-domain signal, judged at half the rail while it is present."""
    rail = signal(waves, "vcore")
    above_half = np.where(rail >= RAIL_PRESENT, signal(waves, name) - 0.5 * rail, -1.0)
    return crossings(waves["scale"], above_half, rising)


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise MeasureError(f"{what} never happened after {start * 1e6:.3f} us")
    return later[0]


def level_at(waves, name, time):
    return float(np.interp(time, waves["scale"], signal(waves, name)))


# ============================================================================
# Sequences
# ============================================================================

def calibration(waves):
    """Power-on reset release, ready, and the clock cycles between them."""
    release = first_after(edges(waves, "por_n", rising=True), -np.inf, "por_n release")
    ready = first_after(edges(waves, "ready", rising=True), release, "ready")
    clock = edges(waves, "clk", rising=True)
    cycles = int(np.count_nonzero((clock > release) & (clock <= ready)))
    return release, ready, cycles


def code_at(waves, time, channel="uv"):
    """A channel's trim code that the logic drives, read from its five outputs."""
    half = 0.5 * level_at(waves, "vcore", time)
    bits = [level_at(waves, f"c_{channel}{index}", time) > half for index in range(5)]
    return sum(bit << index for index, bit in enumerate(bits))


def falling_trip(waves, after):
    """The rail where low first rises once reset has been released."""
    released = first_after(edges(waves, "rst_n", rising=True), after, "reset release")
    trip = first_after(edges(waves, "low", rising=True), released, "a falling trip")
    return trip, level_at(waves, "vcore", trip)


def rising_trip(waves, after):
    trip = first_after(edges(waves, "low", rising=False), after, "a rising trip")
    return trip, level_at(waves, "vcore", trip)


def ov_trip(waves, after):
    """The rail where high_b first falls: the OV channel's rising trip."""
    trip = first_after(edges(waves, "high_b", rising=False), after, "an OV trip")
    return trip, level_at(waves, "vcore", trip)


def ov_release(waves, after):
    """The rail where high_b rises again: the calibrated OV release."""
    release = first_after(edges(waves, "high_b", rising=True), after, "an OV release")
    return release, level_at(waves, "vcore", release)


def ramp_rate(waves, time, span=1e-6):
    """Rail slope over a span that ends half a span before a trip, in mV/us.
    The monitor runs end at their UV trip, and the decision itself pulls the
    rail by some tens of microvolts through its source resistance."""
    rise = level_at(waves, "vcore", time - span / 2) - level_at(waves, "vcore", time - 1.5 * span)
    return rise / span * 1e-3


# ============================================================================
# Benches
# ============================================================================

# a latch output closer than this fraction of avdd to mid-rail is half-way
LATCH_MARGIN = 0.4


def latches_at_rails(waves, rows, required=True):
    """Every avdd-domain latch output saved (a name ending in _h) stays at a
    rail over the rows given."""
    latches = sorted(name for name in waves if name.endswith("_h"))
    if not latches:
        if required:
            raise MeasureError("no latch output is saved")
        return
    avdd = signal(waves, "avdd")[rows]
    for name in latches:
        margin = np.min(np.abs(waves[name][rows] - avdd / 2) / avdd)
        if margin < LATCH_MARGIN:
            raise MeasureError(f"{name} comes within {margin:.2f} of avdd of mid-rail")


def settled_start(waves):
    """The operating point of a deck that starts with both supplies up: every
    avdd-domain latch output saved at a rail, and core_ok high."""
    latches_at_rails(waves, slice(0, 1))
    if signal(waves, "core_ok")[0] < 0.5 * signal(waves, "vcore")[0]:
        raise MeasureError("core_ok is low at the operating point")


def monitor(waves, options, figures):
    settled_start(waves)
    calibrated_trip(waves, figures)
    calibrated_ov_release(waves, figures)


def monitor_ov_off(waves, options, figures):
    """The UV channel alone, with ov_en low: the OV code held at 16 and the
    OV flag never raised."""
    settled_start(waves)
    # the operating point holds the logic in reset with the OV channel off
    figures["ivref_op_na"] = float(signal(waves, "i(vref_pin)")[0]) * 1e9
    calibrated_trip(waves, figures)
    figures["code_ov"] = code_at(waves, waves["scale"][-1], "ov")
    rail = signal(waves, "vcore")
    figures["ov_high_us"] = float(np.sum(np.diff(waves["scale"])[(signal(waves, "ov") > 0.5 * rail)[:-1]])) * 1e6


def calibrated_ov_release(waves, figures):
    """The OV flag on the climb over the trip, and the release on the way
    down, of a run that calibrates and arms."""
    release, ready, cycles = calibration(waves)
    figures["code_ov"] = code_at(waves, ready + 0.5e-6, "ov")
    figures["ov_before_ready"] = int(np.any(edges(waves, "ov", rising=True) < ready)
                                     or level_at(waves, "ov", ready) > 0.5 * level_at(waves, "vcore", ready))
    flag = first_after(edges(waves, "ov", rising=True), ready, "an OV flag")
    trip, _ = ov_trip(waves, ready)
    if trip > flag:
        raise MeasureError("ov rose before high_b fell")
    end, figures["ov_release_v"] = ov_release(waves, flag)
    figures["ov_ramp_mv_per_us"] = ramp_rate(waves, end)
    clear = first_after(edges(waves, "ov", rising=False), flag, "the OV flag's release")
    if clear < end:
        raise MeasureError("ov fell before high_b rose")
    figures["ov_clear_us"] = (clear - end) * 1e6


def calibrated_trip(waves, figures):
    """Calibration, code and falling trip of a run that calibrates and arms,
    with no claim about how it started (the model's records power up)."""
    release, ready, figures["cal_cycles"] = calibration(waves)
    figures["code"] = code_at(waves, ready + 0.5e-6)
    figures["cal_fail"] = int(level_at(waves, "cal_fail", ready + 0.5e-6) > 0.5 * level_at(waves, "vcore", ready))
    trip, figures["threshold_fall_v"] = falling_trip(waves, ready)
    figures["trip_ramp_mv_per_us"] = ramp_rate(waves, trip)


def hysteresis(waves, options, figures):
    release, ready, figures["cal_cycles"] = calibration(waves)
    fall, figures["threshold_fall_v"] = falling_trip(waves, ready)
    rise, figures["threshold_rise_v"] = rising_trip(waves, fall)
    figures["hysteresis_v"] = figures["threshold_rise_v"] - figures["threshold_fall_v"]


def ov_hysteresis(waves, options, figures):
    release, ready, figures["cal_cycles"] = calibration(waves)
    trip, figures["ov_rise_v"] = ov_trip(waves, ready)
    end, figures["ov_release_v"] = ov_release(waves, trip)
    figures["ov_hysteresis_v"] = figures["ov_rise_v"] - figures["ov_release_v"]


def disturb(waves, options, figures):
    release, ready, figures["cal_cycles"] = calibration(waves)
    start, stop = options.ripple
    if level_at(waves, "rst_n", start) < 0.5 * level_at(waves, "vcore", start):
        raise MeasureError("reset was not released when the ripple started")
    resets = edges(waves, "rst_n", rising=False)
    figures["false_trips"] = int(np.count_nonzero((resets > start) & (resets <= stop)))
    if level_at(waves, "rst_n", options.step) < 0.5 * level_at(waves, "vcore", options.step):
        raise MeasureError("reset was not released when the step came")
    figures["reset_delay_us"] = (first_after(resets, options.step, "reset after the step") - options.step) * 1e6

    start, stop = options.ov_ripple
    if level_at(waves, "ov", start) > 0.5 * level_at(waves, "vcore", start):
        raise MeasureError("ov was asserted when the ripple on the OV side started")
    flags = edges(waves, "ov", rising=True)
    figures["false_ov_flags"] = int(np.count_nonzero((flags > start) & (flags <= stop)))
    if level_at(waves, "ov", options.ov_step) > 0.5 * level_at(waves, "vcore", options.ov_step):
        raise MeasureError("ov was asserted when the OV step came")
    figures["ov_delay_us"] = (first_after(flags, options.ov_step, "ov after the OV step") - options.ov_step) * 1e6


def powerup(waves, options, figures):
    release, ready, figures["cal_cycles"] = calibration(waves)
    releases = edges(waves, "rst_n", rising=True)
    figures["early_releases"] = int(np.count_nonzero(releases < ready))
    trip, figures["threshold_fall_v"] = falling_trip(waves, ready)


# The logic judges the first bit at the 16th clock edge after search rises,
# on low sampled into its synchroniser two edges earlier.
FIRST_SAMPLE_EDGES = 14


def first_decision_error(waves, figures):
    """refin of each channel against vref when its decision is sampled for the
    first bit, less the same reading in a later calibration with every bias
    settled."""
    searches = edges(waves, "c_search", rising=True)
    if searches.size < 2:
        raise MeasureError("no second calibration to give the settled reference")
    clock = edges(waves, "clk", rising=True)
    levels = {"uv": [], "ov": []}
    for start in (searches[0], searches[-1]):
        before = np.nonzero(clock <= start)[0]
        if before.size == 0 or before[-1] + FIRST_SAMPLE_EDGES >= clock.size:
            raise MeasureError(f"no clock edges around the search at {start * 1e6:.3f} us")
        sample = clock[before[-1] + FIRST_SAMPLE_EDGES]
        if level_at(waves, "c_search", sample) < 0.5 * level_at(waves, "vcore", sample):
            raise MeasureError(f"search is off at {sample * 1e6:.3f} us")
        for channel, refin in levels.items():
            if code_at(waves, sample, channel) != 16:
                raise MeasureError(f"the {channel.upper()} code at {sample * 1e6:.3f} us is not 16")
            refin.append(level_at(waves, f"xdut.refin_{channel}", sample) - level_at(waves, "vref", sample))
    figures["refin_first_error_mv"] = (levels["uv"][0] - levels["uv"][1]) * 1e3
    figures["ov_refin_first_error_mv"] = (levels["ov"][0] - levels["ov"][1]) * 1e3


def powerup_settled(waves, options, figures):
    powerup(waves, options, figures)
    first_decision_error(waves, figures)


def powerup_ramp(waves, options, figures):
    powerup(waves, options, figures)
    figures["code"] = code_at(waves, first_after(edges(waves, "ready", rising=True), -np.inf, "ready"))


def avdd_first(waves, options, figures):
    """vref pin current while avdd is up and vcore is not, then the usual power-up."""
    start, stop = options.window
    scale = waves["scale"]
    quiet = (scale >= start) & (scale <= stop)
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("no samples in the quiet window")
    if np.max(signal(waves, "vcore")[quiet]) > 0.1:
        raise MeasureError("vcore is not low in the quiet window")
    pin = signal(waves, "i(vref_pin)")[quiet]
    figures["ivref_low_na"] = float(pin[np.argmax(np.abs(pin))]) * 1e9
    powerup(waves, options, figures)
    calibrated_ov_release(waves, figures)


def fall(waves, options, figures):
    """Reset after a fast fall of the armed rail, and whether it holds."""
    release, ready, figures["cal_cycles"] = calibration(waves)
    start = options.fall
    releases = edges(waves, "rst_n", rising=True)
    if not np.any((releases > ready) & (releases < start)):
        raise MeasureError("reset was not released before the fall")
    if level_at(waves, "rst_n", start) < 0.5 * level_at(waves, "vcore", start):
        raise MeasureError("reset was asserted when the fall started")

    resets = edges(waves, "rst_n", rising=False)
    resets = resets[resets > start]
    end = waves["scale"][-1]
    held = level_at(waves, "rst_n", end) < 0.5 * level_at(waves, "vcore", end)
    asserted = resets.size > 0 and not np.any(releases > resets[0]) and held
    figures["reset_asserted"] = int(asserted)
    if asserted:
        figures["reset_delay_us"] = (resets[0] - start) * 1e6


def collapse(waves, options, figures):
    """Threshold once the monitor is armed again after a rail collapse."""
    release = first_after(edges(waves, "por_n", rising=True), -np.inf, "por_n release")
    rail = signal(waves, "vcore")
    drop = first_after(crossings(waves["scale"], rail - 0.5, rising=False), release, "a rail collapse")
    back = first_after(crossings(waves["scale"], rail - 1.0, rising=True), drop, "the rail's return")
    figures["recalibrated"] = int(np.any(edges(waves, "ready", rising=True) > back))
    if "xdut.sel_div_h" in waves:
        figures["mux_overlap_ns"] = mux_overlap(waves) * 1e9
    trip, figures["threshold_fall_v"] = falling_trip(waves, back)
    figures["code"] = code_at(waves, trip)


def mux_overlap(waves):
    """Time for which both sense switches are closed together."""
    half = 0.5 * signal(waves, "avdd")
    both = (signal(waves, "xdut.sel_div_h") > half) & (signal(waves, "xdut.sel_ref_h") > half)
    spans = np.diff(waves["scale"])
    return float(np.sum(spans[both[:-1] & both[1:]]))


def untrimmed(waves, options, figures):
    """DC sweep of the rail from high to low: the rail where low rises."""
    scale = waves["scale"]
    if scale[0] < scale[-1]:
        raise MeasureError("the sweep must run from a high rail down")

    # the testbench saves its latches; the model bench's sweeps have none
    latches_at_rails(waves, slice(None), required=options is not None)
    trips = edges(waves, "low", rising=True)
    if trips.size != 1:
        raise MeasureError(f"low rose {trips.size} times in the sweep, once expected")
    figures["threshold_v"] = float(trips[0])


BENCHES = {
    "monitor": monitor,
    "monitor_ov_off": monitor_ov_off,
    "hysteresis": hysteresis,
    "ov_hysteresis": ov_hysteresis,
    "disturb": disturb,
    "powerup": powerup_settled,
    "powerup_ramp": powerup_ramp,
    "collapse": collapse,
    "collapse_both": collapse,
    "collapse_search": collapse,
    "avdd_first": avdd_first,
    "fall": fall,
    "fall_stopped": fall,
    "untrimmed": untrimmed,
}


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.dat)")
    parser.add_argument("--ripple", nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--step", type=float)
    parser.add_argument("--ov-ripple", nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--ov-step", type=float)
    parser.add_argument("--window", nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--fall", type=float, metavar="START")
    options = parser.parse_args(argv)
    if options.bench == "disturb" and None in (options.ripple, options.step, options.ov_ripple, options.ov_step):
        parser.error("disturb needs --ripple, --step, --ov-ripple and --ov-step")
    if options.bench == "avdd_first" and options.window is None:
        parser.error("avdd_first needs --window")
    if options.bench.startswith("fall") and options.fall is None:
        parser.error(f"{options.bench} needs --fall")

    path = options.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{options.bench}.dat")
    figures = {}
    status = 0
    try:
        BENCHES[options.bench](load(path), options, figures)
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        status = 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
