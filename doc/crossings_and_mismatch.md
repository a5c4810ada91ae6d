# Crossings and mismatch

Both runs are outside CI and were made on commit 3d3f015, with every leaf extracted and the estimated wire loads kept in the parents. `make crossings` runs every configuration's benches at five crossings that the specification's ranges allow, beyond the three sign-off corners. `make mismatch` runs the iq bench with 200 mismatch samples at tt. Both runs shared the 8 cores with run R2 of the README for most of their length.

## Crossings

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | -40 C | res and cap low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | res and cap low |
| tt_passives_high | tt | 1.8 V | 27 C | res and cap high |
| tt_passives_low | tt | 1.8 V | 27 C | res and cap low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | res and cap high |

The whole circuit kept its function, ratio, phase steps, start-up, swing and tuning margins at every crossing. Each cell gives the worst value over the bench's cases at that crossing.

| Row | Limit | ss_cold passives low | ff_hot 1.62 V | tt passives high | tt passives low | ff_hot passives high |
|---|---|---|---|---|---|---|
| divider_range | 1.99 to 2.01 | 1.9998 | 2.0000 | 1.9997 | 2.0000 | 1.9998 |
| divider_margin (0.225 V drive) | 1.99 to 2.01 | 1.9997 | **no ratio at 2.9 GHz** | 1.9996 | 2.0000 | 1.9997 |
| clock_amplitude | 255 mV min | 257.8 | 258.4 | 263.8 | 258.1 | 264.0 |
| clock_share | 85% min | 91.4 | 91.4 | 93.0 | 91.3 | 93.0 |
| stress_peak_positive | 550 mV max | 541.7 | 491.6 | 539.5 | **559.3** | 514.7 |
| stress_peak_negative | 500 mV max | 415.6 | 413.8 | 440.3 | 458.7 | 437.2 |
| stress_amplitude | 300 mV min | 398.6 | 389.1 | 374.0 | 440.9 | 381.8 |
| stress_switch | 2.45 V max | 1.99 | 1.96 | 2.20 | 2.19 | 2.37 |
| stress_varactor | 2.0 V max | 1.92 | 1.91 | 1.94 | 1.96 | 1.94 |
| disabled_current | 10 uA max | 5.97 | 7.77 | 6.32 | 5.88 | 9.00 |
| restart | 100 ns max | 32.2 | 31.8 | 33.6 | 26.2 | 36.8 |
| latch_amplitude (hq_latch) | 600 mV min | **528.4** | **417.2** | 655.7 | **540.5** | 707.7 |
| coupler_share (hq_coupler) | 85% min | 91.4 | 91.4 | 93.0 | 91.3 | 92.9 |
| buffer_swing (hq_buffer) | 400 mVpp min | 491.6 | 629.5 | 827.6 | 628.1 | 862.0 |
| capbank_q (hq_capbank) | 50 min | 78.2 | 61.6 | 58.9 | 76.4 | 52.9 |
| rangebank_q (hq_rangebank) | 50 min | 77.4 | 60.9 | 59.9 | 75.6 | 53.8 |
| varactor_span (hq_varactor) | 0.25 pF min | 0.629 | 0.553 | 0.620 | 0.620 | 0.571 |
| pair_gm (hq_vco_core) | 41 mS min | **33.4** | **26.3** | **30.8** | **30.8** | **28.2** |
| bias_disabled_current (hq_bias) | 10 uA max | 1.43 | 2.37 | 1.62 | 1.48 | 3.34 |

The whole-circuit bench (code 15, both ranges, from enable) at the same crossings. In the first `make crossings` run these runs and the tuning bench ran out of signoff's 30-minute limit while three other runs loaded the machine, so they were run again alone with `signoff sim` of the same generated configuration on the same commit, and the figures below come from that second run.

| Figure | Limit | ss_cold passives low | ff_hot 1.62 V | tt passives high | tt passives low | ff_hot passives high |
|---|---|---|---|---|---|---|
| Q lag behind I (deg) | 80 to 100 | 90.059 | 90.052 | 90.047 | 90.049 | 90.048 |
| successive steps (deg) | 80 to 100 | 89.923 to 90.059 | 89.930 to 90.052 | 89.963 to 90.047 | 89.957 to 90.049 | 89.964 to 90.048 |
| tank over output frequency | 1.99 to 2.01 | 1.9998 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| start-up (ns) | 100 max | 34.0 | 33.4 | 31.9 | 26.5 | 35.6 |
| output swing (mVpp) | 400 min | 636.9 | 693.9 | 947.4 | 729.3 | 983.3 |
| tank amplitude (mV) | 300 min | 434.4 | 427.1 | 383.5 | 484.4 | 392.2 |
| power (mW, no row here) | | 23.7 | 26.1 | 29.3 | 31.6 | 34.7 |
| tune_low (MHz) | 0 min | 53.6 | 45.2 | 51.9 | 49.0 | 39.7 |
| tune_high (MHz) | 0 min | 85.5 | 73.7 | 81.2 | 80.1 | 65.4 |
| reach_low (bank steps) | 1 min | 2.59 | 1.22 | 2.30 | 2.83 | **0.998** |
| reach_high (bank steps) | 1 min | 2.99 | 1.74 | 2.43 | 3.29 | 1.22 |
| best code, range 0 and range 1 | | 14, 11 | 11, 8 | 4, 6 | 12, 10 | 3, 5 |

The misses, in bold above, are these:

- **Divider margin at ff, 85 C and 1.62 V.** At 2.9 GHz and 0.225 V drive the outputs swing only 361.7 mVpp, under the 400 mVpp that a ratio needs, so the post step prints no ratio. At 1.8 and 2.35 GHz the divider divides (494.6 and 442.0 mVpp). The latch loads are low there (res low) and the devices are hot at a low supply. At 0.3 V drive every output swings 601.8 mVpp or more.
- **Positive tank peak at tt with passives low.** Range 1 at codes 14 and 15 with vctrl at 0.3 V reaches 558.6 and 559.3 mV against 550 mV, and range 0 at code 15 reaches 551.0 mV. Low capacitance raises the frequency at each code, and with it the tank's Rp. The off switch and the varactor stay inside their own bounds there (2.19 V and 1.96 V).
- **Latch amplitude with low passives.** The latch's own row, already missed at ff_hot (586.8 mV), falls to 417 to 541 mV wherever the load resistors are low, since the load sets the swing. The buffers still give 491.6 mVpp or more from it, and the whole circuit divides at 0.3 V drive at every crossing.
- **Varactor reach at ff, 85 C and 1.98 V with passives high.** In range 0 the varactor reaches 0.998 of a bank step either side of vctrl 0.9 V, against one step. The bank step is larger there (22.2 MHz against 15.2 MHz at ff_hot), because high capacitance pushes the best code down to 3, where the step is widest. Both tuning margins stay positive (39.7 and 65.4 MHz).
- **Pair transconductance**, missed at every corner, as listed.

Each miss is listed in `signoff/pending` under the key `crossings`.

## Mismatch

The iq bench (divider, coupler, bias and four loaded buffers, driven with 0.3 V per side behind 100 ohm) ran with 200 samples at tt. Figures are in degrees. The error is Q minus I minus 90 degrees, and each step error is the successive phase step minus 90 degrees.

| Input | Figure | Mean | Sigma | Least | Greatest | Mean minus three sigma | Mean plus three sigma |
|---|---|---|---|---|---|---|---|
| 2.1 GHz | I/Q error | 0.041 | 0.362 | -1.068 | 0.885 | -1.044 | 1.126 |
| 2.1 GHz | step out90 to out180 | 0.016 | 0.360 | -0.840 | 1.104 | -1.065 | 1.097 |
| 2.1 GHz | step out180 to out270 | -0.008 | 0.371 | -1.176 | 0.836 | -1.121 | 1.106 |
| 2.1 GHz | step out270 to out0 | -0.051 | 0.369 | -0.966 | 0.933 | -1.158 | 1.057 |
| 2.5 GHz | I/Q error | 0.046 | 0.369 | -1.146 | 0.902 | -1.061 | 1.152 |
| 2.5 GHz | step out90 to out180 | 0.016 | 0.373 | -0.899 | 1.147 | -1.103 | 1.135 |
| 2.5 GHz | step out180 to out270 | -0.009 | 0.389 | -1.241 | 0.943 | -1.177 | 1.159 |
| 2.5 GHz | step out270 to out0 | -0.054 | 0.381 | -0.994 | 0.996 | -1.198 | 1.090 |

The locked row iq_error (3 degrees) holds with a wide margin. The 1-degree stretch row is missed, at 1.15 degrees at 2.5 GHz, after the latch and buffer loads went to 5.73 um poly (a sigma of 0.57 degree in the first cut's 200-sample run, against 0.37 degree here). Sigma and mean come from the samples' printed figures, and the three-sigma bounds from signoff's own statistic.
