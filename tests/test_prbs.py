import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eye import prbs

ROOT = Path(__file__).resolve().parents[1]
STIMULI = {"prbs7_2g56": (2.56e9, 1), "prbs7_2g56_zero": (2.56e9, 0), "prbs7_5g12": (5.12e9, 1)}


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_subcircuit(path):
    """Subcircuit name and ports, element lines, and the PWL points of each source."""
    logical = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith("+"):
            logical[-1] += " " + line[1:]
        elif line.strip():
            logical.append(line)
    header = logical[0].split()
    assert header[0] == ".subckt" and logical[-1].split()[0] == ".ends"
    sources, others = {}, []
    for line in logical[1:-1]:
        match = re.fullmatch(r"(v\w+) (\w+) (\w+) pwl\((.*)\)\s*", line)
        if match:
            values = [spice_number(field) for field in match.group(4).split()]
            sources[match.group(1)] = (match.group(2), match.group(3), np.array(values).reshape(-1, 2))
        else:
            others.append(line.split())
    return header[1], header[2:], sources, others


def generate(tmp_path, *arguments):
    out = tmp_path / "stim.spice"
    result = subprocess.run([sys.executable, "-m", "eye.prbs", *arguments, "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return out


def differential(path):
    _, _, sources, _ = read_subcircuit(path)
    (_, _, plus), (_, _, minus) = sources["vp"], sources["vn"]
    assert np.array_equal(plus[:, 0], minus[:, 0])
    return plus[:, 0], plus[:, 1] - minus[:, 1]


# SEQUENCE

def test_prbs7_period_and_recurrence():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    n = np.arange(7, len(bits))
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


@pytest.mark.parametrize("first, bit", [("one", 1), ("zero", 0)])
def test_first_bit(first, bit):
    bits = prbs.sent_bits(254, first)
    assert bits[0] == bit
    reference = prbs.prbs7(127)
    assert any(np.array_equal(bits[:127], np.roll(reference, -k)) for k in range(127))


def test_bit_timing():
    assert prbs.bit_start(0, 2.56e9) == pytest.approx(20e-9)
    assert prbs.bit_start(254, 2.56e9, 10e-9) == pytest.approx(10e-9 + 254 / 2.56e9)


# INCLUDE FILE

@pytest.mark.parametrize("rate, first", [(2.56e9, "one"), (5.12e9, "zero")])
def test_levels_edges_and_bits(tmp_path, rate, first):
    path = generate(tmp_path, "--name", "s", "--bit-rate", str(rate), "--first", first, "--amplitude", "0.4")
    time, emf = differential(path)
    bits = prbs.sent_bits(254, first)

    assert set(np.round(emf, 9)) == {0.0, 0.2, -0.2}
    assert np.all(np.diff(time) > 0)
    assert emf[time <= 20e-9 - 50e-12].tolist() == [0.0, 0.0]

    centres = prbs.bit_start(np.arange(254) + 0.5, rate)
    assert np.array_equal(np.interp(centres, time, emf) > 0, bits == 1)

    # the first ramp starts from zero and takes the full edge time
    ramp = np.flatnonzero(time >= 20e-9 - 50e-12)[:2]
    assert time[ramp[1]] - time[ramp[0]] == pytest.approx(100e-12, abs=0.01e-12)
    assert emf[ramp[0]] == 0.0 and abs(emf[ramp[1]]) == pytest.approx(0.2)

    fine = np.arange(20.2e-9, prbs.bit_start(254, rate), 0.01e-12)
    wave = np.interp(fine, time, emf)
    for level, rising in ((-0.12, True), (0.12, False)):
        above = wave > level
        start = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
        other = -level
        above_other = wave > other
        stop = np.flatnonzero(above_other[1:] & ~above_other[:-1] if rising else ~above_other[1:] & above_other[:-1])
        assert len(start) == len(stop) > 10
        assert np.allclose((fine[stop] - fine[start]) * 1e12, 60.0, atol=0.05)

    mids = np.flatnonzero(np.sign(wave[1:]) != np.sign(wave[:-1]))
    offsets = np.mod(fine[mids] - 20e-9 + 0.5 / rate, 1 / rate) - 0.5 / rate
    assert np.all(np.abs(offsets) < 0.05e-12)


def test_amplitude_is_differential_emf(tmp_path):
    path = generate(tmp_path, "--name", "s", "--bit-rate", "2.56e9", "--amplitude", "0.8")
    _, _, sources, _ = read_subcircuit(path)
    assert set(np.round(sources["vp"][2][:, 1], 9)) == {0.0, 0.2, -0.2}
    assert np.allclose(sources["vn"][2][:, 1], -sources["vp"][2][:, 1])
    assert set(np.round(differential(path)[1], 9)) == {0.0, 0.4, -0.4}


def test_data_start_and_bits(tmp_path):
    path = generate(tmp_path, "--name", "s", "--bit-rate", "2.56e9", "--data-start", "5e-9", "--bits", "127")
    time, emf = differential(path)
    assert time[1] == pytest.approx(5e-9 - 50e-12)
    assert time[-1] == pytest.approx(5e-9 + 127 / 2.56e9)


def test_file_format(tmp_path):
    path = generate(tmp_path, "--name", "prbs7_x", "--bit-rate", "2.56e9")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by: python3 -m eye.prbs --name prbs7_x --bit-rate 2.56e9")
    name, ports, sources, others = read_subcircuit(path)
    assert name == "prbs7_x" and ports == ["outp", "outn", "cm"]
    assert sources["vp"][:2] == ("emfp", "cm") and sources["vn"][:2] == ("emfn", "cm")
    assert sorted(others) == [["rn", "emfn", "outn", "50"], ["rp", "emfp", "outp", "50"]]
    assert len(sources["vp"][2]) < 300
    assert max(len(line) for line in lines[1:]) < 130


@pytest.mark.parametrize("name", sorted(STIMULI))
def test_committed_stimulus_is_current(tmp_path, name):
    committed = ROOT / "benches" / "stim" / f"{name}.spice"
    lines = committed.read_text().splitlines()
    command = shlex.split(lines[0].removeprefix("* generated by: "))
    assert command[:3] == ["python3", "-m", "eye.prbs"]
    arguments = command[3:]
    arguments[arguments.index("--out") + 1] = str(tmp_path / "again.spice")
    subprocess.run([sys.executable, "-m", "eye.prbs", *arguments], cwd=ROOT, check=True, timeout=60)
    assert (tmp_path / "again.spice").read_text().splitlines()[1:] == lines[1:]

    rate, first = STIMULI[name]
    file_name, _, _, _ = read_subcircuit(committed)
    time, emf = differential(committed)
    assert file_name == name
    assert np.interp(prbs.bit_start(0.5, rate), time, emf) * (1 if first else -1) > 0
    assert np.interp(prbs.bit_start(253.5, rate), time, emf) != 0
