"""Reset test of fl_seq in Icarus, with unknown levels on every input, from idle and from inside each pass."""

import os
from pathlib import Path

import icarus

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/seqreset_tb.sv", ROOT / "logic/fl_seq.sv"]
CHECKS = ["reset", "reset_clocked", "released", "sweep", "sweep_reset", "sweep_reset_clocked", "sweep_released",
          "balance", "balance_reset", "mask", "mask_reset", "identify", "identify_reset"]
OUTPUTS = {"en": 1, "row": 4, "col": 3, "trim": 6, "bit": 7, "value": 1, "unstable": 1, "flip": 6, "dark": 1,
           "range": 1, "valid": 1, "done": 1}
RUN_SECONDS = 60


def unknown_outputs(lines):
    """Outputs at some check that are not all 0 and 1, with a missing output, a stray line or no end line as one more."""
    problems = []
    seen = {}
    check, ended = None, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "check" and len(words) == 2 and words[1] in CHECKS and words[1] not in seen:
            check = words[1]
            seen[check] = {}
        elif words[0] == "output" and len(words) == 3 and check and words[1] in OUTPUTS \
                and words[1] not in seen[check]:
            seen[check][words[1]] = words[2]
        elif words == ["end"]:
            ended = True
        else:
            problems.append(f"unread line: {line}")
    for check in CHECKS:
        for name, width in OUTPUTS.items():
            level = seen.get(check, {}).get(name)
            if level is None or len(level) != width or set(level) - {"0", "1"}:
                problems.append(f"{check}: {name} is {level}")
    if not ended:
        problems.append("no end line")
    return problems


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    icarus.compile(SOURCES, "seqreset.vvp", folder, RUN_SECONDS)
    output = icarus.run(["vvp", "-n", "seqreset.vvp"], folder, RUN_SECONDS)
    (folder / "vvp.log").write_text(output)

    problems = unknown_outputs(output.splitlines())
    for problem in problems:
        print(problem)
    print(f"unknown_outputs = {len(problems)}")


if __name__ == "__main__":
    main()
