"""Bit stability and helper data of one die on the model, over the five corners and four more conditions.

Each condition's pairs, amplifier offset, ladder skew and sampled noise are simulated here with the same seed,
the corners from the corner table in the project's copy of the locked limits. The kept share uses the trim set
at tt over the five corners. The helper data is enrolled at tt and identified at every condition with seeded
noisy balances. STABILITY_SEED picks the die (default 1), IDENTITY_MARGIN and IDENTITY_VOTES the mask's M and N.
"""

import json
import os
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches"), str(ROOT / "circuits")]

import decision  # noqa: E402
import gen_array  # noqa: E402
import gen_path  # noqa: E402
import gen_sa  # noqa: E402
import ngspice  # noqa: E402
import saoffset  # noqa: E402
import search  # noqa: E402
import trim  # noqa: E402
from model import equations, helper, noise  # noqa: E402
from session import Session  # noqa: E402

LIMITS = ROOT / "signoff" / "ferlatch.limits.toml"
CONFIG = ROOT / "signoff" / "ferlatch.toml"
BITS = 128
STEP_CODE = 8
NODE_FF = 41.0
NOISE_BAND = "dec 10 1k 100G"
DIODES = {"tt", "ss", "ff"}
EXTRA = [{"name": f"tt_{supply}_{climate}", "process": "tt", "vdd": vdd, "temp": temp}
         for supply, vdd in (("0v9", 0.9), ("1v32", 1.32)) for climate, temp in (("cold", -20), ("hot", 85))]


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not table:
        raise ValueError(f"no corners in {path}")
    return {corner["name"]: corner for corner in table}


def header(corner, seed, options):
    models = ngspice.MODELS
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return "\n".join([
        f"* {corner['name']} seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{res}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{cap}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{hbt}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{process if process in DIODES else 'tt'}",
        f".option seed={seed} {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ""])


def pairs_deck(head, netlist):
    lines = ["* pairs", f".include {head}", f".include {netlist}", "vdd vdd 0 {vdd}", ""]
    for bit in range(BITS):
        lines.append(f"x{bit} vdd 0 vdd 0 0 bla{bit} blb{bit} 0 fl_cell")
    lines += ["", ".option klu", ".control", "op"]
    lines += [f"let d{bit} = 1000 * (v(bla{bit}) - v(blb{bit}))" for bit in range(BITS)]
    lines += ["print " + " ".join(f"d{bit}" for bit in range(BITS)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def differences(figures):
    try:
        return [figures[f"d{bit}"][-1] for bit in range(BITS)]
    except KeyError as missing:
        raise ngspice.SimulationError(f"no pair difference {missing}") from None


def path_deck(head, netlist):
    lines = ["* ladder skew", f".include {head}", f".include {netlist}",
             ".param " + " ".join(f"b{bit}=0" for bit in range(6)), "vdd vdd 0 {vdd}"]
    for bit in range(6):
        lines += [f"vt{bit} t{bit}_s 0 {{b{bit}*vdd}}", f"rt{bit} t{bit}_s t{bit} 1k"]
    lines += ["ven en_s 0 {vdd}", "ren en_s en 1k"]
    lines += gen_path.selects() + gen_path.cells() + gen_path.mux_and_ladder() + gen_path.closed_gates()
    return "\n".join(lines + [".end"]) + "\n"


class Ladder:
    """Skew at the bitlines against code 0, by .op on the reduced path."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.skews = {}
        out = session.command("op\nlet supply = v(vdd)\nprint supply")
        self.supply = decision.figure(session.figures(out), "supply")
        self.zero = self.difference(0)

    def difference(self, code):
        self.count += 1
        lines = [f"alter @vt{bit}[dc] = {level * self.supply:.6g}" for bit, level in enumerate(trim.code_bits(code))]
        lines += ["op", f"let diff_{self.count} = 1000 * (v(ina) - v(inb))", f"print diff_{self.count}"]
        return decision.figure(self.session.figures(self.session.command("\n".join(lines))), f"diff_{self.count}")

    def skew(self, code):
        if code not in self.skews:
            self.skews[code] = self.difference(code) - self.zero
        return self.skews[code]

    def step(self):
        return (self.skew(STEP_CODE) - self.skew(-STEP_CODE)) / (2 * STEP_CODE)


def noise_deck(head, netlist):
    # no KLU, which breaks .noise. Without it the extracted amplifier's operating point at ss_cold failed, and
    # it converges when the plain Newton attempt before gmin stepping is skipped.
    lines = ["* sampled noise", f".include {head}", f".include {netlist}", ".options noopiter",
             "vdd vdd 0 {vdd}", "vsa vdda 0 {vdd}",
             "vtop vtop 0 {vdd}", "ven en_s 0 {vdd}", "ren en_s en 1k"]
    lines += [f"rt{bit} 0 t{bit} 1k" for bit in range(6)]
    column = gen_sa.COLUMN
    lines.append("* the selected pair and the idle pairs of its column, whose headers are on and rows off")
    for row in range(gen_array.ROWS):
        lines.append(f"x{row} vdd 0 {'vdd' if row == 0 else '0'} skewa skewb bla{column} blb{column} 0 fl_cell")
    loads = gen_array.loads()
    lines += [f"cwbl{side} bl{side}{column} 0 {loads[f'bl{side}{column}']:g}f" for side in "ab"]
    lines.append("* idle columns behind their mux legs, estimated")
    for side in "ab":
        for other in range(gen_sa.COLUMNS):
            if other != column:
                lines.append(f"xr{side}{other} bl{side}{other} 0 0 rhigh w=1u l={gen_sa.IDLE_LENGTH_UM}u")
                lines.append(f"cbl{side}{other} bl{side}{other} 0 {gen_sa.BITLINE_FF}f")
    lines += [f"rcs{other} {'vdd' if other == column else '0'} cs{other} 1k" for other in range(gen_sa.COLUMNS)]
    lines += gen_path.mux_and_ladder(vtop="vtop") + gen_sa.clock(sample_first=True) + gen_sa.amplifier()
    lines += ["", "* kT/C references of the two resistor kinds", "vref ref_s 0 dc {vdd/4} ac 1",
              "xrhigh ref_s nhigh 0 rhigh w=1u l=15u", f"chigh nhigh 0 {NODE_FF:g}f",
              "xrppd ref_s nppd 0 rppd w=1u l=20u", f"cppd nppd 0 {NODE_FF:g}f", ""]
    lines.append(".control")
    for name, output in (("network", "v(xsa.la, xsa.lb)"), ("rhigh", "v(nhigh)"), ("rppd", "v(nppd)")):
        lines += [f"noise {output} vref {NOISE_BAND}",
                  f"let {name}_mv = 1000 * onoise_total", f"print {name}_mv"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def amplifier_offset(head, netlist, folder):
    with Session(saoffset.deck(head, netlist), folder, name="amplifier") as session:
        amplifier = saoffset.Amplifier(session)
        flip = search.find_flip(lambda mv: amplifier.place(1, mv), 0.0, saoffset.STEP_MV, widest=saoffset.WIDEST_MV)
    # the bench's flip is the input that cancels the offset, so O is its negative
    return -flip


def corner_figures(corner, seed, options, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, seed, options))
    pairs = differences(ngspice.figures(ngspice.run(pairs_deck(head, netlist), folder, "pairs")))
    sampled = ngspice.figures(ngspice.run(noise_deck(head, netlist), folder, "noise"))
    figures = {name: decision.figure({key: values[-1] for key, values in sampled.items()}, f"{name}_mv")
               for name in ("network", "rhigh", "rppd")}
    offset = amplifier_offset(head, netlist, folder)
    session = Session(path_deck(head, netlist), folder, name="ladder")
    return pairs, offset, figures, session


def conditions(table):
    """The locked corners followed by the tt process at both supply ends and both temperature ends."""
    every = dict(table)
    for condition in EXTRA:
        if condition["name"] in every:
            raise ValueError(f"condition {condition['name']} is already a corner")
        every[condition["name"]] = dict(condition)
    return every


def setting(name, default, check):
    text = os.environ.get(name, str(default))
    try:
        return check(int(text))
    except ValueError:
        raise ValueError(f"{name} is {text!r}") from None


def record(path, seed, every, measured, sigmas):
    """The die's simulated figures per condition, for the sweep over M and N."""
    figures = {}
    for name, (pairs, offset, sampled, ladder) in measured.items():
        figures[name] = {"vdd": every[name]["vdd"], "temp": every[name]["temp"], "differences_mv": pairs,
                         "offset_mv": offset, "step_mv": ladder.step(), "noise_mv": sigmas[name]}
    path.write_text(json.dumps({"seed": seed, "conditions": figures}, indent=1) + "\n")


def identity(model, static, margin, votes, seed):
    """Enrollment at tt, then seeded identify passes at every condition; prints the helper data's figures."""
    enrollment = helper.enrolled(model, margin, votes, seed)
    kept = enrollment.kept()
    changed_total, worst_total, movement = 0, 0.0, 0
    print(f"identity_margin = {margin}")
    print(f"identity_votes = {votes}")
    print(f"identity_enrolled_code = {enrollment.trim}")
    print(f"identity_enrolled_range = {int(enrollment.range)}")
    for name, figures in model.items():
        passes = [helper.identify(*figures, votes, helper.draw(seed, name, index)) for index in range(helper.BALANCES)]
        trims = [trim for trim, _, _ in passes]
        changed, worst = helper.condition_errors(figures, enrollment, trims, votes)
        changed_total += len(changed)
        worst_total = max(worst_total, worst)
        movement = max(movement, *(abs(trim - enrollment.trim) for trim in trims))
        own = enrollment
        if name != helper.ENROLLED:
            own = helper.enroll(*figures, margin, votes, helper.draw(seed, name, "mask"))
        voted = statistics.mean(helper.voted_distance(helper.read_errors(*figures, trim, enrollment), votes)
                                for trim in trims)
        differences = sum(bits[bit] != enrollment.values[bit] for _, _, bits in passes for bit in kept)
        ones = statistics.mean(statistics.mean(bits[bit] for bit in kept) for _, _, bits in passes)
        print(f"{name}_dark_fraction = {1 - helper.kept_share(own):.4f}")
        print(f"{name}_changed_bits = {len(changed)}")
        print(f"{name}_worst_error = {worst:.3e}")
        print(f"{name}_ones_fraction = {ones:.4f}")
        print(f"{name}_use_code_min = {min(trims)}")
        print(f"{name}_use_code_max = {max(trims)}")
        print(f"{name}_range_passes = {sum(flag for _, flag, _ in passes)}")
        print(f"{name}_read_differences = {differences}")
        print(f"{name}_voted_distance = {voted:.3e}")
        print(f"{name}_static_distance = {helper.single_distance(model[helper.ENROLLED], figures, static):.4f}")
    print(f"identity_kept_share = {helper.kept_share(enrollment):.4f}")
    print(f"identity_ones_fraction = {helper.ones_share(enrollment):.4f}")
    print(f"identity_code_movement = {movement}")
    print(f"identity_changed_bits = {changed_total}")
    print(f"identity_worst_error = {worst_total:.3e}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("STABILITY_SEED", "1"))
    margin = setting("IDENTITY_MARGIN", helper.MARGIN, helper.check_margin)
    votes = setting("IDENTITY_VOTES", helper.VOTES, helper.check_votes)
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    table = corners()
    if "tt" not in table:
        raise ValueError("no tt corner")
    every = conditions(table)

    measured = {}
    try:
        for name, corner in every.items():
            pairs, offset, sampled, session = corner_figures(corner, seed, options, netlist, folder / name)
            measured[name] = (pairs, offset, sampled, Ladder(session))
        pairs, offset, sampled, ladder = measured["tt"]
        flips = [equations.flip_point(difference, offset) for difference in pairs]
        trim = equations.trim_code(flips, ladder.step())

        kept, model, sigmas = {}, {}, {}
        print(f"seed = {seed}")
        print(f"trim_code = {trim}")
        for name, (pairs, offset, sampled, ladder) in measured.items():
            step = ladder.step()
            flips = [equations.flip_point(difference, offset) for difference in pairs]
            own = equations.trim_code(flips, step)
            latch = noise.latch(every[name]["temp"], NODE_FF)
            sigma = noise.total(sampled["network"], latch)
            if name in table:
                kept[name] = (pairs, offset, ladder.skew(trim))
            model[name], sigmas[name] = (flips, step, sigma), sigma
            reference = noise.sampled(every[name]["temp"], NODE_FF)
            print(f"{name}_offset_mv = {offset:.4f}")
            print(f"{name}_pair_sigma_mv = {statistics.pstdev(pairs):.4f}")
            print(f"{name}_step_mv = {step:.4f}")
            print(f"{name}_own_trim_code = {own}")
            print(f"{name}_residual_mv = {ladder.skew(own) + offset:.4f}")
            print(f"{name}_in_range_fraction = {equations.in_range_share(flips, step):.4f}")
            print(f"{name}_network_noise_mv = {sampled['network']:.4f}")
            print(f"{name}_latch_noise_mv = {latch:.4f}")
            print(f"{name}_unstable_fraction = {equations.unstable_share(flips, own, step, sigma):.4f}")
            print(f"{name}_rhigh_ktc_ratio = {sampled['rhigh'] / reference:.4f}")
            print(f"{name}_rppd_ktc_ratio = {sampled['rppd'] / reference:.4f}")
        record(folder / "identity.json", seed, every, measured, sigmas)
    finally:
        for *_, ladder in measured.values():
            ladder.session.close()

    pairs, offset, sampled, ladder = measured["tt"]
    flips = [equations.flip_point(difference, offset) for difference in pairs]
    sigma = noise.total(sampled["network"], noise.latch(table["tt"]["temp"], NODE_FF))
    print(f"offset_abs_mv = {abs(offset):.4f}")
    print(f"noise_mv = {sigma:.4f}")
    print(f"unstable_fraction = {equations.unstable_share(flips, trim, ladder.step(), sigma):.4f}")
    print(f"kept_fraction = {equations.kept_share(kept):.4f}")
    identity(model, trim, margin, votes, seed)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"stability: {error}")
