"""Which device groups of pulse_gen carry the spread of the lobe widths and of D.

Reads a sample folder that the lobe_copies bench left (run.sp and cells.spice of the extracted
pulse_gen), turns mismatch off on every device but one group with mm_ok=0, and runs the three
copies over a fixed list of seeds for each group. A device belongs to the group of the first
cell-level net on its drain, source or gate. Prints the sigma of the PMOS lobe's width, D and
the NMOS lobe's width over every copy.

    signoff sim signoff/uwb_tx.toml lobe_copies
    .venv/bin/python design/uwb_tx/lobe_spread.py build/signoff/uwb_tx.sim.lobe_copies/spec/lobe_copies/mos_tt_sample_1
"""

import argparse
import os
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cunning import kit

CELLS = ("xbi", "xdl4", "xdl5", "xeb", "xgn", "xgp")
# pulse_gen's own nets, by the cell that drives them
TOP_NETS = {"a4": "xdl4", "a5": "xdl5", "e4": "xeb", "lp": "xgp", "ln": "xgn",
            "vc": "xbi", "vcas": "xbi", "vn": "xbi"}
GROUPS = ["xbi", "xdl5", "xeb", "xgn", "xgp",
          "xbi:vbn", "xbi:xbi_vp", "xbi:vc", "xbi:vn",
          "xdl5:vn", "xdl5:vc", "xdl5:vcas", "xdl5:e4", "xdl5:xdl5_y"]
WAVE_COLUMNS = 10  # time, three strobes, lp1 ln1 lp2 ln2 lp3 ln3


def group_of(line):
    """Cell of an extracted device line, and that cell with the device's gate net."""
    fields = line.split()
    drain, gate, source = fields[1], fields[2], fields[3]
    for net in (drain, source, gate):
        prefix = net.split("_")[0]
        if prefix in CELLS:
            return prefix, f"{prefix}:{gate}"
        if net in TOP_NETS:
            return TOP_NETS[net], f"{TOP_NETS[net]}:{gate}"
    return "other", f"other:{gate}"


def netlist_for(lines, group):
    """The extracted netlist with mismatch on the devices of one group alone."""
    out = []
    for line in lines:
        if line.startswith("X"):
            cell, gated = group_of(line)
            if group not in (cell, gated):
                line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def crossing(times, values, level, rising):
    for i in range(len(values) - 1):
        a, b = values[i], values[i + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i] + (level - a) / (b - a) * (times[i + 1] - times[i])
    raise ValueError("no crossing")


def lobes(wave, half):
    """Width of the PMOS lobe, D and width of the NMOS lobe of each copy, in ps."""
    rows = [line.split() for line in wave.read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(r) != WAVE_COLUMNS for r in rows):
        raise ValueError(f"{wave}: expected {WAVE_COLUMNS} columns")
    cols = list(zip(*[[float(x) for x in r] for r in rows]))
    t = cols[0]
    out = []
    for copy in range(3):
        lp, ln = cols[4 + 2 * copy], cols[5 + 2 * copy]
        pr, pf = crossing(t, lp, half, True), crossing(t, lp, half, False)
        nr, nf = crossing(t, ln, half, True), crossing(t, ln, half, False)
        out.append(((pf - pr) * 1e12, (nr - pr) * 1e12, (nf - nr) * 1e12))
    return out


def run_one(sample, lines, group, seed, work):
    folder = Path(tempfile.mkdtemp(dir=work))
    run = (sample / "run.sp").read_text()
    if ".option seed=" not in run:
        raise ValueError(f"{sample}/run.sp has no seed option")
    run = "\n".join(".option seed=%d" % seed if l.startswith(".option seed=") else l
                    for l in run.splitlines()) + "\n"
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(netlist_for(lines, group))
    init = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, check=True)
    supply = float(run.split(".param vdd=")[1].split()[0])
    return lobes(folder / "copies_wave.txt", supply / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", type=Path, help="a mos_tt sample folder of the lobe_copies bench")
    parser.add_argument("--seeds", type=int, default=12)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    lines = (args.sample / "cells.spice").read_text().splitlines()
    jobs = [(g, s) for g in GROUPS for s in range(1, args.seeds + 1)]
    with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda j: (j[0], run_one(args.sample, lines, j[0], j[1], work)), jobs))
    print(f"{'group':14s} {'wP':>6s} {'D':>6s} {'wN':>6s}   sigma in ps over {args.seeds} seeds, 3 copies each")
    for group in GROUPS:
        values = [v for g, r in results if g == group for v in r]
        sig = [statistics.pstdev(x[i] for x in values) for i in range(3)]
        print(f"{group:14s} {sig[0]:6.2f} {sig[1]:6.2f} {sig[2]:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
