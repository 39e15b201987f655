# ----------------------------------------------------------------------------
# test_model_fit.py    Known-answer tests of the model fit
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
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

DIVIDER_FIGURES = {"divider_ratio": 5 / 9, "divider_ohm": 1.0e6}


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
    assert parameters["rs"] == pytest.approx(7400.0)
    assert parameters["unit_ratio"] == pytest.approx(0.125)
    assert parameters["midscale_units"] == pytest.approx(0.02)
    assert parameters["hyst_units"] == pytest.approx(6.0)
    assert parameters["half_units"] == pytest.approx(0.5)

    printed = fit.figures_of(parameters, 2e-6)
    assert printed["step_mv"] == pytest.approx(1.85)
    assert printed["unit_ua"] == pytest.approx(0.25)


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
    with pytest.raises(fit.FitError, match="ratio"):
        fit.fit(comparator_figures(), DAC_FIGURES, {"divider_ratio": 1.5, "divider_ohm": 1e6})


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
