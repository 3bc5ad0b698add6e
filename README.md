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
| start-up to full swing, 0.2 / 0.9 V (startup, main_tt) | <= 2 ns | 0.89 / 3 (missed) | 3 / 3 (missed) | 3 / 3 (missed) | 0.54 / 1.28 | schematic |
| 144-degree growth (reverse_decays) | <= 1 | 0.79 | 0.44 | 0.69 | 1.00 | schematic |
| frequency at 0.2 / 0.9 V, GHz (tune_low, tune_high, f_slow) | <= 6 / >= 8 | 4.73 / 9.38 | not measured | not measured | 5.73 / 10.55 | schematic |
| duty cycle across tuning (duty) | 45 to 55% | 46.4 to 50.5 | not measured | not measured | 49.6 to 50.3 | schematic |
| phase spacing across tuning (phase_spacing) | 67 to 77 deg | 71.99 to 72.01 | not measured | not measured | 72.00 | schematic |
| mismatch spread of the spacing, worst pair (mismatch_01 to _40) | <= 2 ps | 2.24 (3 of 5 missed) | | | | schematic |
| supply power at 8 GHz (power) | <= 20 mW | 13.7 | | | | schematic |
| buffer loop phase margin (buffer_stability) | >= 60 deg | 83.0 | 88.0 | 90.4 | 83.3 | schematic |

All figures are from `signoff run signoff/fro.toml` on 2026-12-25; the tuning figures at tt and
fast come from the post logs of its bench `tune`, because the bench found no buffer edges at the
slow corners and the rows read "not measured" there. Start-up at tt and 0.9 V is not met yet, so
this is not a sign-off (see `signoff/pending`).

Every figure is from the schematic with estimated wire loads; the core is not drawn yet. The
binding figures at every corner, and the open rows with their reasons, are in the datasheet
(`doc/datasheet.rst`) and in `signoff/pending`.

## Commands

Both commands install what they need (Python packages from `requirements.txt`) and check that the
tools below are present.

| Command | What it does |
|---|---|
| `make run` | runs the whole circuit at the typical corner (start-up, tuning and 8 GHz benches) and prints its figures |
| `make check` | the tests: measurement tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets: `make tables` (device tables), `make size` (predicted operating points), `make plots`
(datasheet plots from the last run, needs matplotlib, which the target installs).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | all simulation, one thread a run |
| IHP SG13G2 PDK 0.3.0 | at `$PDK_ROOT/ihp-sg13g2`; models compiled for ngspice (PSP 103 through OSDI) |
| Python 3 with numpy and pytest | tables, sizing and waveform measurements (`benches/measure.py`) and their tests |
| GNU make | drives it all |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | the blocks, hand-written SPICE: `fro_stage`, `fro_core`, `fro_tune`, `fro_buf`, `fro_top` |
| `benches/` | the ngspice testbenches and `measure.py` |
| `design/` | `tables.py` and its tables, `size.py`, `ring.py` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
