#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py  block runs, filter runs and the model at one corner
# ------------------------------------------------------------------------------
"""Command bench of the model, run by signoff once for each corner.

It writes two decks into $SIGNOFF_DIR on the corner's header and netlist,
runs them with ngspice, feeds the block runs to the model and prints the
model's figures beside the transistors'. Any failed run, missing output or
value that is not a number ends it with a non-zero exit.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import biquad

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

NGSPICE_TIMEOUT = 900  # s, one deck

IREF = 20e-6
STEP = 0.05            # relative step of iref, vdd and the sink currents
TEMP_STEP = 10.0       # C
CODES = range(6)
FILTER_CODES = (0, 5)

BLOCK_SWEEP = (40e6, 400e6, 20)    # start, stop, points per decade
FILTER_SWEEP = (10e6, 1e9, 400)
NOISE_SWEEP = (10e6, 1e9, 100)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------


def device_size(path: Path, name: str) -> dict:
    """w, l and nf (um) of one instance of a hand-written cell."""
    pattern = re.compile(rf"^{re.escape(name)}\s", re.IGNORECASE)
    for line in path.read_text().splitlines():
        if pattern.match(line):
            values = dict(re.findall(r"\b(w|l|nf)=([0-9.eE+-]+)", line))
            if "w" not in values or "l" not in values:
                raise ValueError(f"{name} in {path.name} states no w and l")
            return {key: float(value) for key, value in values.items()}
    raise ValueError(f"{name} not found in {path.name}")


@dataclass(frozen=True)
class Mirrors:
    """Sizes of the devices whose mismatch or noise the model counts."""

    reference: dict
    sink_a: dict
    sink_b: dict
    cancel: dict
    copy: dict
    capacitor: dict
    source: dict
    source_reference: dict

    @classmethod
    def from_cells(cls, cells: Path = CELLS) -> "Mirrors":
        return cls(
            reference=device_size(cells / "bias.spice", "xnb"),
            sink_a=device_size(cells / "core.spice", "xsa"),
            sink_b=device_size(cells / "core.spice", "xsb"),
            cancel=device_size(cells / "outmirror.spice", "xcs"),
            copy=device_size(cells / "outmirror.spice", "xcp"),
            capacitor=device_size(cells / "core.spice", "xcf"),
            source=device_size(cells / "outmirror.spice", "xsrc"),
            source_reference=device_size(cells / "bias.spice", "xpd"))

    def ratio(self, device: dict) -> float:
        """Current of a sink over iref, from its W/L against the reference's."""
        return (device["w"] / device["l"]) / (self.reference["w"] / self.reference["l"])

    def source_ratio(self) -> float:
        """Current of the PMOS source into a over iref. Its reference is the
        pcasc diode, which carries one copy of iref."""
        return ((self.source["w"] / self.source["l"])
                / (self.source_reference["w"] / self.source_reference["l"]))

    def mf_ratio(self) -> float:
        """MF's current over iref: the a sink less the source into a."""
        return self.ratio(self.sink_a) - self.source_ratio()

    def source_gm(self, gm_copy: float) -> float:
        """Transconductance of the source into a, scaled from the copy's by
        current, both PMOS in saturation. The copy carries the cancel sink's
        current."""
        return gm_copy * self.source_ratio() / self.ratio(self.cancel)


# ------------------------------------------------------------------------------
# Cases of the block run
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Case:
    name: str
    code: int = 0
    vdd_scale: float = 1.0
    iref_scale: float = 1.0
    temp_shift: float = 0.0
    inject_a: float = 0.0     # A into node a, lowers MF's current
    inject_b: float = 0.0     # A into node b, lowers MP's current


def block_cases(mirrors: Mirrors) -> list[Case]:
    step_a = STEP * IREF * mirrors.mf_ratio()
    step_b = STEP * IREF * mirrors.ratio(mirrors.sink_b)
    cases = [Case(f"code{code}", code=code) for code in CODES]
    cases += [
        Case("iref_up", iref_scale=1 + STEP), Case("iref_down", iref_scale=1 - STEP),
        Case("vdd_up", vdd_scale=1 + STEP), Case("vdd_down", vdd_scale=1 - STEP),
        Case("temp_up", temp_shift=TEMP_STEP), Case("temp_down", temp_shift=-TEMP_STEP),
        Case("mf_up", inject_a=-step_a), Case("mf_down", inject_a=step_a),
        Case("mp_up", inject_b=-step_b), Case("mp_down", inject_b=step_b),
    ]
    return cases


def select_of(code: int) -> int:
    """Band select asserted by a code: code 0 selects MF6, code 5 MF1."""
    return 6 - min(code, 5)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def sweep(spec: tuple) -> str:
    start, stop, points = spec
    return f"dec {points} {start:g} {stop:g}"


BLOCK_CIRCUIT = """\
vdd     vdd    0      dc {vdd}  
iref    vdd    nbias  dc 20u
iinja   0      a      dc 0
iinjb   0      b      dc 0

xbias   nbias ncasc pcasc vdd 0                                     bias
xcore   a b sel1 sel2 sel3 sel4 sel5 sel6 nbias ncasc vdd 0         core
xout    a out nbias pcasc vdd 0                                     outmirror

vsel1   seld1  0      dc 0
vsel2   seld2  0      dc 0
vsel3   seld3  0      dc 0
vsel4   seld4  0      dc 0
vsel5   seld5  0      dc 0
vsel6   seld6  0      dc 0
rsel1   seld1  sel1   1k
rsel2   seld2  sel2   1k
rsel3   seld3  sel3   1k
rsel4   seld4  sel4   1k
rsel5   seld5  sel5   1k
rsel6   seld6  sel6   1k

va      holda  0      dc 0.5 ac 0
vb      holdb  0      dc 1.2 ac 0
vout    out    0      dc 0.5 ac 0
rha     holda  a      1e12
rhb     holdb  b      1e12

* Saved vectors
* v(vdd) is listed first because an op plot takes its first saved vector as
* the scale, which wrdata writes as the first column.
.save v(vdd) v(a) v(b) v(nbias) i(va) i(vb) i(vout)
"""


def case_control(case: Case, vdd: float, temp: float) -> str:
    supply = vdd * case.vdd_scale
    select = select_of(case.code)
    lines = [f"* case {case.name}",
             f"option temp={temp + case.temp_shift:g}",
             f"alter vdd dc = {supply:g}",
             f"alter iref dc = {IREF * case.iref_scale:g}"]
    lines += [f"alter vsel{k} dc = {supply if k == select else 0:g}" for k in range(1, 7)]
    lines += [
        "alter rha = 1e12", "alter rhb = 1e12",
        "alter va acmag = 0", "alter vb acmag = 0", "alter vout acmag = 0",
        f"alter iinja dc = {case.inject_a:g}", f"alter iinjb dc = {case.inject_b:g}",
        "alter vout dc = 0.5",
        "",
        "* out held at a, which the next section's input sits near",
        "destroy all", "op",
        "let hold = v(a)", 'set hold = "$&hold"', "alter vout dc = $hold",
        "",
        "* the source section's DC error flows into a",
        "destroy all", "op",
        f"wrdata {case.name}_source i(vout)",
        f"let inject = {case.inject_a:g} + i(vout)", 'set inject = "$&inject"',
        "alter iinja dc = $inject",
        "",
        "* operating point, then a, b and out held there",
        "destroy all", "op",
        f"wrdata {case.name}_op v(a) v(b) i(vout) v(nbias)",
        'let hold = v(a)', 'set hold_a = "$&hold"',
        'let hold = v(b)', 'set hold_b = "$&hold"',
        "alter va dc = $hold_a", "alter vb dc = $hold_b", "alter vout dc = $hold_a",
        "alter rha = 1e-3", "alter rhb = 1e-3",
    ]
    for port, source in (("a", "va"), ("b", "vb"), ("out", "vout")):
        lines += [f"alter {source} acmag = 1", "destroy all",
                  f"ac {sweep(BLOCK_SWEEP)}",
                  f"wrdata {case.name}_{port} i(va) i(vb) i(vout)",
                  f"alter {source} acmag = 0"]
    return "\n".join(lines) + "\n"


def block_deck(header: str, netlist: str, cases: list[Case], vdd: float, temp: float) -> str:
    control = "\n".join(case_control(case, vdd, temp) for case in cases)
    return (f"model block runs\n.include {header}\n.include {netlist}\n\n{BLOCK_CIRCUIT}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n\n"
            f"{control}.endc\n.end\n")


FIXTURE_CIRCUIT = """\
.param code=0
vsupply vdd    0      {{vdd}}
vip     vdd    vdd_ip 0
xfix    in     out    load vdd vdd_ip 0 {fixture}
vout    out    load   0
iin     0      in     dc 0 ac 1

* output current as a voltage for .noise, 1 V per A
hsense  sense  0      vout 1

* Saved vectors
* v(vdd) is listed first because an op plot takes its first saved vector as
* the scale, which wrdata writes as the first column. onoise_total is not read,
* but .noise stops with an error when no integrated noise vector is saved.
.save v(vdd) i(vout) onoise_spectrum onoise_total
"""


def fixture_deck(header: str, netlist: str, title: str, includes: list[Path],
                 fixture: str, prefix: str) -> str:
    """ac at the filter codes and .noise at code 0 of one fixture, whose
    output current is read in vout."""
    lines = []
    for code in FILTER_CODES:
        lines += [f"* code {code}", f"alterparam code = {code}", "reset",
                  "destroy all", "op", f"wrdata {prefix}{code}_op i(vout)",
                  "destroy all", f"ac {sweep(FILTER_SWEEP)}",
                  "let magnitude = abs(i(vout))",
                  f"wrdata {prefix}{code}_ac magnitude"]
        if code == 0:
            # default matrix solver, because KLU breaks .noise
            lines += ["destroy all", f"noise v(sense) iin {sweep(NOISE_SWEEP)}",
                      "setplot noise1", f"wrdata {prefix}0_noise onoise_spectrum"]
        lines.append("")
    control = "\n".join(lines)
    included = "".join(f".include {path}\n" for path in includes)
    circuit = FIXTURE_CIRCUIT.format(fixture=fixture)
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"{included}\n"
            f"{circuit}\n.control\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\n\n{control}.endc\n.end\n")


def filter_deck(header: str, netlist: str) -> str:
    """The section from signoff's netlist alone, which holds the macro's
    extraction once biquad is in the bench's cell list."""
    return fixture_deck(header, netlist, "model filter runs",
                        [ROOT / "benches" / "fixture.spice"], "fixture", "filter")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

LOG_FAILURES = re.compile(
    r"error|stepping failed|transient op|singular matrix|timestep too small"
    r"|no such vector|not found|unknown|cannot|can't|aborted", re.IGNORECASE)


def check_log(text: str) -> None:
    """Raise on any line of an ngspice log that reports a failure."""
    if "Simulation executed from .control section" not in text:
        raise RuntimeError("ngspice log has no end of the control section")
    for line in text.splitlines():
        if LOG_FAILURES.search(line):
            raise RuntimeError(f"ngspice: {line.strip()}")


def read_wrdata(path: Path, names: list[str]) -> dict:
    """Columns of a wrdata file (one scale, vector names in the header).
    A vector named twice in a row is complex."""
    if not path.is_file():
        raise FileNotFoundError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds no data")
    header = lines[0]
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(header):
            raise ValueError(f"{path.name} line {number} has {len(tokens)} columns, "
                             f"not {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path.name} line {number} holds a value that is not a number")
        rows.append(row)
    data = np.array(rows)
    result = {"scale": data[:, 0]}
    for name in names:
        columns = [index for index, title in enumerate(header) if title == name and index > 0]
        if len(columns) == 1:
            result[name] = data[:, columns[0]]
        elif len(columns) == 2 and columns[1] == columns[0] + 1:
            result[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise ValueError(f"{path.name} has no column {name}")
    return result


def run_ngspice(deck: Path) -> None:
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT,
                                timeout=NGSPICE_TIMEOUT)
    if status.returncode != 0:
        raise RuntimeError(f"ngspice exited with {status.returncode} on {deck.name}")
    check_log(log.read_text())


# ------------------------------------------------------------------------------
# Block run results
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class BlockRun:
    v_a: float
    v_b: float
    out_dc: float
    source_dc: float
    v_nbias: float
    table: biquad.Table


def read_block_run(folder: Path, name: str) -> BlockRun:
    op = read_wrdata(folder / f"{name}_op", ["v(a)", "v(b)", "i(vout)", "v(nbias)"])
    source = read_wrdata(folder / f"{name}_source", ["i(vout)"])
    freq = None
    columns = []
    for port in ("a", "b", "out"):
        data = read_wrdata(folder / f"{name}_{port}", ["i(va)", "i(vb)", "i(vout)"])
        if freq is None:
            freq = data["scale"]
        elif not np.array_equal(freq, data["scale"]):
            raise ValueError(f"{name}: sweeps of the three drives differ")
        # admittance is the current into the section, which the hold supplies
        columns.append(-np.stack([data["i(va)"], data["i(vb)"], data["i(vout)"]], axis=1))
    y = np.stack(columns, axis=2)
    return BlockRun(v_a=float(op["v(a)"][0]), v_b=float(op["v(b)"][0]),
                    out_dc=float(op["i(vout)"][0]), source_dc=float(source["i(vout)"][0]),
                    v_nbias=float(op["v(nbias)"][0]), table=biquad.Table(freq, y))


def transistor_band(folder: Path, code: int, prefix: str = "filter") -> biquad.Band:
    data = read_wrdata(folder / f"{prefix}{code}_ac", ["magnitude"])
    return biquad.measure(data["scale"], data["magnitude"])


def transistor_noise(folder: Path, prefix: str = "filter") -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and output noise density of the .noise run at code 0."""
    data = read_wrdata(folder / f"{prefix}0_noise", ["onoise_spectrum"])
    return data["scale"], data["onoise_spectrum"]


def density_at(freq, density, at: float) -> float:
    """Noise density at one frequency, interpolated in log-log."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at / 1e6:.1f} MHz is outside the noise sweep")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


# ------------------------------------------------------------------------------
# Model at the corner
# ------------------------------------------------------------------------------


def mismatch_terms(mirrors: Mirrors, gm_over_i: float, slopes: dict,
                   section: biquad.Section, sensitivity_c_ab: float) -> dict:
    """One-sigma change of f0 (relative) from each matched pair's mismatch.

    The sinks of the drawn core are separate fingers in its netlist, while
    the schematic blocks state one device with nf. MP's and MF's threshold
    mismatch does not move gm at a fixed current, and the kit has no
    current-factor mismatch, so they have no term.
    """
    def sigma_current(device: dict, drawn: bool) -> float:
        fingers = int(device.get("nf", 1)) if drawn else 1
        return gm_over_i * biquad.sigma_vt("nfet", device["w"], device["l"], fingers)

    reference = sigma_current(mirrors.reference, drawn=False)
    sink_a = sigma_current(mirrors.sink_a, drawn=True) * IREF * mirrors.ratio(mirrors.sink_a)
    sink_b = sigma_current(mirrors.sink_b, drawn=True) * IREF * mirrors.ratio(mirrors.sink_b)
    cancel = sigma_current(mirrors.cancel, drawn=False) * IREF * mirrors.ratio(mirrors.cancel)
    copy = section.gm_c * biquad.sigma_vt("pfet", mirrors.copy["w"], mirrors.copy["l"])
    source = mirrors.source_gm(section.gm_c) * biquad.sigma_vt("pfet", mirrors.source["w"], mirrors.source["l"])
    capacitor = biquad.sigma_mim(mirrors.capacitor["w"], mirrors.capacitor["l"])
    return {
        "reference": slopes["iref"] * reference,
        "sink_a": slopes["mf_current"] * math.hypot(sink_a, source),
        "sink_b": slopes["mp_current"] * sink_b,
        "source_dc": slopes["mf_current"] * math.hypot(cancel, copy),
        # CF taken as all of C_ab, an upper bound
        "capacitor": sensitivity_c_ab * capacitor,
    }


def nbias_gm_over_i(runs: dict) -> float:
    """gm/I of the nbias diode, from the iref steps, which the sinks share."""
    return (math.log((1 + STEP) / (1 - STEP))
            / (runs["iref_up"].v_nbias - runs["iref_down"].v_nbias))


def noise_sinks(mirrors: Mirrors, gm_over_i: float, section: biquad.Section) -> biquad.Sinks:
    return biquad.Sinks(a=gm_over_i * IREF * mirrors.ratio(mirrors.sink_a),
                        b=gm_over_i * IREF * mirrors.ratio(mirrors.sink_b),
                        cancel=gm_over_i * IREF * mirrors.ratio(mirrors.cancel),
                        source=mirrors.source_gm(section.gm_c))


def step_share(runs: dict, nominal: biquad.Section, f0: float, up: str, down: str) -> float:
    """Relative change of f0 for one step, summed over the core's elements."""
    plus = runs[up].table.section(f0)
    minus = runs[down].table.section(f0)
    return sum(biquad.budget_term(nominal, plus, minus).values())


def report(folder: Path, temp: float, mirrors: Mirrors, runs: dict) -> list[tuple[str, float]]:
    figures = []

    # model per code
    bands = {}
    sections = {}
    for code in CODES:
        bands[code], sections[code] = biquad.solve_f0(runs[f"code{code}"].table)
    section = sections[0]
    natural_f0, natural_q = biquad.natural(section)

    # transistors in the fixture
    measured = {code: transistor_band(folder, code) for code in FILTER_CODES}
    errors = {code: abs(bands[code].f0 - measured[code].f0) / measured[code].f0 * 100
              for code in FILTER_CODES}
    worst_code, worst_error = biquad.worst(errors)

    figures += [("model_f0_mhz", bands[0].f0 / 1e6),
                ("transistor_f0_mhz", measured[0].f0 / 1e6),
                ("f0_error_pct", errors[0]),
                ("model_f0_bottom_mhz", bands[5].f0 / 1e6),
                ("transistor_f0_bottom_mhz", measured[5].f0 / 1e6),
                ("f0_error_bottom_pct", errors[5]),
                ("f0_error_worst_pct", worst_error),
                ("model_q", bands[0].q), ("transistor_q", measured[0].q),
                ("model_q_bottom", bands[5].q), ("transistor_q_bottom", measured[5].q),
                ("model_gain_db", bands[0].gain_db), ("transistor_gain_db", measured[0].gain_db),
                ("model_natural_f0_mhz", natural_f0 / 1e6), ("model_natural_q", natural_q)]
    for code in CODES:
        figures += [(f"model_f0_code{code}_mhz", bands[code].f0 / 1e6),
                    (f"model_q_code{code}", bands[code].q),
                    (f"model_gain_code{code}_db", bands[code].gain_db)]

    # elements at code 0
    nominal = runs["code0"]
    figures += [("gm_p_ms", section.gm_p * 1e3), ("gm_f_ms", section.gm_f * 1e3),
                ("c_a_ff", section.c_a * 1e15), ("c_ab_ff", section.c_ab * 1e15),
                ("c_b_ff", section.c_b * 1e15), ("c_t_ff", section.c_t * 1e15),
                ("g_a_us", section.g_a * 1e6), ("g_b_us", section.g_b * 1e6),
                ("gm_c_ms", section.gm_c * 1e3), ("mirror_ratio", section.gm_c / section.gm_p),
                ("g_out_us", section.g_o * 1e6), ("c_out_ff", section.c_o * 1e15),
                ("out_dc_ua", nominal.out_dc * 1e6), ("source_dc_ua", nominal.source_dc * 1e6)]

    # sensitivities and budget at code 0
    f0 = bands[0].f0
    slopes_named = biquad.sensitivities(section)
    figures += [(f"sens_{name}", value) for name, value in slopes_named.items()]
    span = math.log((1 + STEP) / (1 - STEP)) / 2
    iref_share = step_share(runs, section, f0, "iref_up", "iref_down")
    vdd_share = step_share(runs, section, f0, "vdd_up", "vdd_down")
    temp_share = step_share(runs, section, f0, "temp_up", "temp_down")
    step_a = STEP * IREF * mirrors.mf_ratio()
    step_b = STEP * IREF * mirrors.ratio(mirrors.sink_b)
    slopes = {"iref": iref_share / span,
              "mf_current": step_share(runs, section, f0, "mf_up", "mf_down") / step_a,
              "mp_current": step_share(runs, section, f0, "mp_up", "mp_down") / step_b}
    gm_over_i = nbias_gm_over_i(runs)
    mismatch = mismatch_terms(mirrors, gm_over_i, slopes, section, slopes_named["c_ab"])
    mismatch_total = biquad.root_sum_square(mismatch.values())
    budget = {"mismatch": mismatch_total, "iref": iref_share,
              "vdd": vdd_share, "temperature": temp_share}
    figures += [("gm_over_i_per_v", gm_over_i),
                ("budget_mismatch_pct", mismatch_total * 100),
                ("budget_iref_pct", iref_share * 100),
                ("budget_vdd_pct", vdd_share * 100),
                ("budget_temp_pct", temp_share * 100)]
    figures += [(f"mismatch_{name}_pct", value * 100) for name, value in mismatch.items()]

    # noise at code 0
    noise_freq, density = transistor_noise(folder)
    sinks = noise_sinks(mirrors, gm_over_i, section)
    strip = biquad.Fixture.strip(section)
    model_density = biquad.output_noise(strip, sinks, temp, noise_freq)
    at_f0 = density_at(noise_freq, density, measured[0].f0)
    model_at_f0 = float(biquad.output_noise(strip, sinks, temp, bands[0].f0)[0])
    fine = np.geomspace(noise_freq[0], noise_freq[-1], 4001)
    figures += [
        ("noise_f0_pa", at_f0 * 1e12),
        ("model_noise_f0_pa", model_at_f0 * 1e12),
        ("noise_band_na", biquad.band_noise(noise_freq, density, measured[0].low,
                                            measured[0].high) * 1e9),
        ("model_noise_band_na", biquad.band_noise(
            fine, biquad.output_noise(strip, sinks, temp, fine),
            bands[0].low, bands[0].high) * 1e9),
        ("model_gamma_nfet", biquad.GAMMA_NFET), ("model_gamma_pfet", biquad.GAMMA_PFET),
        ("noise_band_low_mhz", measured[0].low / 1e6),
        ("noise_band_high_mhz", measured[0].high / 1e6)]
    write_noise_csv(folder.parent / "noise_density.csv", noise_freq, density, model_density)

    print(f"dominant term of the f0 budget: {biquad.dominant(budget)}; "
          f"of the mismatch: {biquad.dominant(mismatch)}; "
          f"worst model error at code {worst_code}")
    return figures


def write_noise_csv(path: Path, freq, density, model_density) -> None:
    lines = ["frequency_hz,transistor_pa_per_rthz,model_pa_per_rthz"]
    lines += [f"{f:.6e},{d * 1e12:.6g},{m * 1e12:.6g}"
              for f, d, m in zip(freq, density, model_density)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise RuntimeError(f"${name} is not set; the bench runs under signoff")
    return value


def main() -> int:
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))

        data = folder / "model"
        shutil.rmtree(data, ignore_errors=True)
        data.mkdir(parents=True)

        mirrors = Mirrors.from_cells()
        cases = block_cases(mirrors)
        blocks = data / "blocks.sp"
        blocks.write_text(block_deck(header, netlist, cases, vdd, temp))
        filters = data / "filter.sp"
        filters.write_text(filter_deck(header, netlist))
        run_ngspice(blocks)
        run_ngspice(filters)

        runs = {case.name: read_block_run(data, case.name) for case in cases}
        figures = report(data, temp, mirrors, runs)
    except Exception as error:  # every failure ends the bench
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return print_figures("model", figures)


def print_figures(bench: str, figures: list[tuple[str, float]]) -> int:
    """Print the figures as "name = number", or fail on one that is not a number."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{bench}: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
