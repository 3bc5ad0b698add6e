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
       inverter (4.6/8.42 um), a predriver and the driver for 30 fF; 4.7 to 5.8 fF of input load
       over the corners (bench ``inload``)
   * - fro_top
     - vctrl iref out0 out1 out2 out3 out4 vdd vss
     - the above; out[j] is the buffer of p[-j mod 5]

How it tunes
------------

The tuning devices copy the gate-source voltage of a diode-connected replica of one tuning finger
in fro_tune, with their sources at vdd, so their conductance follows the replica current and not
the supply. The replica is fed through a low-compliance NMOS mirror, which lets vtune fall to
about 0.1 V and keeps the tuning devices in triode at the top of the range. The replica current
sets the frequency. At 100 uA the ring alone, with 20.5 fF on every node for the drawn core's
wiring and a buffer input, runs at 7.72 GHz at tt, 7.79 GHz at slow, 7.67 GHz at slow_cold and
8.69 GHz at fast, with gmR of 1.42, 0.93, 1.02 and 1.79 (``design/ring.py --current 100u --load
20.5f``). This is an estimate on the netlist with a plain load to ground; the tuning bench on the
drawn core reads 8.43 to 9.26 GHz at 0.9 V (results below).

Results
-------

All figures below are from the whole run ``signoff run signoff/fro.toml`` of 2026-12-25 (SIGNOFF
OPEN with the rows of the pending list; the run's last line reads FAIL only because main_tt was
still listed there). The core is the drawn one, extracted with its wiring capacitance; fro_tune and
the buffers are simulated from their netlists, which is why signoff's table calls every status
"on the schematic". The frequencies are taken at core node p0; duty and spacing at the buffer
outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - frequency at 0.2 / 0.9 V (GHz)
     - 4.43 / 8.43
     - 3.73 / 8.58
     - 3.46 / 8.69
     - 5.35 / 9.26
   * - smallest rise between control points (GHz)
     - 0.100
     - 0.133
     - 0.077
     - 0.120
   * - highest control at which every output reaches 10% and 90% of vdd
     - 0.9 V
     - 0.4 V
     - 0.4 V
     - 0.9 V
   * - duty, where the outputs toggle (%)
     - 49.4 to 49.9
     - 50.1 to 50.3
     - 53.6 to 56.5
     - 49.6 to 50.0
   * - phase spacing, where the outputs toggle steadily (deg)
     - 70.61 to 73.19
     - 59.9 to 84.6
     - 67.5 to 79.0
     - 70.72 to 73.21
   * - start-up at 0.2 / 0.9 V (ns, at most 2)
     - 0.92 / 1.94
     - 3 / 3
     - 3 / 3
     - 0.55 / 0.37
   * - growth of the 144-degree mode (at most 1)
     - 0.15 to 0.18
     - 0.17 to 0.24
     - 0.14 to 0.15
     - 0.23
   * - buffer bias-loop phase margin (deg)
     - 83.3
     - 87.8
     - 90.2
     - 82.8
   * - settling of vtune after a 0.1 V step (ns)
     - 27.4
     - 30.6
     - 25.2
     - 26.2
   * - buffer input load at 0.9 V (fF)
     - 5.3
     - 4.7
     - 4.6
     - 5.9

At slow and slow_cold the outputs toggle fully only up to 0.4 V control and partly at 0.5 V; above
it they sit at vdd at slow (100% above vdd/2) and near 0 V at slow_cold. There the duty is printed
as the time above vdd/2 and the spacing is not measured. This is the slow-corner limit of the
buffer in sg13_lv at 1.08 V, recorded with its analysis in ``doc/failures.rst`` (slow corners). The
slow figures in the table include the partial toggles at 0.5 V. At slow_cold and 0.3 V the drawn
core's period alternates from cycle to cycle and grows slowly over the run, so that point has no
steady spacing (``doc/failures.rst``, period doubling). At tt and 0.9 V start-up now meets 2 ns
(1.94 ns): the drawn core runs at 8.43 GHz there, where the buffer follows, against 9.31 GHz on the
schematic before the core was drawn.

The frequency lost to the drawn core's wiring at slow and 0.9 V is 18.6%: the same netlist without
wire reaches 10.55 GHz (``signoff sim signoff/fro.toml tune --corner slow --schematic``) against
8.58 GHz extracted. The plan's budget was 10%. The load was trimmed from 6 to 4.8 squares to keep
8 GHz at every corner (``doc/failures.rst``, extraction loss).

Supply power at tt and 8 GHz is 16.48 mW: 8.26 mW in the core, 7.86 mW in the five buffers with
their 30 fF loads and 0.36 mW in the bias with its 100 uA reference (bench ``power``, each block on
a supply of its own; 8 GHz is reached at 0.80 V control).

The mismatch spread of the phase spacing at tt and 8 GHz (30 samples, bench ``mismatch``) is 1.88,
1.63, 1.65, 1.96 and 2.30 ps for the pairs out0-out1 to out4-out0, against 2 ps; the last pair
misses. Before the core was drawn the five read 1.28 to 1.62 ps. Runs that draw mismatch in one
part only (the other part's devices at the kit's mm_ok=0, each followed by an idle copy so that
every other device draws the same numbers; ``signoff sim signoff/fro.toml mismatch --corner tt`` in
scratch copies of the project, on the schematic core before it was drawn) put the core's share at
0.36 to 0.48 ps and the buffers' at 1.66 to 2.17 ps before the buffer's resize, and at 1.27 to 1.85
ps after it. These split runs were not repeated on the drawn core.

.. include:: results.rst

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

Each block's shortest bench was run once at the crossings that the specification's ranges allow
beyond the four corners, with ``make crossings`` (``signoff run crossings/fro_crossings.toml``,
outside CI, on 2026-12-25, with the drawn core extracted). slow_cold is itself the slow and cold
crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start-up at 0.2 / 0.9 V (ns)
     - 144-degree growth
     - buffer loop phase margin (deg)
     - smallest rise of the replica current between control points (%)
   * - fast_hot_low: ff devices, 1.08 V, 85 C, bcs resistors and capacitors
     - 1.02 / 3
     - 0.16 to 0.20
     - 86.6
     - 5.7
   * - slow_bcs: ss devices, 1.08 V, 85 C, bcs resistors and capacitors
     - 3 / 3
     - 0.16 to 0.17
     - 92.9
     - 3.7
   * - fast_wcs: ff devices, 1.32 V, -20 C, wcs resistors and capacitors
     - 0.61 / 0.29
     - 0.23 to 0.25
     - 79.5
     - 17.9

The core starts in the wanted mode at every crossing, the buffer's loops keep their margin, and
the tuning bias stays monotonic. Start-up misses 2 ns at the top of the range with fast devices at
1.08 V and hot, where the buffer cannot follow the core's common step, and at both ends with slow
devices, the slow-corner limit; it is met with fast devices and slow passives. These misses stand
in the pending list as rows of the crossing configuration.

Plots
-----

.. image:: tuning.png

Frequency at core node p0 against vctrl at every corner, bench ``tune`` in the whole run named
under the results table.

.. image:: startup.png

Start-up at tt and 0.9 V, bench ``startup`` in the same run, on the drawn core. The core reaches
full swing in the wanted mode within 0.5 ns; the buffer outputs follow through its common step and
lock at 1.94 ns.

Open items
----------

Every unmet row and every part of the specification not built yet is listed, with its reason, in
``signoff/pending``, which CI prints: start-up, duty and spacing at the slow corners (and the
spacing at slow_cold and 0.3 V), the mismatch spread of one pair, the plan's input-load and
extraction budgets, and the model bench, the noise estimate and the model's planted fault still to
come.
