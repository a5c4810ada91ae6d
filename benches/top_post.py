import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

EN_EDGE_S = 1.05e-9
WINDOW_S = 20e-9
RATIO = 2.0
MIN_SWING_V = 0.4

time, (tank, out0, out90, out180, out270, tank_p, tank_n) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "top.txt")
outputs = [out0, out90, out180, out270]
_, (vctrl, common_source, range_gate, range_p, range_n) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "stress.txt")

try:
    start = measure.settle_time(time, tank, outputs, RATIO, 0.01, 0.4)
    settled = True
except ValueError as error:
    print(f"outputs never settle to half the tank frequency: {error}")
    start, settled = time[-1] - WINDOW_S, False

window = time >= max(start, time[-1] - WINDOW_S)
t = time[window]

# PERIOD RATIO
# ripple on stopped latches still crosses, so a ratio needs every output swinging
swinging = measure.all_swing(t, [out[window] for out in outputs], MIN_SWING_V)
if swinging:
    print(f"ratio = {measure.worst_ratio(t, tank[window], [out[window] for out in outputs], RATIO):.5f}")
else:
    print(f"no ratio or phase: an output swings less than {1000 * MIN_SWING_V:.0f} mVpp")

# AMPLITUDES
print(f"tank_mv = {1000 * min(measure.swing(t, side[window]) for side in (tank_p, tank_n)) / 2:.1f}")
print(f"swing_mvpp = {1000 * min(measure.swing(t, out[window]) for out in outputs):.1f}")

# DEVICE STRESS
# varactor gate to channel, pair gate to drain and gate to source, and the range switch once it is off
stress = [np.abs(side[window] - vctrl[window]).max() for side in (tank_p, tank_n)]
stress += [np.abs(tank_p[window] - tank_n[window]).max()]
stress += [np.abs(common_source[window] - side[window]).max() for side in (tank_p, tank_n)]
if range_gate[window].max() < 0.5:
    stress += [np.abs(node[window] - range_gate[window]).max() for node in (range_p, range_n)]
print(f"stress_v = {max(stress):.3f}")

# PHASES
if settled and swinging:
    steps = [measure.phase_lag(t, first[window], second[window]) for first, second in zip(outputs, outputs[1:] + outputs[:1])]
    print(f"iq_deg = {steps[0]:.3f}")
    print(f"step_lo_deg = {min(steps):.3f}")
    print(f"step_hi_deg = {max(steps):.3f}")
    print(f"startup_ns = {1e9 * (start - EN_EDGE_S):.2f}")
