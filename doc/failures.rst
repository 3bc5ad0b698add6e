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
estimate. The model must
therefore take R and C from large-signal block runs with the five nodes driven 72 degrees apart, and
not from static tables. Open until the model bench is built.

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
mV above vtune at slow, which cost 5% of the current, so they are 4 um long. The loop's bias first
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

Tuning bias settles slowly near the top at the slow corners
-----------------------------------------------------------

A step from 0.7 to 0.9 V at slow takes about 200 ns to settle within 1%, because the replica is
near its limit (vtune about 0.06 V) and the level-shift loop has little gain there. Steps at tt
and fast settle in 40 to 60 ns with about 5% overshoot. Every point of the tuning bench starts from
its own operating point, so no row sees this, but a loop around fro must allow for it.

Tuning bias settles slowly at the bottom of the range
-----------------------------------------------------

The first tuning bias took up to 50 ns to settle within 1% after a 0.1 V control step near 0.2 V,
because its mirrors run at a few uA with large gates. A staircase bench with 5.5 ns steps would
have measured the frequency before it settled. The tuning bench now runs each control point from
its own operating point.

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

The third attempt, now in ``ip/fro_buf.sp``, cuts the chain after three stages with a second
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

At the slow corners the buffer follows the core only to about 4.8 GHz at slow and not at all at
slow_cold, even at 3.6 GHz (bench ``tune``, node p0 against out0 at each control point). The
slicer's trip point there is 0.547 V (bench ``bufloop``), where cold slow devices carry little
current. The core itself reaches 8.93 GHz at
slow and 0.9 V. Restoring CMOS levels at 8 GHz and above at these corners needs a faster first
stage than a self-biased inverter, for example a resistor-loaded NMOS stage like the core's ahead
of the inverters, which changes the plan. The rows stay open (see the pending list).
