import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

RATIO = 2.0
TOLERANCE = 0.01
MIN_SWING_V = 0.4

time, (tank, out0, out90, out180, out270, *_) = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "divider.txt")
outputs = {"0": out0, "90": out90, "180": out180, "270": out270}

# DIVISION CHECK
# A free-running divider also gives four phases near 90 degrees, and latches
# held at their symmetric point still cross on numerical ripple, so no phase is
# printed unless every output swings and its period is twice the input period.
locked = measure.all_swing(time, list(outputs.values()), MIN_SWING_V)
if locked:
    input_period_s = 1 / measure.frequency(time, tank)
    for name, output in outputs.items():
        periods_s = np.diff(measure.rising_crossings(time, output))
        worst = np.max(np.abs(periods_s / (RATIO * input_period_s) - 1))
        if worst > TOLERANCE:
            print(f"out{name} is not divided by two: a period is off by {100 * worst:.2f}%")
            locked = False
else:
    print(f"no phase: an output swings less than {1000 * MIN_SWING_V:.0f} mVpp")

# PHASE STEPS
if locked:
    names = list(outputs)
    steps = {}
    for first, second in zip(names, names[1:] + names[:1]):
        steps[f"step_{first}_{second}_deg"] = measure.phase_lag(time, outputs[first], outputs[second]) - 90
    print(f"error_deg = {steps['step_0_90_deg']:.4f}")
    for name, value in steps.items():
        print(f"{name} = {value:.4f}")
    print(f"worst_step_deg = {max(abs(value) for value in steps.values()):.4f}")
