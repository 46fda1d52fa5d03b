"""gm/ID tables of the kit's lv and hv MOS devices at the converter's corners.

Each table is a DC sweep of VGS at fixed |VDS|, for several lengths, on a
5 um wide device; the columns are per-width or width-free so they scale.
"""
import argparse
import concurrent.futures
import csv
import math
import pathlib

from ampsar import kit

DEVICES = {
    "lv_nmos": {"model": "sg13_lv_nmos", "sign": 1, "vds": 0.6, "vgs_max": 1.2,
                "lengths": [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]},
    "lv_pmos": {"model": "sg13_lv_pmos", "sign": -1, "vds": 0.6, "vgs_max": 1.2,
                "lengths": [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]},
    "hv_nmos": {"model": "sg13_hv_nmos", "sign": 1, "vds": 1.2, "vgs_max": 3.0,
                "lengths": [0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0]},
    "hv_pmos": {"model": "sg13_hv_pmos", "sign": -1, "vds": 1.2, "vgs_max": 3.0,
                "lengths": [0.4, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0]},
}

WIDTH_UM = 5.0
STEP_V = 0.025
COLUMNS = ["l_um", "vgs_v", "id_per_w_ua_per_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vdsat_v"]
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss"]


def sweep_points(device):
    setting = DEVICES[device]
    count = int(round(setting["vgs_max"] / STEP_V)) + 1
    return [(length, round(step * STEP_V, 4)) for length in setting["lengths"]
            for step in range(count)]


def deck_text(device, corner):
    """One device per (L, VGS) point, all solved in a single operating point."""
    setting = DEVICES[device]
    sign = setting["sign"]
    lines = [f"gm/ID sweep of {device} at {corner}"]
    lines += kit.model_lines(corner)
    lines.append(f"vd d 0 {sign * setting['vds']}")
    echoes = []
    for index, (length, vgs) in enumerate(sweep_points(device)):
        lines.append(f"vg{index} g{index} 0 {sign * vgs}")
        lines.append(f"XM{index} d g{index} 0 0 {setting['model']} w={WIDTH_UM}u l={length}u")
        inner = f"n.xm{index}.n{setting['model']}"
        values = " ".join(f"$&@{inner}[{name}]" for name in QUANTITIES)
        echoes.append(f"echo point {index} {values}")
    lines += [".control", "op"] + echoes + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, device):
    """The echoed rows of one run, in sweep order; a missing or garbled row raises."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "point":
            continue
        if len(fields) != 2 + len(QUANTITIES):
            raise ValueError(f"garbled sweep row: {line!r}")
        found[int(fields[1])] = dict(zip(QUANTITIES, (float(x) for x in fields[2:])))
    points = sweep_points(device)
    missing = [index for index in range(len(points)) if index not in found]
    if missing:
        raise ValueError(f"{len(missing)} sweep points missing, first {missing[0]}")
    return [(length, vgs, found[index]) for index, (length, vgs) in enumerate(points)]


def table_rows(points):
    for length, vgs, point in points:
        current = abs(point["ids"])
        if current < 1e-12:
            continue
        gm = abs(point["gm"])
        gds = abs(point["gds"])
        gate_cap = abs(point["cgg"]) + abs(point["cgsol"]) + abs(point["cgdol"])
        yield {
            "l_um": length,
            "vgs_v": vgs,
            "id_per_w_ua_per_um": current / WIDTH_UM * 1e6,
            "gm_id_per_v": gm / current,
            "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_ghz": gm / (2 * math.pi * gate_cap) / 1e9,
            "vdsat_v": abs(point["vdss"]),
        }


def build_table(device, corner, out_dir):
    folder = (pathlib.Path(out_dir) / "runs" / f"{device}_{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(deck_text(device, corner))
    text = kit.run_ngspice(deck, folder)
    target = pathlib.Path(out_dir) / f"{device}_{corner}.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in table_rows(read_points(text, device)):
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    args = parser.parse_args()
    corners = args.corner or list(kit.CORNERS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(build_table, device, corner, args.out)
                for device in DEVICES for corner in corners]
        for job in jobs:
            print(job.result())


if __name__ == "__main__":
    main()
