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
| start-up to full swing, 0.2 / 0.9 V, ns (startup, main_tt) | <= 2 | 1.33 / 1.71 | not locked within the 3 ns run at either point (missed) | not locked within the 3 ns run at either point (missed) | 0.71 / 0.68 | extracted core |
| 144-degree growth (reverse_decays) | <= 1 | 0.18 | 0.24 | 0.15 | 0.23 | extracted core |
| frequency at p0, 0.2 / 0.9 V, GHz (tune_low, tune_high, f_slow) | <= 6 / >= 8 | 4.43 / 8.43 | 3.73 / 8.58 | 3.46 / 8.69 | 5.35 / 9.26 | extracted core |
| smallest rise between control points, GHz (tune_monotonic) | >= 0 | 0.100 | 0.133 | 0.084 | 0.120 | extracted core |
| duty cycle across tuning, % (duty) | 45 to 55 | 49.9 to 50.2 | 44.5 at 0.6 V, 0 at 0.8 V (missed) | 39.4 at 0.3 V, 100 from 0.6 V (missed) | 49.8 to 50.2 | extracted core |
| phase spacing across tuning, deg (phase_spacing) | 67 to 77 | 70.6 to 73.1 | not measured from 0.7 V | 78.3 at 0.5 V, not measured at 0.2, 0.3 V and from 0.6 V (missed) | 70.7 to 73.2 | extracted core |
| mismatch spread of the spacing, worst pair, ps (mismatch_01 to _40) | <= 2 | 1.60 | | | | extracted core |
| supply power at 8 GHz, mW (power) | <= 20 | 16.09 | | | | extracted core |
| buffer loop phase margin, deg (buffer_stability) | >= 60 | 69.7 | 69.1 | 68.8 | 73.7 | schematic, buffer alone |
| model against the ring at 0.55 V, % (model_match) | <= 10 | 2.87 | 9.16 | 11.27 (missed) | 2.14 | model against extracted core |
| gmR over the eight control points (gain_window) | 1.2 to 2.6 | 1.255 to 1.411 | 0.892 to 1.220 (missed) | 0.967 to 1.361 (missed) | 1.377 to 1.554 | model, block runs on extracted core |
| phase noise at 1 MHz, 8 GHz, dBc/Hz (stretch) | <= -75 | -56.8 (missed) | | | | estimate, extracted core |
| frequency at 0.9 V, GHz (stretch) | >= 10 | | 8.58 (missed) | | | extracted core |

All figures are from `signoff run signoff/fro.toml` on 2026-12-26, with the drawn core extracted
and fro_tune and the buffers from their netlists. The model figures come from the real-number
model (`model/fro.sv`, in Icarus), whose parameters bench `model` measures on the same netlists at
each corner. The phase noise is an estimate from `.noise` of one stage and a transient
impulse-sensitivity function, since ngspice has no periodic noise analysis; the stretch rows are
printed and gate nothing. At slow and slow_cold the buffer outputs reach 10%
and 90% of vdd only up to 0.4 V control; above it they toggle short of the rails and then sit near
mid-supply, the slow-corner limit of sg13_lv at 1.08 V recorded in `doc/failures.rst`. The open rows and their reasons are in `signoff/pending`, so this
is not a sign-off. The same run plants a ring-wiring fault (a forward tap from the wrong node) in a
copy of the project and catches it with main_tt. The second circuit fault, half of every direct
device wired to the forward node, moves the model's gmR out of the gain window at tt (0.647 to
0.750), but the run judges a fault only against a row that passes without it, and gain_window
misses at the slow corners, so that fault stands in the pending list.

The tt column is typical devices at 1.2 V and 27 C alone. At the crossings of supply, temperature
and process that `make crossings` runs beyond the four corners, the block misses more:

- The outputs reach 10% and 90% of vdd only up to 0.5 V control with typical devices at 1.08 V
  (0.49 to 0.59 V at 0.9 V, where the top of the range is 8.9 GHz), and up to 0.7 V with slow
  devices at 1.2 V and with fast devices at 1.08 V. The buffer's driver, held at its own trip
  point, keeps the duty and the spacing met there, but the outputs give no CMOS levels. The gain of
  an sg13_lv inverter falls below one near 7 GHz at 1.08 V with typical devices, so the buffer
  cannot restore the levels there.
- Start-up at 0.9 V control is not locked within the 3 ns run with typical devices at 1.08 V and
  at -20 C, slow devices at 1.2 V and fast devices at 1.08 V.
- With slow devices the top of the range is 7.77 GHz at 1.2 V and 7.35 GHz at 1.32 V, below
  8 GHz. The replica holds the tuning devices' gate-source voltage while their source-drain voltage
  grows with the supply, so the top of the range falls as the supply rises.

Three buffers and three tuning biases tried against these are recorded in `doc/failures.rst`.
None of them is kept, and the rows stand in `signoff/pending`. The driver behind its own coupling,
which holds the duty with fast devices at 1.08 V, is recorded there too (duty falls with fast
devices at 1.08 V).

The drawn core (`signoff run signoff/fro_core.toml`, SIGNOFF PASS) is DRC and LVS clean, its five
node capacitances agree within 0.84% (budget 1%), and its planted layout fault is caught by LVS.
Its wiring, 15.2 to 15.7 fF a node, costs 18.6% of the frequency at slow and 0.9 V against the
netlist without wire (budget 10%). The figures at every corner, the plan's budgets, the layout,
the crossings and the open rows are in the datasheet (`doc/datasheet.rst`).

## Commands

Both commands install what they need (Python packages from `requirements.txt`) and check that the
tools below are present.

| Command | What it does |
|---|---|
| `make run` | draws the core, then runs every bench of the whole circuit at the typical corner (start-up, tuning, 8 GHz power, buffer loops, tuning bias, input load, the model against the ring, phase noise), prints every figure, then fails naming any bench that missed a row |
| `make check` | the tests: draws the core and measures two kit rules on it, runs the measurement, model and rule-script tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |

`signoff sim`, which `make run` calls, judges every row of a bench at the corner it is asked for,
even a row whose corners leave that corner out. At tt it therefore reports the slow-only budget
row f_slow_loaded as missed (8.43 against 9.0 GHz), and `make run` ends non-zero although every
row that applies at tt is met; the whole run in `make check` judges each row at its own corners
(see `signoff/pending`).

Other targets: `make layout` (writes `build/gds/fro_core.gds` from the kit's PCells),
`make rules` (LU.b and the wide-line spacing rules measured on it by `layout/rules.py`),
`make tables` (device tables), `make size` (predicted operating points), `make ring`
(the ring with its tuning bias at the eight control points at every corner), `make speed` (the
buffer's stage-by-stage speed estimate), `make crossings` (the crossings of the specification's
ranges, outside CI), `make records` (the model's tuning curves and start-up envelopes at tt over
supply and temperature, outside CI) and `make plots` (datasheet plots from the last run, needs matplotlib, which
the target installs).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | all simulation, one thread a run |
| KLayout 0.30 | the kit's PCells for the drawn core (`layout/pcell.py`), and the kit's DRC deck, which `signoff` runs |
| Magic and netgen | extraction and LVS of the drawn core, run by `signoff` |
| IHP SG13G2 PDK 0.3.0 | at `$PDK_ROOT/ihp-sg13g2`; models compiled for ngspice (PSP 103 through OSDI) |
| Icarus Verilog (12 or 13) | the real-number model `model/fro.sv`; `.ci/run` installs Debian's `iverilog` package if it is missing |
| Python 3 with numpy, pytest and gdstk | tables, sizing, waveform measurements (`benches/measure.py`), the model bench (`benches/model.py`), the noise estimate (`benches/noise.py`), the layout script and the rule script, and their tests |
| GNU make | drives it all |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | the blocks, hand-written SPICE: `fro_stage`, `fro_core`, `fro_tune`, `fro_buf`, `fro_top` |
| `layout/` | `fro_core.py` (the drawn core), `pcell.py` (one kit PCell through KLayout), `rules.py` (two kit rules measured on the GDS), `layers.py` (the kit's GDS layer numbers they share) |
| `benches/` | the ngspice testbenches, `measure.py`, the command benches `model.py` and `noise.py`, and `netlist.py` (subcircuit reading and the open fro_top they share) |
| `model/` | `fro.sv`, the real-number model of the ring, and `fro_tb.sv`, its testbench |
| `design/` | `tables.py` and its tables, `size.py`, `ring.py`, `buffer_speed.py` |
| `signoff/` | the configurations (`fro.toml` for the whole circuit, `fro_core.toml` for the drawn core alone), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, run outside CI |
| `tests/` | tests of the measurements, the model, the model and noise benches and the rule script, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
