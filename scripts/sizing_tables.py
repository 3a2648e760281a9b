#!/usr/bin/env python3
"""gm/ID and inverter delay tables"""

import argparse
import csv
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sukvane import spice  # noqa: E402
from sukvane.measure import MeasureError, crossings  # noqa: E402

LIMITS = ROOT / "signoff" / "sukvane.limits.toml"
OUTPUT = ROOT / "build" / "tables"

# Kit diffusion extension beyond the gate, for ad/as/pd/ps
DIFFUSION_UM = 0.29

DEVICES = {
    "nfet_01v8": (0.15, 0.3, 0.5, 1, 2),
    "pfet_01v8": (0.15, 0.3, 0.5, 1, 2),
    "nfet_01v8_lvt": (0.15, 0.3, 0.5, 1, 2),
    # The kit bins this device from L = 0.35 um only
    "pfet_01v8_lvt": (0.35, 0.5, 1, 2),
}
SWEEP_WIDTH_UM = 1.0
SWEEP_VDS = 0.9
SWEEP_VGS = (0.2, 1.8, 0.01)
DEVICE_VALUES = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")

INVERTER_LENGTH_UM = 0.15
INVERTER_WIDTHS_UM = (0.5, 1, 2, 4)
PN_RATIO = 2.0
LOADS = (("fo1", 1), ("fo4", 4), ("10ff", 10e-15), ("40ff", 40e-15), ("80ff", 80e-15))

# Source edges, the two DUT input transitions and the window that each gets to settle
EDGE = 100e-12
RISE_AT = 0.5e-9
FALL_AT = 3.5e-9
STOP = 6.5e-9
MAX_STEP = 2e-12

GMID_TARGETS = (10, 15)


def corner_settings(name):
    """Return process, supply, temperature and passive corner from the locked corner list."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"corner {name} is not in {LIMITS.name}")


def kit_folder():
    """Return the kit under $PDK_ROOT, or stop with the reason."""
    try:
        kit = spice.kit_root() / os.environ.get("PDK", "sky130A")
    except spice.SpiceError as error:
        raise SystemExit(str(error)) from error
    if not kit.is_dir():
        raise SystemExit(f"the kit {kit} is missing")
    return kit


def model_header(corner):
    """Return the kit's continuous FET models for a corner, without the slow legacy sections."""
    folder = kit_folder() / "libs.tech" / "combined" / "continuous"
    passive = {"typ": "nom", "high": "high", "low": "low"}
    res = passive[corner.get("res", "typ")]
    cap = passive[corner.get("cap", "typ")]
    files = [f"parameters_fet_{corner['process']}.spice", f"parameters_res_{res}.spice",
             f"parameters_cap_{cap}.spice", "models_global.spice", "models_fet.spice"]
    for file in files:
        if not (folder / file).is_file():
            raise SystemExit(f"kit file {folder / file} is missing")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {folder / file}" for file in files]
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines)


def mosfet(name, drain, gate, source, bulk, device, width, length):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def instance_name(device, index):
    return f"x{device.replace('_01v8', '')}_{index}"


def probe(device, index, value):
    return f"@m.{instance_name(device, index)}.msky130_fd_pr__{device}[{value}]"


# gm/ID sweep

def gmid_deck(corner):
    lines = [f"* gm/ID sweep, {corner['name']}", model_header(corner), "",
             f"vdn dn 0 {SWEEP_VDS}", f"vdp dp 0 {-SWEEP_VDS}", "vg gn 0 0", "egp gp 0 gn 0 -1", ""]

    # Place one device per length, with source and bulk grounded
    for device, lengths in DEVICES.items():
        drain, gate = ("dn", "gn") if device.startswith("n") else ("dp", "gp")
        for index, length in enumerate(lengths):
            lines.append(mosfet(instance_name(device, index), drain, gate, "0", "0", device, SWEEP_WIDTH_UM, length))
            lines.append(".save " + " ".join(probe(device, index, value) for value in DEVICE_VALUES))

    start, stop, step = SWEEP_VGS
    lines += ["", ".control", f"dc vg {start} {stop} {step}"]
    for device, lengths in DEVICES.items():
        for index in range(len(lengths)):
            vectors = " ".join(probe(device, index, value) for value in DEVICE_VALUES)
            lines.append(f"wrdata {instance_name(device, index)[1:]}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def gmid_rows(folder):
    rows = []
    for device, lengths in DEVICES.items():
        for index, length in enumerate(lengths):
            data = spice.read_wrdata(folder / f"{instance_name(device, index)[1:]}.txt")
            value = {name: np.abs(data[probe(device, index, name)]) for name in DEVICE_VALUES}
            vgs = data["v-sweep"]
            current = value["id"]
            if np.any(current <= 0):
                raise spice.SpiceError(f"{device} L={length}: drain current is zero somewhere in the sweep")

            # Total gate capacitance adds the overlaps that the intrinsic cgg leaves out
            gate_cap = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
            transit = value["gm"] / (2 * np.pi * gate_cap)
            for point in range(vgs.size):
                rows.append({
                    "device": device,
                    "l_um": length,
                    "vgs": round(float(vgs[point]), 4),
                    "id_per_um_ua": significant(current[point] / SWEEP_WIDTH_UM * 1e6),
                    "gm_id": significant(value["gm"][point] / current[point]),
                    "gds_id": significant(value["gds"][point] / current[point]),
                    "ft_ghz": significant(transit[point] / 1e9),
                    "vth": significant(value["vth"][point]),
                })
    return rows


def density_at(rows, device, length, target):
    """Return the current density where gm/ID falls through target, on the strong-inversion side."""
    points = [row for row in rows if row["device"] == device and row["l_um"] == length]
    efficiency = np.array([row["gm_id"] for row in points])
    density = np.array([row["id_per_um_ua"] for row in points])

    # Search down from the top of the sweep, because leakage can bend the weak-inversion end
    for index in range(efficiency.size - 2, -1, -1):
        high, low = efficiency[index], efficiency[index + 1]
        if high >= target > low:
            # Interpolate on a log scale, since the density spans decades
            fraction = (high - target) / (high - low)
            return float(np.exp(np.log(density[index]) + fraction * np.log(density[index + 1] / density[index])))
    return float("nan")


# Inverter delay

def inverter_subckt(width):
    name = f"inv_{width:g}".replace(".", "p")
    wide = width * PN_RATIO
    return name, "\n".join([
        f".subckt {name} a y vdd",
        mosfet("xp", "y", "a", "vdd", "vdd", "pfet_01v8", wide, INVERTER_LENGTH_UM),
        mosfet("xn", "y", "a", "0", "0", "nfet_01v8", width, INVERTER_LENGTH_UM),
        ".ends",
    ])


def inverter_chains():
    return [(width, label, load) for width in INVERTER_WIDTHS_UM for label, load in LOADS]


def inverter_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* Inverter delay, {corner['name']}", model_header(corner), ""]
    names = {}
    for width in INVERTER_WIDTHS_UM:
        names[width], text = inverter_subckt(width)
        lines.append(text)

    # Drive every chain from one PWL source through a driver of the DUT's own size
    lines += ["", f"vdd vdd 0 {vdd}",
              f"vsrc src 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + EDGE:g} {vdd} "
              f"{FALL_AT:g} {vdd} {FALL_AT + EDGE:g} 0)"]
    saved = []
    for chain, (width, label, load) in enumerate(inverter_chains()):
        cell = names[width]
        lines += [f"xdrv{chain} src a{chain} vdd {cell}",
                  f"vin{chain} a{chain} b{chain} 0",
                  f"xdut{chain} b{chain} y{chain} vdd {cell}",
                  f"vout{chain} y{chain} z{chain} 0"]
        if label.startswith("fo"):
            lines += [f"xload{chain}_{k} z{chain} n{chain}_{k} vdd {cell}" for k in range(load)]
        else:
            lines.append(f"cload{chain} z{chain} 0 {load:g}")
        saved += [f"v(b{chain})", f"v(y{chain})", f"i(vin{chain})", f"i(vout{chain})"]

    lines += ["", ".save " + " ".join(saved), "", ".control",
              f"tran 1p {STOP:g} 0 {MAX_STEP:g}", f"wrdata inverter.txt {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def switched_charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def inverter_rows(folder, vdd):
    data = spice.read_wrdata(folder / "inverter.txt")
    time = data["time"]
    half = vdd / 2
    rows = []
    for chain, (width, label, load) in enumerate(inverter_chains()):
        dut_in, dut_out = data[f"v(b{chain})"], data[f"v(y{chain})"]
        try:
            in_fall = crossings(time, dut_in, half, "fall")
            in_rise = crossings(time, dut_in, half, "rise")
            out_rise = crossings(time, dut_out, half, "rise")
            out_fall = crossings(time, dut_out, half, "fall")
        except MeasureError as error:
            raise spice.SpiceError(f"inverter chain {chain}: {error}") from error
        if not (len(in_fall) == len(in_rise) == len(out_rise) == len(out_fall) == 1):
            raise spice.SpiceError(f"inverter w={width} {label}: expected one edge each way")

        # Input and load capacitance from the charge each moves over a full swing
        windows = ((RISE_AT - EDGE, FALL_AT - EDGE), (FALL_AT - EDGE, STOP))
        input_charge = [switched_charge(time, data[f"i(vin{chain})"], *window) for window in windows]
        load_charge = [switched_charge(time, data[f"i(vout{chain})"], *window) for window in windows]
        input_cap = (abs(input_charge[0]) + abs(input_charge[1])) / 2 / vdd
        load_cap = (abs(load_charge[0]) + abs(load_charge[1])) / 2 / vdd

        rows.append({
            "wn_um": width,
            "wp_um": width * PN_RATIO,
            "pn_ratio": PN_RATIO,
            "load": label,
            "load_ff": round(load_cap * 1e15, 3) if label.startswith("fo") else load * 1e15,
            "tplh_ps": round(float(out_rise[0] - in_fall[0]) * 1e12, 3),
            "tphl_ps": round(float(out_fall[0] - in_rise[0]) * 1e12, 3),
            "input_cap_ff": round(input_cap * 1e15, 3),
        })
    return rows


# Output

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)


def plot(path, rows, corner):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib is not installed, so no plot was drawn", flush=True)
        return
    figure, axes = plt.subplots(1, len(DEVICES), figsize=(4 * len(DEVICES), 3.6), sharey=True)
    for axis, (device, lengths) in zip(axes, DEVICES.items()):
        for length in lengths:
            points = [row for row in rows if row["device"] == device and row["l_um"] == length]
            axis.semilogx([row["id_per_um_ua"] for row in points], [row["gm_id"] for row in points],
                          label=f"L = {length:g} um")
        axis.set_title(f"{device}, {corner}")
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("gm/ID (1/V)")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def summary(gmid, inverter):
    print("\ncurrent density (uA/um) at gm/ID, VDS = 0.9 V, W = 1 um")
    print(f"{'device':<16}{'L um':>6}" + "".join(f"{f'gm/ID {t}':>12}" for t in GMID_TARGETS) + f"{'ft GHz @15':>12}")
    for device, lengths in DEVICES.items():
        for length in lengths:
            densities = [density_at(gmid, device, length, target) for target in GMID_TARGETS]
            points = [row for row in gmid if row["device"] == device and row["l_um"] == length]
            transit = np.interp(np.log(densities[1]), np.log([row["id_per_um_ua"] for row in points]),
                                [row["ft_ghz"] for row in points])
            print(f"{device:<16}{length:>6g}" + "".join(f"{d:>12.3g}" for d in densities) + f"{transit:>12.3g}")

    print("\ninverter delay (ps), L = 0.15 um, wp = 2 wn")
    print(f"{'wn um':>6}{'load':>6}{'load fF':>9}{'tplh':>8}{'tphl':>8}{'mean':>8}{'Cin fF':>8}")
    for row in inverter:
        mean = (row["tplh_ps"] + row["tphl_ps"]) / 2
        print(f"{row['wn_um']:>6g}{row['load']:>6}{row['load_ff']:>9.2f}{row['tplh_ps']:>8.1f}"
              f"{row['tphl_ps']:>8.1f}{mean:>8.1f}{row['input_cap_ff']:>8.2f}")


def main():
    parser = argparse.ArgumentParser(description="Build gm/ID and inverter delay tables from kit sweeps.")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    arguments = parser.parse_args()
    corner = corner_settings(arguments.corner)
    folder = OUTPUT / "runs" / arguments.corner
    start = time.monotonic()
    print(f"corner {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C", flush=True)

    try:
        print("gm/ID sweep", flush=True)
        spice.run(gmid_deck(corner), folder, "gmid")
        gmid = gmid_rows(folder)

        print("inverter delay", flush=True)
        spice.run(inverter_deck(corner), folder, "inverter")
        inverter = inverter_rows(folder, corner["vdd"])
    except spice.SpiceError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1

    write_csv(OUTPUT / f"gmid_{arguments.corner}.csv", gmid)
    write_csv(OUTPUT / f"inverter_{arguments.corner}.csv", inverter)
    plot(OUTPUT / f"gmid_{arguments.corner}.png", gmid, arguments.corner)
    summary(gmid, inverter)
    print(f"\ndone in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
