import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

time, (drive, out) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "buffer.txt")

# SWING
# only from an output that follows the drive, not from ripple on a stuck one
ratio = measure.frequency(time, drive) / measure.frequency(time, out)
if abs(ratio - 1.0) > 0.01:
    print(f"no swing: the output runs at {ratio:.3f} of the drive period")
    sys.exit(0)
print(f"swing_mvpp = {1000 * measure.least_period_swing(time, out):.1f}")
