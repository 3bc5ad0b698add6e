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
       with a 0.25 uA floor
   * - fro_buf
     - in out vdd vss
     - cap_cmim coupling (24 fF), a self-biased slicer with an rhigh feedback resistor and two gain
       stages, then a second cmim (46 fF), a second self-biased inverter, a predriver and the
       driver for 30 fF; about 5 fF of input load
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

At the typical and fast corners the ring tunes from 4.73 to 9.38 GHz (tt) and from 5.73 to
10.55 GHz (fast), the smallest rise between neighbouring control points is 0.13 GHz, the duty
cycle stays between 46.4 and 50.5% and the phase spacing between 71.99 and 72.01 degrees. Supply
power at 8 GHz is 13.7 mW at tt. These tuning figures are from the post logs of bench ``tune`` in
the run named below the table. The tuning rows show no value in the table because the same bench
found no output edges at the slow corners. There the buffer stops following the core above about
4.8 GHz (slow) and does not follow it at slow_cold, while the core itself reaches 8.93 GHz at slow
and 0.9 V. Start-up is met at tt and 0.2 V (0.89 ns) and at fast (0.54 and 1.28 ns) but missed
at tt and 0.9 V, where the outputs do not reach full swing within the 3 ns run (``doc/failures.rst``).
The spread of the phase spacing under mismatch is 1.76 to 2.24 ps, so three of the five rows are
missed.

.. include:: results.rst

Plots
-----

.. image:: tuning.png

Frequency at out0 against vctrl, bench ``tune`` in the run named under the results table.

.. image:: startup.png

Start-up at tt and 0.9 V, bench ``startup`` in the same run. The core reaches full swing in the
wanted mode within 0.5 ns, but the buffer outputs stay near one rail until after the end of the run.

Open items
----------

Every unmet row and every part of the specification not built yet is listed, with its reason, in
``signoff/pending``, which CI prints. The core is not drawn yet, so every figure above is on the
schematic with estimated wire loads. The model bench, the noise estimate and the runs at the
crossings of the specification's ranges are not built yet.
