#!/usr/bin/env python3
"""Predicted operating point of the fro stage at each corner and control point, from design/tables."""

import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"

# stage as drawn in ip/fro_stage.sp, in unit fingers of the tables
DIRECT_FINGERS = 2
FORWARD_FINGERS = 4
TUNE_FINGERS = 12
LOAD_SQUARES_TABLED = 6
LOAD_SQUARES = 6

# fixed loads on every node, fF
WIRE_F = 2.0
BUFFER_INPUT_F = 5.0

# replica current at the ends of the control range, as fro_tune sets it from the 100 uA reference
REPLICA_FLOOR_A = 5e-6
REPLICA_TOP_A = 100e-6
CONTROL = [round(0.2 + 0.1 * k, 1) for k in range(8)]

# linear model at alpha = 2
WRC_WANTED = 1.625
GMR_WANTED = 0.764
MILLER_DIRECT = 2 * (1 - math.cos(math.radians(72)))
MILLER_FORWARD = 2 * (1 - math.cos(math.radians(144)))

VDD = {"tt": 1.2, "slow": 1.08, "slow_cold": 1.08, "fast": 1.32}


def load(name):
    rows = defaultdict(list)
    with (TABLES / f"{name}.csv").open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for record in csv.DictReader(lines):
        rows[record.pop("corner")].append({k: float(v) for k, v in record.items()})
    if not rows:
        raise SystemExit(f"empty table {name}.csv: run design/tables.py")
    return rows


class Corner:
    def __init__(self, corner, tables):
        self.vdd = VDD[corner]
        n = tables["nmos"][corner]
        self.n_v = np.array([r["v"] for r in n])
        self.n = {k: np.array([r[k] for r in n]) for k in n[0]}
        p = tables["pmos"][corner]
        self.p_vsg = np.unique([r["vsg"] for r in p])
        self.p_vsd = np.unique([r["vsd"] for r in p])
        shape = (len(self.p_vsg), len(self.p_vsd))
        self.p = {k: np.array([r[k] for r in p]).reshape(shape) for k in p[0]}
        rep = tables["replica"][corner]
        self.rep_vsg = np.array([r["vsg"] for r in rep])
        self.rep_id = np.array([r["id_a"] for r in rep])
        res = tables["rppd"][corner]
        scale = LOAD_SQUARES_TABLED / LOAD_SQUARES
        self.r_v = np.array([r["v"] for r in res])
        self.r_g = np.array([r["g_s"] for r in res]) * scale
        self.r_c = np.array([r["c_f"] for r in res]) / scale

    def nmos(self, key, v):
        return np.interp(v, self.n_v, self.n[key])

    def pmos(self, key, vsg, vsd):
        # bilinear over the (vsg, vsd) grid
        i = np.clip(np.searchsorted(self.p_vsg, vsg) - 1, 0, len(self.p_vsg) - 2)
        j = np.clip(np.searchsorted(self.p_vsd, vsd) - 1, 0, len(self.p_vsd) - 2)
        x = (vsg - self.p_vsg[i]) / (self.p_vsg[i + 1] - self.p_vsg[i])
        y = (vsd - self.p_vsd[j]) / (self.p_vsd[j + 1] - self.p_vsd[j])
        t = self.p[key]
        return ((1 - x) * (1 - y) * t[i, j] + x * (1 - y) * t[i + 1, j]
                + (1 - x) * y * t[i, j + 1] + x * y * t[i + 1, j + 1])

    def replica_vsg(self, current):
        return float(np.interp(current, self.rep_id, self.rep_vsg))

    def load_g(self, v):
        return float(np.interp(v, self.r_v, self.r_g))


def node_current(c, v, vsg):
    """Current into the node from the loads less the NMOS current, at node level v."""
    vsd = c.vdd - v
    up = c.load_g(vsd) * vsd + TUNE_FINGERS * c.pmos("id_a", vsg, vsd)
    down = (DIRECT_FINGERS + FORWARD_FINGERS) * c.nmos("id_a", v)
    return up - down


def solve_level(c, vsg):
    low, high = 0.3, min(1.0, c.vdd - 0.05)
    if node_current(c, low, vsg) < 0 or node_current(c, high, vsg) > 0:
        raise ValueError("node level outside the tables")
    for _ in range(60):
        mid = 0.5 * (low + high)
        if node_current(c, mid, vsg) > 0:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def describing_swing(c, v, r_eff):
    """Limit-cycle swing from the describing function of the saturating stage.

    The direct and forward currents are taken from the table at their gate phases in the wanted
    mode (the inputs lag by 72 and 144 degrees), the node is clipped between the NMOS triode edge
    and vdd, and the swing is where the fundamental just survives the RC pole.
    """
    theta = np.linspace(0, 2 * np.pi, 721, endpoint=False)
    pole = abs(complex(1, WRC_WANTED))
    floor = 0.15

    def current(gate, fingers):
        out = fingers * np.interp(gate, c.n_v, c.n["id_a"], left=0.0)
        top = gate > c.n_v[-1]
        out[top] = fingers * (c.n["id_a"][-1] + c.n["gm_s"][-1] * (gate[top] - c.n_v[-1]))
        return out

    def loop_gain(amplitude):
        idle = current(np.array([v]), DIRECT_FINGERS + FORWARD_FINGERS)[0]
        total = (current(v + amplitude * np.cos(theta - np.radians(72)), DIRECT_FINGERS)
                 + current(v + amplitude * np.cos(theta - np.radians(144)), FORWARD_FINGERS))
        node = np.clip(v - r_eff * (total - idle), floor, c.vdd)
        fundamental = 2 * abs(np.mean(node * np.exp(-1j * theta)))
        return fundamental / pole / amplitude

    if loop_gain(1e-4) < 1:
        return 0.0
    low, high = 1e-4, c.vdd
    for _ in range(50):
        mid = 0.5 * (low + high)
        if loop_gain(mid) > 1:
            low = mid
        else:
            high = mid
    return 2 * low


def point(c, vctrl):
    current = REPLICA_FLOOR_A + (REPLICA_TOP_A - REPLICA_FLOOR_A) * (vctrl - 0.2) / 0.7
    vsg = c.replica_vsg(current)
    v = solve_level(c, vsg)
    vsd = c.vdd - v
    g_tune = TUNE_FINGERS * c.pmos("gds_s", vsg, vsd)
    g_nmos = (DIRECT_FINGERS + FORWARD_FINGERS) * c.nmos("gds_s", v)
    g_total = c.load_g(vsd) + g_tune + g_nmos
    gm = DIRECT_FINGERS * c.nmos("gm_s", v)
    r_eff = 1 / g_total

    cgd = c.nmos("cgd_f", v)
    gates = (DIRECT_FINGERS + FORWARD_FINGERS) * (c.nmos("cgg_f", v) - cgd)
    drains = (DIRECT_FINGERS + FORWARD_FINGERS) * (c.nmos("cdd_f", v) - cgd)
    miller = (MILLER_DIRECT * DIRECT_FINGERS + MILLER_FORWARD * FORWARD_FINGERS) * cgd
    tune = TUNE_FINGERS * c.pmos("cdd_f", vsg, vsd)
    load = float(np.interp(vsd, c.r_v, c.r_c))
    fixed = (WIRE_F + BUFFER_INPUT_F) * 1e-15
    cap = gates + drains + miller + tune + load + fixed

    stage_current = c.load_g(vsd) * vsd + TUNE_FINGERS * c.pmos("id_a", vsg, vsd)
    vth = c.pmos("vth_v", vsg, vsd)
    return {
        "vctrl": vctrl,
        "irep_ua": current * 1e6,
        "vtune": c.vdd - vsg,
        "vdc": v,
        "r_ohm": r_eff,
        "c_ff": cap * 1e15,
        "f_ghz": WRC_WANTED / (2 * math.pi * r_eff * cap) / 1e9,
        "gmr": gm * r_eff,
        "swing_pp": describing_swing(c, v, r_eff),
        "triode_margin": vsg - vth - vsd,
        "gates_pct": 100 * (gates + miller) / cap,
        "tune_pct": 100 * tune / cap,
        "fixed_pct": 100 * fixed / cap,
        "core_mw": 5 * stage_current * c.vdd * 1e3,
    }


COLUMNS = [("vctrl", "{:.1f}"), ("irep_ua", "{:.1f}"), ("vtune", "{:.3f}"), ("vdc", "{:.3f}"),
           ("r_ohm", "{:.0f}"), ("c_ff", "{:.1f}"), ("f_ghz", "{:.2f}"), ("gmr", "{:.2f}"),
           ("swing_pp", "{:.2f}"), ("triode_margin", "{:+.2f}"), ("gates_pct", "{:.0f}"),
           ("tune_pct", "{:.0f}"), ("fixed_pct", "{:.0f}"), ("core_mw", "{:.1f}")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(VDD))
    args = parser.parse_args()
    tables = {name: load(name) for name in ("nmos", "pmos", "replica", "rppd")}
    for corner in args.corner or list(VDD):
        c = Corner(corner, tables)
        print(f"\n{corner}, {c.vdd} V")
        print(" ".join(f"{name:>13}" for name, _ in COLUMNS))
        for vctrl in CONTROL:
            row = point(c, vctrl)
            print(" ".join(f"{fmt.format(row[name]):>13}" for name, fmt in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
