#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_table.py  model against transistors over the corners
# ------------------------------------------------------------------------------
"""Tabulate the model bench's figures at every corner of a whole run.

usage: model_table.py [--channel] SPEC_FOLDER RUN_NAME OUTPUT.rst

SPEC_FOLDER/model/CORNER/command.log holds the bench's "name = number" lines.
With --channel the logs are those of the channel's model bench.
"""

import math
import re
import sys
from pathlib import Path

CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# (figure, heading, format)
AGREEMENT = [
    ("model_f0_mhz",             "Model f0, code 0 (MHz)",          "{:.1f}"),
    ("transistor_f0_mhz",        "Transistors, code 0 (MHz)",       "{:.1f}"),
    ("f0_error_pct",             "Error, code 0 (%)",               "{:.2f}"),
    ("model_f0_bottom_mhz",      "Model f0, code 5 (MHz)",          "{:.1f}"),
    ("transistor_f0_bottom_mhz", "Transistors, code 5 (MHz)",       "{:.1f}"),
    ("f0_error_bottom_pct",      "Error, code 5 (%)",               "{:.2f}"),
    ("model_q",                  "Model Q, code 0",                 "{:.2f}"),
    ("transistor_q",             "Transistors Q, code 0",           "{:.2f}"),
]
ELEMENTS = [
    ("gm_p_ms",       "gm_p (mS)",         "{:.2f}"),
    ("gm_f_ms",       "gm_f, MF6 (mS)",    "{:.2f}"),
    ("c_a_ff",        "C_a (fF)",          "{:.0f}"),
    ("c_ab_ff",       "C_ab (fF)",         "{:.0f}"),
    ("c_b_ff",        "C_b (fF)",          "{:.0f}"),
    ("c_t_ff",        "C_t (fF)",          "{:.0f}"),
    ("mirror_ratio",  "Output mirror ratio", "{:.3f}"),
    ("out_dc_ua",     "Output DC (uA)",    "{:.2f}"),
]
BUDGET = [
    ("budget_mismatch_pct", "Mismatch, 1 sigma (%)",  "{:.2f}"),
    ("budget_iref_pct",     "iref +5% (%)",           "{:+.2f}"),
    ("budget_vdd_pct",      "vdd +5% (%)",            "{:+.2f}"),
    ("budget_temp_pct",     "Temperature +10 C (%)",  "{:+.2f}"),
]
NOISE = [
    ("noise_f0_pa",         ".noise at f0 (pA/sqrt(Hz))",  "{:.1f}"),
    ("model_noise_f0_pa",   "Model at f0 (pA/sqrt(Hz))",   "{:.1f}"),
    ("noise_band_na",       ".noise in band (nA rms)",     "{:.0f}"),
    ("model_noise_band_na", "Model in band (nA rms)",      "{:.0f}"),
    ("noise_band_low_mhz",  "Band from (MHz)",             "{:.1f}"),
    ("noise_band_high_mhz", "Band to (MHz)",               "{:.1f}"),
]
GROUPS = [
    ("Agreement of the model's f0 and Q with the transistors' (the row model_agreement "
     "holds the error at code 0 to 5%) is given below.", AGREEMENT),
    ("The elements that the model reads from its block runs at code 0 are given below.", ELEMENTS),
    ("The model's error budget of the top-band f0, as the change of f0 for each cause, "
     "is given below.", BUDGET),
    ("Output current noise at code 0, from .noise on the transistors and from the model, "
     "each integrated over its own -3 dB band, is given below.", NOISE),
]

# The channel's model bench
CHANNEL_AGREEMENT = [
    ("channel_model_f0_mhz",        "Model f0, code 0 (MHz)",            "{:.1f}"),
    ("channel_f0_mhz",              "Transistors, code 0 (MHz)",         "{:.1f}"),
    ("f0_error_pct",                "Error, code 0 (%)",                 "{:.2f}"),
    ("channel_model_f0_bottom_mhz", "Model f0, code 5 (MHz)",            "{:.1f}"),
    ("channel_f0_bottom_mhz",       "Transistors, code 5 (MHz)",         "{:.1f}"),
    ("f0_error_bottom_pct",         "Error, code 5 (%)",                 "{:.2f}"),
    ("channel_model_gain_db",       "Model peak gain, code 0 (dB)",      "{:.2f}"),
    ("channel_gain_db",             "Transistors, code 0 (dB)",          "{:.2f}"),
    ("channel_model_bw_mhz",        "Model -3 dB width, code 0 (MHz)",   "{:.1f}"),
    ("channel_bw_mhz",              "Transistors, code 0 (MHz)",         "{:.1f}"),
    ("balance_ff",                  "Balance capacitor (fF)",            "{:.1f}"),
]
CHANNEL_NOISE = [
    ("noise_f0_pa",         ".noise at f0 (pA/sqrt(Hz))",  "{:.1f}"),
    ("model_noise_f0_pa",   "Model at f0 (pA/sqrt(Hz))",   "{:.1f}"),
    ("noise_band_na",       ".noise in band (nA rms)",     "{:.0f}"),
    ("model_noise_band_na", "Model in band (nA rms)",      "{:.0f}"),
]
CHANNEL_GROUPS = [
    ("Agreement of the channel model's f0, peak gain and bandwidth with the transistors' "
     "(the channel's row model_agreement holds the error at code 0 to 5%) is given below.",
     CHANNEL_AGREEMENT),
    ("Output current noise of the channel at code 0, from .noise on the transistors and "
     "from the model, each integrated over its own -3 dB band, is given below.",
     CHANNEL_NOISE),
]


class LogError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def parse_figures(text: str, groups=GROUPS) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise LogError(f"figure {match.group(1)} is {value}")
        figures[match.group(1)] = value
    needed = [name for _, group in groups for name, _, _ in group]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise LogError(f"figures {missing} missing")
    return figures


def read_corners(spec_folder: Path, groups=GROUPS) -> dict[str, dict[str, float]]:
    logs = sorted((spec_folder / "model").glob("*/command.log"))
    if not logs:
        raise LogError(f"no model bench logs under {spec_folder / 'model'}")
    corners = {log.parent.name: parse_figures(log.read_text(), groups) for log in logs}
    order = [name for name in CORNER_ORDER if name in corners]
    order += sorted(name for name in corners if name not in CORNER_ORDER)
    return {name: corners[name] for name in order}


def worst(corners: dict, figure: str) -> tuple[float, str]:
    """Largest magnitude of a figure over the corners, with its corner."""
    value, name = max(((table[figure], name) for name, table in corners.items()),
                      key=lambda pair: abs(pair[0]))
    return value, name


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def write_rst(corners: dict, run_name: str, output: Path, groups=GROUPS) -> None:
    names = list(corners)
    error, error_corner = worst(corners, "f0_error_pct")
    bench = "channel's model bench" if groups is CHANNEL_GROUPS else "model bench"
    text = [
        ".. Generated by doc/model_table.py from the model bench's logs. Do not edit.",
        "",
        f"The {bench} ran at every corner of the {run_name}: block runs of the "
        f"extracted core, bias block and output mirror, and filter runs of the "
        f"extracted macro. Its "
        f"largest error of the "
        f"top-band f0 is {error:.2f}% at {error_corner}.",
        "",
    ]
    for sentence, group in groups:
        text += [sentence, "", ".. list-table::", "   :header-rows: 1", ""]
        text.append("   * - Figure")
        text += [f"     - {name}" for name in names]
        for figure, heading, form in group:
            text.append(f"   * - {heading}")
            text += [f"     - {form.format(corners[name][figure])}" for name in names]
        text.append("")
    output.write_text("\n".join(text))


def main(argv: list[str]) -> int:
    groups = GROUPS
    if len(argv) > 1 and argv[1] == "--channel":
        groups = CHANNEL_GROUPS
        argv = argv[:1] + argv[2:]
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners = read_corners(Path(argv[1]), groups)
    except LogError as problem:
        print(f"model_table: {problem}", file=sys.stderr)
        return 1
    write_rst(corners, argv[2], Path(argv[3]), groups)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
