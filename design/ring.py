#!/usr/bin/env python3
"""The ring core without buffers, tuned by a fixed replica current or by fro_tune at a control voltage."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
from tables import CORNERS, header  # noqa: E402

DECK = """
.include {root}/ip/fro_core.sp
xcore p0 p1 p2 p3 p4 vtune vdd 0 fro_core
vdd vdd 0 {{vdd}}

{bias}
* buffer input estimate on every node
xbuffer0 p0 0 cparasitic c={load}
xbuffer1 p1 0 cparasitic c={load}
xbuffer2 p2 0 cparasitic c={load}
xbuffer3 p3 0 cparasitic c={load}
xbuffer4 p4 0 cparasitic c={load}

.param kick=0
.ic v(p0)={{kick}}
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let gm = @n.xcore.xstage0.xdirect.nsg13_lv_nmos[gm]
let gds = @n.xcore.xstage0.xdirect.nsg13_lv_nmos[gds] + @n.xcore.xstage0.xforward.nsg13_lv_nmos[gds] + @n.xcore.xstage0.xtune.nsg13_lv_pmos[gds]
let level = v(p0)
let irep = {irep}
let vtune = v(vtune)
let margin = v(p0) - v(vtune) - abs(@n.xcore.xstage0.xtune.nsg13_lv_pmos[vth])
set irep = $&irep
set vtune = $&vtune
set margin = $&margin
let kick = v(p0) + 1m
set kick = $&kick
set level = $&level
set gm = $&gm
set gds = $&gds
alterparam kick = $kick
reset
tran 0.5p 6n
meas tran mean avg v(p0) from=3n to=6n
meas tran first when v(p0)=mean rise=1 from=3n
meas tran last when v(p0)=mean rise=9 from=3n
meas tran top max v(p0) from=3n to=6n
meas tran bottom min v(p0) from=3n to=6n
let f = 8 / (last - first)
let swing = top - bottom
echo "row $level $gm $gds $&f $&swing $irep $vtune $margin"
.endc
.end
"""


def stage_load():
    """The stage's load resistors as ip/fro_stage.sp has them, from node a to ground."""
    lines = [line.split() for line in (ROOT / "ip" / "fro_stage.sp").read_text().splitlines()
             if line.startswith("xload")]
    if not lines or any(fields[1:4] != ["vdd", "out", "vss"] for fields in lines):
        raise RuntimeError("ip/fro_stage.sp: no load resistors from vdd to out")
    return "\n".join(" ".join([fields[0], "a", "0", "0", *fields[4:]]) for fields in lines)


def load_conductance(corner, workdir, level):
    # the load's conductance at the node level
    deck = header(corner) + f"""
va a 0 {CORNERS[corner]['vdd'] - level}
{stage_load()}
.control
set num_threads=1
op
let g = -i(va) / {CORNERS[corner]['vdd'] - level}
echo "row $&g"
.endc
.end
"""
    return float(simulate(deck, workdir, "load")[0])


def simulate(text, workdir, name):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=900)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("row ")]
    if done.returncode != 0 or not rows:
        raise RuntimeError(f"{name} failed:\n{(done.stdout + done.stderr)[-2000:]}")
    return rows[-1]


REPLICA = """* replica of one tuning finger at a fixed current, as fro_tune sets it
xreplica vtune vtune vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
ireplica vtune 0 {current}
"""

TUNE = """* fro_tune from the 100 uA reference at a fixed control voltage
.include {root}/ip/fro_tune.sp
xtune vctrl iref vtune vdd 0 fro_tune
iref vdd iref 100u
rref vdd iref 1meg
vctrl vctrl 0 {control}
"""


def run(task):
    corner, source, value, load, scratch = task
    workdir = Path(scratch) / f"{corner}_{source}_{value}"
    workdir.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir)
    if source == "current":
        bias = REPLICA.format(current=value)
        irep = "@n.xreplica.nsg13_lv_pmos[ids]"
    else:
        bias = TUNE.format(root=ROOT, control=value)
        irep = "@n.xtune.xrep.nsg13_lv_pmos[ids]"
    text = header(corner) + DECK.format(root=ROOT, bias=bias, irep=irep, load=load)
    row = simulate(text, workdir, "ring")
    if len(row) != 8:
        raise RuntimeError(f"{corner} at {source} {value}: a measure failed, row {row}")
    level, gm, gds, f, swing, current, vtune, margin = (float(x) for x in row)
    g_load = load_conductance(corner, workdir, level)
    return (corner, f"{value}", f / 1e9, gm / (gds + g_load), level, swing,
            abs(current) * 1e6, vtune, margin)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--current", action="append", help="replica current, e.g. 100u")
    parser.add_argument("--control", action="append", help="control voltage into fro_tune, e.g. 0.9")
    parser.add_argument("--load", default="5f", help="buffer and wire estimate on every node")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    if args.control and args.current:
        parser.error("give --current or --control, not both")
    if args.current:
        points = [("current", i) for i in args.current]
    else:
        points = [("control", v) for v in args.control or [f"{0.2 + 0.1 * k:.1f}" for k in range(8)]]
    with tempfile.TemporaryDirectory(prefix="fro_ring_") as scratch:
        tasks = [(c, source, value, args.load, scratch) for c in corners for source, value in points]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, tasks))
    print(f"{'corner':>10} {'point':>6} {'f_ghz':>7} {'gmr':>6} {'vdc':>6} {'swing':>6}"
          f" {'irep_ua':>8} {'vtune':>6} {'margin':>7}")
    for corner, point, f, gmr, level, swing, current, vtune, margin in results:
        print(f"{corner:>10} {point:>6} {f:7.2f} {gmr:6.2f} {level:6.3f} {swing:6.3f}"
              f" {current:8.2f} {vtune:6.3f} {margin:+7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
