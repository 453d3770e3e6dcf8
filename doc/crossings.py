#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  run the benches at the crossings, write doc/crossings.rst
# ------------------------------------------------------------------------------
"""Run every bench once at each crossing corner and record signoff's tables.

Each corner gets its own `signoff sim` run and folder. The saturation margins
probe devices by name, so they run on the schematic at every corner, the
corners of CI too. The tables are signoff's own (spec/table.md), copied into
reStructuredText with no figure changed.
"""

import datetime
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import signoff_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CROSSINGS = "benches/crossing_corners.toml"
CI_CONFIGS = ["signoff/biquad.limits.toml", "signoff/biquad.toml"]
BENCHES = ["ac", "dc", "thd", "psrr", "step", "startup"]
MARGIN_BENCH = "margins"
OUT = Path("build/crossings")

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def corners_of(path: Path) -> list[dict]:
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def describe(corner: dict) -> str:
    passives = corner.get("cap", "nominal")
    return (f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"passives {passives}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def list_table(text: str, keep: list[str]) -> str:
    """The kept columns of a results table as a reStructuredText list table."""
    header, rows = signoff_table.read_table(text)
    return signoff_table.list_table([keep] + signoff_table.columns(header, rows, keep)) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def run_outcome(returncode: int, table: str | None, tail: str) -> tuple[str, str]:
    """The table of one run and an error. signoff sim exits 1 when a binding
    row misses, and a missed stretch row leaves the exit at 0, so a table
    with a binding miss stands with exit 1 and one without with exit 0; any
    other exit, or no table, is a failed run."""
    if table is None:
        return "", f"the run failed (exit {returncode}), no table: {tail}"
    try:
        header, rows = signoff_table.read_table(table)
        statuses = [cells[0] for cells in signoff_table.columns(header, rows, ["Status"])]
    except signoff_table.TableError as problem:
        return "", f"the run failed (exit {returncode}): {problem}"
    missed = any(status.startswith("missed") and not status.endswith("(stretch)")
                 for status in statuses)
    if returncode == 0 and not missed:
        return table, ""
    if returncode == 1 and missed:
        return table, ""
    return "", f"the run failed (exit {returncode}, a missed row: {missed}): {tail}"


def simulate(benches: list[str], corner: str, folder: Path, schematic: bool) -> tuple[str, str]:
    # nominal runs only: the mismatch rows are judged at the corners of CI
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", "1",
               "--samples", "0", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / folder / "spec" / "table.md"
    tail = " ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
    return run_outcome(result.returncode, table.read_text() if table.is_file() else None, tail)


def section(title: str, text: str, error: str, keep: list[str]) -> tuple[str, bool]:
    """The corner's part of the record, and whether it holds a table."""
    out = f"{title}\n{'~' * len(title)}\n\n"
    if error:
        return out + f"No table: {error}\n", False
    try:
        return out + list_table(text, keep), True
    except signoff_table.TableError as problem:
        return out + f"No table: {problem}\n", False


def main() -> int:
    crossings = corners_of(ROOT / CROSSINGS)
    ci_corners = [corner for path in CI_CONFIGS for corner in corners_of(ROOT / path)]
    if not crossings or not ci_corners:
        print("crossings: no corners found", file=sys.stderr)
        return 1
    jobs = int(os.environ.get("JOBS", "4"))

    jobs_list = [(BENCHES, corner["name"], OUT / corner["name"], False) for corner in crossings]
    jobs_list += [([MARGIN_BENCH], corner["name"], OUT / f"margins_{corner['name']}", True)
                  for corner in ci_corners + crossings]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs_list))

    keep = ["Row", "Limit", "Worst", "Unit", "Status"]
    today = datetime.date.today().isoformat()
    text = [
        ".. " + "-" * 78,
        ".. crossings.rst  bench results at the crossing corners",
        ".. " + "-" * 78,
        ".. Generated by doc/crossings.py (make crossings), do not edit.",
        "",
        "Crossing runs",
        "=============",
        "",
        f"The benches below were run once at each crossing on {today} by",
        "`make crossings`, with the configuration benches/crossings.toml (the",
        "sign-off configuration with the crossing corners added). Each table is",
        "signoff's own for that corner, misses included. Rows that the",
        "specification states at typical alone (power, function_typical) are shown",
        "at every crossing for information. Section 1 simulates the section as one",
        "macro, extracted flat from its layout with the decoder's kit cells and the",
        "top-level wires, so signoff's Status cell reads \"met\" or \"missed\". Section",
        "2 runs on the schematic of every block, which has no top-level wire loads.",
        "",
        "1. Benches at the crossings",
        "---------------------------",
        "",
    ]
    failed = False
    for index, corner in enumerate(crossings):
        part, good = section(f"1.{index + 1} {corner['name']} ({describe(corner)})",
                             *results[index], keep)
        text.append(part)
        failed |= not good

    text += [
        "2. Saturation margins",
        "---------------------",
        "",
        "VDS minus VDSAT of every biased analog device of the IP (the margins",
        "bench, codes 0 and 5, on the schematic because it probes devices by",
        "name), at the corners of CI and the crossings.",
        "",
    ]
    offset = len(crossings)
    for index, corner in enumerate(ci_corners + crossings):
        part, good = section(f"2.{index + 1} {corner['name']} ({describe(corner)})",
                             *results[offset + index], keep)
        text.append(part)
        failed |= not good

    (ROOT / "doc" / "crossings.rst").write_text("\n".join(text).rstrip() + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
