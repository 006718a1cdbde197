#!/usr/bin/env python3
"""gm/ID tables for sg13_lv MOS."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
WORK = OUT / "work"
PLOT = ROOT / "doc" / "gmid.png"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH = 10.0
VDS = 0.6
VGS_STEP = 0.01

CORNERS = {
    "tt": {"lib": "mos_tt", "temp": 27, "vdd": 1.2},
    "ss_cold": {"lib": "mos_ss", "temp": -40, "vdd": 1.14},
    "ff_hot": {"lib": "mos_ff", "temp": 85, "vdd": 1.26},
}
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss"]

# Differential pair at the common mode, source swept
PAIR_LENGTHS = [0.5, 1.0, 2.0]
PAIR_VCM = 0.6

# Transmission gate for the Ron sweep
SWITCH_L = 0.5
SWITCH_WN = 4.0
SWITCH_WP = 8.0
SWITCH_VDS = 0.01


def inner(device, index):
    """Operating-point vector name of the PSP instance inside the kit subcircuit."""
    return f"@n.x{index}.n{DEVICES[device]}"


def run_deck(name, text):
    """Run one deck in its own folder and return the data file it wrote."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    data = folder / "data.txt"
    if data.exists():
        data.unlink()
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = any(line.lstrip().lower().startswith("error") for line in log.splitlines())
    if result.returncode != 0 or not data.exists() or failed:
        sys.exit(f"gmid: simulation {name} failed, see {folder / 'run.log'}")
    return data


def read_columns(path):
    """Read a wrdata file written with a single scale and vector names."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    return {name: values[:, column] for column, name in enumerate(names)}


def sweep_deck(device, corner):
    """Deck with one device per length, all sharing gate and drain."""
    setting = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = [f"gm/ID sweep {device} {corner}",
             f".lib cornerMOSlv.lib {setting['lib']}",
             f".temp {setting['temp']}",
             ".option num_threads=1",
             "Vg g 0 0",
             f"Vd d 0 {sign * VDS}"]
    if device == "pmos":
        lines += ["Egate gate 0 g 0 -1"]
    gate = "g" if device == "nmos" else "gate"
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"X{index} d {gate} 0 0 {DEVICES[device]} w={WIDTH}u l={length}u ng=1")
        saves += [f"{inner(device, index)}[{quantity}]" for quantity in QUANTITIES]
    lines.append(".save " + " ".join(saves))
    lines += [".control",
              f"dc vg 0 1.2 {VGS_STEP}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata data.txt " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(corner):
    """Transmission gate of the residue stage at small drain-source voltage."""
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [f"Switch Ron sweep {corner}",
             f".lib cornerMOSlv.lib {setting['lib']}",
             f".temp {setting['temp']}",
             ".option num_threads=1",
             f"Vdd vdd 0 {vdd}",
             "Vin in 0 0.6",
             f"Vdn dn in {SWITCH_VDS}",
             f"Vdp dp in {SWITCH_VDS}",
             f"XN dn vdd in 0 sg13_lv_nmos w={SWITCH_WN}u l={SWITCH_L}u ng=1",
             f"XP dp 0 in vdd sg13_lv_pmos w={SWITCH_WP}u l={SWITCH_L}u ng=1",
             ".control",
             "dc vin 0.3 0.9 0.01",
             "let ron_n = abs(v(dn) - v(in)) / abs(i(vdn))",
             "let ron_p = abs(v(dp) - v(in)) / abs(i(vdp))",
             "let ron = 1 / (1 / ron_n + 1 / ron_p)",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata data.txt ron_n ron_p ron",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(corner):
    """NMOS pairs with the gate at VCM and the source swept, so body effect is included."""
    setting = CORNERS[corner]
    lines = [f"Input pair sweep {corner}",
             f".lib cornerMOSlv.lib {setting['lib']}",
             f".temp {setting['temp']}",
             ".option num_threads=1",
             f"Vg g 0 {PAIR_VCM}",
             f"Vd d 0 {setting['vdd'] - 0.2:.3f}",
             "Vs s 0 0"]
    saves = []
    for index, length in enumerate(PAIR_LENGTHS):
        lines.append(f"X{index} d g s 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1")
        saves += [f"{inner('nmos', index)}[{quantity}]" for quantity in QUANTITIES]
    lines.append(".save " + " ".join(saves))
    lines += [".control",
              f"dc vs 0 {PAIR_VCM - 0.1:.2f} 0.005",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata data.txt " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def build_table(device, corner):
    """Sweep one device at one corner and write its CSV table."""
    columns = read_columns(run_deck(f"{device}_{corner}", sweep_deck(device, corner)))
    vgs = columns[next(iter(columns))]
    rows = []
    for index, length in enumerate(LENGTHS):
        def get(quantity):
            return np.abs(columns[f"{inner(device, index)}[{quantity}]"])
        ids, gm, gds = get("ids"), get("gm"), get("gds")
        capacitance = get("cgg") + get("cgsol") + get("cgdol")
        id_per_w = ids / WIDTH
        gm_id = gm / np.maximum(ids, 1e-30)
        gm_gds = gm / np.maximum(gds, 1e-30)
        ft_ghz = gm / (2 * np.pi * np.maximum(capacitance, 1e-30)) / 1e9
        for point in range(len(vgs)):
            if vgs[point] <= 0:
                continue
            rows.append((length, vgs[point], id_per_w[point], gm_id[point],
                         gm_gds[point], ft_ghz[point], get("vdss")[point],
                         get("vth")[point]))
    table = np.array(rows)
    path = OUT / f"{device}_{corner}.csv"
    header = "l_um,vgs,id_per_w,gm_id,gm_gds,ft_ghz,vdsat,vth"
    np.savetxt(path, table, delimiter=",", header=header, comments="",
               fmt=["%.3g", "%.3f", "%.5e", "%.4f", "%.4g", "%.4g", "%.4f", "%.4f"])

    # Check the sweep reached strong inversion
    if not np.all(np.isfinite(table)) or table[:, 2].max() < 1e-6:
        sys.exit(f"gmid: table {path.name} is empty or not finite")
    return table


def build_switch_table(corner):
    """Sweep the transmission gate at one corner and write its CSV table."""
    columns = read_columns(run_deck(f"switch_{corner}", switch_deck(corner)))
    vin = columns[next(iter(columns))]
    table = np.column_stack([vin, columns["ron_n"], columns["ron_p"], columns["ron"]])
    path = OUT / f"switch_{corner}.csv"
    np.savetxt(path, table, delimiter=",", header="vin,ron_n,ron_p,ron",
               comments="", fmt=["%.3f", "%.5g", "%.5g", "%.5g"])
    return table


def build_pair_table(corner):
    """Sweep the source-coupled pair at one corner and write its CSV table."""
    columns = read_columns(run_deck(f"pair_{corner}", pair_deck(corner)))
    source = columns[next(iter(columns))]
    rows = []
    for index, length in enumerate(PAIR_LENGTHS):
        def get(quantity):
            return np.abs(columns[f"{inner('nmos', index)}[{quantity}]"])
        for point in range(len(source)):
            ids = get("ids")[point]
            rows.append((length, source[point], PAIR_VCM - source[point], ids / WIDTH,
                         get("gm")[point] / ids, get("vth")[point], get("vdss")[point]))
    path = OUT / f"pair_{corner}.csv"
    np.savetxt(path, np.array(rows), delimiter=",", header="l_um,vs,vgs,id_per_w,gm_id,vth,vdsat",
               comments="", fmt=["%.3g", "%.3f", "%.3f", "%.5e", "%.4f", "%.4f", "%.4f"])


def plot(tables):
    """Plot gm/ID against ID/W, tt solid and ss_cold dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, device in zip(axes, DEVICES):
        for corner, style in (("tt", "-"), ("ss_cold", "--")):
            table = tables[(device, corner)]
            for index, length in enumerate(LENGTHS):
                rows = table[table[:, 0] == length]
                label = f"L {length:g} um" if corner == "tt" else None
                axis.semilogx(rows[:, 2], rows[:, 3], style, color=colours[index],
                              linewidth=1, label=label)
        axis.set_title(f"sg13_lv_{device}, VDS {VDS} V (tt solid, ss_cold dashed)",
                       fontsize=8)
        axis.set_xlabel("ID/W (A/um)", fontsize=8)
        axis.set_xlim(1e-9, 1e-3)
        axis.set_ylim(0, 36)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("gm/ID (1/V)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # Sweep every device at every corner
    tables = {}
    for corner in CORNERS:
        for device in DEVICES:
            print(f"gmid: sweeping {device} at {corner}", flush=True)
            tables[(device, corner)] = build_table(device, corner)
            print(f"gmid: wrote {OUT / f'{device}_{corner}.csv'}", flush=True)

    # Sweep the input pair and the switch
    for corner in CORNERS:
        print(f"gmid: sweeping input pair at {corner}", flush=True)
        build_pair_table(corner)
        print(f"gmid: sweeping transmission gate at {corner}", flush=True)
        build_switch_table(corner)

    # Draw the curves
    print(f"gmid: plotting {PLOT}", flush=True)
    plot(tables)
    size = PLOT.stat().st_size
    print(f"gmid: done, plot is {size // 1024} kB", flush=True)
    if size > 150 * 1024:
        sys.exit("gmid: plot is over 150 kB")


if __name__ == "__main__":
    main()
