Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand against the PDK's model files and reported only faults they could show. A
second reading of the plan added case S1. The table gives each failing case, its severity, the fix
taken into the plan (or the reason for none), the test or run that covers it, and its status in the
runs named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the converter's drain as vtune, the tuning PMOS cannot reach triode: at 0.9 V the
       converter needs vtune of 0.45 V or more, where triode at a 0.6 V node needs 0.1 to 0.2 V.
       The tuning devices would add current instead of conductance.
     - serious
     - The converter current reaches a diode-connected replica through a low-compliance NMOS
       mirror, so vtune falls to about 0.1 V. Budget: triode margin of 0.1 V or more at 0.9 V at
       every corner.
     - ``design/size.py`` prints the margin at every corner and control point; bench ``tune``
       prints vtune and the node level at every point.
     - Open at tt and fast. With fro_tune driving the ring, vtune at 0.9 V is 0.06 V at the slow
       corners, and the margin is +0.08 V at tt, +0.22 V at slow, +0.19 V at slow_cold and -0.07 V
       at fast (``design/ring.py --control 0.9``). A larger margin needs more replica current and a
       faster ring than the buffers can follow (``doc/failures.rst``).
   * - R2
     - Gate-drain capacitances are Miller-weighted by the wanted mode (1.38 Cgd for the direct and
       3.62 Cgd for the forward device), about 12% of C that static tables miss.
     - serious
     - The tables and ``size.py`` take C in the wanted mode. The model bench takes C from a run
       with the five nodes driven 72 degrees apart.
     - Bench ``model`` (model_match at every corner).
     - ``size.py`` uses the wanted-mode C; its linear frequency still reads 14 to 44% low against
       the ring (``doc/failures.rst``). Bench ``model`` is not built yet and is pending.
   * - R3
     - The spatial DFT puts the wanted mode's 2nd and 3rd harmonics in the 144-degree bins, so a
       healthy ring can read a growing reverse mode.
     - serious
     - mode144_growth ends its window when the 72-degree component first reaches 5 mV.
     - Tests of ``benches/measure.py``: a growing 72-degree mode with 10% second harmonic at full
       swing and a decaying 144-degree mode reads below 1 (and above 1 without the window); a
       growing 144-degree mode reads above 1.
     - Tests pass.
   * - R4
     - An NMOS converter is off below its V_GS, so the frequency is flat from 0.2 to about 0.45 V
       and tune_monotonic passes or fails on simulator noise.
     - serious
     - The converter conducts over the whole 0.2 to 0.9 V range: a PMOS-input leg for the low
       range beside a degenerated NMOS pair whose tails are copies of iref. vctrl draws no DC
       current.
     - Bench ``tune`` (tune_monotonic at every corner); bench ``tunebias`` (smallest rise of the
       replica current per 0.1 V step); a test of the frequency resolution of ``measure.py``.
     - Each 0.1 V step raises the replica current by 3.3% or more (bench ``tunebias`` at the
       four corners) and the ring's frequency by 2.4% or more (``design/ring.py --control`` at the
       eight points). Bench ``tune`` figures are in the datasheet.
   * - R5
     - The gmR window of 1.2 to 2.6 is narrower than the spread of a self-biased resistor-loaded
       stage over tuning, supply and temperature, about 2.5 times in all.
     - serious
     - A locked row (gain_window on model.gmr). Stage sized where gm/ID moves least; the floor
       current holds gmR at the bottom of the range. Fallback: a regulated core rail.
     - Bench ``model`` (gain_window); rows startup and reverse_decays.
     - Open. With fro_tune driving the ring, gmR spans 1.05 to 1.50 at slow, 1.15 to 1.67 at
       slow_cold, 1.55 to 1.80 at tt and 1.79 to 2.05 at fast over the eight control points
       (``design/ring.py --control``), so the floor is missed at the top of the range at the slow
       corners. Bench ``model`` is not built yet and is pending.
   * - R6
     - 0.3 V p-p at 8 GHz peaks at 7.5 mV/ps, not 10, and one slicer and one output inverter may
       not restore rail-to-rail edges at the slow corner.
     - serious
     - Core swing of 0.5 V p-p or more at slow and 0.9 V; the buffer is cmim, a self-biased
       slicer and a chain sized from slow-corner delay tables.
     - ``size.py`` prints the describing-function swing; bench ``tune`` prints the core swing;
       rows duty and phase_spacing at slow.
     - Open. The core swings 0.63 V p-p or more at every control point at slow (bench ``tune``),
       but the buffer restores CMOS levels only to about 4.8 GHz at slow and not at slow_cold, so
       duty and phase_spacing are not measured there. At tt and fast the rows are met
       (``doc/failures.rst``).
   * - R7
     - The buffer slices at the waveform's mean, so the coupling network's settling after start-up
       and after every control step moves the duty cycle; an early measurement fails a correct
       circuit.
     - moderate
     - Coupling time constant of 0.8 ns or less; bench ``tune`` measures at least five time
       constants after start.
     - Bench ``tune`` (duty at every corner), which runs every control point from its own
       operating point and measures its last 1.5 ns of 8 ns.
     - Open. Duty is 46.4 to 50.5% at tt and fast. The node mean falls by 0.12 V after start-up
       at tt and 0.9 V, not 30 to 45 mV, and the two coupling networks of the buffer settle in
       about 1 ns each, which misses start-up at tt and 0.9 V (``doc/failures.rst``).
   * - R8
     - With about 15% RC spread, 9.0 GHz at slow means about 12.2 GHz at fast, and a tuning ratio
       of 2.0 leaves 6.1 GHz at 0.2 V.
     - moderate
     - Ratio f(0.9 V) / f(0.2 V) of 2.3 or more at every corner.
     - Bench ``tune`` (tune_low at fast, tune_high at slow).
     - The ratio is 2.05 at tt, 2.35 at slow, 2.54 at slow_cold and 1.89 at fast, and f at 0.2 V
       is 5.48 GHz at fast (``design/ring.py --control``, no buffers). The full-scale current now
       follows the reference (``doc/failures.rst``). The 2.3 target is missed at tt and fast, but
       both ends of the range are held at every corner.
   * - R9
     - A mismatch budget of 1.7 ps rms fails a 30-sample sigma row about 8% of the time, 20 to 35%
       over the five rows.
     - moderate
     - Budget 1.45 ps rms: ring 1.0 ps, buffers 1.05 ps.
     - Bench ``mismatch`` (mismatch_01 to mismatch_40).
     - Open. The spacing spreads 1.76 to 2.24 ps (sigma of 30 samples at tt), so three of the
       five rows are missed. The shares of the ring and of the buffers have not been separated yet.
   * - S1
     - gmR peaks inside the tuning range but is checked only at its ends. At the fast corner the
       tuning PMOS is saturated at mid control, so it adds current but little conductance and gmR
       rises before it falls.
     - moderate
     - Print model.gmr at all eight control points and hold each to gain_window; ``size.py``
       reports the same points.
     - ``size.py`` (all eight points); bench ``model`` when built.
     - Held for the plan: at the fast corner, with fro_tune driving the ring, gmR is 1.79 at 0.2 V,
       2.05 at 0.7 V and 1.98 at 0.9 V (``design/ring.py --control``), so the peak is inside the
       range, though below 2.6. ``size.py`` shows the same shape. The rule is part of the pending
       model bench.
