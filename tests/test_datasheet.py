import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
CHANNEL = "tests/cases/datasheet/channel.toml"
CORE = "tests/cases/datasheet/core.toml"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def spec_folder(run, name):
    return run / "signoff" / name / "spec"


def replace_line(path, start, new):
    lines = path.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    path.write_text("\n".join(lines) + "\n")


def read_both(run):
    channel = datasheet.load_config(CHANNEL)
    core = datasheet.load_config(CORE)
    channel_values = datasheet.read_values(spec_folder(run, "channel") / "values.csv", channel)
    channel_table = datasheet.read_table(spec_folder(run, "channel") / "table.md", channel)
    core_values = datasheet.read_values(spec_folder(run, "core") / "values.csv", core)
    core_table = datasheet.read_table(spec_folder(run, "core") / "table.md", core)
    results = datasheet.collect_results(channel, channel_values, channel_table, core, core_values, core_table)
    return channel, channel_values, core_values, results


def table_row(lines, first):
    split = lambda line: [cell.strip() for cell in line.strip()[1:-1].split("|")]
    header = split(lines[0])
    rows = [split(line) for line in lines[2:] if split(line)[0].startswith(first)]
    assert len(rows) == 1
    return dict(zip(header, rows[0]))


# RESULTS

def test_each_value_lands_in_its_corner_column(run):
    channel, _, _, results = read_both(run)
    lines = datasheet.results_table(results, list(channel.corners))

    gain = table_row(lines, "LA gain")
    assert (gain["tt"], gain["ss"]) == ("23.0", "21.8")
    assert gain["Run"] == f"`signoff run {CORE}`"
    assert gain["Limit"] == ">= 18"

    jitter = table_row(lines, "Total jitter")
    assert (jitter["tt"], jitter["ss"]) == ("0.0434", "-")
    assert jitter["Status"] == "met"
    assert jitter["View"] == "channel schematic, extracted LA core"

    noise = table_row(lines, "Input noise")
    assert (noise["tt"], noise["ss"], noise["Status"]) == ("0.0967", "0.521", "reported (stretch, missed)")

    compliance = table_row(lines, "Mod DAC compliance (own row)")
    assert (compliance["tt"], compliance["ss"], compliance["Status"]) == ("0.259", "0.312", "missed")
    assert compliance["View"] == "schematic: current_dac, bias_gen"


def test_missed_row_is_stated_with_its_figures(run):
    channel, _, _, results = read_both(run)
    text = " ".join(datasheet.missed_lines(results, {"channel:spec:compliance"}, ("channel", "core")))
    assert "The row compliance is missed. It reads 0.259 and 0.312 V at tt and ss, where the limit is at most 0.3 V." in text
    assert "open items" in text
    assert "The row noise is missed" in text


def test_mismatch_rows_give_their_statistic(run):
    _, _, _, results = read_both(run)
    lines = datasheet.mismatch_table(results)
    assert table_row(lines, "Offset")["Value"] == "1.02"
    assert table_row(lines, "Offset")["Samples"] == "sigma of 5 at tt"
    assert table_row(lines, "Modulation error")["Value"] == "0.0290 to 1.52"


def test_model_figures_land_in_their_columns(run):
    channel, channel_values, _, results = read_both(run)
    logs = datasheet.read_model(run, channel, channel_values)
    rise = table_row(datasheet.model_table(logs), "Laser current rise")
    assert (rise["tt, model"], rise["tt, transistors"]) == ("46.7", "48.7")
    assert table_row(datasheet.results_table(results, list(channel.corners)), "Model LA gain")["View"] == "model"


def test_model_gain_comes_from_the_values_at_each_corner(run):
    _, channel_values, core_values, _ = read_both(run)
    lines = datasheet.gain_table(channel_values["model_gain"], core_values["gain"])
    model, transistors = table_row(lines, "Model"), table_row(lines, "Transistors")
    assert (model["tt"], model["ss"]) == ("22.9", "21.4")
    assert (transistors["tt"], transistors["ss"]) == ("23.0", "21.8")


# BROKEN INPUTS

def test_missing_corner_fails(run):
    replace_line(spec_folder(run, "core") / "values.csv", "gain,ss,", None)
    with pytest.raises(DatasheetError, match="gain has no value at ss"):
        read_both(run)


def test_missing_sample_fails(run):
    replace_line(spec_folder(run, "channel") / "values.csv", "spread,tt sample 2,", None)
    with pytest.raises(DatasheetError, match="tt sample 2"):
        read_both(run)


def test_missing_values_file_fails(run):
    (spec_folder(run, "channel") / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="missing values"):
        read_both(run)


def test_missing_model_log_fails(run):
    channel, channel_values, _, _ = read_both(run)
    (spec_folder(run, "channel") / "model/tt/command.log").unlink()
    with pytest.raises(DatasheetError, match="missing model bench log"):
        datasheet.read_model(run, channel, channel_values)


@pytest.mark.parametrize("line", [
    "gain,tt,23.0x,dB,layout",
    "gain,tt,23.0",
    "gain,tt,,dB,layout",
    "gain,tt,nan,dB,layout",
    "gain,tt,23.0,mV,layout",
])
def test_garbled_values_line_fails(run, line):
    replace_line(spec_folder(run, "core") / "values.csv", "gain,tt,", line)
    with pytest.raises(DatasheetError, match="line 2"):
        read_both(run)


def test_garbled_model_figure_fails(run):
    channel, channel_values, _, _ = read_both(run)
    replace_line(spec_folder(run, "channel") / "model/tt/command.log", "rise_ps", "rise_ps = fast")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_model(run, channel, channel_values)


def test_table_out_of_row_order_fails(run):
    path = spec_folder(run, "channel") / "table.md"
    lines = path.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="is not row gain"):
        read_both(run)


def test_least_margin_in_both_orders():
    low = {"cascode_margin_v": 0.2, "guaranteed": True}
    high = {"cascode_margin_v": 0.5, "guaranteed": True}
    assert datasheet.least_margin({(0, 0): low, (0, 1): high}, True) is low
    assert datasheet.least_margin({(0, 0): high, (0, 1): low}, True) is low


def test_generator_stops_without_a_run(tmp_path):
    (tmp_path / "doc").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "doc/datasheet.py"), "--build", str(tmp_path / "build"),
                             "--doc", str(tmp_path / "doc")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "datasheet: missing values of the sign-off run" in result.stderr
    assert not (tmp_path / "doc/datasheet.md").exists()
