#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block testbenches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
DOCUMENT = ROOT / "doc" / "verification.rst"
TITLE = "4. Corner crossings"

BENCHES = ["divider", "sense_mux", "level_shifter", "down_shifter", "supply_check",
           "comparator", "trim_dac", "monitor"]

CROSSINGS = [
    ("slow_hot", "ss, 3.0 V, 105 C, wcs passives"),
    ("fast_cold", "ff, 3.6 V, -40 C, bcs passives"),
    ("fast_low", "ff, 3.0 V, 105 C, bcs passives"),
    ("sf", "sf, 3.3 V, 27 C"),
    ("fs", "fs, 3.3 V, 27 C"),
    ("slow_bcs", "ss, 3.0 V, -40 C, bcs passives"),
    ("fast_wcs", "ff, 3.6 V, 105 C, wcs passives"),
]

# figures shown even though no row judges them at one run
REPORTED = {
    "divider": ["ratio_error_pct"],
    "comparator": ["offset_mv"],
    "trim_dac": ["unit_ua"],
    "monitor": ["code", "code_ov"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ============================================================================
# Configuration
# ============================================================================

def rows():
    """Every [[spec]] row of the configuration and the files that it includes."""
    found = []
    pending = [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(ROOT / name)
        found += data.get("spec", [])
    return found


def limit(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return f"at least {low:g}{unit}"


# ============================================================================
# Runs
# ============================================================================

def simulate(corner):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
               "--schematic", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    return corner, result.returncode


def figures(corner, bench):
    """Figures that one run printed, from the deck's log and its script's."""
    folder = ROOT / OUT / corner / "spec" / bench / corner
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match[1].lower()] = float(match[2])
    return values


def broken(corner):
    """Benches whose run at this crossing failed, with the tool's reason."""
    path = ROOT / OUT / f"{corner}.log"
    found = {}
    if path.exists():
        for line in path.read_text().splitlines():
            bench, _, rest = line.partition(f" {corner}: ")
            if bench in BENCHES and rest and not re.match(r"\w+=", rest):
                found[bench] = rest
    return found


def statuses(corner, about):
    """Status of each row in the run's own table, by row name."""
    path = ROOT / OUT / corner / "spec" / "table.md"
    found = {}
    if path.exists():
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8 and cells[0] in about:
                found[about[cells[0]]] = cells[7]
    return found


# ============================================================================
# Table
# ============================================================================

def cell(value, status):
    if value is None:
        return "no value" if status is None else f"no value ({status})"
    text = f"{value:.5g}"
    if status is None or status.startswith("met"):
        return text
    return f"{text} (missed)"


def table():
    # typical-only rows and mismatch rows are not judged at a crossing
    judged = [row for row in rows() if "samples" not in row and row.get("corners") != ["typ"]]
    about = {row["about"]: row["name"] for row in judged}
    status = {corner: statuses(corner, about) for corner, _ in CROSSINGS}
    values = {(corner, bench): figures(corner, bench) for corner, _ in CROSSINGS for bench in BENCHES}

    lines = []
    missed = {}
    for bench in BENCHES:
        entries = [(row["figure"].split(".")[1], row["name"], limit(row))
                   for row in judged if row["figure"].split(".")[0] == bench]
        entries += [(figure, None, "no row at one run") for figure in REPORTED.get(bench, [])]
        for figure, name, bound in entries:
            cells = []
            for corner, _ in CROSSINGS:
                state = status[corner].get(name) if name else None
                value = values[(corner, bench)].get(figure)
                cells.append(cell(value, state))
                if name and (state is None or not state.startswith("met")):
                    missed.setdefault(name, []).append(corner)
            lines.append([bench, figure, name or "", bound, *cells])
    return lines, missed


def section(lines, missed, failures):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.splitlines()
    source = f"commit {commit}" + (f" with {len(changed)} files changed locally" if changed else "")

    text = [TITLE, "=" * len(TITLE), ""]
    text += wrap(
        "Each block testbench and the monitor testbench ran once, without mismatch, at the "
        "crossings of the specification's supply, temperature and process ranges listed "
        "below. vcore is 1.14 V at 3.0 V, 1.2 V at 3.3 V and 1.32 V at 3.6 V. The comparator "
        "and the trim DAC are simulated as schematics. The runs are made outside CI by "
        "``make crossings``, which calls ``python3 benches/crossings.py`` and rewrites this "
        f"section. This table was written on {stamp} from {source}.")
    text += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Corner"]
    for corner, words in CROSSINGS:
        text += [f"   * - {corner}", f"     - {words}"]
    text += [""]
    text += wrap(
        "The figures are listed in the table below, one line for each row of the sign-off "
        "configuration that judges a figure at a single run. A value marked missed does not "
        "hold its row. Rows over mismatch samples are not run here, and their figures are "
        "given without a row.")
    header = ["Testbench", "Figure", "Row", "Limit", *[corner for corner, _ in CROSSINGS]]
    text += ["", ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text += [f"   * - {line[0]}"] + [f"     - {entry}".rstrip() for entry in line[1:]]
    text += [""]
    if failures:
        text += wrap("The sign-off tool ended with an error at " + ", ".join(failures) + ".")
        text += [""]
    stopped = [(bench, corner, reason) for corner, _ in CROSSINGS for bench, reason in broken(corner).items()]
    for bench, corner, reason in stopped:
        text += wrap(f"The {bench} run at {corner} failed: {reason.rstrip('.')}.")
        text += [""]
    if missed:
        held = "; ".join(f"{name} at {', '.join(corners)}" for name, corners in missed.items())
        text += wrap(f"Rows not held: {held}.")
    else:
        text += wrap("Every row held at every crossing.")
    return "\n".join(text) + "\n"


def wrap(paragraph, width=78):
    words, lines, current = paragraph.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return lines + [current]


def write(text):
    document = DOCUMENT.read_text()
    start = document.find(TITLE + "\n")
    if start < 0:
        document = document.rstrip("\n") + "\n\n" + text
    else:
        following = re.search(r"^\d+\. .+\n=+\n", document[start + len(TITLE) + 1:], re.M)
        end = start + len(TITLE) + 1 + following.start() if following else len(document)
        document = document[:start] + text + ("\n" if following else "") + document[end:]
    DOCUMENT.write_text(document)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block testbenches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=3, help="crossings simulated at once")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the last runs")
    options = parser.parse_args(argv)

    failures = []
    if not options.table_only:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for corner, code in pool.map(simulate, [corner for corner, _ in CROSSINGS]):
                print(f"{corner}: signoff sim exit {code}")
                if code not in (0, 1):
                    failures.append(corner)

    lines, missed = table()
    write(section(lines, missed, failures))
    print(f"{len(missed)} rows not held" if missed else "every row held")
    return 1 if missed or failures else 0


if __name__ == "__main__":
    sys.exit(main())
