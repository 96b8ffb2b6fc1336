"""Phase margin of the regulation loop against sensor capacitance at the four corners, written to a note."""

import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import continuation  # noqa: E402
from kiesipm import ngspice, record  # noqa: E402

BENCH = ROOT / "benches" / "rgc_loop.sp"
BUILD = ROOT / "build" / "sensor_range"
NOTE = ROOT / "doc" / "notes" / "sensor-range.md"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
WORKERS = 4
MARGIN_DEG = 55.0
TRIMS = 3

# SWEEP
SWEEP_PF = [20, 50, 100, 150, 180, 200, 220, 250, 320, 400, 500, 640, 800, 1000, 1500, 2000, 3000, 4000, 5000,
            6400, 8000, 10000]

# NETLISTS
DRAWN = ["rgc", "aux_amp", "mirror"]
SCHEMATIC = ["bias", "pedestal", "tia_timing", "restorer", "tia_energy", "comparator_t", "comparator_e"]
INPUTS = ["benches/rgc_loop.sp", "benches/continuation.py", "benches/board.spice", "benches/sensor.spice",
          "cells", "kiesipm/ngspice.py", "design/input/sensor_range.py"]

TRIM_LINE = re.compile(r"^sensor (\S+) F trim (\S+) V: crossover (\S+) Hz margin (\S+) deg$")
WORST_LINE = re.compile(r"^worst sensor (\S+) F: margin (\S+) deg$")


def header(corner):
    setting = ngspice.CORNERS[corner]
    models = ngspice.KIT / "models"
    lines = [f"* {corner}", ngspice.header(corner).rstrip(),
             f".lib {models}/cornerHBT.lib hbt_{setting['passive']}",
             f".lib {models}/cornerDIO.lib dio_{setting['process']}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear reltol=1e-4"]
    return "\n".join(lines) + "\n"


def cells():
    paths = [ROOT / "build" / "merged" / f"{name}.spice" for name in DRAWN]
    paths += [ROOT / "cells" / f"{name}.spice" for name in SCHEMATIC]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.exists()]
    if missing:
        raise SystemExit(f"missing netlists: {', '.join(missing)} (make extracted)")
    return "".join(f'.include "{path}"\n' for path in paths)


def control(lines):
    """The bench's control block with the sweep as its sensor list, printing the worst margin of each sensor."""
    sweep = [index for index, line in enumerate(lines) if line.strip().startswith("foreach sensor ")]
    branch = [index for index, line in enumerate(lines) if line.strip() == "if $sensor > 200e-12"]
    if len(sweep) != 1 or len(branch) != 1 or lines[-1].strip().lower() != ".endc":
        raise SystemExit(f"{BENCH.relative_to(ROOT)} no longer has the sensor loop that this script edits")
    edited = list(lines[:branch[0]])
    edited[sweep[0]] = "foreach sensor " + " ".join(f"{value}e-12" for value in SWEEP_PF)
    return edited + ["  echo worst sensor $sensor F: margin $worst deg", "end", ".endc"]


def picofarad(text):
    try:
        return round(float(text) * 1e12)
    except ValueError:
        return None


def parse(output):
    """Worst margin and crossover of each capacitance, with the failures of each and of the whole run."""
    trims = {value: [] for value in SWEEP_PF}
    problems = {value: [] for value in SWEEP_PF}
    worst, pending, unplaced = {}, [], []
    for line in output.splitlines():
        line = line.strip()
        if any(pattern.search(line) for pattern in continuation.FAILED):
            pending.append(line)
        if line.startswith("sensor "):
            value = picofarad(line.split()[1])
            match = TRIM_LINE.match(line)
            if value not in trims:
                unplaced += pending + [f"unplaced line: {line}"]
            elif match:
                problems[value] += pending
                trims[value].append((float(match.group(4)), float(match.group(3))))
            else:
                problems[value] += pending + [f"unparsed line: {line}"]
            pending = []
        match = WORST_LINE.match(line)
        if match:
            worst[picofarad(match.group(1))] = float(match.group(2))

    # WORST TRIM
    # The deck's worst line gives the figure, and it must agree with the trims' own lines.
    figures = {}
    for value in SWEEP_PF:
        if not problems[value] and len(trims[value]) != TRIMS:
            problems[value].append(f"{len(trims[value])} of {TRIMS} trims printed a margin")
        if not problems[value] and value not in worst:
            problems[value].append("no worst margin printed")
        if problems[value]:
            continue
        margin, crossover = min(trims[value])
        if abs(margin - worst[value]) > 1e-3:
            problems[value].append(f"worst margin {worst[value]} deg against {margin} deg in the trims' lines")
            continue
        figures[value] = (worst[value], crossover)
    return figures, {value: reasons for value, reasons in problems.items() if reasons}, unplaced + pending


def simulate(corner):
    """Continuation and swept deck at one corner."""
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells())
    title, circuit, lines = continuation.split_deck(BENCH.read_text(), ROOT)
    includes = continuation.includes(folder / "header.spice", folder / "cells.spice")
    try:
        nodeset = continuation.seed(folder, title, includes, circuit, ngspice.CORNERS[corner]["temp"])
        deck = folder / "run.sp"
        deck.write_text("\n".join([title, *includes, f".include {nodeset.name}", *circuit, *control(lines),
                                   ".end", ""]))
        output, failures = continuation.run(deck, folder, "run.log")
    except SystemExit as stop:
        return {}, {value: [str(stop)] for value in SWEEP_PF}, [str(stop)]
    figures, problems, unplaced = parse(output)
    return figures, problems, unplaced + [line for line in failures if line.startswith("ngspice exited")]


def crossings(figures):
    """Capacitances where the margin crosses the limit between swept points, interpolated in log C."""
    found = []
    for low, high in zip(SWEEP_PF, SWEEP_PF[1:]):
        if low not in figures or high not in figures:
            continue
        below, above = figures[low][0] - MARGIN_DEG, figures[high][0] - MARGIN_DEG
        if (below < 0) != (above < 0):
            share = below / (below - above)
            found.append(round(math.exp(math.log(low) + share * math.log(high / low))))
    return found


def span(results):
    """Statement of the capacitance range that keeps the margin at every corner."""
    failed = [value for value in SWEEP_PF if any(value in results[corner][1] for corner in CORNERS)]
    if failed:
        return f"We state no range, because runs failed at {', '.join(f'{value} pF' for value in failed)}."
    failed = [corner for corner in CORNERS if results[corner][2]]
    if failed:
        return f"We state no range, because the runs at {', '.join(failed)} failed."
    margin = {value: min(results[corner][0][value][0] for corner in CORNERS) for value in SWEEP_PF}
    passing = [value for value in SWEEP_PF if margin[value] >= MARGIN_DEG]
    if not passing:
        return f"No capacitance in the sweep keeps {MARGIN_DEG:g} degrees at every corner."
    low, high = SWEEP_PF.index(passing[0]), SWEEP_PF.index(passing[-1])
    if high - low + 1 != len(passing):
        return (f"The capacitances that keep {MARGIN_DEG:g} degrees at every corner do not form one range. "
                f"They are {', '.join(f'{value} pF' for value in passing)}.")
    text = f"The margin keeps {MARGIN_DEG:g} degrees at every corner from {passing[0]} pF to {passing[-1]} pF."
    if low > 0:
        text += f" At {SWEEP_PF[low - 1]} pF, the worst corner has {margin[SWEEP_PF[low - 1]]:.1f} degrees."
    else:
        text += f" It does not fall below {MARGIN_DEG:g} degrees at the low end of the sweep."
    if high < len(SWEEP_PF) - 1:
        text += f" At {SWEEP_PF[high + 1]} pF, the worst corner has {margin[SWEEP_PF[high + 1]]:.1f} degrees."
    else:
        text += f" It does not fall below {MARGIN_DEG:g} degrees at the high end of the sweep."
    return text


def main():
    os.environ.update(SPICE_USERINIT_DIR=str(BUILD), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text(ngspice.spiceinit())

    # RUNS
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(simulate, CORNERS)))

    # MARGIN TABLE
    lines = ["# Sensor capacitance range of the regulation loop", "",
             f"Generated by `design/input/sensor_range.py` from {record.source(ROOT, INPUTS)}, on {datetime.date.today().isoformat()}.",
             "It is not part of CI.", "",
             "The script runs a copy of the `rgc_loop` bench, with the loop broken at the gate of M1, over a finer",
             "list of sensor capacitances at the three trims, through the continuation runner. The input stage,",
             "the aux amplifier and the mirror are the extracted layout and the other cells are schematics, as in",
             "sign-off. Each figure is the worst phase margin of the three trims in degrees, with the crossover of",
             "that trim in MHz. The runs are in `build/sensor_range/CORNER/`.", "",
             "| sensor (pF) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for value in SWEEP_PF:
        row = []
        for corner in CORNERS:
            figure = results[corner][0].get(value)
            row.append(f"{figure[0]:.1f} ({figure[1] / 1e6:.1f})" if figure else "failed")
        lines.append(f"| {value} | " + " | ".join(row) + " |")

    # RANGE
    lines += ["", "## Range", "", span(results), "",
              f"Interpolated in log C between swept points, the margin crosses {MARGIN_DEG:g} degrees at these",
              "capacitances.", "",
              "| corner | crossings (pF) |", "|---|---|"]
    for corner in CORNERS:
        found = ", ".join(str(value) for value in crossings(results[corner][0])) or "none in the sweep"
        if results[corner][1] or results[corner][2]:
            found = "not stated, runs failed"
        lines.append(f"| {corner} | {found} |")

    # FAILURES
    broken = [(corner, f"{value} pF", reasons) for corner in CORNERS
              for value, reasons in results[corner][1].items()]
    broken += [(corner, "whole run", results[corner][2]) for corner in CORNERS if results[corner][2]]
    if broken:
        lines += ["", "## Failed runs", "", "| corner | sensor | failure |", "|---|---|---|"]
        for corner, where, reasons in broken:
            text = "<br>".join(reason.replace("|", "/") for reason in reasons[:3])
            lines.append(f"| {corner} | {where} | {text} |")
    else:
        lines += ["", "Every run gave a margin at every capacitance and trim, with no ngspice error."]
    NOTE.write_text("\n".join(lines) + "\n")

    print("\n".join(lines[lines.index("| sensor (pF) | " + " | ".join(CORNERS) + " |"):]))
    print(f"written to {NOTE}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
