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
     - direct NMOS 6 um (2 fingers), forward NMOS 12 um (4 fingers), rppd load of 6 squares, tuning
       PMOS of 12 fingers of 1 um, all at l = 0.13 um
   * - fro_core
     - p0 p1 p2 p3 p4 vtune vdd vss
     - five stages in a ring, 2 fF of estimated wire on every node and 10 fF on vtune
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
sets the frequency. At 100 uA the ring alone runs at 8.77 GHz at tt, 8.50 GHz at slow, 8.31 GHz at
slow_cold and 9.69 GHz at fast (``design/ring.py --current 100u`` at each corner, 5 fF of buffer
input on every node).

Results
-------

All figures below are from the whole run ``signoff run signoff/fro.toml`` of 2026-12-25 (SIGNOFF
OPEN), on the schematic with estimated wire loads. The frequencies are taken at core node p0; duty
and spacing at the buffer outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - frequency at 0.2 / 0.9 V (GHz)
     - 4.63 / 9.31
     - 3.87 / 8.98
     - 3.53 / 9.01
     - 5.57 / 10.21
   * - smallest rise between control points (GHz)
     - 0.130
     - 0.182
     - 0.101
     - 0.150
   * - highest control at which every output reaches 10% and 90% of vdd
     - 0.9 V
     - 0.4 V
     - 0.4 V
     - 0.9 V
   * - duty, where the outputs toggle (%)
     - 48.2 to 50.1
     - 50.4 to 50.5
     - 54.1 to 54.8
     - 49.5 to 50.1
   * - phase spacing, where the outputs toggle (deg)
     - 71.99 to 72.01
     - 71.93 to 72.04
     - 71.78 to 72.45
     - 72.00
   * - start-up at 0.2 / 0.9 V (ns, at most 2)
     - 0.90 / 3
     - 1.88 / 3
     - 3 / 3
     - 0.54 / 0.45
   * - growth of the 144-degree mode (at most 1)
     - 0.12 to 0.14
     - 0.04 to 0.08
     - 0.04 to 0.15
     - 0.13 to 0.29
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
     - 4.7
     - 5.8

At slow and slow_cold the outputs toggle only up to 0.4 V control (4.63 and 4.14 GHz at p0).
Above it they sit at vdd at slow (100% above vdd/2) and at 0 V at slow_cold (0%), with partial
toggles at 0.5 V; there the duty is printed as the time above vdd/2 and the spacing is not
measured. This is the slow-corner limit of the buffer in sg13_lv at 1.08 V, recorded with its
analysis in ``doc/failures.rst`` (slow corners). At tt and 0.9 V the outputs reach 0.00 to 1.14 V
(worst of five) in steady state, but start-up takes longer than the 3 ns run (3.61 ns in a 6 ns
copy of the deck).

Supply power at tt and 8 GHz is 15.38 mW: 7.09 mW in the core, 7.97 mW in the five buffers with
their 30 fF loads and 0.32 mW in the bias with its 100 uA reference (bench ``power``, each block on
a supply of its own).

The mismatch spread of the phase spacing at tt and 8 GHz (30 samples, bench ``mismatch``) is 1.62,
1.62, 1.31, 1.28 and 1.47 ps for the pairs out0-out1 to out4-out0, against 2 ps. Runs that draw
mismatch in one part only (the other part's devices at the kit's mm_ok=0, each followed by an idle
copy so that every other device draws the same numbers; ``signoff sim signoff/fro.toml mismatch
--corner tt`` in scratch copies of the project) put the core's share at 0.36 to 0.48 ps and the
buffers' at 1.66 to 2.17 ps before the buffer's resize, and at 1.27 to 1.85 ps after it.

.. include:: results.rst

Crossings
---------

Each block's shortest bench was run once at the crossings that the specification's ranges allow
beyond the four corners, with ``make crossings`` (``signoff run crossings/fro_crossings.toml``,
outside CI, on 2026-12-25). slow_cold is itself the slow and cold crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start-up at 0.2 / 0.9 V (ns)
     - 144-degree growth
     - buffer loop phase margin (deg)
     - smallest rise of the replica current between control points (%)
   * - fast_hot_low: ff devices, 1.08 V, 85 C, bcs resistors and capacitors
     - 0.82 / 3
     - 0.07 to 0.09
     - 86.6
     - 5.7
   * - slow_bcs: ss devices, 1.08 V, 85 C, bcs resistors and capacitors
     - 3 / 3
     - 0.03 to 0.09
     - 92.9
     - 3.7
   * - fast_wcs: ff devices, 1.32 V, -20 C, wcs resistors and capacitors
     - 0.61 / 0.48
     - 0.15 to 0.36
     - 79.5
     - 17.9

The core starts in the wanted mode at every crossing, the buffer's loops keep their margin, and
the tuning bias stays monotonic. Start-up misses 2 ns where it does at the corners: at the top of the range
with fast devices at 1.08 V, where the core runs about as fast as at tt, and at both ends with slow
devices, the slow-corner limit; it is met with fast devices and slow passives. These misses stand in the pending list as rows of the crossing
configuration.

Plots
-----

.. image:: tuning.png

Frequency at core node p0 against vctrl at every corner, bench ``tune`` in the whole run named
under the results table.

.. image:: startup.png

Start-up at tt and 0.9 V, bench ``startup`` in the same run. The core reaches full swing in the
wanted mode within 0.5 ns. The buffer outputs sit low until about 1.2 ns while the core's common
step passes the first coupling, then toggle, but their low level is still settling at 3 ns.

Open items
----------

Every unmet row and every part of the specification not built yet is listed, with its reason, in
``signoff/pending``, which CI prints: start-up at tt and 0.9 V and at the slow corners, duty and
spacing at the slow corners above 0.4 V control, the plan's input-load and slow-frequency budgets
(missed by 0.35 fF at fast and 0.02 GHz), and the model bench, the noise estimate, the drawn core
and the planted faults still to come. The core is not drawn yet, so every figure above is on the
schematic with estimated wire loads.
