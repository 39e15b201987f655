#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py    Model fit and model against transistors at a corner
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
SOURCE = os.path.join(ROOT, "model", "fustrim_analog.va")
OSDI = os.path.join(ROOT, "build", "model", "fustrim_analog.osdi")
STATIC_CODE = os.path.join(ROOT, "benches", "static_code.inc")

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|cannot recover", re.IGNORECASE | re.MULTILINE)


# passes of the decision fit through the model deck, and the error that ends them
DECISION_PASSES = 6
DECISION_TOLERANCE = 10e-9

# OV tap of the decision deck's card, next to avss
DECISION_RATIO_OV = 1e-6


class BenchError(Exception):
    pass


# ============================================================================
# Files in the run folder
# ============================================================================

def fill(template, target, **values):
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"{template}: {', '.join(sorted(set(left)))} not filled")
    with open(target, "w") as handle:
        handle.write(text)


def without_includes(path, target, first=""):
    """A copy of a project file with its .include lines taken out."""
    with open(path) as handle:
        lines = handle.read().splitlines(keepends=True)
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines):
        raise BenchError(f"{path} no longer includes anything; check what the run folder needs")
    with open(target, "w") as handle:
        handle.write(first + "".join(kept))


def run_deck(directory, deck):
    name = os.path.splitext(deck)[0]
    log_path = os.path.join(directory, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    failure = FAILURE.search(text)
    if failure:
        raise BenchError(f"{deck}: '{failure.group(0).strip()}' in {log_path}")
    return text


def write_card(directory, parameters):
    fit.save(parameters, os.path.join(directory, "fustrim_model.json"))
    with open(os.path.join(directory, "fustrim_model.sp"), "w") as handle:
        handle.write(fit.model_card(parameters))

    # The comparator deck times one comparator behind 253 kohm. In the model
    # the OV sense capacitance on the 4/9 tap adds a second pole to the UV tap
    # and slowed every decision by 0.05 to 0.11 us at the slow corner, so the
    # decision deck's card puts the OV tap at avss.
    with open(os.path.join(directory, "fustrim_decision.sp"), "w") as handle:
        handle.write(fit.model_card(dict(parameters, divider_ratio_ov=DECISION_RATIO_OV)))


def threshold(directory, name):
    waves = measure.load(os.path.join(directory, "fine_" + name + ".dat"))
    figures = {}
    measure.untrimmed(waves, None, figures)
    return figures["threshold_v"]


def ov_threshold(directory, name):
    """The rail where high_b falls in the fine OV sweep, which runs upwards."""
    path = os.path.join(directory, "fine_ov_" + name + ".dat")
    waves = measure.load(path)
    if waves["scale"][0] > waves["scale"][-1]:
        raise BenchError(f"{path}: the OV sweep must run from a low rail up")
    trips = measure.edges(waves, "high_b", rising=False)
    if trips.size != 1:
        raise BenchError(f"{path}: high_b fell {trips.size} times, once expected")
    return float(trips[0])


# ============================================================================
# Bench
# ============================================================================

def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this through signoff") from error
    if not os.path.isfile(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        raise BenchError(f"{OSDI} is missing or older than the model; run make model")

    # block decks
    figures = {}
    for block in ("comparator", "dac", "divider"):
        deck = f"fit_{block}.sp"
        fill(f"{block}.sp", os.path.join(directory, deck), HEADER=header, NETLIST=netlist)
        figures[block] = fit.parse_figures(run_deck(directory, deck), block, fit.FIGURES[block])

    parameters = fit.fit(figures["comparator"], figures["dac"], figures["divider"])
    write_card(directory, parameters)

    # The analog top includes its blocks, which the netlist already holds.
    without_includes(os.path.join(ROOT, "spice", "fustrim_analog.sp"),
                     os.path.join(directory, "transistors_top.sp"),
                     first=f".include {netlist}\n")
    without_includes(os.path.join(ROOT, "benches", "analog_harness.inc"),
                     os.path.join(directory, "harness.inc"))

    # model and transistors at code 16, both channels
    fill("threshold.sp", os.path.join(directory, "threshold_transistors.sp"),
         HEADER=header, CIRCUIT="transistors_top.sp", HARNESS="harness.inc", CODE=STATIC_CODE,
         PRELOAD="", DATA="threshold_transistors.dat")
    fill("threshold.sp", os.path.join(directory, "threshold_model.sp"),
         HEADER=header, CIRCUIT="fustrim_model.sp", HARNESS="harness.inc", CODE=STATIC_CODE,
         PRELOAD=f"pre_osdi {OSDI}", DATA="threshold_model.dat")
    run_deck(directory, "threshold_transistors.sp")
    run_deck(directory, "threshold_model.sp")
    transistors = threshold(directory, "threshold_transistors")
    model = threshold(directory, "threshold_model")
    ov_transistors = ov_threshold(directory, "threshold_transistors")
    ov_model = ov_threshold(directory, "threshold_model")

    # The model's decisions run through its divider and clamp, which the
    # closed-form fit leaves out, so the targets are corrected by the error of
    # each pass. The DC threshold does not depend on these parameters.
    targets = [fit.slowest(fit.require(figures["comparator"], f"decision_fall_{name}_us"),
                           fit.require(figures["comparator"], f"decision_rise_{name}_us")) * 1e-6
               for name in fit.OVERDRIVES]
    goals = list(targets)
    fill("decision.sp", os.path.join(directory, "decision_model.sp"),
         HEADER=header, CIRCUIT="fustrim_decision.sp", CODE=STATIC_CODE, PRELOAD=f"pre_osdi {OSDI}",
         TRIP=f"{model:.9g}", RATIO=f"{parameters['divider_ratio']:.9g}")
    for attempt in range(DECISION_PASSES):
        decisions = fit.parse_figures(run_deck(directory, "decision_model.sp"), "decision",
                                      fit.FIGURES["comparator"][1:])
        times = [fit.slowest(fit.require(decisions, f"decision_fall_{name}_us", "decision"),
                             fit.require(decisions, f"decision_rise_{name}_us", "decision")) * 1e-6
                 for name in fit.OVERDRIVES]
        errors = [time - target for time, target in zip(times, targets)]
        if max(abs(error) for error in errors) <= DECISION_TOLERANCE or attempt == DECISION_PASSES - 1:
            break
        goals = [goal - error for goal, error in zip(goals, errors)]
        decision = fit.decision_stage(list(fit.OVERDRIVES.values()), goals)
        parameters.update(zip(("integration", "stage_gain", "output_delay"), decision))
        write_card(directory, parameters)

    printed = fit.figures_of(parameters, figures["dac"]["ibias_ua"] * 1e-6)
    for name, target, time in zip(fit.OVERDRIVES, targets, times):
        printed[f"decision_{name}_us"] = target * 1e6
        printed[f"decision_{name}_model_us"] = time * 1e6
    printed["decision_error_us"] = max(abs(error) for error in errors) * 1e6
    printed["half_unit_mv"] = figures["dac"]["half_unit_mv"]
    printed["threshold_transistors_v"] = transistors
    printed["threshold_model_v"] = model
    printed["threshold_error_mv"] = fit.threshold_error_mv(model, transistors)
    printed["ov_threshold_transistors_v"] = ov_transistors
    printed["ov_threshold_model_v"] = ov_model
    printed["ov_threshold_error_mv"] = fit.threshold_error_mv(ov_model, ov_transistors)
    for name, value in printed.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
