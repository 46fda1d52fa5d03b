"""Transfer figures of the converter bench from the codes it recorded."""
from ampsar import measure
from ampsar.budget import LSB_V

INPUTS = 8


def figures(record_path):
    record = measure.read_record(record_path, columns=2, rows=INPUTS)
    inputs, codes = record[:, 0], record[:, 1]
    if any(code != int(code) or not 0 <= code <= 1023 for code in codes):
        raise measure.RecordError(f"{record_path}: a code is not an integer from 0 to 1023")
    _, _, worst = measure.best_fit(inputs, codes)
    return {
        "codes_in_order": measure.codes_in_order(inputs, codes),
        "fit_error_lsb": worst,
        "gain_error_pct": measure.gain_error_pct(inputs, codes, LSB_V),
    }


def main():
    measure.run_post("adc_dc", "adc_dc_codes.txt", figures)


if __name__ == "__main__":
    main()
