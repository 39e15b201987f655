# ----------------------------------------------------------------------------
# fit.py    Model parameters from the block simulations
# ----------------------------------------------------------------------------

import json
import math
import re

# overdrives of the decision cases in the comparator deck, in volts, and the
# names of their figures
OVERDRIVES = {"0p2": 0.2e-3, "1": 1e-3, "44": 44e-3}

# the model's first stage, as written into every card
SWING = 0.1
INPUT_LINEAR = 0.1
CLAMP_WIDTH = 5e-3

# the figures that each block deck must print
FIGURES = {
    "comparator": ("offset_mv", "decision_fall_0p2_us", "decision_rise_0p2_us",
                   "decision_fall_1_us", "decision_rise_1_us",
                   "decision_fall_44_us", "decision_rise_44_us"),
    "dac":        ("step_mv", "midscale_mv", "hyst_mv", "half_unit_mv", "ibias_ua", "rs_ohm"),
    "divider":    ("divider_ratio", "divider_ratio_ov", "divider_ohm"),
}

# pins of the analog top, in its order
PORTS = ("avdd avss vcore vref ibias",
         "trim_uv0 trim_uv1 trim_uv2 trim_uv3 trim_uv4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4",
         "sel_div sel_ref hyst_en search ov_off low high_b core_ok")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class FitError(Exception):
    pass


# ============================================================================
# Figures printed by the decks
# ============================================================================

def parse_figures(text, source="deck", names=None):
    """The `name = number` lines of a deck's output, as floats.

    ngspice also prints every measure in this form, so a deck's figures are
    picked by name where the measures' names could clash."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if names is not None and name not in names:
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise FitError(f"{source}: {name} is '{value}', not a number") from error
        if not math.isfinite(number):
            raise FitError(f"{source}: {name} is {value}")
        if name in figures and figures[name] != number:
            raise FitError(f"{source}: {name} printed twice with different values")
        figures[name] = number
    return figures


def require(figures, name, source="deck"):
    if name not in figures:
        raise FitError(f"{source}: {name} is missing")
    return figures[name]


def slowest(*times):
    """The worse of the two directions of a decision."""
    if not times:
        raise FitError("no decision time to judge")
    for time in times:
        if not time > 0:
            raise FitError(f"decision time {time} is not positive")
    return max(times)


# ============================================================================
# Decision stage
# ============================================================================

# After a full decision the other way the stage rests beyond its swing, where
# the soft clamp carries the whole drive (softplus = 1).
START = SWING + CLAMP_WIDTH * math.log(math.e - 1)


def crossing_time(overdrive, integration, stage_gain):
    """Time for the model's first stage to come from its clamp to zero.

    The stage is a capacitor charged by gm * vin against an output conductance
    of gm / stage_gain, so it crosses zero after tau * ln(1 + start / (A vin)),
    with tau = A * integration / swing."""
    drive = INPUT_LINEAR * math.tanh(overdrive / INPUT_LINEAR)
    tau = stage_gain * integration / SWING
    return tau * math.log(1 + START / (stage_gain * drive))


def decision_stage(overdrives, times):
    """integration, stage_gain and output_delay that pass through three times.

    The stage gain sets the shape between the 1/vod law of a pure integrator
    and a logarithmic one. It is found by bisection on the ratio of the time
    differences, which falls as the gain falls."""
    if len(overdrives) != 3 or len(times) != 3:
        raise FitError("comparator: three decision cases are needed")
    small, middle, large = times
    if not small > middle > large:
        raise FitError("comparator: the decisions do not slow down as the overdrive falls")
    target = (small - large) / (middle - large)

    def shape(gain):
        spans = [crossing_time(overdrive, 1.0, gain) for overdrive in overdrives]
        return (spans[0] - spans[2]) / (spans[1] - spans[2])

    low, high = 1.0, 1e9
    if not shape(low) < target < shape(high):
        raise FitError(f"comparator: the decision times' shape {target:.3g} is outside "
                       f"the model's {shape(low):.3g} to {shape(high):.3g}")
    for _ in range(200):
        gain = math.sqrt(low * high)
        if shape(gain) < target:
            low = gain
        else:
            high = gain
    gain = math.sqrt(low * high)

    integration = (small - large) / (crossing_time(overdrives[0], 1.0, gain)
                                     - crossing_time(overdrives[2], 1.0, gain))
    output_delay = large - crossing_time(overdrives[2], integration, gain)
    if output_delay <= 0:
        raise FitError("comparator: the decision times leave no output delay")
    return integration, gain, output_delay


# ============================================================================
# Fit
# ============================================================================

def fit(comparator, dac, divider):
    """Model parameters, in SI units, from the three decks' figures."""
    ratio = require(divider, "divider_ratio", "divider")
    ratio_ov = require(divider, "divider_ratio_ov", "divider")
    resistance = require(divider, "divider_ohm", "divider")
    if not 0 < ratio < 1:
        raise FitError(f"divider: ratio {ratio} is outside 0 to 1")
    if not 0 < ratio_ov < ratio:
        raise FitError(f"divider: OV ratio {ratio_ov} is outside 0 to the UV ratio {ratio}")
    if resistance <= 0:
        raise FitError(f"divider: resistance {resistance} is not positive")

    offset = require(comparator, "offset_mv", "comparator") * 1e-3
    times = [slowest(require(comparator, f"decision_fall_{name}_us", "comparator"),
                     require(comparator, f"decision_rise_{name}_us", "comparator")) * 1e-6
             for name in OVERDRIVES]
    integration, stage_gain, output_delay = decision_stage(list(OVERDRIVES.values()), times)

    step = require(dac, "step_mv", "dac") * 1e-3
    rs = require(dac, "rs_ohm", "dac")
    bias = require(dac, "ibias_ua", "dac") * 1e-6
    if step <= 0 or rs <= 0 or bias <= 0:
        raise FitError("dac: step, RS and ibias must be positive")
    unit = step / rs

    # Both channels are the same drawn cells at the same input level, so the
    # OV comparator takes the UV comparator's trip.
    return {
        "divider_ratio":    ratio,
        "divider_ratio_ov": ratio_ov,
        "divider_r":        resistance,
        "offset":           offset,
        "offset_ov":        offset,
        "integration":      integration,
        "stage_gain":       stage_gain,
        "output_delay":     output_delay,
        "swing":            SWING,
        "input_linear":     INPUT_LINEAR,
        "clamp_width":      CLAMP_WIDTH,
        "rs":               rs,
        "unit_ratio":       unit / bias,
        "midscale_units":   require(dac, "midscale_mv", "dac") * 1e-3 / step,
        "hyst_units":       require(dac, "hyst_mv", "dac") * 1e-3 / step,
        "half_units":       -require(dac, "half_unit_mv", "dac") * 1e-3 / step,
    }


def figures_of(parameters, bias_current):
    """The fitted parameters as printed figures, in the decks' units."""
    unit = parameters["unit_ratio"] * bias_current
    return {
        "divider_ratio":      parameters["divider_ratio"],
        "divider_ratio_ov":   parameters["divider_ratio_ov"],
        "divider_mohm":       parameters["divider_r"] * 1e-6,
        "offset_mv":          parameters["offset"] * 1e3,
        "integration_mv_us":  parameters["integration"] * 1e9,
        "stage_gain":         parameters["stage_gain"],
        "output_delay_us":    parameters["output_delay"] * 1e6,
        "rs_kohm":            parameters["rs"] * 1e-3,
        "unit_ratio":         parameters["unit_ratio"],
        "unit_ua":            unit * 1e6,
        "step_mv":            unit * parameters["rs"] * 1e3,
        "midscale_units":     parameters["midscale_units"],
        "hyst_units":         parameters["hyst_units"],
        "half_units":         parameters["half_units"],
    }


# ============================================================================
# Model card
# ============================================================================

def model_card(parameters, card="fustrim_card"):
    """A wrapper subcircuit with the analog top's pins, and its model card."""
    values = "\n".join(f"+ {name:<16} = {value:.9g}" for name, value in sorted(parameters.items()))
    return (
        f".subckt fustrim_analog {PORTS[0]}\n"
        f"+ {PORTS[1]}\n"
        f"+ {PORTS[2]}\n"
        f"Nmodel {PORTS[0]}\n"
        f"+ {PORTS[1]}\n"
        f"+ {PORTS[2]} {card}\n"
        ".ends fustrim_analog\n\n"
        f".model {card} fustrim_analog\n{values}\n"
    )


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=2, sort_keys=True)
        handle.write("\n")


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read parameters from {path}: {error}") from error
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{path}: {name} is not a finite number")
    return parameters


def threshold_error_mv(model_v, transistor_v):
    """Size of the model's threshold error against the transistors."""
    return abs(model_v - transistor_v) * 1e3
