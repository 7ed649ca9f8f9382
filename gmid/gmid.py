"""gm/ID tables of sg13_lv MOS, generated in ngspice.

Writes build/gmid/<device>_<corner>.csv with one row per (L, VGS) point.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VGS_STEPS = [round(0.1 + 0.025 * k, 4) for k in range(37)]
VDS = 0.6
MOS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
FIELDS = ["ids", "gm", "gds", "cgg", "vth", "sid", "sfl"]


def deck(device, corner, temp):
    sign = -1 if device == "pmos" else 1
    inst = f"n.xm1.nsg13_lv_{device}"
    lines = [
        f"gm/ID sweep of sg13_lv_{device}",
        f".lib cornerMOSlv.lib {MOS_LIB[corner]}",
        f".temp {temp}",
        ".param lch=1u vg=0.5",
        f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={{lch}}",
        f"vd d 0 {sign * VDS}",
        f"vg g 0 {{{sign}*vg}}",
        ".control",
        "set wr_singlescale",
    ]
    for length in LENGTHS_UM:
        for vgs in VGS_STEPS:
            lines.append(f"alterparam lch={length}u")
            lines.append(f"alterparam vg={vgs}")
            lines.append("reset")
            lines.append("op")
            values = " ".join(f"$&@{inst}[{name}]" for name in FIELDS)
            lines.append(f"echo point {length} {vgs} {values}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath {kit}/models )"]
    lines += [f"osdi {kit}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def run(device, corner, temp, workdir):
    path = Path(workdir) / f"{device}.sp"
    path.write_text(deck(device, corner, temp))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(workdir)),
                            capture_output=True, text=True, timeout=600)
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("point "):
            rows.append([float(x) for x in line.split()[1:]])
    expected = len(LENGTHS_UM) * len(VGS_STEPS)
    if result.returncode != 0 or len(rows) != expected:
        sys.exit(f"gmid: {device} at {corner}: {len(rows)} of {expected} points\n{result.stderr[-2000:]}")
    return rows


def table(rows):
    out = []
    for length, vgs, ids, gm, gds, cgg, vth, sid, sfl in rows:
        ids, gm, gds = abs(ids), abs(gm), abs(gds)
        out.append({
            "l_um": length,
            "vgs": vgs,
            "vth": abs(vth),
            "id_per_w": ids / (WIDTH_UM * 1e-6),
            "gm_id": gm / ids,
            "gm_gds": gm / gds,
            "ft_hz": gm / (2 * 3.141592653589793 * cgg),
            "vn_white": (sid ** 0.5) / gm,
            "vn_flicker_1hz": (sfl ** 0.5) / gm,
        })
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt", choices=sorted(MOS_LIB))
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        Path(workdir, ".spiceinit").write_text(spiceinit())
        for device in ("nmos", "pmos"):
            rows = table(run(device, args.corner, args.temp, workdir))
            name = Path(args.out) / f"{device}_{args.corner}_{args.temp:g}C.csv"
            with open(name, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"gmid: wrote {name} ({len(rows)} points)")


if __name__ == "__main__":
    main()
