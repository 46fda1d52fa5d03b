"""The converter's real-number model at one corner: its block runs, parameters and records."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from ampsar import blocks, measure, spectrum
from ampsar.budget import BOLTZMANN, FULL_SCALE_V, LSB_V, MIM_MATCH_PCT_UM, SAMPLE_RATE, INPUT_HZ

ROOT = blocks.ROOT
SOURCES = ("model/model_records.sv", "model/ampsar_model.sv", "rtl/sar_logic.sv")
CAP_DAC = ROOT / "cells" / "cap_dac.sp"
ICARUS_TIMEOUT_S = 600

BLOCK_DECKS = {
    "dac": "benches/model_dac.sp",
    "sampling": "benches/model_sampling.sp",
    "reference": "benches/model_reference.sp",
    "tracking": "benches/switch_track.sp",
    "offset": "benches/comp_offset.sp",
    "noise": "benches/comp_noise.sp",
    "decision": "benches/comp_decide.sp",
    "pair": "benches/model_pair_charge.sp",
}

BITS = 9
STROBES = 10
MID_LEVEL = 0.45
CAP_LEVELS = (0.05, 0.45, 0.85)        # model_dac's top-plate levels
SAMPLING_LEVELS = 5                    # model_sampling's input levels
PAIR_LEVELS = tuple(0.05 * k for k in range(19))   # model_pair_charge's plate levels
PAIR_LEVEL_TOLERANCE = 5e-3
NOISE_SUM_TOLERANCE = 2e-3             # comp_noise's total against its two parts, relative

# Fixed mismatch and noise seeds of the SNDR record; the worst is reported.
MISMATCH_SEEDS = (11, 23, 37, 41, 59)
RECORD_SAMPLES = 4096
AMPLITUDE_V = 0.9 * FULL_SCALE_V

# Each term of the error budget alone on the ideal converter, by the parameters it takes.
TERMS = {
    "ktc": ("temperature_k", "c_total_p", "c_total_n", "ktc_on"),
    "comparator_noise": ("preamp_noise_low_v", "preamp_noise_high_v",
                         "latch_noise_low_v", "latch_noise_high_v"),
    "latch_noise": ("latch_noise_low_v", "latch_noise_high_v"),
    "comparator_decision": ("offset_low_v", "offset_high_v", "strobe_error_v"),
    "reference": ("vref_strobe",),
    "mismatch": ("unit_sigma",),
    "dac_weights": ("weight_p", "weight_n", "c_slope_p", "c_slope_n"),
    "sampling_charge": ("charge_p", "charge_n"),
    "pair_charge": ("pair_charge_p", "pair_charge_n"),
    "tracking": ("tau_low_ns", "tau_mid_ns", "tau_high_ns"),
}


class ModelError(RuntimeError):
    pass


# ---- parameters from the block runs -----------------------------------------------

def unit_sigma(netlist=CAP_DAC):
    """Relative sigma of one array unit from the kit's 1%/sqrt(area in um^2)."""
    found = re.search(r"^X\S+\s+top\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u",
                      pathlib.Path(netlist).read_text(), re.M | re.I)
    if not found:
        raise ModelError(f"{netlist}: no array unit found")
    width, length = (float(x) for x in found.groups())
    return MIM_MATCH_PCT_UM / 100 / math.sqrt(width * length)


def capacitance_slope(low, mid, high):
    """Relative change of the top plate's capacitance per volt, from its three levels."""
    return (high - low) / ((CAP_LEVELS[2] - CAP_LEVELS[0]) * mid)


def sampling_charge(levels, errors):
    """The held error as a quartic in (level - 0.45) through the five measured levels."""
    if len(levels) != SAMPLING_LEVELS or len(errors) != SAMPLING_LEVELS:
        raise ModelError(f"sampling: {len(levels)} levels and {len(errors)} errors, "
                         f"expected {SAMPLING_LEVELS} of each")
    offsets = np.asarray(levels) - MID_LEVEL
    if np.min(np.diff(np.sort(offsets))) < 0.05:
        raise ModelError("sampling: two levels lie within 50 mV of each other")
    return list(np.polyfit(offsets, np.asarray(errors), SAMPLING_LEVELS - 1)[::-1])


def pair_charge(levels, charges_fc, c_total):
    """The tracking state's gate charge over the plate's capacitance, less its value at
    0.45 V, on model_pair_charge's levels (V)."""
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges_fc, dtype=float) * 1e-15
    if levels.shape != (len(PAIR_LEVELS),) or charges.shape != levels.shape:
        raise ModelError(f"pair charge: {levels.size} levels and {charges.size} charges, "
                         f"expected {len(PAIR_LEVELS)} of each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charges))):
        raise ModelError("pair charge: a level or charge is not finite")
    if np.max(np.abs(levels - PAIR_LEVELS)) > PAIR_LEVEL_TOLERANCE:
        raise ModelError("pair charge: the plates were not at the deck's levels")
    if not c_total > 0:
        raise ModelError(f"pair charge: plate capacitance {c_total} F")
    mid = np.interp(MID_LEVEL, levels, charges)
    return list((charges - mid) / c_total)


def comparator_noise(preamp_uv, latch_uv, total_uv):
    """The preamp's and the latch's input-referred noise (V), after checking that they make
    up comp_noise's total."""
    parts = np.asarray([preamp_uv, latch_uv], dtype=float)
    if not (np.all(np.isfinite(parts)) and np.all(parts >= 0) and math.isfinite(total_uv)):
        raise ModelError(f"noise: {preamp_uv} and {latch_uv} uV")
    if abs(math.hypot(*parts) - total_uv) > NOISE_SUM_TOLERANCE * total_uv:
        raise ModelError(f"noise: {preamp_uv} and {latch_uv} uV do not make up {total_uv} uV")
    return preamp_uv * 1e-6, latch_uv * 1e-6


def block_parameters(folder, header, netlist, temperature_c, log=print):
    """Runs every block deck at this corner and turns its figures into model parameters."""
    logs = {}
    for name, deck in BLOCK_DECKS.items():
        logs[name] = blocks.simulate(name, deck, folder, header, netlist)
        log(f"block run {name}: done")
    return parameters_from_logs(logs, temperature_c)


def parameters_from_logs(logs, temperature_c):
    def printed(name, figure, count=1):
        return blocks.printed(logs[name], figure, count)

    caps_p = printed("dac", "c_p", len(CAP_LEVELS))
    caps_n = printed("dac", "c_n", len(CAP_LEVELS))
    noise = [comparator_noise(preamp, latch, total) for preamp, latch, total in zip(
        printed("noise", "noise_uv", 2), printed("noise", "latch_noise_uv", 2),
        printed("noise", "comparator_noise_uv", 2))]
    (preamp_low, latch_low), (preamp_high, latch_high) = noise
    return {
        "vref_strobe": printed("reference", "vref_strobe", STROBES),
        "weight_p": [printed("dac", f"weight_p{bit}")[0] for bit in range(BITS)],
        "weight_n": [printed("dac", f"weight_n{bit}")[0] for bit in range(BITS)],
        "c_total_p": caps_p[1],
        "c_total_n": caps_n[1],
        "c_slope_p": capacitance_slope(*caps_p),
        "c_slope_n": capacitance_slope(*caps_n),
        "charge_p": sampling_charge(printed("sampling", "level_p", SAMPLING_LEVELS),
                                    printed("sampling", "error_p", SAMPLING_LEVELS)),
        "charge_n": sampling_charge(printed("sampling", "level_n", SAMPLING_LEVELS),
                                    printed("sampling", "error_n", SAMPLING_LEVELS)),
        "pair_charge_p": pair_charge(printed("pair", "level_p", len(PAIR_LEVELS)),
                                     printed("pair", "pair_charge_p_fc", len(PAIR_LEVELS)),
                                     caps_p[1]),
        "pair_charge_n": pair_charge(printed("pair", "level_n", len(PAIR_LEVELS)),
                                     printed("pair", "pair_charge_n_fc", len(PAIR_LEVELS)),
                                     caps_n[1]),
        "tau_low_ns": printed("tracking", "tau_low_ns")[0],
        "tau_mid_ns": printed("tracking", "tau_mid_ns")[0],
        "tau_high_ns": printed("tracking", "tau_high_ns")[0],
        "offset_low_v": printed("offset", "offset_mv")[0] * 1e-3,
        "offset_high_v": printed("offset", "offset_end_mv")[0] * 1e-3,
        "preamp_noise_low_v": preamp_low,
        "preamp_noise_high_v": preamp_high,
        "latch_noise_low_v": latch_low,
        "latch_noise_high_v": latch_high,
        "strobe_error_v": printed("decision", "strobe_error_uv")[0] * 1e-6,
        "unit_sigma": unit_sigma(),
        "temperature_k": temperature_c + 273.15,
        "ktc_on": 1,
    }


IDEAL = {
    "vref_strobe": [0.9] * STROBES,
    "weight_p": [2 ** bit / 512 for bit in range(BITS)],
    "weight_n": [2 ** bit / 512 for bit in range(BITS)],
    "c_total_p": 5e-12,
    "c_total_n": 5e-12,
    "c_slope_p": 0.0,
    "c_slope_n": 0.0,
    "charge_p": [0.0] * SAMPLING_LEVELS,
    "charge_n": [0.0] * SAMPLING_LEVELS,
    "pair_charge_p": [0.0] * len(PAIR_LEVELS),
    "pair_charge_n": [0.0] * len(PAIR_LEVELS),
    "tau_low_ns": 0.0,
    "tau_mid_ns": 0.0,
    "tau_high_ns": 0.0,
    "offset_low_v": 0.0,
    "offset_high_v": 0.0,
    "preamp_noise_low_v": 0.0,
    "preamp_noise_high_v": 0.0,
    "latch_noise_low_v": 0.0,
    "latch_noise_high_v": 0.0,
    "strobe_error_v": 0.0,
    "unit_sigma": 0.0,
    "temperature_k": 300.15,
    "ktc_on": 0,
}


def quiet(parameters):
    """The same converter without noise or mismatch, as the transistor benches see it."""
    return {**parameters, "ktc_on": 0, "preamp_noise_low_v": 0.0, "preamp_noise_high_v": 0.0,
            "latch_noise_low_v": 0.0, "latch_noise_high_v": 0.0, "unit_sigma": 0.0}


def one_term(parameters, term):
    """The ideal converter with one term of the budget taken from the block runs."""
    return {**IDEAL, **{name: parameters[name] for name in TERMS[term]}}


def write_parameters(path, parameters):
    missing = set(IDEAL) - set(parameters)
    if missing:
        raise ModelError(f"parameters missing: {', '.join(sorted(missing))}")
    lines = []
    for name, value in parameters.items():
        if isinstance(value, (list, tuple)):
            lines += [f"{name} {index} {item:.12g}" for index, item in enumerate(value)]
        else:
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite")
            lines.append(f"{name} {value:.12g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ---- records ------------------------------------------------------------------------

def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not on PATH")
    program = pathlib.Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                             *(str(ROOT / source) for source in SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return program


def record(program, folder, name, parameters, seed, arguments):
    """Runs the model once and returns its codes."""
    folder = pathlib.Path(folder)
    parameter_file = folder / f"{name}.params"
    codes_file = folder / f"{name}.codes"
    write_parameters(parameter_file, parameters)
    codes_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+model_params={parameter_file}",
               f"+model_seed={seed}", f"+codes={codes_file}", *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: the model ran past {ICARUS_TIMEOUT_S} s") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"{name}: the model failed, see {folder / (name + '.log')}")
    codes = np.loadtxt(codes_file, ndmin=1)
    return codes


def sine_record(program, folder, name, parameters, seed, samples=RECORD_SAMPLES,
                amplitude_v=AMPLITUDE_V, target_hz=INPUT_HZ):
    frequency = spectrum.coherent_input(SAMPLE_RATE, samples, target_hz)
    codes = record(program, folder, name, parameters, seed,
                   [f"+sine_hz={frequency:.12g}", f"+amplitude_v={amplitude_v:.12g}",
                    f"+samples={samples}"])
    if codes.size != samples:
        raise ModelError(f"{name}: {codes.size} codes written, expected {samples}")
    return codes


def dc_codes(program, folder, name, parameters, inputs_v):
    inputs_file = pathlib.Path(folder) / f"{name}.inputs"
    inputs_file.write_text("".join(f"{value:.12g}\n" for value in inputs_v))
    codes = record(program, folder, name, parameters, MISMATCH_SEEDS[0],
                   [f"+inputs={inputs_file}"])
    if codes.size != len(inputs_v):
        raise ModelError(f"{name}: {codes.size} codes for {len(inputs_v)} inputs")
    return codes


def error_rms_lsb(result):
    """All that is not the signal, in LSB rms."""
    signal = spectrum.FULL_SCALE_POWER * 10 ** (result.signal_dbfs / 10)
    return math.sqrt(signal * 10 ** (-result.sndr_db / 10))


def term_lsb(with_term, ideal):
    """A term's own share, by the error power it adds to the ideal converter's."""
    return math.sqrt(max(0.0, error_rms_lsb(with_term) ** 2 - error_rms_lsb(ideal) ** 2))


def sndr_figures(program, folder, parameters):
    results = {seed: spectrum.analyse(sine_record(program, folder, f"sine_seed{seed}",
                                                  parameters, seed))
               for seed in MISMATCH_SEEDS}
    worst_seed, worst = spectrum.worst(results)
    ideal = spectrum.analyse(sine_record(program, folder, "sine_ideal", IDEAL, worst_seed))
    terms = {term: term_lsb(spectrum.analyse(sine_record(program, folder, f"sine_{term}",
                                                         one_term(parameters, term),
                                                         worst_seed)), ideal)
             for term in TERMS}
    figures = {"sndr_db": worst.sndr_db, "sfdr_db": worst.sfdr_db, "enob": worst.enob,
               "snr_db": worst.snr_db, "thd_db": worst.thd_db, "worst_seed": worst_seed,
               "error_total_lsb": error_rms_lsb(worst),
               "error_quantisation_lsb": error_rms_lsb(ideal)}
    figures.update({f"error_{term}_lsb": value for term, value in terms.items()})
    figures.update({f"sndr_db_seed{seed}": result.sndr_db for seed, result in results.items()})
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        folder, header, netlist, temperature_c = blocks.corner()
        parameters = block_parameters(folder, header, netlist, temperature_c,
                                      log=lambda line: print(f"# {line}"))
        program = compile_model(folder)
        figures = sndr_figures(program, folder, parameters)
    except (blocks.BlockError, ModelError, measure.RecordError, ValueError) as error:
        sys.exit(f"model: {error}")
    print_figures({"sampling_cap_pf": parameters["c_total_p"] * 1e12,
                   "ktc_lsb": math.sqrt(2 * BOLTZMANN * parameters["temperature_k"]
                                        / parameters["c_total_p"]) / LSB_V,
                   "attenuation_pct": 100 * (1 - sum(parameters["weight_p"]) * 512 / 511),
                   **figures})


if __name__ == "__main__":
    main()
