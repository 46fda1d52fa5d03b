"""Block simulations at one corner, through the sign-off run's header and netlist."""
import os
import pathlib
import re
import subprocess

from ampsar import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
NGSPICE_TIMEOUT_S = 3600
FAILED_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|error:)")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def corner():
    """The run folder and the header and netlist that sign-off wrote for this corner."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_TEMP"])


def _project_text(text):
    return text.replace("$ROOT", str(ROOT))


def render(deck, folder, header, netlist):
    """The deck with the corner's header and cells ahead of its body.

    Project files that the deck includes are copied beside it with $ROOT filled in,
    as sign-off does for the benches that it runs itself.
    """
    lines = _project_text(pathlib.Path(deck).read_text()).splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match and pathlib.Path(match.group(1)).is_relative_to(ROOT):
            source = pathlib.Path(match.group(1))
            copy = folder / source.name
            copy.write_text(_project_text(source.read_text()))
            line = f".include {copy.name}"
        body.append(line)
    run = folder / "run.sp"
    run.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n")
    return run


def simulate(name, deck, base, header, netlist):
    """Runs one block deck in a folder of its own; returns its log.

    The OSDI models write their warnings past ngspice's own buffer, so ngspice's output is
    line-buffered, as sign-off runs it, to keep a warning from landing inside a figure.
    """
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    run = render(ROOT / deck, folder, header, netlist)
    log = folder / "run.log"
    errors = folder / "run.err"
    with open(log, "w") as out, open(errors, "w") as err:
        try:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", run.name], cwd=folder,
                                    stdout=out, stderr=err, timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for path in (log, errors):
        for line in path.read_text(errors="replace").splitlines():
            if FAILED_LINE.match(line):
                raise BlockError(f"{name}: {line.strip()} (in {path})")
    return log


def printed(log, name, count):
    """The values printed under one name, exactly count of them."""
    values = measure.read_printed(log, name)
    if len(values) != count:
        raise BlockError(f"{log}: {name} printed {len(values)} times, expected {count}")
    return values
