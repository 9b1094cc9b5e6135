#!/usr/bin/env python3
"""Sizing tables for camshare: gm/ID, switch on-resistance, switch capacitance and FO4 delay."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = ROOT / "build" / "tables"
WORK = OUT / "work"
PLOT = ROOT / "doc" / "sizing_tables.png"

if not os.environ.get("PDK_ROOT"):
    sys.exit("make_tables: PDK_ROOT is not set")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": dict(mos="tt", passive="typ", dio="tt", vdd=1.2, temp=27),
    "ss_cold": dict(mos="ss", passive="wcs", dio="ss", vdd=1.08, temp=-20),
    "ff_hot": dict(mos="ff", passive="bcs", dio="ff", vdd=1.32, temp=85),
}


class TableError(Exception):
    pass


def header(corner):
    c = CORNERS[corner]
    lib = MODELS / "models"
    lines = [
        f"* run at {corner}, {c['vdd']} V, {c['temp']} C",
        f".lib {lib}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {lib}/cornerRES.lib res_{c['passive']}",
        f".lib {lib}/cornerCAP.lib cap_{c['passive']}",
        f".lib {lib}/cornerDIO.lib dio_{c['mos']}",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".param vrefp=1.0 vrefn=0.2 vcm=0.6",
    ]
    return "\n".join(lines)


def spiceinit():
    osdi = MODELS / "osdi"
    names = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    text += [f"osdi {osdi}/{name}.osdi" for name in names]
    (WORK / ".spiceinit").write_text("\n".join(text) + "\n")


def run_deck(template, corner, extra=None):
    """Fill a deck template, run it, return (stdout, data file path)."""
    vdd = CORNERS[corner]["vdd"]
    stem = f"{Path(template).stem}_{corner}"
    data = WORK / f"{stem}.dat"
    text = (HERE / template).read_text()
    text = text.replace("@HEADER@", header(corner))
    text = text.replace("@VDD@", f"{vdd}").replace("@HALF@", f"{vdd / 2}")
    text = text.replace("@OUT@", data.name)
    text = text.replace(".control", ".control\nset wr_singlescale\nset wr_vecnames", 1)
    deck = WORK / f"{stem}.sp"
    deck.write_text(text)
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK,
                            capture_output=True, text=True)
    (WORK / f"{stem}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if "error" in line.lower() and "errorcheck" not in line.lower()]
    if result.returncode != 0 or bad:
        raise TableError(f"{stem}: ngspice failed ({result.returncode}): {bad[:3]}")
    return result.stdout, data


def read_data(path):
    if not path.exists():
        raise TableError(f"{path.name}: no data written")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise TableError(f"{path.name}: empty or not finite")
    return table


def write_csv(name, columns, rows):
    if not rows:
        raise TableError(f"{name}: empty table")
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def gmid_table():
    rows = []
    for corner in CORNERS:
        _, data = run_deck("gmid.sp", corner)
        table = read_data(data)
        vgs = table[:, 0]
        currents = {("nmos", 0.13): -table[:, 1], ("nmos", 0.26): -table[:, 2],
                    ("pmos", 0.13): table[:, 3], ("pmos", 0.26): table[:, 4]}
        for (device, length), drain in currents.items():
            gm = np.gradient(drain, vgs)
            for v, i, g in zip(vgs, drain, gm):
                # W = 1 um, so ID is already ID/W
                if i > 1e-9 and g > 0:
                    rows.append([corner, device, length, float(v), i * 1e6, g / i])
    write_csv("gmid.csv", ["corner", "device", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v"], rows)
    return rows


def ron_table():
    rows = []
    for corner in CORNERS:
        _, data = run_deck("ron.sp", corner)
        table = read_data(data)
        for v, i_n, i_p, i_t in table[:, :4]:
            rows.append([corner, float(v), 5e-3 / -i_n, 5e-3 / -i_p, 5e-3 / -i_t])
    write_csv("ron.csv", ["corner", "vsig_v", "nmos_ohm_um", "pmos_ohm_um", "tg_ohm_um"], rows)
    return rows


def cap_table():
    rows = []
    for corner in CORNERS:
        stdout, _ = run_deck("cap.sp", corner)
        for line in stdout.splitlines():
            if line.startswith("cap "):
                level, *caps = [float(x) for x in line.split()[1:]]
                rows.append([corner, level] + [c * 1e15 for c in caps])
        if not any(r[0] == corner for r in rows):
            raise TableError(f"cap_{corner}: no capacitance printed")
    write_csv("switch_cap.csv", ["corner", "vsig_v", "nmos_off_ff_um", "nmos_on_ff_um",
                                 "pmos_off_ff_um", "pmos_on_ff_um"], rows)
    return rows


def fo4_table():
    rows = []
    for corner in CORNERS:
        stdout, _ = run_deck("fo4.sp", corner)
        found = [line.split() for line in stdout.splitlines() if line.startswith("fo4 ")]
        if not found:
            raise TableError(f"fo4_{corner}: no delay printed")
        tphl, tplh = float(found[0][1]), float(found[0][2])
        if not (0 < tphl < 1e-9 and 0 < tplh < 1e-9):
            raise TableError(f"fo4_{corner}: delay out of range")
        rows.append([corner, tphl * 1e12, tplh * 1e12, (tphl + tplh) / 2 * 1e12])
    write_csv("fo4.csv", ["corner", "tphl_ps", "tplh_ps", "tp_ps"], rows)
    return rows


def plot(gmid, ron, cap, fo4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"tt": "k", "ss_cold": "b", "ff_hot": "r"}
    fig, axes = plt.subplots(2, 2, figsize=(8, 6))

    ax = axes[0, 0]
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for length in (0.13, 0.26):
            pts = [(r[4], r[5]) for r in gmid if r[0] == "tt" and r[1] == device and r[2] == length]
            x, y = zip(*pts)
            ax.semilogx(x, y, style, lw=1 if length == 0.13 else 2, label=f"{device} L={length}")
    ax.set_xlabel("ID/W (uA/um)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title("gm/ID at tt, |VDS| = 0.6 V", fontsize=9)
    ax.legend(fontsize=7)

    ax = axes[0, 1]
    for corner, color in colors.items():
        pts = [r for r in ron if r[0] == corner]
        v = [r[1] for r in pts]
        ax.semilogy(v, [r[4] / 1e3 for r in pts], color=color, label=f"TG {corner}")
        ax.semilogy(v, [r[2] / 1e3 for r in pts], ":", color=color)
        ax.semilogy(v, [r[3] / 1e3 for r in pts], "--", color=color)
    ax.set_ylim(0.5, 100)
    ax.set_xlabel("signal (V)")
    ax.set_ylabel("Ron x W (kohm um)")
    ax.set_title("TG solid, nmos dotted, pmos dashed", fontsize=9)
    ax.legend(fontsize=7)

    ax = axes[1, 0]
    for corner, color in colors.items():
        pts = [r for r in cap if r[0] == corner]
        v = [r[1] for r in pts]
        ax.plot(v, [r[2] + r[4] for r in pts], "--", color=color, label=f"TG off {corner}")
        ax.plot(v, [r[3] + r[5] for r in pts], color=color, label=f"TG on {corner}")
    ax.set_xlabel("signal (V)")
    ax.set_ylabel("terminal C (fF per um of each device)")
    ax.legend(fontsize=7)

    ax = axes[1, 1]
    ax.bar([r[0] for r in fo4], [r[3] for r in fo4], color=[colors[r[0]] for r in fo4])
    ax.set_ylabel("FO4 delay (ps)")

    fig.suptitle("SG13G2 lv devices, made by design/tables/make_tables.py", fontsize=10)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=80)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    spiceinit()
    try:
        gmid = gmid_table()
        ron = ron_table()
        cap = cap_table()
        fo4 = fo4_table()
        plot(gmid, ron, cap, fo4)
    except (TableError, OSError, ValueError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    for r in fo4:
        print(f"fo4 {r[0]}: {r[3]:.1f} ps")
    print(f"tables in {OUT}, plot in {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
