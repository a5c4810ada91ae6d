Design review
=============

The plan was reviewed before design work by reading and arithmetic, with concrete failing cases at the worst corner.
The findings below were folded into the plan, and no requirement was eased.
A second reading of the plan against the specification gave four more cases, listed after them.
"Covered by" names the bench, row or fault in ``signoff/hunter_quad.toml`` that shows the case, or says that nothing does yet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The tank amplitude was budgeted at code 8, but the acceptance run is at code 15. Range 0, code 15 at ss_cold with cap high runs near 1.86 GHz with Rp near 137 ohm, which gives about 0.27 V per side at 7 mA.
     - major
     - The worst tank is budgeted instead. The tail is 9 mA in range 0, the switches are sized for Q 50, and the pair for 41 mS.
     - Project row ``tank_amplitude`` (top.tank_mv, 300 mV per side or more, every corner), locked rows ``function`` and ``startup``.
   * - DR2
     - An off bank switch's drain sits at vdd and carries most of the tank swing, so at ff_hot it peaks near 2.45 V against its grounded gate. At a fixed tail the amplitude doubles from range 0, code 15 to range 1, code 0.
     - major
     - The pull-up to vdd is kept, because the specification asks for it. The tail is switched with range in ``hq_bias``, and the pair's n-well is tied to its common source. The varactor n-well stays at vdd so it remains an inversion-mode device.
     - The ``stress`` bench over range, code and vctrl with the project rows ``stress_peak_positive``, ``stress_peak_negative``, ``stress_amplitude``, ``stress_switch`` and ``stress_varactor`` at every corner (see R3.1), and the top bench's ``stress_v``.
   * - DR3
     - A band search that keeps a bit while the count exceeds the target ends one code from the nearest in about half of all targets.
     - major
     - A fifth window compares code plus one (code 0 against code 1 where no bit was kept), and the bench allows one count of synchroniser uncertainty.
     - The ``band_select`` bench, with targets at the quarter points and midpoints of every step in both ranges at each corner's table, locked row ``band_select_bench``. A target within about one count of a midpoint can still end on the farther code, which the datasheet states.
   * - DR4
     - The tail-less divider runs free near its self-oscillation frequency before the tank swings, so a dead VCO would still give quadrature outputs.
     - major
     - Outputs are measured only once every output period is twice the tank period within 1%. Start-up is defined to that point. The divider as built does not run free: with both clocks at vclk a kick dies away as a damped ring near 1.2 GHz, so the check guards against a divider that would.
     - Project row ``ratio`` (top.ratio, 1.99 to 2.01), and the planted fault ``vco_tail_off``, which must fail ``function_tt``.
   * - DR5
     - The divider and iq benches need vclk and nbias, which only ``hq_bias`` makes. Ideal sources there would fix vclk at its typical value.
     - major
     - Both benches contain ``hq_bias`` fed by the same real reference source as the top bench.
     - The cell lists of the ``divider`` and ``iq`` benches.
   * - DR6
     - With Q-50 switches extracted finger by finger, the whole-circuit run at ss_cold would take about 50 minutes.
     - major
     - Wide devices are few multi-finger instances, the pbias filter settles in a few nanoseconds, and the top run ends at 80 ns.
     - Run times of run R2 in the README, on the extracted leaves: the whole-circuit bench at ss_cold takes about 3 minutes a range alone, and R2 took 146.5 min of CPU time and 33.5 min of wall time on 8 cores that it shared with other runs for most of its length, so the 30-minute aim is not shown on an idle machine.
   * - DR7
     - 41 mS at ss_cold needs about 450 um of pair width, which is 0.43 to 0.55 pF per side against the 0.35 pF budgeted.
     - minor
     - The pair is budgeted at 0.55 pF and the fixed trim MIM takes the remainder.
     - Locked rows ``tune_low`` and ``tune_high``, and the code printed by the tuning bench.
   * - DR8
     - Clock devices of 45 um by 0.15 um load the coupler with about 0.12 pF per side, so a 0.05 pF coupler passes only 42% of the drive.
     - major
     - The running clock gates load each clock node with about 0.13 pF, so even 0.12 pF of coupling passed only 66%. The coupler is 1.5 pF per side with 3.6 kohm bias resistors, which passes 91 to 93% of the tank-node amplitude on the extracted leaves. The divider bench prints the clock amplitude at the gates.
     - Locked row ``iq_error``, and the project rows ``clock_share``, ``clock_amplitude`` and ``divider_margin`` (the divider still divides at 0.225 V per side).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - The band search runs while the loop filter rests at one end of vctrl, where the varactor can only move the frequency one way. A code 0.4 of a step slow at 0.3 V can never reach the target.
     - major
     - The receiver holds vctrl at 0.9 V until the search is done, and the model's code table is built at 0.9 V. The varactor must give at least one bank step of reach on each side of 0.9 V at every corner.
     - Project rows ``reach_low`` and ``reach_high`` (1.70 steps or more). The model bench writes its code tables at vctrl 0.9 V, the ``band_select`` bench closes its loop around them, and the project row ``table_stale`` fails when a committed table is out of date.
   * - R2.2
     - Only the Q-minus-I angle was checked, so an out180 buffer wired uncrossed, or a skew in out180 or out270, would pass every row.
     - major
     - The top bench prints the least and greatest of the four successive phase steps, and the iq bench prints each step's error.
     - Project rows ``quadrature_step_low``, ``quadrature_step_high``, ``iq_step_90_180``, ``iq_step_180_270`` and ``iq_step_270_0``.
   * - R2.3
     - A tuning bench that loads the tank with the coupler alone misses the clock gates behind it, about 3% of the range 1 capacitance, and reads the frequency too high.
     - major
     - The tuning bench loads the tank with the coupler and the divider, biased from hq_bias and running.
     - Locked rows ``tune_low`` and ``tune_high``.
   * - R2.4
     - Device stress was taken at code 15, where the amplitude is lowest. At code 0 the amplitude reaches 0.6 to 0.68 V per side, the off switch 2.53 V and the varactor oxide 2.16 V at ff_hot.
     - major
     - The tail now follows the bank code, which needed a code input on ``hq_bias``. The plan was amended and reviewed again (R3.1 below).
     - The ``stress`` bench and its rows, as for R3.1.

Cases from the review of the amended plan
-----------------------------------------

The plan was amended after the first circuit: the tail follows the bank code, enable became a mode of its own, and the layout section was written. One more reading of the amended plan by arithmetic gave three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.1
     - The bounds were set on the amplitude, but the tank's positive peak is about 1.15 of it. In range 1 at codes 14 and 15 and ff_hot, a 0.53 V amplitude gives a positive peak near 0.61 V and about 2.50 V on the off range switch. The stress bench ran only code 0, which is the mildest case once the tail follows the code.
     - major
     - The bounds are on the peaks: positive peak 0.55 V or less, negative peak 0.50 V or less at vctrl 1.5 V, amplitude 0.30 V or more. The reference of the VCO tail gets binary-weighted legs switched by the code bits, so the code-0 tail is about two thirds of the code-15 tail. The stress bench covers range 1 at codes 0, 14 and 15 and range 0 at codes 0, 14 and 15, each at vctrl 0.3 and 1.5 V.
     - Project rows ``stress_peak_positive``, ``stress_peak_negative``, ``stress_amplitude``, ``stress_switch`` and ``stress_varactor`` at every corner, with ``tank_amplitude``, ``startup`` and ``power`` kept.
   * - R3.2
     - With en low, a reference held by a junction clamp to vdd sits about 0.5 V above vdd at 85 C, and a pFET disconnect would conduct through its own junction into vdd.
     - minor
     - Every bench feeds ibias from a pFET mirror from vdd, whose compliance stops at vdd. The disconnect under the reference diode is an nFET, and every mirror gate is pulled to its off rail when en is low.
     - The ``enable`` bench (en falls after lock and rises again), with project rows ``disabled_current`` (10 uA or less) and ``restart`` (100 ns or less) at every corner. The pin voltage is printed.
   * - R3.3
     - div_clk stops while en is low, so a count window of the band search that spans an en toggle gains or loses up to one reference period, about one code step.
     - minor
     - en restarts the search through the same synchroniser as rst_n.
     - The ``band_select`` bench drops en, and in other cases rst_n, six times within each of the five windows of a search, at phases against ref_clk that would make a window running across the gaps decide wrongly. A copy of the logic with en left out of its reset failed all five en cases.

Cases from the review of the built design
-----------------------------------------

A review of the landed design, with the leaves drawn, gave nine cases (R4.1 to R4.9) and a review of the amended plan five more (R5.1 to R5.5). The rows below say what covers each so far. Those not yet covered stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R4.5
     - A start pulse together with an en toggle left done low for 700 reference periods, because div_clk stops while en is low and the edge was lost.
     - moderate
     - start is a level held until done. A search begins whenever start is high after a reset, after en rises, or after start has been low.
     - The ``band_select`` bench: start held through nine en drops at spread times in five variants, en falling inside each of the five count windows, start raised with en and before it, and start dropped and raised after done and inside a search.
   * - R4.6
     - The bench's one-count rule passed because of where its targets sat; a table scaled by 0.97 with targets at 0.35 to 0.65 of a step failed it.
     - minor
     - Every window's count is checked against the exact window length within one count, and the decision against the counts the logic measured.
     - The ``band_select`` bench, with targets at 0.35, 0.45, 0.55 and 0.65 of every step and a VCO at 0.97 and 1.03 of its table.
   * - R4.7
     - With equal slopes, a near-zero latch offset and no bank, range or divider loss, a model with swapped slopes or dropped losses passed every test.
     - minor
     - Unequal slopes, a nonzero latch offset and nonzero losses, with answers worked by hand.
     - ``tests/test_model.py``. Copies of the model with the slopes swapped, or the bank, range or divider loss dropped, each fail two to six of its cases.
   * - R4.9
     - A tank with its tail off rings down at its passive resonance, which reads as a plausible frequency.
     - minor
     - The tuning post step prints a figure only from waveforms that swing 300 mV per side with amplitude and period within 2% from one period to the next.
     - ``measure.steady_amplitude`` and ``tests/test_tuning.py`` (steady, ring-down, small, garbled and missing cases), and the tuning bench, which applies it to every waveform it writes.

Cases from the reviews of the resistance work
---------------------------------------------

The rows below complete R4 and R5, and add the review of the drawn leaves with their resistance extracted (R6.1, R6.2) and of the resistance budget (R7.1 to R7.5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R4.1
     - At ff, -40 C and 1.98 V with low passives, range 0, code 15, vctrl 0.3 V, the positive tank peak reaches 577.8 mV against 550 mV (stress bench, commit 4908788). No sign-off corner is cold at high supply.
     - major
     - A supply-regulated tail, with the stress rows also run at -40 C at every corner and a crossing at ff, -40 C and 1.98 V. Not built yet.
     - Nothing in CI. The figure stands in the pending row ``regulated_tail``.
   * - R4.2
     - Pair gates, varactor gates and bank trunks carry resistance that the capacitance-only extraction cannot see. Lumped at the leaf ports, they took the floor case from 328 mV to 126 mV.
     - major
     - A resistance budget met by construction, with a hand table. The check moved from lumped resistors to Magic's resistance extraction (see R6.1).
     - The layout notes' table, and ``make rc`` (see R6.1).
   * - R4.3
     - The latch's d and q ports made one leg of the crossed master-to-slave link about 15 um longer than the other.
     - moderate
     - The latch's ports moved onto a band of link tracks, and hq_divider is drawn with both links straight and equal.
     - Row ``iq_systematic`` of ``signoff/hq_divider.toml``, no mismatch, 0.2 degree at every corner at 2.1 and 2.5 GHz.
   * - R4.4
     - Shorted dummies at the ends of the bank switch rows carried the whole switch node's junction area a second time (range bank: 121.8 um2).
     - moderate
     - The bank switch rows end in floating poly lines instead. The range bank's switch node now reads 114.8 um2, the drawn strips.
     - The layout notes, from ``signoff extract`` of both banks. The bands are not re-centred yet (see failures).
   * - R4.8
     - The phase noise estimate leaves out the tail's low-frequency noise through the frequency's sensitivity to tail current.
     - minor
     - The model adds the tail's term with the supply-regulated tail. Not built yet.
     - Nothing yet; listed with the regulated tail in ``signoff/pending``.
   * - R5.1
     - A reference of ibias times poly would put the regulator in dropout at ss_cold.
     - major
     - A replica reference for the regulated tail. Not built yet.
     - Nothing yet; the regulated tail is in ``signoff/pending``.
   * - R5.2
     - A third range's off segment would pull range 1's top from 2.94 to about 2.76 GHz.
     - major
     - Off residue budgeted at 0.15 pF a side and codes re-centred. Not built yet.
     - Nothing yet; the third range is in ``signoff/pending``.
   * - R5.3
     - With the first resistance budgets, the amplitude floor falls under 300 mV.
     - major
     - Tank bus 0.02 ohm a side, the reference diode tapped at the tail's mean source, and about 10% more tail. The tank bus and the tail reference move are not built yet.
     - ``make rc`` on the drawn leaves; the rest is in ``signoff/pending``.
   * - R5.4
     - The bench list outgrows CI's CPU budget.
     - major
     - The tank cells sign off on merged extractions (identical parallel fingers as one device of m), which are exact and about five times faster. Every bench keeps its full case list.
     - CI's printed CPU time and the bench table in the README.
   * - R5.5
     - No rail can host the varactor well.
     - minor
     - The well stays at vdd.
     - The pushing split of the regulated tail, not built yet.
   * - R6.1
     - With resistance extracted on the tank cells, the VCO does not start within the whole-circuit bench's 80 ns at tt or ss_cold.
     - critical
     - The pair in 3 um fingers and the varactor in 2 um fingers, both contacted at both ends, and the bank plates and switch buses on stacked sheets.
     - ``make rc`` (top at tt and ss_cold in both ranges, the stress floor and peak cases) and ``make rc-split``, recorded in the datasheet.
   * - R6.2
     - With resistance extracted on the divider and buffers, the divider loses its ratio at 2.9 GHz and at 2.5 GHz at ss_cold.
     - major
     - Every finger on the clock and data paths and the buffer inputs has its extracted gate pole above 29 GHz.
     - ``make rc`` (divider at 2.1, 2.5 and 2.9 GHz at ss_cold and ff_hot).
   * - R7.1
     - Both-end contacts triple what the extractor reads against the distributed value, so a layout sized by the distributed formula reads over budget.
     - major
     - Every row of the hand table is written as Magic reads it (R/4 for both ends, R/2 for one end, 152 ohm a contact cut).
     - The layout notes' table, against the extracted figures beside it.
   * - R7.2
     - The gate rows left out the contacts and the varactor's source-drain straps.
     - major
     - The contacts are in every gate row. The varactor's halves are 0.58 ohm apart through their straps, so a side reads 0.97 ohm with its gate.
     - The layout notes' table; ``make rc``.
   * - R7.3
     - Magic's resistance extraction reads nominal contact and via values at every corner.
     - major
     - The bank straps are also computed by hand at Magic's high-end values. They miss their row at nominal already.
     - The layout notes' table; the bank Q rows in ``make rc``; ``signoff/pending``.
   * - R7.4
     - Shorter fingers take CI past its time budget.
     - major
     - See R5.4. The extracted device count went from 794 to 1794.
     - CI's printed CPU time and the README's bench table.
   * - R7.5
     - The tank bus row could not be met within its capacitance.
     - major
     - Budgeted as its tapped currents see it. The tank bus belongs to hq_tank, which is not drawn yet.
     - Nothing yet; hq_tank is in ``signoff/pending``.
