#!/usr/bin/env python3
import csv
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"  # every PMOS on vg: the standard pfet leaves no room for a cascode at 1.71 V
KINDS = {"n": NFET, "p": PFET, "l": LVT}
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_high_po"

WIDTH = 10.0  # um
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]  # um
VDS = 0.6
VDD = 1.8
VGS_STEP = 0.01
TEMPERATURES = [-40, 27, 85]
PNP_DECADES = (-8.0, -4.0)  # log10 of the emitter current, 10 nA to 100 uA
RES_WIDTH = 2.0  # um
RES_LENGTH = 100.0  # um

MOS_COLUMNS = ["vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "vth"]
MOS_PARAMS = ["id", "gm", "gds", "cgg", "vth"]


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("error: PDK_ROOT is not set")
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise SystemExit(f"error: model library not found: {path}")
    return path


def junction(width):
    return f"ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}"


def mos_vector(kind, index, param):
    return f"@m.x{kind}{index}.m{KINDS[kind]}[{param}]"


def build_deck(library, data_path):
    lines = [
        "* iref gm/ID characterization",
        f".lib {library} tt",
        "",
        "* SWEEP SOURCES",
        "vsweep g 0 0",
        f"vdd vdd 0 {VDD}",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {VDD - VDS}",
        "egp gp vdd 0 g 1",
        "",
        "* MOSFETS",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} dn g 0 0 {NFET} w={WIDTH:g} l={length:g} nf=1 {junction(WIDTH)}")
        lines.append(f"xp{index} dp gp vdd vdd {PFET} w={WIDTH:g} l={length:g} nf=1 {junction(WIDTH)}")
        lines.append(f"xl{index} dp gp vdd vdd {LVT} w={WIDTH:g} l={length:g} nf=1 {junction(WIDTH)}")

    # The sweep voltage doubles as the PNP's log current, so one dc run covers every device.
    low, high = PNP_DECADES
    scale = (high - low) / VDD
    lines += [
        "",
        "* PNP AND RESISTOR",
        f"xq1 0 0 e {PNP}",
        f"bie 0 e i=exp(2.302585093*({low:g}+{scale:.9g}*v(g)))",
        f"xr1 r0 0 0 {RESISTOR} w={RES_WIDTH:g} l={RES_LENGTH:g}",
        "vres r0 0 1",
        "",
    ]

    vectors = ["v(e)", "i(vres)"]
    for kind in KINDS:
        for index in range(len(LENGTHS)):
            vectors += [mos_vector(kind, index, param) for param in MOS_PARAMS]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set noaskquit"]
    lines.append("save " + " ".join(vectors))
    for temperature in TEMPERATURES:
        lines += [
            f"option temp={temperature}",
            f"dc vsweep 0 {VDD} {VGS_STEP}",
            f"wrdata {data_path}.{temperature} " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def run_ngspice(deck_text, workdir):
    deck = os.path.join(workdir, "gmid.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise SystemExit(f"error: ngspice exited with {result.returncode}")
    return result


def read_data(path, vectors):
    if not os.path.isfile(path):
        raise SystemExit(f"error: ngspice wrote no data file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(vectors) + 1:
        raise SystemExit(f"error: unexpected shape {data.shape} in {path}")
    table = {"sweep": data[:, 0]}
    for column, name in enumerate(vectors, start=1):
        table[name] = data[:, column]
    return table


def table_path(folder, device, temperature):
    return os.path.join(folder, f"{device}_t{temperature}.csv")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def write_tables(folder, data):
    os.makedirs(folder, exist_ok=True)

    # MOSFET TABLES
    for kind, device in KINDS.items():
        for temperature, table in data.items():
            rows = []
            for index, length in enumerate(LENGTHS):
                values = {param: np.abs(table[mos_vector(kind, index, param)]) for param in MOS_PARAMS}
                current = np.maximum(values["id"], 1e-30)
                gds = np.maximum(values["gds"], 1e-30)
                for point, vgs in enumerate(table["sweep"]):
                    rows.append([
                        length,
                        vgs,
                        current[point] / WIDTH,
                        values["gm"][point] / current[point],
                        values["gm"][point] / gds[point],
                        values["cgg"][point] / WIDTH,
                        values["vth"][point],
                    ])
            write_csv(table_path(folder, device, temperature), ["l"] + MOS_COLUMNS, rows)

    # PNP TABLE
    rows = []
    for temperature, table in data.items():
        low, high = PNP_DECADES
        currents = 10 ** (low + (high - low) / VDD * table["sweep"])
        for current, veb in zip(currents, table["v(e)"]):
            rows.append([temperature, current, veb])
    write_csv(os.path.join(folder, f"{PNP}.csv"), ["temp", "ie", "veb"], rows)

    # RESISTOR TABLE
    squares = RES_LENGTH / RES_WIDTH
    rows = []
    for temperature, table in data.items():
        resistance = 1.0 / abs(table["i(vres)"][0])
        rows.append([temperature, RES_WIDTH, RES_LENGTH, resistance, resistance / squares])
    write_csv(os.path.join(folder, f"{RESISTOR}.csv"), ["temp", "w", "l", "ohms", "ohms_per_square"], rows)


def load_mos(folder, device, temperature=27):
    if not device.startswith("sky130_fd_pr__"):
        device = "sky130_fd_pr__" + device
    path = table_path(folder, device, temperature)
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise ValueError(f"empty table {path}")
    return data


def _lookup_one(data, length, gm_id):
    rows = data[np.isclose(data["l"], length)]

    # Keep the branch from the gm/ID peak upward in VGS, where gm/ID falls monotonically.
    # Below the peak, leakage flattens gm/ID and the curve is not single valued.
    peak = int(np.argmax(rows["gm_id"]))
    branch = rows[peak:]
    if not branch["gm_id"][-1] <= gm_id <= branch["gm_id"][0]:
        raise ValueError(
            f"gm/ID {gm_id} outside {branch['gm_id'][-1]:.3g} to {branch['gm_id'][0]:.3g} at L = {length} um"
        )
    ascending = branch[::-1]
    result = {}
    for name in ("vgs", "id_per_w", "gm_gds", "cgg_per_w"):
        values = ascending[name]
        if name == "id_per_w":
            result[name] = float(np.exp(np.interp(gm_id, ascending["gm_id"], np.log(values))))
        else:
            result[name] = float(np.interp(gm_id, ascending["gm_id"], values))
    return result


def lookup(table_folder, device, length, gm_id, temperature=27):
    """Return vgs, id_per_w (A/um), gm_gds and cgg_per_w (F/um) at the given gm/ID.

    A length between two table lengths is interpolated in log(L).
    """
    data = load_mos(table_folder, device, temperature)
    lengths = sorted(set(float(value) for value in data["l"]))
    if any(math.isclose(length, value) for value in lengths):
        return _lookup_one(data, length, gm_id)
    if not lengths[0] < length < lengths[-1]:
        raise ValueError(f"L = {length} um outside the table ({lengths[0]} to {lengths[-1]} um)")
    upper = next(value for value in lengths if value > length)
    lower = lengths[lengths.index(upper) - 1]
    weight = (math.log(length) - math.log(lower)) / (math.log(upper) - math.log(lower))
    short = _lookup_one(data, lower, gm_id)
    long = _lookup_one(data, upper, gm_id)
    return {name: short[name] + weight * (long[name] - short[name]) for name in short}


def summary(folder):
    lines = [f"gm/ID tables in {folder} (W = {WIDTH:g} um, |VDS| = {VDS} V, 27 C)", ""]

    # MOSFETS
    lines.append(f"{'':<13} {'':>5}  " + "  ".join(f"{'gm/ID = ' + str(target):^26}" for target in (5, 10, 15)))
    lines.append(f"{'device':<13} {'L um':>5}  " + "  ".join(f"{'id/W (A/um)':>18}  {'vgs':>6}" for _ in range(3)))
    for device in KINDS.values():
        for length in LENGTHS:
            cells = []
            for target in (5, 10, 15):
                try:
                    point = lookup(folder, device, length, target)
                    cells.append(f"{point['id_per_w']:18.3e}  {point['vgs']:6.3f}")
                except ValueError:
                    cells.append(f"{'out of range':>26}")
            lines.append(f"{device[14:]:<13} {length:5g}  " + "  ".join(cells))
    lines.append("")

    # PNP
    pnp = np.genfromtxt(os.path.join(folder, f"{PNP}.csv"), delimiter=",", names=True)
    lines.append(f"{PNP[14:]} VEB (V)")
    lines.append(f"{'IE':>8}  " + "  ".join(f"{temperature:>6} C" for temperature in TEMPERATURES))
    for current in (1e-6, 5e-6, 15e-6):
        cells = []
        for temperature in TEMPERATURES:
            rows = pnp[pnp["temp"] == temperature]
            cells.append(f"{np.interp(math.log(current), np.log(rows['ie']), rows['veb']):8.4f}")
        lines.append(f"{current * 1e6:6g}uA  " + "  ".join(cells))
    lines.append("")

    # RESISTOR
    resistor = np.genfromtxt(os.path.join(folder, f"{RESISTOR}.csv"), delimiter=",", names=True)
    by_temperature = {int(row["temp"]): row for row in resistor}
    nominal = by_temperature[27]["ohms"]
    lines.append(f"{RESISTOR[14:]} w = {RES_WIDTH:g} um, l = {RES_LENGTH:g} um (heads included)")
    for temperature in TEMPERATURES:
        row = by_temperature[temperature]
        change = 100.0 * (row["ohms"] / nominal - 1.0)
        lines.append(
            f"{temperature:>4} C  {row['ohms']:9.1f} ohm  {row['ohms_per_square']:7.1f} ohm/sq  {change:+6.2f} % vs 27 C"
        )
    return "\n".join(lines)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gmid")
    library = model_library()
    with tempfile.TemporaryDirectory(prefix="gmid_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        data_path = os.path.join(workdir, "sweep")
        deck, vectors = build_deck(library, data_path)
        run_ngspice(deck, workdir)
        data = {t: read_data(f"{data_path}.{t}", vectors) for t in TEMPERATURES}
    write_tables(folder, data)
    print(summary(folder))


if __name__ == "__main__":
    main()
