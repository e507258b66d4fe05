"""Compile and run a SystemVerilog testbench in Icarus, in a bench's run folder."""

import shutil
import subprocess


def run(command, folder, timeout):
    """stdout of command; stderr goes to the folder's stderr.log, and a failed exit raises."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    with (folder / "stderr.log").open("a") as log:
        log.write(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def compile(sources, image, folder, timeout):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path")
    run(["iverilog", "-g2012", "-o", image] + [str(source) for source in sources], folder, timeout)
