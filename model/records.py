#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py    Long model records, DAC transfer and calibration
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

import numpy as np

import fit
from bench import BenchError, fill

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
OSDI = os.path.join(ROOT, "build", "model", "fustrim_analog.osdi")
LOGIC = os.path.join(ROOT, "build", "rtl", "fustrim_ctrl.vvp")
NOTES = os.path.join(ROOT, "doc", "notes", "model.rst")

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"time reversal", re.IGNORECASE | re.MULTILINE)

# the specification's target of the falling threshold
TARGET_V = 1.080
VREF = 0.6

# calibration offsets, a fixed grid across the trim range and beyond it
OFFSET_FIRST_MV = -50.0
OFFSET_LAST_MV = 50.0
OFFSET_COUNT = 1001


class RecordError(Exception):
    pass


# ============================================================================
# Run folders
# ============================================================================

def without_includes(path):
    with open(path) as handle:
        return "".join(line for line in handle.read().splitlines(keepends=True)
                       if not line.lower().startswith(".include"))


def run_deck(directory, deck, environment):
    with open(os.path.join(directory, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(directory, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode}")
    failure = FAILURE.search(text)
    if failure:
        raise RecordError(failure.group(0).strip())


class FitRun:
    """The header, spice init and fitted parameters of one model bench run."""

    def __init__(self, directory):
        self.directory = os.path.abspath(directory)
        self.header = os.path.join(self.directory, "header.spice")
        # signoff keeps its .spiceinit in the spice folder of the run's --out
        self.init_dir = os.path.normpath(os.path.join(self.directory, "..", "..", "..", "spice"))
        for path in (self.header, os.path.join(self.init_dir, ".spiceinit"), OSDI):
            if not os.path.isfile(path):
                raise RecordError(f"{path} is missing; run the model bench and make model first")
        self.parameters = fit.load(os.path.join(self.directory, "fustrim_model.json"))
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=self.init_dir, PDK="ihp-sg13g2")

    def step(self):
        return self.parameters["unit_ratio"] * 2e-6 * self.parameters["rs"]


def prepare(folder, parameters, whole_circuit=False):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "fustrim_model.sp"), "w") as handle:
        handle.write(fit.model_card(parameters))
    with open(os.path.join(folder, "harness.inc"), "w") as handle:
        handle.write(without_includes(os.path.join(ROOT, "benches", "analog_harness.inc")))
    if whole_circuit:
        with open(os.path.join(folder, "whole.inc"), "w") as handle:
            handle.write(without_includes(os.path.join(ROOT, "benches", "analog_harness.inc")))
            handle.write(without_includes(os.path.join(ROOT, "benches", "whole_circuit.inc")))
        with open(os.path.join(ROOT, "benches", "control.inc")) as handle:
            control = handle.read().replace("$ROOT", ROOT)
        with open(os.path.join(folder, "control.inc"), "w") as handle:
            handle.write(control)


def run_all(jobs, work, items):
    """Run work(item) on at most jobs workers, keeping every failure."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, item): item for item in items}
        for future in concurrent.futures.as_completed(futures):
            item = futures[future]
            try:
                results[item] = future.result()
            except (RecordError, BenchError, measure.MeasureError, OSError) as error:
                results[item] = {"failure": str(error)}
    return results


# ============================================================================
# DAC transfer, every code with hysteresis off and on
# ============================================================================

def dac_case(run, folder, code, hysteresis):
    prepare(folder, run.parameters)
    bits = {f"T{bit}": "vcore" if code >> bit & 1 else "0" for bit in range(5)}
    fill("transfer.sp", os.path.join(folder, "transfer.sp"), HEADER=run.header,
         OSDI=OSDI, HYST="vcore" if hysteresis else "0", **bits)
    run_deck(folder, "transfer.sp", run.environment)

    down = measure.load(os.path.join(folder, "down.dat"))
    up = measure.load(os.path.join(folder, "up.dat"))
    falls = measure.edges(down, "low", rising=True)
    rises = measure.edges(up, "low", rising=False)
    if falls.size != 1 or rises.size != 1:
        raise RecordError(f"{falls.size} falling and {rises.size} rising trips, one each expected")
    return {"fall_v": float(falls[0]), "rise_v": float(rises[0])}


def record_dac(run, jobs, work_dir):
    cases = [(code, hysteresis) for hysteresis in (False, True) for code in range(32)]

    def work(case):
        code, hysteresis = case
        folder = os.path.join(work_dir, f"code{code:02d}_{'hyst' if hysteresis else 'plain'}")
        return dac_case(run, folder, code, hysteresis)

    results = run_all(jobs, work, cases)
    rows = []
    for code in range(32):
        plain, hyst = results[(code, False)], results[(code, True)]
        rows.append({
            "code": code,
            "fall_off_v": plain.get("fall_v"),
            "rise_off_v": plain.get("rise_v"),
            "fall_on_v": hyst.get("fall_v"),
            "rise_on_v": hyst.get("rise_v"),
            "failure": "; ".join(item["failure"] for item in (plain, hyst) if "failure" in item),
        })
    return rows


def dac_table(rows, run):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Falling, hysteresis off (V)",
        "     - Falling, hysteresis on (V)",
        "     - Rising, hysteresis on (V)",
        "     - Hysteresis (mV)",
        "     - Step from the code below (mV)",
        "     - Failure",
    ]
    previous = None
    for row in rows:
        def volts(value):
            return "failed" if value is None else f"{value:.5f}"
        hysteresis = ("" if row["rise_on_v"] is None or row["fall_on_v"] is None
                      else f"{(row['rise_on_v'] - row['fall_on_v']) * 1e3:.2f}")
        step = ("" if previous is None or row["fall_off_v"] is None
                else f"{(row['fall_off_v'] - previous) * 1e3:.3f}")
        previous = row["fall_off_v"]
        lines += [
            f"   * - {row['code']}",
            f"     - {volts(row['fall_off_v'])}",
            f"     - {volts(row['fall_on_v'])}",
            f"     - {volts(row['rise_on_v'])}",
            f"     - {hysteresis}",
            f"     - {step}",
            f"     - {row['failure'] or 'none'}",
        ]
    failed = sum(1 for row in rows if row["failure"])
    intro = (f"Generated by ``make model-dac`` (model/records.py) from the parameters of "
             f"``{os.path.relpath(run.directory, ROOT)}``. {32 - failed} of 32 codes gave "
             f"both trips in both sweeps, with hysteresis off and on.")
    falling = [row["fall_off_v"] for row in rows if row["fall_off_v"] is not None]
    loops = [row["rise_on_v"] - row["fall_on_v"] for row in rows
             if row["rise_on_v"] is not None and row["fall_on_v"] is not None]
    if len(falling) == 32 and loops:
        steps = np.diff(falling) * 1e3
        intro += (f" The falling threshold runs from {falling[0]:.5f} V at code 0 to "
                  f"{falling[-1]:.5f} V at code 31, in steps of {steps.min():.2f} to "
                  f"{steps.max():.2f} mV at the rail (mean {steps.mean():.3f} mV), and the "
                  f"hysteresis is {min(loops) * 1e3:.2f} to {max(loops) * 1e3:.2f} mV. The "
                  f"sweeps' 20 uV grid limits each figure to about 0.02 mV.")
    return intro, lines


# ============================================================================
# Calibration over a grid of comparator offsets
# ============================================================================

def expected_trip(parameters, offset, step):
    """The falling trip of the model after an ideal search, for the window."""
    midscale = parameters["midscale_units"]
    half = parameters["half_units"]
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        refin = VREF + step * (trial - 16 + midscale - half)
        if VREF >= refin + offset:
            code = trial
    refin = VREF + step * (code - 16 + midscale)
    return code, (refin + offset) / parameters["divider_ratio"]


def calibration_case(run, folder, offset):
    # only the UV comparator moves; the OV channel keeps its fitted offset
    parameters = dict(run.parameters, offset=offset)
    prepare(folder, parameters, whole_circuit=True)
    code, trip = expected_trip(parameters, offset, run.step())

    # Three searches when the code ends at 0 or 31. The ramp waits for them
    # within a code of either end, where the simulated search may land on it.
    hold = 20e-6 if 1 < code < 30 else 48e-6
    top, bottom = trip + 0.008, trip - 0.008
    approach = hold + 4e-6
    stop = approach + (top - bottom) / 1e3
    fill("calibrate.sp", os.path.join(folder, "calibrate.sp"), HEADER=run.header, OSDI=OSDI,
         HOLD=f"{hold:.6g}", APPROACH=f"{approach:.6g}", TOP=f"{top:.6f}",
         STOP=f"{stop:.6g}", BOTTOM=f"{bottom:.6f}")
    run_deck(folder, "calibrate.sp", run.environment)

    figures = {}
    measure.calibrated_trip(measure.load(os.path.join(folder, "monitor.dat")), figures)
    os.remove(os.path.join(folder, "monitor.dat"))
    return {
        "code": figures["code"],
        "cal_fail": figures["cal_fail"],
        "cal_cycles": figures["cal_cycles"],
        "threshold_v": figures["threshold_fall_v"],
        "error_mv": (figures["threshold_fall_v"] - TARGET_V) * 1e3,
    }


def record_calibration(run, jobs, work_dir, count):
    offsets = np.linspace(OFFSET_FIRST_MV, OFFSET_LAST_MV, count) * 1e-3

    def work(index):
        return calibration_case(run, os.path.join(work_dir, f"offset{index:04d}"), offsets[index])

    results = run_all(jobs, work, range(count))
    return [dict(results[index], offset_mv=offsets[index] * 1e3) for index in range(count)]


def calibration_table(rows, run, count):
    step = run.step()
    low_end = -(31 - 16.5 + run.parameters["midscale_units"]) * step * 1e3
    high_end = (16.5 - run.parameters["midscale_units"]) * step * 1e3
    edges = np.arange(OFFSET_FIRST_MV, OFFSET_LAST_MV + 10.0, 10.0)
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Offset (mV)",
        "     - Runs",
        "     - Failed runs",
        "     - cal_fail",
        "     - Codes",
        "     - Threshold error (mV)",
    ]
    for first, last in zip(edges[:-1], edges[1:]):
        inside = [row for row in rows
                  if first <= row["offset_mv"] < last or (last >= OFFSET_LAST_MV and row["offset_mv"] == last)]
        if not inside:
            continue
        done = [row for row in inside if "failure" not in row]
        errors = [row["error_mv"] for row in done]
        codes = [row["code"] for row in done]
        lines += [
            f"   * - {first:.0f} to {last:.0f}",
            f"     - {len(inside)}",
            f"     - {len(inside) - len(done)}",
            f"     - {sum(row['cal_fail'] for row in done)}",
            f"     - {min(codes)} to {max(codes)}" if codes else "     - none",
            f"     - {min(errors):.2f} to {max(errors):.2f}" if errors else "     - none",
        ]

    done = [row for row in rows if "failure" not in row]
    armed = [row for row in done if not row["cal_fail"]]
    within = [row for row in done if low_end <= row["offset_mv"] <= high_end]
    errors_within = [row["error_mv"] for row in within]
    failures = [row for row in rows if "failure" in row]
    intro = (
        f"Generated by ``make model-cal`` (model/records.py) from the parameters of "
        f"``{os.path.relpath(run.directory, ROOT)}``, over {count} offsets from "
        f"{OFFSET_FIRST_MV:.0f} to {OFFSET_LAST_MV:.0f} mV in steps of "
        f"{(OFFSET_LAST_MV - OFFSET_FIRST_MV) / (count - 1):.3g} mV. The trim range "
        f"covers offsets from {low_end:.1f} to {high_end:.1f} mV. {len(done)} runs ended with "
        f"a trip and {len(failures)} failed. Within the trim range the threshold error was "
        + (f"{min(errors_within):.2f} to {max(errors_within):.2f} mV over {len(within)} runs"
           if errors_within else "not measured")
        + f", and {sum(row['cal_fail'] for row in within)} of them raised cal_fail. "
        f"{len(done) - len(armed)} runs in all raised cal_fail."
    )
    failure_lines = [f"* {row['offset_mv']:.1f} mV: {row['failure']}" for row in failures]
    return intro, lines, failure_lines


# ============================================================================
# Notes
# ============================================================================

def write_section(name, text):
    """Replace the generated block `name` in the model notes."""
    begin = f".. begin generated {name}"
    end = f".. end generated {name}"
    with open(NOTES) as handle:
        notes = handle.read()
    if begin not in notes or end not in notes:
        raise RecordError(f"{NOTES} has no generated block {name}")
    head, rest = notes.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(NOTES, "w") as handle:
        handle.write(f"{head}{begin}\n\n{text}\n\n{end}{tail}")


def write_csv(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the fustrim model.")
    parser.add_argument("record", choices=["dac", "cal"])
    parser.add_argument("--run", required=True, help="folder of a typical-corner model bench run")
    parser.add_argument("--work", required=True, help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--count", type=int, default=OFFSET_COUNT)
    options = parser.parse_args(argv)

    try:
        run = FitRun(options.run)
        os.makedirs(options.work, exist_ok=True)
        if options.record == "dac":
            rows = record_dac(run, options.jobs, options.work)
            write_csv(os.path.join(options.work, "dac.csv"), rows,
                      ["code", "fall_off_v", "rise_off_v", "fall_on_v", "rise_on_v", "failure"])
            intro, table = dac_table(rows, run)
            write_section("dac", intro + "\n\n" + "\n".join(table))
            failed = sum(1 for row in rows if row["failure"])
        else:
            if not os.path.isfile(LOGIC):
                raise RecordError(f"{LOGIC} is missing; run make rtl first")
            rows = record_calibration(run, options.jobs, options.work, options.count)
            write_csv(os.path.join(options.work, "cal.csv"), rows,
                      ["offset_mv", "code", "cal_fail", "cal_cycles", "threshold_v", "error_mv",
                       "failure"])
            intro, table, failures = calibration_table(rows, run, options.count)
            text = intro + "\n\n" + "\n".join(table)
            if failures:
                text += "\n\nThe runs below failed and are counted above.\n\n" + "\n".join(failures)
            write_section("cal", text)
            failed = sum(1 for row in rows if "failure" in row)
    except (RecordError, BenchError, fit.FitError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print(f"model records: {options.record} written to {os.path.relpath(NOTES, ROOT)}, "
          f"{failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
