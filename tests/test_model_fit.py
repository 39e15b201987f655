# ----------------------------------------------------------------------------
# test_model_fit.py    Known-answer tests of the model fit
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402


# ============================================================================
# Deck outputs
# ============================================================================

COMPARATOR_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
coarse              =  6.045500e-01
trip                =  6.045839e-01
offset_mv = 5.0
crossing            =  2.561759e-06
decision_fall_0p2_us = 0.60
decision_rise_0p2_us = 0.55
decision_fall_1_us = 0.30
decision_rise_1_us = 0.35
decision_fall_44_us = 0.09
decision_rise_44_us = 0.12
"""

DAC_FIGURES = {
    "step_mv": 1.85,
    "midscale_mv": 0.037,
    "hyst_mv": 11.1,
    "half_unit_mv": -0.925,
    "ibias_ua": 2.0,
    "rs_ohm": 7400.0,
}

DIVIDER_LOG = """\
divider_ratio = 5.555550e-01
divider_ohm = 9.950000e+05
divider_ratio_ov = 4.444440e-01
"""

DIVIDER_FIGURES = {"divider_ratio": 5 / 9, "divider_ratio_ov": 4 / 9, "divider_ohm": 1.0e6}


def comparator_figures():
    return fit.parse_figures(COMPARATOR_LOG, "comparator", fit.FIGURES["comparator"])


# ============================================================================
# Known answer
# ============================================================================

def test_known_answer():
    parameters = fit.fit(comparator_figures(), DAC_FIGURES, DIVIDER_FIGURES)

    # slower direction of each case: 0.60 us at 0.2 mV, 0.35 us at 1 mV and
    # 0.12 us at 44 mV, each passed exactly by the fitted stage
    for overdrive, time in zip(fit.OVERDRIVES.values(), (0.60e-6, 0.35e-6, 0.12e-6)):
        model = fit.crossing_time(overdrive, parameters["integration"], parameters["stage_gain"])
        assert model + parameters["output_delay"] == pytest.approx(time, rel=1e-6)
    assert parameters["offset"] == pytest.approx(5e-3)
    assert parameters["divider_ratio"] == pytest.approx(5 / 9)
    assert parameters["divider_ratio_ov"] == pytest.approx(4 / 9)
    assert parameters["offset_ov"] == parameters["offset"]
    assert parameters["rs"] == pytest.approx(7400.0)
    assert parameters["unit_ratio"] == pytest.approx(0.125)
    assert parameters["midscale_units"] == pytest.approx(0.02)
    assert parameters["hyst_units"] == pytest.approx(6.0)
    assert parameters["half_units"] == pytest.approx(0.5)

    printed = fit.figures_of(parameters, 2e-6)
    assert printed["step_mv"] == pytest.approx(1.85)
    assert printed["unit_ua"] == pytest.approx(0.25)
    assert printed["divider_ratio_ov"] == pytest.approx(4 / 9)


def test_divider_deck_output():
    figures = fit.parse_figures(DIVIDER_LOG, "divider", fit.FIGURES["divider"])
    assert figures == {"divider_ratio": 0.555555, "divider_ohm": 995000.0,
                       "divider_ratio_ov": 0.444444}


@pytest.mark.parametrize("integration, gain, delay", [(1e-9, 9.0, 0.09e-6), (0.2e-9, 300.0, 0.05e-6)])
def test_decision_stage_recovers_a_known_stage(integration, gain, delay):
    overdrives = list(fit.OVERDRIVES.values())
    times = [fit.crossing_time(overdrive, integration, gain) + delay for overdrive in overdrives]
    found = fit.decision_stage(overdrives, times)
    assert found == pytest.approx((integration, gain, delay), rel=1e-4)


def test_pure_integrator_limit():
    # a large gain gives back integration / vod for a small overdrive
    time = fit.crossing_time(1e-3, 1e-9, 1e8)
    assert time == pytest.approx(1e-9 * fit.START / fit.SWING / (0.1 * math.tanh(1e-3 / 0.1)), rel=1e-3)


def test_decision_shape_outside_the_model_fails():
    # 1 mV no faster than 0.2 mV
    with pytest.raises(fit.FitError, match="slow down"):
        fit.decision_stage(list(fit.OVERDRIVES.values()), [0.5e-6, 0.5e-6, 0.1e-6])
    # 0.2 mV far slower than any stage of the model allows
    with pytest.raises(fit.FitError, match="shape"):
        fit.decision_stage(list(fit.OVERDRIVES.values()), [5.0e-6, 0.2e-6, 0.1e-6])


def test_model_card_names_every_parameter():
    parameters = fit.fit(comparator_figures(), DAC_FIGURES, DIVIDER_FIGURES)
    card = fit.model_card(parameters)
    assert card.startswith(".subckt fustrim_analog avdd avss vcore vref ibias")
    for name in parameters:
        assert f"+ {name} " in card


def test_decision_card_moves_the_ov_tap_to_avss(tmp_path):
    parameters = fit.fit(comparator_figures(), DAC_FIGURES, DIVIDER_FIGURES)
    bench.write_card(str(tmp_path), parameters)
    model = (tmp_path / "fustrim_model.sp").read_text()
    decision = (tmp_path / "fustrim_decision.sp").read_text()
    assert f"+ divider_ratio_ov = {4 / 9:.9g}" in model
    assert f"+ divider_ratio_ov = {bench.DECISION_RATIO_OV:.9g}" in decision
    assert decision.replace(f"{bench.DECISION_RATIO_OV:.9g}", f"{4 / 9:.9g}") == model


def pins(text, first):
    """The names after `first` on a line and its continuation lines."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    names = lines[start].split()[len(first.split()):]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        names += line[1:].split()
    return names


def test_model_card_follows_the_analog_top():
    card = fit.model_card(fit.fit(comparator_figures(), DAC_FIGURES, DIVIDER_FIGURES))
    top = (ROOT / "spice" / "fustrim_analog.sp").read_text()
    ports = pins(top, ".subckt fustrim_analog")
    assert ports[5:15] == [f"trim_{channel}{bit}" for channel in ("uv", "ov") for bit in range(5)]
    assert pins(card, ".subckt fustrim_analog") == ports
    assert pins(card, "Nmodel") == ports + ["fustrim_card"]


def test_threshold_error_is_a_size():
    assert fit.threshold_error_mv(1.0800, 1.0812) == pytest.approx(1.2)
    assert fit.threshold_error_mv(1.0812, 1.0800) == pytest.approx(1.2)


# ============================================================================
# Worst of two
# ============================================================================

@pytest.mark.parametrize("times", [(0.3, 0.5), (0.5, 0.3)])
def test_slowest_in_either_order(times):
    assert fit.slowest(*times) == 0.5


@pytest.mark.parametrize("fall, rise", [(0.60, 0.55), (0.55, 0.60)])
def test_fit_takes_the_slower_direction(fall, rise):
    log = COMPARATOR_LOG.replace("decision_fall_0p2_us = 0.60", f"decision_fall_0p2_us = {fall}")
    log = log.replace("decision_rise_0p2_us = 0.55", f"decision_rise_0p2_us = {rise}")
    figures = fit.parse_figures(log, "comparator", fit.FIGURES["comparator"])
    parameters = fit.fit(figures, DAC_FIGURES, DIVIDER_FIGURES)
    reference = fit.fit(comparator_figures(), DAC_FIGURES, DIVIDER_FIGURES)
    assert parameters["integration"] == pytest.approx(reference["integration"])


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_figure_fails():
    log = COMPARATOR_LOG.replace("decision_rise_44_us = 0.12\n", "")
    figures = fit.parse_figures(log, "comparator", fit.FIGURES["comparator"])
    with pytest.raises(fit.FitError, match="decision_rise_44_us is missing"):
        fit.fit(figures, DAC_FIGURES, DIVIDER_FIGURES)


@pytest.mark.parametrize("value", ["", "nan", "0.6e", "inf", "1,85"])
def test_garbled_figure_fails(value):
    with pytest.raises(fit.FitError):
        fit.parse_figures(f"step_mv = {value}\n", "dac", fit.FIGURES["dac"])


def test_figure_printed_twice_fails():
    with pytest.raises(fit.FitError, match="printed twice"):
        fit.parse_figures("step_mv = 1.85\nstep_mv = 1.90\n", "dac", fit.FIGURES["dac"])


def test_ratio_outside_range_fails():
    with pytest.raises(fit.FitError, match="ratio 1.5 is outside"):
        fit.fit(comparator_figures(), DAC_FIGURES, dict(DIVIDER_FIGURES, divider_ratio=1.5))


@pytest.mark.parametrize("ratio_ov", [0.0, 0.6])
def test_ov_ratio_outside_range_fails(ratio_ov):
    # the OV tap sits below the UV tap on the same chain
    with pytest.raises(fit.FitError, match="OV ratio"):
        fit.fit(comparator_figures(), DAC_FIGURES, dict(DIVIDER_FIGURES, divider_ratio_ov=ratio_ov))


def test_missing_ov_ratio_fails():
    divider = {"divider_ratio": 5 / 9, "divider_ohm": 1e6}
    with pytest.raises(fit.FitError, match="divider_ratio_ov is missing"):
        fit.fit(comparator_figures(), DAC_FIGURES, divider)


def test_decisions_without_an_output_delay_fail():
    log = COMPARATOR_LOG.replace("decision_fall_44_us = 0.09", "decision_fall_44_us = 0.001")
    log = log.replace("decision_rise_44_us = 0.12", "decision_rise_44_us = 0.002")
    figures = fit.parse_figures(log, "comparator", fit.FIGURES["comparator"])
    with pytest.raises(fit.FitError, match="output delay"):
        fit.fit(figures, DAC_FIGURES, DIVIDER_FIGURES)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "fustrim_model.json"
    path.write_text('{"offset": "5 mV"}')
    with pytest.raises(fit.FitError, match="offset"):
        fit.load(str(path))
    with pytest.raises(fit.FitError):
        fit.load(str(tmp_path / "absent.json"))


# ============================================================================
# OV threshold from the rising sweep
# ============================================================================

def write_sweep(path, rail, high_b):
    rows = [f"{volts:.7g} {volts:.7g} {level:.7g}" for volts, level in zip(rail, high_b)]
    path.write_text("v-sweep v(vcore) v(high_b)\n" + "\n".join(rows) + "\n")


def test_ov_threshold_where_high_b_falls(tmp_path):
    rail = [1.360 + 2e-6 * index for index in range(11)]
    high_b = [volts if volts < 1.360009 else 0.0 for volts in rail]
    write_sweep(tmp_path / "fine_ov_threshold_model.dat", rail, high_b)
    # high_b drops from the rail to 0 between 1.360008 and 1.360010 V, so it
    # crosses half the rail half way
    assert bench.ov_threshold(str(tmp_path), "threshold_model") == pytest.approx(1.360009, abs=1e-8)


def test_ov_threshold_needs_one_fall(tmp_path):
    rail = [1.36 + 1e-4 * index for index in range(6)]
    write_sweep(tmp_path / "fine_ov_threshold_model.dat", rail, [0.0, 1.36, 0.0, 1.36, 0.0, 0.0])
    with pytest.raises(bench.BenchError, match="fell 2 times"):
        bench.ov_threshold(str(tmp_path), "threshold_model")


def test_ov_threshold_needs_a_rising_sweep(tmp_path):
    rail = [1.37 - 1e-4 * index for index in range(6)]
    write_sweep(tmp_path / "fine_ov_threshold_model.dat", rail, [0.0] * 3 + rail[3:])
    with pytest.raises(bench.BenchError, match="from a low rail up"):
        bench.ov_threshold(str(tmp_path), "threshold_model")
