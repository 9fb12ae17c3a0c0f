"""gm/ID tables of the hv devices"""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

from tools import spice

DEVICES = {
    # minimum lengths: 0.45 um (hv NMOS) and 0.4 um (hv PMOS)
    "sg13_hv_nmos": {"lengths": [0.45, 0.6, 1.0, 2.0, 4.0, 8.0], "sign": 1.0},
    "sg13_hv_pmos": {"lengths": [0.4, 0.6, 1.0, 2.0, 4.0, 8.0], "sign": -1.0},
}
WIDTH_UM = 10.0
VDS = 1.0
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat", "cgg_per_um"]
TABLES = spice.ROOT / "build" / "gmid"


def deck(device, corner, length):
    """One VGS sweep at |VDS| = 1 V, source and bulk at 0 V."""
    sign = DEVICES[device]["sign"]
    probe = f"@n.xm1.n{device}"
    quantities = " ".join(f"{probe}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vth", "vdss"))
    return f"""* gm/ID sweep {device} L={length}u at {corner}
{spice.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1
.control
save {quantities}
dc vg 0 {sign * 2.5} {sign * 0.01}
wrdata table.txt {quantities}
.endc
.end
"""


def sweep(device, corner, length):
    folder = TABLES / "runs" / f"{device}_{corner}_{length}"
    spice.run(deck(device, corner, length), folder)
    data = np.loadtxt(folder / "table.txt")
    # wrdata writes (sweep, value) pairs for every vector
    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, vth, vdsat = (np.abs(data[:, 2 * k + 1]) for k in range(6))
    keep = ids > 1e-12
    rows = np.column_stack([
        np.full(keep.sum(), length), vgs[keep], ids[keep] / WIDTH_UM, gm[keep] / ids[keep], gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]), vth[keep], vdsat[keep], cgg[keep] / WIDTH_UM])
    return rows


def build(corners, jobs):
    TABLES.mkdir(parents=True, exist_ok=True)
    work = [(device, corner, length) for device in DEVICES for corner in corners for length in DEVICES[device]["lengths"]]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(work, pool.map(lambda item: sweep(*item), work)))
    for device in DEVICES:
        for corner in corners:
            rows = np.vstack([results[(device, corner, length)] for length in DEVICES[device]["lengths"]])
            path = TABLES / f"{device}_{corner}.csv"
            np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            print(f"gmid: wrote {path.relative_to(spice.ROOT)} ({len(rows)} points)")


def load(device, corner="tt"):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != tuple(COLUMNS):
        raise ValueError(f"{path} has columns {data.dtype.names}, expected {COLUMNS}")
    return data


def lookup(device, gm_id, length, corner="tt"):
    """Operating point of a device of one tabulated length at a given gm/ID (strong to moderate inversion side)."""
    data = load(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    if rows.size == 0:
        raise ValueError(f"no table for {device} at L = {length} um; tabulated: {DEVICES[device]['lengths']}")
    # gm/ID falls with VGS above weak inversion, so interpolate on the falling part
    peak = int(np.argmax(rows["gm_id"]))
    part = rows[peak:]
    order = np.argsort(part["gm_id"])
    if not part["gm_id"].min() <= gm_id <= part["gm_id"].max():
        raise ValueError(f"gm/ID {gm_id} is outside {part['gm_id'].min():.2f} to {part['gm_id'].max():.2f} for {device} L={length}")
    return {name: float(np.interp(gm_id, part["gm_id"][order], part[name][order])) for name in COLUMNS}


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for device, style in (("sg13_hv_nmos", "-"), ("sg13_hv_pmos", "--")):
        data = load(device, "tt")
        for length in DEVICES[device]["lengths"][::2]:
            rows = data[np.isclose(data["l_um"], length)]
            rows = rows[rows["gm_id"] < 30]
            label = f"{device[3:]} L={length}"
            axes[0].semilogy(rows["gm_id"], rows["id_per_um"], style, label=label)
            axes[1].plot(rows["gm_id"], rows["gm_gds"], style, label=label)
            axes[2].semilogy(rows["gm_id"], rows["ft_hz"], style, label=label)
    for axis, title in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
    axes[1].set_ylim(0, 400)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"sg13_hv devices at tt, 27 C, |VDS| = {VDS} V (schematic, make gmid)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"gmid: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(spice.corners()))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args(argv)
    build(args.corners, args.jobs)
    if args.plot:
        plot(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
