#!/usr/bin/env python3
"""Device tables from the kit, and the generator of doc/plots/tables_*.png"""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Drawn source and drain length of a single-finger device, as the kit models assume
DIFFUSION_UM = 0.34
WIDTH_UM = 10.0
DECK_SECONDS = 600

MOS_DEVICES = {
    "lv_nmos": {"cell": "sg13_lv_nmos", "lib": "cornerMOSlv.lib", "sign": 1, "vdd": 1.2, "lengths": [0.13, 0.3, 1.0]},
    "lv_pmos": {"cell": "sg13_lv_pmos", "lib": "cornerMOSlv.lib", "sign": -1, "vdd": 1.2, "lengths": [0.13, 0.3, 1.0]},
    "hv_nmos": {"cell": "sg13_hv_nmos", "lib": "cornerMOShv.lib", "sign": 1, "vdd": 2.5, "lengths": [0.45, 1.0, 2.0]},
    "hv_pmos": {"cell": "sg13_hv_pmos", "lib": "cornerMOShv.lib", "sign": -1, "vdd": 2.5, "lengths": [0.45, 1.0, 2.0]},
}

MOS_FIELDS = ["device", "l_um", "w_um", "vds_v", "vgs_v", "id_a", "id_per_w_a_per_um", "gm_s", "gm_id_per_v", "cgg_f", "ft_hz"]
NPN_FIELDS = ["device", "nx", "vce_v", "vbe_v", "ic_a", "ib_a", "beta", "ft_hz"]


def spiceinit():
    lines = ["set num_threads=1"]
    lines += [f"osdi '{KIT / 'osdi' / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_deck(name, text, work):
    """Run one sweep deck in a folder of its own, with the kit's models loaded, and return its log."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return spice.run(str(folder), name, text, DECK_SECONDS, spiceinit=spiceinit()).log
    except spice.SpiceError as error:
        raise RuntimeError(str(error)) from None


def mos_deck(device, length_um):
    spec = MOS_DEVICES[device]
    sign = spec["sign"]
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    vds = sign * spec["vdd"] / 2
    steps = int(round(spec["vdd"] / 0.01))
    return f"""* {device} gm/ID and fT sweep
.lib "{KIT / 'models' / spec['lib']}" mos_tt
.temp 27
Vd d 0 {vds}
Vg g 0 dc 0 ac 1
xm d g 0 0 {spec['cell']} w={WIDTH_UM}u l={length_um}u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.control
let step = 0
while step <= {steps}
  let vgs = {sign} * step * 0.01
  alter vg dc = vgs
  op
  echo op $&vgs $&i(vd)
  ac lin 1 100meg 100meg
  let transconductance = real(i(vd))
  let gate = imag(i(vg))
  echo ac $&vgs $&transconductance $&gate
  let step = step + 1
end
.endc
.end
"""


def sweep_mos(device, length_um, work):
    spec = MOS_DEVICES[device]
    output = run_deck(f"{device}_l{length_um}", mos_deck(device, length_um), work)
    currents = {}
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "op":
            currents[fields[1]] = abs(float(fields[2]))
        elif len(fields) == 4 and fields[0] == "ac" and fields[1] in currents:
            current = currents[fields[1]]
            gm = abs(float(fields[2]))
            cgg = abs(float(fields[3])) / (2 * math.pi * 1e8)
            rows.append({
                "device": spec["cell"],
                "l_um": length_um,
                "w_um": WIDTH_UM,
                "vds_v": spec["vdd"] / 2,
                "vgs_v": abs(float(fields[1])),
                "id_a": current,
                "id_per_w_a_per_um": current / WIDTH_UM,
                "gm_s": gm,
                "gm_id_per_v": gm / current if current > 0 else 0.0,
                "cgg_f": cgg,
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
            })
    if len(rows) < 10:
        raise RuntimeError(f"{device} at L = {length_um} um gave {len(rows)} points")
    return rows


def npn_deck(vce):
    return f"""* npn13G2 fT and beta sweep
.lib "{KIT / 'models' / 'cornerHBT.lib'}" hbt_typ
.temp 27
Vc c 0 {vce}
Vb b 0 dc 0.7 ac 1
xq c b 0 0 npn13G2 Nx=1
.control
let step = 0
while step <= 45
  let vbe = 0.6 + step * 0.01
  alter vb dc = vbe
  op
  echo op $&vbe $&i(vc) $&i(vb)
  ac dec 20 10meg 2t
  let h21 = mag(i(vc) / i(vb))
  echo h21 $&vbe $&h21
  let step = step + 1
end
.endc
.end
"""


def transit_frequency(h21, beta):
    # Extrapolate along the 20 dB/decade slope, below the high-frequency floor set by Cbc feedthrough
    limit = min(10.0, beta / 3)
    for index, gain in enumerate(h21):
        if gain <= limit and gain > 1.5:
            return 10 ** (7 + index / 20) * gain
    return 0.0


def sweep_npn(work, vce=1.0):
    output = run_deck("npn13g2", npn_deck(vce), work)
    bias = {}
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "op":
            bias[fields[1]] = (abs(float(fields[2])), abs(float(fields[3])))
        elif len(fields) > 2 and fields[0] == "h21" and fields[1] in bias:
            collector, base = bias[fields[1]]
            beta = collector / base if base > 0 else 0.0
            rows.append({
                "device": "npn13G2",
                "nx": 1,
                "vce_v": vce,
                "vbe_v": float(fields[1]),
                "ic_a": collector,
                "ib_a": base,
                "beta": beta,
                "ft_hz": transit_frequency([float(value) for value in fields[2:]], beta),
            })
    if len(rows) < 10:
        raise RuntimeError(f"npn13G2 sweep gave {len(rows)} points")
    return rows


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def plot_mos(device, rows, path, pyplot):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=90)
    for length_um in MOS_DEVICES[device]["lengths"]:
        points = [row for row in rows if row["l_um"] == length_um and row["id_per_w_a_per_um"] > 1e-10]
        density = [row["id_per_w_a_per_um"] * 1e6 for row in points]
        left.semilogx(density, [row["gm_id_per_v"] for row in points], label=f"L {length_um} um")
        right.semilogx(density, [row["ft_hz"] / 1e9 for row in points], label=f"L {length_um} um")
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("ID/W (uA/um)")
    right.set_ylabel("fT (GHz)")
    right.legend(fontsize=7)
    vds = MOS_DEVICES[device]["vdd"] / 2
    figure.suptitle(f"{MOS_DEVICES[device]['cell']}, |VDS| {vds} V, typical, 27 C", fontsize=9)
    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_npn(rows, path, pyplot):
    points = [row for row in rows if row["ic_a"] > 1e-7]
    current = [row["ic_a"] * 1e3 for row in points]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=90)
    left.semilogx(current, [row["ft_hz"] / 1e9 for row in points])
    left.set_ylabel("fT (GHz)")
    right.semilogx(current, [row["beta"] for row in points])
    right.set_ylabel("beta")
    for axis in (left, right):
        axis.set_xlabel("IC (mA)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("npn13G2, Nx 1, VCE 1 V, typical, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"), help="folder for the CSV tables")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"), help="folder for the PNG plots")
    parser.add_argument("--jobs", type=int, default=max(1, min(4, os.cpu_count() or 1)))
    arguments = parser.parse_args()

    out = Path(arguments.out)
    work = out / "decks"
    work.mkdir(parents=True, exist_ok=True)

    # Sweep every device, one ngspice thread each
    tasks = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        print("sweeping npn13G2 at VCE 1 V", flush=True)
        tasks["npn13g2"] = pool.submit(sweep_npn, work)
        for device, spec in MOS_DEVICES.items():
            for length_um in spec["lengths"]:
                print(f"sweeping {spec['cell']} at L = {length_um} um", flush=True)
                tasks[(device, length_um)] = pool.submit(sweep_mos, device, length_um, work)
        results = {key: task.result() for key, task in tasks.items()}

    # Write the tables
    npn_rows = results.pop("npn13g2")
    write_csv(out / "npn13g2.csv", NPN_FIELDS, npn_rows)
    peak = max(npn_rows, key=lambda row: row["ft_hz"])
    print(f"npn13g2.csv: peak fT {peak['ft_hz'] / 1e9:.0f} GHz at IC {peak['ic_a'] * 1e3:.2f} mA", flush=True)
    mos_rows = {}
    for device in MOS_DEVICES:
        mos_rows[device] = [row for length_um in MOS_DEVICES[device]["lengths"] for row in results[(device, length_um)]]
        write_csv(out / f"{device}.csv", MOS_FIELDS, mos_rows[device])
        print(f"{device}.csv: {len(mos_rows[device])} rows", flush=True)

    # Plot
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        print("matplotlib is not installed, so no plots were written", flush=True)
        return 1
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_npn(npn_rows, plots / "tables_npn13g2.png", pyplot)
    for device, rows in mos_rows.items():
        plot_mos(device, rows, plots / f"tables_{device}.png", pyplot)
    for path in sorted(plots.glob("tables_*.png")):
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {path.stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
