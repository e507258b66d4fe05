"""Run ngspice in batch on the kit's models and read the printed figures."""

import os
import re
import resource
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parents[1]

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU seconds of this process and of every finished child, ngspice included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_lines(process="tt", res="typ", cap="typ", mismatch=False):
    end = "_mismatch" if mismatch else ""
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
            f".lib {MODELS}/cornerRES.lib res_{res}{end}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}"]


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=600):
    """Write and run a deck in folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {deck}: {(bad or ['exit code %d' % done.returncode])[:3]}")
    return log


def figures(log):
    """{name: [values]} of every 'name = number' line, in order."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found
