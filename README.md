# Hunter-Quad

Hunter-Quad is a quadrature clock source for the half-rate receiver of an optical link, on SKY130. An all-pMOS LC VCO runs at 2.1 or 2.5 GHz, a divide-by-two of two tail-less CML latches halves it, and four CML buffers deliver the phases 0, 90, 180 and 270 degrees at 1.05 or 1.25 GHz. The range pin picks the band, and a 4-bit bank code trims the tank. The main figure is the untrimmed I/Q phase error.

```
 ibias en                 vctrl  code[3:0]  range
   |   |                    |        |        |
 +-v---v---+  pbias   +-----v--------v--------v------+
 | hq_bias |--------->| hq_vco_core  hq_varactor     |   tank_p, tank_n to the 2 nH,
 |         |          |              hq_capbank      |<-- Q = 8 inductor (off-layout,
 +--+---+--+          |              hq_rangebank    |   centre tap at vss)
    |   |             +------+----------------+------+
    |   | vclk               |                |
    |   +--------------->+---v----------------v---+
    |                    | hq_coupler (MIM + R)   |
    |                    +---+----------------+---+
    |                        | clk_p   clk_n  |
    |                  +-----v-----+    +-----v-----+
    |                  | hq_latch  |<-->| hq_latch  |   hq_divider
    |                  | master: I |    | slave: Q  |
    |                  +--+-----+--+    +--+-----+--+
    | nbias               |     |          |     |
    +-------------> buf 0 |  buf 180   buf 90 | buf 270     four hq_buffer
                     out0   out180      out90   out270     40 fF per side
```

Each latch output drives the other latch and two buffers, one of them crossed, so I and Q see exactly the same load. The clock devices are biased from a replica in hq_bias through the coupler's poly resistors, and the bank and range switches are pulled to vdd through poly resistors returned to the inverted control bit.

The VCO tail reference follows both the range pin and the bank code. The tank's Rp grows with frequency, so a tail fixed per range would push the tank peaks past the device bounds at low codes. hq_bias therefore feeds the pFET reference from a fixed nbias leg, a range 0 leg and four binary code legs, which gives a code-0 tail of about two thirds of the code-15 tail. With en low every mirror gate is pulled to its off rail, and the IP draws only leakage. The ibias reference is expected from a pFET mirror on the same vdd, as every testbench provides, so the pin can never rise above vdd.

## Results

Every leaf is drawn with its fingers sized to the resistance budget of the layout notes, and hq_divider is drawn as the parent of the coupler and the two latches. Each figure below comes from the extraction (capacitance only) unless its source says otherwise. hq_tank and the whole hunter_quad cell are not drawn yet, so hunter_quad keeps estimated wire loads for the tank bus and the routes between the blocks. Every figure in the table comes from run R10, `bash .ci/run` with an empty HOME in a clean clone of commit 7ca271b (2026-12-24), which ended with every configuration SIGNOFF PASS or SIGNOFF OPEN on listed rows, and hunter_quad, which holds every locked row, SIGNOFF PASS. Later commits changed documents, the pending list and the outside-CI scripts, and drew the poly resistors' nitride poly cut (npc) 0.1 um past their heads, which leaves every extracted netlist as it was (see Known issues). Each result is the worst case over tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C), with the spread over every case in brackets, except the rows marked tt only. The specification sets power, phase noise and the mismatch rows at typical, and no analog corner bears on the logic and flow rows. The datasheet in doc/ gives the figures by use case and the runs outside CI.

| Figure | Limit | Result | Where | Status |
|---|---|---|---|---|---|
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

The I/Q stretch row (1 degree) is printed and gates nothing. It reads 1.31 deg, the figure of the I/Q error row, and is missed. The phase noise stretch row (-116 dBc/Hz) is met by the same estimate. The four planted faults are caught in R10: vco_tail_off (the VCO tail gate on vdd) fails function_tt, inductor_halves (each half of the bench inductor given the whole 2 nH) fails model_high at 43.9%, band_window_short (each count window one reference period short) fails band_select_bench with 5006 failed checks, and capbank_plate_short (the bit 0 bottom plates drawn short of their switch buses) fails the lvs of hq_capbank.

The redraw took the whole circuit from 794 to 1794 extracted devices, since every finger is its own device. The four tank cells therefore sign off on their extraction with identical parallel fingers merged into one device of m fingers, which is exact and about five times faster (layout notes). With resistance extracted, the tank cells and the divider still lose more than `make rc` allows, and the banks' Q misses its row. The row `rc` in `signoff/pending` gives the figures.

R10 took 1289 s (21.5 min) of wall time for make check on the 8-core build machine with nothing else running, and 133.5 min of CPU time (132.2 user and 1.3 system). Run R9, the same on commit 2c06335 with make rc and other simulations sharing the machine, took 3334 s and 158.4 min of CPU, and missed tank_amplitude at ss_cold in range 0 (298.8 mV), which the range 0 tail leg of commit 69c8616 mends. Run R11, `bash .ci/run` with an empty HOME in a clean clone of commit b425c85 (the circuits of R10) on an 8-core machine with 2.0 GHz Xeon cores and nothing else running, ended with the same verdicts but took 2744 s and 285.2 min of CPU (283.0 user and 2.2 system), over the 180 min that CI allows. Each bench of more than a minute took 1.9 to 2.5 times its R10 time there (the iq bench 106.5 min against 53.2, summed over its one-thread runs). Run R12, the same on commit 0d1774a (the circuits of R10 with the npc of Known issues, and `make licon15`) on an 8-core AMD EPYC machine with nothing else running, ended with the same verdicts and 301 pytest cases passed, in 1513 s and 150.0 min of CPU (148.3 user and 1.7 system). Run R13, the same on commit 1ac682b (comments, the planted case's text and documents changed) on that machine with nothing else running, ended with the same verdicts and 301 cases passed, in 1777 s and 180.2 min of CPU (178.3 user and 1.9 system), just over the 180 min. The per-bench times of R12 and R13 were not summed. Run R14, the same on commit a43bc38 (R13 with the check's klayout lookup made once and a failure note) on that machine with nothing else running, ended with the same verdicts and 301 cases passed, in 1670 s and 169.2 min of CPU (167.3 user and 1.8 system). `make licon15`, which draws every cell and runs the rule on each, took 29 s of CPU (25.9 user and 3.2 system) when run alone on commit a43bc38. The wall time of each one-thread run, summed per bench (from the run folders' file times), was:

| Configuration | Bench | Runs | Minutes, R10 | Minutes, R11 | Minutes, R14 |
|---|---|---|---|---|---|
| hunter_quad | iq | 60 | 53.2 | 106.5 | 63.8 |
| hunter_quad | divider | 21 | 18.0 | 38.9 | 22.0 |
| hunter_quad | stress | 36 | 10.5 | 24.9 | 14.1 |
| hunter_quad | top | 6 | 9.5 | 19.9 | 12.8 |
| hunter_quad | tuning | 3 | 6.8 | 14.9 | 9.3 |
| hunter_quad | enable | 3 | 6.2 | 15.6 | 7.6 |
| hq_divider | iq | 6 | 5.7 | 11.1 | 6.8 |
| hq_coupler | coupler | 6 | 4.9 | 12.1 | 5.5 |
| hq_latch | latch | 6 | 4.2 | 10.5 | 5.6 |
| hunter_quad | fault top | 2 | 3.0 | not summed | 2.5 |
| hq_varactor | varactor | 3 | 2.4 | 5.4 | 3.8 |
| hq_buffer | buffer | 6 | 0.5 | 0.7 | 0.6 |
| hq_vco_core | core | 3 | 0.1 | 0.2 | 0.1 |
| hq_bias | bias_off | 3 | 0.1 | 0.1 | 0.1 |
| hq_capbank | capbank | 3 | 0.0 | 0.1 | 0.0 |
| hq_rangebank | rangebank | 3 | 0.0 | 0.1 | 0.0 |

The command benches (model, flow, band_select) write no ngspice log of their own and are not in this table. R11's fault runs were not summed before its build folder was removed. The model bench printed about 35 s of CPU a corner in `make table` on commit 02e474b, and the flow took 4 min 54 s of CPU in run F1.

## Known issues

A miss of the kit's rules or of the project's own limits that signoff does not show is listed here, by its name CONFIG:CHECK:CELL/RULE, and not on the pending list. None is listed now.

The KLayout deck that signoff runs, the kit's sky130A_mr.drc, checks the npc around poly contacts only inside areaid:core (licon.6). `make licon15`, part of `make check`, runs the kit's licon.15 (npc 0.1 um around every licon on poly) on each drawn cell with flow/licon15.drc, and fails on a hit, on licon on poly that npc does not cover, and on a run it cannot read. It printed no hit on any of the nine drawn cells (`make licon15` on commit 902406f, and in CI runs R12 and R13 on commits 0d1774a and 1ac682b). Its planted case, tests/cases/res_head_npc.patch, draws the poly resistors' npc 0.095 um past their heads, and tests/test_licon15.py finds with it the first head of each of hq_coupler's two resistors, whose licon ends at the poly's end (the second head's licon ends 0.08 um inside it). The extracted netlists of the cells that hold poly resistors (hq_bias, hq_buffer, hq_capbank, hq_coupler, hq_latch, hq_rangebank) and of hq_divider are the same, byte for byte, with the npc at 0.095 and at 0.1 um (`signoff extract` of each on commits aac869f and 902406f); hq_varactor and hq_vco_core draw no poly resistor.

We also ran the kit's full deck, sky130A.lydrc, on a copy with its front-end rules switched on. Beyond licon.15 it printed licon.7 markers on the poly resistors' 2 um licons, licon.8 markers where a resistor's first head has its licon at the poly's end, licon.12 markers on wide diffusions, and m3.3ab and m4.5ab markers on wide metal. They were not judged, so none of them is listed here.

## Set-up

We build on a Linux machine that has the sign-off command `signoff`, ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts, with the SKY130 PDK under `$PDK_ROOT`, the flow under `$FLOW_HOME` and `PYTHON_EXE` naming a Python that has the klayout module. `.ci/run` checks each of these and installs Icarus, make, patch and git from the distribution when they are missing. The Python packages come from requirements.txt into build/venv.

```
make sim        # the whole circuit at tt in both ranges, side by side
bash .ci/run    # everything CI runs; see the times below
```

Each of the two runs of `make sim` took about 2 min of CPU (signoff sim of the top bench at tt, commit 75711b5). `make sim` prints each range's figures (iq_deg near 90, tank_mv, swing_mvpp, power_mw) and the rows they meet. `.ci/run` prints each configuration's checks, ending with its verdict line, then its wall and CPU time and the pending list.

## Use

```
make sim        # the whole circuit from enable at tt, both ranges, figures printed
make layout     # every drawn cell into build/layout, one script a cell in layout/
make extracted  # the tank cells' extractions with identical parallel fingers merged, for signoff/hunter_quad.toml
make licon15    # the kit's licon.15 on every drawn cell, which signoff's deck does not hold
make check      # installs the Python packages, runs pytest, make licon15 and signoff on every configuration
make table      # the band-select testbench's VCO tables from the model bench at the three corners
make crossings  # every configuration's benches at the five crossings, outside CI
make mismatch   # the iq bench with 200 mismatch samples at 2.1 and 2.5 GHz, outside CI
make rc         # tank and clock benches with resistance extracted beside capacitance only, outside CI
make rc-split   # one stress case with resistance on one cell at a time, outside CI
make plots      # the datasheet's plots from the runs it is given, outside CI
```

The tables in rtl/tables are generated by `make table` and committed. After any change to a leaf, the model or its bench, run `make table` and commit the tables, or the project row table_stale fails in CI.

`make check` needs `signoff`, the project's sign-off command, which is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, and OpenROAD-flow-scripts in `$FLOW_HOME` (with Yosys), the SKY130 PDK under `$PDK_ROOT`, `PYTHON_EXE` naming a Python that has the klayout module (for the scripts in layout/), and Python 3.11. The Python packages (numpy, pytest) come from `requirements.txt` into `build/venv`. CI runs `.ci/run`, which checks these tools, calls `make check` (pytest, `make licon15`, then signoff on every configuration), prints its wall and CPU time, and prints `signoff/pending` at the end.

## Layout of the repository

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, the parents hq_divider and hunter_quad, and the bench inductor |
| layout/ | one drawing script a cell (layout/NAME.py beside spice/NAME.spice), and the device primitives in primitives.py |
| benches/ | ngspice testbenches, their post steps, the bench's pFET reference mirror, the model bench, and the band search's Icarus testbench and reset test |
| hunter_quad/ | measure.py, the zero-crossing measurements used by the post steps, model.py, the model of frequency, phase noise and I/Q error, table.py, which writes the VCO tables, merge.py, which merges identical parallel fingers of an extraction, paths.py, the resistance from a port to device terminals of a resistance extraction, rc.py, behind make rc, and licon15.py, behind make licon15 |
| rtl/ | band_select.sv, the band search, and the generated VCO tables of its testbench |
| flow/ | run.sh, the stock OpenROAD flow on the band search for sky130hd, with its configuration and constraints, and licon15.drc, the kit's licon.15 alone |
| signoff/ | hunter_quad.toml with every row of the specification, one configuration of kind analog a drawn leaf, the copy of the locked limits, the pending list, and the crossing corners in crossings/ |
| tests/ | pytest cases, their inputs and the planted resistor-head case in cases/, and signoff's planted faults in faults/ |
| doc/ | the datasheet and its plots with the script that draws them, the design review table, design failure notes, and the crossings and mismatch runs |
