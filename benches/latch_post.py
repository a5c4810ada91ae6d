import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

MIN_SWING_V = 0.4

time, (tank, latch_i, latch_q) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "latch.txt")

# SWING
# only from a divider that runs at half the clock, since a latch held at its
# symmetric point shows ripple crossings too
if not measure.all_swing(time, [latch_i, latch_q], MIN_SWING_V):
    print(f"no swing: a latch output swings less than {1000 * MIN_SWING_V:.0f} mVpp")
    sys.exit(0)
ratio = measure.worst_ratio(time, tank, [latch_i, latch_q], 2.0)
print(f"latch_ratio = {ratio:.5f}")
if abs(ratio - 2.0) < 0.02:
    least = min(measure.least_period_swing(time, output) for output in (latch_i, latch_q))
    print(f"latch_mv = {1000 * least / 2:.1f}")
