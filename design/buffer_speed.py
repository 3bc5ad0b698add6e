#!/usr/bin/env python3
"""Stage-by-stage speed estimate of the phase buffer from the device tables."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "design" / "tables"
sys.path.insert(0, str(ROOT / "design"))
from tables import CORNERS, NMOS_FINGER, PMOS_FINGER  # noqa: E402

LOAD_F = 30e-15
# cap_cmim density: a 4.9 um square gives 36.8 fF at typical (AC run of the kit's model)
CMIM_F_PER_UM2 = 1.53e-15
DEVICE = re.compile(r"^x(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sg13_lv_[np]mos)\s+w=([\d.]+)u")
CAP = re.compile(r"^x\w+\s+(\w+)\s+(\w+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u")


def rows(name, corner):
    with open(TABLES / f"{name}.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [r for r in csv.DictReader(lines) if r["corner"] == corner]


def per_um(corner, vdd):
    """Gate and drain capacitance and on-current per um of NMOS and PMOS width."""
    nmos = rows("nmos", corner)
    top = max(nmos, key=lambda r: float(r["v"]))
    mid = min(nmos, key=lambda r: abs(float(r["v"]) - vdd / 2))
    pmos = [r for r in rows("pmos", corner) if abs(float(r["vsg"]) - vdd) < 1e-6]
    if not pmos:
        raise SystemExit(f"pmos table has no row at vsg = {vdd} V at {corner}")
    pmid = min(pmos, key=lambda r: abs(float(r["vsd"]) - vdd / 2))
    # PMOS transconductance at the trip point, from the table's steps in vsg at vsd = vdd / 2
    near = [r for r in rows("pmos", corner) if abs(float(r["vsd"]) - float(pmid["vsd"])) < 1e-6]
    near.sort(key=lambda r: float(r["vsg"]))
    k = min(range(1, len(near) - 1), key=lambda i: abs(float(near[i]["vsg"]) - vdd / 2))
    gm_p = (float(near[k + 1]["id_a"]) - float(near[k - 1]["id_a"])) / (
        float(near[k + 1]["vsg"]) - float(near[k - 1]["vsg"]))
    return {
        # the PMOS table has no gate capacitance; the oxide is the same, so the NMOS figure stands
        # in, and the gate-drain part counts twice for the Miller effect of a stage at its trip point
        "cgg": (float(mid["cgg_f"]) + float(mid["cgd_f"])) / NMOS_FINGER,
        "gm_n": float(mid["gm_s"]) / NMOS_FINGER,
        "gm_p": gm_p / PMOS_FINGER,
        "cdd_n": float(mid["cdd_f"]) / NMOS_FINGER,
        "cdd_p": float(pmid["cdd_f"]) / PMOS_FINGER,
        # on-currents at the table's highest gate drive, which stops at 1.0 V for the NMOS
        "ion_n": float(top["id_a"]) / NMOS_FINGER,
        "ion_p": float(max(pmos, key=lambda r: float(r["vsd"]))["id_a"]) / PMOS_FINGER,
        "vn_top": float(top["v"]),
    }


def stages(netlist):
    """Inverters of the buffer as (input, output, wn, wp), and the coupling caps."""
    devices, caps = {}, []
    for line in netlist.read_text().splitlines():
        m = DEVICE.match(line.strip())
        if m:
            _, drain, gate, source, _, kind, width = m.groups()
            key = (gate, drain)
            devices.setdefault(key, {})[kind[-4]] = float(width)
            continue
        m = CAP.match(line.strip())
        if m:
            caps.append((m.group(1), m.group(2), float(m.group(3)) * float(m.group(4)) * CMIM_F_PER_UM2))
    inverters = [(g, d, w.get("n", 0.0), w.get("p", 0.0)) for (g, d), w in devices.items()]
    if not inverters or any(wn == 0 or wp == 0 for _, _, wn, wp in inverters):
        raise SystemExit("could not pair every NMOS with a PMOS into inverters")
    return inverters, caps


def estimate(corner, inverters, caps, freq, swing):
    c = CORNERS[corner]
    vdd = c["vdd"]
    t = per_um(corner, vdd)
    cin = {inp: wn * t["cgg"] + wp * t["cgg"] for inp, _, wn, wp in inverters}
    table = []
    coupled = {minus: cap / (cap + cin[minus]) for plus, minus, cap in caps if minus in cin}
    upstream = {minus: plus for plus, minus, _ in caps}
    level = {}
    for inp, out, wn, wp in inverters:
        load = wn * t["cdd_n"] + wp * t["cdd_p"]
        fanout_f = sum(cin[i] for i, _, _, _ in inverters if i == out)
        for plus, minus, cap in caps:
            if plus == out and minus in cin:
                fanout_f += cap * cin[minus] / (cap + cin[minus])
        if out == "out":
            fanout_f += LOAD_F
        load += fanout_f
        i_n = wn * t["ion_n"]
        i_p = wp * t["ion_p"]
        gm = wn * t["gm_n"] + wp * t["gm_p"]
        fu = gm / (2 * math.pi * load)
        # swing: the driving node's (the core's ahead of the first cap), scaled by a coupling
        # cap, times the gain fu / f, never above vdd
        v_in = level.get(upstream.get(inp, inp), swing) * coupled.get(inp, 1.0)
        level[out] = min(vdd, v_in * fu / freq)
        table.append({
            "stage": f"{inp}->{out}", "wn_um": wn, "wp_um": wp, "cin_ff": cin[inp] * 1e15,
            "load_ff": load * 1e15, "fanout": fanout_f / cin[inp],
            "ion_ua": (i_n + i_p) / 2 * 1e6, "tau_ps": load / ((i_n + i_p) / 2 / vdd) * 1e12,
            "slew_ghz": 1e-9 / (load * vdd / i_n + load * vdd / i_p),
            # small-signal gain falls to 1 at gm / (2 pi C): above it the stage loses swing
            "fmax_ghz": fu * 1e-9, "swing_v": level[out],
        })
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--netlist", default=str(ROOT / "ip" / "fro_buf.sp"))
    parser.add_argument("--freq", type=float, default=8.0e9, help="frequency of the swing estimate")
    parser.add_argument("--swing", type=float, default=0.67,
                        help="core swing p-p (V) at the buffer input; 0.67 V is design/ring.py at slow and 0.9 V")
    args = parser.parse_args()
    inverters, caps = stages(Path(args.netlist))
    for corner in args.corner or ["tt", "slow", "slow_cold", "fast"]:
        table = estimate(corner, inverters, caps, args.freq, args.swing)
        print(f"{corner}, {CORNERS[corner]['vdd']} V")
        print(f"{'stage':>18} {'wn_um':>6} {'wp_um':>6} {'cin_ff':>7} {'load_ff':>8} {'fanout':>7}"
              f" {'ion_ua':>7} {'tau_ps':>7} {'slew_ghz':>9} {'fu_ghz':>7} {'swing_v':>8}")
        for r in table:
            print(f"{r['stage']:>18} {r['wn_um']:6.2f} {r['wp_um']:6.2f} {r['cin_ff']:7.1f} {r['load_ff']:8.1f}"
                  f" {r['fanout']:7.2f} {r['ion_ua']:7.0f} {r['tau_ps']:7.1f} {r['slew_ghz']:9.2f}"
                  f" {r['fmax_ghz']:7.2f} {r['swing_v']:8.2f}")
        worst = min(table, key=lambda r: r["fmax_ghz"])
        print(f"bound_ghz = {worst['fmax_ghz']:.2f} (stage {worst['stage']}), "
              f"output swing at {args.freq / 1e9:.1f} GHz = {table[-1]['swing_v']:.2f} V p-p")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
