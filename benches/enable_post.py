import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

EN_RISE_S = 1.05e-9
EN_FALL_S = 50.05e-9
EN_RETURN_S = 66.05e-9
RATIO = 2.0

time, (tank, *outputs) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "enable.txt")


def locked_at(start_s, end_s):
    window = (time >= start_s) & (time <= end_s)
    return measure.settle_time(time[window], tank[window], [out[window] for out in outputs], RATIO, 0.01, 0.4)


# FIRST LOCK
# en must fall on a running, locked circuit, or the restart proves nothing
try:
    first = locked_at(0.0, EN_FALL_S)
except ValueError as error:
    sys.exit(f"outputs not locked before en falls: {error}")
print(f"lock_ns = {1e9 * (first - EN_RISE_S):.2f}")

# RESTART
try:
    again = locked_at(EN_RETURN_S, time[-1])
except ValueError as error:
    sys.exit(f"outputs not locked again after en rises: {error}")
print(f"restart_ns = {1e9 * (again - EN_RETURN_S):.2f}")
