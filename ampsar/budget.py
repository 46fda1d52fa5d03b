"""Error budget of the converter, the block targets it sets, and the terms a sign-off run measured."""
import argparse
import datetime
import math
import pathlib
import re
import sys

from ampsar import measure

BOLTZMANN = 1.380649e-23

# converter
BITS = 10
FULL_SCALE_V = 0.9                      # differential peak
LSB_V = 2 * FULL_SCALE_V / 2 ** BITS    # 1.758 mV
SIGNAL_AMPLITUDE_V = 0.9 * FULL_SCALE_V
SIGNAL_RMS_LSB = SIGNAL_AMPLITUDE_V / math.sqrt(2) / LSB_V
SAMPLE_RATE = 2e6
INPUT_HZ = 0.98e6                       # near Nyquist, the coherent test tone
VREF_V = 0.9
HOT_K = 273.15 + 125

# kit
MIM_F_PER_UM2 = 1.5e-15
MIM_F_PER_UM = 40e-18
MIM_MATCH_PCT_UM = 1.0                  # unit sigma, % times sqrt(um^2)
HV_PMOS_AVT_MV_UM = 4.5

# (allocation, design target) in LSB rms; quantisation is fixed
TOTAL_LSB = 0.40
QUANTISATION_LSB = 1 / math.sqrt(12)
TERMS = {
    "kT/C": (0.05, 0.03),
    "comparator noise": (0.12, 0.07),
    "buffer settling": (0.15, 0.08),
    "capacitor mismatch": (0.12, 0.06),
    "switch tracking": (0.10, 0.07),
    "decision error": (0.10, 0.05),
}

# sizing assumptions, used only where no run has measured the block yet
TRACKING_ODD_SHARE = 0.033      # share of the switch's time constant that varies with the
                                # input and does not cancel between the two sides
PAIR_GM_PER_ID = 10.0           # buffer input pair, sets its linear input range
SETTLE_WINDOW_S = 18e-9
SETTLE_LIMIT_V = 0.88e-3        # the specification's buffer settling row
DECAPS_F = [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12]
LARGE_SIGNAL_MARGIN = 1.4       # gm over the linear-settling minimum, for slewing and corners
UNITS_PER_SIDE = 512

RUN = pathlib.Path("build/signoff/ampsar")
CAP_DAC = pathlib.Path("cells/cap_dac.sp")


def sndr_db(error_lsb):
    return 20 * math.log10(SIGNAL_RMS_LSB / error_lsb)


def total_lsb(terms):
    return math.sqrt(QUANTISATION_LSB ** 2 + sum(x ** 2 for x in terms))


def sampling_cap_f(noise_lsb):
    """C_T a side: differential kT/C noise is sqrt(2 kT / C_T)."""
    noise_v = noise_lsb * LSB_V
    return 2 * BOLTZMANN * HOT_K / noise_v ** 2


def ktc_lsb(cap_f, kelvin=HOT_K):
    return math.sqrt(2 * BOLTZMANN * kelvin / cap_f) / LSB_V


def unit_sigma_for(mismatch_lsb):
    """Two sides, each switching on average over codes n(N-n)/N = N/6 units of variance."""
    return mismatch_lsb / math.sqrt(UNITS_PER_SIDE / 3)


def mismatch_lsb(unit_area_um2):
    sigma = MIM_MATCH_PCT_UM / 100 / math.sqrt(unit_area_um2)
    return sigma * math.sqrt(UNITS_PER_SIDE / 3)


def unit_cap_f(side_um):
    return MIM_F_PER_UM2 * side_um ** 2 + MIM_F_PER_UM * 4 * side_um


def switch_tau_s(tracking_lsb):
    """Tracking error ~ 2 pi f_in * tau * (odd share) * signal."""
    return tracking_lsb / (2 * math.pi * INPUT_HZ * TRACKING_ODD_SHARE * SIGNAL_RMS_LSB)


def tracking_lsb(tau_low_s, tau_mid_s, tau_high_s, swing_v=SIGNAL_AMPLITUDE_V / 2):
    """rms of the third harmonic that a level-dependent tracking time constant leaves.

    Each side lags its input by tau(v) dv/dt. With tau(v) = a + b x + c x^2 about mid-scale
    (x = v - 0.45 V, the ends at +/-swing), a and b cancel between the two sides or only
    shift the phase, and c leaves omega c A^3 / 16 at three times the input frequency,
    where A is the differential amplitude.
    """
    curvature = (tau_low_s + tau_high_s - 2 * tau_mid_s) / (2 * swing_v ** 2)
    amplitude = 2 * swing_v
    third = 2 * math.pi * INPUT_HZ * abs(curvature) * amplitude ** 3 / 16
    return third / math.sqrt(2) / LSB_V


def buffer_needs(decap_f, total_cap_f):
    """MSB step: C_T vref / 4 of charge, shared by the decap and C_T / 4."""
    load_f = decap_f + total_cap_f / 4
    droop_v = total_cap_f * VREF_V / 4 / load_f
    time_constants = math.log(droop_v / SETTLE_LIMIT_V)
    tau_s = SETTLE_WINDOW_S / time_constants
    gm_s = load_f / tau_s
    return droop_v, time_constants, tau_s, gm_s


def array_cap_f(netlist=CAP_DAC):
    """C_T of one side by the kit's area and edge figures, its count and its unit's area."""
    pattern = re.compile(r"^X\S+\s+top\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)
    areas, total = [], 0.0
    for line in pathlib.Path(netlist).read_text().splitlines():
        found = pattern.match(line)
        if found:
            width, length = (float(x) for x in found.groups())
            total += MIM_F_PER_UM2 * width * length + MIM_F_PER_UM * 2 * (width + length)
            areas.append(width * length)
    if len(areas) != UNITS_PER_SIDE:
        raise measure.RecordError(f"{netlist}: {len(areas)} array capacitors, expected "
                                  f"{UNITS_PER_SIDE}")
    return total, len(areas), min(areas)


# ---- terms from a sign-off run ---------------------------------------------------

class Measured:
    """The value of one figure at the corner where its magnitude is largest, and that corner."""

    def __init__(self, name, by_corner):
        if not by_corner:
            raise measure.RecordError(f"no corner of the run has {name}")
        self.name = name
        self.corner = max(by_corner, key=lambda corner: abs(by_corner[corner]))
        self.value = by_corner[self.corner]


def worst_by_corner(values):
    return {corner: max(found, key=abs) for corner, found in values.items()}


def measured_terms(run):
    run = pathlib.Path(run)
    rows = measure.read_rows(run / "spec" / "values.csv")
    for row in ("gain_error", "comparator_noise_total"):
        if row not in rows:
            raise measure.RecordError(f"{run}: values.csv has no row {row}")

    def printed(bench, name):
        return worst_by_corner(measure.read_printed_by_corner(run / "spec" / bench, name))

    taus = {name: printed("switch_track", name)
            for name in ("tau_low_ns", "tau_mid_ns", "tau_high_ns")}
    tracking = {corner: tracking_lsb(*(taus[name][corner] * 1e-9 for name in taus))
                for corner in taus["tau_mid_ns"]}
    return {
        "gain error (%)": Measured("adc_dc.gain_error_pct", worst_by_corner(rows["gain_error"])),
        "comparator noise (uV)": Measured("comp_noise.comparator_noise_uv",
                                          worst_by_corner(rows["comparator_noise_total"])),
        "decision error (uV)": Measured("comp_decide.strobe_error_uv",
                                        printed("comp_decide", "strobe_error_uv")),
        "buffer settling (mV)": Measured("refbuf_step.settle_error_mv",
                                         printed("refbuf_step", "settle_error_mv")),
        "switch tau at mid-scale (ns)": Measured("switch_track.tau_mid_ns", taus["tau_mid_ns"]),
        "switch tracking (LSB)": Measured("switch_track.tau_*_ns", tracking),
    }


def print_measured(run, total_cap, unit_area_um2):
    report = pathlib.Path(run) / "report.json"
    if not report.is_file():
        raise measure.RecordError(f"{report}: no sign-off report, run make check first")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    terms = measured_terms(run)
    print()
    print(f"Measured terms, worst corner of the sign-off run in {run} "
          f"(report of {stamp:%Y-%m-%d %H:%M} UTC)")
    for label, term in terms.items():
        print(f"  {label:<30}{term.value:>10.4g}   {term.name} at {term.corner}")

    parasitic = terms["gain error (%)"].value / 100 * total_cap
    noise = terms["comparator noise (uV)"].value * 1e-6 / LSB_V
    decision = abs(terms["decision error (uV)"].value) * 1e-6 / LSB_V
    settling = terms["buffer settling (mV)"].value * 1e-3 / LSB_V / math.sqrt(3)
    lines = [
        ("kT/C", ktc_lsb(total_cap + parasitic), "C_T and the top-plate parasitic, 125 C"),
        ("comparator noise", noise, "preamp and latch .noise estimates, added in power"),
        ("decision error", decision, "preamp error at the strobe, taken as its peak"),
        ("buffer settling", settling, "error 18 ns after the MSB step, uniform to its peak"),
        ("capacitor mismatch", mismatch_lsb(unit_area_um2), "kit figure on the unit's area, no run"),
        ("switch tracking", terms["switch tracking (LSB)"].value, "third harmonic from tau(v)"),
    ]
    print()
    print(f"  top-plate parasitic from the gain error   {parasitic * 1e15:.0f} fF "
          f"on C_T = {total_cap * 1e12:.2f} pF")
    print()
    print(f"  {'term':<20}{'LSB rms':>9}{'allocation':>12}   basis")
    for name, value, basis in lines:
        allocation = f"{TERMS[name][0]:.3f}" if name in TERMS else "none"
        print(f"  {name:<20}{value:>9.3f}{allocation:>12}   {basis}")
    total = total_lsb(value for _, value, _ in lines)
    print(f"  {'total':<20}{total:>9.3f}{TOTAL_LSB:>12.3f}   quantisation included")
    print(f"  {'SNDR (dB)':<20}{sndr_db(total):>9.1f}{sndr_db(TOTAL_LSB):>12.1f}")
    return total


def print_allocation():
    print(f"LSB {LSB_V * 1e3:.3f} mV, signal at 0.9 of full scale {SIGNAL_RMS_LSB:.1f} LSB rms")
    print()
    print(f"{'term':<22}{'allocation':>12}{'target':>10}")
    print(f"{'quantisation':<22}{QUANTISATION_LSB:>12.3f}{QUANTISATION_LSB:>10.3f}")
    for name, (allocation, target) in TERMS.items():
        print(f"{name:<22}{allocation:>12.3f}{target:>10.3f}")
    allocated = total_lsb(a for a, _ in TERMS.values())
    targeted = total_lsb(t for _, t in TERMS.values())
    print(f"{'total':<22}{allocated:>12.3f}{targeted:>10.3f}")
    print(f"{'SNDR (dB)':<22}{sndr_db(allocated):>12.1f}{sndr_db(targeted):>10.1f}")
    if allocated > TOTAL_LSB:
        raise SystemExit(f"the allocations add up to {allocated:.3f} LSB, over {TOTAL_LSB}")


def print_targets(total_cap, count):
    print()
    print("Block targets (from the design targets)")
    needed = sampling_cap_f(TERMS["kT/C"][1])
    print(f"  C_T a side, kT/C at 125 C        >= {needed * 1e12:.2f} pF "
          f"(the array has {total_cap * 1e12:.2f} pF in {count} capacitors)")
    sigma = unit_sigma_for(TERMS["capacitor mismatch"][1])
    area = (MIM_MATCH_PCT_UM / (sigma * 100)) ** 2
    print(f"  unit cap sigma                   <= {sigma * 100:.3f} % (area >= {area:.2f} um^2)")
    noise = TERMS["comparator noise"]
    print(f"  comparator noise                 <= {noise[1] * LSB_V * 1e6:.0f} uV rms "
          f"(allocation {noise[0] * LSB_V * 1e6:.0f} uV)")
    pair_area = 2 * (HV_PMOS_AVT_MV_UM / 2.3) ** 2
    print(f"  comparator offset                <= 3 mV sigma; 2.3 mV from the pair needs "
          f"W*L >= {pair_area:.1f} um^2 a device")
    tau = switch_tau_s(TERMS["switch tracking"][1])
    print(f"  switch time constant             <= {tau * 1e9:.2f} ns "
          f"(allocation {switch_tau_s(TERMS['switch tracking'][0]) * 1e9:.2f} ns)")

    print()
    print("Reference buffer against its decoupling capacitor (MSB step, 18 ns)")
    print(f"  {'decap pF':>9}{'droop mV':>10}{'taus':>7}{'tau ns':>8}{'gm mS':>8}{'design gm':>11}")
    linear_range = math.sqrt(2) * 2 / PAIR_GM_PER_ID
    chosen = None
    for decap in DECAPS_F:
        droop, steps, tau_s, gm = buffer_needs(decap, total_cap)
        print(f"  {decap * 1e12:>9.1f}{droop * 1e3:>10.0f}{steps:>7.2f}{tau_s * 1e9:>8.2f}"
              f"{gm * 1e3:>8.2f}{gm * LARGE_SIGNAL_MARGIN * 1e3:>11.2f}")
        if chosen is None and droop <= linear_range:
            chosen = decap
    if chosen is None:
        raise SystemExit("no decoupling capacitor keeps the droop in the pair's linear range")
    print(f"  chosen: {chosen * 1e12:.1f} pF, the smallest whose droop stays inside the "
          f"pair's linear range of {linear_range * 1e3:.0f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="folder of a sign-off run")
    args = parser.parse_args(argv)
    total_cap, count, unit_area = array_cap_f()
    print_allocation()
    print_targets(total_cap, count)
    try:
        print_measured(args.run, total_cap, unit_area)
    except (measure.RecordError, KeyError) as error:
        print(f"budget: the measured terms can't be read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
