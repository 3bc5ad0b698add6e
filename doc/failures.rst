Design failures
===============

Each entry is a failure met while building fro, with its cause and the fix. Figures come from the
runs named in the entry.

Tuning device adds current, not conductance
-------------------------------------------

The first stage (direct 4 um, forward 8 um, 3 squares of rppd) with a 2 um tuning PMOS at vtune =
0.1 V raised the ring only from 11.4 to 13.1 GHz at tt. The PMOS pulled the node up, so most of its
current went into the NMOS pair as extra bias rather than into conductance. The fix was a larger
load (6 squares) and a wider tuning device (12 fingers of 1 um), so that the PMOS sets most of the
load conductance at the top of the range. The figures come from exploratory transistor-ring sweeps
of candidate stages, which are not kept in the project.

Gain falls at the slow corner when tuning is fully on
-----------------------------------------------------

With direct 3 um and forward 6 um devices and 10 squares of rppd, gmR at the slow corner and vtune =
0.1 V was 0.88 in an exploratory sweep, barely above the 0.764 the wanted mode needs. The triode
PMOS lowers R, and its current raises the node level, which lowers gm/ID of the NMOS pair. Wider
NMOS devices at lower current density (direct 6 um, forward 12 um) bring it to 1.05 at the slow
corner with 100 uA in the replica (``design/ring.py --corner slow --current 100u``), still below
the 1.2 floor of the gain window. The row stays open (see the pending list).

Linear frequency prediction reads low
-------------------------------------

``design/size.py`` predicts f = 0.2586 / (R C) from small-signal tables. Its gmR agrees with the
transistor ring of ``design/ring.py`` within 0.01 at every corner, but at 100 uA in the replica it
reads 5.93 instead of 8.77 GHz at tt, 7.28 instead of 8.50 at slow and 5.46 instead of 9.69 at fast.
The error grows with gmR (1.04 at slow, 2.02 at fast). The wanted mode's threshold wRC of 1.625
holds only near gmR = 0.764, and at gmR near 2 the stages swing 0.9 V and run well above the linear
estimate.

The model bench closed most of this gap without large-signal runs. It takes R_eff from the node's
own admittance at the frequency that the figures predict, so the gds of both NMOS devices and the
buffer's input are in it, and C with the five nodes driven 72 degrees apart. On the drawn core it
reads within 3% of the ring at mid control at tt and fast. The remaining error at the slow corners
is the next entry.

Full-scale tuning current followed the corner
---------------------------------------------

The first tuning bias set the replica current at 0.9 V to (0.9 V - V_GS) / R, which came out at
148 uA at tt, 96 uA at slow and 214 uA at fast (bench ``tunebias``). In the tuning bench, with an
early stand-in for the buffers, the ring then spanned 3.96 to 8.78 GHz at slow and 5.95 to 14.57
GHz at fast. With the replica fed from a fixed 100 uA instead, the ring runs at 8.77, 8.50, 8.31 and
9.69 GHz at tt, slow, slow_cold and fast (``design/ring.py --current 100u``), so the spread came
from the bias and not from the ring. The fix replaced the NMOS leg with a source-degenerated NMOS
pair whose two 11 uA tails are copies of the reference. The pair's V_GS cancels, and at 0.9 V it is
fully steered, so the top current is a copy of iref. The replica current at 0.9 V is now 107, 99,
101 and 117 uA at tt, slow, slow_cold and fast (bench ``tunebias`` at each corner). A first cut
that kept a small NMOS leg beside the pair, for slope at the top, still spread to 140, 106, 110 and
153 uA, so the leg was removed. The pair's rounding near full steering keeps the last step at 2.4%
or more in frequency.

Sink mirror lost its copy at low vtune
--------------------------------------

At the top of the range vtune falls to 0.06 V at the slow corners, so the output of the 1:2 sink
mirror runs in triode. With a diode input the copy fell to 1.18 at 0.9 V at slow. The input drain
is now held at vtune by a level-shift loop (xshift on vtune, xsense on the input, at equal current
density), and the copy stays near 2 at every corner. With 1 um level-shift devices the input sat 5
mV above vtune at slow, which cost 5% of the current, so they were made 4 um long. That made the
loop slow (see the entry on settling below), and they are now 0.5 um long with matched drains. The loop's bias first
leaked into the floor, where the loop cannot hold (9.6 uA in the replica at 0.2 V at fast), so
xshift now sinks twice the bias of xsense, which cancels it, and a separate 0.25 uA source sets the
floor. The replica current at 0.2 V is 4.0 to 7.7 uA over the corners (bench ``tunebias``).

Triode margin of the tuning devices at the top
----------------------------------------------

The ring needs about 100 uA in the replica for 9 GHz at tt. One 1/0.13 um finger then needs a
V_SG of 0.94 V at tt and 0.87 to 0.93 V at fast, so vtune is 0.24 V at tt and 0.42 V at fast. The
DC triode margin at 0.9 V is +0.08 V at tt, +0.22 V at slow, +0.19 V at slow_cold and -0.07 V at
fast, against a budget of 0.1 V (exploratory runs of fro_tune driving the ring, not kept). Reaching
the budget at tt would take 120 to 130 uA and about 10 GHz, which the buffers cannot follow. The
budget is not a locked row, and it stays open (see the design review, case R1).

Tuning bias settled slowly at both ends of the range
----------------------------------------------------

Bench ``tunebias`` steps the control in 0.1 V steps from 0.2 to 0.9 V and back and prints the
worst time for vtune to settle within 1% of its change. With the first tuning bias it read
549 ns at tt, 713 ns at slow, 583 ns at slow_cold and 450 ns at fast, against a 50 ns budget
(design review, case R15). Mid-range steps took 20 to 50 ns. Two nodes were slow. At the bottom of
the range the NMOS pair leaves the fold mirror 60 nA or less, so its 58 fF of gate charged through
about 0.15 uS, a time constant near 0.4 us. At the top at the slow corners the sink mirror runs in
triode at 0.06 V, where its gate moves sum and vtune almost alike, so the level-shift loop kept a
tenth of its gain, and its 4 um long devices and 1 um long mirror put about 0.5 pF on its gate
(about 240 ns). The fix keeps 2 uA standing in the fold mirror and 4 uA in the subtraction mirror,
which cancel in the sum; takes the level-shift bias from the fold mirror, so it rises to 10 uA at
the top; shortens the sink mirror to 0.25 um and the level-shift devices to 0.5 um, with a stacked
diode and a cascode so that both sides of the level shift see the same drain voltage; and makes
xsense 7.5% wider than half of xshift, which holds sum a few mV above vtune at the top. settle_ns
now reads 27 ns at tt, 31 ns at slow, 25 ns at slow_cold and 26 ns at fast, and vtune at 0.9 V is
still 0.05 to 0.06 V at the slow corners (bench ``tunebias`` at each corner). Every point of the
tuning bench still starts from its own operating point.

Floor current too high in the tuning bias
-----------------------------------------

A first draft of the tuning bias drew 12 to 25 uA in the replica at 0.2 V. At these currents the
sink mirror's input and output sit at very different drain voltages, which raised its gain about
1.5 times, and the PMOS leg still carried 0.2 V / R at 0.2 V. The floor current was cut to 0.5 uA
and the twin resistor of the PMOS leg made 20% longer, which brought the replica current at 0.2 V to
5 to 11 uA.

Slow fell below slow_cold at the top of the tuning range
--------------------------------------------------------

With a 1 um long NMOS converter, the replica's V_SG at 0.9 V came out 3 to 6 mV lower at slow than at
slow_cold. That converter's V_GS hardly moves with temperature at 30 uA, while rppd rises 1.5% hot
and the hot sink mirror loses more current near V_DS = 0.08 V. A 0.3 um long converter, whose V_GS
falls 20 to 35 mV from -20 to 85 C, gave a 10 mV margin.

Phase buffer cannot restore CMOS levels at the top of the range
---------------------------------------------------------------

The first buffer kept its input load under 2.5 fF, so its slicer was one 0.5/1.0 um finger pair and
the chain tapered 1, 2, 4, 8 fingers to 30 fF. Its output reached the rails only up to 4 GHz at tt
and 6 to 8 GHz at fast, and never at the slow corners. A self-biased inverter driving a copy of
itself has a gain of 1.0 at 8 GHz at tt and 0.6 at slow. The input budget had been set for a 25 fF
node, where the node carries 50 to 60 fF, so the slicer may be about twice as large. Even so, an
ideal square input into a three-stage chain (4, 8 and 16 um NMOS, P/N = 1.6) into 30 fF reaches
the rails at 8 GHz but only 82% of the swing at 10 GHz at tt. The fanout-of-one inverter delay is
36 to 40 ps at tt and about 60 ps at slow (``design/tables/inverter.csv``), so rail-to-rail
outputs at 8 GHz at the slow corner are beyond an inverter chain in this PDK.

Tapered chains lose their edges at 9 GHz
----------------------------------------

The second attempt kept one coupling network and tapered the chain more gently, with every device
in an even number of fingers so that neighbours share a drain. Driven by a 9.1 GHz sine of 0.44 V
amplitude with 3% second harmonic at tt, a chain with a fanout of 1.3 or more per stage lost swing
within three stages. Fanouts of 1.1 to 1.2 kept the swing, but every such chain drifted and lost
its edges within 4 to 6 ns. The slicer's feedback holds the mean of its output at its input's DC
level, which is not the trip point of the next stages once the waveform is not symmetric, and the
DC-coupled chain turns that offset into ever shorter pulses until one is lost. A resistor of 5 to
16 kOhm across each later stage, to hold every node at its own trip point, did not stop the drift.
These were scratch runs of one buffer with an ideal source, not kept in the project.

Buffer re-centred in two segments misses start-up at the top of the range
-------------------------------------------------------------------------

The third attempt, whose two segments ``ip/fro_buf.sp`` keeps with later sizes and a driver behind
a coupling of its own (entry at the end), cuts the chain after three stages with a second
cmim and a second self-biased inverter. In steady state it works over the whole range at tt and
fast: duty 46.4 to 50.5% and spacing 71.99 to 72.01 degrees from 4.73 to 9.38 GHz at tt (bench
``tune`` in the run named in the datasheet). It fails start-up at tt and 0.9 V. The core's node
level falls from 0.74 V at the operating point to a mean of 0.62 V once it swings, three times the
drop the plan allowed for (design review, case R7). Both coupling networks pass that step on and
settle in about 1 ns each, and at 9 GHz the chain needs its input centred within a few tens of
millivolts, so the outputs stay near one rail until well after 2 ns. Biasing the second segment
from a diode-connected replica instead of its own output settles faster but cost the duty
correction of the feedback (15.6% duty at tt in bench ``tune``). Shorter feedback resistors load
the slicer and cut its gain (scratch runs of the start-up deck, not kept).

At the slow corners the buffer of that time followed the core only to about 4.8 GHz at slow and not at all at
slow_cold, even at 3.6 GHz (bench ``tune``, node p0 against out0 at each control point). The
slicer's trip point there is 0.547 V (bench ``bufloop``), where cold slow devices carry little
current. The core itself reaches 8.93 GHz at
slow and 0.9 V. Restoring CMOS levels at 8 GHz and above at these corners needs a faster first
stage than a self-biased inverter, for example a resistor-loaded NMOS stage like the core's ahead
of the inverters, which changes the plan. The rows stay open (see the pending list).

Buffer cannot follow the top of the range at tt
-----------------------------------------------

The fourth attempt looked for a buffer that locks within 2 ns at tt and 0.9 V, where the core runs
at 9.0 GHz in the start-up bench and 9.4 GHz in the tuning bench. It did not find one, and the
present buffer stays. The runs were scratch decks (the start-up deck with a candidate buffer, and
a chain driven by a sine through 700 Ohm for the core node's source), not kept in the project.

The limit is the inverter itself. A self-biased 2/4.4 um inverter at its trip point, loaded by
copies of itself, has a small-signal unity-gain frequency of 11.0 GHz at a fanout of 1, 8.4 GHz
at 1.5 and 6.8 GHz at 2 at tt (AC analysis), so no stage with a fanout above about 1.2 amplifies
at 9 GHz. The second segment of the buffer of that time, driven by an ideal 9.4 GHz sine of 1.0 V p-p,
reached 0.045 to 1.016 V, short of the 1.08 V that t_lock_ns asks for. The plan's bound at slow
(5.5 GHz, design review R27), scaled by the ratio of the fanout-of-one delays at slow and tt (37
and 23 ps), gives about 8.8 GHz at tt, which is where the core runs.

What was tried, each on the start-up deck at tt and 0.9 V:

- An NMOS pair comparing p[k] with p[k+2] (AC-coupled gates, a tail copied from iref, an rppd
  load) ahead of the present slicer. The slicer's gate no longer sees the core's common step, but
  the inverter chain behind it is pinned for about 0.7 ns while the amplitude grows, and the pair's
  output reaches only 0.6 V p-p, against 0.8 V p-p at the core node.
- A star node joining the five slicers' bias resistors, which the five phases hold at AC ground.
  The slicers' gates re-centre within 0.15 ns of the core reaching full swing, but the star's
  resistors load the slicer outputs and the chain loses swing.
- Chains cut into three to five segments, each an AC-coupled self-biased stage and one
  DC-coupled stage, with fanouts of 1.2 to 1.45. In steady state the best reaches -0.05 to 1.25 V
  at 9.0 GHz, but the bias transient of each segment passes to the next, and the outputs lock only
  after 4.4 ns (best of about 200 candidates, none within 3 ns). The same chain misses start-up at
  tt and 0.2 V, where the present buffer locks in 0.89 ns.
- Long DC-coupled chains of fanout 1.2 to 1.3 after the slicer drift to a rail, and a chain of
  self-biased stages only settles at about 0.4 V p-p, because each coupling loses more than the
  stage gains.
- An NMOS pair into a PMOS mirror without a tail, and two chains with cross-coupled keepers at
  ratios of 0.1 to 0.5. The mirror node swings only 0.3 V and its output sits low. The keepers
  latch.

The buffer was then resized against mismatch (slicer 1.56/2.73 um, restoring stage 4.6/8.42 um,
predriver 5.42/9.92 um, second coupling about 140 fF). In bench ``tune`` at tt and 0.9 V its outputs
now reach 0.00 to 1.14 V (worst of five) with 48.2% duty, inside 10 and 90% of vdd. In a 6 ns copy of
the start-up deck it locks after 3.61 ns: the outputs sit low from 0.3 to 1.2 ns while the core's
common step passes the first coupling, sit high to about 1.5 ns, and then their low level falls
from 0.9 V to 0.1 V by 3.5 ns while the core, the first segment and the second coupling's swing
are already steady. At 9.3 GHz the last three stages turn a change of a few tens of millivolts in
the second segment's centre into most of the output swing, so the second coupling's last settling
sets the lock. Seven changes were tried on that deck (scratch runs, not kept):

- the second feedback resistor halved: 3.61 ns, unchanged, so its own time constant is not the
  limit: the second coupling settles through the second gain stage's output as well;
- the second feedback resistor doubled: 3.72 ns; four and eight times: the outputs stay low to the
  end of a 5 ns run, since the coupling keeps the charge it took while the outputs were stuck;
- the first feedback resistor halved: the outputs toggle from 1.0 instead of 1.2 ns, but the
  resistor loads the slicer and the low level settles more slowly (not locked within 5 ns);
- the first segment biased from a diode-connected replica of the slicer instead of its own output
  (10 and 20 kOhm): without the output-referred centring the gain stages lose their edges and the
  outputs stay at one rail;
- the second loop fed back from the output instead of the restoring stage, which centres the
  output's own duty: the outputs swing rail to rail after 1 ns, but the chain divides by three
  (322 ps period) and never locks; with four times the resistance, 3.62 ns;
- the two gain stages 15 to 60% wider: 3.82 to 4.15 ns, since the slicer's edge slows.

The first coupling cannot settle much faster either. Its centring must come from the slicer's own
output, and the resistor that carries it also feeds the inverted slicer swing back onto the gate:
at 20 kOhm the buffer already loads its core node with 144 uS at tt and 0.9 V (bench ``inload``,
whole run of 2026-12-25), against 0.62 mS in the stage's rppd load (``design/tables/rppd.csv``), so a resistor short enough to settle the 0.1 V step at the
gate within a few periods would take much of the ring's gain.

Three further front ends were then built on the start-up deck at tt and 0.9 V, each with its
steady-state figures from benches ``tune``, ``inload`` and ``startup`` in scratch copies of the
project (not kept). None locked within 2 ns:

- An inverter-only comparator of p[k] against p[k+2] after B. Nauta's transconductor (two input
  inverters, diode-connected and cross-coupled inverter loads), both inputs AC-coupled. The
  crossing of its two outputs stays 20.9 to 21.3 ps after the ideal crossing of p0 - p2 through
  the whole step, so the comparator rejects it. But each node now feeds two inputs, so each takes
  about 2.9 fF (5.7 fF a node in all), its gate swings only 0.5 V p-p and the comparator's
  outputs 0.27 to 0.46 V p-p, and no inverter chain behind it grew that swing at 9.3 GHz: every
  chain tried decayed or pinned at a rail (t_lock 3 ns, and no lock in 6 ns runs).
- The same comparator with its inputs on the core nodes directly. Its outputs swing 0.27 to
  0.89 V, the diode loads cannot take up the 0.15 V between the core's level and the inverters'
  trip point without losing that swing (at slow_cold the outputs sit at 0.38 V against a 0.55 V
  trip point), and a DC-coupled chain behind it amplifies the offset about 1.6 times a stage.
  The best build locks at tt and 0.2 V in 0.76 ns and at fast in 0.61 and 1.08 ns, but follows
  the core at tt only up to 0.7 V control (7.8 GHz).
- The common step cancelled at the slicer's gate: five cmim from the core nodes to a star node,
  a self-biased inverter and a cmim into each slicer's gate. The kit's smallest cmim (1.14 um a
  side, about 2.1 fF) already breaks the input-load budget (8.9 fF a node), and even a load-free
  ideal correction, at its best gain, locked only after 2.43 ns, or 2.22 ns when it cancelled the
  second gain stage's common level instead. The best real build locked in 2.01 ns, mostly
  because its load slowed the core from 9.32 to 8.77 GHz, and it cost 0.6 GHz at slow (8.38 GHz).

These runs show where the time goes. After the kick the three DC-coupled stages of the first
segment take several hundred picoseconds to move their mean levels from the operating point to
their running values (the second gain stage from 0.19 to 0.59 V), and the second coupling takes
that change as a wrong charge whatever the first gate does; and in steady state the outputs reach
only 1.14 V against the 1.08 V that t_lock asks for, so the chain has almost no margin left at
9.3 GHz.

On the schematic core, main_tt and startup at tt and 0.9 V stayed at the 3 ns of the 3 ns run. A
buffer that meets the row at 9.3 GHz needs gain that sg13_lv inverters do not have, for example
CML stages ahead of a final inverter, at a power and a plan change not made here. With the drawn
core the top of the range at tt is 8.43 GHz, and the same buffer locks in 1.94 ns there (whole run
of 2026-12-25), so the row is met with little margin.

Model reads high at the slow corners
------------------------------------

Bench ``model`` predicts the frequency at 0.55 V control from small-signal block figures at the
ring's operating point. Against the ring on the drawn core it reads +2.88% at tt, +9.16% at slow,
+11.27% at slow_cold and -2.15% at fast (6.017, 6.216, 6.188 and 6.404 GHz against 5.849, 5.694,
5.561 and 6.544 GHz, ``signoff sim signoff/fro.toml model --corner CORNER``), so model_match misses
at slow_cold. Over the control range the same figures read 10.5 to 14.3% high at slow_cold (bench
``tune`` for the ring) and 1.4 to 6.8% high at tt.

The cause is the node level. Once the ring swings, the mean of every node falls by 0.06 to 0.19 V
below the operating point (slow_cold at 0.55 V: from 0.746 to about 0.63 V), because the devices'
mean current rises with the swing. The tuning PMOS then sees a larger source-drain voltage, closer
to saturation, and its conductance falls. At the slow corners vtune is lowest and the device sits
nearest saturation, so the conductance falls fastest with the level there. Block runs with the
nodes held at the ring's own mean level instead of the operating point predict 5.43 GHz at
slow_cold and 0.55 V (-2.4%) and 8.48 GHz at 0.9 V (-2.5%), which confirms the cause.

Three ways of putting the level into the model were tried in scratch copies of the bench. None is
kept, and the plan's linear model at the operating point stays.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - slow_cold
     - fast
   * - the plan's model, block figures at the operating point
     - +2.9%
     - +9.2%
     - +11.3%
     - -2.1%
   * - block figures at the level that the describing function's bias shift predicts (square law
       with cutoff, shift through R_eff, R and C moved to that level by their slope over 0.1 V)
     - -12.2%
     - -5.0%
     - -8.3%
     - -18.1%
   * - the direct device's measured transfer curve in place of the square law, and the figures
       taken from runs at five node levels
     - -9.6%
     - not run
     - -6.3%
     - -14.2%

Both corrections overshoot where the swing is large, at tt and fast. Neither the square law nor a
transfer curve taken with the drain at its operating level has the triode region that limits the
real stage when its node is low and its gates are high, so the predicted swing and the shift of
the level come out too large. In the third attempt the amplitude ran to its 0.6 V bound at 0.55 and
0.9 V control at tt and fast. A model good to 10% at every corner needs the stage's large-signal
current against both its gate and its drain voltage, which was not tried. model_match stays in the
pending list at slow_cold with its best figure, 11.27%.

Gain window against the frequency at slow
-----------------------------------------

The design review (case R13) asks for gmR about 15% higher at every control point, if the
frequency at slow allows it. With fro_tune driving the ring (``design/ring.py``, all eight control
points at every corner, 5 fF of buffer and wire on every node), the present stage gives gmR of 1.05
to 1.50 at slow, 1.15 to 1.67 at slow_cold, 1.55 to 1.80 at tt and 1.79 to 2.05 at fast, and
8.45 GHz at slow and 0.9 V. Three stages were tried in a scratch copy of the core (``ring.py
--control 0.2 --control 0.9`` at slow, tt and fast):

.. list-table::
   :header-rows: 1

   * - Stage
     - gmR at slow, 0.9 V
     - f at slow, 0.9 V (GHz)
     - f at fast, 0.2 V (GHz)
     - gmR at fast, 0.9 V
   * - present: direct 6 um, forward 12 um, rppd 6 squares, tuning PMOS 12 fingers
     - 1.05
     - 8.45
     - 5.48
     - 1.98
   * - NMOS devices 15% wider
     - 1.18
     - 7.66
     - 5.12
     - 2.12
   * - NMOS devices 15% wider, rppd 7 squares
     - 1.17
     - 7.37
     - 4.67
     - 2.10
   * - tuning PMOS 10 fingers, rppd 5 squares
     - 1.15
     - 8.13
     - 6.13
     - 2.04

Every step toward the 1.2 floor costs about as much frequency at slow as it gains in gmR, because
the node capacitance is 66 to 70% NMOS gate (``design/size.py``) and gmR over RC is set by the
NMOS's own gm/C at the node level. The frequency at slow is already below the 9.0 GHz budget, so
the present stage stays. A regulated core rail remains the plan's fallback. These runs used the tuning bias before its settling
fix; after it, ``make ring`` gives gmR of 1.04 to 1.50 at slow, 1.13 to 1.66 at slow_cold, 1.54 to
1.80 at tt and 1.79 to 2.05 at fast, and 8.54 GHz at slow and 0.9 V.

On the drawn core, with its load trimmed to 4.8 squares (extraction loss, below), bench ``model``
reads gmR of 0.892 to 1.220 at slow, 0.967 to 1.361 at slow_cold, 1.255 to 1.411 at tt and 1.377
to 1.554 at fast over the eight control points. The window is met at the tt corner (1.2 V, 27 C)
and at fast. It is missed at slow at 0.2 and 0.3 V and from 0.6 V up, at slow_cold from 0.7 V up,
and with typical devices at 1.08 V (down to 0.962 at 85 C and 0.9 V, ``make records``). These
figures come from the node's admittance at the operating point, with the gds of both devices and
the buffer's input in R_eff, so they run a little lower than ``design/ring.py``.

Buffer input load against the frequency at slow
-----------------------------------------------

The plan's budget for the load on a core node is 5.5 fF a buffer input in the wanted mode, with at
least 9.0 GHz at slow and 0.9 V on the schematic with the buffers attached (design review, case
R19), so that a 10% extraction loss still leaves 8 GHz. After the resize against mismatch the
buffer's input takes 5.30 fF at tt, 4.72 at slow, 4.67 at slow_cold and 5.85 fF at fast (bench
``inload``, in the running ring at 0.9 V control), and slow runs at 8.98 GHz at p0: both budgets
are missed, by 0.35 fF at fast and by 0.02 GHz. Four slicers were tried (``signoff run
signoff/fro.toml`` whole, or ``signoff sim signoff/fro.toml tune`` at one corner, in scratch copies
of the project):

.. list-table::
   :header-rows: 1

   * - Slicer (NMOS/PMOS um)
     - input load, fF
     - f at slow, 0.9 V (GHz)
     - duty at slow_cold, 0.2 to 0.4 V
     - duty at tt
     - other
   * - 1.56/2.73 (present)
     - 4.67 to 5.85
     - 8.98
     - 54.1 to 54.8%
     - 48.2 to 50.1%
     - start-up at slow and 0.2 V 1.88 ns; mismatch 1.62 ps
   * - 1.40/2.46
     - 4.32 to 5.28
     - 9.002
     - 58.1 to 60.8%
     - 47.9 to 50.1%
     - start-up at slow and 0.2 V 2.12 ns (6 ns copy of the deck); mismatch 1.69 ps
   * - 1.40/2.62
     - not run
     - not run
     - outputs short of the rails from 0.2 V
     - 49.5 to 50.6%
     -
   * - 1.40/2.30
     - not run
     - not run
     - 53.1 to 54.2%
     - 43.3 to 49.9%, outside 45 to 55% at the top
     -

A smaller first coupling (31 instead of 37 fF, present slicer) gained nothing (8.976 GHz). Near its
speed limit the chain turns a small change of the slicer's edge or ratio into several percent of
duty, and no ratio of the narrower slicer keeps both tt and slow_cold inside 45 to 55%. The
narrower slicer would meet both budgets, but it moves the locked duty row out of its limits at
slow_cold from 0.2 to 0.4 V and start-up at slow and 0.2 V past 2 ns, where the present one meets
them; 8.98 GHz less 10% is still 8.08 GHz. The present slicer stays, and the two budget rows of the
project's own (input_load, f_slow_loaded) stand open in the pending list with these figures.

Slow corners: record of the two-segment buffer
----------------------------------------------

The plan states the slow corners as a limit of sg13_lv at 1.08 V (design review, cases R10 and R16
to R27). The best figures there of the buffer in two AC-coupled segments, before its driver was put
behind a coupling of its own (entry at the end), from bench ``tune`` in the whole run of
``signoff run signoff/fro.toml`` of 2026-12-25 (each control point measured over the last 1.5 ns
of an 8 ns run; output levels are the worst of the five outputs), are:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
   * - frequency at p0, 0.2 to 0.9 V (GHz)
     - 3.87 to 8.98
     - 3.53 to 9.01
   * - core swing at p0 (V p-p)
     - 0.61 to 0.76
     - 0.66 to 0.81
   * - highest control at which every output reaches 10% and 90% of vdd (rail_control_v)
     - 0.4 V (4.63 GHz)
     - 0.4 V (4.14 GHz)
   * - outputs at that point and below (V)
     - -0.06 to 1.15 at 0.2 V, -0.05 to 1.13 at 0.4 V
     - -0.07 to 1.16 at 0.2 to 0.4 V
   * - duty where the outputs cross vdd/2
     - 50.4 to 50.5% (0.2 to 0.4 V)
     - 54.1 to 54.8% (0.2 to 0.4 V)
   * - spacing where the outputs cross vdd/2
     - 71.93 to 72.04 deg (0.2 to 0.4 V)
     - 71.78 to 72.45 deg (0.2 to 0.4 V)
   * - at 0.5 V
     - 5.65 GHz; outputs between 0.52 and 1.12 V, 80 to 98% above vdd/2
     - 5.39 GHz; two outputs stopped, the others between 0.75 and 0.83 V, 72 to 100%
   * - above 0.5 V
     - outputs at vdd (100%) from 0.6 V (6.73 GHz) up
     - outputs at 0 V (0%) from 0.6 V (6.66 GHz) up

The resized buffer adds slow_cold from 0.2 to 0.4 V to what the buffer before it reached (slow up
to 0.4 V, slow_cold nowhere). At slow_cold the slicer's trip point is 0.547 V (bench ``bufloop``),
where Vtn + abs(Vtp) is close to the 1.08 V supply, so the self-biased inverter conducts little.

``design/buffer_speed.py`` (``make speed``) estimates each stage from the device tables: input and
load capacitance, fanout, on-current, time constant, the small-signal unity-gain frequency at the
trip point, the on-current slew limit, and the swing that survives at 8 GHz from the core's swing.
For the present buffer it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - weakest stage
     - its fanout
     - its unity-gain frequency (GHz)
     - range over the six stages (GHz)
     - slew limits (GHz)
   * - tt
     - second gain stage, into the second coupling
     - 1.91
     - 4.88
     - 4.88 to 8.78
     - 8.5 to 15.3
   * - slow
     - the same
     - 1.93
     - 2.37
     - 2.37 to 4.05
     - 6.7 to 11.5
   * - slow_cold
     - the same
     - 1.93
     - 1.34
     - 1.34 to 2.29
     - 6.9 to 11.8

The estimate is a small-signal one and reads low: the buffer follows to 9.3 GHz at tt and to 4.63
GHz at slow, above its unity-gain figures, because a large input drives each stage past its linear
range. No stage-by-stage estimate promises more than the 5.5 GHz that the design review's bound run
found with power ignored (case R27), so no further buffer was drawn for the slow corners. The rows
duty, phase_spacing and startup at slow and slow_cold stay open (see the pending list). With the
present driver (entry at the end) the outputs at slow and slow_cold still reach 10% and 90% of vdd
only up to 0.4 V control; above it they toggle about vdd/2 with a shrinking swing and sit near
mid-supply from 0.7 V at slow and 0.6 V at slow_cold, and the duty at slow_cold at 0.2, 0.4 and 0.5
V comes to 51.0 to 52.4% (39.4 to 41.6% at 0.3 V, where the period alternates) (whole run of
2026-12-26 on the present design, last 4 ns of 14 ns).

Wiring of the first drawn core took 37 fF a node
------------------------------------------------

The first layout put all five stages in one NMOS row, one PMOS row and one resistor row of 30
columns, with the columns of each stage interleaved in the pattern ABCDEEDCBA and a field of five
Metal3 buses between the rows, 0.3 um apart, reached by two Metal2 straps a column. It was DRC and
LVS clean, but the extraction (``signoff extract signoff/fro_core.toml``, capacitors summed on
each node) gave 36.3 to 37.6 fF of wiring on every node, most of it between straps and buses of
different nodes at 0.3 um spacing, against the 2 fF the schematic had estimated. The core was
redrawn as two mirrored halves of five half-stages each around the bus field, so that a stage's
three drains join locally and a node reaches its bus through six taps instead of eighteen. That
brought the wiring to 16.7 to 17.1 fF, and the frequency at slow and 0.9 V from 9.47 GHz on the
schematic to 7.74 GHz (bench ``tune`` at slow with the drawn core, ``signoff sim``), an 18% loss.

Taps into the field were then split between Metal2 and Metal4, so that the two taps sharing a
column never run side by side, and the substrate and well ties moved from full-length strips to
the row ends (the rows are 18 um long, inside the 20 um of LU.b), which brought the PMOS row 1.25
um and the resistors 2.65 um nearer to the NMOS row. The wiring fell to 15.2 to 15.7 fF and the frequency rose to 7.95
GHz. Moving the buses apart or closer (0.8 to 1.6 um pitch) changed the wiring by less than 0.6 fF,
because the rest sits in the devices' own strips, the drain bars, the gate straps and the PMOS
side. The load was then trimmed (the last entry).

Period doubling at slow_cold and low control
--------------------------------------------

With 5.8 squares of load, bench ``tune`` at slow_cold and 0.2 V control showed the drawn core's
period alternating from cycle to cycle, by 4 ps after 3 ns and 157 ps at 8 ns, and its post failed
with "p0 not steady". The schematic core of the previous whole run shows no alternation (0.3 ps at
most at every corner). Copies of that run with the extracted capacitors edited showed two causes
together. The buses side by side couple ring neighbours by 2.3 to 3.2 fF, except p4 and p0 at the
field's two edges (1.5 fF); with those capacitors moved to ground the alternation stayed under 5
ps, and adding the missing 1.6 fF between p4 and p0 did not stop it. It also grows without any
coupling (2.6 ps at 8 ns with every capacitor of the nodes moved to ground, 0.8 ps for the
schematic core with 15 fF to ground on every node): the core is near this edge where its gain is highest, at slow_cold and
low control, and more node capacitance pushes it over.

A vss shield between every two buses and the half-stages in the order 0, 2, 4, 1, 3, so that no
ring neighbours sat side by side, cut the growth to 7.1 ps at 8 ns but cost 2.6 fF of effective
load and 0.3 GHz at slow. The load trim to 4.8 squares (next entry) lowers the gain by 20% at
every point, and with it the plain field is steady at 0.2 V (0.1 ps) at slow_cold, so the plain
field was kept for its lower load. At slow_cold and 0.3 V the alternation still grows, from 0.2 to
2.1 ps over the last 6 ns of the run, and the outputs' spacing is not steady there; the point
prints no spacing (see the pending list).

Extraction loss at the slow corner
----------------------------------

With the wiring above, 6 squares of load gave 7.95 GHz at slow and 0.9 V, and 5.8 squares 8.04
GHz, with 8.0 GHz at tt missed (7.96 GHz with 5.1 squares and the shielded field). That also left
the mismatch bench's search for 8 GHz at the top of the range at tt, where the spread reached
2.00, 2.01 and 2.29 ps on three pairs (the whole run with 5.1 squares), and 2.03 and 2.39 ps on
two pairs with 4.8 squares in the shielded field (``signoff sim signoff/fro.toml mismatch
--corner tt``). The load is now 4.8 squares, which raises the top of the
range by about a third of the change at every corner. The trim lowers gmR by 20% at every point,
further below the gain window's floor at slow, and start-up at slow and 0.2 V, met on the
schematic at 1.88 ns, takes longer than the 3 ns run. On the schematic without wire, the same core
reaches 10.55 GHz at slow and 0.9 V (``signoff sim signoff/fro.toml tune --corner slow
--schematic``); the drawn core's figure is in the results, and the plan's 10% budget for the
extraction loss is not met.

Phase noise set by the tuning line
----------------------------------

Bench ``noise`` estimates -56.8 dBc/Hz at 1 MHz offset at tt and 8 GHz against the -75 dBc/Hz
stretch row. The stages' own noise gives -78.9 dBc/Hz (white -85.4, flicker -79.9). The rest is
the noise on vtune, 139 nV/rtHz at 1 MHz, which is common to the five tuning devices and so moves
the frequency through the tuning gain of -14.7 GHz/V. Two thirds of it is the flicker noise of the
replica in fro_tune, a single finger of 1 by 0.13 um, and most of the rest comes from the sink
mirror (xxa, xxb) and the fold mirror (xpa) that feed it. A replica of N fingers at N times the
current lowers the vtune noise by about N in power. A low-pass filter on vtune cannot reach 1 MHz,
because the tuning path must settle to 1% within 50 ns, which keeps its corner above about 15 MHz.
The replica was not changed, since the row is a stretch row.

Outputs lose the clock at low supply with typical devices
---------------------------------------------------------

The self-biased inverters of the buffer lose speed as the supply falls, while the core's top of
the range rises (next entry). With typical devices at 1.08 V and 27 C the outputs follow the core
up to 0.6 V control (6.73 GHz at p0) and sit at vdd from 0.7 V (7.81 GHz) up, where the top of the
range is 8.90 GHz. With slow devices at 1.2 V they follow up to 0.8 V control and lose the clock at
0.9 V (7.77 GHz at 85 C, duty 77 to 99%). These are the crossings typical_low and slow_nominal of
``make crossings``; slow devices at 1.2 V and -20 C (bench ``tune --corner slow_cold --at
vdd=1.2`` in a scratch copy) read 80 to 94% at 0.9 V in the same way. In steady state the outputs
follow at every control point with typical devices at 1.2 V and -20 C, but there start-up at 0.9
V is not locked within the 3 ns run (8.38 GHz), as with fast devices at 1.08 V and 85 C.

AC runs of a self-biased sg13_lv inverter loaded by copies of itself (scratch decks, not kept)
show the limit. Its unity-gain frequency at the trip point is 7.0 GHz at a fanout of 1, 6.2 GHz at
1.25, 5.6 GHz at 1.5 and 4.7 GHz at 2, with typical devices at 1.08 V. It is 11.0 GHz at 1.2 V,
8.25 GHz with slow devices at 1.2 V and 85 C, and 5.8 GHz at -20 C. The P/N ratio (1.0 to 1.75)
and the finger count barely move it. At 7.4 to 7.8 GHz every node of the chain from the slicer to
the predriver settles near 0.5 to 0.6 V p-p, and the driver stops 0.3 to 0.5 V short of a rail.

Three buffers were built, with the core and fro_tune as they are, in scratch copies of the
project. The first two went through bench ``tune`` at tt, fast and tt at 1.08 V, and at slow and
slow_cold at 1.08 and 1.2 V, and through benches ``startup``, ``power``, ``inload`` and
``bufloop``; the first also through ``mismatch``. The third was run as whole-circuit transients at
one control point. About 35 candidates in all were screened, in about 150 runs of one buffer
driven by the recorded p0 waveform from the core's operating point.

.. list-table::
   :header-rows: 1

   * - Buffer
     - typical devices, 1.08 V
     - slow devices, 1.2 V, 0.9 V control
     - what it breaks
   * - the second segment lighter: a 75 fF second coupling, the restoring stage at 2.7/4.7 um
       (fanout 1.3 from gain2), predriver 4/7 um and driver 6.3/10.3 um
     - follows to 0.6 V control, as now
     - 85 C: rails and 45.4 to 48.8% duty, spacing 65.1 to 79.3 deg; -20 C: low level 0.32 V,
       58 to 66%
     - duty at slow_cold at 0.2 and 0.3 V (55.1 to 57.6%); mismatch 2.48 ps on one pair; start-up
       at tt and 0.2 V from 0.92 to 1.13 ns
   * - every stage at a P/N ratio of 1.3 with a lighter second segment (1.5 and 1.15 in the
       screen only)
     - follows to 0.6 V control, as now
     - 85 C: duty 38%, high level 0.94 V
     - duty at slow_cold at 0.2 and 0.3 V
   * - twelve stages at fanout 1.2 in four AC-coupled segments, at 2 to 3 times the power
     - stops following at 6.7 to 7.0 GHz
     - stops at 7.4 to 7.8 GHz at 85 C
     - power

No candidate, the high-power chains included, followed above 7.2 GHz with typical devices at
1.08 V. A lighter second segment helps slow devices at 1.2 V but moves the duty at slow_cold
out of its limits, because the present 13 um restoring stage is what holds it at 54 to 55%. A
flatter top of the range (next entry) brings the top with typical devices at 1.08 V only to 8.74
to 8.85 GHz, still about 1.5 GHz above where the buffer follows. Meeting the outputs' rows there
needs a stage with more gain than an sg13_lv inverter at 8 GHz, such as a resistor-loaded or CML
front end, which is a change of the specified buffer. None of the three was kept.

With the driver behind a coupling of its own (entry at the end) the outputs at these points no
longer sit at a rail: they toggle about vdd/2, so duty and spacing read met at every control point
with typical devices at 1.08 V and with slow devices at 1.2 V, but they stay short of the rails,
0.49 to 0.59 V at 0.9 V with typical devices at 1.08 V and 0.34 to 0.86 V with slow devices at
1.2 V and 85 C, and reach 10% and 90% of vdd only up to 0.5 and 0.7 V control (``make crossings``
of 2026-12-26 on the present design). The levels and start-up stand in the pending list.

Top of the range falls as the supply rises
------------------------------------------

The replica in fro_tune takes a fixed copy of iref at 0.9 V control, so the tuning devices keep
their gate-source voltage at every supply. The ring's node level does not follow the supply one
for one, so their source-drain voltage grows with vdd, they move toward saturation, and they
conduct less. With slow devices and wcs passives the top of the range is 8.58 GHz at 1.08 V and
85 C, 7.77 GHz at 1.2 V and 7.35 GHz at 1.32 V (the slow corner of the whole run, and the
crossings slow_nominal and slow_high of ``make crossings``). The pair's reference at vdd/2 adds to the fall, since at 1.32 V it leaves about 10% of
the tail on the reference side at 0.9 V.

Runs of the whole circuit with an ideal current into the replica (scratch decks, not kept) give the
current that each corner needs for 8.1 GHz: 93 to 96 uA with slow devices at 1.08 V, 110 to 114
uA at 1.2 V and 120 to 123 uA at 1.32 V. With typical devices at 1.2 V, start-up at 0.9 V meets
2 ns only up to about 109 uA (1.94 ns at 108.7 uA and 2.04 ns at 110.7 uA, bench ``startup`` at
tt), because the buffers barely lock at the top of the range there (entries on the buffer above). So the
bias would have to give slow devices at 1.32 V 13% more current than typical devices at 1.2 V.
Every supply-dependent current that the cell can make from its own devices comes out smaller with
slow devices, because it compares vdd with a V_GS or an IR drop that rises there, or converts
through a resistor that is higher at wcs.

Three changes to fro_tune were tried in scratch copies of the project. The first went through
bench ``tune`` at the four corners and at slow and slow_cold with ``--at vdd=1.2,1.32``, and
through benches ``startup``, ``tunebias``, ``power`` and ``model``; the others as their rows say.
Frequencies are at p0 and 0.9 V control, in GHz.

.. list-table::
   :header-rows: 1

   * - fro_tune
     - ss, 1.32 V, 85 / -20 C
     - ss, 1.2 V, 85 / -20 C
     - tt, 1.2 V
     - other
   * - present (reference at vdd/2, tails 2.2 um)
     - 7.35 / 7.48
     - 7.77 / 7.74
     - 8.43
     - start-up at tt and 0.9 V 1.94 ns
   * - reference at 0.4 vdd, 10 uA of iref taken through rhigh, tails 2.46 um
     - 7.61 / 7.66
     - 7.88 / 7.83
     - 8.45
     - model_match 10.64% at slow and 13.54% at slow_cold (9.16 and 11.27% now), since mid control
       now runs nearer the top of the range
   * - the pair's reference at 0.42 vdd with the rhigh path above, and a current (vdd - V_GS) / R
       from an rppd at vdd into the reference mirror, tails 1.0 um
     - 7.76 / 7.80
     - 7.75 / 7.60
     - 8.73
     - 10.31 GHz at fast, 8.00 GHz at slow_cold; bias power 0.57 mW (DC runs of fro_tune mapped
       to frequency, two points confirmed by transient runs)
   * - the reference at 0.4 vdd and the rhigh path, with tails of 2.96 um
     - 8.15 / 8.23
     - 8.62 / 8.62
     - 9.12
     - 9.84 GHz at fast; start-up at tt fails from 8.53 GHz on (2.04 ns); the ss points at 1.2 V
       and fast from DC runs mapped to frequency, the rest from transient runs of the whole circuit

The first change gains 0.1 to 0.26 GHz at the high supplies and breaks model_match at slow, the
second lifts typical devices more than slow ones, and the third meets 8 GHz with slow devices at
every supply but puts the top at tt where the buffers no longer lock within 2 ns. None is kept.
The top of the range with slow devices at 1.2 and 1.32 V stands in the pending list at 7.77 and
7.35 GHz. A faster start-up of the buffers at the top of the range at tt would free the third
change, if it also followed the higher top at low supply (previous entry).

Duty falls with fast devices at 1.08 V
--------------------------------------

With fast devices and bcs passives at 1.08 V the core reaches 9.3 to 9.5 GHz at the top of the
range, and there the buffer of two AC-coupled segments gave 36.3 to 38.7% duty at -20 C and 0.9 V
control, with the outputs between 0.05 and 0.75 V (``signoff sim crossings/fro_crossings.toml tune
--corner fast_cold_low``, the tuning runs measured over the last 4 ns of 14 ns). At 27 C it gave
41.9 to 42.9% and at 85 C 44.0 to 44.5%. The crossing configuration had run fast devices at 1.08 V
only at 85 C, and the tuning bench had measured the last 1.5 ns of 8 ns, where the couplings had
not settled after a start-up that takes past 3 ns there: the crossing run of that bench read 45.7%
at that point. Two crossings were added, fast_cold_low (-20 C) and fast_low (27 C), and the tuning
bench now runs 14 ns and measures the last 4 ns, at every corner.

A scratch deck that saves every node of one buffer at fast_cold_low and 0.9 V shows the cause.
Every stage is near its speed limit there (a self-biased inverter loaded by its own copy gains 1.02
at 9.3 GHz, against 1.12 at tt), so no node reaches the rails: the restoring stage swings 0.32 to
0.79 V about its trip point, the predriver 0.25 to 0.88 V with its mean 0.575 V, about 20 mV
above the driver's trip point, and the driver, DC-coupled and loaded with 30 fF, turns that offset
and its slower rise into an output whose mean sits at 0.39 V. The offset moved by tens of
millivolts as the couplings settled, and the output's time above vdd/2 followed it from 54% over
6 to 7 ns to 35% over 13 to 14 ns. The driver's static trip point is 0.515 vdd with fast devices
cold, and an inverter's trip point barely moves with its P/N ratio (0.508 to 0.528 vdd from 1.5 to
2.5, at the restoring stage's NMOS width), so the error is dynamic.

Three changes were run as whole-circuit transients of fro_top with the drawn core extracted, at
fast_cold_low and fast_low at 0.9 V, and the promising ones through the crossings and corners
below (scratch decks and scratch copies of the project, not kept):

.. list-table::
   :header-rows: 1

   * - Change
     - fast devices, 1.08 V, -20 C, 0.9 V
     - what else it moves
   * - driver PMOS from 9.58 to 11.4 um (12.5 um: 54.7 to 56.0%)
     - 47.5 to 49.4%, outputs 0.16 to 0.87 V
     - 2 to 3 points more duty at every corner: slow_cold at 0.2 V 57.8 to 59.9%, tt at 0.9 V 52.8%
   * - more drive: predriver up to 6.78/12.4 um and driver 8.0 to 9.07/15.2 to 17.5 um; or two
       more gain stages at fanout 1.3; or gain2 at 3.1/5.4 um
     - 43.3 to 55.8% as the driver's P/N ratio moves; with two more stages the outputs stop below
       vdd/2; gain2 wider 32.2 to 35.3%
     - every added stage loses swing, since each gains about 1 there
   * - the driver held at its own trip point by an rhigh from its output, behind a third cmim
     - 51.1 to 51.3%, outputs 0.24 to 0.86 V (0.27 to 0.83 V as kept)
     - start-up at tt and 0.9 V: 2.30 ns with a 9.6 um square and 6 um of rhigh, 1.70 to 1.71 ns
       with a 7 um square and 3 um or a 6 um square and 3 or 4.5 um; a 5 um square leaves the
       outputs at 0.09 and 1.10 V at tt

The third keeps the output's mean at the driver's own trip point whatever the stages before it do,
so the duty no longer depends on how fully they switch. It is kept with a 6 um square (about 55 fF)
and 4.5 um of rhigh (about 6.8 kOhm). In the whole run of ``signoff/fro.toml`` of 2026-12-26 on the
present design it gives duty 49.8 to 50.2% at tt and fast and 51.0 to 52.4% at slow_cold where every
output has an edge in every cycle (54.9 to 56.5% before), a mismatch spread of 1.12 to 1.60 ps (1.88
to 2.30 ps before), start-up at tt of 1.33 and 1.71 ns (0.92 and 1.94 ns before) and at fast of 0.71
and 0.68 ns (0.55 and 0.37 ns before), a phase margin of 68.8 deg or more in the new loop, and 16.09
mW at tt. At the crossings (``make crossings`` of 2026-12-26) duty and spacing are met at every
point but with slow devices and bcs passives, 50.0 to 51.3% with fast devices at 1.08 V.

What it costs is swing: the resistor loads the output and the coupling passes 72 to 76% of the
predriver's swing (tt, and fast devices at 1.08 V and -20 C), so the outputs at tt and 0.9 V reach
0.06 and 1.13 V, against -0.04 and 1.23 V before, and with typical devices at 1.08 V they reach 10%
and 90% of vdd only up to 0.5 V control (0.6 V before; 0.15 to 0.93 V at 0.6 V). A 9.6 um square
with 3 um of rhigh (start-up at tt 1.94 ns) still gave 0.13 to 0.94 V there. Where the outputs stay
short of the rails they now toggle about vdd/2 instead of sitting at a rail, so the duty and spacing
rows read met at those points; the levels stand in the pending list (output-levels), with start-up
at the top of the range at the crossings.
