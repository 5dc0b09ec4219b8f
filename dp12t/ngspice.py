# ngspice runs at a corner
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
# Gear with a tight truncation error. Against runs with a step limit 50 times finer and reltol 1e-4, the
# central cells' tables at tt moved by under 0.3 of the arcs check's bound of 5 % or 2 ps.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12 noinit"
FAILURES = re.compile(
    r"(?i)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|no such vector|"
    r"could not find a valid modelname|unable to open|is not a valid|undefined (parameter|variable)|"
    r"no data saved|singular matrix|gmin stepping failed|source stepping failed"
)


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"dp12t_{self.name}_{volts}V_{self.temp:g}C"


def corners(path):
    """The corners of the locked limits file, by name."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NgspiceError(f"cannot read the corners: {error}") from None
    if limits.get("kit") != KIT:
        raise NgspiceError(f"{path} names kit {limits.get('kit')!r}; the characteriser knows {KIT} only")
    found = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise NgspiceError(f"{path}: a corner has no {error.args[0]}") from None
        found[corner.name] = corner
    if not found:
        raise NgspiceError(f"{path} has no corner")
    return found


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise NgspiceError(f"{folder} has no .spiceinit")
    return folder


def header(corner):
    """Model sections as signoff loads them: MOS at the process, resistors and capacitors at their own corner."""
    models = kit_folder() / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def prepare(folder):
    """Empty the run folder and copy the kit's .spiceinit into it, with one thread."""
    # files of an earlier run must never stand in for a run that fails to write its own
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = (kit_folder() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(folder, title, lines):
    """Write deck.sp in folder, run ngspice there, and return its log."""
    prepare(folder)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([f"* {title}", *lines, ".end", ""]))
    environment = dict(os.environ, PDK=KIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}; see {folder / 'deck.log'}")
    check_log(log, folder / "deck.log")
    return log


def check_log(log, where):
    bad = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if bad:
        raise NgspiceError(f"ngspice: {bad[0][:160]}; see {where}")
