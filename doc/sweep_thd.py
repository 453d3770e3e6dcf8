#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_thd.py  THD at f0 against input amplitude
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import sweep_runs
from sweep_runs import ROOT

AMPLITUDES = ["5u", "10u", "20u", "30u", "40u", "50u"]
CORNERS    = ["tt", "ff_cold"]
CODES      = {"thd_top_pct": 0, "thd_bottom_pct": 5}
LIMIT_PCT  = 3.0
OUT        = Path("build/sweep_thd")
RECORD     = ROOT / "doc" / "thd_amplitude.rst"
PICTURE    = ROOT / "doc" / "thd_amplitude.png"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def microamps(amplitude: str) -> float:
    if not amplitude.endswith("u"):
        raise ValueError(f"amplitude {amplitude} is not in uA")
    return float(amplitude[:-1])


def thd_of(text: str) -> dict[int, float]:
    """THD in percent of codes 0 and 5 from one run log."""
    found = sweep_runs.figures(text)
    result = {}
    for name, code in CODES.items():
        value = sweep_runs.single(found, name)
        if value < 0:
            raise ValueError(f"{name} = {value} is negative")
        result[code] = value
    return result


def worst(by_corner: dict[str, float | None]) -> tuple[str, float] | None:
    """Greatest THD over the corners, with its corner. A missing corner gives none."""
    if not by_corner or any(value is None for value in by_corner.values()):
        return None
    corner = max(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def largest_within(points: list[tuple[float, float | None]], limit: float) -> float | None:
    """Largest amplitude up to which every swept point keeps THD within the limit."""
    kept = None
    for amplitude, value in sorted(points):
        if value is None or value > limit:
            break
        kept = amplitude
    return kept


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def sweep(corner: str, jobs: int) -> tuple[dict, dict, str, str]:
    """THD by amplitude and code, the failures, the netlist and the command."""
    out = OUT / corner
    command = sweep_runs.command_of("thd", corner, "amplitude", AMPLITUDES, out, jobs)
    status, tail = sweep_runs.simulate(command)
    values: dict[tuple[str, int], float | None] = {}
    failures: dict[str, str] = {}
    netlist = ""
    for amplitude in AMPLITUDES:
        folder = sweep_runs.run_folder(out, "thd", corner, "amplitude", amplitude)
        try:
            figures = thd_of(sweep_runs.read_log(folder))
            netlist = netlist or sweep_runs.netlist((folder / "cells.spice").read_text())
        except (OSError, ValueError) as problem:
            figures = {}
            failures[amplitude] = f"{problem} (signoff exit {status}: {tail})"
        for code in CODES.values():
            values[(amplitude, code)] = figures.get(code)
    return values, failures, netlist, " ".join(command)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def record(results: dict[str, tuple]) -> str:
    corners = list(results)
    text = sweep_runs.banner("thd_amplitude.rst", "THD at f0 against input amplitude",
                             "doc/sweep_thd.py", "thd-sweep")
    text += ["THD against input amplitude", "===========================", ""]
    text += sweep_runs.paragraph(
        f"The thd bench was run on {sweep_runs.today()} with the configuration "
        f"{sweep_runs.CONFIG} at {' and '.join(corners)}, with its amplitude parameter "
        "set for each run. Each run finds f0 from an ac sweep, drives a sine at f0 "
        "into node a of the section under test for forty periods, and takes THD "
        "over harmonics 2 to 9 of the last period of the output current.")
    text += ["1. Runs", "-------", "", "The runs below were made.", ""]
    rows = [["Corner", "Netlist", "Command"]]
    for corner, (_, _, netlist, command) in results.items():
        rows.append([corner, netlist or "no run completed", f"``{command}``"])
    text += sweep_runs.list_table(rows)

    text += ["2. THD", "------", ""]
    text += sweep_runs.paragraph(
        "THD in percent is given below for each peak input amplitude. The "
        "specification's limit is 3% at 20 uA. The published 0.18 um design "
        "(Frequency agile filter design with the MOS-only technique, section 2) "
        "gives 1.2% at 155 MHz for a 50 uA input.")
    header = ["Amplitude (uA)"]
    for code in CODES.values():
        header += [f"Code {code}, {corner}" for corner in corners]
    rows = [header]
    for amplitude in AMPLITUDES:
        row = [f"{microamps(amplitude):g}"]
        for code in CODES.values():
            row += [sweep_runs.number(results[corner][0][(amplitude, code)])
                    for corner in corners]
        rows.append(row)
    text += sweep_runs.list_table(rows)

    text += sweep_runs.paragraph(
        "The worst corner at 50 uA, and the largest swept amplitude up to which "
        "THD stays within 3% at every corner run, are given below.")
    rows = [["Code", "Worst at 50 uA (%)", "Corner", "Within 3% up to (uA)"]]
    for code in CODES.values():
        pick = worst({corner: results[corner][0][("50u", code)] for corner in corners})
        points = []
        for amplitude in AMPLITUDES:
            over = worst({corner: results[corner][0][(amplitude, code)] for corner in corners})
            points.append((microamps(amplitude), over[1] if over else None))
        kept = largest_within(points, LIMIT_PCT)
        rows.append([str(code), sweep_runs.number(pick[1] if pick else None),
                     pick[0] if pick else "--", "none" if kept is None else f"{kept:g}"])
    text += sweep_runs.list_table(rows)

    failures = [(corner, amplitude, reason) for corner, result in results.items()
                for amplitude, reason in result[1].items()]
    text += ["3. Failed runs", "--------------", ""]
    if failures:
        text += ["The runs below gave no figure.", ""]
        rows = [["Corner", "Amplitude", "Reason"]]
        rows += [[corner, amplitude, reason] for corner, amplitude, reason in failures]
        text += sweep_runs.list_table(rows)
    else:
        text += ["Every run gave both figures.", ""]
    return "\n".join(text).rstrip() + "\n"


def plot(results: dict[str, tuple], output: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    styles = {0: "-", 5: "--"}
    for corner, (values, *_) in results.items():
        for code in CODES.values():
            points = [(microamps(amplitude), values[(amplitude, code)]) for amplitude in AMPLITUDES
                      if values[(amplitude, code)] is not None]
            if points:
                axes.plot(*zip(*points), styles[code], marker="o", markersize=3,
                          label=f"code {code}, {corner}")
    axes.axhline(LIMIT_PCT, color="grey", linewidth=0.8)
    axes.plot([50], [1.2], "k*", label="published 0.18 um, 50 uA")
    axes.set_xlabel("input amplitude (uA peak)")
    axes.set_ylabel("THD at f0 (%)")
    netlists = " ".join(result[2] for result in results.values())
    which = "extracted core" if "extracted core" in netlists else "schematic"
    axes.set_title(f"THD at f0 against input amplitude, {which}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv[1:])

    results = {corner: sweep(corner, options.jobs) for corner in options.corners.split(",")}
    RECORD.write_text(record(results))
    plot(results, PICTURE)
    failed = any(result[1] for result in results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
