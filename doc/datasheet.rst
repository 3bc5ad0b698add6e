fro datasheet
=============

fro is a five-phase voltage-controlled clock source for the pixel time-to-digital converters of a
direct time-of-flight sensor. It is built on IHP SG13G2 from sg13_lv devices only. The core is a
feed-forward ring of five resistor-loaded NMOS stages. Each stage is driven from the previous node
by a direct device and from the node two back by a forward device twice as wide (alpha = 2). At
alpha near 2 the wanted 72-degree mode starts at a gmR of 0.76, while the reverse 144-degree mode
would need about 5, so the ring starts in the wanted mode. A PMOS in triode beside each load
lowers the load resistance as the control voltage rises, and so tunes the ring. Each node drives
one AC-coupled, self-biased CMOS buffer, and every buffer drives a 30 fF load.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - vctrl
     - in
     - Control voltage, 0.2 to 0.9 V. The frequency rises with vctrl. Gates only, so the pin
       draws no DC current and can be a loop-filter node.
   * - iref
     - in
     - Reference current, 100 uA into the pin from a source at vdd.
   * - out0 to out4
     - out
     - CMOS clock phases, each for a 30 fF load. out[j+1] rises 72 degrees after out[j].
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 85
     - worst-case speed (high R and C)
   * - slow_cold
     - ss
     - 1.08
     - -20
     - worst-case speed
   * - fast
     - ff
     - 1.32
     - -20
     - best-case speed (low R and C)

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 30 50

   * - Block
     - Ports
     - Contents
   * - fro_stage
     - prev prev2 out vtune vdd vss
     - direct NMOS 6 um (4 fingers of 1.5 um), forward NMOS 12 um (8 fingers), rppd load of 4.8
       squares as two 0.5 um bars in parallel, tuning PMOS of 12 fingers of 1 um, all at
       l = 0.13 um
   * - fro_core
     - p0 p1 p2 p3 p4 vtune vdd vss
     - five stages in a ring; drawn (``layout/fro_core.py``), and every bench simulates its
       extracted netlist
   * - fro_tune
     - vctrl iref vtune vdd vss
     - NMOS cascode mirror from iref, a source-degenerated NMOS pair (rppd between the sources,
       tails copied from iref) and a PMOS-input leg for the low range, summed through a PMOS fold
       and a drain-matched 1:2 sink mirror into a diode-connected replica of one tuning finger,
       with a 0.25 uA floor; small standing currents in the fold and the sink keep every node of
       the path biased at both ends of the range, so a 0.1 V control step settles within 31 ns
   * - fro_buf
     - in out vdd vss
     - cap_cmim coupling (37 fF), a self-biased slicer (1.56/2.73 um) with an rhigh feedback
       resistor and two gain stages, then a second cmim (about 140 fF), a second self-biased
       inverter (4.6/8.42 um) and a predriver, then a third cmim (about 55 fF) into the driver for
       30 fF (5.67/9.58 um), held at its own trip point by an rhigh from its output, so the outputs
       stay centred near vdd/2 where they cannot reach the rails; 4.6 to 5.9 fF of input load over
       the corners (bench ``inload``)
   * - fro_top
     - vctrl iref out0 out1 out2 out3 out4 vdd vss
     - the above; out[j] is the buffer of p[-j mod 5]. Each buffer input joins its core node
       directly, so every figure holds with the buffer input placed on its node's bus and no wire
       between them beyond the 0.5 fF inside the buffer. Wire there loads the ring and lowers the
       top of the range, which has 5% to spare over 8 GHz at tt

How it tunes
------------

The tuning devices copy the gate-source voltage of a diode-connected replica of one tuning finger
in fro_tune, with their sources at vdd, so their gate drive follows the replica current and not the
supply. Their source-drain voltage does grow with the supply, because the ring's node level rises
less than vdd, so at a high supply they sit nearer saturation and conduct less. The top of the
range therefore falls as the supply rises: with slow devices and wcs passives it is 8.58 GHz at
1.08 V, 7.77 GHz at 1.2 V and 7.35 GHz at 1.32 V (85 C, crossings below), under the 8 GHz of
tune_high at the two higher supplies. The replica is fed through a low-compliance NMOS mirror,
which lets vtune fall to about 0.1 V and keeps the tuning devices in triode at the top of the
range. The replica current sets the frequency. At 100 uA the ring alone, with 20.5 fF on every node
for the drawn core's wiring and a buffer input, runs at 7.72 GHz at tt, 7.79 GHz at slow, 7.67 GHz
at slow_cold and 8.69 GHz at fast, with gmR of 1.42, 0.93, 1.02 and 1.79 (``design/ring.py
--current 100u --load 20.5f``). This is an estimate on the netlist with a plain load to ground; the
tuning bench on the drawn core reads 8.43 to 9.26 GHz at 0.9 V (results below).

Results
-------

Every figure below names its view. "Extracted core" means the drawn core extracted with its
wiring capacitance, with fro_tune and the buffers simulated from their netlists; "schematic" is a
block from its netlist alone; "model" is the real-number model with its parameters from block
runs on the extracted core; an "estimate" is built from several runs and says how. Unless a figure
names another run, it comes from the whole run ``signoff run signoff/fro.toml`` of 2026-12-26 on
the present design. That run's last line read SIGNOFF FAIL only because the pending list still held
a mismatch row under which nothing failed; with that row removed, CI's run of the same
configuration reads SIGNOFF OPEN. Frequencies are taken at core node p0, duty and spacing at the
buffer outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - slow
     - slow_cold
     - fast
   * - frequency at 0.2 / 0.9 V (GHz)
     - extracted core
     - 4.43 / 8.43
     - 3.73 / 8.58
     - 3.46 / 8.69
     - 5.35 / 9.26
   * - smallest rise between control points (GHz)
     - extracted core
     - 0.100
     - 0.133
     - 0.084
     - 0.120
   * - highest control at which every output reaches 10% and 90% of vdd
     - extracted core
     - 0.9 V
     - 0.4 V
     - 0.4 V
     - 0.9 V
   * - duty, where the outputs toggle (%)
     - extracted core
     - 49.9 to 50.2
     - 50.0 to 50.3 (0.2 to 0.5 V); 44.5 at 0.6 V
     - 51.0 to 52.4 (0.2, 0.4 and 0.5 V); 39.4 at 0.3 V
     - 49.8 to 50.2
   * - phase spacing, where the outputs toggle steadily (deg)
     - extracted core
     - 70.6 to 73.1
     - 70.2 to 74.7 (0.2 to 0.6 V)
     - 68.0 to 78.3 (0.4 and 0.5 V)
     - 70.7 to 73.2
   * - start-up at 0.2 / 0.9 V (ns, at most 2)
     - extracted core
     - 1.33 / 1.71
     - not locked within the 3 ns run at either point
     - not locked within the 3 ns run at either point
     - 0.71 / 0.68
   * - growth of the 144-degree mode (at most 1)
     - extracted core
     - 0.15 to 0.18
     - 0.17 to 0.24
     - 0.14 to 0.15
     - 0.23
   * - buffer input load at 0.9 V (fF)
     - extracted core
     - 5.3
     - 4.7
     - 4.6
     - 5.9
   * - buffer bias-loop phase margin (deg)
     - schematic (buffer alone)
     - 69.7
     - 69.1
     - 68.8
     - 73.7
   * - settling of vtune after a 0.1 V step (ns)
     - schematic (fro_tune)
     - 27.4
     - 30.6
     - 25.2
     - 26.2
   * - frequency at 0.55 V, model / ring (GHz)
     - model / extracted core
     - 6.017 / 5.849
     - 6.216 / 5.694
     - 6.188 / 5.561
     - 6.404 / 6.544
   * - model error at 0.55 V (%, at most 10)
     - model
     - +2.87
     - +9.16
     - +11.27
     - -2.14
   * - gmR over the eight control points (1.2 to 2.6)
     - model
     - 1.255 to 1.411
     - 0.892 to 1.220
     - 0.967 to 1.361
     - 1.377 to 1.554
   * - swing at p0 at 0.55 V, describing function / ring (V p-p)
     - model / extracted core
     - 0.991 / 0.816
     - 0.746 / 0.693
     - 0.782 / 0.737
     - 1.104 / 0.829

At slow and slow_cold the outputs reach 10% and 90% of vdd only up to 0.4 V control. Above it the
driver, held at its own trip point, keeps them toggling about vdd/2 with a shrinking swing (0.20 to
0.88 V at slow and 0.5 V, 0.43 to 0.66 V at slow_cold and 0.5 V) until they sit near mid-supply:
from 0.7 V up at slow (0.50 to 0.55 V) and from 0.6 V up at slow_cold (0.55 to 0.57 V). There the
duty is printed as the time above vdd/2 and the spacing is not measured; at slow and 0.6 V the
outputs still toggle, between 0.46 and 0.60 V, at 44.5 to 45.4% duty. This is the slow-corner limit
of the buffer in sg13_lv at 1.08 V, recorded with its analysis in ``doc/failures.rst`` (slow
corners). At slow_cold and 0.3 V the drawn core's period alternates from cycle to cycle (270 to 291
ps over the last 4 ns), so out1 skips edges (39.4 to 41.6% duty; ``doc/failures.rst``, period
doubling). At slow_cold and 0.2 V the outputs' spacings alternate from cycle to cycle, from 52 to
82 deg between out0 and out1, so that point has no steady spacing either; a scratch run of the whole
circuit that saves every core node shows the core's node delays there alternating by at most 1.5
ps, and the buffer in two segments read the same in a scratch run. At tt and 0.9 V
start-up meets 2 ns (1.71 ns): the drawn core runs at 8.43 GHz there, against 9.31 GHz on the
schematic before the core was drawn.

The tt column is typical devices at 1.2 V and 27 C alone. With typical devices at 1.08 V, slow
devices at 1.2 V and fast devices at 1.08 V the outputs stay short of 10% and 90% of vdd at the top
of the range (crossings below). Duty and spacing read met there because the driver keeps the outputs
centred near vdd/2, but the outputs give no CMOS levels (pending row output-levels). A self-biased
sg13_lv inverter loaded by its own copy has a unity-gain frequency of 7.0 GHz with typical devices
at 1.08 V and 8.25 GHz with slow devices at 1.2 V and 85 C, against 11.0 GHz at tt, so the buffer
cannot restore the levels there, as at the slow corners (crossings below, and ``doc/failures.rst``,
outputs lose the clock at low supply).

The frequency lost to the drawn core's wiring at slow and 0.9 V is 18.6%: the same netlist without
wire reaches 10.55 GHz (``signoff sim signoff/fro.toml tune --corner slow --schematic``, 2026-12-25)
against 8.58 GHz extracted. The plan's budget was 10%. The load was trimmed from 6 to 4.8 squares
to keep 8 GHz at every corner (``doc/failures.rst``, extraction loss).

Supply power at tt and 8 GHz is 16.09 mW (extracted core): 8.26 mW in the core, 7.48 mW in the
five buffers with their 30 fF loads and 0.36 mW in the bias with its 100 uA reference (bench
``power``, each block on a supply of its own; 8 GHz is reached at 0.80 V control).

The mismatch spread of the phase spacing at tt and 8 GHz (extracted core, 30 samples, bench
``mismatch``) is 1.12, 1.12, 1.60, 1.58 and 1.58 ps for the pairs out0-out1 to out4-out0, against
2 ps. Before the core was drawn the five read 1.28 to 1.62 ps. Runs that draw
mismatch in one part only (the other part's devices at the kit's mm_ok=0, each followed by an idle
copy so that every other device draws the same numbers; ``signoff sim signoff/fro.toml mismatch
--corner tt`` in scratch copies of the project, on the schematic core before it was drawn) put the
core's share at 0.36 to 0.48 ps and the buffers' at 1.66 to 2.17 ps before the buffer's resize,
and at 1.27 to 1.85 ps after it. These split runs were not repeated on the drawn core or with the
present driver.

The table that signoff printed for the whole run, with the worst value of every row at each
corner, follows.

.. include:: results.rst

Model
-----

``model/fro.sv`` is a real-number SystemVerilog model of the ring, run in Icarus. It carries the
wanted 72-degree mode and the reverse 144-degree mode as an envelope and a phase each, and gives
the five node voltages on a 0.1 ps step. Its equations are those of the linear model:

* frequency f = x(alpha) / (2 pi R_eff C), with x(2) = 1.625 and C the node capacitance in the
  wanted mode;
* growth of each mode (gmR Re H - 1) / (R_eff C), which is (1.309 gmR - 1) / (R_eff C) for the
  wanted mode at alpha = 2 and (0.191 gmR - 1) / (R_eff C) for the reverse mode;
* R_eff = 1 / (1/R + g_tune(vctrl)), the load with the tuning devices off in parallel with the
  tuning conductance at the control voltage;
* the swing from the describing function of square-law devices with cutoff. A square law alone
  does not compress (its fundamental gain rises beyond an amplitude of vov), so the limit comes
  from the fall of the node level as the devices' mean current grows with the swing. Where that
  gives no limit below half the supply, the rails hold the swing.

Bench ``model`` takes the parameters from block runs at the same corner, on the extracted core
with fro_tune and the five buffers (each loaded with 30 fF). The ring's operating point is found
first; then the five nodes are held at their levels by voltage sources, and AC runs from 1 to 15
GHz drive one node at a time (the node admittance matrix) and then all five 72 degrees apart, in
the wanted direction and in the mirrored one. The two directions are averaged, which keeps the
capacitive part and cancels the transconductance. R_eff is the real part of a node's own
admittance, gm the real part of the admittance from the previous node, alpha the ratio of the
forward to the direct one, and vov = 2 I_D / gm with I_D from an operating point with the direct
device's gate at ground. Each figure is taken at the frequency that the figures themselves predict
and averaged over the five stages; the stages differ by less than 0.1% in G and 0.45% in C. R is
the node conductance with vtune at vdd, at 0.55 V control.

The bench then runs the model at nine control points (0.2 to 0.9 V and 0.55 V) and the transistor
circuit (bench conditions as in ``tune``, 5 ns from a 1 mV kick, the last 2 ns measured at p0) at
0.55 V, and prints f_err_pct for model_match and gmR at the eight control points for
gain_window.

The model's frequency at 0.55 V is within 3% of the ring at tt and fast and reads 9.2% high at
slow and 11.3% high at slow_cold, where model_match misses (results above). Once the ring swings,
its node level sits 0.06 to 0.19 V below the operating point at which the block figures are taken,
and the tuning devices, nearest saturation at the slow corners, conduct less there. The record of
this, with three attempts to move the figures to the running level, is in ``doc/failures.rst``
(model reads high at the slow corners). gmR stays inside the window at tt (1.2 V, 27 C) and fast,
and falls below 1.2 at both ends of the range at slow and at the top at slow_cold (gain window,
same document). With typical devices it also falls below 1.2 at 1.08 V, down to 0.962 at 85 C and
0.9 V control (long records below).

The describing-function swing is 6 to 33% above the ring's p-p swing at p0. The square law has no
triode region, so where the swing is large (tt and fast) it overstates it most. The swing is a
cross-check and is not used for the frequency.

Long records
~~~~~~~~~~~~

``make records`` (outside CI) runs bench ``model`` at tt over three supplies and three
temperatures (``signoff sim signoff/fro.toml model --corner tt --at vdd=1.08,1.2,1.32 --at
temp=-20,27,85``, 2026-12-26) and draws the model's tuning curves (0.02 V steps) and start-up
envelopes from the parameters of each point (``doc/model_plots.py``). The same runs compare the
model with the ring at 0.55 V:

.. list-table::
   :header-rows: 1

   * - vdd (V)
     - -20 C
     - 27 C
     - 85 C
   * - 1.08
     - 6.549 / 6.093 (+7.5%)
     - 6.579 / 6.181 (+6.4%)
     - 6.633 / 6.288 (+5.5%)
   * - 1.2
     - 5.917 / 5.705 (+3.7%)
     - 6.017 / 5.849 (+2.9%)
     - 6.170 / 6.041 (+2.1%)
   * - 1.32
     - 5.735 / 5.644 (+1.6%)
     - 5.866 / 5.826 (+0.7%)
     - 6.029 / 6.034 (-0.1%)

Model / ring at 0.55 V in GHz, tt devices. gmR spans 0.962 (1.08 V, 85 C, 0.9 V control) to 1.574
(1.32 V, -20 C, 0.7 V) over these points, and lies below the gain window's 1.2 floor at 1.08 V at
every temperature and at 1.2 V and 85 C (at 0.2, 0.3 and 0.9 V control).

.. image:: model_tuning.png

Model: the frequency against vctrl at tt over supply and temperature. The top of the range falls
as the supply rises. The replica holds the tuning devices' gate-source voltage, so their
conductance does not grow with the supply, and the stage's R_eff at 0.9 V control is 367 to 375
ohm at 1.08 V, 419 ohm at 1.2 V and 27 C, and 453 to 462 ohm at 1.32 V (block figures of the same
runs). At 1.32 V and 85 C the model reads 7.98 GHz at 0.9 V. The transistor circuit there
reads 4.89 to 8.23 GHz with the spacing at 70.70 to 73.17 degrees and the duty at 49.6 to 49.8%
(extracted core, ``signoff sim signoff/fro.toml tune --corner tt --at vdd=1.32 --at temp=85``,
2026-12-26), so 8 GHz holds there for typical devices with 3% to spare (slow devices, how it tunes
above).

.. image:: model_startup.png

Model: the wanted and reverse modes' envelopes after a 1 mV kick at tt, 1.2 V and 27 C. The
wanted mode grows at 11.1 /ns at 0.2 V and 19.3 /ns at 0.9 V and settles at the
describing-function swing; the reverse mode decays from the start.

Phase noise
-----------

The phase noise at 1 MHz offset, at tt and 8 GHz (8.004 GHz at 0.8026 V control), is estimated at
-56.8 dBc/Hz (bench ``noise``, extracted core, in the whole run above). ngspice has no periodic
noise analysis and its devices are silent in transient, so this is an estimate built from two
kinds of run. ``.noise`` of one loaded stage at its operating point (the other four nodes held at
their levels) gives the noise current at the node, and transient runs that inject 0.15 fC into p0
at 16 phases of the cycle give the impulse-sensitivity function. These are combined with the
linear time-variant model of "Oscillator Phase Noise: A Tutorial" (Lee and Hajimiri, IEEE Journal
of Solid-State Circuits, 2000). The noise current is taken at the operating point and not
cyclostationary.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - node noise current, white (at f0) / at 1 MHz
     - 2.40e-22 / 1.69e-20 A\ :sup:`2`/Hz
   * - its split at f0: rppd load, NMOS, tuning PMOS, buffer
     - 5.4, 48.7, 45.5, 0.4%
   * - rppd load against 4kT/R (1288.8 ohm at the operating point)
     - ratio 1.000
   * - 1/f corner of the node noise
     - 69 MHz
   * - node capacitance in the wanted mode, p0 swing, q_max
     - 71.58 fF, 0.826 V p-p, 29.5 fC
   * - Gamma_rms, Gamma_dc
     - 0.409, 0.092
   * - stage noise, white / flicker, at 1 MHz
     - -85.4 / -79.9 dBc/Hz
   * - tuning line (vtune) through the tuning gain, at 1 MHz
     - -56.9 dBc/Hz

The tuning line sets the figure. Its noise (139 nV/rtHz at 1 MHz) is common to all five stages, so
it moves the frequency instead of averaging out over the nodes; through the tuning gain of -14.7
GHz/V it is 23 dB above the stages' own noise. Two thirds of it is the flicker noise of the
diode-connected replica in fro_tune, a single 1 um finger. The stretch row (-75 dBc/Hz) is met by
the stages' own noise (-78.9 dBc/Hz) and missed by the whole estimate. A replica of more fingers
(the cell's rep_fingers parameter, at a proportional current) would lower it; it was not tried
(``doc/failures.rst``, phase noise).

Drawn core
----------

.. image:: layout.png

The core is drawn by ``layout/fro_core.py`` (``make layout``) from the kit's PCells, one
multi-finger NMOS row, one PMOS row, rppd bars and the substrate and well ties, made one at a time
in KLayout. It has two mirrored halves around a field of five Metal3 buses, one per node, with vss
shields outside them. Each half cuts its rows into five half-stages of three columns (a forward
pair, the direct pair, a forward pair) with two dummy fingers at each row end. The lower half
takes the upper half's stages in reverse, so every stage, and every device kind within it, has
its centroid at the array's centre. A node reaches its bus once from each half for each of its
three tap kinds (drain, direct gate, forward gate), so the taps of every node add up to the same
length, and every bus spans the whole array. A tap runs on Metal2 or on Metal4 by the parity of
its slot, so that the two taps sharing a column never run side by side. The split of a node's tap
length between the two layers is therefore not the same on every node (up to 4 um a tap kind
between p0 and p4); the plain field has no order in which every node keeps both its taps on one
layer without two taps of a column meeting. The area is 704 um\ :sup:`2` (22.4 by 31.5 um).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck), LVS (Magic and netgen)
     - clean, ``signoff run signoff/fro_core.toml`` (SIGNOFF PASS)
   * - planted layout fault (forward gates strapped to the wrong bus)
     - caught by lvs in the same run
   * - LU.b and wide-line spacing (``make rules``, ``layout/rules.py``)
     - no violation; farthest N+ point 18.2 um from a substrate tie (limit 20 um)
   * - node capacitance at the operating point, bench ``nodecap`` on the extracted core
     - 57.07 to 57.55 fF at tt, spread 0.82 to 0.84% over tt, slow and fast (budget 1%)
   * - wiring capacitance on every node (extraction, capacitors summed)
     - 15.2 to 15.7 fF

The wiring is far above the 2 fF a node that the schematic carried before the core was drawn. To
keep 8 GHz at every corner the load was trimmed from 6 to 4.8 squares, and the frequency lost to
extraction at slow and 0.9 V is given under the results. The layout's history is in
``doc/failures.rst``.

Crossings
---------

Each block's shortest bench and the tuning bench were run once at the crossings that the
specification's ranges allow beyond the four corners, with ``make crossings`` (``signoff run
crossings/fro_crossings.toml``, outside CI, on 2026-12-26, with the drawn core extracted).
slow_cold is itself the slow and cold crossing. Crossings with resistors and capacitors not named
take them typical.

.. list-table::
   :header-rows: 1

   * - Crossing
     - frequency at 0.2 / 0.9 V (GHz)
     - duty and spacing met up to
     - outputs reach 10% and 90% of vdd up to
     - start-up at 0.2 / 0.9 V (ns)
     - 144-degree growth
     - buffer loop phase margin (deg)
     - smallest rise of the replica current between control points (%)
   * - typical_low: tt devices, 1.08 V, 27 C
     - 4.14 / 8.90
     - 0.9 V
     - 0.5 V (5.65 GHz); 0.49 to 0.59 V at 0.9 V
     - 1.67 / not locked within the 3 ns run
     - 0.16 to 0.25
     - 67.8
     - 4.6
   * - typical_cold: tt devices, 1.2 V, -20 C
     - 4.27 / 8.38
     - 0.9 V
     - 0.9 V
     - 1.13 / not locked within the 3 ns run
     - 0.20 to 0.22
     - 68.9
     - 9.5
   * - slow_nominal: ss devices, 1.2 V, 85 C, wcs
     - 3.94 / 7.77
     - 0.9 V
     - 0.7 V (6.44 GHz); 0.34 to 0.86 V at 0.9 V
     - 1.75 / not locked within the 3 ns run
     - 0.19 to 0.24
     - 69.6
     - 13.8
   * - slow_high: ss devices, 1.32 V, 85 C, wcs
     - 4.18 / 7.35
     - 0.9 V
     - 0.9 V
     - 1.40 / 1.81
     - 0.17 to 0.21
     - 71.3
     - 20.9
   * - fast_cold_low: ff devices, 1.08 V, -20 C, bcs
     - 4.66 / 9.31
     - 0.9 V
     - 0.7 V (8.50 GHz); 0.27 to 0.83 V at 0.9 V
     - 1.05 / not locked within the 3 ns run
     - 0.17 to 0.22
     - 68.1
     - 2.7
   * - fast_low: ff devices, 1.08 V, 27 C, bcs
     - 4.85 / 9.42
     - 0.9 V
     - 0.7 V (8.51 GHz); 0.22 to 0.87 V at 0.9 V
     - 1.02 / not locked within the 3 ns run
     - 0.24 to 0.25
     - 68.8
     - 3.9
   * - fast_hot_low: ff devices, 1.08 V, 85 C, bcs
     - 5.08 / 9.51
     - 0.9 V
     - 0.7 V (8.51 GHz); 0.22 to 0.89 V at 0.9 V
     - 1.19 / not locked within the 3 ns run
     - 0.16 to 0.20
     - 69.8
     - 5.7
   * - slow_bcs: ss devices, 1.08 V, 85 C, bcs
     - 4.43 / 9.43
     - 0.5 V (5.82 GHz); outputs near 0.55 V from 0.7 V up
     - nowhere; 0.38 to 0.71 V at 0.2 V
     - not locked within the 3 ns run at either point
     - 0.16 to 0.17
     - 69.7
     - 3.7
   * - fast_wcs: ff devices, 1.32 V, -20 C, wcs
     - 4.59 / 8.54
     - 0.9 V
     - 0.9 V
     - 1.03 / 0.74
     - 0.23 to 0.25
     - 79.5
     - 17.9

The core starts in the wanted mode at every crossing, tunes monotonically and stays below 6 GHz at
0.2 V control, the buffer's loops keep their margin, and the tuning bias stays monotonic. Duty and
spacing hold at every crossing but slow devices with bcs passives, the slow-corner limit. The
misses are the outputs' levels at the top of the range (results, above); start-up at 0.9 V, not
locked within the 3 ns run with typical devices at 1.08 V and at -20 C, slow devices at 1.2 V and
fast devices at 1.08 V, where the outputs at the top of the range stay short of 10% and 90% of vdd
or, with typical devices at -20 C, reach 90% of vdd only in the cycle from 2.67 ns, their high level
still rising; and the top of the range at high supply with slow devices (how it
tunes, above). These
misses stand in the pending list, and the attempts to mend them are in ``doc/failures.rst``.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` that signoff applies to a copy of the
project, rebuilds, and runs against the row that must catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - every forward device's gate from the node two stages ahead, in the schematic and the layout
       script (``forward_taps_from_wrong_node.patch``)
     - main_tt (start-up at tt), whole run of ``signoff/fro.toml``
   * - half of every direct device's gates on the forward device's bus, in the schematic and the
       layout script (``direct_gates_from_forward_node.patch``); gm halves and alpha rises to 5
     - not judged by the whole run, which holds a fault only to a row that passes without it,
       while gain_window misses at the slow corners (pending list). At tt, where the row is met,
       a patched copy reads gmR of 0.647 to 0.750 and a model error of 13.89% (``signoff sim
       signoff/fro.toml model --corner tt``, 2026-12-26)
   * - forward gates strapped to the wrong bus in the layout alone
       (``forward_gate_to_wrong_bus.patch``)
     - lvs, ``signoff run signoff/fro_core.toml``

Plots
-----

Each plot is made by ``make plots`` (``doc/plots.py`` and ``doc/layout_plot.py``) from the whole run
named under the results, or by ``make records`` (``doc/model_plots.py``) for the model's plots
above.

.. image:: tuning.png

Extracted core: the frequency at core node p0 against vctrl at every corner, bench ``tune``.

.. image:: spacing_duty.png

Extracted core: the smallest and largest of the five spacings and duties at the outputs, bench
``tune``. At slow and slow_cold the points above 0.5 V are those where the outputs sit near
mid-supply or toggle short of the rails (duty as the time above vdd/2, no spacing), and slow_cold at
0.3 V is the point whose period alternates.

.. image:: startup.png

Extracted core: start-up at tt and 0.9 V, bench ``startup``. The core reaches full swing in the
wanted mode within 0.5 ns; the buffer outputs follow through its common step and lock at 1.71 ns.

.. image:: mismatch.png

Extracted core: the spread of each adjacent spacing over the 30 mismatch samples at tt and 8 GHz,
bench ``mismatch``.

Open items
----------

Every unmet row is listed, with its best figure and its reason, in ``signoff/pending``, which CI
prints: start-up, duty and spacing at the slow corners (and the spacing at slow_cold at 0.2 and
0.3 V), the model's match at slow_cold and the gain window at the slow corners, the plan's
input-load and extraction budgets, the outputs' levels where they stay short of 10% and 90% of vdd,
and at the crossings start-up at the top of the range, duty and spacing with slow devices and bcs
passives, and the top of the range with slow devices at 1.2 and 1.32 V. The stretch rows are printed and gate
nothing: 8.58 GHz at slow against 10 GHz, and -56.8 dBc/Hz against -75 dBc/Hz.
