#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_iref.py  f0, Q and peak gain of each code against iref
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import sweep_runs
from sweep_runs import NUMBER, ROOT

IREFS   = ["16u", "18u", "20u", "22u", "24u"]
NOMINAL = "20u"
CODES   = range(6)
OUT     = Path("build/sweep_iref")
RECORD  = ROOT / "doc" / "f0_iref.rst"
PICTURE = ROOT / "doc" / "f0_iref.png"

CODE_LINE = re.compile(rf"^code (\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def microamps(iref: str) -> float:
    if not iref.endswith("u"):
        raise ValueError(f"iref {iref} is not in uA")
    return float(iref[:-1])


def codes_of(text: str) -> dict[int, tuple[float, float, float] | None]:
    """f0 in MHz, peak gain in dB and Q of codes 0 to 5 from an ac run log.

    The ac bench prints zeros for a code with no peak in the sweep, which is
    kept as None so that the record shows the code as out of band.
    """
    lines: dict[int, list[tuple[float, float, float]]] = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            lines.setdefault(code, []).append(tuple(float(match.group(n)) for n in (2, 3, 4)))
    result = {}
    for code in CODES:
        found = lines.get(code, [])
        if len(found) != 1:
            raise ValueError(f"code {code} printed {len(found)} times, expected once")
        f0, gain, quality = found[0]
        if f0 < 0 or quality < 0:
            raise ValueError(f"code {code} has a negative f0 or Q")
        result[code] = None if f0 == 0 else found[0]
    return result


def change_pct(low: float | None, high: float | None, nominal: float | None) -> float | None:
    """Change of f0 from the lowest to the highest iref, in percent of nominal."""
    if low is None or high is None or not nominal:
        return None
    return 100 * (high - low) / nominal


def extremes(changes: dict[int, float | None]) -> tuple[tuple[int, float], tuple[int, float]] | None:
    """Codes with the least and the greatest change. A missing code gives none."""
    if not changes or any(value is None for value in changes.values()):
        return None
    least = min(changes, key=lambda code: changes[code])
    greatest = max(changes, key=lambda code: changes[code])
    return (least, changes[least]), (greatest, changes[greatest])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def sweep(corner: str, jobs: int) -> tuple[dict, dict, str, str]:
    """Figures by iref and code, the failures, the netlist and the command."""
    out = OUT / corner
    command = sweep_runs.command_of("ac", corner, "iref", IREFS, out, jobs)
    status, tail = sweep_runs.simulate(command)
    values: dict[str, dict] = {}
    failures: dict[str, str] = {}
    netlist = ""
    for iref in IREFS:
        folder = sweep_runs.run_folder(out, "ac", corner, "iref", iref)
        try:
            values[iref] = codes_of(sweep_runs.read_log(folder))
            netlist = netlist or sweep_runs.netlist((folder / "cells.spice").read_text())
        except (OSError, ValueError) as problem:
            values[iref] = {code: None for code in CODES}
            failures[iref] = f"{problem} (signoff exit {status}: {tail})"
    return values, failures, netlist, " ".join(command)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def figure_table(values: dict, column: int, form: str) -> list[str]:
    rows = [["iref (uA)"] + [f"Code {code}" for code in CODES]]
    for iref in IREFS:
        row = [f"{microamps(iref):g}"]
        for code in CODES:
            entry = values[iref][code]
            row.append(sweep_runs.number(entry[column] if entry else None, form))
        rows.append(row)
    return sweep_runs.list_table(rows)


def record(corner: str, result: tuple) -> str:
    values, failures, netlist, command = result
    text = sweep_runs.banner("f0_iref.rst", "f0, Q and peak gain against iref",
                             "doc/sweep_iref.py", "iref-sweep")
    text += ["Band against reference current", "==============================", ""]
    text += sweep_runs.paragraph(
        f"The ac bench was run on {sweep_runs.today()} with the configuration "
        f"{sweep_runs.CONFIG} at {corner}, with the fixture's iref parameter set for "
        "each run. It sets the reference current of the section under test, of the "
        "source stage and of the load together, so every section of the strip sees "
        "the same iref. A code with no peak inside the sweep is shown as --.")
    text += ["1. Runs", "-------", "", "The run below was made.", ""]
    text += sweep_runs.list_table([["Corner", "Netlist", "Command"],
                                   [corner, netlist or "no run completed", f"``{command}``"]])

    text += ["2. Centre frequency", "-------------------", "",
             "f0 in MHz of each code is given below.", ""]
    text += figure_table(values, 0, ".1f")
    low, high = IREFS[0], IREFS[-1]
    changes = {}
    for code in CODES:
        pick = [values[iref][code][0] if values[iref][code] else None for iref in (low, NOMINAL, high)]
        changes[code] = change_pct(pick[0], pick[2], pick[1])
    text += sweep_runs.paragraph(
        f"The change of f0 from {microamps(low):g} to {microamps(high):g} uA, in percent "
        f"of f0 at {microamps(NOMINAL):g} uA, is given below for each code.")
    text += sweep_runs.list_table([["Code"] + [str(code) for code in CODES],
                                   ["Change (%)"] + [sweep_runs.number(changes[code], ".1f")
                                                     for code in CODES]])
    spread = extremes(changes)
    if spread:
        (least_code, least), (greatest_code, greatest) = spread
        text += sweep_runs.paragraph(
            f"The change is least at code {least_code} ({least:.1f}%) and greatest at "
            f"code {greatest_code} ({greatest:.1f}%), for a 40% change of iref.")
    else:
        text += sweep_runs.paragraph(
            "The change cannot be given for every code, because a run or a peak is missing.")

    text += ["3. Q and peak gain", "------------------", "", "Q of each code is given below.", ""]
    text += figure_table(values, 2, ".2f")
    text += ["The peak gain in dB of each code is given below.", ""]
    text += figure_table(values, 1, ".2f")

    text += ["4. Failed runs", "--------------", ""]
    if failures:
        text += ["The runs below gave no figure.", ""]
        text += sweep_runs.list_table([["iref", "Reason"]] + [[iref, reason] for iref, reason in failures.items()])
    else:
        text += ["Every run gave figures for codes 0 to 5.", ""]
    return "\n".join(text).rstrip() + "\n"


def plot(corner: str, values: dict, netlist: str, output: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    for code in CODES:
        points = [(microamps(iref), values[iref][code]) for iref in IREFS if values[iref][code]]
        if not points:
            continue
        currents = [point[0] for point in points]
        left.plot(currents, [point[1][0] for point in points], marker="o", markersize=3,
                  label=f"code {code}")
        right.plot(currents, [point[1][2] for point in points], marker="o", markersize=3)
    left.set_xlabel("iref (uA)")
    left.set_ylabel("f0 (MHz)")
    right.set_xlabel("iref (uA)")
    right.set_ylabel("Q")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    left.legend(fontsize=7, ncol=2)
    which = "extracted core" if "extracted core" in netlist else "schematic"
    figure.suptitle(f"f0 and Q against iref at {corner}, {which}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv[1:])

    result = sweep(options.corner, options.jobs)
    RECORD.write_text(record(options.corner, result))
    plot(options.corner, result[0], result[2], PICTURE)
    return 1 if result[1] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
