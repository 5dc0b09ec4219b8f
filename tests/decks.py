# Second-simulation decks of tests/cases/characterise
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

CASES = Path(__file__).resolve().parent / "cases" / "characterise"


def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def simulate(folder, case, **values):
    """Run a case deck in folder with its $ fields filled, and return what ngspice printed."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    deck = Template((CASES / case).read_text()).substitute(models=kit_models(), **values)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit_models().parent / ".spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    return float(found[0])
