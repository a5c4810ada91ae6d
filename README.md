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

Every leaf is drawn, and each figure below comes from the extraction of every leaf (capacitance only) unless its source says schematic. The assembly is not drawn, so the parents keep their estimated wire loads between the leaves. All figures come from run R4, `bash .ci/run` with an empty HOME in a clean clone of commit 5601fc8 (2026-12-24), in which every configuration ended SIGNOFF PASS or SIGNOFF OPEN, and hunter_quad, which holds every locked row, ended SIGNOFF PASS. Later commits changed no circuit, logic, model or limit. The datasheet in doc/ gives every figure with its source and run. They are the worst case over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless a corner is named.

| Figure | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Q lag behind I, whole circuit from enable | 80 to 100 deg | 90.029 to 90.047 deg | every corner, both ranges | extraction | met |
| Start-up from enable | 100 ns max | 40.8 ns | ss_cold, range 0 | extraction | met |
| Output swing, differential, 40 fF per side | 400 mVpp min | 750 mVpp | ff_hot, range 0 | extraction | met |
| Power | 36 mW max | 30.5 mW (range 0), 29.4 mW (range 1) | tt | extraction | met |
| 2.1 GHz inside the tuning span | 0 MHz min | 41.2 MHz | ff_hot | extraction | met |
| 2.5 GHz inside the tuning span | 0 MHz min | 76.0 MHz | tt | extraction | met |
| Divider ratio, 1.8 to 2.9 GHz in | 1.99 to 2.01 | 1.9994 to 2.0000 | every corner | extraction | met |
| I/Q error, mean plus three sigma, 30 samples | 3 deg max | 1.34 deg | tt, 2.1 GHz | extraction | met |
| I/Q error within 1 degree (stretch) | 1 deg max | 1.34 deg | tt, 2.1 GHz | extraction | missed |
| Model against transistors, range 0, code 8, vctrl 0.9 V | 2% max | 0.182% | tt | model and extraction | met |
| Model against transistors, range 1, code 8, vctrl 0.9 V | 2% max | 0.336% | tt | model and extraction | met |
| Phase noise at 1 MHz offset, 1.25 GHz output (estimate) | -110 dBc/Hz max | -128.9 dBc/Hz | tt | model | met |
| Phase noise within -116 dBc/Hz (stretch) | -116 dBc/Hz max | -128.9 dBc/Hz | tt | model | met |
| Band-select bench around the model's tables | 0 failures | 0 of 988 cases (run B1) | Icarus | RTL | met |
| Outputs unknown after reset | 0 | 0 of 2113 samples (run B1) | Icarus | RTL | met |
| Routing violations, stock sky130hd flow | 0 | 0 | OpenROAD | routed | met |
| Worst slack, slow corner (ss, -40 C, 1.60 V), 5% derate | 0 ns min | 0.146 ns (run F1) | div_clk 5 ns | routed | met |
| Worst slack, fast corner (ff, -40 C, 1.95 V), 5% derate | 0 ns min | 0.113 ns (run F1) | div_clk 5 ns | routed | met |

The project's own rows on the whole circuit and its benches:

| Figure | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Tank over output frequency, whole circuit | 1.99 to 2.01 | 1.9999 to 2.0000 | every corner | extraction | met |
| Tank amplitude per side, code 15 | 300 mV min | 327 mV | ss_cold, range 0 | extraction | met |
| Successive output phase steps 0-90-180-270-0 | 80 to 100 deg | 89.924 to 90.047 deg | every corner | extraction | met |
| Step errors out90-out180, out180-out270, out270-out0, 30 samples | 3 deg max | 1.56 deg | tt, 2.5 GHz | extraction | met |
| Divider ratio at 0.225 V drive per side, 1.8 to 2.9 GHz | 1.99 to 2.01 | 1.9991 to 2.0000 | every corner | extraction | met |
| Clock amplitude at the latch gates, 0.3 V drive | 255 mV min | 258.2 mV | ff_hot, 2.9 GHz | extraction | met |
| Clock share of the tank-node amplitude | 85% min | 91.3% | ff_hot | extraction | met |
| Varactor reach either side of vctrl 0.9 V | 1 bank step min | 1.88 steps | ff_hot, range 0 | extraction | met |
| Positive tank peak, ranges, codes 0, 14, 15, vctrl 0.3 and 1.5 V | 550 mV max | 544 mV | tt, range 1, code 0, vctrl 0.3 V | extraction | met |
| Negative tank peak, same cases at vctrl 1.5 V | 500 mV max | 460 mV | ff_hot, range 1, code 15 | extraction | met |
| Least tank amplitude, same cases | 300 mV min | 331 mV | ss_cold, range 0, code 0, vctrl 1.5 V | extraction | met |
| Off switch drain to gate, same cases | 2.45 V max | 2.36 V | ff_hot, range 1, code 15 | extraction | met |
| Varactor gate to channel, same cases | 2.0 V max | 1.96 V | ff_hot, range 1, code 15 | extraction | met |
| vdd and ibias current with en low | 10 uA max | 8.45 uA | ff_hot | extraction | met |
| Restart after en falls and rises | 100 ns max | 39.2 ns | ss_cold | extraction | met |
| Model table against the committed band-select table | 1 count max | 0 counts | every corner | model | met |

Each drawn leaf passes drc, lvs and pex in its own configuration, with one row on the block alone:

| Leaf | Row | Limit | Result | Where | Status |
|---|---|---|---|---|---|
| hq_latch | latch amplitude, 0.3 V drive | 600 mV min | 586.8 mV | ff_hot, 2.5 GHz | missed |
| hq_coupler | clock share with both latches running | 85% min | 91.3% | ff_hot | met |
| hq_buffer | swing into 40 fF from a latch-like drive | 400 mVpp min | 647 mVpp | ss_cold | met |
| hq_capbank | Q at code 15, 2.1 GHz | 50 min | 60.3 | ss_cold | met |
| hq_rangebank | Q in range 0, 2.1 GHz | 50 min | 61.4 | ss_cold | met |
| hq_varactor | large-signal span, vctrl 0.3 to 1.5 V | 0.25 pF min | 0.571 pF | ff_hot | met |
| hq_vco_core | transconductance of one pair device | 41 mS min | 28.2 mS | ff_hot | missed |
| hq_bias | current with en low | 10 uA max | 3.20 uA | ff_hot | met |

The four planted faults are caught in R4: vco_tail_off (the VCO tail gate on vdd) fails function_tt, inductor_halves (each half of the bench inductor given the whole 2 nH) fails model_high at 44.5%, band_window_short (each count window one reference period short) fails band_select_bench with 150 failed checks, and capbank_plate_short (the bit 0 bottom plates drawn short of their switch buses) fails the lvs of hq_capbank.

At tt the tuning bench's best code is 8 in both ranges (codes 5 and 7 at ss_cold, 10 and 8 at ff_hot). The code-15 tail moved from 8.4 mA (range 0) and 7.2 mA (range 1) in the first cut to 7.0 and 6.1 mA at tt, with 4.7 and 3.8 mA at code 0 (hand runs of the bias bench deck on the extracted bias block, commit 11576b9). Power at ff_hot is 36.8 mW, which no row limits. The top bench reports a peak device stress (stress_v) of 2.34 V at ff_hot in range 1. Every missed row stands in `signoff/pending` with its reason, together with the parts of the specification that are not built yet. The crossings and the 200-sample mismatch runs are recorded in the note "Crossings and mismatch" under doc/.

R4 took 1607 s (26.8 min) of wall time on the 8-core build machine with nothing else running, and 163.8 min of CPU time (162.1 user and 1.7 system), which is what bounds a 2-core machine. Run R5, the same on commit 0a0f0e9, gave the same figures in 1549 s with 163.5 min of CPU time. The longest single runs in R4 were the tuning bench (about 6 min at each corner) and the whole-circuit bench (under 5 min per corner and range). The model bench took about 77 s of CPU per corner in R4 (its own count). A `signoff sim` of the flow bench on the tree of commit c45b82e took 4.9 min of CPU (4 min 35 s user, 16 s system), and one of the band-select bench on commit 244af8d took 8.4 s.

The band-select logic changed after R4: start is now a level held until done, and the testbench checks every window's count against its exact length and the decision against the measured counts. Its rows come from run B1, `signoff sim signoff/hunter_quad.toml band_select` on commit 78ce74f (31 s of CPU), and the flow's from run F1, `signoff sim signoff/hunter_quad.toml flow` on the same RTL (0 routing violations, 4 min 54 s of CPU). The tuning post step now prints a figure only from a tank that swings 300 mV per side with its amplitude and period steady within 2% from one period to the next, measured from 6 ns.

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
make layout     # every leaf drawn into build/layout, one script a cell in layout/
make check      # installs the Python packages, runs pytest and signoff on every configuration
make table      # the band-select testbench's VCO tables from the model bench at the three corners
make crossings  # every configuration's benches at the five crossings, outside CI
make mismatch   # the iq bench with 200 mismatch samples at 2.1 and 2.5 GHz, outside CI
make plots      # the datasheet's plots from the runs it is given, outside CI
```

The tables in rtl/tables are generated by `make table` and committed. After any change to a leaf, the model or its bench, run `make table` and commit the tables, or the project row table_stale fails in CI.

`make check` needs `signoff`, the project's sign-off command, which is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, and OpenROAD-flow-scripts in `$FLOW_HOME` (with Yosys), the SKY130 PDK under `$PDK_ROOT`, `PYTHON_EXE` naming a Python that has the klayout module (for the scripts in layout/), and Python 3.11. The Python packages (numpy, pytest) come from `requirements.txt` into `build/venv`. CI runs `.ci/run`, which checks these tools, calls `make check`, prints its wall and CPU time, and prints `signoff/pending` at the end.

## Layout of the repository

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, the parents hq_divider and hunter_quad, and the bench inductor |
| layout/ | one drawing script a cell (layout/NAME.py beside spice/NAME.spice), and the device primitives in primitives.py |
| benches/ | ngspice testbenches, their post steps, the bench's pFET reference mirror, the model bench, and the band search's Icarus testbench and reset test |
| hunter_quad/ | measure.py, the zero-crossing measurements used by the post steps, model.py, the model of frequency, phase noise and I/Q error, and table.py, which writes the VCO tables |
| rtl/ | band_select.sv, the band search, and the generated VCO tables of its testbench |
| flow/ | run.sh, the stock OpenROAD flow on the band search for sky130hd, with its configuration and constraints |
| signoff/ | hunter_quad.toml with every row of the specification, one configuration of kind analog a drawn leaf, the copy of the locked limits, the pending list, and the crossing corners in crossings/ |
| tests/ | pytest cases, their inputs in cases/, and the planted faults in faults/ |
| doc/ | the datasheet and its plots with the script that draws them, the design review table, design failure notes, and the crossings and mismatch runs |
