"""Measurements shared by the converter's benches."""
import csv
import math
import os
import re
import pathlib
import sys

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path, columns, rows=None):
    """Reads an ngspice wrdata file: an index column before each of `columns` vectors.

    Returns an array of shape (rows, columns) holding the vectors. A missing
    file, a short or garbled line, or a row count other than `rows` raises.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}"
                              " (truncated or garbled record)")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise RecordError(f"{path}:{number}: a value is not finite")
        values.append(numbers[1::2])
    if not values:
        raise RecordError(f"{path}: empty record")
    if rows is not None and len(values) != rows:
        raise RecordError(f"{path}: {len(values)} rows, expected {rows} (truncated record)")
    return np.array(values)


def best_fit(x, y):
    """Least-squares line through (x, y): slope, intercept and the largest residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise ValueError("a best-fit line needs three or more pairs of equal length")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return slope, intercept, float(np.max(np.abs(residual)))


def gain_error_pct(inputs_v, codes, lsb_v):
    """Slope of the best-fit line of codes on inputs, against the ideal 1/LSB, in percent."""
    slope, _, _ = best_fit(inputs_v, codes)
    return (slope * lsb_v - 1.0) * 100.0


def codes_in_order(inputs_v, codes):
    """1 when the codes rise strictly with the inputs, else 0."""
    order = np.argsort(np.asarray(inputs_v, dtype=float), kind="stable")
    ranked = np.asarray(codes)[order]
    return int(bool(np.all(np.diff(ranked) > 0)))


def final_value(time, value, start, end):
    """Mean of the waveform between start and end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start} and {end}")
    return float(np.mean(value[window]))


def settling_error(time, value, from_time, until_time, final):
    """Largest absolute distance from the final value between from_time and until_time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if from_time < time[0] or until_time > time[-1] or until_time <= from_time:
        raise ValueError("the settling window lies outside the record")
    grid = np.union1d(time[(time > from_time) & (time < until_time)], [from_time, until_time])
    return float(np.max(np.abs(np.interp(grid, time, value) - final)))


def settling_time(time, value, step_time, final, tolerance):
    """Time after step_time from which the waveform stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the waveform never settles within the record")
    # crossing between the last sample outside and the next one inside
    t0, t1 = time[last], time[last + 1]
    e0 = abs(value[last] - final) - tolerance
    e1 = abs(value[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - step_time)


def sndr_db(codes):
    """SNDR of a coherent record: the largest bin is the signal, all others but DC are error."""
    samples = np.asarray(codes, dtype=float)
    if samples.size < 16:
        raise ValueError("a coherent record needs 16 or more samples")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    spectrum[0] = 0.0
    signal_bin = int(np.argmax(spectrum))
    signal = spectrum[signal_bin]
    error = np.sum(spectrum) - signal
    if error <= 0:
        raise ValueError("the record has no error power; SNDR is unbounded")
    return float(10.0 * math.log10(signal / error))


def read_rows(path):
    """A sign-off run's values.csv: {row: {corner: [values]}}; a missing or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    # signoff quotes a where that holds a comma ("tt, sigma of 30 samples")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RecordError(f"{path}: not a table of row, where and value")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise RecordError(f"{path}:{number}: {len(fields)} fields (garbled table)")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.setdefault(fields[0], {}).setdefault(fields[1], []).append(value)
    return rows


def read_printed(log, name):
    """Every value that a deck printed as `name = number` in its log, in order."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no such log")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        found = pattern.match(line)
        if not found:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise RecordError(f"{log}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{log}:{number}: {name} is not finite")
        values.append(value)
    if not values:
        raise RecordError(f"{log}: no {name} printed")
    return values


def read_printed_by_corner(bench_folder, name):
    """read_printed for each corner's run.log under one bench's folder of a sign-off run."""
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder}: no runs of this bench")
    corners = sorted(folder for folder in bench_folder.iterdir() if folder.is_dir())
    if not corners:
        raise RecordError(f"{bench_folder}: no runs of this bench")
    return {folder.name: read_printed(folder / "run.log", name) for folder in corners}


def run_post(bench, record, figures):
    """A bench's post script: figures() of the record its deck left in $SIGNOFF_DIR, printed
    as `name = value` lines for signoff; a missing folder or a bad record exits non-zero."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"SIGNOFF_DIR is not set: run this after the {bench} deck")
    try:
        result = figures(pathlib.Path(folder) / record)
    except (RecordError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
