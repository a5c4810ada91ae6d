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

Each latch output drives the other latch and two buffers, one of them crossed, so I and Q see exactly the same load. The clock devices are biased from a replica in hq_bias through the coupler's poly resistors, and the bank and range switches are pulled to vdd through poly resistors returned to the inverted control bit. The VCO tail reference is switched with range.

## Results

Every figure below is from the schematic with estimated wire loads, since no block is drawn yet. All come from run R1, `bash .ci/run` in a clean clone of commit f96f568 (2026-12-23), whose `signoff run signoff/hunter_quad.toml` ended SIGNOFF OPEN. Worst case over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless a corner is named.

| Figure | Limit | Result | Where | Status |
|---|---|---|---|---|
| Q lag behind I, whole circuit from enable | 80 to 100 deg | 89.988 to 90.000 deg | every corner, both ranges | met |
| Start-up from enable | 100 ns max | 36.5 ns | ss_cold, range 0 | met |
| Output swing, differential, 40 fF per side | 400 mVpp min | 771 mVpp | ff_hot, range 0 | met |
| Power | 36 mW max | 33.6 mW (range 0), 31.5 mW (range 1) | tt | met |
| 2.1 GHz inside the tuning span | 0 MHz min | 45.1 MHz | ff_hot | met |
| 2.5 GHz inside the tuning span | 0 MHz min | 72.6 MHz | ff_hot | met |
| Divider ratio, 1.8 to 2.9 GHz in | 1.99 to 2.01 | 1.9997 to 2.0000 | every corner | met |
| I/Q error, mean plus three sigma, 30 samples | 3 deg max | 1.60 deg | tt, 2.5 GHz | met |
| I/Q error within 1 degree (stretch) | 1 deg max | 1.60 deg | tt, 2.5 GHz | missed |
| Phase noise, model | -110 dBc/Hz max | not built | | pending |
| Model against transistors | 2% max | not built | | pending |
| Band-select bench, reset, flow | zero failures, slack 0 ns min | not built | | pending |

The project's own rows:

| Figure | Limit | Result | Where | Status |
|---|---|---|---|---|
| Tank over output frequency, whole circuit | 1.99 to 2.01 | 1.9998 to 2.0000 | every corner | met |
| Tank amplitude per side, code 15 | 300 mV min | 367 mV | ss_cold, range 1 | met |
| Successive output phase steps 0-90-180-270-0 | 80 to 100 deg | 89.988 to 90.014 deg | every corner | met |
| Step errors out90-out180, out180-out270, out270-out0, 30 samples | 3 deg max | 1.88 deg | tt, 2.5 GHz | met |
| Varactor reach either side of vctrl 0.9 V | 1 bank step min | 1.70 steps | ff_hot, range 0 | met |
| Clock share of the tank-node amplitude at the latch gates | 85% min | 87.3% | ff_hot | met |
| Clock amplitude against 85% of the 0.3 V bench drive | 255 mV min | 242 mV | ff_hot, 2.9 GHz | missed |
| Tank amplitude per side, code 0, vctrl 1.5 V | 550 mV max | 678 mV | ss_cold, range 1 | missed |
| Off switch drain to gate, code 0 | 2.45 V max | 2.53 V | ff_hot, range 1 | missed |
| Varactor gate to channel, code 0, vctrl 1.5 V | 2.0 V max | 2.16 V | ff_hot, range 1 | missed |

At code 15 the top bench reports a peak device stress (stress_v) of 2.41 V at ff_hot in range 1, where the range switch is off, and 2.21 V at tt. Power at ff_hot is 40.3 mW, which no row limits. Every missed row stands in `signoff/pending` with its reason, together with the parts of the specification that are not built yet.

## Use

```
make sim      # the whole circuit from enable at tt, both ranges, figures printed
make check    # installs the Python packages, runs pytest and signoff on every configuration
```

`make check` needs `signoff`, the project's sign-off command, which is installed on the build machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice, the SKY130 PDK under `$PDK_ROOT`, and Python 3.11. The Python packages (numpy, pytest) come from `requirements.txt` into `build/venv`. CI runs `.ci/run`, which calls `make check` and prints `signoff/pending` at the end.

On the 8-core build machine, `signoff run signoff/hunter_quad.toml` took 82 s for the specification rows and 19 s for the planted fault, and the whole of `.ci/run` took 1 min 51 s of wall time (run R1). The longest single run is the tuning bench at ss_cold, at 25 s, followed by the whole-circuit bench at ss_cold, at 23 s (both timed alone with `signoff sim` on commit 3956f81).

## Layout of the repository

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, the parents hq_divider and hunter_quad, and the bench inductor |
| benches/ | ngspice testbenches and their post steps |
| hunter_quad/ | measure.py, the zero-crossing measurements used by the post steps |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest cases, their inputs in cases/, and the planted fault in faults/ |
| doc/ | design review table and design failure notes |
