import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from eye.measure import measure, read_wave
from eye.prbs import sent_bits
from model import bench, decks, fit

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return bench.compile_model(tmp_path_factory.mktemp("model"))


def run(binary, folder, params, *plusargs):
    out = folder / "out.dat"
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={out}", *plusargs],
                          capture_output=True, text=True), out


def edited(folder, replace=None, drop=None, extra=""):
    lines = (CASES / "params.txt").read_text().splitlines()
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    if replace:
        lines = [f"{replace[0]} = {replace[1]}" if line.startswith(replace[0] + " ") else line for line in lines]
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# TESTBENCH

def test_small_step_gives_the_model_gain(binary, tmp_path):
    result, out = run(binary, tmp_path, CASES / "params.txt", "+step_mv=10")
    assert result.returncode == 0, result.stdout
    time, gate = fit.read_columns(out, ["time", "v(gatep,gaten)"])
    swing = fit.settled(time, gate, 28e-9, 30e-9) - fit.settled(time, gate, 17e-9, 19e-9)
    assert swing / 0.01 == pytest.approx(14, rel=0.01)


def test_prbs7_record_measures_as_an_eye(binary, tmp_path):
    bits = tmp_path / "bits.txt"
    bits.write_text("".join(f"{bit}\n" for bit in sent_bits()))
    result, out = run(binary, tmp_path, CASES / "params.txt", f"+bits={bits}", "+sample_ps=5")
    assert result.returncode == 0, result.stdout
    figures, _ = measure(read_wave(out), None, 2.56e9)
    assert figures["amplitude_ma"] == pytest.approx(6, rel=0.05)
    assert 30 < figures["rise_ps"] < figures["fall_ps"] < 90  # the rise slew is the larger


@pytest.mark.parametrize("case", ["missing", "unparsed", "unknown", "negative"])
def test_bad_parameter_file_stops_the_run(binary, tmp_path, case):
    params = {
        "missing": lambda: edited(tmp_path, drop="loop_zeta"),
        "unparsed": lambda: edited(tmp_path, replace=("la_q", "0.5x")),
        "unknown": lambda: edited(tmp_path, extra="la_gain_db = 23\n"),
        "negative": lambda: edited(tmp_path, replace=("mod_a", "-0.006")),
    }[case]()
    result, _ = run(binary, tmp_path, params, "+step_mv=10")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(binary, tmp_path):
    result, _ = run(binary, tmp_path, tmp_path / "none.txt", "+step_mv=10")
    assert result.returncode != 0


def test_unstable_loop_is_caught_as_not_finite(binary, tmp_path):
    # 1 ps steps cannot follow a 1 THz loop, so the integration diverges
    params = edited(tmp_path, replace=("loop_hz", "1e12"))
    result, _ = run(binary, tmp_path, params, "+step_mv=10")
    assert result.returncode != 0
    assert "not finite" in result.stdout + result.stderr


def test_garbled_bit_file_stops_the_run(binary, tmp_path):
    bits = tmp_path / "bits.txt"
    bits.write_text("1\n0\n2\n")
    result, _ = run(binary, tmp_path, CASES / "params.txt", f"+bits={bits}")
    assert result.returncode != 0


# FITS

def test_peaked_response_fit_recovers_its_parameters():
    frequency = np.logspace(7, 10.3, 200)
    response = 14 * fit.peaked_response(frequency, 4.6e9, 0.58, 3.2e10) / (1 + 2j * np.pi * frequency * 1e-13)
    fitted = fit.fit_la_response(frequency, response)
    assert fitted["la_gain"] == pytest.approx(14, rel=1e-3)
    assert fitted["la_pole_hz"] == pytest.approx(4.6e9, rel=0.1)
    assert fitted["la_q"] == pytest.approx(0.58, rel=0.1)
    assert fitted["la_fit_rms_db"] < 0.2


def test_switch_fit_recovers_tanh_scale_and_currents():
    drive = np.linspace(-0.8, 0.8, 161)
    laser = 4e-3 + 6e-3 * 0.5 * (1 + np.tanh(drive / 0.2))
    fitted = fit.fit_switch(drive[::-1], laser[::-1], 0.8)
    assert fitted["switch_scale_v"] == pytest.approx(0.2, rel=5e-3)
    assert fitted["mod_a"] == pytest.approx(6e-3, rel=1e-3)
    assert fitted["bias_a"] == pytest.approx(4e-3, rel=1e-3)


def test_ringing_gives_frequency_and_damping_of_a_second_order_step():
    natural, zeta = 2 * np.pi * 4.5e9, 0.3
    damped = natural * math.sqrt(1 - zeta ** 2)
    t = np.arange(0, 3e-9, 1e-13)
    phase = math.acos(zeta)
    step = 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    time = np.r_[-1e-9, t + 1e-9]
    value = np.r_[0, step]
    hz, found_zeta = fit.ringing(time, value, 1e-9, 1.0, 4e-9)
    assert hz == pytest.approx(4.5e9, rel=0.01)
    assert found_zeta == pytest.approx(0.3, rel=0.02)


def second_order_step(natural_hz, zeta, t):
    natural = 2 * np.pi * natural_hz
    damped = natural * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + math.acos(zeta)) / math.sqrt(1 - zeta ** 2)


def test_loop_guess_takes_the_edge_that_rings_cleanly():
    t = np.arange(0, 3e-9, 1e-13)
    rise = second_order_step(4.5e9, 0.3, t)
    # a fall whose second extremum outgrows its first
    fall = 1 - rise + 0.3 * np.sin(2 * np.pi * 3e9 * t) * np.exp(-t / 1e-9) * (t > 50e-12)
    time = np.r_[t, t + 3e-9]
    value = np.r_[rise, fall]
    with pytest.raises(fit.FitError):
        fit.ringing(time, value, 3e-9, 0.0, 6e-9)
    guesses = fit.loop_guess(time, value, [(0, 1.0, 3e-9), (3e-9, 0.0, 6e-9)])
    assert len(guesses) == 1
    assert guesses[0][0] == pytest.approx(4.5e9, rel=0.01)
    assert guesses[0][1] == pytest.approx(0.3, rel=0.02)

    # both edges refused: the loop of the bench's elements, never an empty guess
    assert fit.loop_guess(time, value, [(3e-9, 0.0, 6e-9), (3e-9, 0.0, 6e-9)]) == [fit.BENCH_LOOP]


def test_edge_times_of_both_edges_and_a_flat_record():
    time = np.arange(0, 2e-9, 1e-12)
    ramp = np.clip((time - 0.5e-9) / 100e-12, 0, 1)
    assert fit.edge_2080(time, ramp, 0.4e-9, 0, 1) == pytest.approx(60e-12, abs=1.5e-12)
    assert fit.edge_2080(time, 1 - ramp, 0.4e-9, 1, 0) == pytest.approx(60e-12, abs=1.5e-12)
    with pytest.raises(fit.FitError):
        fit.edge_2080(time, np.zeros_like(time), 0.4e-9, 0, 1)


def edge(share):
    return float(fit.crossing(share, 0.8) - fit.crossing(share, 0.2))


def test_output_edge_follows_the_slew_once_it_binds():
    # slews in modulations per second: a full swing in 250 ps against one in 125 ps
    slow, fast, unlimited = (edge(fit.section_response(80e-12, 0.64, 0.2, slew, 4.5e9, 0.4))
                             for slew in (4e9, 8e9, 1e15))
    assert slow > 1.5 * fast > 1.5 * unlimited
    assert slow == pytest.approx(150e-12, rel=0.15)


def test_output_step_fit_recovers_loop_and_slews():
    ramp, swing, scale, mod = 80e-12, 0.64, 0.2, 6e-3
    rise = fit.section_response(ramp, swing, scale, 1.4e10, 4.2e9, 0.35, span_s=4e-9)
    fall = fit.section_response(ramp, swing, scale, 0.9e10, 4.2e9, 0.35, span_s=4e-9)
    time = np.arange(0, 10e-9, 1e-12)
    share = np.zeros(time.shape)
    share[2000:6000] = rise
    share[6000:] = 1 - fall
    fitted = fit.fit_output_step(time, 4e-3 + mod * share, 2e-9, 6e-9, ramp, swing, scale, mod)
    assert fitted["loop_hz"] == pytest.approx(4.2e9, rel=0.03)
    assert fitted["loop_zeta"] == pytest.approx(0.35, rel=0.05)
    assert fitted["rise_slew"] == pytest.approx(1.4e10 * mod, rel=0.05)
    assert fitted["fall_slew"] == pytest.approx(0.9e10 * mod, rel=0.05)


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(path, ["time", "v(a)"])
    with pytest.raises(fit.FitError):
        fit.read_columns(path, ["time", "v(b)"])


def test_la_step_fit_gives_swing_slew_and_pad_edge():
    time = np.arange(0, 12e-9, 1e-12)
    def trapezoid(half, edge, delay):
        full = edge / 0.6
        up = np.clip((time - 4e-9 - delay) / full, 0, 1)
        down = np.clip((time - 8e-9 - delay) / full, 0, 1)
        return half * (2 * (up - down) - 1)
    fitted = fit.fit_la_step(time, trapezoid(0.1, 66e-12, 0), trapezoid(0.64, 48e-12, 80e-12), 4e-9, 8e-9)
    assert fitted["pad_vpp"] == pytest.approx(0.2, rel=1e-3)
    assert fitted["pad_ramp_s"] == pytest.approx(110e-12, rel=0.02)
    assert fitted["la_swing_v"] == pytest.approx(0.64, rel=1e-3)
    assert fitted["la_slew"] == pytest.approx(1.28 / 80e-12, rel=0.02)


# DECKS

def test_compose_drops_the_netlist_cells_and_sets_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt la_core a b\n.ends la_core\n")
    deck = decks.ROOT / "benches" / "model" / "output_step.sp"
    text = decks.compose(deck, tmp_path / "header.spice", netlist, {"gate_half": 0.6, "gate_ramp": 9e-11})
    lines = text.splitlines()
    assert lines[0].startswith("saadrv model output stage")
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert ".param modcode=5 biascode=2 eqcode=0 gate_cm=1.23 gate_half=0.6 gate_ramp=9e-11" in lines
    assert ".subckt output_stage inp inn out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda vss" in lines  # not in the netlist
    assert ".subckt bondpad board pad gnd" in lines
    assert not any(line.startswith(".include ../") for line in lines)
    assert lines[-1] == ".end"


def test_compose_leaves_out_a_listed_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT output_stage a b\n.ends\n")
    text = decks.compose(decks.ROOT / "benches" / "model" / "output_step.sp", tmp_path / "h", netlist)
    assert ".subckt output_stage" not in text
    assert ".subckt current_dac" in text


def test_compose_refuses_a_parameter_the_deck_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(decks.SimulationError):
        decks.compose(decks.ROOT / "benches" / "model" / "la_step.sp", tmp_path / "h", netlist, {"gate_half": 0.6})
