import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

MIN_SWING_V = 0.4

time, (tank, latch_i, latch_q, clk_p, clk_n) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "coupler.txt")

# SHARE
# The gate load is the running clock devices, so the latches must divide first.
if not measure.all_swing(time, [latch_i, latch_q], MIN_SWING_V):
    print(f"no share: a latch output swings less than {1000 * MIN_SWING_V:.0f} mVpp")
    sys.exit(0)
input_hz = measure.frequency(time, tank)
if any(abs(input_hz / measure.frequency(time, output) - 2.0) > 0.02 for output in (latch_i, latch_q)):
    print("no share: the latches do not divide by two")
    sys.exit(0)
clock_mv = 1000 * min(measure.least_period_swing(time, side) for side in (clk_p, clk_n)) / 2
tank_mv = 1000 * measure.least_period_swing(time, tank) / 4
print(f"clk_mv = {clock_mv:.1f}")
print(f"share_pct = {100 * clock_mv / tank_mv:.1f}")
