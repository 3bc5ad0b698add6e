#!/usr/bin/env python3
"""Datasheet plots from the folders of a signoff run: tuning curves and one start-up."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "slow", "slow_cold", "fast"]
CONTROL = [0.2 + 0.1 * k for k in range(8)]


def figures(log, name):
    pattern = re.compile(rf"^{name} = (\S+)$", re.M)
    return [float(x) for x in pattern.findall(log.read_text())]


def tuning(spec, out):
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        log = spec / "tune" / corner / "post.log"
        if not log.exists():
            raise SystemExit(f"missing {log}: run signoff first")
        f = figures(log, "f_ghz")
        if len(f) != len(CONTROL):
            raise SystemExit(f"{log}: {len(f)} frequencies, expected {len(CONTROL)}")
        axis.plot(CONTROL, f, marker="o", label=corner)
    axis.axhline(8.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(6.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning at node p0, drawn core, bench tune")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=110)


def startup(spec, out, folder):
    record = measure.read_wrdata(spec / "startup" / folder / "startup.dat")
    t = record["time"] * 1e9
    fig, (core, outs) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for k in range(5):
        core.plot(t, record[f"p{k}"], linewidth=0.8, label=f"p{k}")
        outs.plot(t, record[f"out{k}"], linewidth=0.8, label=f"out{k}")
    core.set_ylabel("core (V)")
    outs.set_ylabel("outputs (V)")
    outs.set_xlabel("time after the kick (ns)")
    core.set_title(f"Start-up, drawn core, bench startup at {folder}")
    core.legend(fontsize=7, ncol=5)
    fig.tight_layout()
    fig.savefig(out / "startup.png", dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/fro/spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--startup", default="tt_vctrl_0.9")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    tuning(args.spec, args.out)
    startup(args.spec, args.out, args.startup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
