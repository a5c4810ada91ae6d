# Hunter-Quad datasheet

Hunter-Quad is a quadrature clock source on SKY130 for the half-rate receiver of an optical link. An all-pMOS LC VCO runs at 2.1 GHz (range 0) or 2.5 GHz (range 1) on an off-layout 2 nH inductor of Q 8. A master-slave divider of two tail-less CML latches halves the VCO frequency, and four CML buffers deliver the phases 0, 90, 180 and 270 degrees at 1.05 or 1.25 GHz into 40 fF per side. A 4-bit bank code trims the tank, and vctrl tunes it within a band. The band-select logic (sky130hd standard cells) searches the code at power-up against a 25 MHz reference while the receiver holds vctrl at 0.9 V.

The VCO tail follows both the range pin and the bank code, so that the tank peaks stay inside the device bounds at every code at the three sign-off corners. The tail mirror hangs on vdd, so at ff, 1.98 V and -40 C the positive tank peak exceeds its 550 mV bound (see Missed rows). With en low, every mirror gate is pulled to its off rail and the IP draws only leakage.

![The four output phases](plots/phases.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| en | in | CMOS | high runs bias, VCO, divider and buffers, low leaves only leakage |
| range | in | CMOS | 0 selects 2.1 GHz (1.05 GHz out), 1 selects 2.5 GHz (1.25 GHz out) |
| code0 to code3 | in | CMOS | bank code, 15 is the most capacitance |
| vctrl | in | 0.3 to 1.5 V | varactor control from the loop filter, held at 0.9 V during the band search |
| ibias | in | 100 uA | reference current from a pFET mirror on the same vdd |
| tank_p, tank_n | inout | | tank nodes, to the off-layout inductor with its centre tap at vss |
| out0_p/n, out90_p/n, out180_p/n, out270_p/n | out | CML | differential outputs, 40 fF per side |

The band-select logic has its own ports.

| Port | Direction | Function |
|---|---|---|
| div_clk | in | the VCO divided by 16 in CMOS levels, from the receiver's deserialiser, the logic's only clock |
| rst_n | in | asserted asynchronously, released through a two-flop synchroniser |
| en | in | the IP's enable, low restarts the search through the same synchroniser |
| ref_clk | in | 25 MHz reference, sampled as data through a two-flop synchroniser |
| start | in | search request, a level held high until done rises; a search begins whenever start is high after a reset, after en rises, or after start has been low |
| target[10:0] | in | wanted div_clk count in 128 ref_clk periods (f_VCO times 3.2e-7) |
| code[3:0] | out | bank code, to code0 to code3 |
| done | out | the code is final, and the receiver may release vctrl |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference current | 100 uA from a pFET mirror |
| Inductor | 2 nH differential, Q 8 at the band centre, centre tap at vss |
| Output load | 40 fF per side |
| Sign-off corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ff_hot (ff, 1.98 V, 85 C, passives low) |

## Band search

The logic runs on div_clk alone. For each bit from the MSB down it sets the bit, waits one ref_clk period for the tank to settle, counts div_clk during 128 ref_clk periods, and keeps the bit while the count exceeds target. A fifth window then counts the neighbouring code, and the code whose count lies nearer the target is kept. A search takes five windows of about 130 ref_clk periods (26 us), after which done rises and code holds until the next search. target must be steady during a search. While en is low div_clk stops, so en low resets the logic through the rst_n synchroniser, and a start held high begins a fresh search when en rises again.

After the stock sky130hd flow the logic covers 9776 um2 at 48% utilisation (run R4). The decision after each window is spread over eight div_clk cycles, with its subtractions taken in 4-bit slices, so that it meets a 5 ns div_clk period at the slow corner.

The VCO tables that the testbench closes its loop around come from the model at vctrl 0.9 V at each sign-off corner (`make table`). A count is the VCO frequency times 3.2e-7, so one bank step is 4.4 to 18 counts in these tables. Each count can be off by one, so where a target lies within about one count of the midpoint between two codes the logic can keep the farther code. The testbench takes its targets at the quarter points and exact midpoints of each step, on codes, and beyond both ends of the bank.

## Performance

Each figure in the table comes from run R10, `bash .ci/run` with an empty HOME in a clean clone of commit 7ca271b, and is the worst case over the three sign-off corners, with the spread over every case in brackets. The rows marked tt only are taken at typical alone. The specification sets power, phase noise and the mismatch rows there, and no analog corner bears on the logic and flow rows. The analog blocks are every drawn leaf and the drawn divider, extracted for capacitance. The tank cells are simulated from their merged extraction, which simulates exactly as Magic's netlist (see the layout notes). hunter_quad itself is not drawn, so it keeps estimated loads for the tank bus and the routes between the blocks. The model rows come from the model (the frequency error against the extracted transistors, the phase noise as an estimate), and the band-select and flow rows from Icarus and OpenROAD on the RTL. DRC runs the kit's KLayout deck sky130A_mr.drc and Magic's full rules on every drawn cell; antenna and density rules are not run. That deck checks the npc around poly contacts only inside areaid:core, so `make check` also runs the kit's licon.15 (npc 0.1 um around every licon on poly) on every drawn cell. It found no hit on commit 902406f, whose cells with poly resistors and hq_divider extract to the same netlists as those of commit aac869f (signoff extract of each), and the layout scripts of aac869f are those of R10.

| Figure | Limit | Result | Where | Status |
|---|---|---|---|---|
| Q lag behind I, whole circuit from enable | 80 to 100 deg | 90.028 deg (89.987 to 90.028) | ss_cold, range 1 | met |
| Start-up from enable | 100 ns max | 42.03 ns (28.88 to 42.03) | ss_cold, range 0 | met |
| Output swing, differential, 40 fF per side | 400 mV min | 741.3 mV (741.3 to 846.9) | ff_hot, range 0 | met |
| Power, oscillating | 36 mW max | 30.3225 mW (28.2 to 30.323) | tt only, range 0 | met |
| 2.1 GHz inside the tuning span | 0 MHz min | 42.22 MHz (42.22 to 58.86) | ff_hot | met |
| 2.5 GHz inside the tuning span | 0 MHz min | 71.05 MHz (71.05 to 88.7) | ff_hot | met |
| Divider ratio, 1.8 to 2.9 GHz in | 1.99 to 2.01 | 1.99939 (1.9994 to 2) | ss_cold, 1.8 GHz | met |
| I/Q error, mean plus three sigma, 30 samples | -3 to 3 deg | -1.306517 deg (-1.3065 to 1.3045) | tt only, 2.5 GHz | met |
| Model against transistors, range 0, code 8, vctrl 0.9 V | 2 % max | 0.175 % (0.056 to 0.175) | tt | met |
| Model against transistors, range 1, code 8, vctrl 0.9 V | 2 % max | 0.362 % (0.137 to 0.362) | ss_cold | met |
| Phase noise at 1 MHz offset, 1.25 GHz output (estimate) | -110 dBc/Hz max | -129.12 dBc/Hz (-129.12) | tt only | met |
| Band-select bench failures | 0 max | 0 (0) | tt only | met |
| Outputs unknown after reset | 0 max | 0 (0) | tt only | met |
| Routing violations, stock sky130hd flow | 0 max | 0 (0) | tt only | met |
| Worst slack, slow corner, 5% derate | 0 ns min | 0.1464 ns (0.1464) | tt only | met |
| Worst slack, fast corner, 5% derate | 0 ns min | 0.1126 ns (0.1126) | tt only | met |
| Tank over output frequency, whole circuit | 1.99 to 2.01 | 1.99978 (1.9998 to 2) | ss_cold, range 0 | met |
| Tank amplitude per side, code 15 | 300 mV min | 312.3 mV (312.3 to 457) | ss_cold, range 0 | met |
| Least successive output phase step | 80 deg min | 89.945 deg (89.945 to 89.967) | ss_cold, range 1 | met |
| Greatest successive output phase step | 100 deg max | 90.082 deg (90.064 to 90.082) | ff_hot, range 1 | met |
| Worst step error (out180-out270 of three), 30 samples | -3 to 3 deg | 1.598827 deg (-1.2364 to 1.5988) | tt only, 2.5 GHz | met |
| Divider ratio at 0.225 V drive per side, 1.8 to 3.2 GHz | 1.99 to 2.01 | 2.00441 (1.9989 to 2.0044) | ss_cold, 3.2 GHz | met |
| Clock amplitude at the latch gates, 0.3 V drive | 255 mV min | 257.1 mV (257.1 to 268.7) | ff_hot, 2.9 GHz | met |
| Clock share of the tank-node amplitude | 85 % min | 91 % (91 to 93) | ff_hot, 1.8 GHz | met |
| Varactor reach either side of vctrl 0.9 V, range 0, in bank steps | 1 min | 1.422 (1.422 to 1.971) | ff_hot | met |
| Varactor reach, range 1, in bank steps | 1 min | 1.566 (1.566 to 2.369) | ff_hot | met |
| Positive tank peak, both ranges, codes 0, 14, 15, vctrl 0.3 and 1.5 V | 550 mV max | 520.403 mV (344.32 to 520.4) | ff_hot, code 15, range 0, vctrl 0.3 | met |
| Negative tank peak, same cases at vctrl 1.5 V | 500 mV max | 439.657 mV (291.33 to 439.66) | ff_hot, code 15, range 0, vctrl 1.5 | met |
| Least tank amplitude, same cases | 300 mV min | 322.042 mV (322.04 to 487.38) | ss_cold, code 15, range 0, vctrl 1.5 | met |
| Off switch drain to gate, same cases | 2.45 V max | 2.34006 V (0 to 2.3401) | ff_hot, code 15, range 1, vctrl 0.3 | met |
| Varactor gate to channel, same cases | 2.0 V max | 1.93984 V (0.59824 to 1.9398) | ff_hot, code 15, range 0, vctrl 1.5 | met |
| vdd and ibias current with en low | 10 uA max | 8.69703 uA (6.1492 to 8.697) | ff_hot | met |
| Restart after en falls and rises | 100 ns max | 42.48 ns (29.35 to 42.48) | ss_cold | met |
| Model table against the committed table, counts | 1 max | 0 (0 to 0) | tt | met |
| hq_divider: systematic I/Q step error, no mismatch | 0.2 deg max | 0.1622 deg (0.0861 to 0.1622) | ss_cold, 2.1 GHz | met |
| hq_latch: latch amplitude, 0.3 V drive | 600 mV min | 517 mV (517 to 589.2) | tt, 2.5 GHz | missed |
| hq_coupler: clock share with both latches running | 85 % min | 91 % (91 to 93) | ff_hot, 1.8 GHz | met |
| hq_buffer: swing into 40 fF from a latch-like drive | 400 mV min | 636.5 mV (636.5 to 752.3) | ss_cold, 0.9 GHz out | met |
| hq_capbank: Q at code 15, 2.1 GHz | 50 min | 61.4617 (61.462 to 70.31) | ss_cold | met |
| hq_rangebank: Q in range 0, 2.1 GHz | 50 min | 61.5144 (61.514 to 68.086) | ss_cold | met |
| hq_varactor: large-signal span, vctrl 0.3 to 1.5 V | 0.25 pF min | 0.551487 pF (0.55149 to 0.62426) | ff_hot | met |
| hq_vco_core: transconductance of one pair device | 41 mS min | 28.106 mS (28.106 to 32.557) | ff_hot | missed |
| hq_bias: current with en low | 10 uA max | 3.22988 uA (1.5569 to 3.2299) | ff_hot | met |

At ff_hot the top bench draws 37.06 mW in range 0 and 34.08 mW in range 1 (signoff sim of the top bench at ff_hot, commit 4908788, whose circuits are those of 7ca271b). The 36 mW limit binds at typical alone, so no row judges these.

The phase noise is an estimate. ngspice has no periodic noise analysis, so the model takes the core's noise from `.noise` at its operating point, the tank Q from the block runs, and applies Leeson's expression at the 2.5 GHz VCO, less 6 dB for the divide-by-two. The flicker region is not modelled, and the tail's own noise term is not in it yet.

The model (hunter_quad/model.py) takes every parameter from block runs that the model bench makes at the corner it runs at: the tail at every code, the pair's capacitance and fundamental current against amplitude, the varactor's capacitance against vctrl and tank voltage, each bank bit, the range bank and the divider load. The amplitude is where the pair's current balances the tank loss, and the varactor and pair capacitances are averaged over that swing. The same bench writes the code tables of the band search, which `make table` regenerated on commit 02e474b, after the redraw and the range 0 leg change.

The tuning bench's best codes at tt are 3 (range 0) and 4 (range 1), against the 7 or 8 of the plan, because the redraw added wiring capacitance to the tank (layout notes). Every tuning row holds.

## Resistance extracted

CI signs off on capacitance-only extraction. `make rc` runs the tank and clock benches again with Magic's resistance extraction on every drawn leaf that carries the tank or the clock (hq_vco_core, hq_varactor, hq_capbank, hq_rangebank, hq_coupler, hq_latch, hq_buffer), beside the same cases with capacitance only, and fails on a missed row or on a tank amplitude or output swing more than 10% down. It has not yet passed, and the row `rc` stands in the pending list.

Before the redraw, on the stress case at ss_cold, range 0, code 14 and vctrl 0.3 V (367.6 mV and 1950.5 MHz with capacitance only), resistance on one cell at a time gave these tank amplitudes (`make rc-split` on commit 244476a, whose circuits are those of commit 55a7df0):

| Resistance on | Tank amplitude | Frequency |
|---|---|---|
| hq_vco_core | 178.6 mV | 1835.3 MHz |
| hq_varactor | 343.3 mV | 1948.6 MHz |
| hq_capbank | 301.1 mV | |
| hq_rangebank | 310.2 mV | |
| hq_latch | 352.2 mV | |
| hq_coupler | 367.7 mV | |
| hq_buffer | 367.3 mV | |

After the redraw:

| Case | Capacitance only | With resistance | Run |
|---|---|---|---|
| capacitor bank Q at code 15, 2.1 GHz | 61.5 (ss_cold) to 70.3 | 34.1 (ss_cold) to 41.4, missed | `make rc` cases capbank, commit 7ca271b |
| range bank Q in range 0, 2.1 GHz | 61.5 (ss_cold) to 68.1 | 30.7 (ss_cold) to 37.9, missed | `make rc` case rangebank, commit 7ca271b |
| stress case above, resistance on hq_vco_core alone | 349.2 mV, 1881.9 MHz | 314.4 mV, 1872.4 MHz, more than 10% down | signoff sim of the stress bench on a copy with rc on hq_vco_core, the layout of commit de172b0, which is that of commit 7ca271b |
| the same, resistance on hq_varactor alone | 349.2 mV | 347.9 mV, 1881.3 MHz | the same |
| the same, resistance on both banks | 353.1 mV | 338.8 mV | signoff sim of the stress bench on a copy with rc on both banks, commit 61b08a1 |
| divider at 0.225 V a side, ss_cold, 1.8 / 2.35 / 2.9 / 3.2 GHz | ratio 2 at each, 651.9 / 637.9 / 571.6 / 506.1 mVpp | ratio 2 at 1.8 and 2.35 GHz (594.6 and 547.9 mVpp), 1.4506 at 2.9 GHz, no ratio at 3.2 GHz (317.1 mVpp), missed | signoff sim of the divider bench on a copy with rc on hq_latch, hq_coupler and hq_buffer, commit c2dfc05 |
| the same at ff_hot | ratio 2 at each, 590.9 / 558.0 / 489.9 / 435.1 mVpp | ratio 2 at 1.8 and 2.35 GHz (518.7 and 459.9 mVpp), no ratio at 2.9 and 3.2 GHz (352.9 and 266.3 mVpp), missed | the same |

The gates are no longer where the divider loses its range with resistance: every finger's extracted gate pole is above 29 GHz, and the clock amplitude with resistance is within 2.5 mV of the capacitance-only figure. The cause is not found yet. The banks' Q is set by their switch straps (see the layout notes). The redrawn cells extract with many more resistors (17420 in hq_vco_core, 34129 in hq_varactor), and a stress case with resistance on the core alone took about 37 minutes, on the varactor alone about 60, and on both more than 90. The whole-circuit, stress floor and stress peak cases of `make rc` have therefore not finished in any run yet, and their bounds (75 and 30 minutes) will need raising before they can.

## Missed rows

Every binding row that missed stands in the project's pending list with its reason. A stretch row is printed and gates nothing.

- **I/Q error within 1 degree (stretch).** See the figure in the table above, mean plus three sigma of 30 samples at tt. The 200-sample run has not been made on the redrawn divider. The last one (commit 3d3f015) gave a sigma of 0.36 to 0.37 deg and 1.15 deg for mean plus three sigma at 2.5 GHz.
- **Latch amplitude (hq_latch).** 517 mV at tt and 2.5 GHz against 600 mV in the latch redrawn with short fingers (586.8 mV before). The short fingers carry about 8% less current per um than the vclk replica's wide ones, and the strips of the extra fingers add wiring (22.5 fF on each output against 15.6 fF). Three placements of the latch's port band were tried (518.7, 521.7 and 517.3 mV). A wider clock device pulled the clock amplitude under its row at ff_hot. Drawing the vclk replica in hq_bias with the latch's finger width is the next step. The whole circuit still divides at every corner, and the I/Q rows are met.
- **Pair transconductance (hq_vco_core).** 27.5 mS at ff_hot against the 41 mS that one device of the budget assumed. The code-15 tail was lowered to hold the tank peaks inside the device bounds. Tank amplitude and start-up hold at every corner with this pair.
- **Resistance extracted.** The bank Q rows and the divider at 2.9 and 3.2 GHz miss with resistance extracted (see above).
- **Tank peak at ff, 1.98 V and -40 C.** At this crossing, with low passives, the positive tank peak reaches 577.8 mV against 550 mV (range 0, code 15, vctrl 0.3 V), and the off switches see at most 2.388 V from drain to gate against 2.45 V (range 1, code 15, vctrl 0.3 V). Both come from signoff sim of the stress bench at ff_hot with temp -40, commit 4908788. No sign-off corner is cold at high supply, and the supply-regulated tail of later work is meant to hold the swing there.
- **Outside the sign-off corners.** `make crossings` has not been run on the redrawn leaves. On commit 3d3f015 it missed five rows, which are listed in the note on crossings and mismatch.

## Plots

`make plots` draws every plot below with doc/plots/make_plots.py from the runs that its arguments name, and prints that run on each plot. The plots below were drawn before the redraw of this release and have not been drawn again, so they show the design of commit 5601fc8.

![Tuning curves](plots/tuning.png)

The model's tuning curves at tt for vctrl 0.3, 0.9 and 1.5 V, with the spread from ss_cold to ff_hot at 0.9 V (model bench in run R4, commit 5601fc8).

![I/Q error histogram](plots/iq_histogram.png)

The untrimmed I/Q error of the 200-sample `make mismatch` run at tt (commit 3d3f015, extraction).

![Phase noise estimate](plots/phase_noise.png)

The phase noise estimate at the 1.25 GHz output against offset (model bench at tt in run R4, commit 5601fc8). It leaves out the flicker region.

The four output phases at the top of this sheet come from the whole-circuit bench at tt in range 1 (top bench in run R4, commit 5601fc8). The drawn cells, as they were drawn at commit 5601fc8, before the short fingers, the drawn divider and the bank sheets (the images have not been drawn again):

| | | | |
|---|---|---|---|
| ![hq_latch](plots/cell_hq_latch.png) hq_latch | ![hq_coupler](plots/cell_hq_coupler.png) hq_coupler | ![hq_buffer](plots/cell_hq_buffer.png) hq_buffer | ![hq_capbank](plots/cell_hq_capbank.png) hq_capbank |
| ![hq_rangebank](plots/cell_hq_rangebank.png) hq_rangebank | ![hq_varactor](plots/cell_hq_varactor.png) hq_varactor | ![hq_vco_core](plots/cell_hq_vco_core.png) hq_vco_core | ![hq_bias](plots/cell_hq_bias.png) hq_bias |
