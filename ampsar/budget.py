"""Error budget of the converter, and the block targets that follow from it."""
import math

BOLTZMANN = 1.380649e-23

# converter
BITS = 10
FULL_SCALE_V = 0.9                      # differential peak
LSB_V = 2 * FULL_SCALE_V / 2 ** BITS    # 1.758 mV
SIGNAL_RMS_LSB = 0.9 * FULL_SCALE_V / math.sqrt(2) / LSB_V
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
}

# assumptions that block runs replace
TRACKING_ODD_SHARE = 0.033      # share of the switch's time constant that varies with the
                                # input and does not cancel between the two sides
PAIR_GM_PER_ID = 10.0           # buffer input pair, sets its linear input range
SETTLE_WINDOW_S = 18e-9
SETTLE_LIMIT_V = 0.88e-3        # the specification's buffer settling row
DECAPS_F = [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12]
LARGE_SIGNAL_MARGIN = 1.4       # gm over the linear-settling minimum, for slewing and corners
UNITS_PER_SIDE = 512


def sndr_db(error_lsb):
    return 20 * math.log10(SIGNAL_RMS_LSB / error_lsb)


def total_lsb(terms):
    return math.sqrt(QUANTISATION_LSB ** 2 + sum(x ** 2 for x in terms))


def sampling_cap_f(noise_lsb):
    """C_T a side: differential kT/C noise is sqrt(2 kT / C_T)."""
    noise_v = noise_lsb * LSB_V
    return 2 * BOLTZMANN * HOT_K / noise_v ** 2


def unit_sigma_for(mismatch_lsb):
    """Two sides, each switching on average over codes n(N-n)/N = N/6 units of variance."""
    return mismatch_lsb / math.sqrt(UNITS_PER_SIDE / 3)


def unit_cap_f(side_um):
    return MIM_F_PER_UM2 * side_um ** 2 + MIM_F_PER_UM * 4 * side_um


def switch_tau_s(tracking_lsb):
    """Tracking error ~ 2 pi f_in * tau * (odd share) * signal."""
    return tracking_lsb / (2 * math.pi * INPUT_HZ * TRACKING_ODD_SHARE * SIGNAL_RMS_LSB)


def buffer_needs(decap_f, total_cap_f):
    """MSB step: C_T vref / 4 of charge, shared by the decap and C_T / 4."""
    load_f = decap_f + total_cap_f / 4
    droop_v = total_cap_f * VREF_V / 4 / load_f
    time_constants = math.log(droop_v / SETTLE_LIMIT_V)
    tau_s = SETTLE_WINDOW_S / time_constants
    gm_s = load_f / tau_s
    return droop_v, time_constants, tau_s, gm_s


def main():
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

    print()
    print("Block targets (from the design targets)")
    total_cap = sampling_cap_f(TERMS["kT/C"][1])
    print(f"  C_T a side, kT/C at 125 C        >= {total_cap * 1e12:.2f} pF")
    sigma = unit_sigma_for(TERMS["capacitor mismatch"][1])
    area = (MIM_MATCH_PCT_UM / (sigma * 100)) ** 2
    print(f"  unit cap sigma                   <= {sigma * 100:.3f} % (area >= {area:.2f} um^2)")
    side = 2.4
    unit = unit_cap_f(side)
    print(f"  unit cap, {side} um square         = {unit * 1e15:.2f} fF, "
          f"C_T = {unit * UNITS_PER_SIDE * 1e12:.2f} pF")
    noise = TERMS["comparator noise"]
    print(f"  comparator noise                 <= {noise[1] * LSB_V * 1e6:.0f} uV rms "
          f"(allocation {noise[0] * LSB_V * 1e6:.0f} uV)")
    pair_area = 2 * (HV_PMOS_AVT_MV_UM / 2.3) ** 2
    print(f"  comparator offset                <= 3 mV sigma; 2.3 mV from the pair needs "
          f"W*L >= {pair_area:.1f} um^2 a device")
    tau = switch_tau_s(TERMS["switch tracking"][1])
    print(f"  switch time constant             <= {tau * 1e9:.2f} ns "
          f"(allocation {switch_tau_s(TERMS['switch tracking'][0]) * 1e9:.2f} ns)")
    c_par = 55e-15
    print(f"  gain error from {c_par * 1e15:.0f} fF top plate  = "
          f"{c_par / (unit * UNITS_PER_SIDE + c_par) * 100:.2f} %")

    print()
    print("Reference buffer against its decoupling capacitor (MSB step, 18 ns)")
    print(f"  {'decap pF':>9}{'droop mV':>10}{'taus':>7}{'tau ns':>8}{'gm mS':>8}{'design gm':>11}")
    linear_range = math.sqrt(2) * 2 / PAIR_GM_PER_ID
    chosen = None
    for decap in DECAPS_F:
        droop, count, tau, gm = buffer_needs(decap, unit * UNITS_PER_SIDE)
        print(f"  {decap * 1e12:>9.1f}{droop * 1e3:>10.0f}{count:>7.2f}{tau * 1e9:>8.2f}"
              f"{gm * 1e3:>8.2f}{gm * LARGE_SIGNAL_MARGIN * 1e3:>11.2f}")
        if chosen is None and droop <= linear_range:
            chosen = decap
    if chosen is None:
        raise SystemExit("no decoupling capacitor keeps the droop in the pair's linear range")
    print(f"  chosen: {chosen * 1e12:.1f} pF, the smallest whose droop stays inside the "
          f"pair's linear range of {linear_range * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
