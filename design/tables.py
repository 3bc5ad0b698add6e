#!/usr/bin/env python3
"""Device tables for sizing fro, from ngspice sweeps at the four sign-off corners."""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "tables"

CORNERS = {
    "tt": {"mos": "mos_tt", "passive": "typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "passive": "wcs", "vdd": 1.08, "temp": 85},
    "slow_cold": {"mos": "mos_ss", "passive": "wcs", "vdd": 1.08, "temp": -20},
    "fast": {"mos": "mos_ff", "passive": "bcs", "vdd": 1.32, "temp": -20},
}

# unit fingers of the design: ring NMOS 3 um, tuning PMOS and replica 1 um
NMOS_FINGER = 3.0
PMOS_FINGER = 1.0
LENGTH = "0.13u"
FREQ = 1e9


def header(corner):
    c = CORNERS[corner]
    return (
        f"* {corner}\n"
        f".lib cornerMOSlv.lib {c['mos']}\n"
        f".lib cornerRES.lib res_{c['passive']}\n"
        f".lib cornerCAP.lib cap_{c['passive']}\n"
        f".temp {c['temp']}\n"
        f".param vdd={c['vdd']}\n"
    )


def run_deck(text, workdir):
    deck = Path(workdir) / "deck.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error|fatal", log, re.M):
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-2000:]}")
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]
    if not rows:
        raise RuntimeError(f"no table rows in {workdir}:\n{log[-2000:]}")
    return [[float(x) for x in row] for row in rows]


def nmos_deck(corner):
    # gate and drain at the same level, as every ring node sits at DC
    w = f"{NMOS_FINGER}u"
    return header(corner) + f"""
vg g 0 dc 0.3 ac 0
vd d 0 dc 0.3 ac 0
xn d g 0 0 sg13_lv_nmos w={w} l={LENGTH} ng=1
.control
set num_threads=1
let v = 0.30
while v < 1.0001
  alter vg dc = v
  alter vd dc = v
  alter vg acmag = 1
  alter vd acmag = 0
  ac lin 1 {FREQ} {FREQ}
  let cgg = abs(imag(i(vg))) / (2*pi*{FREQ})
  set cgg = $&cgg
  alter vg acmag = 0
  alter vd acmag = 1
  ac lin 1 {FREQ} {FREQ}
  let cgd = abs(imag(i(vg))) / (2*pi*{FREQ})
  let cdd = abs(imag(i(vd))) / (2*pi*{FREQ})
  set cgd = $&cgd
  set cdd = $&cdd
  op
  let id = -i(vd)
  let gm = @n.xn.nsg13_lv_nmos[gm]
  let gds = @n.xn.nsg13_lv_nmos[gds]
  echo row $&v $&id $&gm $&gds $cgg $cgd $cdd
  let v = v + 0.01
end
.endc
.end
"""


def pmos_deck(corner):
    # source at vdd; rows over source-gate and source-drain voltage
    c = CORNERS[corner]
    w = f"{PMOS_FINGER}u"
    return header(corner) + f"""
vs s 0 {c['vdd']}
vg g 0 0
vd d 0 dc 0 ac 0
xp d g s s sg13_lv_pmos w={w} l={LENGTH} ng=1
.control
set num_threads=1
let vsg = 0.30
while vsg < {c['vdd']} + 0.0001
  alter vg dc = {c['vdd']} - vsg
  let vsd = 0.05
  while vsd < 0.8001
    alter vd dc = {c['vdd']} - vsd
    alter vd acmag = 1
    ac lin 1 {FREQ} {FREQ}
    let cdd = abs(imag(i(vd))) / (2*pi*{FREQ})
    set cdd = $&cdd
    op
    let id = i(vd)
    let gds = @n.xp.nsg13_lv_pmos[gds]
    let vth = abs(@n.xp.nsg13_lv_pmos[vth])
    echo row $&vsg $&vsd $&id $&gds $cdd $&vth
    let vsd = vsd + 0.05
  end
  let vsg = vsg + 0.02
end
.endc
.end
"""


def diode_deck(corner):
    # the replica: diode-connected PMOS, current against source-gate voltage
    c = CORNERS[corner]
    w = f"{PMOS_FINGER}u"
    return header(corner) + f"""
vs s 0 {c['vdd']}
vd d 0 0
xp d d s s sg13_lv_pmos w={w} l={LENGTH} ng=1
.control
set num_threads=1
let vsg = 0.30
while vsg < {c['vdd']} + 0.0001
  alter vd dc = {c['vdd']} - vsg
  op
  let id = i(vd)
  echo row $&vsg $&id
  let vsg = vsg + 0.01
end
.endc
.end
"""


def rppd_deck(corner):
    # conductance and end capacitance of w = 1 um bars at half a volt
    return header(corner) + f"""
va a 0 dc 0.5 ac 0
xr a 0 0 rppd w=1u l=6u
.control
set num_threads=1
let v = 0.1
while v < 0.7001
  alter va dc = v
  alter va acmag = 0
  op
  let g = -i(va) / v
  set g = $&g
  alter va acmag = 1
  ac lin 1 {FREQ} {FREQ}
  let c = abs(imag(i(va))) / (2*pi*{FREQ})
  echo row $&v $g $&c
  let v = v + 0.1
end
.endc
.end
"""


def inverter_deck(corner):
    # fanout delay of an inverter with 1 um NMOS and 2 um PMOS fingers
    c = CORNERS[corner]
    lines = [header(corner), f"vdd vdd 0 {c['vdd']}",
             f"vin in 0 pulse(0 {c['vdd']} 100p 20p 20p 400p 1n)",
             ".subckt inv a y vdd",
             f"xn y a 0 0 sg13_lv_nmos w=1u l={LENGTH} ng=1",
             f"xp y a vdd vdd sg13_lv_pmos w=2u l={LENGTH} ng=1",
             ".ends",
             "xshape in a vdd inv"]
    fanouts = (1, 2, 4, 8)
    for fanout in fanouts:
        lines.append(f"xdrv{fanout} a y{fanout} vdd inv")
        lines += [f"xload{fanout}_{k} y{fanout} z{fanout}_{k} vdd inv" for k in range(fanout)]
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1",
              "tran 0.1p 1.2n"]
    half = c["vdd"] / 2
    for fanout in fanouts:
        lines += [
            f"meas tran tfall{fanout} trig v(a) val={half} rise=1 targ v(y{fanout}) val={half} fall=1",
            f"meas tran trise{fanout} trig v(a) val={half} fall=1 targ v(y{fanout}) val={half} rise=1",
            f"echo row {fanout} $&trise{fanout} $&tfall{fanout}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


TABLES = {
    "nmos": (nmos_deck, ["v", "id_a", "gm_s", "gds_s", "cgg_f", "cgd_f", "cdd_f"]),
    "pmos": (pmos_deck, ["vsg", "vsd", "id_a", "gds_s", "cdd_f", "vth_v"]),
    "replica": (diode_deck, ["vsg", "id_a"]),
    "rppd": (rppd_deck, ["v", "g_s", "c_f"]),
    "inverter": (inverter_deck, ["fanout", "trise_s", "tfall_s"]),
}

NOTES = {
    "nmos": f"sg13_lv_nmos, one {NMOS_FINGER} um finger, l = {LENGTH}, gate and drain at v",
    "pmos": f"sg13_lv_pmos, one {PMOS_FINGER} um finger, l = {LENGTH}, source at vdd",
    "replica": f"sg13_lv_pmos, one {PMOS_FINGER} um finger, diode-connected, source at vdd",
    "rppd": "rppd w = 1 um, l = 6 um, voltage v across it",
    "inverter": "inverter of 1 um NMOS and 2 um PMOS, l = 0.13 um, driving fanout copies",
}


def make(task):
    name, corner, scratch = task
    deck, columns = TABLES[name]
    workdir = Path(scratch) / f"{name}_{corner}"
    workdir.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir)
    rows = run_deck(deck(corner), workdir)
    for row in rows:
        if len(row) != len(columns):
            raise RuntimeError(f"{name} {corner}: row of {len(row)} values, expected {len(columns)}")
    return name, corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="fro_tables_") as scratch:
        tasks = [(name, corner, scratch) for name in TABLES for corner in CORNERS]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(make, tasks))

    for name, (_, columns) in TABLES.items():
        path = args.out / f"{name}.csv"
        with path.open("w", newline="") as handle:
            handle.write(f"# made by design/tables.py from ngspice sweeps: {NOTES[name]}\n")
            writer = csv.writer(handle)
            writer.writerow(["corner"] + columns)
            for table, corner, rows in results:
                if table != name:
                    continue
                for row in rows:
                    writer.writerow([corner] + [f"{x:.6g}" for x in row])
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
