#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_sources.py  supply rejection against the source at in
# ------------------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

import sweep_runs
from sweep_runs import ROOT

BENCH      = "psrr_sources"
RAILS      = ["vss", "vdd"]
SIZES_FF   = [0, 25, 50, 100, 150, 200]
QUIET      = "quiet"
LIMIT_DB   = 30.0
WHOLE_RUN  = Path("build/signoff/biquad/spec/psrr")
OUT        = Path("build/sweep_sources")
RECORD     = ROOT / "doc" / "psrr_sources.rst"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def tag_of(case: tuple[str, int] | str) -> str:
    if case == QUIET:
        return "quiet_section"
    rail, size = case
    return f"{rail}_{size:03d}f"


def cases() -> list[tuple[str, int] | str]:
    return [(rail, size) for rail in RAILS for size in SIZES_FF] + [QUIET]


def sources_of(text: str) -> tuple[dict, dict]:
    """psrr in dB and f0 in MHz of every case from one psrr_sources run log."""
    found = sweep_runs.figures(text)
    psrr, f0 = {}, {}
    for case in cases():
        tag = tag_of(case)
        psrr[case] = sweep_runs.single(found, f"psrr_{tag}_db")
        f0[case] = sweep_runs.single(found, f"f0_{tag}_mhz")
        if f0[case] <= 0:
            raise ValueError(f"f0_{tag}_mhz = {f0[case]} is not positive")
    return psrr, f0


def alone_of(text: str) -> float:
    """Least psrr_alone_db of a psrr run log, which prints one per rail."""
    values = sweep_runs.figures(text).get("psrr_alone_db", [])
    if len(values) != len(RAILS):
        raise ValueError(f"psrr_alone_db printed {len(values)} times, expected {len(RAILS)}")
    return min(values)


def worst(by_corner: dict[str, float]) -> str:
    """Corner with the lowest supply rejection."""
    if not by_corner:
        raise ValueError("no corner to choose from")
    return min(by_corner, key=lambda corner: by_corner[corner])


def largest_kept(points: list[tuple[int, float | None]], limit: float) -> int | None:
    """Largest capacitance up to which every swept point keeps at least the limit."""
    kept = None
    for size, value in sorted(points):
        if value is None or value < limit:
            break
        kept = size
    return kept


def kept_sizes(points: list[tuple[int, float | None]], limit: float) -> list[int]:
    """Every swept capacitance that keeps at least the limit."""
    return sorted(size for size, value in points if value is not None and value >= limit)


def marked(value: float | None) -> str:
    text = sweep_runs.number(value)
    return f"{text} (miss)" if value is not None and value < LIMIT_DB else text


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------


def corners_of(config: Path) -> list[str]:
    """Corner names of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names += corners_of(ROOT / path)
    return names


def alone_by_corner(folder: Path, corners: list[str]) -> dict[str, float]:
    """Least psrr_alone_db of each corner in a psrr run folder."""
    if not folder.is_dir():
        raise ValueError(f"no psrr run folder {folder}")
    result = {}
    for corner in corners:
        try:
            result[corner] = alone_of(sweep_runs.read_log(folder / corner))
        except ValueError as problem:
            raise ValueError(f"{corner}: {problem}") from None
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def sweep(corners: list[str], jobs: int) -> tuple[dict, dict, str, str]:
    """Figures by corner, the failures, the netlist and the command."""
    command = ["signoff", "sim", sweep_runs.CONFIG, BENCH, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(OUT)]
    status, tail = sweep_runs.simulate(command)
    results: dict[str, tuple | None] = {}
    failures: dict[str, str] = {}
    netlist = ""
    for corner in corners:
        folder = ROOT / OUT / "spec" / BENCH / corner
        try:
            results[corner] = sources_of(sweep_runs.read_log(folder))
            netlist = netlist or sweep_runs.netlist((folder / "cells.spice").read_text())
        except (OSError, ValueError) as problem:
            results[corner] = None
            failures[corner] = f"{problem} (signoff exit {status}: {tail})"
    return results, failures, netlist, " ".join(command)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def value_of(results: dict, corner: str, case, column: int) -> float | None:
    result = results[corner]
    return result[column][case] if result else None


def case_table(results: dict, column: int, form) -> list[str]:
    corners = list(results)
    header = ["Capacitance (fF)"]
    header += [f"To {rail}, {corner}" for rail in RAILS for corner in corners]
    rows = [header]
    for size in SIZES_FF:
        rows.append([str(size)] + [form(value_of(results, corner, (rail, size), column))
                                   for rail in RAILS for corner in corners])
    rows.append(["Preceding section, quiet supply"]
                + [form(value_of(results, corner, QUIET, column)) for _ in RAILS for corner in corners])
    return sweep_runs.list_table(rows)


def record(results: dict, failures: dict, netlist: str, command: str,
           run_folder: Path, alone: dict[str, float]) -> str:
    corners = list(results)
    pick = worst(alone)
    text = sweep_runs.banner("psrr_sources.rst", "Supply rejection against the source at in",
                             "doc/sweep_sources.py", "psrr-sources")
    text += ["Supply rejection against the source", "===================================", ""]
    text += sweep_runs.paragraph(
        "The supply rejection of a section depends on what drives its input (node a). "
        "A preceding identical section on the same vdd cancels most of the section's "
        "own supply current at f0, so the figures below give the section on its own, "
        "driven by a current source with a stated capacitance to one rail, and driven "
        "by a preceding section whose supply carries no tone.")
    text += sweep_runs.paragraph(
        f"The {BENCH} bench was run on {sweep_runs.today()} with the configuration "
        f"{sweep_runs.CONFIG} at code 0. Each case finds f0 from an ac sweep with a "
        "20 uA input tone at in, then puts a 20 mV tone on the shared vdd at that f0. "
        "The supply rejection is 20 log10 of the output current for the input tone "
        "over that for the supply tone, both taken at out. The section and its load "
        "are on the toned vdd in every case.")

    text += ["1. Runs", "-------", ""]
    text += sweep_runs.paragraph(
        f"The corners are tt and the corner with the lowest psrr_alone_db in the psrr "
        f"run of {run_folder}, which is {pick}. The least psrr_alone_db of each corner "
        "of that run is given below.")
    text += sweep_runs.list_table([["Corner", "psrr_alone_db (dB)"]]
                                  + [[corner, marked(value)] for corner, value in alone.items()])
    text += ["The runs below were made.", ""]
    text += sweep_runs.list_table([["Corners", "Netlist", "Command"],
                                   [", ".join(corners), netlist or "no run completed",
                                    f"``{command}``"]])

    text += ["2. Supply rejection", "-------------------", ""]
    text += sweep_runs.paragraph(
        f"The supply rejection in dB of each source is given below. A figure under "
        f"{LIMIT_DB:g} dB is marked as a miss. The preceding section is tied to no "
        "rail, so its figure stands under both.")
    text += case_table(results, 0, marked)
    rows = [["Capacitance to", "Keeps it from 0 up to (fF)", "Keeps it at (fF)"]]
    for rail in RAILS:
        points = []
        for size in SIZES_FF:
            values = [value_of(results, corner, (rail, size), 0) for corner in corners]
            points.append((size, None if None in values else min(values)))
        kept = largest_kept(points, LIMIT_DB)
        every = kept_sizes(points, LIMIT_DB)
        rows.append([rail, "none" if kept is None else str(kept),
                     ", ".join(str(size) for size in every) or "none"])
    text += sweep_runs.paragraph(
        f"The swept capacitances at which the section keeps {LIMIT_DB:g} dB at "
        f"{' and '.join(corners)} are given below for each rail, first as the largest "
        "value up to which every smaller one keeps it, then one by one.")
    text += sweep_runs.list_table(rows)

    text += ["3. Centre frequency", "-------------------", ""]
    text += ["The f0 in MHz at which each figure was taken is given below.", ""]
    text += case_table(results, 1, lambda value: sweep_runs.number(value, ".1f"))

    text += ["4. Failed runs", "--------------", ""]
    if failures:
        text += ["The runs below gave no figure.", ""]
        text += sweep_runs.list_table([["Corner", "Reason"]]
                                      + [[corner, reason] for corner, reason in failures.items()])
    else:
        text += ["Every run gave every figure.", ""]
    return "\n".join(text).rstrip() + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=WHOLE_RUN,
                        help="psrr run folder with one folder per corner")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv[1:])

    folder = options.run if options.run.is_absolute() else ROOT / options.run
    try:
        alone = alone_by_corner(folder, corners_of(ROOT / sweep_runs.CONFIG))
    except (OSError, ValueError) as problem:
        print(f"sweep_sources.py: {problem}", file=sys.stderr)
        return 2
    corners = list(dict.fromkeys(["tt", worst(alone)]))

    results, failures, netlist, command = sweep(corners, options.jobs)
    RECORD.write_text(record(results, failures, netlist, command, options.run, alone))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
