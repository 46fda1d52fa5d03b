"""Prints the converter's eight codes at each corner that a sign-off run simulated."""
import pathlib
import sys

from ampsar import measure
from ampsar.adc_dc import INPUTS
from ampsar.kit import CORNERS


def read_columns(folder, corners, record="adc_dc_codes.txt"):
    """The record of each corner; a corner without a readable record is returned apart."""
    columns, missing = {}, {}
    for corner in corners:
        try:
            columns[corner] = measure.read_record(folder / corner / record,
                                                  columns=2, rows=INPUTS)
        except measure.RecordError as error:
            missing[corner] = str(error)
    return columns, missing


def table(columns, corners):
    inputs = next(iter(columns.values()))[:, 0]
    yield f"{'input mV':>10}" + "".join(f"{corner:>11}" for corner in corners)
    for row, value in enumerate(inputs):
        cells = "".join(f"{int(columns[c][row, 1]):>11}" if c in columns else f"{'-':>11}"
                        for c in corners)
        yield f"{value * 1e3:>10.1f}{cells}"


def main(run_folder="build/signoff/ampsar/spec/adc_dc", *corners):
    folder = pathlib.Path(run_folder)
    corners = corners or tuple(CORNERS)
    columns, missing = read_columns(folder, corners)
    print(f"Converter codes from {folder} (transistors; the buffer extracted, the other blocks schematic)")
    if columns:
        for line in table(columns, corners):
            print(line)
    for corner, reason in missing.items():
        print(f"{corner}: no codes ({reason})")
    model_columns, model_missing = read_columns(folder, corners, "model_codes.txt")
    print("The model on the same inputs, without noise or mismatch")
    if model_columns:
        for line in table(model_columns, corners):
            print(line)
    for corner, reason in model_missing.items():
        print(f"{corner}: no model codes ({reason})")
    # A corner without codes is a converter run that did not finish.
    return 1 if missing or model_missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
