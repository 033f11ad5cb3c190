import argparse
import csv
import datetime
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .match import TABLE_FILE as MATCH_TABLE
from .match import TABLE_HEADER as MATCH_HEADER
import numpy as np

from .waveform import MeasureError, read

VALUES_FILE = "spec/values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED_CORE = "* core, extracted by Magic"
CORE_DEFINITION = re.compile(r"(?m)^\.subckt core ")
CONDITION = re.compile(r"(\w+)=(\S+)")


@dataclass
class Value:
    row: str
    corner: str
    conditions: dict
    sample: int
    value: float


def config_corners(path):
    try:
        settings = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: file missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    corners = {entry.get("name"): entry for entry in settings.get("corner", [])}
    if not corners:
        raise MeasureError(f"{path}: no [[corner]]")
    return corners


def parse_where(where):
    words = where.split()
    if not words:
        raise MeasureError("empty where")
    corner, rest, conditions, sample = words[0], words[1:], {}, 0
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            sample, rest = int(rest[1]), rest[2:]
            continue
        match = CONDITION.fullmatch(rest[0])
        if not match:
            raise MeasureError(f"where {where!r}: cannot read {rest[0]!r}")
        try:
            conditions[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"where {where!r}: {match.group(1)} is not a number") from None
        rest = rest[1:]
    return corner, conditions, sample


def _read_csv(path, header):
    """the lines of a csv file, its header checked"""
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise MeasureError(f"{path}: file missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    return lines


def read_values(folder):
    path = Path(folder) / VALUES_FILE
    lines = _read_csv(path, VALUES_HEADER)
    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise MeasureError(f"{path}: line {number} has {len(cells)} cells, header has {len(VALUES_HEADER)}")
        row, where, text = cells[:3]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: value {text!r} is not a finite number")
        try:
            corner, conditions, sample = parse_where(where)
        except MeasureError as error:
            raise MeasureError(f"{path}: line {number}: {error}") from None
        values.append(Value(row, corner, conditions, sample, value))
    return values


def check_extracted(folder):
    decks = sorted(Path(folder).glob("spec/*/*/cells.spice"))
    holding = [path for path in decks if CORE_DEFINITION.search(path.read_text())]
    if not holding:
        raise MeasureError(f"{folder}: no run instantiates the core")
    for path in holding:
        if EXTRACTED_CORE not in path.read_text():
            raise MeasureError(f"{path}: the core is not the extracted layout")


def _select(values, row, corners, condition):
    chosen = [value for value in values if value.row == row]
    if not chosen:
        raise MeasureError(f"no value of row {row}")
    for value in chosen:
        if value.corner not in corners:
            raise MeasureError(f"row {row}: corner {value.corner} is not in the configuration")
        if set(value.conditions) != {condition}:
            raise MeasureError(f"row {row} at {value.corner}: conditions {sorted(value.conditions)}, expected {condition}")
    points = {}
    for value in chosen:
        key = (value.corner, value.conditions[condition])
        if key in points:
            raise MeasureError(f"row {row}: {value.corner} {condition}={key[1]:g} appears twice")
        points[key] = value.value
    settings = {corner: sorted(at for name, at in points if name == corner) for corner in corners}
    first = settings[next(iter(corners))]
    for corner, found in settings.items():
        if found != first:
            raise MeasureError(f"row {row}: {corner} has {condition} {found}, not {first} as the first corner")
    return points, first


def frequency_table(values, corners):
    points, frequencies = _select(values, "gain_frequency", corners, "frf")
    header = ["corner", "rf_mhz", "lo_mhz", "gain_db"]
    rows = [[corner, f"{rf / 1e6:g}", f"{rf / 1e6 - 10:g}", f"{points[corner, rf]:.3f}"] for corner in corners for rf in frequencies]
    return header, rows


def temperature_table(values, corners):
    gain, temperatures = _select(values, "gain_temperature", corners, "temp")
    noise, noise_temperatures = _select(values, "noise_temperature", corners, "temp")
    if noise_temperatures != temperatures:
        raise MeasureError(f"noise figure at temperatures {noise_temperatures}, gain at {temperatures}")
    header = ["corner", "process", "vdd_v", "temp_c", "gain_db", "nf_dsb_db"]
    rows = [
        [corner, corners[corner]["process"], f"{corners[corner]['vdd']:g}", f"{temp:g}", f"{gain[corner, temp]:.3f}", f"{noise[corner, temp]:.3f}"]
        for corner in corners
        for temp in temperatures
    ]
    return header, rows


def offset_table(values, corners):
    chosen = [value for value in values if value.row == "offset_samples"]
    if len(chosen) < 2:
        raise MeasureError(f"{len(chosen)} values of row offset_samples, need at least 2")
    for value in chosen:
        if value.conditions or not value.sample or value.corner not in corners:
            raise MeasureError(f"row offset_samples: {value.corner} {value.conditions} sample {value.sample} is not a plain mismatch sample")
    if len({value.corner for value in chosen}) > 1 or len({value.sample for value in chosen}) < len(chosen):
        raise MeasureError("row offset_samples: samples from more than one corner, or a sample twice")
    header = ["corner", "sample", "offset_mv"]
    rows = [[value.corner, str(value.sample), f"{value.value:.3f}"] for value in sorted(chosen, key=lambda value: value.sample)]
    return header, rows


def _match_curve(path):
    lines = _read_csv(path, MATCH_HEADER)
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    curve = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(MATCH_HEADER):
            raise MeasureError(f"{path}: line {number} has {len(cells)} cells, header has {len(MATCH_HEADER)}")
        try:
            frequency, s11 = float(cells[0]), float(cells[3])
        except ValueError:
            frequency = s11 = math.nan
        if not (math.isfinite(frequency) and math.isfinite(s11)):
            raise MeasureError(f"{path}: line {number}: frequency or s11 is not a finite number")
        curve.append((frequency, s11))
    return curve


# the s11 row's run at pin dc 0 V
S11_CONDITION = "vcm_0"


def s11_table(folder, corners):
    """s11 against frequency from the match bench's run at each corner, pin dc 0 V"""
    curves = {corner: _match_curve(Path(folder) / "spec" / "match" / f"{corner}_{S11_CONDITION}" / MATCH_TABLE) for corner in corners}
    first = next(iter(corners))
    frequencies = [frequency for frequency, _ in curves[first]]
    for corner, curve in curves.items():
        if [frequency for frequency, _ in curve] != frequencies:
            raise MeasureError(f"corner {corner}: frequencies differ from those of {first}")
    header = ["frequency_ghz", *(f"s11_{corner}_db" for corner in corners)]
    rows = [[f"{frequency / 1e9:g}", *(f"{curves[corner][index][1]:.3f}" for corner in corners)] for index, frequency in enumerate(frequencies)]
    return header, rows


IF_RESPONSE_FILES = ("if_response.dat", "if_response_open.dat")
IF_RESPONSE_COLUMNS = ("frequency", "v(if_p)", "v(if_n)")
IF_REFERENCE = 10e6


def _if_response(path):
    table = read(path, IF_RESPONSE_COLUMNS)
    frequency = np.real(table["frequency"])
    response = np.abs(np.asarray(table["v(if_p)"], dtype=complex) - np.asarray(table["v(if_n)"], dtype=complex))
    if np.any(np.diff(frequency) <= 0) or not np.all(response > 0):
        raise MeasureError(f"{path}: frequencies not rising, or a response of zero")
    return frequency, response


def if_response_table(folder, corners):
    """the if path with the servo closed, in dB against the open path at 10 MHz, at each corner"""
    curves = {}
    for corner in corners:
        run = Path(folder) / "spec" / "if_response" / corner
        (frequency, closed), (other, open_path) = (_if_response(run / name) for name in IF_RESPONSE_FILES)
        if frequency.shape != other.shape or np.any(np.abs(frequency - other) > 1e-9 * frequency):
            raise MeasureError(f"{run}: the closed and open sweeps differ in frequency")
        if not frequency[0] <= IF_REFERENCE <= frequency[-1]:
            raise MeasureError(f"{run}: the sweep does not reach {IF_REFERENCE:g} Hz")
        reference = np.interp(np.log(IF_REFERENCE), np.log(frequency), open_path)
        curves[corner] = (frequency, 20 * np.log10(closed / reference))
    first = next(iter(corners))
    for corner, (frequency, _) in curves.items():
        if frequency.shape != curves[first][0].shape or np.any(np.abs(frequency - curves[first][0]) > 1e-9 * frequency):
            raise MeasureError(f"corner {corner}: frequencies differ from those of {first}")
    header = ["frequency_hz", *(f"gain_{corner}_db" for corner in corners)]
    rows = [[f"{frequency:.6g}", *(f"{curves[corner][1][index]:.3f}" for corner in corners)] for index, frequency in enumerate(curves[first][0])]
    return header, rows


TABLES = {"frequency": frequency_table, "temperature": temperature_table, "offset": offset_table}
# tables read from each run's own files, not from the values of the rows
RUN_TABLES = {"s11": s11_table, "if_response": if_response_table}
TARGETS = {"s11": "make s11-curve", "if_response": "make if-response-curve"}


def table_text(kind, header, rows, day):
    stream = io.StringIO()
    stream.write(f"# written by {TARGETS.get(kind, 'make curves')} (python3 -m measure.curves {kind}) on {day}, from the extracted core\n")
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(header)
    table.writerows(rows)
    return stream.getvalue()


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.curves", description="write one datasheet curve from the values of a signoff sim run")
    parser.add_argument("kind", choices=sorted({**TABLES, **RUN_TABLES}))
    parser.add_argument("--config", required=True, help="the configuration that the run simulated")
    parser.add_argument("--runs", required=True, help="the run's folder, build/signoff/NAME.sim.BENCH")
    parser.add_argument("--output", required=True, help="csv to write")
    options = parser.parse_args(arguments)
    try:
        corners = config_corners(options.config)
        check_extracted(options.runs)
        if options.kind in RUN_TABLES:
            header, rows = RUN_TABLES[options.kind](options.runs, corners)
        else:
            header, rows = TABLES[options.kind](read_values(options.runs), corners)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(table_text(options.kind, header, rows, datetime.date.today().isoformat()))
    print(f"{options.output}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
