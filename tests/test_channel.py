# ------------------------------------------------------------------------------
# test_channel.py  chain and channel model, and the channel bench
# ------------------------------------------------------------------------------
import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CAPTURED = CASES / "channel_tt"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import biquad  # noqa: E402
import channel_bench  # noqa: E402

FOUR_KT = 4 * 1.380649e-23 * 300.15

# ------------------------------------------------------------------------------
# Ideal sections
# ------------------------------------------------------------------------------
# A lowpass section: node a is G + sC to vss, and the out port delivers -gm v_a
# from an ideal current source. A chain of them multiplies -gm / Y at every
# node that an out port drives.

G = 1e-3
C = 2e-12


def lowpass(gm: float) -> biquad.Section:
    return biquad.Section(gm_p=0.0, gm_f=0.0, c_a=C, c_ab=0.0, c_b=0.0, c_t=0.0,
                          g_a=G, g_b=1e-3, gm_c=gm, c_c=0.0, g_o=0.0, c_o=0.0)


# The bandpass section of test_model.py: g_b = C_t = 0, and an ideal current
# source at out. Its H is -gm_c s (C_ab + C_b) / D(s), and its input admittance
# with b open is D(s) / (s (C_ab + C_b)).
PURE = biquad.Section(gm_p=2e-3, gm_f=4e-3, c_a=5e-12, c_ab=2e-12, c_b=0.3e-12,
                      c_t=0.0, g_a=0.2e-3, g_b=0.0, gm_c=2e-3, c_c=0.0, g_o=0.0, c_o=0.0)
QUIET = biquad.Section(gm_p=0.0, gm_f=1e-3, c_a=1e-12, c_ab=0.0, c_b=1e-12, c_t=0.0,
                       g_a=0.0, g_b=1e-3, gm_c=0.0, c_c=0.0, g_o=0.0, c_o=0.0)
SHORT = replace(QUIET, g_a=1e3)

FREQ = np.array([60e6, 100e6, 131e6, 170e6, 300e6])


def pure_h(freq):
    s = 2j * np.pi * freq
    a2, a1, a0 = biquad.characteristic(PURE)
    return -PURE.gm_c * s * (PURE.c_ab + PURE.c_b) / (a2 * s * s + a1 * s + a0)


def pure_input(freq):
    s = 2j * np.pi * freq
    a2, a1, a0 = biquad.characteristic(PURE)
    return (a2 * s * s + a1 * s + a0) / (s * (PURE.c_ab + PURE.c_b))


def pure_channel(balance: float = 0.0) -> biquad.Channel:
    return biquad.Channel(first=PURE, second=PURE, source=QUIET, load=SHORT, balance=balance)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------


def test_chain_ports():
    chain = biquad.Chain((QUIET, PURE, PURE, SHORT))
    assert chain.size == 8
    assert chain.ports(0) == (0, 1, 2)
    assert chain.ports(2) == (4, 5, 6)
    assert chain.ports(3) == (6, 7, None)


def test_chain_of_lowpass_sections_by_hand():
    chain = biquad.Chain((lowpass(1e-3), lowpass(2e-3), lowpass(3e-3), lowpass(4e-3)))
    y = G + 2j * np.pi * FREQ * C
    assert chain.output(FREQ, 2, 1) == pytest.approx(-2e-3 / y, rel=1e-9)
    assert chain.output(FREQ, 2, 2) == pytest.approx(6e-6 / y ** 2, rel=1e-9)
    assert chain.output(FREQ, 4, 2) == pytest.approx(-3e-3 / y, rel=1e-9)
    # nothing flows back against an ideal out port
    assert np.abs(chain.output(FREQ, 4, 1)).max() < 1e-12


def test_shunt_loads_its_own_node_only():
    shunt = 3e-12
    chain = biquad.Chain((lowpass(1e-3), lowpass(2e-3), lowpass(3e-3), lowpass(4e-3)),
                         shunts=((4, shunt),))
    s = 2j * np.pi * FREQ
    y = G + s * C
    expected = (-2e-3 / y) * (-3e-3 / (y + s * shunt))
    assert chain.output(FREQ, 2, 2) == pytest.approx(expected, rel=1e-9)
    assert chain.output(FREQ, 2, 1) == pytest.approx(-2e-3 / y, rel=1e-9)


def test_fixture_is_the_chain_of_three():
    fixture = biquad.Fixture(dut=PURE, source=QUIET, load=SHORT)
    chain = biquad.Chain((QUIET, PURE, SHORT))
    assert np.array_equal(fixture.matrix(FREQ), chain.matrix(FREQ))
    assert fixture.response(FREQ) == pytest.approx(pure_h(FREQ), rel=1e-9)


def test_last_section_has_no_output():
    chain = biquad.Chain((QUIET, PURE, SHORT))
    with pytest.raises(ValueError):
        chain.output(FREQ, 2, 2)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------


def test_two_sections_give_h_squared():
    h = pure_h(FREQ)
    assert pure_channel().response(FREQ) == pytest.approx(h * h, rel=1e-9)


def test_channel_is_not_inverting_at_f0():
    f0, _ = biquad.natural(PURE)
    h = pure_channel().response(f0)[0]
    assert h.real > 0 and abs(h.imag) < 1e-3 * abs(h)


@pytest.mark.parametrize("balance", [0.5e-12, 1e-12, 2e-12])
def test_balance_divides_the_current_into_the_second_section(balance):
    # current out of the first splits between the second's input and the shunt
    s = 2j * np.pi * FREQ
    y_in = pure_input(FREQ)
    expected = pure_h(FREQ) ** 2 * y_in / (y_in + s * balance)
    assert pure_channel(balance).response(FREQ) == pytest.approx(expected, rel=1e-9)


def test_balance_of_the_other_sign_is_seen():
    plus = pure_channel(1e-12).response(FREQ)
    minus = pure_channel(-1e-12).response(FREQ)
    assert np.abs(plus / minus - 1).max() > 0.05


def test_channel_band_of_two_pure_sections():
    single = biquad.fixture_band(biquad.Fixture(dut=PURE, source=QUIET, load=SHORT))
    double = biquad.channel_band(pure_channel())
    assert double.f0 == pytest.approx(single.f0, rel=1e-4)
    assert double.gain_db == pytest.approx(2 * single.gain_db, abs=1e-3)
    width = (single.high - single.low) * math.sqrt(math.sqrt(2) - 1)
    assert double.high - double.low == pytest.approx(width, rel=2e-3)


def test_balance_lowers_the_channel_f0():
    # about 1 pF more on mid, against the node's own 7 pF
    without = biquad.channel_band(pure_channel())
    loaded = biquad.channel_band(pure_channel(1e-12))
    assert loaded.f0 < without.f0 * 0.99


def test_solve_channel_of_a_flat_table():
    hand = replace(PURE, g_b=20e-6, c_t=0.1e-12, c_o=0.1e-12, g_o=50e-6)
    freq = np.geomspace(40e6, 400e6, 21)
    table = biquad.Table(freq, hand.admittance(freq))
    band, section = biquad.solve_channel(table, 30e-15)
    expected = biquad.channel_band(biquad.Channel.strip(hand, 30e-15))
    assert band.f0 == pytest.approx(expected.f0, rel=1e-5)
    assert band.gain == pytest.approx(expected.gain, rel=1e-5)
    assert section.c_ab * 1e12 == pytest.approx(hand.c_ab * 1e12, rel=1e-9)


# ------------------------------------------------------------------------------
# Channel noise
# ------------------------------------------------------------------------------
# Only the out ports make noise (4kT gm_c each, gamma_p = 1): the second's own
# reaches the output directly, the first's through the second, the source's
# through both, and the load's sits on a held node.


def test_channel_noise_of_lowpass_sections_by_hand():
    source, first, second, load = (lowpass(gm) for gm in (1e-3, 2e-3, 3e-3, 40e-3))
    balance = 1e-12
    channel = biquad.Channel(first=first, second=second, source=source, load=load,
                             balance=balance)
    sinks = biquad.Sinks(a=0.0, b=0.0, cancel=0.0)
    noise = biquad.channel_noise(channel, sinks, 27.0, FREQ, gamma_n=0.0, gamma_p=1.0)
    s = 2j * np.pi * FREQ
    through_second = np.abs(3e-3 / (G + s * (C + balance))) ** 2
    through_first = np.abs(2e-3 / (G + s * C)) ** 2
    power = FOUR_KT * (3e-3 + 2e-3 * through_second + 1e-3 * through_first * through_second)
    assert noise * 1e12 == pytest.approx(np.sqrt(power) * 1e12, rel=1e-9)


def test_strip_noise_is_the_chain_noise_of_its_dut():
    sinks = biquad.Sinks(a=2.5e-3, b=3e-3, cancel=3e-3, source=0.4e-3)
    fixture = biquad.Fixture.strip(PURE)
    strip = biquad.output_noise(fixture, sinks, 27.0, FREQ)
    chain = biquad.chain_noise(fixture.chain, 1, sinks, 27.0, FREQ)
    assert np.array_equal(strip, chain)


def test_channel_noise_exceeds_the_strip_noise_at_f0():
    sinks = biquad.Sinks(a=2.5e-3, b=3e-3, cancel=3e-3, source=0.4e-3)
    f0, _ = biquad.natural(PURE)
    strip = biquad.output_noise(biquad.Fixture.strip(PURE), sinks, 27.0, f0)[0]
    channel = biquad.channel_noise(biquad.Channel.strip(PURE), sinks, 27.0, f0)[0]
    assert channel > strip


# ------------------------------------------------------------------------------
# MIM capacitance
# ------------------------------------------------------------------------------
# 3.5 um square: side 3.475 um at typ, 3.4295 um at high, 3.5205 um at low
#   typ   2.000 * 3.475^2  + 0.19 * 4 * 3.475  = 24.1513 + 2.6410 = 26.7923 fF
#   high  2.231 * 3.4295^2 + 0.35 * 4 * 3.4295 = 26.2398 + 4.8013 = 31.0411 fF
#   low   1.778 * 3.5205^2 + 0.03 * 4 * 3.5205 = 22.0362 + 0.4225 = 22.4587 fF


@pytest.mark.parametrize("corner, expected", [
    ("typ", 26.7923), ("high", 31.0411), ("low", 22.4587)])
def test_mim_capacitance_by_hand(corner, expected):
    assert biquad.mim_capacitance(3.5, 3.5, corner) * 1e15 == pytest.approx(expected, rel=1e-5)


def test_mim_capacitance_of_a_long_plate():
    # 30 x 3 um at typ: 2 * 29.975 * 2.975 + 0.19 * 2 * 32.95 = 178.351 + 12.521 fF
    assert biquad.mim_capacitance(30, 3) * 1e15 == pytest.approx(190.872, rel=1e-5)
    assert biquad.mim_capacitance(3, 30) * 1e15 == pytest.approx(190.872, rel=1e-5)


def test_mim_capacitance_with_bad_input_fails():
    with pytest.raises(ValueError):
        biquad.mim_capacitance(3.5, 3.5, "tt")
    with pytest.raises(ValueError):
        biquad.mim_capacitance(0.0, 3.5)


def test_balance_capacitance_from_a_cell(tmp_path):
    cell = tmp_path / "channel.spice"
    cell.write_text(".subckt channel in out vss\n"
                    "xbalance mid vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\n.ends\n")
    assert channel_bench.balance_capacitance("typ", cell) * 1e15 == pytest.approx(26.7923,
                                                                                  rel=1e-5)
    assert channel_bench.balance_capacitance("high", cell) * 1e15 == pytest.approx(31.0411,
                                                                                   rel=1e-5)


@pytest.mark.parametrize("line", [
    "xbalance mid vss sky130_fd_pr__cap_mim_m3_1 l=3.5",
    "xbalance mid vss sky130_fd_pr__cap_mim_m3_1 w=abc l=3.5",
    "xother mid vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5",
])
def test_balance_capacitor_missing_or_garbled_fails(tmp_path, line):
    cell = tmp_path / "channel.spice"
    cell.write_text(f".subckt channel in out vss\n{line}\n.ends\n")
    with pytest.raises(ValueError):
        channel_bench.balance_capacitance("typ", cell)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def test_block_cases_are_the_model_bench_cases():
    mirrors = bench.Mirrors.from_cells()
    cases = channel_bench.block_cases(mirrors)
    assert [case.name for case in cases] == ["code0", "code5", "iref_up", "iref_down"]
    same = {case.name: case for case in bench.block_cases(mirrors)}
    assert all(case == same[case.name] for case in cases)


def test_channel_deck():
    deck = channel_bench.channel_deck("/corner/header.spice", "/corner/cells.spice")
    assert deck.startswith("channel model runs\n")
    assert "xfix    in     out    load vdd vdd_ip 0 channel_fixture\n" in deck
    assert f".include {ROOT / 'cells' / 'channel.spice'}\n" in deck
    assert f".include {ROOT / 'benches' / 'channel' / 'fixture.spice'}\n" in deck
    assert "biquad.spice" not in deck, "the sections come from signoff's netlist, the macro's extraction"
    assert "wrdata channel0_ac magnitude" in deck
    assert "wrdata channel5_ac magnitude" in deck
    assert deck.count("noise v(sense) iin dec 100 1e+07 1e+09") == 1
    assert "wrdata channel0_noise onoise_spectrum" in deck
    assert ".save v(vdd) i(vout) onoise_spectrum onoise_total\n" in deck
    assert "klu" not in deck.lower()


def test_filter_deck_keeps_its_fixture():
    deck = bench.filter_deck("/corner/header.spice", "/corner/cells.spice")
    assert "xfix    in     out    load vdd vdd_ip 0 fixture\n" in deck
    assert "vsupply vdd    0      {vdd}\n" in deck
    assert ".include /corner/cells.spice\n" in deck
    assert "biquad.spice" not in deck, "the section comes from signoff's netlist, the macro's extraction"
    assert "wrdata filter0_noise onoise_spectrum" in deck
    assert ".save v(vdd) i(vout) onoise_spectrum onoise_total\n" in deck


def test_gm_over_i_and_sinks_of_the_iref_steps():
    runs = {"iref_up": SimpleNamespace(v_nbias=0.80), "iref_down": SimpleNamespace(v_nbias=0.78)}
    gm_over_i = bench.nbias_gm_over_i(runs)
    assert gm_over_i == pytest.approx(math.log(1.05 / 0.95) / 0.02, rel=1e-9)
    mirrors = bench.Mirrors.from_cells()
    sinks = bench.noise_sinks(mirrors, 5.0, PURE)
    assert sinks.a == pytest.approx(5.0 * 20e-6 * mirrors.ratio(mirrors.sink_a))
    assert sinks.b == pytest.approx(5.0 * 20e-6 * mirrors.ratio(mirrors.sink_b))
    assert sinks.source == pytest.approx(mirrors.source_gm(PURE.gm_c))


def test_density_at_interpolates_in_log_log():
    freq = np.array([10e6, 100e6, 1e9])
    density = 1e9 / freq
    assert bench.density_at(freq, density, 31.6e6) == pytest.approx(1e9 / 31.6e6, rel=1e-9)
    with pytest.raises(ValueError):
        bench.density_at(freq, density, 2e9)


# ------------------------------------------------------------------------------
# Captured run
# ------------------------------------------------------------------------------
# Channel model bench at tt on the extracted blocks


def captured_report(tmp_path: Path, remove: str = "", garble: str = ""):
    folder = tmp_path / "run" / "channel"
    shutil.copytree(CAPTURED, folder)
    if remove:
        (folder / remove).unlink()
    if garble:
        path = folder / garble
        lines = path.read_text().splitlines()
        tokens = lines[7].split()
        tokens[1] = "garbled"
        lines[7] = " ".join(tokens)
        path.write_text("\n".join(lines) + "\n")
    mirrors = bench.Mirrors.from_cells()
    runs = {case.name: bench.read_block_run(folder, case.name)
            for case in channel_bench.block_cases(mirrors)}
    balance = biquad.mim_capacitance(3.5, 3.5)
    return dict(channel_bench.report(folder, 27.0, mirrors, runs, balance)), folder


def test_captured_run_gives_its_figures(tmp_path):
    figures, folder = captured_report(tmp_path)
    assert figures["channel_f0_mhz"] == pytest.approx(128.237, rel=1e-4)
    assert figures["channel_model_f0_mhz"] == pytest.approx(129.703, rel=1e-4)
    assert figures["f0_error_pct"] == pytest.approx(1.1433, rel=1e-3)
    assert figures["channel_f0_bottom_mhz"] == pytest.approx(89.175, rel=1e-4)
    assert figures["f0_error_bottom_pct"] == pytest.approx(0.8298, rel=1e-3)
    assert figures["channel_gain_db"] == pytest.approx(-0.0214, abs=2e-3)
    assert figures["channel_bw_mhz"] == pytest.approx(37.814, rel=1e-3)
    assert figures["noise_f0_pa"] == pytest.approx(69.377, rel=1e-3)
    assert figures["model_noise_f0_pa"] == pytest.approx(66.604, rel=1e-3)
    assert figures["noise_band_na"] == pytest.approx(384.68, rel=1e-3)
    assert figures["balance_ff"] == pytest.approx(26.79, rel=1e-3)
    lines = (folder.parent / "noise_density.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,transistor_pa_per_rthz,model_pa_per_rthz"
    assert len(lines) == 202


def test_captured_channel_response_is_squared_in_shape():
    # the channel's -3 dB width is well below a section's at the same f0
    band = bench.transistor_band(CAPTURED, 0, "channel")
    assert band.q > 3.0


def test_captured_log_passes():
    bench.check_log((CAPTURED / "channel.log").read_text())


@pytest.mark.parametrize("name", ["channel0_noise", "channel5_ac", "code5_out"])
def test_captured_run_with_a_file_missing_fails(tmp_path, name):
    with pytest.raises(FileNotFoundError):
        captured_report(tmp_path, remove=name)


@pytest.mark.parametrize("name", ["channel0_noise", "channel0_ac", "iref_up_a"])
def test_captured_run_with_a_garbled_file_fails(tmp_path, name):
    with pytest.raises(ValueError):
        captured_report(tmp_path, garble=name)


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_DIR", None), ("SIGNOFF_VDD", "one point eight")])
def test_bench_without_its_environment_fails(monkeypatch, tmp_path, capsys, name, value):
    for key, setting in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                         ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                         ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, setting)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert channel_bench.main() == 1
    assert "channel model:" in capsys.readouterr().err
