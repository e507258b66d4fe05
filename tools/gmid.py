"""Sweep sg13_lv devices and write the gm/ID, switch and delay tables used for sizing.

python3 tools/gmid.py [--out tables]
"""

import argparse
import csv
from pathlib import Path

import numpy as np

import ngspice

LENGTHS = [0.13, 0.2, 0.35, 0.5, 1.0]
CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 0.9, -20), "ff_hot": ("ff", 1.32, 85)}


def gmid_table(kind, length, folder):
    device = f"@n.xm1.nsg13_{kind}[{{}}]"
    sign = 1 if kind == "lv_nmos" else -1
    deck = "\n".join([
        f"* gm/id sweep {kind} l={length}u",
        *ngspice.corner_lines("tt"),
        ".temp 27",
        "vg g 0 0", "vd d 0 0.6",
        f"xm1 {'d g 0 0' if sign > 0 else 'd g 0 0'} sg13_{kind} w=1u l={length}u",
        ".control",
        f"save {device.format('gm')} {device.format('ids')} {device.format('gds')} {device.format('cgg')}",
        f"dc vg 0 {sign * 1.2} {sign * 0.01}",
        f"wrdata sweep.txt {device.format('gm')} {device.format('ids')} {device.format('gds')} {device.format('cgg')}",
        ".endc", ".end", ""])
    if sign < 0:
        deck = deck.replace("vd d 0 0.6", "vd d 0 -0.6")
    ngspice.run(deck, folder, "sweep")
    data = np.loadtxt(Path(folder) / "sweep.txt")
    vgs, gm, ids, gds, cgg = data[:, 0], data[:, 1], np.abs(data[:, 3]), data[:, 5], data[:, 7]
    rows = []
    for i in range(len(vgs)):
        if ids[i] < 1e-12:
            continue
        rows.append({"vgs": abs(vgs[i]), "id_per_um_ua": ids[i] * 1e6, "gm_id": gm[i] / ids[i],
                     "gm_gds": gm[i] / max(gds[i], 1e-15), "ft_ghz": gm[i] / (2 * np.pi * max(cgg[i], 1e-20)) / 1e9})
    return rows


def switch_table(folder):
    """On-resistance of a 1 um switch near the source, NMOS and PMOS, at each corner."""
    rows = []
    for corner, (process, vdd, temp) in CORNERS.items():
        for kind in ("lv_nmos", "lv_pmos"):
            for length in (0.13, 0.35):
                for level in (0.0, 0.25 * vdd):
                    if kind == "lv_nmos":
                        body = [f"vg g 0 {vdd}", f"vs s 0 {level}", f"vd d s 10m", f"xm1 d g s 0 sg13_{kind} w=1u l={length}u"]
                    else:
                        body = [f"vg g 0 0", f"vs s 0 {vdd - level}", f"vd d s -10m", f"xm1 d g s s sg13_{kind} w=1u l={length}u"]
                    deck = "\n".join([f"* switch {kind}", *ngspice.corner_lines(process), f".temp {temp}", *body,
                                      ".control", "op", "let ron = 0.01/abs(i(vd))", "print ron", ".endc", ".end", ""])
                    log = ngspice.run(deck, folder, "switch")
                    ohm = ngspice.figures(log)["ron"][-1]
                    rows.append({"corner": corner, "device": kind, "l_um": length, "source_v": round(level, 3), "ron_ohm_um": round(ohm, 1)})
    return rows


def delay_table(folder):
    """Kit inverter delay into a lumped load, 50 % to 50 %, mean of both edges."""
    rows = []
    for corner, (process, vdd, temp) in CORNERS.items():
        for cell in ("sg13g2_inv_1", "sg13g2_inv_4"):
            for load in (10, 40, 100):
                deck = "\n".join([
                    f"* delay {cell}", *ngspice.corner_lines(process), f".include {ngspice.STDCELLS}", f".temp {temp}",
                    f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)",
                    f"x1 out in vdd 0 {cell}", f"cl out 0 {load}f",
                    ".tran 5p 12n",
                    f".meas tran tf trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1",
                    f".meas tran tr trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1",
                    ".end", ""])
                found = ngspice.figures(ngspice.run(deck, folder, "delay"))
                rows.append({"corner": corner, "cell": cell, "load_ff": load,
                             "delay_ps": round(0.5 * (found["tf"][-1] + found["tr"][-1]) * 1e12, 1)})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ngspice.ROOT / "tables"))
    parser.add_argument("--work", default=str(ngspice.ROOT / "build/gmid"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind in ("lv_nmos", "lv_pmos"):
        rows = []
        for length in LENGTHS:
            for row in gmid_table(kind, length, args.work):
                rows.append({"l_um": length, **{k: round(v, 4) for k, v in row.items()}})
        write(out / f"gmid_{kind.split('_')[1]}.csv", rows)
    write(out / "switch_ron.csv", switch_table(args.work))
    write(out / "inv_delay.csv", delay_table(args.work))


if __name__ == "__main__":
    main()
