"""Tracking distortion of the sampling switches from the three time constants of switch_track."""
from ampsar import measure
from ampsar.budget import tracking_lsb

NAMES = ("tau_low_ns", "tau_mid_ns", "tau_high_ns")


def figures(log):
    taus = []
    for name in NAMES:
        values = measure.read_printed(log, name)
        if len(values) != 1:
            raise measure.RecordError(f"{log}: {name} printed {len(values)} times, expected once")
        taus.append(values[0] * 1e-9)
    return {"tracking_lsb": tracking_lsb(*taus)}


def main():
    measure.run_post("switch_track", "run.log", figures)


if __name__ == "__main__":
    main()
