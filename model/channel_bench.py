#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_bench.py  channel model against its transistors at one corner
# ------------------------------------------------------------------------------
"""Command bench of the channel model, run by signoff once for each corner.

The block runs are those of the section's model bench, at codes 0 and 5 and
with iref stepped for the sinks' gm/I. The channel deck runs ac at codes 0
and 5 and .noise at code 0 in the channel's fixture. Any failed run, missing
output or value that is not a number ends it with a non-zero exit.
"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

import bench
import biquad

CHANNEL_CELL = bench.CELLS / "channel.spice"
BALANCE = "xbalance"
BLOCK_CASES = ("code0", "code5", "iref_up", "iref_down")
PREFIX = "channel"

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def channel_deck(header: str, netlist: str) -> str:
    # the sections come from signoff's netlist alone, which holds the macro's
    # extraction once biquad is in the bench's cell list
    includes = [CHANNEL_CELL, bench.ROOT / "benches" / "channel" / "fixture.spice"]
    return bench.fixture_deck(header, netlist, "channel model runs", includes,
                              "channel_fixture", PREFIX)


def block_cases(mirrors: bench.Mirrors) -> list[bench.Case]:
    cases = [case for case in bench.block_cases(mirrors) if case.name in BLOCK_CASES]
    if len(cases) != len(BLOCK_CASES):
        raise ValueError("the model bench lost a block case that the channel needs")
    return cases


def balance_capacitance(corner: str, cell: Path = CHANNEL_CELL) -> float:
    """Balance capacitor on mid (F), from its drawn size in the cell."""
    size = bench.device_size(cell, BALANCE)
    return biquad.mim_capacitance(size["w"], size["l"], corner)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def report(folder: Path, temp: float, mirrors: bench.Mirrors, runs: dict,
           balance: float) -> list[tuple[str, float]]:
    figures = []

    # model and transistors per code
    model = {}
    sections = {}
    measured = {}
    for code in bench.FILTER_CODES:
        table = runs[f"code{code}"].table
        model[code], sections[code] = biquad.solve_channel(table, balance)
        measured[code] = bench.transistor_band(folder, code, PREFIX)
    errors = {code: abs(model[code].f0 - measured[code].f0) / measured[code].f0 * 100
              for code in bench.FILTER_CODES}

    for code, suffix in ((0, ""), (5, "_bottom")):
        figures += [
            (f"channel_model_f0{suffix}_mhz", model[code].f0 / 1e6),
            (f"channel_f0{suffix}_mhz", measured[code].f0 / 1e6),
            (f"f0_error{suffix}_pct", errors[code]),
            (f"channel_model_gain{suffix}_db", model[code].gain_db),
            (f"channel_gain{suffix}_db", measured[code].gain_db),
            (f"channel_model_bw{suffix}_mhz", (model[code].high - model[code].low) / 1e6),
            (f"channel_bw{suffix}_mhz", (measured[code].high - measured[code].low) / 1e6),
        ]
    figures.append(("balance_ff", balance * 1e15))

    # noise at code 0
    section = sections[0]
    channel = biquad.Channel.strip(section, balance)
    sinks = bench.noise_sinks(mirrors, bench.nbias_gm_over_i(runs), section)
    noise_freq, density = bench.transistor_noise(folder, PREFIX)
    model_density = biquad.channel_noise(channel, sinks, temp, noise_freq)
    fine = np.geomspace(noise_freq[0], noise_freq[-1], 4001)
    fine_density = biquad.channel_noise(channel, sinks, temp, fine)
    figures += [
        ("noise_f0_pa", bench.density_at(noise_freq, density, measured[0].f0) * 1e12),
        ("model_noise_f0_pa", float(biquad.channel_noise(channel, sinks, temp,
                                                         model[0].f0)[0]) * 1e12),
        ("noise_band_na", biquad.band_noise(noise_freq, density, measured[0].low,
                                            measured[0].high) * 1e9),
        ("model_noise_band_na", biquad.band_noise(fine, fine_density, model[0].low,
                                                  model[0].high) * 1e9),
    ]
    bench.write_noise_csv(folder.parent / "noise_density.csv", noise_freq, density,
                          model_density)
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main() -> int:
    try:
        folder = Path(bench.environment("SIGNOFF_DIR"))
        header = bench.environment("SIGNOFF_HEADER")
        netlist = bench.environment("SIGNOFF_NETLIST")
        vdd = float(bench.environment("SIGNOFF_VDD"))
        temp = float(bench.environment("SIGNOFF_TEMP"))
        corner = os.environ.get("SIGNOFF_CAP") or "typ"

        data = folder / PREFIX
        shutil.rmtree(data, ignore_errors=True)
        data.mkdir(parents=True)

        mirrors = bench.Mirrors.from_cells()
        cases = block_cases(mirrors)
        balance = balance_capacitance(corner)
        blocks = data / "blocks.sp"
        blocks.write_text(bench.block_deck(header, netlist, cases, vdd, temp))
        channel = data / "channel.sp"
        channel.write_text(channel_deck(header, netlist))
        bench.run_ngspice(blocks)
        bench.run_ngspice(channel)

        runs = {case.name: bench.read_block_run(data, case.name) for case in cases}
        figures = report(data, temp, mirrors, runs, balance)
    except Exception as error:  # every failure ends the bench
        print(f"channel model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return bench.print_figures("channel model", figures)


if __name__ == "__main__":
    sys.exit(main())
