#!/usr/bin/env python3
# Mirror saturation margins at OUT = 1.2 V

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = [("tt", 3.3, 27), ("ss", 3.0, 125), ("ff", 3.6, -40)]
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
GROUPS = ("source ref", "source out", "cascode ref", "cascode out")


def net(terminal):
    return terminal.split("__")[0]


def fingers(netlist):
    """One finger of each device, keyed by its role, with drain and source as drawn."""
    chosen = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or DEVICE not in words:
            continue
        drain, gate = net(words[1]), net(words[2])
        role = {("nref", "IREF"): "source ref", ("nout", "IREF"): "source out",
                ("IREF", "VCAS"): "cascode ref", ("OUT", "VCAS"): "cascode out"}.get((drain, gate))
        if role:
            chosen.setdefault(role, words[0].lower())
    missing = [role for role in GROUPS if role not in chosen]
    if missing:
        raise SystemExit(f"mirror_op: no finger found for {', '.join(missing)}")
    return chosen


def run(corner, netlist, chosen, vcas, folder):
    process, vdd, temp = corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines = [
        f"* mirror operating point at {process}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        netlist,
        "x1 IREF OUT VCAS 0 prim_mirror",
        f"VDD VDD 0 {vdd}",
        "IIN VDD IREF 10u",
        f"VCAS VCAS 0 {vcas}",
        "VOUT OUT 0 1.2",
        ".control",
        "op",
    ]
    for role in GROUPS:
        probe = f"@m.x1.{chosen[role]}.m{DEVICE}"
        lines.append(f"echo row {role.replace(' ', '_')} $&{probe}[vds] $&{probe}[vdsat]")
    lines.append("echo nodes $&v(IREF) $&v(x1.nref) $&v(x1.nout) $&v(OUT)")
    lines += [".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    devices, nodes = {}, None
    try:
        for line in result.stdout.splitlines():
            if line.startswith("row "):
                _, role, vds, vdsat = line.split()
                devices[role.replace("_", " ")] = (float(vds), float(vdsat))
            elif line.startswith("nodes "):
                nodes = dict(zip(("IREF", "nref", "nout", "OUT"), map(float, line.split()[1:5])))
    except ValueError:
        raise SystemExit(f"mirror_op: unreadable operating point at {process}, see {folder / 'op.log'}") from None
    if result.returncode or len(devices) != len(GROUPS) or not nodes or len(nodes) != 4:
        raise SystemExit(f"mirror_op: ngspice failed at {process}, see {folder / 'op.log'}")
    return devices, nodes


def least(results):
    """Least margin over the corners and devices, with where it lies."""
    return min((margin, process, role) for process, margins in results.items() for role, margin in margins.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="vds - vdsat of each mirror device at OUT = 1.2 V")
    parser.add_argument("netlist", help="extracted prim_mirror, as signoff extract writes it")
    parser.add_argument("--vcas", type=float, default=2.05)
    parser.add_argument("--run", default="build/mirror_op")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        raise SystemExit(f"mirror_op: no netlist {args.netlist}")
    netlist = Path(args.netlist).read_text()
    chosen = fingers(netlist)

    # Run the corners two at a time, each in its own folder
    print(f"VCAS = {args.vcas} V, OUT = 1.2 V, IREF = 10 uA")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, corner, netlist, chosen, args.vcas, Path(args.run) / corner[0]) for corner in CORNERS]
        results = {corner[0]: {role: vds - vdsat for role, (vds, vdsat) in job.result()[0].items()}
                   for corner, job in zip(CORNERS, jobs)}

    print(f"{'corner':8}" + "".join(f"{role:>13}" for role in GROUPS))
    for process, margins in results.items():
        print(f"{process:8}" + "".join(f"{margins[role]:13.3f}" for role in GROUPS))
    worst, process, role = least(results)
    print(f"least vds - vdsat = {worst:.3f} V ({role} at {process})")
    return 0 if worst > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
