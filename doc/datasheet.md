# Hunter-Quad datasheet

Hunter-Quad is a quadrature clock source on SKY130 for the half-rate receiver of an optical link. An all-pMOS LC VCO runs at 2.1 GHz (range 0) or 2.5 GHz (range 1) on an off-layout 2 nH inductor of Q 8. A master-slave divider of two tail-less CML latches halves the VCO frequency, and four CML buffers deliver the phases 0, 90, 180 and 270 degrees at 1.05 or 1.25 GHz into 40 fF per side. A 4-bit bank code trims the tank, and vctrl tunes it within a band. The band-select logic (sky130hd standard cells) searches the code at power-up against a 25 MHz reference while the receiver holds vctrl at 0.9 V.

The VCO tail follows both the range pin and the bank code, so that the tank peaks stay inside the device bounds at every code. With en low, every mirror gate is pulled to its off rail and the IP draws only leakage.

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

Each figure is the worst over the three sign-off corners unless a corner is named, and comes from run R4, `bash .ci/run` with an empty HOME in a clean clone of commit 5601fc8, in which every configuration ended SIGNOFF PASS or SIGNOFF OPEN and hunter_quad ended SIGNOFF PASS. Later commits changed no circuit, logic, model or limit. They changed documents, CI's tool checks, the crossings target, and the code of the band-select testbench, its script and the model bench, whose outputs stayed the same. The analog blocks are every drawn leaf, extracted for capacitance, wired by the parents with estimated loads between them, since the assembly is not drawn. The source column says whether a figure comes from the extraction, the schematic (the parents' wiring estimate, the bench inductor) or the model.

### Four phases in both ranges

| Figure | Limit | Result | Corner and case | Source | Status |
|---|---|---|---|---|---|
| Q lag behind I, whole circuit from enable, code 15 | 80 to 100 deg | 90.029 to 90.047 deg | every corner, both ranges | extraction | met |
| Start-up from enable to every output at 400 mVpp | 100 ns max | 40.8 ns | ss_cold, range 0 | extraction | met |
| Least differential output swing, 40 fF per side | 400 mVpp min | 750 mVpp | ff_hot, range 0 | extraction | met |
| Supply power, oscillating | 36 mW max | 30.5 mW (range 0), 29.4 mW (range 1) | tt | extraction | met |
| 2.1 GHz inside the tuning span at the best code | 0 MHz min | 41.2 MHz | ff_hot | extraction | met |
| 2.5 GHz inside the tuning span at the best code | 0 MHz min | 76.0 MHz | tt | extraction | met |
| Divider ratio, 1.8 to 2.9 GHz in | 1.99 to 2.01 | 1.9994 to 2.0000 | every corner | extraction | met |
| Untrimmed I/Q error, mean plus three sigma, 30 samples | 3 deg max | 1.34 deg | tt, 2.1 GHz | extraction | met |
| I/Q error within 1 degree (stretch) | 1 deg max | 1.34 deg | tt, 2.1 GHz | extraction | missed |

### Model

| Figure | Limit | Result | Corner and case | Source | Status |
|---|---|---|---|---|---|
| Model frequency against the transistors, range 0, code 8, vctrl 0.9 V | 2% max | 0.182% (2083.5 against 2087.3 MHz) | tt | model and extraction | met |
| Model frequency against the transistors, range 1, code 8, vctrl 0.9 V | 2% max | 0.336% (2469.2 against 2477.6 MHz) | tt | model and extraction | met |
| Phase noise estimate at 1 MHz offset, 1.25 GHz output | -110 dBc/Hz max | -128.9 dBc/Hz | tt | model (estimate) | met |
| Phase noise estimate within -116 dBc/Hz (stretch) | -116 dBc/Hz max | -128.9 dBc/Hz | tt | model (estimate) | met |

The phase noise is an estimate. ngspice has no periodic noise analysis, so the model takes the core's noise from `.noise` at its operating point, the tank Q from the block runs, and applies Leeson's expression at the 2.5 GHz VCO, less 6 dB for the divide-by-two. The flicker region is not modelled.

The model (hunter_quad/model.py) takes every parameter from block runs that the model bench makes at the corner it runs at: the tail at every code, the pair's capacitance and fundamental current against amplitude, the varactor's capacitance against vctrl and tank voltage, each bank bit, the range bank and the divider load. The amplitude is where the pair's current balances the tank loss, and the varactor and pair capacitances are averaged over that swing. The same bench writes the code tables of the band search.

| Corner | Model against transistors, range 0 | Range 1 | Phase noise estimate | Noise factor | Tank Q, range 1 | Amplitude per side, range 1 | I/Q sigma estimate |
|---|---|---|---|---|---|---|---|
| tt | 0.182% | 0.336% | -128.9 dBc/Hz | 4.46 | 7.15 | 494 mV | 0.255 deg |
| ss_cold | 0.139% | 0.326% | -129.6 dBc/Hz | 4.32 | 7.02 | 462 mV | 0.256 deg |
| ff_hot | 0.048% | 0.094% | -127.8 dBc/Hz | 4.71 | 7.20 | 486 mV | 0.271 deg |

The model runs low against the transistors at every corner. Its I/Q sigma, from the offsets of the clock pairs, latches and buffers over their edge slopes, is about 30% under the 0.36 to 0.37 deg of the 200-sample run, because it leaves out the latches' hold pairs and any systematic error. It has no row.

### Band selection

| Figure | Limit | Result | Source | Status |
|---|---|---|---|---|
| Failed checks of the self-checking bench around the model's tables | 0 | 0 of 988 cases (run B1, commit 78ce74f) | Icarus, RTL | met |
| Outputs unknown after reset | 0 | 0 in 2113 samples (run B1) | Icarus, RTL | met |
| Routing violations, stock sky130hd flow | 0 | 0 | OpenROAD | met |
| Worst setup or hold slack, slow corner (ss, -40 C, 1.60 V), 5% derate | 0 ns min | 0.146 ns (run F1, RTL of commit 78ce74f) | OpenROAD | met |
| Worst setup or hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate | 0 ns min | 0.113 ns (run F1) | OpenROAD | met |

### Design rows of the project

| Figure | Limit | Result | Corner and case | Source | Status |
|---|---|---|---|---|---|
| Tank over output frequency, whole circuit | 1.99 to 2.01 | 1.9999 to 2.0000 | every corner | extraction | met |
| Tank amplitude per side, code 15 | 300 mV min | 327 mV | ss_cold, range 0 | extraction | met |
| Successive output phase steps | 80 to 100 deg | 89.924 to 90.047 deg | every corner | extraction | met |
| Step errors out90-out180, out180-out270, out270-out0, 30 samples | 3 deg max | 1.56 deg | tt, 2.5 GHz | extraction | met |
| Divider ratio at 0.225 V drive per side, 1.8 to 2.9 GHz | 1.99 to 2.01 | 1.9991 to 2.0000 | every corner | extraction | met |
| Clock amplitude at the latch gates, 0.3 V drive | 255 mV min | 258.2 mV | ff_hot, 2.9 GHz | extraction | met |
| Clock share of the tank-node amplitude | 85% min | 91.3% | ff_hot | extraction | met |
| Varactor reach either side of vctrl 0.9 V | 1 bank step min | 1.88 steps | ff_hot, range 0 | extraction | met |
| Positive tank peak, codes 0, 14, 15, vctrl 0.3 and 1.5 V | 550 mV max | 544 mV | tt, range 1, code 0, vctrl 0.3 V | extraction | met |
| Negative tank peak, same cases at vctrl 1.5 V | 500 mV max | 460 mV | ff_hot, range 1, code 15 | extraction | met |
| Least tank amplitude, same cases | 300 mV min | 331 mV | ss_cold, range 0, code 0, vctrl 1.5 V | extraction | met |
| Off switch drain to gate, same cases | 2.45 V max | 2.36 V | ff_hot, range 1, code 15 | extraction | met |
| Varactor gate to channel, same cases | 2.0 V max | 1.96 V | ff_hot, range 1, code 15 | extraction | met |
| vdd and ibias current with en low | 10 uA max | 8.45 uA | ff_hot | extraction | met |
| Restart after en falls and rises | 100 ns max | 39.2 ns | ss_cold | extraction | met |
| Model table against the committed table | 1 count max | 0 counts | every corner | model | met |

### Drawn leaves

Each leaf passes DRC, LVS and extraction in its own configuration, with one row on the block alone.

| Leaf | Row | Limit | Result | Corner | Status |
|---|---|---|---|---|---|
| hq_latch | latch amplitude, 0.3 V drive | 600 mV min | 586.8 mV | ff_hot, 2.5 GHz | missed |
| hq_coupler | clock share with both latches running | 85% min | 91.3% | ff_hot | met |
| hq_buffer | swing into 40 fF from a latch-like drive | 400 mVpp min | 647 mVpp | ss_cold | met |
| hq_capbank | Q at code 15, 2.1 GHz | 50 min | 60.3 | ss_cold | met |
| hq_rangebank | Q in range 0, 2.1 GHz | 50 min | 61.4 | ss_cold | met |
| hq_varactor | large-signal span, vctrl 0.3 to 1.5 V | 0.25 pF min | 0.571 pF | ff_hot | met |
| hq_vco_core | transconductance of one pair device | 41 mS min | 28.2 mS | ff_hot | missed |
| hq_bias | current with en low | 10 uA max | 3.20 uA | ff_hot | met |

## Missed rows

Every binding row that missed stands in the project's pending list with its reason. A stretch row is printed and gates nothing.

- **I/Q error within 1 degree (stretch).** 1.34 deg at tt and 2.1 GHz, mean plus three sigma of 30 samples. The 200-sample run gives a sigma of 0.36 to 0.37 deg and 1.15 deg for mean plus three sigma at 2.5 GHz (commit 3d3f015). Wider latch loads brought the sigma down, and the clock devices carry most of what is left. Clock devices of twice the width gave 0.91 deg in a 30-sample try, but the clock share fell to 78.7% at ff_hot, so they were not kept. The design failure notes list every try.
- **Latch amplitude (hq_latch).** 586.8 mV at ff_hot against 600 mV. Each drawn latch output carries about 15.5 fF, most of it between the drain strips and the tail strips beside them. The whole circuit still divides with margin at every corner, and the I/Q rows are met.
- **Pair transconductance (hq_vco_core).** 28.2 mS at ff_hot against the 41 mS that one device of the budget assumed. The code-15 tail was lowered to 7.0 mA (range 0, tt) to hold the tank peaks inside the device bounds. Tank amplitude and start-up hold at every corner with this pair.
- **Outside the sign-off corners.** `make crossings` on commit 3d3f015 missed five rows at crossings of process, supply, temperature and passives. They are listed in the note on crossings and mismatch.

## Plots

`make plots` draws every plot below with doc/plots/make_plots.py from the runs that its arguments name, and prints that run on each plot.

![Tuning curves](plots/tuning.png)

The model's tuning curves at tt for vctrl 0.3, 0.9 and 1.5 V, with the spread from ss_cold to ff_hot at 0.9 V (model bench in run R4, commit 5601fc8).

![I/Q error histogram](plots/iq_histogram.png)

The untrimmed I/Q error of the 200-sample `make mismatch` run at tt (commit 3d3f015, extraction).

![Phase noise estimate](plots/phase_noise.png)

The phase noise estimate at the 1.25 GHz output against offset (model bench at tt in run R4, commit 5601fc8). It leaves out the flicker region.

The four output phases at the top of this sheet come from the whole-circuit bench at tt in range 1 (top bench in run R4, commit 5601fc8). The drawn cells:

| | | | |
|---|---|---|---|
| ![hq_latch](plots/cell_hq_latch.png) hq_latch | ![hq_coupler](plots/cell_hq_coupler.png) hq_coupler | ![hq_buffer](plots/cell_hq_buffer.png) hq_buffer | ![hq_capbank](plots/cell_hq_capbank.png) hq_capbank |
| ![hq_rangebank](plots/cell_hq_rangebank.png) hq_rangebank | ![hq_varactor](plots/cell_hq_varactor.png) hq_varactor | ![hq_vco_core](plots/cell_hq_vco_core.png) hq_vco_core | ![hq_bias](plots/cell_hq_bias.png) hq_bias |
