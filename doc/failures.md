# Design failures

Each note gives what failed, why, and what was changed. They are in the order they were met. Figures before a fix come from single `signoff sim` runs of the block's own bench at the corner named, made while designing. Figures after a fix come from run R1 of the README (commit f96f568).

## Bias

- **Tail reference starved at ss_cold.** The pFET reference diode at 0.5 um needed 1.39 V of source-gate voltage at ss_cold, which left its nFET sink in triode and the VCO tail at 5 mA instead of 9 mA. The reference diode and the tail were shortened to 0.25 um, which gives the sink about 0.39 V.
- **Enable switch starved at ss_cold.** The series enable switch between ibias and the diode had only 0.78 V of gate drive at 1.62 V and passed 60 uA of the 100 uA. The switch now sits under the diode's source, where it sees the whole supply, and a wide pass gate joins the diode to the nbias line, which is pulled low when disabled.
- **Replica mirror starved at ss_cold.** The vclk replica's pFET mirror at 0.5 um left its nFET sink with 0.27 V at ss_cold. It was shortened to 0.25 um.
- **Slow pbias.** The 20 kohm pbias filter against the 2.5 pF tail gate gave a 55 ns time constant, and start-up took 131 ns against the 100 ns limit. The filter resistor is now 2 kohm (tau 5 ns), and start-up is 24 to 37 ns.
- **Power over 36 mW at typical.** The tail-less latches draw more than their bias current once the tank swings fully (4.9 mA for the pair of latches at 0.5 V per side, against 2.5 mA budgeted), and the whole circuit took 37.1 mW in range 0. The clock replica density was lowered (xmrep from 108 um to 324 um at the same current), the range 0 tail was reduced from 9.0 to 8.4 mA, and the buffer tails from 80 um to 72 um. Power is now 33.6 mW in range 0.
- **Tail fixed per range overdrove the tank at low codes.** With the tail switched by range alone, the tank reached 597 to 678 mV per side at code 0 and vctrl 1.5 V, with 2.53 V on an off range switch and 2.16 V on the varactor oxide, because the inductor's Rp rises with frequency. hq_bias now takes code0 to code3 and feeds the tail reference from binary-weighted nbias legs (0.6, 1.2, 2.4 and 4.8 um at 1 um) switched by the code bits, on top of a fixed leg and the range 0 leg. At tt the tail is 5.4 and 7.6 mA at codes 0 and 15 in range 0, and 4.6 and 6.8 mA in range 1, so the code-15 tail came down from 8.4 and 7.2 mA (tail currents from a copy of the stress deck at commit c13d0a4 with an ammeter in the tail, vctrl 0.9 V).
- **Tail legs balanced between ss_cold and ff_hot.** The least amplitude falls at ss_cold and the highest positive peak at ff_hot, both at codes 14 and 15, and the corner spread of the tail (5.6 against 8.9 mA at code 15) leaves only a few percent between the 300 mV and 550 mV bounds. Three settings were tried. A 126 uA fixed leg and a 35 uA range leg met every stress row on the rig of that time (303 mV least, 524 mV peak), and 131 uA and 36 uA gave 314 mV and 535 mV there, but the whole circuit at ss_cold, range 1, gave 292 mV (row tank_amplitude) because the rig was wrong (see the tank rig note under VCO and tank). With the rig mended, 140 uA and 29 uA give 308 mV in the whole circuit and a 537 mV peak on the rig (signoff sim of the top and stress benches, commit c13d0a4).
- **nbias slow behind its pass gate.** At ss_cold both halves of the 40 um pass gate between ibias and nbias see under 0.9 V of drive, and the four buffer tails hang on nbias, so nbias settled with a time constant near 40 ns and the VCO tail rose through the top bench's 60 to 80 ns window. The enb inverter was not the main cause. In hand runs of the bias bench deck on the extracted block, with four buffer tails on nbias, at ss_cold, code 15 and range 0, the tail was 5.59 mA at 60 ns and 5.90 mA at 80 ns against 6.23 mA at 140 ns (commit ebc9e38). A pass gate of 160 um a half, an enb inverter of 4 and 2 um for the larger gate and a 1 kohm pbias filter (tau 2.5 ns, a 60 MHz pole against ripple at 4.2 GHz) gave 6.19 mA at 60 ns and 6.23 mA at 80 ns (commit b403a4a). The wide pass gate, however, leaks into nbias once en falls, and disabled_current rose to 13.47 uA at ff_hot against 10 uA (signoff sim of the enable bench, commit 11576b9). In hand runs of the bias_off deck at ff_hot on the schematic block, over the enable bench's window, the block drew 5.30, 6.84 and 9.53 uA with 40, 80 and 160 um halves, so the pass gate went back to 40 um and the stronger enb inverter and the 1 kohm filter stay. disabled_current is then 8.45 uA at ff_hot (enable bench, commit e5d016a). On the schematic at ss_cold, code 15 and range 0, the tail is then 5.87 mA at 60 ns and 6.08 mA at 80 ns against 6.26 mA settled.
- **Code legs spread more over the corners than the fixed leg.** Drawn in 0.6 um fingers, the code legs varied 1.6 times from ss_cold to ff_hot against 1.2 times for the fixed leg, so the code-15 tail spread 1.32 times against 1.19 at code 0 (same hand runs, commit b403a4a). Each code and range leg is now one finger, which gives about 1.2 at every code.
- **Amplitude window after re-centring the bands.** The higher frequency at every code raised Rp, so the peaks rose past 550 mV while the least amplitude rose well clear of 300 mV. Each try below is a `signoff sim` of the stress bench at ss_cold and ff_hot over its twelve cases.

  | Commit | Fixed, range 0 and code-step legs | Least amplitude | Highest positive peak |
  |---|---|---|---|
  | e48758c | 140, 29 and 6 uA, code legs in 0.6 um fingers | not run at ss_cold | 572.9 mV, ff_hot, range 1, code 15, vctrl 0.3 V |
  | 7317ecc | 136, 30 and 5.4 uA, one finger a leg | 350.2 mV, ss_cold, range 0, code 15, vctrl 1.5 V | 561.7 mV, ss_cold, range 1, code 0, vctrl 0.3 V |
  | 11576b9 | 128, 30 and 5.6 uA | 338.0 mV, ss_cold, range 0, code 0, vctrl 1.5 V | 539.6 mV, ff_hot, range 1, code 15, vctrl 0.3 V |

  Note that in range 1 at code 0 the ss_cold tank swings more than the ff_hot one (510 against 500 mV at commit 11576b9), so that case bounds the fixed leg from above. At commit 11576b9 the negative peak at vctrl 1.5 V is 460.0 mV, the off switches see 2.357 V and the varactor 1.960 V, all at ff_hot in range 1 and code 15.

## VCO and tank

- **Varactor step in the wrong place.** At 0.5 um the varactor's C-V step sat near vctrl 1.2 V, which left only 0.4 of a bank step of reach above 0.9 V at ss_cold. The varactor was moved to 0.15 um (760 um a side), which centres the step, and the trim MIM was reduced.
- **Range step too large.** The first range bank added 2.0 pF per side against the 1.7 pF needed. Its MIMs were shrunk from 24 um to 22 um squares.
- **Frequency drift from varactor charge pumping.** With vctrl behind 10 kohm alone, the varactors pumped charge and the frequency drifted 0.3% in 15 ns. The benches now hold vctrl with a 20 pF loop-filter capacitor behind the 10 kohm.
- **Range 1 the weakest tank.** With the range 1 tail at two thirds of range 0, range 1 at code 15 and ss_cold gave 280 mV per side, under the 300 mV row. The range 1 tail is now 0.86 of range 0 (7.2 mA against 8.4 mA), which gives 367 mV.
- **Tank rig without the output buffers.** The tank rig behind the stress and tuning benches left out the four buffers. Their running tails pull nbias about 10 mV lower at ss_cold, which lowered the VCO tail in the whole circuit by 10% (4.9 against 5.5 mA at code 15, range 1). The rig now carries the buffers and their 40 fF loads.
- **Stress window before the amplitude settled.** After the start-up kick the amplitude overshoots and decays for about 20 ns at ss_cold, so the 6 to 14 ns window read 2.5% high. The stress bench now measures from 20 to 28 ns.
- **Band centres low after extraction.** With every leaf extracted, a sweep of the stress bench over the codes at tt and vctrl 0.9 V gave 2082 MHz at code 4 in range 0 and 2532 and 2402 MHz at codes 0 and 4 in range 1, which puts 2.1 GHz near code 3 and 2.5 GHz near code 1 against codes 7 or 8 in the plan (commit ebc9e38). Fitted as 1/f^2 against the code, range 1 carried 6.4 bank steps of 110 fF too much and range 0 4.3 steps. The trim MIMs went from 9.9 to 3.3 um squares, which takes about 0.72 pF off each side in both ranges, and the range MIMs from 22 by 22 um to 22 by 24.8 um, which puts 0.25 pF back in range 0. The same sweep now gives 2117 and 2088 MHz at codes 7 and 8 in range 0, and 2523 and 2476 MHz in range 1 (commit e48758c).

## Divider and buffers

- **Divider held its symmetric state.** A nominal run with no mismatch kept i_p equal to i_n for ever. The block benches add a short 20 uA pulse into i_p, and the whole-circuit bench adds a seeded noise current across the master latch output, sized from that node's .noise density.
- **Slow nbias.** Four buffer tails of 125 um by 1 um put about 4 pF on nbias and delayed it by 35 ns. The tails are now 0.5 um long.
- **Slow vclk.** The 64 uA replica charged the two coupling capacitors too slowly. The replica now runs at 384 uA.
- **Coupler too small.** With 0.12 pF of coupling, the running clock gates (about 0.13 pF per node) left only 66% of the swing at the gates. The coupler was raised to 0.7 pF per side, which passed 84% of the tank-node amplitude, and then to 1.0 pF, which passes 87 to 91%. That is still 81 to 86% of the 0.3 V open-circuit drive of the divider bench, whose 100 ohm source drops about 7% first.
- **Latch current too high.** With vclk at the latch's mean current density, each latch drew 2.3 mA because the clock swing raises the average current. The replica density was lowered to about a quarter of that.
- **A stopped divider passed its ratio.** At 0.2 V drive, ff_hot and 2.9 GHz the latches stayed at their symmetric point (every output under 0.1 mVpp), and the divider bench still printed a ratio of 2.0000, because the numerical ripple on the outputs crosses its mid level once an output period. The divider, iq and whole-circuit benches now print a ratio or phase only when every output swings 400 mVpp or more (`all_swing` in hunter_quad/measure.py). The same run now prints no ratio (signoff sim of the divider bench at ff_hot, commit f254dc2), and a row with no figure fails. The drive amplitude is now the deck parameter `drive` (0.3 V by default).
- **Divider stopped below the amplitude floor.** The tank may fall to 0.30 V per side, so the project's row divider_margin asks for division at 0.225 V. On commit f254dc2, ss_cold at 2.9 GHz gave a ratio of 1.969, and ff_hot at 2.9 GHz gave 353 mVpp at the outputs and no ratio. vclk sat so near threshold that the latch current followed the clock amplitude steeply (1.69 mA for both latches at tt with 0.3 V drive, 1.07 mA at 0.225 V). The replica was narrowed from 324 um to 216 um, which lifts vclk by 20 mV (0.644 V at tt) and gives 1.34 mA at 0.225 V. The divider now divides at 0.225 V from 1.8 to 2.9 GHz at every corner.
- **I/Q spread above the 1-degree goal.** A 200-sample run at tt and 2.5 GHz gave a sigma of 0.57 deg. The poly resistor heads mismatch as 6.3% over the root of the width, which at 2 um made each latch load about 1.7% and each buffer load about 1.5%. Each try below is a 30-sample `signoff sim` of the iq bench at tt and 2.5 GHz, made while designing.

  | Try | Sigma | Mean and three sigma, worst side | Kept |
  |---|---|---|---|
  | loads at 2.85 um, replica 216 um | 0.41 deg | 1.27 deg | yes |
  | loads at 5.73 um | 0.34 deg | 1.05 deg | yes |
  | buffer input pairs 24 to 36 um | 0.35 deg | 1.06 deg | no, no gain |
  | latch pairs 20 to 40 um | 0.39 deg | 1.19 deg | no, slower latch |
  | clock devices 45 to 90 um, replica 432 um | 0.29 deg | 0.91 deg | no, clock_share fell to 78.7% at ff_hot |

  The clock devices carry most of what is left, and their gate area can only grow with the coupler. With the clock changes below, commit d6ba9e5 gives a sigma of 0.317 deg and a mean of -0.04 deg, so mean minus three sigma is -0.99 deg.
- **Clock amplitude under 85% of the drive.** The row clock_amplitude gave 242 mV at ff_hot and 2.9 GHz against 255 mV after the coupler went from 0.7 to 1.0 pF (first attempt, above).
  - Second attempt: the coupler from 1.0 to 1.5 pF per side gave 250.0 mV (share 91.4%). The tank node itself kept only 274 mV of the 300 mV drive, because each 1.8 kohm bias resistor appears through the coupler as about 2 kohm across the tank node and loads the 100 ohm source.
  - Third attempt: the bias resistors from 1.8 to 3.6 kohm gave 255.6 mV at ff_hot and 2.9 GHz, and the row is met (signoff sim of the divider bench, commit d6ba9e5 with the period-by-period measurement below). The clock bias now settles with a time constant of about 6 ns, so the divider bench measures from 40 to 52 ns instead of 28 to 40 ns. At 5.4 kohm the settled amplitude was 258 mV, but at ss_cold the divider left its symmetric state only at 29 ns, long after the kick at 12 ns, so that value was not kept.
  - The larger clock swing raised the latch current in the whole circuit. The buffer tails went from 72 um to 64 um to pay for it, and power at tt is 33.4 mW in range 0 against 33.6 mW before.

  The margin is 0.6 mV on the schematic, and extraction will add clock-node capacitance. The larger coupler also adds about 0.02 pF to each tank node, and the tune_low margin at ff_hot fell from 45.1 to 39.5 MHz (signoff sim of the tuning bench, commit d6ba9e5).
- **Bias drift read as clock swing.** The clock amplitude was the peak-to-peak value over the whole window, so the clock bias, still rising by about 13 mV across the window at ss_cold, added to it and gave a share of 95%. The divider bench now takes the least swing of any whole period (`least_period_swing`), which gives 93% there and moves ff_hot from 256.0 to 255.6 mV.

## Testbench

- **Equal time stamps in waveform files.** ngspice takes steps under 1 fs near edges, and wrdata's default 8 digits printed two rows with the same time, which the measurement code refuses. The decks set numdgt to 12 before wrdata.
- **.save hid the noise results.** A .save card restricts every analysis, so the .noise run that sizes the start-up noise saved nothing. The save list is now given in .control after the noise runs.
- **Tuning post step on another code than the deck.** Near a tie (codes 10 and 11 at ff_hot, 39.81 and 39.66 MHz of margin) the deck's code walk and the post step's ranking of the waveforms picked neighbouring codes, and the post step then asked for a waveform at vctrl 0.9 V that the deck never wrote, so the four tuning rows went unmeasured at ff_hot. The post step now takes the code that the deck printed and measures the margin and reach there.

## Layout

- **Dummies kept by LVS.** The first dummy fingers had their gates on the body net. LVS drops a dummy only when its gate, source and drain share one net, so the range bank showed two extra nFETs. Each dummy gate is now tied through a pad on its outer side to its own outer strip.
- **Gate contacts near p+ diffusion.** With the gate bar 0.14 um under the diffusion, a pFET's poly contacts sat 0.22 um from the p+ diffusion against 0.235 um (licon.9 with psdm.5a). The bar now sits 0.16 um below.
- **npc short of the resistors' first contacts.** Each poly resistor's npc stood 0.095 um around its poly, the body's rpm.5 enclosure. The first head's 2 um licon ends at the poly's end, so npc enclosed it by 0.095 um against the 0.1 um of licon.15, one miss a resistor in every cell that holds one (the kit's full KLayout deck with its front-end rules on, commit aac869f). The deck that signoff runs holds that rule only inside areaid:core, so signoff passed. The npc now reaches 0.1 um past both poly ends, and `make licon15`, part of make check, runs the rule on every drawn cell (no hit in CI runs R12 and R13).
- **li notches at the dummy contacts.** A short li link from the dummy pad into the outer strip gave li width and spacing errors. The link now runs under the outer strip's own li column.
- **Small via pads.** A single via's met3 and met4 pads were under the 0.24 um2 minimum area. Via pads on those layers are now at least 0.49 um square.
- **Dummy gate floating at long gates.** On a test cell with l = 0.5 um the dummy's contact pad missed its outer strip. The pad now starts at the dummy's outer edge for every gate length.
- **Latch-up distance on tall fingers.** The VCO pair's 15 um fingers end 15.8 um from the tap row below them, over Magic's 15 um (LU.2, LU.3). Fingers over 13.5 um now get a second tap row above the diffusion.
- **Latch rows on the wrong bus.** The first hq_latch placed the track pair 1.4 um above the clock pair's vss bus, which is not its top bus, so the rows overlapped and LVS found d_p, d_n and q_p shorted to ground. Each row is now placed above the highest bus of the row below.
- **Vias in the interdigitated rows.** A square via on the inner gate bar of a pair row came 0.135 um from the split gate's strap below it, and the ground via stacks on the tap rows came 0.095 um from the buses of the row below. The inner gate via is now flattened to the bar's height, and the rows are 1.5 um apart.
- **Coupler resistor implants.** With the vclk heads 0.6 um off the axis, the rpm of the two bias resistors were 0.80 um apart against 0.84 um. The heads now start 0.65 um off the axis.
- **Notches on the buffer's ground spine.** The 0.32 um buses left the spine's via pads closer than the met2 and met3 spacing. The spine is now as wide as its pads, and met2 joins the tail's source bus to the pair's tap row.

Extraction of the two banks also moved the tank, with no row failing yet:

- The interleaved source and drain straps of a bank switch couple its two switch nodes (154 fF in the range bank, 78 fF in bank bit 3), and Magic counts every capm edge as 0.2 fF/um between the plates where the kit's model already holds 0.03 fF/um (85 fF per side in the range bank). The range bank's off capacitance per side rose from 0.30 to 0.60 pF and its step fell from 1.66 to 1.45 pF. The capacitor bank's code-0 capacitance rose from 1.11 to 1.54 pF and its step fell from 126 to 110 fF (benches capbank and rangebank at tt, schematic without wire loads against extraction, commit f33c400).
- The tuning bench at tt put the band centres on codes 4 (range 0) and 2 (range 1), against codes 7 and 7 with the former wire loads (signoff sim of the tuning bench, commits cc63340 and ac3d790). The margins stay positive at every corner, at 45.4 MHz (range 0) and 71.3 MHz (range 1) at worst, at ff_hot. The trim MIM and the range step are left as drawn until the other leaves are extracted, since their wiring moves the centre too.
- The off switch's drain-to-gate peak on the stress bench fell from 2.53 V to 2.42 V at ff_hot (2.25 V at tt, 2.09 V at ss_cold), under the 2.45 V row, because the extracted switch nodes carry more capacitance and so take a smaller share of the tank swing (signoff sim of the stress bench at each corner, commit 47be521). The row left the pending list.

Extraction of the divider leaves moved these figures:

- **Latch outputs heavier than estimated.** Each drawn latch output carries about 15.5 fF against the 6 fF estimate. Most of it lies between the drain strips and the tail strips beside them in both pair rows (8 to 9 fF), and 2.5 fF between the two output buses. The latch's own row asks for the 0.6 V of differential amplitude that the I/Q budget assumes, at 0.3 V drive. At ff_hot and 2.5 GHz the schematic gave 603.6 mV with no wire loads in the latch and the estimates still in the coupler and buffers (`signoff sim --schematic` of the latch bench, commit 82fd368), and the first drawn latch gave 580.7 mV. Tail risers laid over tail strips, thinner buses and short tabs into the load heads took the output nets from 16.4 to 15.5 fF and the amplitude to 581.7 mV (signoff sim of the latch bench at ff_hot, commit 82fd368). The latch's configuration now lists the drawn coupler and buffers as well, so that the bench sees their extraction and not their bare schematics. It gives 586.5 mV there (signoff run of the latch configuration, commit e434c5d). The fingers' own strips set most of what is left, so the row stays on the pending list.
- **Clock amplitude with the latch alone extracted.** The drawn latch adds 2.4 fF (clk_n) and 3.2 fF (clk_p) of gate wiring and coupling to each clock net, and the row clock_amplitude fell to 253.6 mV at ff_hot and 2.9 GHz (signoff sim of the divider bench, commit 82fd368). With the coupler extracted as well it is 258.1 mV (commit a4ad03b) and 258.2 mV with the buffers too (commit af82c24). The coupler's bottom plates extract at 13 fF against the 45 fF estimate and its clock wiring at 4 fF against 6 fF. Note that Magic also adds 62 fF of top-to-bottom plate coupling per side beyond the kit's model, partly from its capm edge term. By the divider of about 1.5 pF against the 0.15 pF at the gates, that raises the clock amplitude by about 1 mV, an estimate that no run has checked.

The varactor, the VCO core and the bias block followed:

- **Varactor substrate.** hq_varactor has no vss port, so it holds no substrate tap. Its n-well at vdd runs under the whole cell, tank metal included, so that the tank wiring's capacitance lands on vdd. Magic still leaves a substrate node under the cell (about 158 fF to vdd and 7 fF to tank_p), which signoff ties to the simulation ground as an untied substrate. In the assembly the vss taps of the neighbouring leaves hold it.
- **Varactor and pair groups.** The primitive joins every gate of a device on one bar, so two devices cannot alternate finger by finger. Each varactor half is drawn as two 38-finger groups in one A-B-B-A row about the axis, with all strips on vctrl and a dummy at each end of every group. The cross-coupled pair is drawn the same way, in groups of 16 fingers on the common source.
- **Gate sheets over the pair.** With the gate bars taken to the opposite rail by met3 sheets over their whole group, the core extracted 129 and 120 fF from tank_n and tank_p to cs and 32 fF between the tank nodes. One met3 riser at each group's outer edge took tank-to-tank down to 23 fF and tank-to-cs to 125 and 115 fF (signoff extract of hq_vco_core while drawing).
- **Wide met3 spacing in the core.** The risers ended 0.3 um under the cs sheet, which is wider than 3 um and needs 0.4 um (m3.3cd, met3.3d). They now stop 0.1 um short of their rail's top.
- **Tank nodes loaded unequally by cs.** With the rails stacked tank_p, tank_n, cs, the tank_n drain straps ran 1.8 um further beside the cs straps, and tank_n carried 11 fF more than tank_p. The cs rail now sits nearest the pair and reaches the tail through two met3 straps past the ends of the tank rails. Both tank nodes now carry 113 to 116 fF to cs and 143 to 145 fF in all (commit c701277). The rest of the tank-to-cs capacitance stays with the interleaved source and drain straps, as in the banks.
- **Pair transconductance under budget.** The core's own bench reads 29.1 to 33.4 mS a device at the code-15 tail (7.4 mA at tt), against the 41 mS that the budget set for a 9 mA tail (signoff run of hq_vco_core, commit c701277). The row is kept and listed in `signoff/pending`. The pair is not re-sized before every leaf is drawn.
- **pbias slower from the extraction.** With the bias block first extracted, the VCO tail at ss_cold reached 1.7 mA 30 ns after enable against 3.0 mA on the schematic. Removing the extracted capacitance net by net showed en, enb, nbias and pref to matter, with 20 fF between the en and enb tracks and an enb track the length of the row behind a 2 um inverter. The enb inverter now sits beside its loads at the boundary of the pFET group, and en and enb run between quiet tracks, which gives 2.3 mA at 30 ns and 5.3 mA at 55 to 60 ns, against 5.5 mA on the schematic and 6.2 mA settled (hand runs of the bias bench deck at ss_cold on the extracted netlist, commit b8fc679). Start-up of the whole circuit at ss_cold moved from 43 ns with the banks alone extracted to 50 ns, and back to 48 ns after the change. The bias bench takes its tail over 55 to 60 ns for the same reason.
- **Tank amplitude at ss_cold.** The whole-circuit row tank_amplitude reads 283.5 mV (range 0) and 286.4 mV (range 1) at ss_cold, under 300 mV, after 287.9 and 286.3 mV with only the banks extracted (commit f37b3d8). Its 60 to 80 ns window still sees the tail rising. The stress bench, which starts biased, reads 293.1 mV at code 15 in range 1 with vctrl at 1.5 V (292.2 mV at f37b3d8). Both rows were listed in `signoff/pending`. With the faster nbias, the re-centred bands and the new tail legs (see Bias and VCO and tank) the top bench reads 327.1 mV (range 0) and 361.8 mV (range 1) at ss_cold (signoff sim of the top bench, commit e5d016a), and the least amplitude on the stress bench is 338.0 mV (commit 11576b9), so both rows are met.
- The extracted core lowered the tank frequency on the stress bench at ff_hot by 1.1% at code 15 in range 0 (2016 to 1994 MHz at vctrl 0.3 V) and by 2.0% at code 0 in range 1 (2700 to 2647 MHz), against the varactor alone extracted (commits 9cc196d and 134516d). The band centre moved down with it and has since been re-centred (see VCO and tank).

## Band-select flow

Each figure below comes from flow/run.sh on the band-select RTL of commit d34c7fb (later commits changed only its comments), with the derate of 5% and div_clk at 5 ns, unless a stand-in is named.

- **Worst slack for one corner.** The finish report of the flow gives one worst slack over both Liberty corners, and report_worst_slack in this OpenROAD takes no corner (STA-0562). A hook after the final report (flow/final_slack.tcl) now writes a setup and a hold table of report_checks for each corner, on the same parasitics, and run.sh reads those.
- **No synthesis target.** The flow finds ABC's delay target in the SDC by a text pattern, a line "set clk_period" or a number after -period. Our "-period $period" gave it the name of the variable, which the shell expanded to nothing, so ABC ran without a target. The SDC now sets clk_period. The slack did not move (-3.1308 ns at ss and 100 C with and without the target, commit 1852972).
- **Slow corner taken hot.** The first slow corner was ss at 100 C and 1.60 V. STA of the routed netlist of commit 1852972 with each ss view gave -3.13 ns at 100 C and -4.92 ns at -40 C, because the cells are slower cold at this supply. The slow corner is now ss at -40 C and 1.60 V (commit d59e1d3), like the project's own ss_cold. The fast corner stays at ff, -40 C and 1.95 V, which gave 0.16 ns of hold slack against 0.19 ns for ff at 100 C.
- **Setup missed at the slow corner.** When the window closes, one div_clk cycle compares the count with the target, forms the two distances to the target, compares them and increments the code, and the same compare enables every register of the search. Every run below routed with no violation.

  | Run | Slow corner | Slow slack | Fast slack |
  |---|---|---|---|
  | platform adder map (commit d43d268) | ss, 100 C | -4.70 ns | 0.16 ns |
  | ADDER_MAP_FILE empty, so ABC maps the adders (commit 1852972) | ss, 100 C | -3.13 ns | 0.16 ns |
  | the same at the slowest corner (commit d59e1d3, signoff sim of the flow bench) | ss, -40 C | -4.74 ns | 0.09 ns |

  The platform's adder map built the counters and comparators as ripple chains of half adders, and ABC's own mapping took 1.6 ns off the worst path. The worst path arrived at 10.2 ns at the code register against 5.5 ns required, and a period of 5 ns allows about eight gates between registers at this corner, so no setting of the flow could close the gap.

- **Decision spread over more cycles.** The logic now judges each window over eight div_clk cycles, which a 40 ns ref period holds several times over, and the next window cannot open before the decision. Each step below was one signoff sim of the flow bench on the working tree, and the last one is commit c45b82e. The Icarus bench gave 257 cases and 0 failures at every step.

  | Step | Slow slack | Fast slack | Worst path at the slow corner |
  |---|---|---|---|
  | compare and both distances in a three-cycle pipeline | -1.14 ns | 0.09 ns | a 12-bit subtraction, kept to offset |
  | subtractions in 6-bit halves | -0.29 ns | 0.11 ns | a 6-bit chain of maj3 cells, 0.8 ns each |
  | subtractions in 4-bit slices | -0.41 ns | 0.14 ns | edge compare, window end to the search registers |
  | search registers enabled by the last phase alone | -0.0005 ns | 0.15 ns | kept through the neighbour mux to a slice |
  | the neighbour registered at window end | -0.06 ns | 0.11 ns | edge compare to the sample enables |
  | edge compares registered a cycle ahead (commit c45b82e) | 0.139 ns | 0.106 ns | a 4-bit slice |

  The row flow_slack_slow is met, and it has left `signoff/pending`.

## Band-select logic

The model's VCO tables were not yet in this tree, so every bench run below used stand-in tables written from a formula (range 0 from 2.35 to 1.95 GHz, range 1 from 2.85 to 2.30 GHz, steps of 5 to 13 counts, ss_cold 4.5% slower and ff_hot 4% faster than tt).

- **Code 0 never counted.** A fifth window that always counts code plus one has nothing to compare with when the search drops every bit, since code 0 itself was never counted. A copy of the logic built that way failed 9 of the 257 cases (targets around and above code 0's count, and the full-scale target) in a run of the bench of commit c2ada69. Where no bit is kept, the fifth window now counts code 0 and compares it with the count of code 1 from the last trial.
- **An en toggle that the bench could not see.** The first en case, en low for 25 ref periods from 15 ns after a ref edge, passed a copy of the logic with en left out of its reset. div_clk and the ref_clk samples stop together, so a window that runs on across the gap is off only by where the gap falls within a ref period, a few counts at most. The bench's VCO also gave one late rising edge after en fell. The VCO now ends its high phase and stays low, and each en case drops en six times in one window, at phases against ref_clk that lengthen a window running across the gaps by about 17 ns a gap (trial windows) or shorten it by about 22 ns (fifth window). The target is placed so that such a window decides wrongly. The copy without en in its reset now fails all five en cases (bench of commit c2ada69).

- **done pulsed between two searches.** With start first made a level, a start dropped and raised again inside a search let done rise for one div_clk cycle before the second search began. The bench sampled done only on ref_clk, missed the pulse and timed out. done now stays low while a renewed request is pending, and that case watches done on every div_clk edge (bench of commit 9ba0a7f).
- **A decision check that a repeated count broke.** With the VCO at 0.97 of the ff_hot table, code 2 read 697 counts and then 698, and the first version of the decision check found no pair of counts that straddled the target. The check now keeps each code's least and greatest readings (bench of commit 78ce74f).
- **Tuning figures from an unsettled tank.** With the new steadiness check, a window from 5 ns refused the tank at tt in range 0: codes 7 to 9 at vctrl 1.5 V still grew 2.04 to 2.12% from one period to the next. From 6 ns every waveform passes, with at most 0.94% change in amplitude at tt and 0.58% at ss_cold (tuning bench at tt and ss_cold, commit fe225a7).

## Model

- **Pair capacitance bends with the amplitude.** The first cut fitted the pair's capacitance and fundamental current at two drive amplitudes and interpolated linearly between them. It put 0.797 pF per side on the pair at range 1, code 8, and the model ran 0.57% below the transistors there (signoff sim of the model bench at tt, first cut on commit 0cc5e9d). Hand runs of a driven core deck like the bench's, at code 8, showed why: the pair's large-signal capacitance is least near 0.44 V per side and rises on both sides (0.789, 0.763, 0.796 and 0.864 pF at 0.34, 0.44, 0.54 and 0.64 V at tt). The bench now drives the pair at four amplitudes, from 0.28 to 0.52 V at the source, and the model interpolates piecewise between them. The error at the centre code is then 0.34% in range 1 and 0.18% in range 0 at tt, and no more than that at ss_cold and ff_hot (make table, commit 6f42428).
- **I/Q offsets without the short-channel factor.** The first I/Q estimate took each threshold spread straight from the kit's matching constant and gave a sigma of 0.185 deg at tt. The kit's nfet_01v8 model multiplies the whole threshold shift, random part included, by a factor of the finger's width and length, about 1.42 at 0.15 um. With that factor the estimate is 0.255 deg at tt (make table, commit 6f42428), against a sigma of 0.317 deg from 30 samples of the iq bench at 2.5 GHz on commit d6ba9e5, before the divider leaves were drawn (see Divider and buffers). The estimate leaves out the hold pairs and any systematic term.

## Resistance

- **The VCO did not start with its resistance extracted.** With Magic's resistance extraction on the tank cells, the whole circuit at tt and ss_cold in both ranges swung 0.1 to 0.2 mV at the end of the top bench's 80 ns (review run R6.1 on commit 55a7df0). Each 15 um pair finger was contacted at one end, and its gate node lay about 2.5 kohm from the tank port, 83 ohm a device with all fingers tied. Each 10 um varactor finger lay about 1.7 kohm away, and the bank MIMs up to 7.2 ohm. On the stress case at ss_cold, range 0, code 14 and vctrl 0.3 V, with resistance on one cell at a time, the tank fell from 367.6 mV to 178.6 mV with the core, 343.3 mV with the varactor, 301.1 mV with the capacitor bank, 310.2 mV with the range bank, 352.2 mV with the latches, and stayed at 367.7 and 367.3 mV with the coupler and the buffers (`make rc-split` on commit 244476a, whose circuits are those of 55a7df0). The pair is now drawn in 3 um fingers and the varactor in 2 um fingers, both contacted at both ends (1.92 ohm a device and 0.68 ohm a side as extracted). The bank switch buses are tapped into met3 and met4 sheets, and the bank plates sit under met5 sheets fed at their middle.
- **The divider lost its ratio with its resistance extracted.** The latch's 11.25 um clock fingers had their extracted gate pole near 4 GHz, and at 2.9 GHz and 0.225 V a side the outputs swung 360.1 mVpp at ss_cold and 298.6 mVpp at ff_hot, so no ratio was printed (review run R6.2 on commit 55a7df0). Every finger on the clock and data paths and the buffer inputs now has its extracted gate pole above 29 GHz (3.75 um clock fingers, 2.75 um data fingers, 3 um buffer input fingers).
- **Bank Q with resistance still under 50.** After the redraw the capacitor bank's Q at code 15 with resistance extracted is 34.1 at ss_cold (12.9 at tt before) and the range bank's 30.7 (14.7 at ss_cold before), against 68.3 and 67.3 at tt with capacitance only. The switch straps read 0.28 to 0.47 of each switch's on-resistance per side against 0.1. Three attempts were made: tapped buses and a new crossover at the axis (bit 3 at 0.47 of its on-resistance), met3 and met4 sheets over each switch half (0.42), and one via column a strip (0.41, the figures above). Magic reads the licon to n+ diffusion at 185 ohm a cut, which alone costs about 0.19 of the on-resistance for any finger width. Meeting the row needs about 1.5 times the switch width, which adds off residue to the tank, and that change is not made.
- **Extraction slowed the tank benches by 3.5 times.** The short fingers took the whole circuit from 794 to 1794 extracted devices, and the top bench at tt went from 223 s to 766 s of CPU. CI would have needed well over its 180 CPU-minutes. The four tank cells now sign off on their extraction with identical parallel fingers merged into one device of m fingers, which gives the same figures in a fifth of the time (see the layout notes).
- **The bands moved down after the redraw.** The pair's and varactor's gate sheets and risers added about 390 fF of wiring to each tank node, and the best codes at tt fell from 8 and 8 to 3 and 4 (tuning bench at tt, commit 75711b5). The tuning rows still hold, and the bands are not re-centred yet.

## Documents

- **Power read as a worst case over the corners.** The README and the datasheet called every result the worst over tt, ss_cold and ff_hot, but the power row binds at tt alone, and ff_hot draws 37.06 mW in range 0 (signoff sim of the top bench at ff_hot, commit 4908788). Both tables now mark the rows taken at typical alone as tt only and give the ff_hot power under the table.
- **Device bounds claimed beyond the sign-off corners.** The datasheet said that the tail kept the tank peaks inside the device bounds at every code, beside operating conditions of 1.62 to 1.98 V and -40 to 85 C. The stress bench runs only at the sign-off corners, none of them cold at high supply, and at ff, 1.98 V and -40 C the positive peak reaches 577.8 mV against 550 mV (signoff sim of the stress bench at ff_hot with temp -40, commit 4908788). The sentence now holds for the sign-off corners, and the crossing's figures stand under Missed rows and in the pending row regulated_tail.
