# Design failures

Each note gives what failed, why, and what was changed. They are in the order they were met. Figures before a fix come from single `signoff sim` runs of the block's own bench at the corner named, made while designing. Figures after a fix come from run R1 of the README (commit f96f568).

## Bias

- **Tail reference starved at ss_cold.** The pFET reference diode at 0.5 um needed 1.39 V of source-gate voltage at ss_cold, which left its nFET sink in triode and the VCO tail at 5 mA instead of 9 mA. The reference diode and the tail were shortened to 0.25 um, which gives the sink about 0.39 V.
- **Enable switch starved at ss_cold.** The series enable switch between ibias and the diode had only 0.78 V of gate drive at 1.62 V and passed 60 uA of the 100 uA. The switch now sits under the diode's source, where it sees the whole supply, and a wide pass gate joins the diode to the nbias line, which is pulled low when disabled.
- **Replica mirror starved at ss_cold.** The vclk replica's pFET mirror at 0.5 um left its nFET sink with 0.27 V at ss_cold. It was shortened to 0.25 um.
- **Slow pbias.** The 20 kohm pbias filter against the 2.5 pF tail gate gave a 55 ns time constant, and start-up took 131 ns against the 100 ns limit. The filter resistor is now 2 kohm (tau 5 ns), and start-up is 24 to 37 ns.
- **Power over 36 mW at typical.** The tail-less latches draw more than their bias current once the tank swings fully (4.9 mA for the pair of latches at 0.5 V per side, against 2.5 mA budgeted), and the whole circuit took 37.1 mW in range 0. The clock replica density was lowered (xmrep from 108 um to 324 um at the same current), the range 0 tail was reduced from 9.0 to 8.4 mA, and the buffer tails from 80 um to 72 um. Power is now 33.6 mW in range 0.

## VCO and tank

- **Varactor step in the wrong place.** At 0.5 um the varactor's C-V step sat near vctrl 1.2 V, which left only 0.4 of a bank step of reach above 0.9 V at ss_cold. The varactor was moved to 0.15 um (760 um a side), which centres the step, and the trim MIM was reduced.
- **Range step too large.** The first range bank added 2.0 pF per side against the 1.7 pF needed. Its MIMs were shrunk from 24 um to 22 um squares.
- **Frequency drift from varactor charge pumping.** With vctrl behind 10 kohm alone, the varactors pumped charge and the frequency drifted 0.3% in 15 ns. The benches now hold vctrl with a 20 pF loop-filter capacitor behind the 10 kohm.
- **Range 1 the weakest tank.** With the range 1 tail at two thirds of range 0, range 1 at code 15 and ss_cold gave 280 mV per side, under the 300 mV row. The range 1 tail is now 0.86 of range 0 (7.2 mA against 8.4 mA), which gives 367 mV.

## Divider and buffers

- **Divider held its symmetric state.** A nominal run with no mismatch kept i_p equal to i_n for ever. The block benches add a short 20 uA pulse into i_p, and the whole-circuit bench adds a seeded noise current across the master latch output, sized from that node's .noise density.
- **Slow nbias.** Four buffer tails of 125 um by 1 um put about 4 pF on nbias and delayed it by 35 ns. The tails are now 0.5 um long.
- **Slow vclk.** The 64 uA replica charged the two coupling capacitors too slowly. The replica now runs at 384 uA.
- **Coupler too small.** With 0.12 pF of coupling, the running clock gates (about 0.13 pF per node) left only 66% of the swing at the gates. The coupler was raised to 0.7 pF per side, which passed 84% of the tank-node amplitude, and then to 1.0 pF, which passes 87 to 91%. That is still 81 to 86% of the 0.3 V open-circuit drive of the divider bench, whose 100 ohm source drops about 7% first.
- **A stopped divider passed its ratio.** At 0.2 V drive, ff_hot and 2.9 GHz the latches stayed at their symmetric point (every output under 0.1 mVpp), and the divider bench still printed a ratio of 2.0000, because the numerical ripple on the outputs crosses its mid level once an output period. The divider, iq and whole-circuit benches now print a ratio or phase only when every output swings 400 mVpp or more (`all_swing` in hunter_quad/measure.py). The same run now prints no ratio, and the divider_range row fails on it. The drive amplitude is now the deck parameter `drive` (0.3 V by default).
- **Latch current too high.** With vclk at the latch's mean current density, each latch drew 2.3 mA because the clock swing raises the average current. The replica density was lowered to about a quarter of that.

## Testbench

- **Equal time stamps in waveform files.** ngspice takes steps under 1 fs near edges, and wrdata's default 8 digits printed two rows with the same time, which the measurement code refuses. The decks set numdgt to 12 before wrdata.
- **.save hid the noise results.** A .save card restricts every analysis, so the .noise run that sizes the start-up noise saved nothing. The save list is now given in .control after the noise runs.
