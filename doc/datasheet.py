import argparse
import csv
import json
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = "signoff/saadrv.toml"
SIGNOFF = "signoff"
LA_CELL = "la_core"
RANGE = "benches/range/range.toml"
RANGE_OUT = "range"     # make range: signoff sim --out build/range
TOP = "spice/saadrv.spice"
IREF_SOURCE = "benches/load/iref.spice"
PENDING = "signoff/pending"

VALUES_HEADER = "row,where,value,unit,netlist"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TRANSFER_HEADER = ("mod_code,bias_code,mod_set_ma,bias_set_ma,laser_high_ma,laser_low_ma,modulation_ma,"
                   "modulation_error_pct,bias_error_pct,cascode_vds_v,cascode_margin_v,guaranteed")
MODEL_FIGURES = ("rise_error_pct", "rise_ps", "fall_ps", "eye_height_pct", "amplitude_ma",
                 "transistor_rise_ps", "transistor_fall_ps", "transistor_eye_height_pct", "transistor_amplitude_ma")
MODEL_BENCHES = ("model", "model_gain")     # command benches that run the real-number model
MODEL_GAIN_ROW = "model_gain"
LONGEYE_FIGURES = ("eye_height_pct", "dj_ps", "rise_ps", "fall_ps", "amplitude_ma", "bits")
EYE_CORNERS = ("tt", "ss")
EQ_CODES = range(4)
BOOST_FIGURES = (*(f"{kind}{code}_db" for code in EQ_CODES for kind in ("dc", "boost")), "step_min_db")
BOOST_PLOT_CORNERS = ("tt", "ss")
TRACE_EYE = "eye_trace12"     # the 12 dB board trace at EQ code 3
TRACE_EYE_CORNER = "tt"
LONGEYE_CORNERS = ("tt", "ss")
EQ_CODES = range(4)
BOOST_FIGURES = (*(f"{kind}{code}_db" for code in EQ_CODES for kind in ("dc", "boost")), "step_min_db")
BOOST_PLOT_CORNERS = ("tt", "ss")
TRACE_EYE = "eye_trace12"     # the 12 dB board trace at EQ code 3
TRACE_EYE_CORNER = "tt"
TRANSFER_CORNER = "tt"
EYE_FIGURES = ("amplitude_ma", "eye_height_pct")
# eye.measure runs as each eye bench's post step, and signoff keeps a step's output in
# post.log beside the deck's run.log, which holds ngspice's lines alone.
EYE_LOG = "post.log"
AMPLITUDE_BENCHES = (("channel", "eye_1ma"), ("channel", "eye"), ("range", "eye_8ma_4ma"))
SETTLED_FIGURES = (("modulation.error2_pct", 2.0), ("modulation.error8_pct", 8.0))
MODULATION_BENCH_BIAS_MA = 4.0
GUARANTEED_MA = 12.0
TRANSFER_BIAS_MA = 4.0     # modulation sweep, the eye's bias
TRANSFER_MOD_MA = 1.0      # bias sweep, inside the guaranteed range at every code
GAIN_MATCH_DB = 0.01       # ac.dat against the run's la_gain
# The conditions of the LA rows, which the ac benches take from the pads at MOD 5 and EQ code 0.
LA_ROW_WORDS = (
    "The LA rows are taken from the pads to the output-pair gates, so they include the termination and the "
    "equaliser, at 6 mA modulation and EQ code 0. They are stricter than the specification's LA, which is stage 1 "
    "and stage 2. Each segment that MOD turns on adds its switches to the LA's load. From the pads the bandwidth at "
    "ss falls below 1.5 GHz at 8 mA, and the gain falls below 18 dB at 85 C and 1.71 V with low resistors and "
    "capacitors, at ss and at ff.")
POWER_UP_WORDS = (
    "While VDD and IREF come up, the laser current can overshoot its setting, beyond the "
    f"{GUARANTEED_MA:g} mA of the guaranteed range, for a few hundred nanoseconds, most when VDDA is already up. "
    "To avoid it, bring IREF up slowly after VDD and VDDA have settled.")

# the specification's operating range
VDD_RANGE = (1.71, 1.89)
VDDA_RANGE = (3.3, 3.6)
TEMP_RANGE = (-20, 85)

PINS = {
    "inp": ("in", "CML data, true side. 100 ohm differential termination to an internal common mode of about 1.25 V, so the source is AC-coupled"),
    "inn": ("in", "CML data, complement side"),
    "out": ("out", "VCSEL cathode. The anode goes to the board's VDDA"),
    "mod0": ("in", "Modulation word, LSB. The current is (code + 1) mA, static CMOS levels on VDD"),
    "mod1": ("in", "Modulation word, bit 1"),
    "mod2": ("in", "Modulation word, MSB"),
    "bias0": ("in", "Bias word, LSB. The current is (code + 2) mA, static CMOS levels on VDD"),
    "bias1": ("in", "Bias word, bit 1"),
    "bias2": ("in", "Bias word, MSB"),
    "eq0": ("in", "Equaliser word, LSB. Code 0 is flat and codes 1 to 3 add boost at 1.28 GHz for lossy input traces, static CMOS levels on VDD"),
    "eq1": ("in", "Equaliser word, MSB"),
    "iref": ("in", "Reference current into the pin, {iref}"),
    "vdd": ("supply", "LA, DACs and references"),
    "vdda": ("supply", "VCSEL anode supply. It carries the dummy load and the VCASC replica"),
    "vss": ("ground", "Ground"),
}

MODEL_ROWS = (
    ("Laser current rise, 20-80 % (ps)", "rise_ps", "transistor_rise_ps"),
    ("Laser current fall, 20-80 % (ps)", "fall_ps", "transistor_fall_ps"),
    ("Eye height, share of the amplitude (%)", "eye_height_pct", "transistor_eye_height_pct"),
    ("Laser current amplitude (mA)", "amplitude_ma", "transistor_amplitude_ma"),
)

LONGEYE_ROWS = (
    ("Eye height, share of the amplitude (%)", "eye_height_pct"),
    ("Deterministic jitter (ps)", "dj_ps"),
    ("Laser current rise, 20-80 % (ps)", "rise_ps"),
    ("Laser current fall, 20-80 % (ps)", "fall_ps"),
    ("Laser current amplitude (mA)", "amplitude_ma"),
)

FIXED_DECIMALS = {"V": 3}


class DatasheetError(Exception):
    pass


# INPUT FILES

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {what}: {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


def need_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DatasheetError(f"missing {what}: {path}")
    return path


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise DatasheetError(f"{where}: '{text}' is not a SPICE number")
    return parse_number(match.group(1), where) * SPICE_SCALE.get(match.group(2), 1.0)


FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


def read_figures(path, names, what, strict):
    """Lines 'name = value'. A strict file holds nothing else; a log may hold other lines."""
    figures = {}
    for line_number, line in enumerate(read_text(path, what).splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            if strict and line.strip():
                raise DatasheetError(f"{path} line {line_number}: not 'name = value': {line.strip()}")
            continue
        name, text = match.groups()
        if name not in names and not strict:
            continue
        value = parse_number(text, f"{path} line {line_number}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path} line {line_number}: {name} given twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


# CONFIGURATIONS

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    corners: list | None
    samples: int | None
    statistic: str | None
    stretch: bool
    locked: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Config:
    path: str
    name: str
    kind: str
    corners: dict
    benches: dict
    drawn: list
    rows: list

    @property
    def typical(self):
        for name, corner in self.corners.items():
            if corner.get("process") == "tt":
                return name
        raise DatasheetError(f"{self.path}: no corner with process tt")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.path}: no row {name}")


def read_toml(path):
    text = read_text(path, "configuration")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def includes_of(data):
    includes = data.get("include", [])
    return [includes] if isinstance(includes, str) else includes


def config_parts(relative, root, locked=False):
    data = read_toml(root / relative)
    parts = []
    for include in includes_of(data):
        parts += config_parts(include, root, locked=True)
    return parts + [(data, locked)]


def load_config(relative, root=ROOT):
    parts = config_parts(relative, root)
    corners, benches, rows, drawn, kind = {}, {}, [], [], None
    for part, locked in parts:
        kind = part.get("kind", kind)
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        cells = [cell["name"] for cell in part.get("cell", []) if "layout" in cell]
        library = part.get("library", {})
        if "layout" in library:
            cells += library.get("cells", [])
        drawn += [cell for cell in cells if cell not in drawn]
        for spec in part.get("spec", []):
            if "." not in spec.get("figure", ""):
                raise DatasheetError(f"{relative}: row {spec.get('name')} has no BENCH.NAME figure")
            rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                            about=spec.get("about", spec["name"]), minimum=spec.get("min"), maximum=spec.get("max"),
                            corners=spec.get("corners"), samples=spec.get("samples"), statistic=spec.get("statistic"),
                            stretch=bool(spec.get("stretch", False)), locked=locked))
    if not corners:
        raise DatasheetError(f"{relative}: no corners")
    name = parts[-1][0].get("name", Path(relative).stem)
    return Config(path=str(relative), name=name, kind=kind, corners=corners, benches=benches, drawn=drawn, rows=rows)


# A limits file that another configuration includes is part of that one, not a configuration of its own.
def drawn_configs(channel, root=ROOT, folder=SIGNOFF):
    paths = sorted((Path(root) / folder).glob("*.toml"))
    included = {(Path(root) / include).resolve() for path in paths for include in includes_of(read_toml(path))}
    configs = []
    for path in paths:
        if path.resolve() in included:
            continue
        config = load_config(path.relative_to(root) if path.is_relative_to(root) else path, root)
        if config.kind != "analog":
            continue
        if len(config.drawn) != 1:
            raise DatasheetError(f"{config.path}: {len(config.drawn)} cells with a layout, a drawn block's configuration lists one")
        if any(other.drawn == config.drawn for other in configs):
            raise DatasheetError(f"{config.path}: {config.drawn[0]} has a second configuration in {folder}")
        configs.append(config)
    if not configs:
        raise DatasheetError(f"{Path(root) / folder}: no analog configuration of a drawn block")
    order = channel.drawn + sorted(config.drawn[0] for config in configs if config.drawn[0] not in channel.drawn)
    return sorted(configs, key=lambda config: order.index(config.drawn[0]))


def places(row, config):
    """The 'where' entries that values.csv must hold for a row."""
    if row.samples:
        corners = row.corners or [config.typical]
        if row.statistic:
            return [f"{corner}, {row.statistic} of {row.samples} samples" for corner in corners]
        return [f"{corner} sample {k}" for corner in corners for k in range(1, row.samples + 1)]
    return list(row.corners or config.corners)


# SIGN-OFF RESULTS

# A signoff sim run holds the rows of the benches that it ran, so benches narrows the rows expected.
def read_values(path, config, benches=None):
    lines = read_text(path, "values of the sign-off run").splitlines()
    if not lines or lines[0].strip() != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header must be '{VALUES_HEADER}'")

    names = {row.name: row for row in config.rows}
    found = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields, the header has 5")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        if name not in names:
            raise DatasheetError(f"{path} line {line_number}: row {name} is not in {config.path}")
        value = parse_number(text, f"{path} line {line_number}")
        if names[name].unit and unit != names[name].unit:
            raise DatasheetError(f"{path} line {line_number}: unit {unit}, {config.path} gives {names[name].unit}")
        if (name, where) in found:
            raise DatasheetError(f"{path} line {line_number}: {name} at {where} given twice")
        found[name, where] = (value, netlist)

    values = {}
    for row in config.rows:
        if benches is not None and row.bench not in benches:
            continue
        expected = places(row, config)
        missing = [where for where in expected if (row.name, where) not in found]
        if missing:
            raise DatasheetError(f"{path}: row {row.name} has no value at {', '.join(missing)}")
        extra = sorted(where for name, where in found if name == row.name and where not in expected)
        if extra:
            raise DatasheetError(f"{path}: row {row.name} has a value at {', '.join(extra)}, where {config.path} holds none")
        values[row.name] = {where: found[row.name, where] for where in expected}
    return values


LIMIT_TEXT = re.compile(r"at least (?P<min>[-+0-9.e]+)(?:, at most (?P<max>[-+0-9.e]+))?|at most (?P<only_max>[-+0-9.e]+)")
STATUS_TEXT = re.compile(r"(?P<verdict>met|missed|measured)(?: on the [a-z ]+?)?(?P<stretch> \(stretch\))?")


@dataclass
class Judged:
    words: str
    limit: str
    verdict: str
    stretch: bool


def table_cells(line, path, line_number):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path} line {line_number}: not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def same(text, value, where):
    if text is None or value is None:
        return text is None and value is None
    return math.isclose(parse_number(text, where), value, rel_tol=1e-9)


def read_table(path, config):
    numbered = [(line_number, line) for line_number, line in enumerate(read_text(path, "sign-off table").splitlines(), 1) if line.strip()]
    if len(numbered) < 2 or table_cells(numbered[0][1], path, numbered[0][0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header must be '| {' | '.join(TABLE_HEADER)} |'")
    body = numbered[2:]
    if len(body) != len(config.rows):
        raise DatasheetError(f"{path}: {len(body)} rows, {config.path} has {len(config.rows)}")

    judged = {}
    for row, (line_number, line) in zip(config.rows, body):
        cells = table_cells(line, path, line_number)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {line_number}: {len(cells)} cells, the header has {len(TABLE_HEADER)}")
        words, limit, status = cells[0], cells[1], cells[7]
        if words != row.about:
            raise DatasheetError(f"{path} line {line_number}: '{words}' is not row {row.name} of {config.path} ('{row.about}')")

        if limit == "no limit":
            bounds = (None, None)
        else:
            match = LIMIT_TEXT.fullmatch(limit)
            if not match:
                raise DatasheetError(f"{path} line {line_number}: limit '{limit}' not understood")
            bounds = (match["min"], match["max"] or match["only_max"])
        agrees = [same(text, value, f"{path} line {line_number}") for text, value in zip(bounds, (row.minimum, row.maximum))]
        if not all(agrees):
            raise DatasheetError(f"{path} line {line_number}: limit '{limit}' differs from row {row.name} of {config.path}")

        match = STATUS_TEXT.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path} line {line_number}: status '{status}' not understood")
        if bool(match["stretch"]) != row.stretch:
            raise DatasheetError(f"{path} line {line_number}: status '{status}', but row {row.name} is {'' if row.stretch else 'not '}a stretch row")
        if match["verdict"] == "measured" and (row.minimum is not None or row.maximum is not None):
            raise DatasheetError(f"{path} line {line_number}: row {row.name} has a limit but is only measured")
        judged[row.name] = Judged(words=words, limit=limit_text(row), verdict=match["verdict"], stretch=row.stretch)
    return judged


def read_pending(path):
    keys = set()
    for line in read_text(path, "list of open items").splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# FORMATTING

def number(value, unit="", digits=3):
    if unit in FIXED_DECIMALS:
        return f"{value:.{FIXED_DECIMALS[unit]}f}"
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    if row.maximum is not None:
        return f"<= {row.maximum:g}"
    return "none"


def limit_words(row):
    if row.minimum is not None and row.maximum is not None:
        return f"between {row.minimum:g} and {row.maximum:g} {row.unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g} {row.unit}"
    return f"at most {row.maximum:g} {row.unit}"


def series(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


# RESULTS

@dataclass
class Result:
    row: Row
    judged: Judged
    values: dict
    run: str
    view: str
    own: bool


def view_of(row, config, root):
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench not in config.benches:
        raise DatasheetError(f"{config.path}: row {row.name} names bench {row.bench}, which is not defined")
    deck_path = config.benches[row.bench].get("deck")
    if not deck_path:
        raise DatasheetError(f"{config.path}: bench {row.bench} has no deck")
    deck = read_text(root / deck_path, "bench deck")
    includes = re.findall(r"^\.include\s+(\S+)", deck, flags=re.MULTILINE | re.IGNORECASE)
    if any(include.endswith("load/board.spice") for include in includes):
        return f"channel, extracted {series(config.drawn)}" if config.drawn else "channel schematic"
    cells = [Path(include).stem for include in includes if "/spice/" in "/" + include]
    if not cells:
        raise DatasheetError(f"{deck_path}: includes no board and no project cell")
    extracted = [cell for cell in cells if cell in config.drawn]
    schematic = [cell for cell in cells if cell not in config.drawn]
    words = [f"extracted {series(extracted)}"] if extracted else []
    return ", ".join(words + (["schematic: " + ", ".join(schematic)] if schematic else []))


@dataclass
class Block:
    config: Config
    cell: str
    run: str
    values: dict
    results: list
    size: dict
    area: float
    checks: dict


# A block's own configuration locks nothing, so a row is the specification's when the channel locks it.
def read_block(build, config, channel, root=ROOT):
    specified = {row.name for row in channel.rows if row.locked}
    spec = Path(build) / f"signoff/{config.name}/spec"
    values = read_values(spec / "values.csv", config)
    table = read_table(spec / "table.md", config)
    run = f"`signoff run {config.path}`"
    results = []
    for row in config.rows:
        bad = [where for where, (_, netlist) in values[row.name].items() if netlist != "layout"]
        if bad:
            raise DatasheetError(f"{config.path}: row {row.name} was not judged on the layout at {', '.join(bad)}")
        results.append(Result(row, table[row.name], values[row.name], run, view_of(row, config, root),
                              own=row.name not in specified))
    size, area, checks = read_layout(build, config, config.drawn[0])
    return Block(config=config, cell=config.drawn[0], run=run, values=values, results=results, size=size, area=area,
                 checks=checks)


def block_named(blocks, cell):
    for block in blocks:
        if block.cell == cell:
            return block
    raise DatasheetError(f"no drawn block {cell} among {series(block.cell for block in blocks)}")


# A channel row that a drawn block's configuration also holds is shown from that block's run, on its layout.
def collect_results(channel, channel_values, channel_table, blocks, root=ROOT):
    held = {}
    for block in blocks:
        for result in block.results:
            if result.row.name in held:
                raise DatasheetError(f"row {result.row.name} stands in both {held[result.row.name].run} and {result.run}")
            held[result.row.name] = result
    results = []
    for row in channel.rows:
        if row.name not in held:
            results.append(Result(row, channel_table[row.name], channel_values[row.name], f"`signoff run {channel.path}`",
                                  view_of(row, channel, root), own=not row.locked))
            continue
        block = held[row.name]
        if (block.row.figure, block.row.minimum, block.row.maximum) != (row.figure, row.minimum, row.maximum):
            raise DatasheetError(f"row {row.name} has another figure or limit in {block.run} than in {channel.path}")
        results.append(block)
    return results


def status_text(result):
    if result.judged.verdict == "measured":
        return "reported"
    if result.row.stretch:
        return f"reported (stretch, {result.judged.verdict})"
    return result.judged.verdict


def figure_words(result):
    return result.judged.words + (" (own row)" if result.own else "")


def corner_cells(result, corners):
    return [number(result.values[corner][0], result.row.unit) if corner in result.values else "-" for corner in corners]


def results_table(results, corners):
    header = ["Figure", "Unit", "Limit", *corners, "Status", "Run", "View"]
    rows = []
    for result in results:
        if result.row.samples:
            continue
        rows.append([figure_words(result), result.row.unit, result.judged.limit, *corner_cells(result, corners),
                     status_text(result), result.run, result.view])
    return markdown_table(header, rows)


def mismatch_table(results):
    header = ["Figure", "Unit", "Limit", "Samples", "Value", "Status", "Run", "View"]
    rows = []
    for result in results:
        row = result.row
        if not row.samples:
            continue
        corners = series(sorted({where.split(",")[0].split()[0] for where in result.values}))
        figures = [value for value, _ in result.values.values()]
        if row.statistic:
            samples = f"{row.statistic} of {row.samples} at {corners}"
            shown = ", ".join(number(value, row.unit) for value in figures)
        else:
            samples = f"each of {row.samples} at {corners}, least to greatest"
            shown = f"{number(min(figures), row.unit)} to {number(max(figures), row.unit)}"
        rows.append([figure_words(result), row.unit, result.judged.limit, samples, shown, status_text(result), result.run, result.view])
    return markdown_table(header, rows)


def missed_lines(results, pending, config_names):
    lines = []
    for result in results:
        if result.judged.verdict != "missed":
            continue
        row = result.row
        figures = [value for value, _ in result.values.values()]
        if row.samples and not row.statistic:
            reads = f"{number(min(figures), row.unit)} to {number(max(figures), row.unit)} {row.unit} over {len(figures)} samples"
        else:
            reads = f"{series(number(value, row.unit) for value in figures)} {row.unit} at {series(result.values)}"
        sentence = f"The row {row.name} is missed. It reads {reads}, where the limit is {limit_words(row)}."
        if row.stretch:
            sentence += " It is a stretch row and gates nothing."
        if any(f"{name}:spec:{row.name}" in pending for name in config_names):
            sentence += " It stands on the list of open items (signoff/pending)."
        lines += [sentence, ""]
    return lines or ["Every row with a limit is met.", ""]


# MODEL AND LONG EYE

def model_corners(config):
    corners = []
    for row in config.rows:
        if row.bench == "model":
            corners += [corner for corner in places(row, config) if corner not in corners]
    if not corners:
        raise DatasheetError(f"{config.path}: no row on the model bench")
    return [corner for corner in config.corners if corner in corners]


# A log left by another run would not match the values, so each figure that a row judges is checked
# against the row's value at that corner.
def read_bench_logs(spec, config, values, bench, corners, names, log):
    rows = [row for row in config.rows if row.bench == bench and row.printed in names and not row.samples and row.name in values]
    if not rows:
        raise DatasheetError(f"{config.path}: no row judges a figure of the {bench} bench's {log}, to tie it to the run")
    logs = {corner: read_figures(Path(spec) / f"{bench}/{corner}/{log}", names, f"{bench} bench log", strict=False)
            for corner in corners}
    for row in rows:
        for where, (value, _) in values[row.name].items():
            logged = logs[where][row.printed]
            if not math.isclose(logged, value, rel_tol=1e-3, abs_tol=1e-9):
                raise DatasheetError(f"{bench} log at {where}: {row.printed} = {logged:g}, the run's values give {value:g}")
    return logs


def read_model(build, config, values):
    spec = Path(build) / f"signoff/{config.name}/spec"
    printed = [row.printed for row in config.rows if row.bench == "model" and row.printed not in MODEL_FIGURES]
    return read_bench_logs(spec, config, values, "model", model_corners(config), (*MODEL_FIGURES, *printed), "command.log")


def model_table(logs):
    corners = list(logs)
    header = ["Figure", *[f"{corner}, {source}" for corner in corners for source in ("model", "transistors")]]
    rows = []
    for words, model, transistor in MODEL_ROWS:
        unit = words.rsplit("(", 1)[1].rstrip(")")
        rows.append([words, *[number(logs[corner][name], unit) for corner in corners for name in (model, transistor)]])
    rows.append(["Model rise against the transistors (%)", *[cell for corner in corners for cell in (number(logs[corner]["rise_error_pct"]), "-")]])
    return markdown_table(header, rows)


def gain_table(model_gain, transistor_gain):
    """The model's own LA gain at each of its row's corners, against the extracted core's."""
    corners = list(model_gain)
    missing = [corner for corner in corners if corner not in transistor_gain]
    if missing:
        raise DatasheetError(f"no extracted LA gain at {', '.join(missing)} to set against the model's gain")
    rows = [["Model, 10 mVpp differential step", *[number(model_gain[corner][0]) for corner in corners]],
            ["Transistors, extracted LA core", *[number(transistor_gain[corner][0]) for corner in corners]]]
    return markdown_table(["LA gain (dB)", *corners], rows)


def read_longeye(build):
    figures = {}
    for corner in LONGEYE_CORNERS:
        folder = Path(build) / "longeye" / corner
        figures[corner] = read_figures(folder / "figures.txt", LONGEYE_FIGURES, "long eye figures", strict=True)
        bits = figures[corner]["bits"]
        if bits != int(bits) or bits < 1:
            raise DatasheetError(f"{folder / 'figures.txt'}: bits = {bits:g} is not a count")
        need_file(folder / "eye.png", "long eye plot")
    return figures


def longeye_table(figures):
    corners = list(figures)
    rows = [[words, *[number(figures[corner][name]) for corner in corners]] for words, name in LONGEYE_ROWS]
    rows.append(["Bits", *[str(int(figures[corner]["bits"])) for corner in corners]])
    return markdown_table(["Figure", *corners], rows)


# TRANSFER

def read_transfer(path):
    lines = [line for line in read_text(path, "transfer table").splitlines() if line.strip()]
    if not lines or lines[0].strip() != TRANSFER_HEADER:
        raise DatasheetError(f"{path}: the header must be '{TRANSFER_HEADER}'")
    names = TRANSFER_HEADER.split(",")
    points = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(names):
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields, the header has {len(names)}")
        record = dict(zip(names, (field.strip() for field in fields)))
        guaranteed = record.pop("guaranteed")
        if guaranteed not in ("yes", "no"):
            raise DatasheetError(f"{path} line {line_number}: guaranteed is '{guaranteed}', not yes or no")
        record = {name: parse_number(text, f"{path} line {line_number}") for name, text in record.items()}
        codes = (record["mod_code"], record["bias_code"])
        if any(code != int(code) or not 0 <= code <= 7 for code in codes):
            raise DatasheetError(f"{path} line {line_number}: codes {codes} are not 0 to 7")
        codes = tuple(int(code) for code in codes)
        if record["mod_set_ma"] != codes[0] + 1 or record["bias_set_ma"] != codes[1] + 2:
            raise DatasheetError(f"{path} line {line_number}: settings do not follow the codes {codes}")
        if (guaranteed == "yes") != (record["mod_set_ma"] + record["bias_set_ma"] <= GUARANTEED_MA):
            raise DatasheetError(f"{path} line {line_number}: guaranteed '{guaranteed}' for {record['mod_set_ma']:g} + {record['bias_set_ma']:g} mA")
        if codes in points:
            raise DatasheetError(f"{path} line {line_number}: codes {codes} given twice")
        record["guaranteed"] = guaranteed == "yes"
        points[codes] = record
    if len(points) != 64:
        raise DatasheetError(f"{path}: {len(points)} settings, expected 64")
    return points


def code_of(setting_ma, base):
    return int(round(setting_ma - base))


def least_margin(points, guaranteed):
    chosen = [point for point in points.values() if point["guaranteed"] == guaranteed]
    return min(chosen, key=lambda point: point["cascode_margin_v"]) if chosen else None


def transfer_tables(points):
    bias_code = code_of(TRANSFER_BIAS_MA, 2)
    mod_code = code_of(TRANSFER_MOD_MA, 1)
    lines = [f"Modulation current against the MOD code at {TRANSFER_BIAS_MA:g} mA bias:", ""]
    rows = []
    for code in range(8):
        point = points[code, bias_code]
        rows.append([str(code), f"{point['mod_set_ma']:g}", f"{point['laser_high_ma']:.2f}", f"{point['laser_low_ma']:.2f}",
                     f"{point['modulation_ma']:.2f}", f"{point['modulation_error_pct']:.2f}", f"{point['cascode_margin_v']:.3f}",
                     "yes" if point["guaranteed"] else "no"])
    lines += markdown_table(["MOD code", "Setting (mA)", "Laser high (mA)", "Laser low (mA)", "Modulation (mA)",
                             "Error (%)", "OUT cascode margin (V)", "Guaranteed"], rows)

    lines += ["", f"Bias current against the BIAS code at {TRANSFER_MOD_MA:g} mA modulation:", ""]
    rows = []
    for code in range(8):
        point = points[mod_code, code]
        rows.append([str(code), f"{point['bias_set_ma']:g}", f"{point['laser_low_ma']:.2f}", f"{point['bias_error_pct']:.2f}",
                     f"{point['cascode_margin_v']:.3f}", "yes" if point["guaranteed"] else "no"])
    lines += markdown_table(["BIAS code", "Setting (mA)", "Laser low (mA)", "Error (%)", "OUT cascode margin (V)", "Guaranteed"], rows)

    lines += ["", "OUT cascode margin (V) at every setting. Values in brackets are settings outside the guaranteed range "
              f"(bias plus modulation above {GUARANTEED_MA:g} mA).", ""]
    rows = []
    for mod in range(8):
        cells = []
        for bias in range(8):
            point = points[mod, bias]
            text = f"{point['cascode_margin_v']:.3f}"
            cells.append(text if point["guaranteed"] else f"[{text}]")
        rows.append([f"{mod} ({mod + 1} mA)", *cells])
    lines += markdown_table(["MOD code \\ BIAS code", *[f"{bias} ({bias + 2} mA)" for bias in range(8)]], rows)

    inside, outside = least_margin(points, True), least_margin(points, False)
    sentence = (f"The least margin inside the guaranteed range is {inside['cascode_margin_v']:.3f} V "
                f"({inside['mod_set_ma']:g} mA modulation, {inside['bias_set_ma']:g} mA bias)")
    if outside:
        sentence += (f", and outside it {outside['cascode_margin_v']:.3f} V "
                     f"({outside['mod_set_ma']:g} mA modulation, {outside['bias_set_ma']:g} mA bias)")
    lines += ["", sentence + "."]
    return lines


# AMPLITUDE AT THE EYE CENTRE

@dataclass
class Amplitude:
    bench: str
    run: str
    codes: tuple
    values: dict

    @property
    def modulation_ma(self):
        return self.codes[0] + 1

    @property
    def bias_ma(self):
        return self.codes[1] + 2


def deck_codes(config, bench, root=ROOT):
    deck_path = config.benches.get(bench, {}).get("deck")
    if not deck_path:
        raise DatasheetError(f"{config.path}: no deck for bench {bench}")
    params = {}
    for line in read_text(root / deck_path, "bench deck").splitlines():
        if line.lower().startswith(".param"):
            params.update((name.lower(), text) for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]))
    codes = [params.get(name, "") for name in ("modcode", "biascode")]
    if not all(code.isdigit() and int(code) <= 7 for code in codes):
        raise DatasheetError(f"{deck_path}: modcode and biascode are not both a code from 0 to 7")
    return tuple(int(code) for code in codes)


def read_amplitudes(build, channel, channel_values, root=ROOT, range_path=RANGE):
    range_config = load_config(range_path, root)
    range_spec = Path(build) / RANGE_OUT / "spec"
    range_benches = [bench for source, bench in AMPLITUDE_BENCHES if source == "range"]
    sources = {
        "channel": (channel, Path(build) / f"signoff/{channel.name}/spec", channel_values, f"`signoff run {channel.path}`"),
        "range": (range_config, range_spec, read_values(range_spec / "values.csv", range_config, range_benches), "`make range`"),
    }
    amplitudes = []
    for source, bench in AMPLITUDE_BENCHES:
        config, spec, values, run = sources[source]
        logs = read_bench_logs(spec, config, values, bench, list(channel.corners), EYE_FIGURES, EYE_LOG)
        amplitudes.append(Amplitude(bench=bench, run=run, codes=deck_codes(config, bench, root),
                                    values={corner: figures["amplitude_ma"] for corner, figures in logs.items()}))
    return amplitudes


def settled_results(results):
    found = []
    for figure, setting in SETTLED_FIGURES:
        matches = [result for result in results if result.row.figure == figure and not result.row.samples]
        if len(matches) != 1:
            raise DatasheetError(f"{len(matches)} rows judge {figure} at the corners, the datasheet shows one")
        found.append((matches[0], setting))
    return found


def signed(value):
    return f"{value:+.2f}"


def amplitude_table(amplitudes, transfer, settled, corners):
    rows = []
    for amplitude in amplitudes:
        setting = amplitude.modulation_ma
        cells = [f"{number(value)} ({signed(100 * (value - setting) / setting)})" for value in
                 (amplitude.values[corner] for corner in corners)]
        rows.append(["Amplitude at the eye centre, mA (error, %)", f"{setting:g} on {amplitude.bias_ma:g}", *cells,
                     f"{amplitude.bench} bench of {amplitude.run}"])
    for amplitude in amplitudes:
        point = transfer[amplitude.codes]
        cells = [f"{number(point['modulation_ma'])} ({signed(point['modulation_error_pct'])})" if corner == TRANSFER_CORNER
                 else "-" for corner in corners]
        rows.append(["Settled modulation, mA (error, %)", f"{amplitude.modulation_ma:g} on {amplitude.bias_ma:g}", *cells,
                     f"`make transfer CORNER={TRANSFER_CORNER}`"])
    for result, setting in settled:
        rows.append(["Settled error, magnitude (%)", f"{setting:g} on {MODULATION_BENCH_BIAS_MA:g}",
                     *corner_cells(result, corners), f"{result.row.bench} bench of {result.run}"])
    return markdown_table(["Figure", "Modulation on bias (mA)", *corners, "Run"], rows)


# PLOTS

def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by doc/datasheet.py from {source}"})
    plt.close(figure)


def read_response(path):
    lines = [line.split() for line in read_text(path, "LA response record").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "gain_lin"]:
        raise DatasheetError(f"{path}: the header must be 'frequency gain_lin'")
    rows = []
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields, expected 2")
        rows.append([parse_number(field, f"{path} line {line_number}") for field in fields])
    data = np.array(rows)
    if len(data) < 2 or (data <= 0).any() or (np.diff(data[:, 0]) <= 0).any():
        raise DatasheetError(f"{path}: not a rising frequency sweep with a positive gain")
    return data[:, 0], 20 * np.log10(data[:, 1])


def match_at_10meg(path, frequency, gain, expected, what):
    at_10meg = float(np.interp(np.log10(10e6), np.log10(frequency), gain))
    if abs(at_10meg - expected) > GAIN_MATCH_DB:
        raise DatasheetError(f"{path}: {at_10meg:.4f} dB at 10 MHz, the run's {what} is {expected:.4f} dB")


# A record left by another run would not match the table, so each one is checked against the
# la_gain row, which the ac bench reads at 10 MHz.
def read_responses(build, core, core_values):
    if "la_gain" not in core_values:
        raise DatasheetError(f"{core.path}: no la_gain row")
    responses = {}
    for corner in core.corners:
        path = Path(build) / f"signoff/{core.name}/spec/ac/{corner}/ac.dat"
        frequency, gain = read_response(path)
        expected = core_values["la_gain"][corner][0]
        match_at_10meg(path, frequency, gain, expected, f"la_gain at {corner}")
        responses[corner] = (frequency, gain)
    return responses


def plot_response(responses, core, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, (frequency, gain) in responses.items():
        axes.semilogx(frequency, gain, label=corner, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, pads to output-pair gates (dB)")
    axes.set_title(f"LA response, extracted core (signoff run {core.path}, ac at {', '.join(core.corners)})", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out, "the ac bench of the la_core sign-off run")


# Each code's record is tied to the run by its gain at 10 MHz, which the bench prints as dc<code>_db.
def read_boost(build, config, values):
    spec = Path(build) / f"signoff/{config.name}/spec"
    logs = read_bench_logs(spec, config, values, "boost", list(config.corners), BOOST_FIGURES, "run.log")
    curves = {}
    for corner in BOOST_PLOT_CORNERS:
        curves[corner] = []
        for code in EQ_CODES:
            path = spec / f"boost/{corner}/boost{code}.dat"
            frequency, gain = read_response(path)
            match_at_10meg(path, frequency, gain, logs[corner][f"dc{code}_db"], f"dc{code}_db at {corner}")
            curves[corner].append((frequency, gain))
    return logs, curves


def boost_table(logs):
    corners = list(logs)
    rows = [[str(code), *(number(logs[corner][f"boost{code}_db"]) for corner in corners),
             *(number(logs[corner][f"dc{code}_db"]) for corner in corners)] for code in EQ_CODES]
    header = ["EQ code", *(f"Boost, {corner} (dB)" for corner in corners), *(f"DC gain, {corner} (dB)" for corner in corners)]
    return markdown_table(header, rows)


def plot_boost(curves, channel, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    styles = ("-", "--", ":", "-.")
    for style, (corner, responses) in zip(styles, curves.items()):
        for code, (frequency, gain) in zip(EQ_CODES, responses):
            axes.semilogx(frequency, gain, style, color=f"C{code}", linewidth=1, label=f"code {code}, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, pads to output-pair gates (dB)")
    axes.set_title(f"Equaliser codes (signoff run {channel.path}, boost at {', '.join(curves)})", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    save(figure, out, "the boost bench of the channel sign-off run")


def plot_transfer(points, out):
    bias_code = code_of(TRANSFER_BIAS_MA, 2)
    mod_code = code_of(TRANSFER_MOD_MA, 1)
    codes = np.arange(8)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for axes, sweep, words in ((left, [points[code, bias_code] for code in codes], f"MOD code, {TRANSFER_BIAS_MA:g} mA bias"),
                               (right, [points[mod_code, code] for code in codes], f"BIAS code, {TRANSFER_MOD_MA:g} mA modulation")):
        axes.plot(codes, [point["laser_high_ma"] for point in sweep], "o-", label="laser high", markersize=4)
        axes.plot(codes, [point["laser_low_ma"] for point in sweep], "s-", label="laser low", markersize=4)
        axes.set_xlabel(words)
        axes.grid(alpha=0.3)
    left.set_ylabel("laser current (mA)")
    left.legend(fontsize=8)
    figure.suptitle(f"Settled laser current (make transfer CORNER={TRANSFER_CORNER})", fontsize=9)
    save(figure, out, f"make transfer CORNER={TRANSFER_CORNER}")


# DESIGN, PINS, CONDITIONS

def read_iref(root):
    path = root / IREF_SOURCE
    for line in read_text(path, "reference current source").splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "iref":
            if len(fields) < 4:
                raise DatasheetError(f"{path}: iref line has no value")
            return spice_number(fields[3], str(path))
    raise DatasheetError(f"{path}: no iref source")


def read_ports(root):
    path = root / TOP
    match = re.search(r"^\.subckt\s+saadrv\s+(.*)$", read_text(path, "top-level subcircuit"), flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .subckt saadrv")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PINS):
        raise DatasheetError(f"{path}: ports {' '.join(ports)} differ from the pins the datasheet describes")
    return ports


def pin_table(ports, iref):
    rows = [[port.upper(), PINS[port][0], PINS[port][1].format(iref=f"{iref * 1e6:g} uA")] for port in ports]
    return markdown_table(["Pin", "Direction", "Function"], rows)


def condition_table(channel, iref):
    typical = channel.corners[channel.typical]
    rows = [
        ["VDD", f"{VDD_RANGE[0]:g}", f"{typical['vdd']:g}", f"{VDD_RANGE[1]:g}", "V"],
        ["VDDA, VCSEL anode supply", f"{VDDA_RANGE[0]:g}", f"{typical['params']['vdda']:g}", f"{VDDA_RANGE[1]:g}", "V"],
        ["Temperature", f"{TEMP_RANGE[0]:g}", f"{typical['temp']:g}", f"{TEMP_RANGE[1]:g}", "C"],
        ["Reference current into IREF", "", f"{iref * 1e6:g}", "", "uA"],
        ["Bias plus modulation setting, guaranteed range", "", "", f"{GUARANTEED_MA:g}", "mA"],
    ]
    return markdown_table(["Parameter", "Min", "Typ", "Max", "Unit"], rows)


def corner_table(channel, blocks):
    for block in blocks:
        if block.config.corners != channel.corners or list(block.config.corners) != list(channel.corners):
            raise DatasheetError(f"{channel.path} and {block.config.path} have different corners")
    rows = []
    for name, corner in channel.corners.items():
        vdda = corner.get("params", {}).get("vdda")
        if vdda is None:
            raise DatasheetError(f"{channel.path}: corner {name} sets no vdda")
        inside = (VDD_RANGE[0] <= corner["vdd"] <= VDD_RANGE[1] and VDDA_RANGE[0] <= vdda <= VDDA_RANGE[1]
                  and TEMP_RANGE[0] <= corner["temp"] <= TEMP_RANGE[1])
        if not inside:
            raise DatasheetError(f"{channel.path}: corner {name} lies outside the operating range")
        rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{vdda:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return markdown_table(["Corner", "Process", "VDD (V)", "VDDA (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


def read_layout(build, config, cell):
    size = read_figures(Path(build) / f"layout/{cell}_size.txt", ("width_um", "height_um"), "layout size", strict=True)
    report_path = Path(build) / f"signoff/{config.name}/report.json"
    text = read_text(report_path, f"{cell} sign-off report")
    try:
        report = json.loads(text)
        area = float(report["figures"][f"{cell}.area_um2"])
        checks = {name: report["checks"][name]["status"] for name in ("drc", "lvs")}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path}: no area or DRC and LVS status ({error})") from None
    if abs(size["width_um"] * size["height_um"] - area) > 0.5:
        raise DatasheetError(f"{cell} measures {size['width_um']:g} x {size['height_um']:g} um, "
                             f"the {config.name} run judged {area:g} um2. Run make check again")
    return size, area, checks


# DOCUMENT

def results_words(channel, blocks):
    channel_words = f"the channel with {series(channel.drawn)} extracted" if channel.drawn else "the channel schematic"
    return (f"Each figure comes from the last `signoff run {channel.path}` or from the last run of a drawn block's "
            f"configuration ({series(block.run for block in blocks)}). A row that a block's configuration also holds "
            f"is shown from that run, judged with the block extracted. The other rows run {channel_words}, or the "
            "blocks that their bench includes, and the model rows run the model. The limits are the specification's, "
            "and an own row holds one of the project's budgets (Design review, section Budgets). A stretch row is "
            "reported and gates nothing. A dash marks a corner where the row is not held.")


def layout_lines(blocks, corners):
    lines = [f"Each drawn block has a sign-off configuration in {SIGNOFF}/, whose run checks DRC and LVS on the block's "
             "layout and judges its rows with the block extracted. The pictures show the conductors only and are "
             "drawn by `make plots`.", ""]
    for block in blocks:
        drc, lvs = block.checks["drc"], block.checks["lvs"]
        lines += [f"### {block.cell}", "", f"![{block.cell} layout]({block.cell}_layout.png)", "",
                  f"The {block.cell} block measures {block.size['width_um']:.1f} x {block.size['height_um']:.1f} um "
                  f"({block.area:.0f} um2). DRC {'passes' if drc == 'pass' else 'reads ' + drc} and LVS "
                  f"{'matches' if lvs == 'pass' else 'reads ' + lvs} in {block.run}.", "",
                  *results_table(block.results, corners), ""]
    return lines


def generate(build, doc, root=ROOT):
    build, doc = Path(build), Path(doc)
    channel = load_config(CHANNEL, root)
    corners = list(channel.corners)

    channel_spec = build / f"signoff/{channel.name}/spec"
    channel_values = read_values(channel_spec / "values.csv", channel)
    channel_table = read_table(channel_spec / "table.md", channel)
    blocks = [read_block(build, config, channel, root) for config in drawn_configs(channel, root)]
    results = collect_results(channel, channel_values, channel_table, blocks, root)
    la = block_named(blocks, LA_CELL)
    pending = read_pending(root / PENDING)

    for corner in EYE_CORNERS:
        need_file(channel_spec / f"eye/{corner}/eye.dat", "eye record of the sign-off run")
        need_file(doc / f"eye_{corner}.png", "eye plot (make plots)")
    for block in blocks:
        need_file(doc / f"{block.cell}_layout.png", "layout picture (make plots)")
    need_file(channel_spec / f"{TRACE_EYE}/{TRACE_EYE_CORNER}/eye.dat", "trace eye record of the sign-off run")
    need_file(doc / f"{TRACE_EYE}_{TRACE_EYE_CORNER}.png", "trace eye plot (make plots)")
    boost_logs, boost_curves = read_boost(build, channel, channel_values)
    logs = read_model(build, channel, channel_values)
    longeye = read_longeye(build)
    transfer = read_transfer(build / f"transfer/{TRANSFER_CORNER}/transfer.csv")
    responses = read_responses(build, la.config, la.values)
    ports = read_ports(root)
    iref = read_iref(root)

    amplitudes = read_amplitudes(build, channel, channel_values, root)

    plot_response(responses, la.config, doc / "la_response.png")
    plot_boost(boost_curves, channel, doc / "boost.png")
    plot_transfer(transfer, doc / f"transfer_{TRANSFER_CORNER}.png")
    for corner in LONGEYE_CORNERS:
        shutil.copyfile(build / f"longeye/{corner}/eye.png", doc / f"longeye_{corner}.png")

    model_gain = channel_values[channel.row(MODEL_GAIN_ROW).name]
    text = document(channel, blocks, results, pending, corners, logs, model_gain, longeye, transfer, amplitudes, ports, iref,
                    boost_logs)
    (doc / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")


def document(channel, blocks, results, pending, corners, logs, model_gain, longeye, transfer, amplitudes, ports, iref,
             boost_logs):
    run_channel = f"`signoff run {channel.path}`"
    la = block_named(blocks, LA_CELL)
    held = {row.name for row in channel.rows}
    block_only = [result for block in blocks for result in block.results if result.row.name not in held]
    iref_text = f"{iref * 1e6:g} uA"
    lines = [
        "<!-- Generated by make datasheet (doc/datasheet.py) from the last signoff run; edit the generator, not this file. -->",
        "",
        "# saadrv datasheet",
        "",
        "saadrv is a single-channel 2.56 Gb/s VCSEL driver hard IP for SKY130. A 100 ohm terminated CML input feeds a "
        "continuous-time linear equaliser for lossy board traces, set by a 2-bit pin word, and then a "
        "two-stage NMOS limiting amplifier (LA) with shunt inductive peaking. The LA steers a thin-oxide NMOS pair under "
        "g5v0d10v5 cascodes, which switches the modulation current between the VCSEL cathode at OUT and an on-chip dummy "
        "load on the anode supply. Two cascoded mirror DACs set the modulation current (1 to 8 mA) and the laser bias "
        f"current (2 to 9 mA) in 1 mA steps from 3-bit pin words, referenced to a {iref_text} current at IREF. The driver is "
        "built for a VCSEL whose anode sits on the board's VDDA, modelled in the benches as a 1.6 V knee with 50 ohm in "
        "series and 0.3 pF of junction capacitance, bonded with 1.5 nH wires.",
        "",
        "## Pins",
        "",
        *pin_table(ports, iref),
        "",
        "## Operating conditions",
        "",
        *condition_table(channel, iref),
        "",
        POWER_UP_WORDS,
        "",
        "The sign-off configurations of the channel and of the drawn blocks use the corners below.",
        "",
        *corner_table(channel, blocks),
        "",
        "## Results",
        "",
        results_words(channel, blocks),
        "",
        *results_table(results, corners),
        "",
        LA_ROW_WORDS,
        "",
        *missed_lines(results + block_only, pending, (channel.name, *(block.config.name for block in blocks))),
        "Rows over fixed-seed mismatch samples:",
        "",
        *mismatch_table(results),
        "",
        "## Modulation and bias transfer",
        "",
        f"The settled laser current at every MOD and BIAS code comes from `make transfer CORNER={TRANSFER_CORNER}` "
        f"at {TRANSFER_CORNER}. Settings whose bias plus modulation exceeds {GUARANTEED_MA:g} mA are outside the "
        "guaranteed range, and their compliance is reported with the rest.",
        "",
        *transfer_tables(transfer),
        "",
        f"![Laser current against code](transfer_{TRANSFER_CORNER}.png)",
        "",
        f"Laser current high and low against code (`make transfer CORNER={TRANSFER_CORNER}`).",
        "",
        "## Modulation at the eye centre",
        "",
        "The amplitude at the eye centre is the difference of the one and zero level means over the central 20 % of "
        "the eye, half a UI from the mean crossing, and its error is signed against the modulation setting. "
        f"`make range` runs {RANGE} through `signoff sim` at {series(corners)} and keeps its records in "
        f"build/{RANGE_OUT}. The settled modulation of `make transfer CORNER={TRANSFER_CORNER}` at the same settings "
        f"stands beside them, with the settled error of the modulation bench of {run_channel}, which that bench "
        "prints as a magnitude.",
        "",
        *amplitude_table(amplitudes, transfer, settled_results(results), corners),
        "",
        "## Eye",
        "",
        "The eye benches run PRBS7 at 2.56 Gb/s with 6 mA modulation and 4 mA bias, from 400 mV of differential EMF "
        "behind 50 ohm a side, about 200 mVpp at the pads. The eye height is the opening at the eye centre, half a UI "
        "from the mean crossing, and the one and zero levels are the means over the central 20 % of the eye.",
        "",
    ]
    for corner in EYE_CORNERS:
        lines += [f"![Laser current eye at {corner}](eye_{corner}.png)", "",
                  f"Laser current eye at {corner}, from the eye bench of {run_channel}.", ""]
    lines += [
        "## LA response over the corners",
        "",
        "![LA response](la_response.png)",
        "",
        f"Gain from the pads to the output-pair gates on the extracted core, from the ac bench of {la.run} at "
        f"{series(la.config.corners)}.",
        "",
        "## Equaliser",
        "",
        "A CML pair with split tails sits between the termination and the LA. Its sources are joined by a resistor "
        "network and by switched MIM units, which EQ[1:0] sets. Code 0 shorts the sources and is flat, and codes 1 to 3 "
        "trade DC gain for boost. The boost is the gain at 1.28 GHz over the gain at 10 MHz, and the DC gain the gain "
        f"at 10 MHz, both from the pads to the output-pair gates, on the boost bench of {run_channel}.",
        "",
        *boost_table(boost_logs),
        "",
        "![Equaliser codes](boost.png)",
        "",
        f"Gain from the pads to the output-pair gates at each EQ code, from the boost bench of {run_channel} at "
        f"{series(BOOST_PLOT_CORNERS)}.",
        "",
        f"![Laser current eye through the 12 dB trace at {TRACE_EYE_CORNER}]({TRACE_EYE}_{TRACE_EYE_CORNER}.png)",
        "",
        f"Laser current eye through the 12 dB board trace at EQ code 3, {TRACE_EYE_CORNER}, from the {TRACE_EYE} "
        f"bench of {run_channel}. The trace is a bench model of RLGC sections whose loss rises with frequency as a "
        "PCB trace's does, about 12 dB at 1.28 GHz (`make traces` prints it), with 200 mVpp from the source at its "
        "input.",
        "",
        "## Layout",
        "",
        *layout_lines(blocks, corners),
        "## Model",
        "",
        f"The real-number model is set against the transistors by the model bench of {run_channel} at "
        f"{series(logs)}, which prints both sets of figures.",
        "",
        *model_table(logs),
        "",
        f"The model's own LA gain comes from its response to a 10 mVpp differential step, on the model_gain bench of "
        f"{run_channel} at {series(model_gain)}. The gain of the transistors is the extracted core's from {la.run}.",
        "",
        *gain_table(model_gain, la.values["la_gain"]),
        "",
        f"The long eye runs a PRBS15 record (32767 bits) on the model at {series(LONGEYE_CORNERS)}, with the "
        "parameters that the model bench fits at that corner, far longer than the transistor benches can run. Its "
        "figures come from `make longeye CORNER=tt` and `make longeye CORNER=ss`. The model's eye is more open than "
        "the transistors' (the table above), as it has no pattern memory beyond its own filters, so the long eye "
        "shows the edges and ringing rather than the closure.",
        "",
        *longeye_table(longeye),
        "",
    ]
    for corner in LONGEYE_CORNERS:
        lines += [f"![Model long eye at {corner}](longeye_{corner}.png)", "",
                  f"Laser current eye of the model at {corner} (`make longeye CORNER={corner}`).", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--build", default="build", help="folder of the sign-off runs and make targets' outputs")
    parser.add_argument("--doc", default="doc", help="folder of the plots and the datasheet")
    options = parser.parse_args()
    try:
        generate(options.build, options.doc)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
