"""Writes the datasheet's tables and plots from a sign-off run and the records in runs/."""

import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import tables

ROOT = Path(__file__).resolve().parents[1]
NOT_RECORDED = "not recorded yet"
MODEL_BENCHES = ("model", "model_gain", "model_iip3")
HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTICS = {
    "mean": lambda numbers: [statistics.fmean(numbers)],
    "sigma": lambda numbers: [statistics.stdev(numbers)],
    "sigma/mean": lambda numbers: [statistics.stdev(numbers) / abs(statistics.fmean(numbers))],
    "3sigma": lambda numbers: [statistics.fmean(numbers) - 3 * statistics.stdev(numbers),
                               statistics.fmean(numbers) + 3 * statistics.stdev(numbers)],
}
LABELS = {
    "conversion_gain": "Conversion gain, 20 MHz IF",
    "iip3": "IIP3, lower IM3 product at 10 MHz",
    "iip3_over_trim_off": "IIP3 at the chosen trim code over code 0",
    "if_flatness": "IF response at 30 MHz against 1 MHz",
    "core_if_flatness": "IF response at 30 MHz against 1 MHz, core alone",
    "if_offset_sigma": "IF DC offset, sigma",
    "total_power": "Total power, LO buffers included",
    "model_gain_error": "Model gain less transistor gain",
    "model_iip3_error": "Model IIP3 less transistor IIP3",
    "model_gain": "Conversion gain of the model",
    "function": "Zero-Doppler conversion gain",
    "function_typical": "Zero-Doppler conversion gain",
    "noise_figure": "DSB noise figure at 1 MHz IF, estimate from .noise",
    "iip2": "IIP2 of the model",
    "load_drop": "Load drop at the IF outputs",
    "load_drop_mismatch": "Load drop at the more loaded IF output",
    "bias_loop_peaking": "Main bias loop peaking",
    "drop_loop_peaking": "Load-drop loop peaking",
    "drop_loop_phase_margin": "Load-drop loop phase margin",
    "drop_loop_gain_margin": "Load-drop loop gain margin",
    "startup_settling": "Power-up settling to 2 %",
    "if_offset_nominal": "IF offset, nominal circuit",
    "quad_gate_excursion": "Quad gate excursion past a rail",
    "quad_gate_oxide": "Quad gate oxide voltage",
}


class MissingInput(Exception):
    pass


class InputError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    if value is None:
        return NOT_RECORDED
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


# configurations

@dataclasses.dataclass
class Row:
    name: str
    figure: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    corners: list = dataclasses.field(default_factory=list)
    out_of_reach: list = dataclasses.field(default_factory=list)
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return LABELS.get(self.name) or self.about or self.name

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            if self.min == -self.max:
                return f"±{number(self.max)}"
            return f"{number(self.min)} to {number(self.max)}"
        if self.min is not None:
            return f"≥ {number(self.min)}"
        if self.max is not None:
            return f"≤ {number(self.max)}"
        return "none"


@dataclasses.dataclass
class Config:
    path: Path
    corners: list
    rows: list
    drawn: list
    includes: list

    @property
    def name(self):
        return self.path.stem

    def row(self, name):
        return next((row for row in self.rows if row.name == name), None)


def read_config(path, locked=False):
    """Corners, rows and drawn cells of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{relative(path)}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{relative(path)}: {error}") from None
    corners, rows, drawn = [], [], []
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    for include in includes:
        inner = read_config(ROOT / include, locked=True)
        corners += inner.corners
        rows += inner.rows
        drawn += inner.drawn
    corners += data.get("corner", [])
    fields = {field.name for field in dataclasses.fields(Row)}
    for entry in data.get("spec", []):
        rows.append(Row(**{key: value for key, value in entry.items() if key in fields}, locked=locked))
    drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if "layout" in data.get("library", {}):
        drawn += data["library"].get("cells", [])
    return Config(path, corners, rows, drawn, [ROOT / include for include in includes])


# sign-off values

@dataclasses.dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str

    @property
    def sample(self):
        match = re.search(r"\bsample (\d+)$", self.where)
        return int(match.group(1)) if match else None

    @property
    def reduced(self):
        match = re.search(r", (\S+) of (\d+) samples$", self.where)
        return (match.group(1), int(match.group(2))) if match else None

    @property
    def conditions(self):
        text = re.sub(r"( sample \d+|, \S+ of \d+ samples)$", "", self.where)
        return text[len(self.corner):].strip()


def read_values(folder, corners):
    """Every line of a run's values.csv; a missing file or a line that does not parse stops here."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise MissingInput(f"{relative(path)}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise InputError(f"{relative(path)}:1: the header is not {','.join(HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise InputError(f"{relative(path)}:{line_number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{relative(path)}:{line_number}: value '{text}' is not a number") from None
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if not math.isfinite(value) or not row or corner not in corners or not netlist:
            raise InputError(f"{relative(path)}:{line_number}: cannot read '{','.join(fields)}'")
        values.append(Value(row, where, corner, value, unit, netlist))
    return values


@dataclasses.dataclass
class Summary:
    row: Row
    values: list
    least: float
    typical: str
    greatest: float
    conditions: str
    source: str


def netlist_label(row, netlist, config):
    """Model, extracted or schematic, for one row of a sign-off run."""
    if row is not None and row.bench in MODEL_BENCHES:
        return "model"
    if netlist == "layout":
        return "extracted"
    # signoff writes "schematic" for a models configuration whose blocks are partly schematic,
    # while a sign-off run simulates every drawn cell from its extraction
    if netlist == "schematic":
        return "extracted core" if config.drawn else "schematic"
    return netlist


def summarise(row, values, config, corners):
    """Least, typical and greatest of one row over its corners, with how samples were reduced."""
    statistic = row.statistic if row.statistic in STATISTICS else "worst"
    figures, conditions = [], ""
    if any(value.sample is not None for value in values):
        groups = {}
        for value in values:
            groups.setdefault((value.corner, value.conditions), []).append(value)
        count = max(len(group) for group in groups.values())
        if statistic == "worst":
            figures = [(value.corner, value.value) for value in values]
            conditions = (f"{count} mismatch samples a corner, least and greatest over every sample, "
                          "typical the mean of the tt samples")
        else:
            for (corner, _), group in groups.items():
                if len(group) < 2:
                    raise InputError(f"{row.name} at {corner}: one sample, and {statistic} needs two or more")
                figures += [(corner, figure) for figure in STATISTICS[statistic]([value.value for value in group])]
            conditions = f"{statistic} of {count} mismatch samples, reduced here from the per-sample values"
            if "sigma" in statistic:
                conditions += " (sample standard deviation)"
    elif any(value.reduced for value in values):
        figures = [(value.corner, value.value) for value in values]
        word, count = next(value.reduced for value in values if value.reduced)
        conditions = f"{word} of {count} mismatch samples, as reduced by the sign-off run"
    else:
        figures = [(value.corner, value.value) for value in values]
    measured = list(dict.fromkeys(value.corner for value in values))
    where = "all five corners" if set(corners) <= set(measured) else ", ".join(measured)
    conditions = where + (f", {conditions}" if conditions else "")
    extra = sorted({value.conditions for value in values if value.conditions})
    if extra:
        conditions += f" ({'; '.join(extra)})"

    numbers = [figure for _, figure in figures]
    typical = [figure for corner, figure in figures if corner == "tt"]
    if not typical:
        typical_text = "n/a"
    elif statistic == "worst" and len(typical) > 1 and any(value.sample for value in values):
        typical_text = number(statistics.fmean(typical))
    elif len(typical) > 1:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    else:
        typical_text = number(typical[0])
    labels = sorted({netlist_label(row, value.netlist, config) for value in values})
    source = f"{' and '.join(labels)}, sign-off run of {config.name}"
    return Summary(row, values, min(numbers), typical_text, max(numbers), conditions, source)


# records in runs/

@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    extra: str
    values: dict

    def condition(self, name):
        match = re.search(rf"\b{name}=(-?[\d.]+(?:e[-+]?\d+)?)(?:\s|$)", self.extra)
        return float(match.group(1)) if match else None


@dataclasses.dataclass
class Record:
    path: Path
    comments: list
    figures: dict
    columns: list
    table: list
    runs: list

    @property
    def command(self):
        return self.comments[0] if self.comments else ""

    def column(self, name):
        return np.array([row[name] for row in self.table]) if name in self.columns else None


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<extra>[^:]*): (?P<values>\w+=.*)$")
SKIPPED = ("row ", "Not a sign-off")


def to_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None


def read_record(path):
    """Figures, one whitespace table and sign-off run lines of a record."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{relative(path)}: no such record")
    comments, figures, columns, table, runs = [], {}, [], [], []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        where = f"{relative(path)}:{line_number}"
        if not text or text.startswith(SKIPPED):
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("#").strip())
        elif match := FIGURE.match(text):
            figures[match.group(1)] = to_number(match.group(2), where)
        elif match := RUN.match(text):
            values = {}
            for item in match.group("values").split(", "):
                name, equals, value = item.partition("=")
                if not equals or not name.isidentifier():
                    raise InputError(f"{where}: cannot read '{item}'")
                values[name] = to_number(value, where)
            runs.append(Run(match.group("bench"), match.group("corner"), match.group("extra").strip(), values))
        elif not columns:
            columns = text.split()
            if not all(name.isidentifier() for name in columns):
                raise InputError(f"{where}: a table header of names was expected, not '{text}'")
        else:
            cells = text.split()
            if len(cells) != len(columns):
                raise InputError(f"{where}: {len(cells)} cells under {len(columns)} columns")
            table.append({name: to_number(cell, where) for name, cell in zip(columns, cells)})
    if not (figures or table or runs):
        raise InputError(f"{relative(path)}: no figures, table or run lines")
    return Record(path, comments, figures, columns, table, runs)


def record_label(record):
    """Schematic or extracted core, from the command that made a transistor record."""
    command = record.command
    if "--schematic" in command:
        return "schematic"
    match = re.search(r"signoff (?:sim|run) (\S+\.toml)", command)
    if match:
        try:
            return "extracted core" if read_config(ROOT / match.group(1)).drawn else "schematic"
        except (MissingInput, InputError):
            pass
    return "extracted core" if "extracted" in command else "transistors"


# output

def list_table(title, header, rows, sources, widths=None):
    return tables.list_table(title, header, rows, sources, widths, generator="doc/datasheet.py")


def plain(text, sources):
    return f".. Generated by doc/datasheet.py from {sources}; edit the generator, not this file.\n\n{text}\n"


def missing_text(what, reason, verb="is"):
    if reason.startswith(NOT_RECORDED):
        return f"{what} {verb} {reason}."
    return f"{what} {verb} missing, because {reason}."


class Datasheet:
    def __init__(self, arguments):
        self.arguments = arguments
        self.config = read_config(arguments.config)
        self.corners = [corner["name"] for corner in self.config.corners]
        self.values, self.values_reason = self.load(
            lambda: read_values(arguments.signoff_run, self.corners), Path(arguments.signoff_run) / "values.csv")
        self.core_config, reason = self.load(lambda: read_config(arguments.core_config), Path(arguments.core_config))
        core_corners = [corner["name"] for corner in self.core_config.corners] if self.core_config else []
        self.core_values, self.core_reason = self.load(
            lambda: read_values(arguments.core_run, core_corners), Path(arguments.core_run) / "values.csv")
        if self.core_config is None:
            self.core_reason = reason
        self.records = {}
        for name in ("trim_sweep", "flatness", "model_level", "model_level_transistors",
                     "model_response", "model_iip3", "model_speed"):
            path = Path(arguments.runs) / f"{name}.txt"
            self.records[name] = self.load(lambda: read_record(path), path)

    def load(self, reader, path):
        """(what the reader gave, None), or (None, why not) with the reason printed."""
        try:
            return reader(), None
        except MissingInput:
            reason = f"{NOT_RECORDED} ({relative(path)})"
        except InputError as error:
            if Path(path).name == "values.csv" and path == Path(self.arguments.signoff_run) / "values.csv":
                raise
            reason = f"{relative(path)} could not be read ({error})"
        print(f"datasheet: {reason}", file=sys.stderr)
        return None, reason

    def record(self, name):
        return self.records[name]

    # tables

    def rows_of(self, values, config, chosen):
        """One summary for each chosen row, in the configuration's order."""
        found = []
        for row in chosen:
            mine = [value for value in values if value.row == row.name]
            if mine:
                found.append(summarise(row, mine, config, [corner["name"] for corner in config.corners]))
            else:
                found.append(Summary(row, [], None, "", None, "", f"sign-off run of {config.name}"))
        return found

    def summary_table(self, title, summaries, sources):
        rows = []
        for summary in summaries:
            if summary.values:
                figures = [number(summary.least), summary.typical, number(summary.greatest)]
            else:
                figures = ["", "", ""]
            rows.append([summary.row.label, *figures, summary.row.limit, summary.row.unit,
                         summary.conditions or NOT_RECORDED, summary.source])
        return list_table(title, ["Parameter", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Conditions", "Source"],
                          rows, sources, [22, 8, 8, 8, 9, 6, 20, 19])

    def specification_rows(self):
        chosen = []
        for row in self.config.rows:
            if not row.locked or row.stretch or row.out_of_reach:
                continue
            wider = [other for other in self.config.rows if other is not row and other.figure == row.figure
                     and other.samples == row.samples and row.corners and set(row.corners) < set(other.corners or self.corners)]
            if not wider:
                chosen.append(row)
        return chosen

    def characteristics(self):
        sources = relative(self.arguments.config)
        if self.values is None:
            return plain(missing_text("The electrical characteristics", self.values_reason, "are"), sources)
        summaries = self.rows_of(self.values, self.config, self.specification_rows())
        sources = f"{relative(Path(self.arguments.signoff_run) / 'values.csv')}"
        if self.core_values is not None:
            summaries += self.rows_of(self.core_values, self.core_config,
                                      [row for row in self.core_config.rows if not row.stretch])
            sources += f" and {relative(Path(self.arguments.core_run) / 'values.csv')}"
        text = self.summary_table("Electrical characteristics, min and max over the corners", summaries, sources)
        if self.core_values is None:
            text += "\n" + missing_text("The core's own sign-off run", self.core_reason) + "\n"
        return text

    def project_rows(self):
        sources = f"{relative(Path(self.arguments.signoff_run) / 'values.csv')}"
        if self.values is None:
            return plain(missing_text("The design checks", self.values_reason, "are"), sources)
        chosen = [row for row in self.config.rows if not row.locked and not row.stretch]
        known = {row.name for row in self.config.rows}
        for name in dict.fromkeys(value.row for value in self.values if value.row not in known):
            unit = next(value.unit for value in self.values if value.row == name)
            chosen.append(Row(name=name, unit=unit))
        return self.summary_table("Design checks of the sign-off run (project rows)",
                                  self.rows_of(self.values, self.config, chosen), sources)

    def stretch(self):
        sources = f"{relative(Path(self.arguments.signoff_run) / 'values.csv')}"
        if self.values is None:
            return plain(missing_text("The stretch rows", self.values_reason, "are"), sources)
        chosen = [row for row in self.config.rows if row.stretch]
        return self.summary_table("Stretch rows, printed and gating nothing",
                                  self.rows_of(self.values, self.config, chosen), sources)

    def trim(self):
        rows, sources = [], []
        for row in [row for row in self.config.rows if row.out_of_reach]:
            if self.values is None:
                figure, source = self.values_reason, f"sign-off run of {self.config.name}"
            else:
                summary = self.rows_of(self.values, self.config, [row])[0]
                figure, source = summary.typical, summary.source
            sources.append(relative(Path(self.arguments.signoff_run) / "values.csv"))
            rows.append([row.label, figure, row.limit, row.unit, source])
        sweep, reason = self.record("trim_sweep")
        sources.append("runs/trim_sweep.txt")
        chosen = chosen_trim_code()
        if sweep is None:
            rows.append(["Trim sweep over every code", reason, "", "dB", ""])
        else:
            iip3 = {run.condition("trim_code"): run.values["iip3_dbm"]
                    for run in sweep.runs if run.condition("trim_code") is not None and "iip3_dbm" in run.values}
            label = f"{record_label(sweep)}, runs/trim_sweep.txt"
            if 0.0 in iip3 and chosen in iip3:
                rows.append([f"IIP3 at code {chosen:.0f} over code 0, sweep", number(iip3[chosen] - iip3[0.0]), "", "dB", label])
                best = max((code for code in iip3 if code), key=lambda code: iip3[code])
                rows.append([f"Best code of the sweep (code {best:.0f}) over code 0", number(iip3[best] - iip3[0.0]), "", "dB", label])
            else:
                rows.append(["Trim sweep over every code", f"runs/trim_sweep.txt lacks code 0 or code {chosen:.0f}", "", "dB", label])
        attempts = sorted({path for row in self.config.rows for path in row.out_of_reach})
        text = list_table("IIP3 trim row, tt", ["Figure", "Value", "Limit", "Unit", "Source"], rows,
                          " and ".join(dict.fromkeys(sources)), [34, 12, 8, 6, 40])
        if attempts:
            text += "\nThe attempt records named by the limits file are " + ", ".join(f"``{path}``" for path in attempts) + ".\n"
        return text

    def corners_table(self):
        rows = []
        for corner in self.config.corners:
            rows.append([corner["name"], corner.get("process", ""), number(corner.get("vdd")),
                         number(corner.get("temp")), corner.get("res", "typical"), corner.get("cap", "typical")])
        limits = " and ".join(relative(path) for path in self.config.includes) or relative(self.config.path)
        return list_table("Sign-off corners", ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                          rows, limits)

    def area(self):
        if self.core_values is not None and self.core_config is not None:
            rows = [row for row in self.core_config.rows if row.figure.endswith("area_um2")]
            for row in rows:
                mine = [value.value for value in self.core_values if value.row == row.name]
                if mine:
                    source = relative(Path(self.arguments.core_run) / "values.csv")
                    return list_table("Core area", ["Quantity", "Value", "Unit", "Source"],
                                      [["Core area", number(mine[0]), "um²", f"extracted, sign-off run of {self.core_config.name}"]],
                                      source)
        gds = Path(self.arguments.gds)
        if gds.is_file():
            try:
                import klayout.db as db
                layout = db.Layout()
                layout.read(str(gds))
                box = layout.top_cell().dbbox()
                source = f"bounding box of {relative(gds)}, drawn by layout/mixer_core.py"
                return list_table("Core area, from the layout", ["Quantity", "Value", "Unit", "Source"], [
                    ["Width", number(box.width()), "um", source],
                    ["Height", number(box.height()), "um", source],
                    ["Area", number(box.width() * box.height()), "um²", source],
                ], relative(gds))
            except ImportError:
                reason = f"{NOT_RECORDED} (the klayout module, which reads {relative(gds)}, is not installed)"
            except RuntimeError as error:
                reason = f"{relative(gds)} could not be read ({error})"
        else:
            reason = f"{NOT_RECORDED} (no area row in the core's sign-off values, and no {relative(gds)}; `make gds` draws it)"
        print(f"datasheet: {reason}", file=sys.stderr)
        return plain(missing_text("The core's area", reason), f"{relative(self.arguments.core_run)} and {relative(gds)}")

    def model(self):
        agreement, reason = self.record("model_iip3")
        names = ("model_gain_error", "model_iip3_error")
        sources = [relative(Path(self.arguments.signoff_run) / "values.csv"), "runs/model_iip3.txt"]
        header = ["Corner", "Gain error, sign-off (dB)", "IIP3 error, sign-off (dB)", "IIP3 error, record (dB)",
                  "Model IIP3, record (dBm)", "Transistor IIP3, record (dBm)"]
        rows = []
        for corner in self.corners:
            row = [corner]
            for name in names:
                if self.values is None:
                    row.append(NOT_RECORDED)
                    continue
                mine = [value.value for value in self.values if value.row == name and value.corner == corner]
                limited = self.config.row(name)
                if not mine and limited and limited.corners and corner not in limited.corners:
                    row.append("not a corner of the row")
                    continue
                row.append(", ".join(number(figure) for figure in mine) or NOT_RECORDED)
            run = next((run for run in agreement.runs if run.corner == corner), None) if agreement else None
            for name in ("iip3_error_db", "iip3_model_dbm", "iip3_transistor_dbm"):
                row.append(number(run.values[name]) if run and name in run.values else NOT_RECORDED)
            rows.append(row)
        limits = ["Limit"]
        for name in names:
            row = self.config.row(name)
            limits.append(row.limit if row else "none")
        limits += ["", "", ""]
        rows.append(limits)
        text = list_table("Model against the transistors", header, rows, " and ".join(sources), [10, 18, 18, 18, 18, 18])
        notes = []
        if self.values is None:
            notes.append(missing_text("The model rows of the sign-off run", self.values_reason, "are"))
        if agreement is None:
            notes.append(missing_text("The IIP3 agreement record", reason))
        else:
            notes.append(f"The record was made by ``{agreement.command}``, and its transistor IIP3 is from the "
                         f"{record_label(agreement)}.")
        return text + "\n" + "\n".join(notes) + "\n"

    def speed(self):
        record, reason = self.record("model_speed")
        if record is None:
            return plain(missing_text("The model's speed", reason), "runs/model_speed.txt")
        row = [number(record.figures.get(name)) for name in ("model_s", "transistor_s", "ratio")]
        timed = " ".join(record.comments[1:]) or record.command
        text = list_table("Run time of the model against the transistors", ["Model (s)", "Transistors (s)", "Ratio"],
                          [row], "runs/model_speed.txt")
        return text + f"\nThe record was made by ``{record.command}``." + (f" {timed}" if timed != record.command else "") + "\n"

    def model_figures(self):
        rows, sources = [], []
        for name, figure, label, unit in (
            ("model_level", "iip3_dbm", "IIP3, two-tone at LO+20 and LO+30 MHz", "dBm"),
            ("model_level", "p1db_dbm", "Input 1 dB compression point", "dBm"),
            ("model_level_transistors", "p1db_dbm", "Input 1 dB compression point", "dBm"),
            ("model_response", "dc_gain_db", "Zero-Doppler conversion gain, four-phase method", "dB"),
        ):
            record, reason = self.record(name)
            sources.append(f"runs/{name}.txt")
            kind = "model" if name != "model_level_transistors" else (record_label(record) if record else "transistors")
            if record is None:
                value = reason
            else:
                value = number(record.figures[figure]) if figure in record.figures else f"{NOT_RECORDED} (no {figure} in runs/{name}.txt)"
            rows.append([label, value, unit, f"{kind}, runs/{name}.txt"])
        return list_table("Large-signal and zero-Doppler figures at tt", ["Figure", "Value", "Unit", "Source"],
                          rows, " and ".join(dict.fromkeys(sources)), [40, 16, 8, 36])

    # plots

    def figure(self, title):
        figure, axis = plt.subplots(figsize=(6, 4))
        axis.set_title(title, fontsize=8)
        axis.tick_params(labelsize=7)
        return figure, axis

    def placeholder(self, out, title, reason):
        figure, axis = self.figure(title)
        axis.axis("off")
        axis.text(0.5, 0.5, reason, ha="center", va="center", fontsize=9, wrap=True)
        self.save(figure, out)

    def save(self, figure, out):
        figure.tight_layout()
        figure.savefig(out, dpi=100)
        plt.close(figure)

    def response_plot(self, out):
        response, reason = self.record("model_response")
        title = "IF response at tt: model (runs/model_response.txt) and transistor points"
        if response is None or response.column("f_if_hz") is None or response.column("gain_db") is None:
            self.placeholder(out, title, reason or "runs/model_response.txt has no f_if_hz and gain_db columns")
            return
        frequency, gain = response.column("f_if_hz"), response.column("gain_db")
        order = np.argsort(frequency)
        frequency, gain = frequency[order], gain[order]
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 2])
        upper.set_title(title, fontsize=8)
        upper.semilogx(frequency, gain, "-", color="C0", label="model, conversion gain")
        if "dc_gain_db" in response.figures:
            upper.axhline(response.figures["dc_gain_db"], color="C0", ls="--", lw=0.8, label="model, zero Doppler")
        if self.values is not None:
            for name, style, label, at in (("conversion_gain", "o", "conversion gain", 20e6), ("function", "s", "zero Doppler", None)):
                mine = [value for value in self.values if value.row == name and value.corner == "tt" and not value.conditions]
                for value in mine[:1]:
                    kind = netlist_label(self.config.row(name), value.netlist, self.config).split(",")[0]
                    if at is None:
                        upper.axhline(value.value, color="C1", ls=":", lw=0.8, label=f"{kind}, {label}, sign-off")
                    else:
                        upper.plot(at, value.value, style, color="C1", label=f"{kind}, {label}, sign-off")
        else:
            upper.text(0.02, 0.05, f"transistor points {NOT_RECORDED}", transform=upper.transAxes, fontsize=7)
        upper.set_ylabel("gain (dB)", fontsize=8)
        upper.legend(fontsize=6, loc="lower left")
        upper.grid(alpha=0.3)

        # relative to 1 MHz, where the flatness record's AC points with the quad held fit the axis
        lower.semilogx(frequency, gain - np.interp(np.log10(1e6), np.log10(frequency), gain), "-", color="C0", label="model")
        flatness, reason = self.record("flatness")
        run = next((run for run in flatness.runs if run.corner == "tt"), None) if flatness else None
        if run and {"drains_1mhz", "drains_30mhz"} <= set(run.values):
            lower.plot([1e6, 30e6], [0, run.values["drains_30mhz"] - run.values["drains_1mhz"]], "^", color="C2",
                       label=f"{record_label(flatness)}, IF network, quad held (runs/flatness.txt)")
        else:
            lower.text(0.02, 0.1, f"flatness points: {reason or 'no drains figures at tt'}", transform=lower.transAxes, fontsize=6)
        if self.values is not None:
            mine = [value for value in self.values if value.row == "if_flatness" and value.corner == "tt"]
            for value in mine[:1]:
                kind = netlist_label(self.config.row("if_flatness"), value.netlist, self.config).split(",")[0]
                lower.plot(30e6, value.value, "o", color="C1", label=f"{kind}, if_flatness, sign-off")
        lower.set_xlabel("IF frequency (Hz)", fontsize=8)
        lower.set_ylabel("against 1 MHz (dB)", fontsize=8)
        lower.legend(fontsize=6, loc="lower left")
        lower.grid(alpha=0.3)
        for axis in (upper, lower):
            axis.tick_params(labelsize=7)
        self.save(figure, out)

    def trim_plot(self, out):
        sweep, reason = self.record("trim_sweep")
        runs = [run for run in sweep.runs if run.condition("trim_code") is not None] if sweep else []
        title = f"Gain and IIP3 against trim code, tt, {record_label(sweep) if sweep else 'transistors'} (runs/trim_sweep.txt)"
        if not runs:
            self.placeholder(out, title, reason or "runs/trim_sweep.txt has no trim_code runs")
            return
        runs.sort(key=lambda run: run.condition("trim_code"))
        codes = [run.condition("trim_code") for run in runs]
        figure, axis = self.figure(title)
        axis.plot(codes, [run.values.get("gain_db", np.nan) for run in runs], "s-", label="conversion gain (dB)")
        iip3 = [run.values.get("iip3_dbm", np.nan) for run in runs]
        axis.plot(codes, iip3, "o-", label="IIP3 (dBm)")
        row = next((row for row in self.config.rows if row.out_of_reach and row.min is not None), None)
        if row and 0.0 in codes:
            axis.axhline(iip3[codes.index(0.0)] + row.min, color="C1", ls="--", lw=0.8,
                         label=f"IIP3 at code 0 plus {number(row.min)} dB ({row.name})")
        axis.axvline(chosen_trim_code(), color="gray", ls=":", lw=0.8, label="chosen code")
        axis.set_xlabel("trim code", fontsize=8)
        axis.set_ylabel("dB, dBm", fontsize=8)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
        self.save(figure, out)

    def level_plot(self, out):
        model, reason = self.record("model_level")
        title = "IF output against level per tone, tt: model (runs/model_level.txt), transistor points"
        if model is None or model.column("p_in_dbm") is None:
            self.placeholder(out, title, reason or "runs/model_level.txt has no p_in_dbm column")
            return
        level = model.column("p_in_dbm")
        order = np.argsort(level)
        figure, axis = self.figure(title)
        fundamental, im3 = model.column("fund_dbv"), model.column("im3_dbv")
        if fundamental is not None:
            axis.plot(level[order], fundamental[order], "-", color="C0", label="model, 20 MHz fundamental")
        if im3 is not None:
            axis.plot(level[order], im3[order], "-", color="C3", label="model, 10 MHz IM3")
        single = model.column("fund_one_tone_dbv")
        if single is not None:
            axis.plot(level[order], single[order], "--", color="C2", lw=1.0, label="model, one tone")
        iip3 = model.figures.get("iip3_dbm")
        if iip3 is not None and fundamental is not None:
            low = order[0]
            line = np.linspace(level[low], iip3, 20)
            intercept = fundamental[low] + iip3 - level[low]
            axis.plot(line, fundamental[low] + line - level[low], ":", color="C0", lw=0.8)
            axis.plot(line, intercept + 3 * (line - iip3), ":", color="C3", lw=0.8)
            axis.plot(iip3, intercept, "x", color="k", label=f"model IIP3 {number(iip3)} dBm")
        if "p1db_dbm" in model.figures:
            axis.axvline(model.figures["p1db_dbm"], color="C0", ls="--", lw=0.8, label=f"model P1dB {number(model.figures['p1db_dbm'])} dBm")
        transistors, reason = self.record("model_level_transistors")
        if transistors is not None and transistors.column("p_in_dbm") is not None:
            kind = record_label(transistors)
            points = transistors.column("p_in_dbm")
            for name, style, color, label in (("fund_dbv", "o", "C0", "fundamental"), ("im3_dbv", "^", "C3", "IM3"),
                                              ("fund_one_tone_dbv", "s", "C2", "one tone")):
                column = transistors.column(name)
                if column is not None:
                    axis.plot(points, column, style, color=color, mfc="none", label=f"{kind}, {label}")
            if "p1db_dbm" in transistors.figures:
                axis.axvline(transistors.figures["p1db_dbm"], color="C2", ls="--", lw=0.8,
                             label=f"{kind} P1dB {number(transistors.figures['p1db_dbm'])} dBm")
        else:
            axis.text(0.02, 0.95, f"transistor points: {reason or 'no p_in_dbm column'}", transform=axis.transAxes, fontsize=6, va="top")
        axis.set_xlabel("input level per tone, available power (dBm)", fontsize=8)
        axis.set_ylabel("IF output amplitude (dBV peak)", fontsize=8)
        axis.legend(fontsize=6, loc="lower right")
        axis.set_ylim(-130, 20)
        axis.grid(alpha=0.3)
        self.save(figure, out)

    def model_gains(self):
        """The model's gain at each corner as the model bench printed it in the sign-off run, and
        the corners where its log holds none."""
        gains, missing = {}, []
        for corner in self.corners:
            path = Path(self.arguments.signoff_run) / "model" / corner / "command.log"
            found = re.findall(r"^gain_db = (\S+)$", path.read_text(), re.M) if path.is_file() else []
            try:
                value = float(found[0]) if len(found) == 1 else math.nan
            except ValueError:
                value = math.nan
            if math.isfinite(value):
                gains[corner] = value
            else:
                missing.append(corner)
        return gains, missing

    def corners_plot(self, out):
        title = f"Gain and IIP3 at the corners, sign-off run of {self.config.name}"
        if self.values is None:
            self.placeholder(out, title, self.values_reason)
            return
        figure, axes = plt.subplots(1, 2, figsize=(6, 4))
        figure.suptitle(title, fontsize=8)
        positions = {corner: index for index, corner in enumerate(self.corners)}
        model_iip3, _ = self.record("model_iip3")
        model_gains, gains_missing = self.model_gains()
        for axis, name, label in ((axes[0], "conversion_gain", "conversion gain (dB)"),
                                  (axes[1], "iip3", "IIP3 (dBm)")):
            row = self.config.row(name)
            mine = [value for value in self.values if value.row == name]
            if mine:
                kind = " and ".join(sorted({netlist_label(row, value.netlist, self.config).split(",")[0] for value in mine}))
                axis.plot([positions[value.corner] for value in mine], [value.value for value in mine], "o", label=kind)
            else:
                axis.text(0.05, 0.5, f"{name} {NOT_RECORDED}", transform=axis.transAxes, fontsize=7)
            if name == "conversion_gain":
                if model_gains:
                    axis.plot([positions[corner] for corner in model_gains], list(model_gains.values()), "x",
                              label="model (model bench)")
                if gains_missing:
                    axis.text(0.05, 0.05, f"model gain {NOT_RECORDED}: {', '.join(gains_missing)}",
                              transform=axis.transAxes, fontsize=6)
            elif model_iip3 is not None:
                runs = [run for run in model_iip3.runs if run.corner in positions and "iip3_model_dbm" in run.values]
                axis.plot([positions[run.corner] for run in runs], [run.values["iip3_model_dbm"] for run in runs], "x",
                          label="model (runs/model_iip3.txt)")
            if row and row.min is not None:
                axis.axhline(row.min, color="C3", ls="--", lw=0.8, label="limit")
            axis.set_xticks(range(len(self.corners)), self.corners, fontsize=7, rotation=30)
            axis.set_ylabel(label, fontsize=8)
            axis.tick_params(labelsize=7)
            axis.legend(fontsize=6)
            axis.grid(alpha=0.3)
        self.save(figure, out)

    def write(self):
        tables = Path(self.arguments.tables)
        plots = Path(self.arguments.plots)
        tables.mkdir(parents=True, exist_ok=True)
        plots.mkdir(parents=True, exist_ok=True)
        for name, text in {
            "corners": self.corners_table(),
            "characteristics": self.characteristics(),
            "checks": self.project_rows(),
            "stretch": self.stretch(),
            "trim": self.trim(),
            "area": self.area(),
            "model": self.model(),
            "speed": self.speed(),
            "model_figures": self.model_figures(),
        }.items():
            (tables / f"datasheet_{name}.rst").write_text(text)
        self.response_plot(plots / "datasheet_response.png")
        self.trim_plot(plots / "datasheet_trim.png")
        self.level_plot(plots / "datasheet_level.png")
        self.corners_plot(plots / "datasheet_corners.png")


def chosen_trim_code():
    """The trim code that every bench applies, from the shared DUT include."""
    match = re.search(r"^\.param trim_code\s*=\s*(\d+)", (ROOT / "bench" / "dut.inc").read_text(), re.M)
    return float(match.group(1)) if match else 4.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", default=ROOT / "build/signoff/gunradar_mixer/spec")
    parser.add_argument("--core-run", default=ROOT / "build/signoff/mixer_core/spec")
    parser.add_argument("--config", default=ROOT / "signoff/gunradar_mixer.toml")
    parser.add_argument("--core-config", default=ROOT / "signoff/mixer_core.toml")
    parser.add_argument("--runs", default=ROOT / "runs")
    parser.add_argument("--gds", default=ROOT / "build/gds/mixer_core.gds")
    parser.add_argument("--tables", default=ROOT / "doc/generated")
    parser.add_argument("--plots", default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        datasheet = Datasheet(arguments)
        datasheet.write()
    except (MissingInput, InputError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if datasheet.values is None:
        print("datasheet: written without the sign-off values", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
