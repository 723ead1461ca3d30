import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
LOGS = ("run.log", "post.log", "command.log")
S11_SWEEP = "lna_s11_sweep"
PLOT_PREFIX = "datasheet_"

SOURCES = {
    "model": "model",
    "channel": "extracted layout",
    "trim": "extracted layout",
    "mixer_lo": "extracted layout",
    "core_match": "extracted layout",
    "iq_mixer_core": "extracted layout",
    "lna_sp": "schematic",
    "lna_noise": "schematic",
    "hybrid_ac": "schematic",
    "trim_logic": "RTL simulation",
    "trim_flow": "routed layout",
}

MODEL_FIGURES = [
    *((f"model.quad_deg_c{code}", f"Channel quadrature, both hybrids at code {code}", "deg") for code in range(8)),
    *((f"model.core_offset_deg_c{code}", f"The cores' own offset, both hybrids at code {code}", "deg")
      for code in (0, 4, 7)),
    ("model.code_a", "Chosen trim code, hybrid A", ""),
    ("model.code_b", "Chosen trim code, hybrid B", ""),
    ("model.quadrature_deg", "Channel quadrature at the chosen pair", "deg"),
    ("model.phase_error_deg", "Quadrature phase error after trim", "deg"),
    ("model.imbalance_db", "I/Q amplitude imbalance after trim", "dB"),
    ("model.image_rejection_db", "Image rejection after trim", "dB"),
    ("trim.model_image_rejection_db", "Image rejection at the pair that the transistor search chose", "dB"),
    ("model.gain_i_db", "Conversion gain, I output", "dB"),
    ("model.gain_q_db", "Conversion gain, Q output", "dB"),
    ("model.nf_db", "Channel noise figure, estimate from .noise", "dB"),
    ("model.lna_nf_db", "LNA noise figure", "dB"),
]

PRODUCT = """\
nereid-mix is a 30 GHz I/Q downconversion channel in IHP SG13G2 for a Ka-band radar sensor. \
A differential cascode LNA drives an I and a Q double-balanced Gilbert mixer. \
The LO is buffered and split by two four-cell trans-directional (TRD) coupled-line hybrids, \
one on each side of the differential LO, so the quadrature comes from passive hybrids. \
A 3-bit capacitor bank on each hybrid trims the remaining phase error, with code 4 after reset. \
The channel runs from 2.5 V, with a separate 1.2 V supply for the trim bit inverters, \
and takes its bias from one 100 uA reference current. The LO buffer has bias levels of its own, \
so its 2xLO ripple stays off the bias of the LNA and the mixers."""

CHANGES = """\
## Changes from the original coupler design

The hybrids started from the four-cell TRD coupler of "Design of CMOS Quadrature VCO Using \
On-Chip Trans-Directional Couplers" (Section 2), which was designed for a quadrature oscillator \
in 0.18 um CMOS. Its even- and odd-mode equations give Ze, Zo, Ce and Cs for ports that are \
matched and lossless, and we still use them for the first design point at 50 ohm and 30 GHz. \
Three things changed on the way to the channel.

- **Port loads.** The hybrid's input is driven by the LO buffer, while its outputs drive the \
switching quads of the mixer cores. Neither side is matched or lossless, so the real ports break \
the ladder's symmetry. With the drawn cores, code 4 sat off the centre of the trim range and the \
split moved with the code. We now set the fixed Cs cell by cell (cell 4 carries 19 fF more than \
cell 1, and cell 2 10.8 fF more than cell 3, which places the trim's choice within codes 1 to 6 \
at every corner and crossing) and hold the loi and loq loads within 1 fF of each other with \
four equal LO routes.
- **Switch capacitance in Cs.** Every Cs is a fixed MIM capacitor plus a 3-bit bank, and the off \
switches and their rppd bias resistors add capacitance of their own. All of it is counted in Cs \
and against the even-mode allowance of each cell, which limits the trim span to about +/-4 deg.
- **Antisymmetric trim.** Moving every Cs together hardly moves the quadrature, because the \
coupler's symmetry holds it near 90 deg (under 2 deg for +/-10 % of Cs with Q 12 coils). The \
banks of cells 1 and 3 therefore take the trim bits and those of cells 2 and 4 take their \
complements. The total Cs stays constant and each code step moves the quadrature by about 1.2 deg. \
The banks are mirrored, with the end cells' banks at 0.54 of the inner ones and the widest \
switches on the MSB, because the loss of the on switches moves the split when they are hot.
"""


class DatasheetError(Exception):
    """The sign-off folder or the project lacks something that the datasheet needs, or holds it garbled."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    samples: int

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Run:
    name: str
    corners: list
    rows: list
    folder: Path
    report: dict
    values: dict = field(default_factory=dict)    # row name: [(value, where)]
    finished: str = ""


# CONFIGURATION

def load_toml(path, root, seen=()):
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load_toml(root / name, root, (*seen, path))
        for key, value in other.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def configurations(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no sign-off configuration in {root / 'signoff'}")
    return paths


def read_rows(config):
    corners = list(dict.fromkeys(corner["name"] for corner in config.get("corner", [])))
    if not corners:
        raise DatasheetError("the configuration has no [[corner]]")
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"][:1]
    rows = []
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"a [[spec]] row lacks its name or figure: {entry}")
        if "statistic" in entry:
            raise DatasheetError(f"row {entry['name']} is judged by a statistic, which the datasheet does not show")
        # Mismatch samples run at the typical corner unless the row names its own.
        default = typical if entry.get("samples") else corners
        rows.append(Row(
            name=entry["name"],
            figure=entry["figure"],
            about=entry.get("about", entry["name"]),
            unit=entry.get("unit", ""),
            low=entry.get("min"),
            high=entry.get("max"),
            corners=entry.get("corners", default),
            stretch=entry.get("stretch", False),
            samples=entry.get("samples", 0),
        ))
    return corners, rows


def read_pending(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        return {}
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, *reason = line.split(None, 1)
            entries[key] = "".join(reason).strip(" \t|#")
    return entries


def read_ports(root):
    text = (root / "README.md").read_text()
    found = re.search(r"(?ms)^## Ports[ \t]*\n(.*?)(?=^## |\Z)", text)
    if not found or not re.search(r"(?m)^\|.*\|\s*$", found[1]):
        raise DatasheetError("README.md has no Ports section with a table")
    return found[1].strip()


# SIGN-OFF FOLDER

def read_report(folder, name):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the datasheet needs a finished signoff run of {name}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path} has no verdict or checks")
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not of {name}")
    return report


def read_values(path, rows, corners):
    known = {row.name for row in rows}
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{path} line {number} has {len(line)} fields, not 5")
        name, where, text = line[0], line[1], line[2]
        if name not in known:
            raise DatasheetError(f"{path} line {number} names row {name!r}, which the configuration lacks")
        if where.split(" ")[0] not in corners:
            raise DatasheetError(f"{path} line {number} is at {where!r}, which is no corner of the configuration")
        if text.lower() != "nan" and not re.fullmatch(NUMBER, text):
            raise DatasheetError(f"{path} line {number} has the value {text!r}, which is not a number")
        values.setdefault(name, []).append((float(text), where))
    return values


def load_run(config_path, signoff_dir, root):
    name = config_path.stem
    config = load_toml(config_path, root)
    corners, rows = read_rows(config)
    folder = signoff_dir / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the datasheet needs a finished signoff run of {name}")
    report = read_report(folder, name)
    run = Run(name, corners, rows, folder, report)
    table = folder / "spec" / "values.csv"
    if "spec" in report["checks"] or table.exists():
        if not table.is_file():
            raise DatasheetError(f"{table} is missing, though the report holds a spec check")
        run.values = read_values(table, rows, corners)
    stamp = (folder / "report.json").stat().st_mtime
    run.finished = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run.commit = checkout_commit(folder)
    return run


def checkout_commit(folder):
    """The commit of the checkout that holds a sign-off folder, as it stands now."""
    head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "not in a git checkout"
    status = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    if status.returncode != 0 or status.stdout.strip():
        return f"{head.stdout.strip()} with uncommitted changes"
    return head.stdout.strip()


def printed_figures(folder):
    """Figures that one bench run printed as 'name = number', the last of each name; None if it never ran."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        return None
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.fullmatch(line)
            if not match or match[3].strip() == "bytes.":
                continue
            found[match[1].lower()] = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
    return found


def run_folder(run, bench, corner):
    return run.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", corner)


def figure_at(run, figure, corner):
    """(value, state) of BENCH.NAME at a corner without mismatch; state says why a value is absent."""
    for row in run.rows:
        if row.figure == figure:
            for value, where in run.values.get(row.name, []):
                if where == corner:
                    return value, "failed" if math.isnan(value) else ""
    bench, name = figure.split(".", 1)
    printed = printed_figures(run_folder(run, bench, corner))
    if printed is None:
        return math.nan, "not run"
    # A run that signoff voided still leaves its log, so trust it only where a row took a value from it.
    if not any(where == corner for row in run.rows if row.bench == bench for _, where in run.values.get(row.name, [])):
        return math.nan, "run failed"
    if name.lower() not in printed:
        return math.nan, "not printed"
    value = printed[name.lower()]
    return value, "failed" if math.isnan(value) else ""


def read_sweep(path):
    """Frequency (Hz) and complex S11 from a wrdata file of three columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} is not a sweep of frequency, real and imaginary part")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path} does not rise in frequency")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ROW RESULTS

def format_value(value):
    return "failed" if math.isnan(value) else f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    else:
        text = "reported only"
    return text + " (stretch)" * row.stretch


def holds(row, value):
    if math.isnan(value):
        return False
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def margin(row, value):
    if math.isnan(value):
        return -math.inf
    room = [value - row.low] if row.low is not None else []
    room += [row.high - value] if row.high is not None else []
    return min(room)


def worst(row, values):
    """The (value, where) with the least room to the limit, the first of equals; None for a row with no limit."""
    if row.low is None and row.high is None or not values:
        return None
    chosen = values[0]
    for value, where in values[1:]:
        if margin(row, value) < margin(row, chosen[0]):
            chosen = (value, where)
    return chosen


def corner_cell(row, values):
    if not values:
        return "not run"
    if len(values) == 1:
        return format_value(values[0][0])
    numbers = [value for value, _ in values]
    chosen = worst(row, values)
    if chosen is None:
        return f"{format_value(min(numbers))} to {format_value(max(numbers))} ({len(values)} runs)"
    return f"{format_value(chosen[0])} (worst of {len(values)})"


def report_item(run, name):
    for item in run.report["checks"].get("spec", {}).get("items", []):
        if item.get("name") == name:
            return item
    return None


def source_of(row):
    if row.figure in ("trim.model_error_deg", "trim.model_search_error_deg"):
        source = "model against extracted layout"
    else:
        source = SOURCES.get(row.bench, "bench")
    return f"{source} (`{row.figure}`)"


def row_result(run, row, pending):
    """The row's table cells and, for a row that is not met, a note."""
    values = run.values.get(row.name, [])
    by_corner = {corner: [(value, where) for value, where in values if where.split(" ")[0] == corner]
                 for corner in run.corners}
    cells = [corner_cell(row, by_corner[corner]) if corner in row.corners else "" for corner in run.corners]
    chosen = worst(row, values)
    worst_cell = f"{format_value(chosen[0])} at {chosen[1]}" if chosen else ""

    missing = [corner for corner in row.corners if not by_corner.get(corner)]
    missed = list(dict.fromkeys(where.split(" ")[0] for value, where in values if not holds(row, value)))
    if not values:
        result = "not run"
    elif missed:
        result = "missed at " + ", ".join(missed)
    elif missing:
        result = "not run at " + ", ".join(missing)
    else:
        result = "met" if row.low is not None or row.high is not None else "reported"

    note = ""
    item = report_item(run, row.name)
    if item and item.get("status") == "pass" and not result.startswith(("met", "reported")):
        raise DatasheetError(f"{run.name}: the report passes row {row.name}, but its values read {result}")
    if item and item.get("status") in ("fail", "error") and result in ("met", "reported"):
        result = "missed in the sign-off"
        note = item.get("text", "")
    key = f"{run.name}:spec:{row.name}"
    if key in pending:
        result += ", open"
        note = pending[key]
    elif item and item.get("status") in ("fail", "error") and not note:
        note = item.get("text", "")
    if row.stretch:
        result += " (stretch)"
    return cells, worst_cell, result, note


# DATASHEET TEXT

def escape(text):
    return str(text).replace("|", r"\|")


def spec_table(run, pending):
    header = ["Row", "Description", *run.corners, "Worst", "Limit", "Result", "Source", "Run"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    notes = []
    for row in run.rows:
        cells, worst_cell, result, note = row_result(run, row, pending)
        description = escape(row.about) + (f", {row.samples} mismatch samples" if row.samples else "")
        if row.unit:
            description += f" ({row.unit})"
        line = [f"`{row.name}`", description, *cells, worst_cell, limit_text(row), result, source_of(row), run.name]
        lines.append("| " + " | ".join(line) + " |")
        if note:
            notes.append(f"- `{row.name}` ({result}): {note}")
    return lines, notes


def model_table(run):
    header = ["Figure", "Description", *run.corners, "Source", "Run"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for name, about, unit in MODEL_FIGURES:
        cells = []
        for corner in run.corners:
            value, state = figure_at(run, name, corner)
            cells.append(state or format_value(value))
        description = about + (f" ({unit})" if unit else "")
        source = "model" if name.startswith("model.") else "model, in the trim bench"
        lines.append("| " + " | ".join([f"`{name}`", description, *cells, source, run.name]) + " |")
    return lines


def run_line(run):
    checks = ", ".join(f"{name} {check.get('status', '?')}" for name, check in run.report["checks"].items())
    command = f"signoff run signoff/{run.name}.toml" + " --release" * bool(run.report.get("release"))
    return f"| {run.name} | `{command}` | {run.commit} | {run.report['verdict']} | {run.finished} | {checks} |"


def open_items(runs, pending):
    shown = {f"{run.name}:spec:{row.name}" for run in runs for row in run.rows}
    return [f"| `{key}` | {escape(reason)} |" for key, reason in pending.items() if key not in shown]


# PLOTS

def plot_quadrature(run, path, pyplot):
    codes = list(range(8))
    source = "model"
    series = {corner: [figure_at(run, f"model.quad_deg_c{code}", corner)[0] for code in codes] for corner in run.corners}
    if not any(np.isfinite(points).any() for points in series.values()):
        source, codes = "hybrid_ac", [0, 4, 7]
        series = {corner: [figure_at(run, f"hybrid_ac.quad_deg_c{code}", corner)[0] for code in codes]
                  for corner in run.corners}
    if not any(np.isfinite(points).any() for points in series.values()):
        return None
    channel = {corner: figure_at(run, "channel.quadrature_deg", corner)[0] for corner in run.corners}
    figure, axes = pyplot.subplots(figsize=(5.2, 3.2))
    for corner, points in series.items():
        if np.isfinite(points).any():
            line, = axes.plot(codes, points, "o-", label=corner)
            if source == "hybrid_ac" and math.isfinite(channel[corner]):
                axes.plot([4], [channel[corner]], "x", color=line.get_color(), markersize=8)
    if source == "hybrid_ac" and any(map(math.isfinite, channel.values())):
        axes.plot([], [], "x", color="black", label="channel, code 4")
    axes.axhline(90, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code, both hybrids")
    axes.set_ylabel("quadrature (deg)")
    axes.set_xticks(range(8))
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path, pyplot)
    if source == "model":
        return ("The channel's quadrature on the model (`model.quad_deg_c0` to `model.quad_deg_c7`), "
                "with both hybrids at the same code.")
    text = ("The model has not run, so the lines show the hybrids' quadrature at the quad bases from "
            "`hybrid_ac` at codes 0, 4 and 7 (schematic, AC).")
    offsets = [points[1] - channel[corner] for corner, points in series.items()
               if math.isfinite(points[1]) and math.isfinite(channel[corner])]
    if offsets:
        text += (" The crosses are the whole channel's IF quadrature at code 4 (`channel.quadrature_deg`, "
                 "extracted layout), which also includes the switching of the quads. The hybrid's minus the "
                 f"channel's reads {min(offsets):+.1f} to {max(offsets):+.1f} deg at code 4.")
    return text


def row_limit(run, figure, side):
    for row in run.rows:
        if row.figure == figure and not row.stretch and getattr(row, side) is not None:
            return getattr(row, side)
    return None


def plot_gain_noise(run, path, pyplot):
    def series(*figures):
        for figure in figures:
            points = [figure_at(run, figure, corner)[0] for corner in run.corners]
            if np.isfinite(points).any():
                return figure, points
        return None, None

    gain_i, points_i = series("model.gain_i_db", "channel.gain_i_db")
    gain_q, points_q = series("model.gain_q_db", "channel.gain_q_db")
    noise, points_nf = series("model.nf_db", "lna_noise.nf_db")
    if gain_i is None and gain_q is None and noise is None:
        return None
    positions = np.arange(len(run.corners))
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.0))
    for name, points, marker, label in ((gain_i, points_i, "o", "I"), (gain_q, points_q, "s", "Q")):
        if name:
            left.plot(positions, points, marker, label=label)
    floor = row_limit(run, "channel.gain_i_db", "low")
    if floor is not None:
        left.axhline(floor, color="red", linewidth=0.8, linestyle="--", label=f"limit {floor:g} dB")
    if gain_i is None and gain_q is None:
        left.text(0.5, 0.5, "not run", ha="center", va="center", transform=left.transAxes)
    left.set_ylabel("conversion gain (dB)")
    if noise:
        label = "channel" if noise.startswith("model.") else "LNA"
        right.plot(positions, points_nf, "^", color="tab:green", label=label)
        ceiling = row_limit(run, "lna_noise.nf_db", "high")
        if ceiling is not None and noise == "lna_noise.nf_db":
            right.axhline(ceiling, color="red", linewidth=0.8, linestyle="--", label=f"limit {ceiling:g} dB")
    else:
        right.text(0.5, 0.5, "not run", ha="center", va="center", transform=right.transAxes)
    right.set_ylabel("noise figure (dB)")
    for axes in (left, right):
        axes.set_xticks(positions, run.corners, fontsize=8)
        axes.set_xlim(-0.5, len(run.corners) - 0.5)
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    save(figure, path, pyplot)
    used = [name for name in (gain_i, gain_q, noise) if name]
    text = "Figures plotted: " + ", ".join(f"`{name}` ({SOURCES[name.split('.')[0]]})" for name in used) + "."
    if noise == "lna_noise.nf_db":
        text += " The noise figure is the LNA's alone, since the model has not given the channel's."
    elif noise is None:
        text += " No noise figure was measured."
    return text


def plot_s11(run, path, pyplot):
    sweeps = {}
    for corner in run.corners:
        file = run_folder(run, "lna_sp", corner) / S11_SWEEP
        if file.exists():
            sweeps[corner] = read_sweep(file)
    if not sweeps:
        return None
    figure, axes = pyplot.subplots(figsize=(5.2, 3.2))
    for corner, (frequency, s11) in sweeps.items():
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s11)), label=corner, linewidth=1)
    ceiling = row_limit(run, "lna_sp.s11_db", "high")
    if ceiling is not None:
        axes.plot([30], [ceiling], "rv", label=f"limit {ceiling:g} dB at 30 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S11 (dB)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path, pyplot)
    absent = [corner for corner in run.corners if corner not in sweeps]
    text = "Differential S11 of the LNA referred to 100 ohm, from `lna_sp` (schematic)."
    if absent:
        text += " The run recorded no sweep at " + ", ".join(absent) + "."
    return text


def save(figure, path, pyplot):
    figure.tight_layout()
    description = "Generated by make datasheet (python3 -m nereid.datasheet); edits are overwritten"
    figure.savefig(path, dpi=90, metadata={"Software": None, "Description": description})
    pyplot.close(figure)


# DATASHEET

def shown_folder(signoff_dir):
    """The sign-off folder relative to the checkout that holds it, for the datasheet's first line.

    A datasheet is often written from a clean clone's run, whose absolute path
    belongs to one machine, so the folder is named as the clone sees it.
    """
    folder = Path(signoff_dir).resolve()
    for parent in folder.parents:
        if (parent / "signoff" / "nereid.toml").is_file():
            return folder.relative_to(parent).as_posix()
    raise DatasheetError(f"{signoff_dir} is not inside a checkout of the project")


def build(signoff_dir, root=ROOT, out_dir=None):
    """Write the datasheet and its plots; return the datasheet's path."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    signoff_dir, root = Path(signoff_dir), Path(root)
    out_dir = Path(out_dir) if out_dir else root / "doc"
    out_dir.mkdir(parents=True, exist_ok=True)
    pending = read_pending(root)
    ports = read_ports(root)
    runs = [load_run(path, signoff_dir, root) for path in configurations(root)]
    runs.sort(key=lambda run: run.name != "nereid")
    main = runs[0]

    shown = shown_folder(signoff_dir)
    text = [f"<!-- Generated by make datasheet SIGNOFF_DIR={shown} "
            f"(python3 -m nereid.datasheet {shown}) in the checkout that ran the sign-off; "
            "edits are overwritten -->",
            "# nereid-mix datasheet", "", PRODUCT, "",
            "Every figure below is read from the sign-off runs listed under Sign-off runs. "
            "A figure that the runs did not produce reads not run, and a row that is not met yet "
            "carries its reason from the project's list of open items.", "",
            "## Ports", "", ports, ""]

    text += ["## Specification", ""]
    for run in runs:
        lines, notes = spec_table(run, pending)
        text += [f"### {run.name}", "", *lines, ""]
        if notes:
            text += ["Rows not met or not run:", "", *notes, ""]

    text += ["## Model figures", "",
             "The model's figures at each corner. A figure reads not run where the model bench left no run "
             "at that corner, run failed where signoff took no value from the run, and not printed where "
             "the run did not print it.", "",
             *model_table(main), ""]

    text += ["## Plots", ""]
    plots = [("quadrature", "Quadrature against trim code", plot_quadrature,
              "neither the model nor hybrid_ac gave a quadrature"),
             ("gain_noise", "Conversion gain and noise figure", plot_gain_noise,
              "neither the model nor the channel and lna_noise benches gave a figure"),
             ("s11", "LNA input match", plot_s11,
              f"no lna_sp run recorded its S11 sweep ({S11_SWEEP})")]
    for name, title, draw, absent in plots:
        path = out_dir / f"{PLOT_PREFIX}{name}.png"
        caption = draw(main, path, pyplot)
        text += [f"### {title}", ""]
        if caption is None:
            path.unlink(missing_ok=True)
            text += [f"Not run: in the {main.name} sign-off, {absent}.", ""]
        else:
            text += [f"![{title}]({path.name})", "", caption, ""]
    picture = root / "doc" / "iq_mixer_core.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing; make layout draws it")
    link = Path(os.path.relpath(picture, out_dir)).as_posix()
    text += ["### Mixer core layout", "", f"![iq_mixer_core]({link})", "",
             "Both mixer cores are drawn together as one common-centroid array.", ""]

    text += ["## Sign-off runs", "",
             "| Run | Command | Commit | Verdict | Report written | Checks |", "|---|---|---|---|---|---|",
             *map(run_line, runs), ""]
    items = open_items(runs, pending)
    if items:
        text += ["## Open items", "", "| Item | Reason |", "|---|---|", *items, ""]
    text += [CHANGES]

    path = out_dir / "datasheet.md"
    path.write_text("\n".join(text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nereid.datasheet", description="Write doc/datasheet.md from a sign-off folder.")
    parser.add_argument("signoff_dir", nargs="?", default="build/signoff")
    parser.add_argument("--out", help="folder for the datasheet and its plots (default doc/)")
    args = parser.parse_args(argv)
    try:
        path = build(args.signoff_dir, ROOT, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
