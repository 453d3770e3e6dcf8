# ------------------------------------------------------------------------------
# test_model.py  biquad model, its measures and the bench's readers
# ------------------------------------------------------------------------------
import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CAPTURED = CASES / "model_tt"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import biquad  # noqa: E402

# ------------------------------------------------------------------------------
# Hand case
# ------------------------------------------------------------------------------
# gm_p = 2 mS, gm_f = 4 mS, C_a = 5 pF, C_ab = 2 pF, C_b = 0.3 pF, C_t = 0.1 pF,
# g_a = 0.2 mS, g_b = 20 uS:
#   a2 = 5*2.3 + 2*0.3 - 2*0.1                 = 11.9 pF^2
#   a1 = 2m*2p + 4m*0.2p + 0.2m*2.3p + 20u*7p   = 4 + 0.8 + 0.46 + 0.14 = 5.4e-15
#   a0 = 2m*4m + 20u*(0.2m + 4m)               = 8.084e-6
#   f0 = sqrt(8.084e-6 / 11.9e-24) / 2 pi      = 8.2422e8 / 2 pi = 131.18 MHz
#   Q  = sqrt(8.084e-6 * 11.9e-24) / 5.4e-15   = 9.8081e-15 / 5.4e-15 = 1.8163
# A factor of 2 in any element moves f0 or Q by 0.5% or more, and C_t of the
# other sign gives 130.07 MHz and Q 1.57.

HAND = biquad.Section(gm_p=2e-3, gm_f=4e-3, c_a=5e-12, c_ab=2e-12, c_b=0.3e-12,
                      c_t=0.1e-12, g_a=0.2e-3, g_b=20e-6,
                      gm_c=2e-3, c_c=0.0, g_o=0.0, c_o=0.0)
HAND_F0 = 131.18e6
HAND_Q = 1.8163


def test_hand_case_f0_and_q():
    f0, q = biquad.natural(HAND)
    assert f0 == pytest.approx(HAND_F0, rel=2e-4)
    assert q == pytest.approx(HAND_Q, rel=2e-4)


@pytest.mark.parametrize("name", biquad.CORE_ELEMENTS)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_in_any_element_is_seen(name, factor):
    f0, q = biquad.natural(HAND.scaled(name, factor))
    moved = max(abs(f0 / HAND_F0 - 1), abs(q / HAND_Q - 1))
    assert moved > 4e-3


def test_swapped_transcapacitance_is_seen():
    f0, q = biquad.natural(replace(HAND, c_t=-HAND.c_t))
    assert abs(q / HAND_Q - 1) > 0.1
    assert abs(f0 / HAND_F0 - 1) > 5e-3


def test_admittance_signs():
    freq = 100e6
    w = 2 * math.pi * freq
    y = HAND.admittance(freq)[0]
    assert y[0, 0] == pytest.approx(0.2e-3 + 4e-3 + 1j * w * 7e-12)
    assert y[0, 1] == pytest.approx(-4e-3 - 1j * w * 2e-12)
    assert y[1, 0] == pytest.approx(2e-3 - 1j * w * 2.1e-12)
    assert y[1, 1] == pytest.approx(20e-6 + 1j * w * 2.3e-12)


def test_elements_round_trip_through_the_admittance():
    full = replace(HAND, c_c=-0.3e-12, g_o=30e-6, c_o=0.15e-12, g_ob=1e-7,
                   c_ob=2e-15, g_ao=3e-6, c_ao=-1e-15, g_bo=4e-6, c_bo=5e-16)
    back = biquad.Section.from_admittance(full.admittance(150e6)[0], 150e6)
    for name in full.__dataclass_fields__:
        assert getattr(back, name) == pytest.approx(getattr(full, name), rel=1e-9, abs=1e-22)


def test_garbled_admittance_fails():
    y = HAND.admittance(1e8)[0]
    y[1, 1] = complex("nan")
    with pytest.raises(ValueError):
        biquad.Section.from_admittance(y, 1e8)
    with pytest.raises(ValueError):
        biquad.Section.from_admittance(np.zeros((2, 2)), 1e8)


# ------------------------------------------------------------------------------
# Fixture and band
# ------------------------------------------------------------------------------
# With g_b = C_t = 0, no source loading and a load that shorts out, the output
# is gm_c s (C_ab + C_b) / D(s), a pure bandpass whose peak is f0 and whose
# -3 dB width is f0 / Q.

PURE = replace(HAND, g_b=0.0, c_t=0.0)
QUIET = biquad.Section(gm_p=0.0, gm_f=1e-3, c_a=1e-12, c_ab=0.0, c_b=1e-12, c_t=0.0,
                       g_a=0.0, g_b=1e-3, gm_c=0.0, c_c=0.0, g_o=0.0, c_o=0.0)
SHORT = replace(QUIET, g_a=1e3)


def pure_fixture() -> biquad.Fixture:
    return biquad.Fixture(dut=PURE, source=QUIET, load=SHORT)


def test_pure_bandpass_band_matches_its_polynomial():
    f0, q = biquad.natural(PURE)
    a2, a1, a0 = biquad.characteristic(PURE)
    band = biquad.fixture_band(pure_fixture())
    assert band.f0 == pytest.approx(f0, rel=1e-4)
    assert band.q == pytest.approx(q, rel=1e-3)
    assert band.gain == pytest.approx(PURE.gm_c * (PURE.c_ab + PURE.c_b) / a1, rel=1e-3)


def test_pure_bandpass_is_inverting():
    f0, _ = biquad.natural(PURE)
    h = pure_fixture().response(f0)[0]
    assert h.real < 0 and abs(h.imag) < 1e-3 * abs(h)


def test_sensitivities_of_the_pure_bandpass():
    slopes = biquad.sensitivities(PURE, source=QUIET, load=SHORT)
    a2, _, _ = biquad.characteristic(PURE)
    assert slopes["gm_p"] == pytest.approx(0.5, abs=2e-3)
    assert slopes["gm_f"] == pytest.approx(0.5, abs=2e-3)
    expected = -0.5 * PURE.c_a * (PURE.c_ab + PURE.c_b) / a2
    assert slopes["c_a"] == pytest.approx(expected, abs=2e-3)


def test_budget_term_follows_the_change():
    plus = HAND.scaled("gm_p", 1.02)
    minus = HAND.scaled("gm_p", 0.98)
    shares = biquad.budget_term(HAND, plus, minus)
    slope = biquad.sensitivities(HAND, names=["gm_p"])["gm_p"]
    assert 0.4 < slope < 0.6
    assert shares["gm_p"] == pytest.approx(slope * 0.02, rel=1e-6)
    assert abs(shares["c_a"]) < 1e-12


# ------------------------------------------------------------------------------
# Measures of sampled responses
# ------------------------------------------------------------------------------


def bumps(first: float, second: float):
    freq = np.geomspace(10e6, 1e9, 801)
    x = np.log(freq)
    magnitude = (first * np.exp(-((x - np.log(50e6)) / 0.2) ** 2)
                 + second * np.exp(-((x - np.log(300e6)) / 0.2) ** 2))
    return freq, magnitude


@pytest.mark.parametrize("first, second, where", [(1.0, 0.6, 50e6), (0.6, 1.0, 300e6)])
def test_peak_takes_the_higher_bump(first, second, where):
    freq, magnitude = bumps(first, second)
    f0, height = biquad.peak(freq, magnitude)
    assert f0 == pytest.approx(where, rel=1e-3)
    assert height == pytest.approx(max(first, second), rel=1e-3)


def test_peak_between_samples():
    freq = np.geomspace(10e6, 1e9, 81)
    magnitude = np.exp(-((np.log(freq) - np.log(123.4e6)) / 0.5) ** 2)
    assert biquad.peak(freq, magnitude)[0] == pytest.approx(123.4e6, rel=2e-3)


def test_half_power_of_a_known_curve():
    freq = np.geomspace(10e6, 1e9, 4001)
    q, f0 = 2.0, 100e6
    x = freq / f0
    magnitude = 1 / np.sqrt(1 + q * q * (x - 1 / x) ** 2)
    band = biquad.measure(freq, magnitude)
    assert band.f0 == pytest.approx(f0, rel=1e-4)
    assert band.q == pytest.approx(q, rel=1e-3)


def test_response_with_no_peak_or_nan_fails():
    freq = np.geomspace(10e6, 1e9, 101)
    with pytest.raises(ValueError):
        biquad.peak(freq, freq)
    magnitude = np.exp(-np.log(freq / 1e8) ** 2)
    magnitude[30] = np.nan
    with pytest.raises(ValueError):
        biquad.peak(freq, magnitude)
    with pytest.raises(ValueError):
        biquad.half_power(freq, np.ones_like(freq) + magnitude, 0.5)


# ------------------------------------------------------------------------------
# Worst and dominant picks
# ------------------------------------------------------------------------------


def test_worst_code_in_both_orders():
    assert biquad.worst({0: 0.4, 5: 1.2}) == (5, 1.2)
    assert biquad.worst({0: 1.2, 5: 0.4}) == (0, 1.2)
    assert biquad.worst({5: 0.4, 0: 1.2}) == (0, 1.2)


def test_dominant_term_by_magnitude_in_both_orders():
    assert biquad.dominant({"iref": 3.2, "temperature": -1.8}) == "iref"
    assert biquad.dominant({"temperature": -1.8, "iref": 3.2}) == "iref"
    assert biquad.dominant({"iref": 1.8, "temperature": -3.2}) == "temperature"
    assert biquad.dominant({"temperature": -3.2, "iref": 1.8}) == "temperature"


def test_empty_or_garbled_picks_fail():
    with pytest.raises(ValueError):
        biquad.worst({})
    with pytest.raises(ValueError):
        biquad.dominant({"iref": float("nan"), "vdd": 0.1})


# ------------------------------------------------------------------------------
# Mismatch and noise
# ------------------------------------------------------------------------------


def test_threshold_sigma_by_hand():
    # nfet W=8 L=2: 3.356 mV um * 1.024 * 0.99563 * 1.0025 / 4 um = 0.8575 mV
    assert biquad.sigma_vt("nfet", 8, 2) == pytest.approx(0.8575e-3, rel=1e-3)
    # ten fingers of W=10 L=2: factor 1.024 * 0.9895 * 1.0018, over sqrt(200)
    assert biquad.sigma_vt("nfet", 100, 2, fingers=10) == pytest.approx(0.24088e-3, rel=1e-3)
    # pfet W=120 L=1: 5.856 mV um / sqrt(120)
    assert biquad.sigma_vt("pfet", 120, 1) == pytest.approx(0.53458e-3, rel=1e-4)
    assert biquad.sigma_mim(30, 30) == pytest.approx(4.7e-3 / 30)
    with pytest.raises(ValueError):
        biquad.sigma_vt("nokit", 1, 1)


def test_noise_sources_by_hand():
    sinks = biquad.Sinks(a=2.5e-3, b=3e-3, cancel=3e-3)
    four_kt = 4 * 1.380649e-23 * 300.15
    densities = biquad.source_densities(HAND, sinks, 27.0, gamma_n=2.0, gamma_p=1.0)
    assert densities["a"] == pytest.approx(four_kt * 2 * 6.5e-3, rel=1e-9, abs=0)
    assert densities["b"] == pytest.approx(four_kt * (2e-3 + 2 * 3e-3), rel=1e-9, abs=0)
    assert densities["out"] == pytest.approx(four_kt * (2e-3 + 2 * 3e-3), rel=1e-9, abs=0)


def test_source_into_a_noise_by_hand():
    # the PMOS source adds gamma_p gm at a, and nothing at b or out
    quiet = biquad.Sinks(a=2.5e-3, b=3e-3, cancel=3e-3)
    loud = biquad.Sinks(a=2.5e-3, b=3e-3, cancel=3e-3, source=0.4e-3)
    four_kt = 4 * 1.380649e-23 * 300.15
    before = biquad.source_densities(HAND, quiet, 27.0, gamma_n=2.0, gamma_p=1.0)
    after = biquad.source_densities(HAND, loud, 27.0, gamma_n=2.0, gamma_p=1.5)
    assert after["a"] - before["a"] == pytest.approx(four_kt * 1.5 * 0.4e-3, rel=1e-9, abs=0)
    assert after["out"] == pytest.approx(four_kt * (1.5 * 2e-3 + 2 * 3e-3), rel=1e-9, abs=0)


def test_out_port_noise_reaches_the_output_directly():
    # only the copy makes noise, and the load shorts the output
    sinks = biquad.Sinks(a=0.0, b=0.0, cancel=0.0)
    quiet_core = replace(PURE, gm_p=0.0, gm_f=0.0, g_b=1e-3, g_a=1e-3)
    fixture = biquad.Fixture(dut=quiet_core, source=QUIET, load=SHORT)
    noise = biquad.output_noise(fixture, sinks, 27.0, 1e8, gamma_n=0.0, gamma_p=1.0)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * quiet_core.gm_c)
    assert noise[0] == pytest.approx(expected, rel=1e-3, abs=0)


def test_band_noise_of_a_flat_density():
    freq = np.geomspace(10e6, 1e9, 201)
    density = np.full(freq.size, 50e-12)
    assert biquad.band_noise(freq, density, 100e6, 164e6) == pytest.approx(50e-12 * 8e3,
                                                                           rel=1e-6)
    with pytest.raises(ValueError):
        biquad.band_noise(freq, density, 5e6, 164e6)


# ------------------------------------------------------------------------------
# Elements over frequency
# ------------------------------------------------------------------------------


def test_table_gives_the_section_between_its_points():
    freq = np.geomspace(40e6, 400e6, 21)
    table = biquad.Table(freq, HAND.admittance(freq))
    back = table.section(137e6)
    assert back.c_t == pytest.approx(HAND.c_t, rel=1e-9)
    assert back.g_a == pytest.approx(HAND.g_a, rel=1e-9)
    band, section = biquad.solve_f0(table)
    assert band.f0 == pytest.approx(biquad.fixture_band(biquad.Fixture.strip(HAND)).f0,
                                    rel=1e-5)
    with pytest.raises(ValueError):
        table.section(500e6)


def test_table_with_nan_fails():
    freq = np.geomspace(40e6, 400e6, 5)
    y = HAND.admittance(freq)
    y[2, 0, 0] = np.nan
    with pytest.raises(ValueError):
        biquad.Table(freq, y)


# ------------------------------------------------------------------------------
# Block run files
# ------------------------------------------------------------------------------
# Captured from the model bench at tt on the extracted core.


def test_captured_block_run_gives_the_transistor_f0():
    run = bench.read_block_run(CAPTURED, "code0")
    band, section = biquad.solve_f0(run.table)
    measured = bench.transistor_band(CAPTURED, 0)
    assert measured.f0 == pytest.approx(127.99e6, rel=1e-4)
    assert band.f0 == pytest.approx(measured.f0, rel=0.02)
    assert section.gm_p == pytest.approx(2.12e-3, rel=0.01)
    assert section.c_ab == pytest.approx(2.25e-12, rel=0.01)
    assert run.source_dc == pytest.approx(-3.29e-6, rel=0.01)


def test_captured_log_passes():
    bench.check_log((CAPTURED / "filter.log").read_text())


@pytest.mark.parametrize("line", [
    "Error: no such vector v(a)",
    "Warning: gmin stepping failed",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_log_with_a_failure_fails(line):
    text = (CAPTURED / "filter.log").read_text()
    with pytest.raises(RuntimeError):
        bench.check_log(line + "\n" + text)


def test_log_cut_short_fails():
    text = (CAPTURED / "filter.log").read_text()
    with pytest.raises(RuntimeError):
        bench.check_log(text.split("Simulation executed")[0])


def copy_case(tmp_path: Path) -> Path:
    folder = tmp_path / "run"
    shutil.copytree(CAPTURED, folder)
    return folder


def test_missing_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "code0_b").unlink()
    with pytest.raises(FileNotFoundError):
        bench.read_block_run(folder, "code0")


@pytest.mark.parametrize("bad", ["nan", "-inf", "garbled", ""])
def test_garbled_value_fails(tmp_path, bad):
    folder = copy_case(tmp_path)
    path = folder / "code0_a"
    lines = path.read_text().splitlines()
    tokens = lines[5].split()
    tokens[3] = bad
    lines[5] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.read_block_run(folder, "code0")


def test_missing_column_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "code0_op"
    path.write_text(path.read_text().replace("v(nbias)", "v(other)"))
    with pytest.raises(ValueError):
        bench.read_block_run(folder, "code0")


def test_header_only_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "filter0_ac"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        bench.transistor_band(folder, 0)


def test_sizes_from_a_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\nxsa  a nbias vss vss  sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 "
                    "ad=14.5\nxcf  b a  sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n")
    assert bench.device_size(cell, "xsa") == {"w": 100.0, "l": 2.0, "nf": 10.0}
    assert bench.device_size(cell, "xcf") == {"w": 30.0, "l": 30.0}
    with pytest.raises(ValueError):
        bench.device_size(cell, "xsb")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        bench.environment("SIGNOFF_DIR")


def write_cells(folder: Path, source: bool = True) -> Path:
    (folder / "bias.spice").write_text(
        "xnb nbias nbias vss vss nfet w=8 l=1\n"
        "xpd pcasc pcasc vdd vdd pfet w=6 l=1\n")
    (folder / "core.spice").write_text(
        "xsa a nbias_a vss vss nfet w=120 l=1 nf=12\n"
        "xsb bs nbias_b vss vss nfet w=120 l=1 nf=12\n"
        "xcf b a cap w=30 l=30\n")
    (folder / "outmirror.spice").write_text(
        "xcp oc a vdd vdd pfet w=120 l=1 nf=12\n"
        "xcs out nbias_c vss vss nfet w=120 l=1 nf=12\n"
        + ("xsrc a pcasc vdd vdd pfet w=14 l=1\n" if source else ""))
    return folder


def test_mf_current_is_the_a_sink_less_the_source(tmp_path):
    mirrors = bench.Mirrors.from_cells(write_cells(tmp_path))
    assert mirrors.ratio(mirrors.sink_a) == pytest.approx(15.0)
    assert mirrors.source_ratio() == pytest.approx(14 / 6)
    assert mirrors.mf_ratio() == pytest.approx(15.0 - 14 / 6)


def test_source_gm_scales_the_copys_by_current(tmp_path):
    mirrors = bench.Mirrors.from_cells(write_cells(tmp_path))
    assert mirrors.source_gm(3e-3) == pytest.approx(3e-3 * (14 / 6) / 15.0)


def test_cells_without_the_source_fail(tmp_path):
    with pytest.raises(ValueError):
        bench.Mirrors.from_cells(write_cells(tmp_path, source=False))


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def test_figures_are_printed_as_name_equals_number(capsys):
    assert bench.print_figures("model", [("f0_error_pct", 1.14288), ("c_a_ff", 5693.52)]) == 0
    assert capsys.readouterr().out == "f0_error_pct = 1.14288\nc_a_ff = 5693.52\n"


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_figure_that_is_not_a_number_prints_nothing_and_fails(capsys, bad):
    assert bench.print_figures("model", [("f0_error_pct", 1.0), ("c_a_ff", bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "c_a_ff is not a number" in captured.err
