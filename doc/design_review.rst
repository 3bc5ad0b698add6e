Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand against the PDK's model files and reported only faults they could show. A
second reading of the plan added case S1. After the first build the circuit itself was read as a
designer would, and two further reviewers and two feasibility runs went through the revised buffer.
That round added cases R10 to R27, and runs at further crossings of supply, temperature and process
added R28, R29 and R31, and a reading of fro_top's wiring added R30. The table gives each failing case,
its severity, the fix taken into the plan (or the reason for none), the test or run that covers it,
and its status in the runs named in the datasheet.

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
     - Bench ``model`` takes C with the five nodes driven 72 degrees apart on the extracted core
       (68.2 to 73.5 fF a node with the buffer, over the corners and the control range). The
       model then reads +2.88% at tt, +9.16% at slow, +11.27% at slow_cold and -2.15% at fast at
       0.55 V (whole run of 2026-12-26); model_match is open at slow_cold, for a cause other than
       C (``doc/failures.rst``, model reads high).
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
     - Open at the slow corners. Bench ``model`` on the drawn core gives gmR of 0.892 to 1.220 at
       slow, 0.967 to 1.361 at slow_cold, 1.255 to 1.411 at tt and 1.377 to 1.554 at fast over the
       eight control points (whole run of 2026-12-26). The ceiling is far; the floor is missed at
       slow and slow_cold.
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
       operating point and measures its last 4 ns of 14 ns.
     - Met at tt and fast (duty 49.8 to 50.2%, start-up at tt and 0.9 V 1.71 ns, whole run of
       2026-12-26); open at the slow corners (pending list). The node mean falls by 0.12 V after
       start-up at tt and 0.9 V, not 30 to 45 mV (``doc/failures.rst``).
   * - R8
     - With about 15% RC spread, 9.0 GHz at slow means about 12.2 GHz at fast, and a tuning ratio
       of 2.0 leaves 6.1 GHz at 0.2 V.
     - moderate
     - Ratio f(0.9 V) / f(0.2 V) of 2.3 or more at every corner.
     - Bench ``tune`` (tune_low at fast, tune_high at slow).
     - The ratio is 2.01 at tt, 2.32 at slow, 2.55 at slow_cold and 1.83 at fast, and f at 0.2 V
       is 5.57 GHz at fast (bench ``tune`` at p0, whole run of 2026-12-25). The full-scale current now
       follows the reference (``doc/failures.rst``). The 2.3 target is missed at tt and fast, but
       both ends of the range are held at every corner.
   * - R9
     - A mismatch budget of 1.7 ps rms fails a 30-sample sigma row about 8% of the time, 20 to 35%
       over the five rows.
     - moderate
     - Budget 1.45 ps rms: ring 1.0 ps, buffers 1.05 ps.
     - Bench ``mismatch`` (mismatch_01 to mismatch_40).
     - Rows met: 1.28 to 1.62 ps (sigma of 30 samples at tt, whole run of 2026-12-25). The 1.45 ps
       budget is missed on two pairs and the buffers' share (1.27 to 1.85 ps) is over its 1.05 ps;
       see R14 for the split.
   * - S1
     - gmR peaks inside the tuning range but is checked only at its ends. At the fast corner the
       tuning PMOS is saturated at mid control, so it adds current but little conductance and gmR
       rises before it falls.
     - moderate
     - Print model.gmr at all eight control points and hold each to gain_window; ``size.py``
       reports the same points.
     - ``size.py`` (all eight points); bench ``model`` prints model.gmr at all eight points, each
       held to gain_window.
     - Done. At the fast corner bench ``model`` reads 1.377 at 0.2 V, 1.554 at 0.7 V and 1.531 at
       0.9 V on the drawn core, so the peak is inside the range and below 2.6 (whole run of
       2026-12-26).
   * - R10
     - The buffer cannot restore CMOS levels at the slow corners. At slow and 0.9 V the core swings
       0.32 to 0.96 V at 8.9 GHz while the outputs sit at vdd; an 11-stage ring of sg13_lv
       inverters runs at 37 ps a stage at slow, so half a period at 8.9 GHz is 1.5 fanout-of-one
       delays.
     - serious
     - Stated in the plan as a device limit: the buffer meets every row at tt and fast and goes as
       far as it can at slow and slow_cold, where its best figures are recorded. The frequency
       rows measure the oscillator at node p0.
     - Rows duty, phase_spacing and startup at slow and slow_cold; bench ``tune`` prints the
       output levels at every point and the highest control voltage at which the outputs reach
       10% and 90% of vdd (rail_control_v).
     - Open, recorded in ``doc/failures.rst`` (slow corners). At slow and at slow_cold the outputs
       reach the rails up to 0.4 V control (4.31 and 3.91 GHz at p0); above it they toggle short of
       the rails and sit near mid-supply from 0.7 V at slow and 0.6 V at slow_cold (bench ``tune``
       in the whole run of 2026-12-26).
   * - R11
     - Start-up at tt and 0.9 V misses 2 ns. The core is at full swing after 0.3 ns, but its node
       mean falls from 0.74 to 0.62 V, both coupling networks pass that step on, and the outputs
       sit at one rail to the end of the 3 ns run.
     - serious
     - The buffer must keep switching through the common step, for example with a slicer comparing
       p[k] with p[k+2], or a first coupling that settles while its stage switches.
     - Rows main_tt and startup at tt and fast.
     - Met with the drawn core: 1.33 and 1.71 ns at tt, 0.71 and 0.68 ns at fast (whole run of
       2026-12-26). The drawn core's wiring brought the top of the range at tt from 9.31 to 8.43
       GHz, where the buffer follows through the step. On the
       schematic core it was open (3.61 ns in a 6 ns copy of the deck). An NMOS pair and inverter-only
       comparators of p[k] against p[k+2] remove the step, but with two inputs a node each gets
       half the load budget and too little swing for any inverter chain to restore at 9.3 GHz;
       cancelling the step at the slicer's gate breaks the load budget and locked at best in
       2.01 ns (``doc/failures.rst``, buffer at the top of the range at tt).
   * - R12
     - mode144_growth read exactly 1 at fast and 0.9 V, because the wanted mode reaches 5 mV within
       one period of the kick and the window reached back to the kick.
     - moderate
     - The figure must show the reverse mode's decay; a figure pinned at 1 is a measurement
       fault (see R20 for the fix taken).
     - Row reverse_decays at fast; tests of ``benches/measure.py``.
     - Fixed with R20: 0.288 at fast and 0.9 V, 0.134 at 0.2 V (bench ``startup``, whole run of
       2026-12-25).
   * - R13
     - gmR is 1.05 at slow and 0.9 V, under the 1.2 floor, and at most 2.05 at fast; the spread of
       1.95 fits the window's 2.17, so the floor is a matter of centring.
     - serious
     - Centre gmR about 15% higher at every point, traded against the frequency at slow.
     - Row gain_window (bench ``model``); ``design/ring.py`` at the eight control points at every
       corner.
     - Open, and further off. Three stages were tried; each gains about as much gmR as it loses
       frequency at slow (``doc/failures.rst``, gain window). The drawn core's wiring then forced
       the load down from 6 to 4.8 squares to keep 8 GHz, which lowers gmR by 20% at every point
       (0.93 at slow and 100 uA with a load for the wiring, ``design/ring.py``). Bench ``model``
       reads 0.892 at slow and 0.9 V (whole run of 2026-12-26); gain_window stays pending.
   * - R14
     - The spacing's mismatch spread is 2.17, 2.08 and 2.24 ps on three pairs at tt, against 2 ps
       and a 1.45 ps budget, and the shares of the ring and the buffers are unknown.
     - moderate
     - Split the shares by drawing mismatch in one part only, and cut the larger.
     - Rows mismatch_01 to mismatch_40; the split runs, recorded.
     - Open again with the drawn core: 1.88, 1.63, 1.65, 1.96 and 2.30 ps (bench ``mismatch``, 30
       samples, whole run of 2026-12-25); 8 GHz now sits at 0.80 V control, near the top of the
       range. On the schematic core the five read 1.62, 1.62, 1.31, 1.28 and 1.47 ps. The split, on
       the schematic core and the buffer before its resize, ran ``signoff sim
       signoff/fro.toml mismatch --corner tt`` in scratch copies of the project in which the
       other part's devices carry the kit's mm_ok=0 (no mismatch), each followed by an idle copy
       with mm_ok=1 so that every other device draws the same numbers (core node levels equal to
       1e-11 V at the operating point): whole 2.17, 2.08, 1.76, 1.98 and 2.24 ps; core only 0.36
       to 0.48 ps; buffers only 1.66 to 2.17 ps; within the buffers, slicer 0.67 to 1.00 ps, the
       gain stages 0.91 to 1.14 ps, restoring stage, predriver and driver 1.24 to 1.62 ps. The
       buffers' restoring stage, predriver and driver carried the largest share and were widened;
       the slicer, about a fifth of the buffers' variance, grew to the input-load budget at tt
       (R19). After the
       resize the buffers alone give 1.27 to 1.85 ps, still over their 1.05 ps budget, which the
       whole row does not need. The kit draws the 2 nm length mismatch once per instance whatever
       its area, which bounds what widening buys.
   * - R15
     - The start-up bench runs at 8.99 GHz at tt and 0.9 V against 9.38 GHz in the tuning bench,
       and a 0.7 to 0.9 V control step takes about 200 ns to settle at slow.
     - moderate
     - Budget: a 0.1 V control step settles to 1% within 50 ns at every corner (not a locked row).
     - Bench ``tunebias`` prints the settling time of vtune at every corner.
     - Met after a fix of fro_tune (``doc/failures.rst``): the worst 0.1 V step settles in 27 ns
       at tt, 31 ns at slow, 25 ns at slow_cold and 26 ns at fast, against 450 to 713 ns before
       (bench ``tunebias`` at each corner).
   * - R16
     - A resistor-loaded NMOS stage loaded by a copy of itself gains only about 1.3 at 8.9 GHz at
       slow, so the gate of the output inverter sees at most 0.66 V p-p.
     - serious
     - The plan no longer relies on linear gain stages ahead of the inverters.
     - The slow-corner record (R25).
     - Taken into the plan. The present buffer has no resistor-loaded stage.
   * - R17
     - An output inverter of 6.4/12.8 um into 30 fF needs about +-0.45 V at its gate to switch
       within half a period at slow.
     - serious
     - Stated in the plan as the slow-corner limit.
     - Rows duty and phase_spacing at slow and slow_cold.
     - Open, as R10.
   * - R18
     - A DC-coupled copy of a core stage trips at 0.589 V at slow while the core's centre is at
       0.64 V, which alone moves the duty by 5%, and the core's rest level moves from 0.604 to
       0.741 V over tuning.
     - serious
     - Ruled out: every slicer sits at its waveform's mean (self-biased) or at the crossing of two
       nodes.
     - Row duty at every corner.
     - Held: both slicers of ``fro_buf`` are AC-coupled and self-biased.
   * - R19
     - A buffer input of 7.5 fF on a 75 fF node takes slow at 0.9 V from 8.93 to about 8.5 GHz,
       and to about 7.7 GHz after extraction.
     - serious
     - Input load at most 5.5 fF a node, every buffer input included, with f(0.9 V, slow) of
       9.0 GHz or more on the schematic with the buffers attached; every node carries the same
       load.
     - Bench ``tune`` at slow (node p0) and bench ``inload`` at every corner; the extracted core
       later.
     - Open. Each node's buffer takes 5.31 fF at tt, 4.71 at slow, 4.64 at slow_cold and 5.88 fF
       at fast (bench ``inload``); every node carries one identical buffer. With the drawn core
       the frequency at slow and 0.9 V is 8.58 GHz (f_slow met) against 10.55 GHz for the same
       netlist without wire: the wiring of 15.2 to 15.7 fF a node costs 18.6%, not 10%, and the
       load was trimmed to 4.8 squares to keep 8 GHz at every corner. Whole run of 2026-12-25;
       rows f_slow_loaded and input_load of the project's own (``doc/failures.rst``, buffer
       input load and extraction loss).
   * - R20
     - The first fix of R12 misread its cause: the 144-degree component falls to 0.39 of its start
       inside the 5 mV window, and the figure read 1 because its envelope was a maximum over a
       window reaching back to the kick.
     - serious
     - Keep the 5 mV window and take the 144-degree amplitude sample by sample from the spatial
       DFT of v - v_op.
     - A test of ``benches/measure.py`` with the linear model's rates at gmR 2.02 and alpha 2,
       which must read 0.39 +- 0.05; row reverse_decays at fast.
     - Fixed. The test reads 0.389; the derivation gives exp(-0.614 x 1.536) = 0.389.
   * - R21
     - A slicer and two resistor-loaded drivers take 3.3 mW a phase, 20.7 mW in all; self-biased
       stages draw 1.23 times more at tt than at slow.
     - serious
     - Power budget by stage; tails copied from iref where a stage needs static current.
     - Row power; bench ``power`` prints the split into core, buffers and bias.
     - Row met: 15.38 mW at tt and 8 GHz, of which the core takes 7.09 mW, the buffers 7.97 mW
       and the bias 0.32 mW (bench ``power``, whole run of 2026-12-25). The core is over its 4 mW
       budget, which assumed 3.6 mW; the buffers and the bias are within theirs.
   * - R22
     - A resistor-loaded last driver cannot put 0.9 V p-p on the inverter's gate at slow.
     - serious
     - As R17.
     - As R17.
     - Open, as R10.
   * - R23
     - Switched resistor-loaded stages have unlike edges, about 10 ps a stage at slow, so a slicer
       and two drivers leave about 41% duty.
     - serious
     - Any stage ahead of the inverters keeps its edges alike or is followed by a self-biased,
       re-centring stage.
     - Row duty.
     - Held: the present buffer has no resistor-loaded stage.
   * - R24
     - A pair comparing p[k] with p[k+2] through a resistor tail has no headroom at slow_cold, and a
       0.12 V common step moves the low time of its output from 31 to 42%.
     - serious
     - Both inputs AC-coupled and biased from a replica leaving 0.2 V across the tail, or
       self-biased inverters comparing the two nodes.
     - Rows duty and main_tt.
     - Tried at tt only, with AC-coupled gates and a tail copied from iref (0.12 to 0.17 V across
       the tail), and as inverter-only comparators with AC- and DC-coupled inputs; none kept, see
       R11.
   * - R25
     - Three buffers sized for the power row reached at best 0.49 to 0.60 V at slow and never 10%
       and 90% of vdd at 8.9 GHz at slow or slow_cold.
     - serious
     - The slow corners are stated as a device limit; their best figures and the attempts are
       recorded.
     - Rows duty and phase_spacing at slow and slow_cold; ``doc/failures.rst``.
     - Recorded (``doc/failures.rst``, slow corners).
   * - R26
     - ``make run`` stopped at the first missed row, so a new user never saw the tuning and power
       figures.
     - moderate
     - The command runs every bench and prints every figure, then exits non-zero if a row missed.
     - Running ``make run`` on a clean clone.
     - Fixed: ``make run`` runs startup, tune, power, bufloop and tunebias at tt, prints every
       figure, and then exits non-zero naming the benches that missed a row (startup, at 0.9 V).
   * - R27
     - With power ignored, the best buffer found meets the outputs' levels and duty only up to
       5.5 GHz at slow and 5.0 GHz at slow_cold; the self-biased inverter's gain falls below 1 near
       5 GHz at slow.
     - serious
     - Recorded as the slow-corner bound of the specified buffer.
     - Rows startup, duty and phase_spacing at slow and slow_cold; ``design/buffer_speed.py``.
     - Recorded. ``design/buffer_speed.py`` (``make speed``) puts the weakest stage's small-signal
       unity-gain frequency at its trip point at 2.37 GHz at slow and 1.34 GHz at slow_cold, with
       on-current slew limits of 6.7 GHz and up, so no stage-by-stage estimate promises more than
       the 5.5 GHz bound and no further buffer was drawn for the slow corners.
   * - R28
     - Typical devices at 1.08 V: outputs stop above 0.6 V control (6.7 of 8.9 GHz); slow
       devices at 1.2 V: at 0.9 V.
     - serious
     - None kept; inverter gain ends near 7 GHz. The driver of R31 holds duty and spacing there,
       not the levels.
     - ``make crossings``
     - Open (pending: output-levels, start-up).
   * - R29
     - Slow devices at 1.2 and 1.32 V: top of the range 7.77 and 7.35 GHz, falling with supply.
     - serious
     - None kept; a higher top breaks start-up at tt.
     - ``make crossings`` (tune_high)
     - Open (pending).
   * - R30
     - Wire between a core node's bus and its buffer input is not simulated; a few fF takes the
       5% margin over 8 GHz at tt.
     - moderate
     - Buffer inputs placed on the node buses.
     - Datasheet, fro_top row.
     - Stated.
   * - R31
     - Fast devices at 1.08 V: the DC-coupled driver's output mean follows the predriver's
       slewing; duty 36 to 39% at -20 C and 0.9 V.
     - serious
     - Driver held at its own trip point behind a third coupling.
     - ``make crossings`` (three fast crossings)
     - Met: 50.0 to 51.3%.
