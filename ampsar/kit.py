"""Where the kit's ngspice models are, and the converter's corners."""
import os
import re
import pathlib
import shutil
import subprocess

CORNERS = {
    "tt": {"process": "tt", "temp": 27, "vdd": 1.2, "vdda": 3.3, "passive": "typ"},
    "ss_hot": {"process": "ss", "temp": 125, "vdd": 1.08, "vdda": 2.97, "passive": "wcs"},
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 1.08, "vdda": 2.97, "passive": "wcs"},
    "ff_cold": {"process": "ff", "temp": -40, "vdd": 1.32, "vdda": 3.63, "passive": "bcs"},
    "ff_hot_low": {"process": "ff", "temp": 125, "vdd": 1.08, "vdda": 2.97, "passive": "bcs"},
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class KitError(RuntimeError):
    pass


def kit_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = root / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise KitError(f"no ngspice models under {root}")
    return root


def model_lines(corner):
    """The .lib lines of one corner."""
    setting = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = setting["process"]
    passive = setting["passive"]
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".temp {setting['temp']}",
    ]


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, timeout=600):
    """Runs one deck in batch mode in its own folder; a failed run raises."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = pathlib.Path(folder).resolve()
    deck = pathlib.Path(deck).resolve()
    write_spiceinit(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    failed = re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", text,
                       re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed:
        raise KitError(f"ngspice failed on {deck}, see {log}")
    return text
