# ----------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

RAIL = 1.2
STEP = 2e-9


# ============================================================================
# Synthetic waveforms
# ============================================================================

def timeline(stop):
    return np.arange(0.0, stop, STEP)


def pulse_train(time, period=250e-9, delay=0.0):
    """A 4 MHz clock whose rising edges cross half the rail at delay + k * period."""
    phase = np.mod(time - delay, period)
    return np.where(phase < 0.5 * period, RAIL, 0.0)


def level(time, changes, start=0.0):
    """A logic level that toggles at each listed time."""
    values = np.full_like(time, start * RAIL)
    state = start
    for when in changes:
        state = 1 - state
        values[time >= when] = state * RAIL
    return values


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def run(capsys, bench, path, *extra):
    status = measure.main([bench, str(path), *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def armed_rail(time, trip_fall, trip_rise=None):
    """Rail at 1.2 V, then 1 mV/us down from 1.095 V, optionally back up."""
    rail = np.interp(time, [0, 24e-6, 30e-6, 60e-6], [RAIL, RAIL, 1.095, 1.065])
    if trip_rise is not None:
        rail = np.interp(time, [0, 24e-6, 30e-6, 45e-6, 80e-6], [RAIL, RAIL, 1.095, 1.070, 1.105])
    return rail


def monitor_waves(time, rail, trip_times, release=6.0e-6, ready=19.1025e-6,
                  ov_flag=None, ov_release=None):
    """A run that calibrates and arms. The OV flag is raised ov_flag after
    ready and released, by default, in a crossing that reads no threshold."""
    low = level(time, trip_times)
    reset = level(time, [ready + 2.0e-6] + list(trip_times[:1]))
    flag = ready + (1.0e-6 if ov_flag is None else ov_flag)
    clear = flag + 1.5e-6 if ov_release is None else ov_release
    return {
        "time": time,
        "vcore": rail,
        "low": low,
        "clk": pulse_train(time, delay=2.5e-9),
        "por_n": level(time, [release]),
        "ready": level(time, [ready]),
        "rst_n": reset,
        "cal_fail": np.zeros_like(time),
        "c_uv4": np.full_like(time, RAIL),
        "c_uv3": np.zeros_like(time),
        "c_uv2": np.full_like(time, RAIL),
        "c_uv1": np.zeros_like(time),
        "c_uv0": np.full_like(time, RAIL),
        "high_b": level(time, [flag - 0.05e-6, clear], start=1),
        "ov": level(time, [flag, clear + 2.0e-6]),
        "c_ov4": np.zeros_like(time),
        "c_ov3": np.full_like(time, RAIL),
        "c_ov2": np.full_like(time, RAIL),
        "c_ov1": np.zeros_like(time),
        "c_ov0": np.zeros_like(time),
        "avdd": np.full_like(time, 3.3),
        "core_ok": np.full_like(time, RAIL),
        "xdut.u0_h": np.zeros_like(time),
        "xdut.avdd_ok_h": np.full_like(time, 3.3),
    }


def time_at(time, rail, value):
    """When a falling rail first reaches value."""
    return float(time[np.argmax(rail <= value)])


# ============================================================================
# Calibration and falling threshold
# ============================================================================

def test_monitor_counts_cycles_and_reads_rail_at_trip(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.0805)
    trip = time_at(time, rail, 1.0805)
    path = write(tmp_path / "monitor.dat", monitor_waves(time, rail, [trip]))

    status, figures, _ = run(capsys, "monitor", path)

    assert status == 0
    assert figures["cal_cycles"] == 53
    assert figures["threshold_fall_v"] == pytest.approx(1.0805, abs=0.1e-3)
    assert figures["trip_ramp_mv_per_us"] == pytest.approx(-1.0, abs=0.05)
    assert figures["code"] == 21
    assert figures["cal_fail"] == 0


def test_records_read_a_run_that_powers_up():
    # the model's calibration records save no latches and start from zero
    time = timeline(66e-6)
    rail = armed_rail(time, 1.0805)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.0805)])
    for name in ("avdd", "core_ok", "xdut.u0_h", "xdut.avdd_ok_h"):
        del waves[name]
    waves["scale"] = waves["time"]
    figures = {}
    measure.calibrated_trip(waves, figures)
    assert figures["cal_cycles"] == 53
    assert figures["threshold_fall_v"] == pytest.approx(1.0805, abs=0.1e-3)


def test_monitor_ignores_low_before_reset_release(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.075)
    trip = time_at(time, rail, 1.075)
    waves = monitor_waves(time, rail, [trip])
    waves["low"] = level(time, [10e-6, 12e-6, trip])
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, _ = run(capsys, "monitor", path)

    assert status == 0
    assert figures["threshold_fall_v"] == pytest.approx(1.075, abs=0.1e-3)


@pytest.mark.parametrize("first, second", [(1.085, 1.070), (1.070, 1.085)])
def test_monitor_takes_the_first_trip_in_either_order(tmp_path, capsys, first, second):
    time = timeline(80e-6)
    rail = np.interp(time, [0, 24e-6, 30e-6, 45e-6, 50e-6, 80e-6],
                     [RAIL, RAIL, 1.100, 1.060, 1.100, 1.060])
    if first > second:
        trips = [time_at(time, rail, first), 46e-6, time[np.argmax((time > 50e-6) & (rail <= second))]]
    else:
        trips = [time_at(time, rail, first), 47e-6, time[np.argmax((time > 50e-6) & (rail <= second))]]
    path = write(tmp_path / "monitor.dat", monitor_waves(time, rail, trips))

    status, figures, _ = run(capsys, "monitor", path)

    assert status == 0
    assert figures["threshold_fall_v"] == pytest.approx(first, abs=0.2e-3)


def test_monitor_without_ready_prints_no_threshold(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.08)])
    waves["ready"] = np.zeros_like(time)
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert "threshold_fall_v" not in figures
    assert "ready never happened" in error


@pytest.mark.parametrize("name, value", [("xdut.u0_h", 1.5), ("xdut.avdd_ok_h", 1.9), ("core_ok", 0.1)])
def test_monitor_refuses_an_unsettled_start(tmp_path, capsys, name, value):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.08)])
    waves[name] = np.where(time < 1e-6, value, waves[name])
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert figures == {}
    assert name in error


def test_monitor_without_trip_fails(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    path = write(tmp_path / "monitor.dat", monitor_waves(time, rail, []))

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert figures["cal_cycles"] == 53
    assert "threshold_fall_v" not in figures


# ============================================================================
# Hysteresis
# ============================================================================

def test_hysteresis_is_rise_minus_fall(tmp_path, capsys):
    time = timeline(80e-6)
    rail = armed_rail(time, 1.080, trip_rise=1.100)
    fall = time_at(time, rail, 1.080)
    rise = time[np.argmax((time > 45e-6) & (rail >= 1.100))]
    path = write(tmp_path / "hysteresis.dat", monitor_waves(time, rail, [fall, rise]))

    status, figures, _ = run(capsys, "hysteresis", path)

    assert status == 0
    assert figures["threshold_fall_v"] == pytest.approx(1.080, abs=0.1e-3)
    assert figures["threshold_rise_v"] == pytest.approx(1.100, abs=0.1e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.020, abs=0.2e-3)


# ============================================================================
# OV release and hysteresis
# ============================================================================

def window_rail(time):
    """Over the OV trip, 1 mV/us down from 1.365 V, then the UV ramp."""
    return np.interp(time, [0, 20e-6, 21e-6, 23e-6, 24e-6, 54e-6, 58e-6, 88e-6],
                     [RAIL, RAIL, 1.40, 1.40, 1.365, 1.335, 1.095, 1.065])


def window_waves(time, release_level, flag=None):
    rail = window_rail(time)
    release = time[np.argmax((time > 24e-6) & (rail <= release_level))]
    trip = time[np.argmax((time > 58e-6) & (rail <= 1.0805))]
    ov_flag = 21.5e-6 - 19.1025e-6 if flag is None else flag
    return monitor_waves(time, rail, [trip], ov_flag=ov_flag, ov_release=release)


@pytest.mark.parametrize("release_level", [1.3512, 1.3407])
def test_monitor_reads_the_ov_release_where_high_b_rises(tmp_path, capsys, release_level):
    time = timeline(90e-6)
    path = write(tmp_path / "monitor.dat", window_waves(time, release_level))

    status, figures, _ = run(capsys, "monitor", path)

    assert status == 0
    assert figures["ov_release_v"] == pytest.approx(release_level, abs=0.1e-3)
    assert figures["ov_ramp_mv_per_us"] == pytest.approx(-1.0, abs=0.05)
    assert figures["ov_clear_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["code_ov"] == 12
    assert figures["ov_before_ready"] == 0
    assert figures["threshold_fall_v"] == pytest.approx(1.0805, abs=0.1e-3)


def test_monitor_without_an_ov_release_fails(tmp_path, capsys):
    time = timeline(90e-6)
    waves = window_waves(time, 1.35)
    waves["high_b"] = level(time, [21.45e-6], start=1)
    waves["ov"] = level(time, [21.5e-6])
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert "ov_release_v" not in figures
    assert "OV release" in error


def test_monitor_refuses_a_flag_ahead_of_high_b(tmp_path, capsys):
    time = timeline(90e-6)
    waves = window_waves(time, 1.35)
    waves["high_b"] = level(time, [22.0e-6, 39.0e-6], start=1)
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert "ov_release_v" not in figures
    assert "before high_b fell" in error


def test_monitor_counts_an_ov_flag_before_ready(tmp_path, capsys):
    time = timeline(90e-6)
    waves = window_waves(time, 1.35)
    waves["ov"] = level(time, [3e-6, 4e-6, 21.5e-6, 41.0e-6])
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, _ = run(capsys, "monitor", path)

    assert status == 0
    assert figures["ov_before_ready"] == 1


@pytest.mark.parametrize("flag_us", [0.0, 1.5])
def test_monitor_with_ov_off_reads_the_held_code_and_flag_time(tmp_path, capsys, flag_us):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.0805)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.0805)])
    waves["high_b"] = np.full_like(time, RAIL)
    waves["ov"] = level(time, [40e-6, 40e-6 + flag_us * 1e-6] if flag_us else [])
    for bit in range(4):
        waves[f"c_ov{bit}"] = np.zeros_like(time)
    waves["c_ov4"] = np.full_like(time, RAIL)
    waves["i(vref_pin)"] = np.where(time < 1e-6, -3.5e-9, 40e-9)
    path = write(tmp_path / "monitor_ov_off.dat", waves)

    status, figures, _ = run(capsys, "monitor_ov_off", path)

    assert status == 0
    assert figures["code_ov"] == 16
    assert figures["ov_high_us"] == pytest.approx(flag_us, abs=0.01)
    assert figures["ivref_op_na"] == pytest.approx(-3.5, abs=1e-3)
    assert figures["threshold_fall_v"] == pytest.approx(1.0805, abs=0.1e-3)


def test_ov_hysteresis_is_rise_minus_release(tmp_path, capsys):
    time = timeline(80e-6)
    rail = np.interp(time, [0, 20e-6, 21e-6, 51e-6, 52e-6, 80e-6], [RAIL, RAIL, 1.36, 1.39, 1.365, 1.337])
    rise = time[np.argmax((time > 21e-6) & (rail >= 1.3762))]
    release = time[np.argmax((time > 52e-6) & (rail <= 1.3511))]
    waves = monitor_waves(time, rail, [])
    waves["high_b"] = level(time, [rise, release], start=1)
    path = write(tmp_path / "ov_hysteresis.dat", waves)

    status, figures, _ = run(capsys, "ov_hysteresis", path)

    assert status == 0
    assert figures["ov_rise_v"] == pytest.approx(1.3762, abs=0.1e-3)
    assert figures["ov_release_v"] == pytest.approx(1.3511, abs=0.1e-3)
    assert figures["ov_hysteresis_v"] == pytest.approx(0.0251, abs=0.2e-3)


# ============================================================================
# Ripple and step response
# ============================================================================

DISTURB_TIMES = ["--ripple", "30e-6", "35e-6", "--step", "50e-6",
                 "--ov-ripple", "36e-6", "41e-6", "--ov-step", "44e-6"]


def disturb_waves(time, resets, flags=(44.4e-6, 46e-6)):
    waves = monitor_waves(time, np.full_like(time, RAIL), [])
    waves["rst_n"] = level(time, [21.1e-6] + resets)
    waves["ov"] = level(time, list(flags))
    return waves


@pytest.mark.parametrize("count", [0, 2])
def test_disturb_counts_resets_in_the_ripple_window(tmp_path, capsys, count):
    time = timeline(60e-6)
    glitches = [31e-6, 31.3e-6, 33e-6, 33.4e-6][:2 * count]
    path = write(tmp_path / "disturb.dat", disturb_waves(time, glitches + [50.75e-6]))

    status, figures, _ = run(capsys, "disturb", path, *DISTURB_TIMES)

    assert status == 0
    assert figures["false_trips"] == count
    assert figures["reset_delay_us"] == pytest.approx(0.75, abs=0.01)


def test_disturb_without_reset_after_step_fails(tmp_path, capsys):
    time = timeline(60e-6)
    path = write(tmp_path / "disturb.dat", disturb_waves(time, []))

    status, figures, _ = run(capsys, "disturb", path, *DISTURB_TIMES)

    assert status == 1
    assert "reset_delay_us" not in figures


@pytest.mark.parametrize("count", [0, 2])
def test_disturb_counts_ov_flags_in_their_ripple_window(tmp_path, capsys, count):
    time = timeline(60e-6)
    glitches = [37e-6, 37.2e-6, 39e-6, 39.5e-6][:2 * count]
    path = write(tmp_path / "disturb.dat", disturb_waves(time, [50.75e-6], glitches + [44.6e-6, 46e-6]))

    status, figures, _ = run(capsys, "disturb", path, *DISTURB_TIMES)

    assert status == 0
    assert figures["false_ov_flags"] == count
    assert figures["ov_delay_us"] == pytest.approx(0.6, abs=0.01)


def test_disturb_without_ov_after_its_step_fails(tmp_path, capsys):
    time = timeline(60e-6)
    path = write(tmp_path / "disturb.dat", disturb_waves(time, [50.75e-6], []))

    status, figures, _ = run(capsys, "disturb", path, *DISTURB_TIMES)

    assert status == 1
    assert "ov_delay_us" not in figures


def test_disturb_needs_its_times():
    with pytest.raises(SystemExit):
        measure.main(["disturb", "nothing.dat"])


# ============================================================================
# Power-up
# ============================================================================

def with_two_searches(waves, first_error, searches=(10.004e-6, 62.004e-6), ov_error=0.0):
    """Searches at code 16 with refin first_error (ov_error on the OV
    channel) off in the first one only."""
    time = waves["time"]
    waves["c_search"] = level(time, [searches[0], searches[0] + 5e-6, searches[1]])
    first = time < searches[0] + 5e-6
    for channel in ("uv", "ov"):
        for bit in range(4):
            waves[f"c_{channel}{bit}"] = np.zeros_like(time)
        waves[f"c_{channel}4"] = np.full_like(time, RAIL)
    waves["vref"] = np.full_like(time, 0.6)
    waves["xdut.refin_uv"] = 0.6 - 0.9e-3 + np.where(first, first_error, 0.0)
    waves["xdut.refin_ov"] = 0.6 - 0.4e-3 + np.where(first, ov_error, 0.0)
    return waves


def powerup_waves(first_error, ov_error=0.0):
    """A power-up that trips at 1.08 V, with its two searches."""
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.08)])
    return time, rail, with_two_searches(waves, first_error, ov_error=ov_error)


@pytest.mark.parametrize("early", [False, True])
def test_powerup_counts_releases_before_ready(tmp_path, capsys, early):
    time, rail, waves = powerup_waves(0.0)
    if early:
        waves["rst_n"] = level(time, [8e-6, 9e-6, 21.1e-6, time_at(time, rail, 1.08)])
    path = write(tmp_path / "powerup.dat", waves)

    status, figures, _ = run(capsys, "powerup", path)

    assert status == 0
    assert figures["early_releases"] == (1 if early else 0)
    assert figures["threshold_fall_v"] == pytest.approx(1.08, abs=0.1e-3)


@pytest.mark.parametrize("error", [0.31e-3, -0.12e-3])
def test_powerup_reads_refin_at_the_first_sample_against_the_settled_one(tmp_path, capsys, error):
    # refin is off until just after the sampling instant, 14 clock edges after search
    time, _, waves = powerup_waves(0.0)
    late = (time >= 10.004e-6) & (time < 10.0025e-6 + 14 * 250e-9 + 20e-9)
    waves["xdut.refin_uv"] = np.where(late, waves["xdut.refin_uv"] + error, waves["xdut.refin_uv"])
    path = write(tmp_path / "powerup.dat", waves)

    status, figures, _ = run(capsys, "powerup", path)

    assert status == 0
    assert figures["refin_first_error_mv"] == pytest.approx(error * 1e3, abs=1e-6)


@pytest.mark.parametrize("uv_error, ov_error", [(0.05e-3, -0.25e-3), (-0.25e-3, 0.05e-3)])
def test_powerup_reads_each_channel_against_its_own_settled_refin(tmp_path, capsys, uv_error, ov_error):
    time, _, waves = powerup_waves(0.0)
    late = (time >= 10.004e-6) & (time < 10.0025e-6 + 14 * 250e-9 + 20e-9)
    waves["xdut.refin_uv"] = np.where(late, waves["xdut.refin_uv"] + uv_error, waves["xdut.refin_uv"])
    waves["xdut.refin_ov"] = np.where(late, waves["xdut.refin_ov"] + ov_error, waves["xdut.refin_ov"])
    path = write(tmp_path / "powerup.dat", waves)

    status, figures, _ = run(capsys, "powerup", path)

    assert status == 0
    assert figures["refin_first_error_mv"] == pytest.approx(uv_error * 1e3, abs=1e-6)
    assert figures["ov_refin_first_error_mv"] == pytest.approx(ov_error * 1e3, abs=1e-6)


def test_first_sample_follows_the_logic():
    # low is judged at the last edge of the first bit, two synchroniser edges
    # after it was sampled
    text = (Path(__file__).resolve().parents[1] / "rtl" / "fustrim_ctrl.sv").read_text()
    match = re.search(r"FIRST_BIT_CYCLES\s*=\s*(\d+)", text)
    assert match is not None
    assert measure.FIRST_SAMPLE_EDGES == int(match.group(1)) - 2


def test_powerup_without_a_second_calibration_fails(tmp_path, capsys):
    time, _, waves = powerup_waves(0.2e-3)
    waves["c_search"] = level(time, [10.004e-6, 15.004e-6])
    path = write(tmp_path / "powerup.dat", waves)

    status, figures, error = run(capsys, "powerup", path)

    assert status == 1
    assert "refin_first_error_mv" not in figures
    assert "second calibration" in error


def test_powerup_at_another_code_fails(tmp_path, capsys):
    time, _, waves = powerup_waves(0.2e-3)
    waves["c_uv0"] = np.full_like(time, RAIL)
    path = write(tmp_path / "powerup.dat", waves)

    status, figures, error = run(capsys, "powerup", path)

    assert status == 1
    assert "not 16" in error


# ============================================================================
# Untrimmed sweep
# ============================================================================

def sweep(direction):
    rail = np.linspace(1.2, 0.95, 2501)
    if direction == "up":
        rail = rail[::-1]
    return {"v-sweep": rail, "vcore": rail, "low": np.where(rail < 1.0712, rail, 0.0)}


def test_untrimmed_without_its_latches_fails(tmp_path, capsys):
    columns = sweep("down")
    path = tmp_path / "untrimmed.dat"
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, header="v-sweep v(vcore) v(low)", comments="", fmt="%.9e")

    status, figures, error = run(capsys, "untrimmed", path)

    assert status == 1
    assert figures == {}
    assert "no latch output" in error


def test_model_sweep_reads_the_trip_without_latches():
    # the model bench calls the measurement directly on sweeps with no latches
    columns = sweep("down")
    waves = {"scale": columns["v-sweep"], "vcore": columns["vcore"], "low": columns["low"]}
    figures = {}
    measure.untrimmed(waves, None, figures)
    assert figures["threshold_v"] == pytest.approx(1.0712, abs=0.2e-3)


def test_untrimmed_refuses_a_rising_sweep(tmp_path, capsys):
    columns = sweep("up")
    path = tmp_path / "untrimmed.dat"
    np.savetxt(path, np.column_stack(list(columns.values())), header="v-sweep v(vcore) v(low)",
               comments="", fmt="%.9e")

    status, figures, _ = run(capsys, "untrimmed", path)

    assert status == 1
    assert figures == {}


def untrimmed_with_latches(tmp_path, t4_h):
    columns = sweep("down")
    avdd = np.full_like(columns["vcore"], 3.3)
    names = "v-sweep v(vcore) v(low) v(avdd) v(xdut.u0_h) v(xdut.u4_h)"
    table = np.column_stack([*columns.values(), avdd, np.zeros_like(avdd), t4_h])
    path = tmp_path / "untrimmed.dat"
    np.savetxt(path, table, header=names, comments="", fmt="%.9e")
    return path


def test_untrimmed_accepts_latches_at_their_rails(tmp_path, capsys):
    path = untrimmed_with_latches(tmp_path, np.full(sweep("down")["vcore"].size, 3.28))
    status, figures, _ = run(capsys, "untrimmed", path)
    assert status == 0
    assert figures["threshold_v"] == pytest.approx(1.0712, abs=0.2e-3)


def test_untrimmed_refuses_a_latch_left_half_way(tmp_path, capsys):
    t4_h = np.full(sweep("down")["vcore"].size, 3.28)
    t4_h[10] = 1.9
    status, figures, error = run(capsys, "untrimmed", untrimmed_with_latches(tmp_path, t4_h))
    assert status == 1
    assert figures == {}
    assert "xdut.u4_h" in error


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_file_fails(tmp_path, capsys):
    status, figures, error = run(capsys, "monitor", tmp_path / "absent.dat")
    assert status == 1
    assert figures == {}
    assert "cannot read" in error


def test_garbled_value_fails(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    path = write(tmp_path / "monitor.dat", monitor_waves(time, rail, [time_at(time, rail, 1.08)]))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert figures == {}
    assert ":501:" in error


def test_short_row_fails(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    path = write(tmp_path / "monitor.dat", monitor_waves(time, rail, [time_at(time, rail, 1.08)]))
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    path.write_text("\n".join(lines) + "\n")

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert "fields" in error


def test_missing_vector_fails(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    waves = monitor_waves(time, rail, [time_at(time, rail, 1.08)])
    del waves["ready"]
    path = write(tmp_path / "monitor.dat", waves)

    status, figures, error = run(capsys, "monitor", path)

    assert status == 1
    assert "no vector ready" in error


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "monitor.dat"
    path.write_text("")
    status, figures, error = run(capsys, "monitor", path)
    assert status == 1
    assert figures == {}


# ============================================================================
# Rail collapse
# ============================================================================

def collapse_waves(time, recalibrate, trip_level):
    rail = np.interp(time, [0, 20e-6, 21e-6, 31e-6, 32e-6, 48e-6, 52e-6, 82e-6],
                     [RAIL, RAIL, 0.2, 0.2, RAIL, RAIL, 1.095, 1.065])
    trip = time[np.argmax((time > 48e-6) & (rail <= trip_level))]
    waves = monitor_waves(time, rail, [trip])
    if recalibrate:
        waves["ready"] = level(time, [19.1025e-6, 21.5e-6, 45.3e-6])
        waves["rst_n"] = level(time, [21.1e-6, 21.5e-6, 47.3e-6, trip])
    else:
        waves["rst_n"] = level(time, [21.1e-6, 21.5e-6, 33.0e-6, trip])
    return waves


@pytest.mark.parametrize("recalibrate, trip_level", [(True, 1.0801), (False, 1.0662)])
def test_collapse_reads_the_trip_after_the_rail_returns(tmp_path, capsys, recalibrate, trip_level):
    time = timeline(83e-6)
    path = write(tmp_path / "collapse.dat", collapse_waves(time, recalibrate, trip_level))

    status, figures, _ = run(capsys, "collapse", path)

    assert status == 0
    assert figures["recalibrated"] == int(recalibrate)
    assert figures["threshold_fall_v"] == pytest.approx(trip_level, abs=0.1e-3)


def test_collapse_tripping_below_the_ramp_fails(tmp_path, capsys):
    time = timeline(83e-6)
    waves = collapse_waves(time, False, 1.0662)
    waves["low"] = np.zeros_like(time)
    path = write(tmp_path / "collapse.dat", waves)

    status, figures, error = run(capsys, "collapse", path)

    assert status == 1
    assert "threshold_fall_v" not in figures
    assert "a falling trip never happened" in error


def test_collapse_without_a_collapse_fails(tmp_path, capsys):
    time = timeline(66e-6)
    rail = armed_rail(time, 1.08)
    path = write(tmp_path / "collapse.dat", monitor_waves(time, rail, [time_at(time, rail, 1.08)]))

    status, figures, error = run(capsys, "collapse", path)

    assert status == 1
    assert "threshold_fall_v" not in figures
    assert "collapse" in error


# ============================================================================
# Power-up with avdd first
# ============================================================================

def avdd_first_waves(time, first, second):
    rail = np.interp(time, [0, 20e-6, 22e-6, 40e-6, 44e-6, 74e-6],
                     [0, 0, RAIL, RAIL, 1.095, 1.065])
    trip = time[np.argmax((time > 40e-6) & (rail <= 1.0795))]
    waves = monitor_waves(time, rail, [trip], release=24.0e-6, ready=37.1025e-6)
    pin = np.zeros_like(time)
    pin[(time > 8e-6) & (time < 9e-6)] = first
    pin[(time > 12e-6) & (time < 13e-6)] = second
    waves["i(vref_pin)"] = pin
    return waves


@pytest.mark.parametrize("first, second", [(50e-9, -120e-9), (-120e-9, 50e-9)])
def test_avdd_first_reports_the_largest_pin_current(tmp_path, capsys, first, second):
    time = timeline(75e-6)
    path = write(tmp_path / "avdd_first.dat", avdd_first_waves(time, first, second))

    status, figures, _ = run(capsys, "avdd_first", path, "--window", "5e-6", "18e-6")

    assert status == 0
    assert figures["ivref_low_na"] == pytest.approx(-120.0, abs=0.5)
    assert figures["early_releases"] == 0
    assert figures["threshold_fall_v"] == pytest.approx(1.0795, abs=0.1e-3)


def test_avdd_first_refuses_a_window_with_the_rail_up(tmp_path, capsys):
    time = timeline(75e-6)
    path = write(tmp_path / "avdd_first.dat", avdd_first_waves(time, 10e-9, 10e-9))

    status, figures, error = run(capsys, "avdd_first", path, "--window", "5e-6", "30e-6")

    assert status == 1
    assert figures == {}
    assert "not low" in error


def test_signals_without_a_rail_carry_no_edges(tmp_path, capsys):
    time = timeline(75e-6)
    waves = avdd_first_waves(time, 10e-9, 10e-9)
    noise = 1e-12 * np.sin(2 * np.pi * time / 1e-6)
    quiet = waves["vcore"] < 1e-3
    for name in ("por_n", "ready", "rst_n", "low"):
        waves[name] = np.where(quiet, noise, waves[name])
    path = write(tmp_path / "avdd_first.dat", waves)

    status, figures, _ = run(capsys, "avdd_first", path, "--window", "5e-6", "18e-6")

    assert status == 0
    assert figures["cal_cycles"] == 53
    assert figures["early_releases"] == 0
    assert figures["threshold_fall_v"] == pytest.approx(1.0795, abs=0.1e-3)


@pytest.mark.parametrize("overlap", [0.0, 300e-9])
def test_collapse_reports_both_sense_switches_closed(tmp_path, capsys, overlap):
    time = timeline(83e-6)
    waves = collapse_waves(time, True, 1.0801)
    avdd = np.full_like(time, 3.3)
    divider = np.where((time > 33e-6) & (time < 40e-6), 3.3, 0.0)
    reference = np.where((time > 40e-6 - overlap) & (time < 44e-6), 3.3, 0.0)
    waves.update({"avdd": avdd, "xdut.sel_div_h": divider, "xdut.sel_ref_h": reference})
    path = write(tmp_path / "collapse.dat", waves)

    status, figures, _ = run(capsys, "collapse", path)

    assert status == 0
    assert figures["mux_overlap_ns"] == pytest.approx(overlap * 1e9, abs=2 * STEP * 1e9)


def test_collapse_before_ready_is_measured(tmp_path, capsys):
    time = timeline(105e-6)
    rail = np.interp(time, [0, 9e-6, 9.5e-6, 15e-6, 65e-6, 70e-6, 74e-6, 104e-6],
                     [RAIL, RAIL, 0.2, 0.2, RAIL, RAIL, 1.095, 1.065])
    trip = time[np.argmax((time > 70e-6) & (rail <= 1.0790))]
    waves = monitor_waves(time, rail, [trip], ready=66.1025e-6)
    waves["rst_n"] = level(time, [68.1e-6, trip])
    path = write(tmp_path / "collapse.dat", waves)

    status, figures, _ = run(capsys, "collapse", path)

    assert status == 0
    assert figures["recalibrated"] == 1
    assert figures["threshold_fall_v"] == pytest.approx(1.0790, abs=0.1e-3)


# ============================================================================
# Fast fall of the armed rail
# ============================================================================

FALL = 20e-6


def fall_waves(time, changes):
    """Armed at 18.25 us, then the rail falls from 1.095 V to 0.95 V in 1 us."""
    rail = np.interp(time, [0, 17e-6, 19e-6, FALL, FALL + 1e-6], [RAIL, RAIL, 1.095, 1.095, 0.95])
    waves = monitor_waves(time, rail, [], release=1.0e-6, ready=16.25e-6)
    waves["rst_n"] = level(time, [18.25e-6] + changes)
    return waves


def test_fall_reads_the_reset_after_the_fall(tmp_path, capsys):
    time = timeline(23e-6)
    path = write(tmp_path / "fall.dat", fall_waves(time, [FALL + 0.27e-6]))

    status, figures, _ = run(capsys, "fall", path, "--fall", "20e-6")

    assert status == 0
    assert figures["reset_asserted"] == 1
    assert figures["reset_delay_us"] == pytest.approx(0.27, abs=0.01)


@pytest.mark.parametrize("changes", [[], [FALL + 0.3e-6, FALL + 1.5e-6]])
def test_fall_without_a_held_reset_reports_it(tmp_path, capsys, changes):
    time = timeline(23e-6)
    path = write(tmp_path / "fall_stopped.dat", fall_waves(time, changes))

    status, figures, _ = run(capsys, "fall_stopped", path, "--fall", "20e-6")

    assert status == 0
    assert figures["reset_asserted"] == 0
    assert "reset_delay_us" not in figures


def test_fall_before_the_release_fails(tmp_path, capsys):
    time = timeline(23e-6)
    path = write(tmp_path / "fall.dat", fall_waves(time, [FALL + 0.27e-6]))

    status, figures, error = run(capsys, "fall", path, "--fall", "18e-6")

    assert status == 1
    assert "reset_asserted" not in figures
    assert "not released" in error


def test_fall_needs_its_start():
    with pytest.raises(SystemExit):
        measure.main(["fall", "nothing.dat"])
