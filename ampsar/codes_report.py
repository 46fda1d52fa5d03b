"""Prints the converter's eight codes at each corner that the last sign-off run simulated."""
import pathlib
import sys

from ampsar import measure
from ampsar.adc_dc_post import INPUTS
from ampsar.kit import CORNERS


def main(run_folder="build/signoff/ampsar/spec/adc_dc", *corners):
    folder = pathlib.Path(run_folder)
    corners = corners or tuple(CORNERS)
    print(f"Converter codes from {folder} (transistors, schematic)")
    print(f"{'input mV':>10}" + "".join(f"{corner:>9}" for corner in corners))
    columns = {}
    for corner in corners:
        try:
            columns[corner] = measure.read_record(folder / corner / "adc_dc_codes.txt",
                                                  columns=2, rows=INPUTS)
        except measure.RecordError as error:
            print(f"{corner}: no codes ({error})")
    if not columns:
        return
    inputs = next(iter(columns.values()))[:, 0]
    for row, value in enumerate(inputs):
        cells = "".join(f"{int(columns[c][row, 1]):>9}" if c in columns else f"{'-':>9}"
                        for c in corners)
        print(f"{value * 1e3:>10.1f}{cells}")


if __name__ == "__main__":
    main(*sys.argv[1:])
