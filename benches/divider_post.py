import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

RATIO = 2.0
MIN_SWING_V = 0.4

time, (tank, out0, out90, out180, out270, clk_p, clk_n) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "divider.txt")
outputs = [out0, out90, out180, out270]

# DIVISION RATIO
# Latches held at their symmetric point still show crossings from numerical
# ripple, so no ratio is printed unless every output swings.
if measure.all_swing(time, outputs, MIN_SWING_V):
    print(f"ratio = {measure.worst_ratio(time, tank, outputs, RATIO):.5f}")
else:
    print(f"no ratio: an output swings less than {1000 * MIN_SWING_V:.0f} mVpp")

# AMPLITUDES
# period by period, because the clock bias is still settling by a few mV across the window
clock_mv = 1000 * min(measure.least_period_swing(time, side) for side in (clk_p, clk_n)) / 2
print(f"clk_mv = {clock_mv:.1f}")
print(f"clk_share_pct = {100 * clock_mv / (1000 * measure.least_period_swing(time, tank) / 4):.1f}")
print(f"swing_mvpp = {1000 * min(measure.swing(time, output) for output in outputs):.1f}")
