import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
CHANNEL = "tests/cases/datasheet/signoff/channel.toml"
CONFIGS = "tests/cases/datasheet/signoff"
CORE = "tests/cases/datasheet/signoff/la_core.toml"
RANGE = "tests/cases/datasheet/range.toml"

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


def read_both(run, configs=CONFIGS):
    channel = datasheet.load_config(CHANNEL)
    channel_values = datasheet.read_values(spec_folder(run, "channel") / "values.csv", channel)
    channel_table = datasheet.read_table(spec_folder(run, "channel") / "table.md", channel)
    blocks = [datasheet.read_block(run, config, channel) for config in datasheet.drawn_configs(channel, folder=configs)]
    results = datasheet.collect_results(channel, channel_values, channel_table, blocks)
    return channel, channel_values, blocks, results


def table_row(lines, first, **cells):
    split = lambda line: [cell.strip() for cell in line.strip()[1:-1].split("|")]
    header = split(lines[0])
    rows = [dict(zip(header, split(line))) for line in lines[2:] if split(line)[0].startswith(first)]
    rows = [row for row in rows if all(row[name] == value for name, value in cells.items())]
    assert len(rows) == 1
    return rows[0]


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
    assert jitter["View"] == "channel, extracted la_core and output_stage"

    capacitance = table_row(lines, "OUT capacitance")
    assert (capacitance["tt"], capacitance["Run"]) == ("0.515", "`signoff run tests/cases/datasheet/signoff/output_stage.toml`")

    noise = table_row(lines, "Input noise")
    assert (noise["tt"], noise["ss"], noise["Status"]) == ("0.0967", "0.521", "reported (stretch, missed)")

    compliance = table_row(lines, "Mod DAC compliance (own row)")
    assert (compliance["tt"], compliance["ss"], compliance["Status"]) == ("0.259", "0.312", "missed")
    assert compliance["View"] == "schematic: current_dac, bias_gen"


def test_missed_row_is_stated_with_its_figures(run):
    channel, _, _, results = read_both(run)
    text = " ".join(datasheet.missed_lines(results, {"channel:spec:compliance"}, ("channel", "la_core")))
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
    _, channel_values, blocks, _ = read_both(run)
    core_values = datasheet.block_named(blocks, "la_core").values
    lines = datasheet.gain_table(channel_values["model_gain"], core_values["gain"])
    model, transistors = table_row(lines, "Model"), table_row(lines, "Transistors")
    assert (model["tt"], model["ss"]) == ("22.9", "21.4")
    assert (transistors["tt"], transistors["ss"]) == ("23.0", "21.8")


# DRAWN BLOCKS

def test_each_drawn_block_has_its_picture_size_and_rows(run):
    channel, _, blocks, _ = read_both(run)
    assert [block.cell for block in blocks] == ["la_core", "output_stage"]
    lines = datasheet.layout_lines(blocks, list(channel.corners))
    text = "\n".join(lines)
    assert "![output_stage layout](output_stage_layout.png)" in text
    assert ("The la_core block measures 78.5 x 55.0 um (4318 um2). DRC passes and LVS matches in "
            f"`signoff run {CORE}`.") in text
    assert "The output_stage block measures 40.0 x 25.5 um (1020 um2). DRC passes and LVS reads fail" in text

    table = [line for line in lines[lines.index("### output_stage"):] if line.startswith("|")]
    capacitance = table_row(table, "OUT capacitance, on the extracted output stage")
    assert (capacitance["tt"], capacitance["ss"], capacitance["Status"]) == ("0.515", "0.569", "met")
    assert capacitance["View"] == "extracted output_stage, schematic: current_dac, bias_gen, wire_loads"
    assert "The other rows run the channel with la_core and output_stage extracted," in datasheet.results_words(channel, blocks)


def test_one_drawn_block_leaves_the_other_rows_to_the_channel(run, tmp_path):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    (tmp_path / "signoff/output_stage.toml").unlink()
    channel, _, blocks, results = read_both(run, tmp_path / "signoff")
    assert [block.cell for block in blocks] == ["la_core"]
    capacitance = table_row(datasheet.results_table(results, list(channel.corners)), "OUT capacitance")
    assert (capacitance["tt"], capacitance["Run"]) == ("0.520", f"`signoff run {CHANNEL}`")
    assert capacitance["View"] == "extracted output_stage, schematic: current_dac, bias_gen, wire_loads"
    assert f"drawn block's configuration (`signoff run {tmp_path}/signoff/la_core.toml`)." in datasheet.results_words(channel, blocks)


def test_block_row_on_the_schematic_fails(run):
    replace_line(spec_folder(run, "output_stage") / "values.csv", "out_capacitance,ss,", "out_capacitance,ss,0.569,pF,schematic")
    with pytest.raises(DatasheetError, match="out_capacitance was not judged on the layout at ss"):
        read_both(run)


# AMPLITUDE AT THE EYE CENTRE

def amplitude_lines(run):
    channel, channel_values, _, results = read_both(run)
    amplitudes = datasheet.read_amplitudes(run, channel, channel_values, range_path=RANGE)
    transfer = datasheet.read_transfer(run / "transfer/tt/transfer.csv")
    return datasheet.amplitude_table(amplitudes, transfer, datasheet.settled_results(results), list(channel.corners))


def test_amplitude_error_is_signed_against_the_setting(run):
    lines = amplitude_lines(run)
    figure = "Amplitude at the eye centre"
    low = table_row(lines, figure, **{"Modulation on bias (mA)": "1 on 2"})
    assert (low["tt"], low["ss"]) == ("0.960 (-4.00)", "1.03 (+3.00)")
    assert low["Run"] == f"eye_1ma bench of `signoff run {CHANNEL}`"
    assert table_row(lines, figure, **{"Modulation on bias (mA)": "6 on 4"})["ss"] == "5.70 (-5.00)"
    high = table_row(lines, figure, **{"Modulation on bias (mA)": "8 on 4"})
    assert (high["tt"], high["ss"], high["Run"]) == ("7.84 (-2.00)", "8.40 (+5.00)", "eye_8ma_4ma bench of `make range`")

    settled = table_row(lines, "Settled modulation", **{"Modulation on bias (mA)": "8 on 4"})
    assert (settled["tt"], settled["ss"]) == ("8.08 (+1.00)", "-")
    assert table_row(lines, "Settled modulation", **{"Modulation on bias (mA)": "6 on 4"})["tt"] == "5.99 (-0.25)"
    magnitude = table_row(lines, "Settled error", **{"Modulation on bias (mA)": "8 on 4"})
    assert (magnitude["tt"], magnitude["ss"]) == ("0.980", "1.40")


@pytest.mark.parametrize("record", ["range/spec/eye_8ma_4ma/ss/post.log", "range/spec/values.csv"])
def test_missing_range_record_fails(run, record):
    (run / record).unlink()
    with pytest.raises(DatasheetError, match="missing"):
        amplitude_lines(run)


@pytest.mark.parametrize("line, message", [("amplitude_ma = 6.12 mA", "not a number"), ("amplitude_ma: 6.12", "no amplitude_ma")])
def test_garbled_amplitude_line_fails(run, line, message):
    replace_line(spec_folder(run, "channel") / "eye/tt/post.log", "amplitude_ma", line)
    with pytest.raises(DatasheetError, match=message):
        amplitude_lines(run)


def test_log_of_another_run_fails(run):
    replace_line(run / "range/spec/eye_8ma_4ma/tt/post.log", "eye_height_pct", "eye_height_pct = 85.0")
    with pytest.raises(DatasheetError, match="eye_8ma_4ma log at tt: eye_height_pct = 85"):
        amplitude_lines(run)


# BROKEN INPUTS

def test_missing_corner_fails(run):
    replace_line(spec_folder(run, "la_core") / "values.csv", "gain,ss,", None)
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
    replace_line(spec_folder(run, "la_core") / "values.csv", "gain,tt,", line)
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


# EQUALISER

def test_boost_figures_land_in_their_code_and_corner(run):
    channel, values, _, _ = read_both(run)
    logs, curves = datasheet.read_boost(run, channel, values)
    lines = datasheet.boost_table(logs)
    assert table_row(lines, "3")["Boost, ss (dB)"] == "7.34"
    assert table_row(lines, "1")["DC gain, tt (dB)"] == "18.3"
    assert table_row(lines, "0")["Boost, tt (dB)"] == "-0.535"
    assert sorted(curves) == ["ss", "tt"] and len(curves["tt"]) == 4


def test_boost_record_of_another_run_fails(run):
    channel, values, _, _ = read_both(run)
    record = spec_folder(run, "channel") / "boost/ss/boost2.dat"
    record.write_text(record.read_text().replace("6.2", "7.2"))
    with pytest.raises(DatasheetError, match="dc2_db at ss"):
        datasheet.read_boost(run, channel, values)


def test_boost_log_that_disagrees_with_the_values_fails(run):
    channel, values, _, _ = read_both(run)
    replace_line(spec_folder(run, "channel") / "boost/tt/run.log", "step_min_db", "step_min_db = 1.9")
    with pytest.raises(DatasheetError, match="step_min_db = 1.9"):
        datasheet.read_boost(run, channel, values)


def test_missing_boost_figure_fails(run):
    channel, values, _, _ = read_both(run)
    replace_line(spec_folder(run, "channel") / "boost/ss/run.log", "boost3_db", None)
    with pytest.raises(DatasheetError, match="no boost3_db"):
        datasheet.read_boost(run, channel, values)
