"""One interactive ngspice session, so that a search keeps one mismatch draw across alterparam and reset."""

import os
import re
import subprocess
import threading
from pathlib import Path

import ngspice

MARK = "@@ferlatch-done"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open|is not a valid .* line|Undefined parameter|can't find")


class Session:
    def __init__(self, deck_text, folder, name="session", timeout=900):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if not os.environ.get("SPICE_USERINIT_DIR"):
            ngspice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.timeout = timeout
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(f"source {name}.sp")

    def command(self, text):
        """Send lines, wait for them to finish, and return what ngspice printed. Any error raises, and so does
        a command that runs past the session's timeout, whose ngspice is then killed."""
        self.process.stdin.write(text.rstrip("\n") + f"\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        watchdog = threading.Timer(self.timeout, self.process.kill)
        watchdog.start()
        try:
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise ngspice.SimulationError(f"ngspice stopped in {self.folder}: {lines[-3:]}")
                self.log.write(line)
                if line.strip() == MARK:
                    break
                lines.append(line)
        finally:
            watchdog.cancel()
        self.log.flush()
        output = "".join(lines)
        bad = [line for line in lines if ERROR.search(line) and not line.lstrip().startswith("ngspice")]
        if bad:
            raise ngspice.SimulationError(f"ngspice failed in {self.folder}: {bad[:3]}")
        return output

    def figures(self, text):
        return {name: values[-1] for name, values in ngspice.figures(text).items()}

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
