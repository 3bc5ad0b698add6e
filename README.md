# fro

fro is a five-phase voltage-controlled clock source on IHP SG13G2 for the pixel time-to-digital
converters of a direct time-of-flight sensor. It is a feed-forward ring of five resistor-loaded
NMOS stages, each driven from the previous node and, through a second device twice as wide
(alpha = 2), from the node two back. PMOS devices in triode beside each load tune it from a 0.2 to
0.9 V control input. Its phases sit 72 degrees apart, and each drives a 30 fF load through an
AC-coupled, self-biased CMOS buffer. All devices are sg13_lv, at 1.08 to 1.32 V and -20 to 85 C.

```
 iref (100 uA in) --> fro_tune --vtune---+
 vctrl (0.2-0.9 V) -> mirror, V-to-I,    |
                      PMOS replica       v
                +----------- fro_core -----------+
                | stage k: out p[k], direct from |
                | p[k-1], forward (x2) p[k-2]    |
                +- p0    p1    p2    p3    p4 ---+
                   |     |     |     |     |
                 fro_buf x5 (cmim, self-biased slicer, 2nd cmim, self-biased stage, driver)
                   |     |     |     |     |
                 out0  out4  out3  out2  out1     (30 fF each)
```

out[j] buffers p[-j mod 5], so out[j+1] rises 72 degrees after out[j].

## Results

| Figure (row) | Limit | tt | slow | slow_cold | fast | View |
|---|---|---|---|---|---|---|
| start-up to full swing, 0.2 / 0.9 V, ns (startup, main_tt) | <= 2 | 0.90 / 3 (missed) | 1.88 / 3 (missed) | 3 / 3 (missed) | 0.54 / 0.45 | schematic |
| 144-degree growth (reverse_decays) | <= 1 | 0.14 | 0.08 | 0.15 | 0.29 | schematic |
| frequency at p0, 0.2 / 0.9 V, GHz (tune_low, tune_high, f_slow) | <= 6 / >= 8 | 4.63 / 9.31 | 3.87 / 8.98 | 3.53 / 9.01 | 5.57 / 10.21 | schematic |
| smallest rise between control points, GHz (tune_monotonic) | >= 0 | 0.130 | 0.182 | 0.101 | 0.150 | schematic |
| duty cycle across tuning, % (duty) | 45 to 55 | 48.2 to 50.1 | 100 from 0.5 V (missed) | 0 from 0.6 V (missed) | 49.5 to 50.1 | schematic |
| phase spacing across tuning, deg (phase_spacing) | 67 to 77 | 71.99 to 72.01 | not measured from 0.5 V | not measured from 0.5 V | 72.00 | schematic |
| mismatch spread of the spacing, worst pair, ps (mismatch_01 to _40) | <= 2 | 1.62 | | | | schematic |
| supply power at 8 GHz, mW (power) | <= 20 | 15.38 | | | | schematic |
| buffer loop phase margin, deg (buffer_stability) | >= 60 | 83.3 | 87.8 | 90.2 | 82.8 | schematic |

All figures are from `signoff run signoff/fro.toml` on 2026-12-25 (SIGNOFF OPEN). At slow and
slow_cold the buffer outputs toggle only up to 0.4 V control (4.63 and 4.14 GHz); above it they
sit at one rail, the slow-corner limit of sg13_lv at 1.08 V recorded in `doc/failures.rst`. Start-up
at tt and 0.9 V is not met, so this is not a sign-off (see `signoff/pending`).

Every figure is from the schematic with estimated wire loads; the core is not drawn yet. The
figures at every corner, the plan's budgets, the crossings and the open rows with their reasons
are in the datasheet (`doc/datasheet.rst`) and in `signoff/pending`.

## Commands

Both commands install what they need (Python packages from `requirements.txt`) and check that the
tools below are present.

| Command | What it does |
|---|---|
| `make run` | draws the core, then runs every bench of the whole circuit at the typical corner (start-up, tuning, 8 GHz power, buffer loops, tuning bias, input load), prints every figure, then fails naming any bench that missed a row |
| `make check` | the tests: draws the core and measures two kit rules on it, runs the measurement and rule-script tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets: `make layout` (writes `build/gds/fro_core.gds` from the kit's PCells),
`make rules` (LU.b and the wide-line spacing rules measured on it by `layout/rules.py`),
`make tables` (device tables), `make size` (predicted operating points), `make ring`
(the ring with its tuning bias at the eight control points at every corner), `make speed` (the
buffer's stage-by-stage speed estimate), `make crossings` (the crossings of the specification's
ranges, outside CI) and `make plots` (datasheet plots from the last run, needs matplotlib, which
the target installs).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | all simulation, one thread a run |
| KLayout 0.30 | the kit's PCells for the drawn core (`layout/pcell.py`), and the kit's DRC deck, which `signoff` runs |
| Magic and netgen | extraction and LVS of the drawn core, run by `signoff` |
| IHP SG13G2 PDK 0.3.0 | at `$PDK_ROOT/ihp-sg13g2`; models compiled for ngspice (PSP 103 through OSDI) |
| Python 3 with numpy, pytest and gdstk | tables, sizing, waveform measurements (`benches/measure.py`), the layout script and the rule script, and their tests |
| GNU make | drives it all |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | the blocks, hand-written SPICE: `fro_stage`, `fro_core`, `fro_tune`, `fro_buf`, `fro_top` |
| `layout/` | `fro_core.py` (the drawn core), `pcell.py` (one kit PCell through KLayout), `rules.py` (two kit rules measured on the GDS) |
| `benches/` | the ngspice testbenches and `measure.py` |
| `design/` | `tables.py` and its tables, `size.py`, `ring.py`, `buffer_speed.py` |
| `signoff/` | the configurations (`fro.toml` for the whole circuit, `fro_core.toml` for the drawn core alone), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, run outside CI |
| `tests/` | measurement and rule-script tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
