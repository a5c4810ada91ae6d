import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

RUN = Path(os.environ["SIGNOFF_DIR"])
CENTRES_HZ = {"low": 2.1e9, "high": 2.5e9}
SETTLED_S = 5e-9


def tank(band, code, point):
    time, (tank_p, tank_n) = measure.read_wrdata(RUN / f"tuning_{band}_{code}_{point}.txt")
    window = time >= SETTLED_S
    return time[window], tank_p[window], tank_n[window]


def frequency(band, code, point):
    time, tank_p, tank_n = tank(band, code, point)
    return measure.frequency(time, tank_p - tank_n)


def deck_codes():
    """Best code of each band as the deck's code walk printed it, since near a tie
    the walk and a ranking of the waveforms can pick neighbouring codes."""
    log = RUN / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no such file")
    codes = {}
    for line in log.read_text().splitlines():
        if match := re.fullmatch(r"\s*(low|high)_code = (\d+)\s*", line):
            codes[match.group(1)] = int(match.group(2))
    return codes


failed = False
codes_walked = deck_codes()
for band, centre in CENTRES_HZ.items():
    if band not in codes_walked:
        print(f"{band}: the deck printed no best code")
        failed = True
        continue
    best = codes_walked[band]

    # MARGIN AT THE DECK'S CODE
    f_up = frequency(band, best, "up")
    f_down = frequency(band, best, "down")
    margin = min(f_up - centre, centre - f_down)

    # REACH IN BANK STEPS
    f_mid = frequency(band, best, "mid")
    neighbours = {k: frequency(band, best + k, "mid") for k in (-1, 1) if 0 <= best + k <= 15}
    step_up = neighbours[-1] - f_mid if -1 in neighbours else f_mid - neighbours[1]
    step_down = f_mid - neighbours[1] if 1 in neighbours else neighbours[-1] - f_mid
    reach = min((f_up - f_mid) / step_up, (f_mid - f_down) / step_down)

    # AMPLITUDE AT 0.9 V
    time, tank_p, tank_n = tank(band, best, "mid")
    tank_mv = 1000 * min(measure.swing(time, side) for side in (tank_p, tank_n)) / 2

    print(f"{band}_margin_mhz = {margin / 1e6:.2f}")
    print(f"{band}_reach_steps = {reach:.3f}")
    print(f"{band}_f03_mhz = {f_up / 1e6:.2f}")
    print(f"{band}_f09_mhz = {f_mid / 1e6:.2f}")
    print(f"{band}_f15_mhz = {f_down / 1e6:.2f}")
    print(f"{band}_step_mhz = {min(step_up, step_down) / 1e6:.2f}")
    print(f"{band}_tank_mv = {tank_mv:.1f}")

sys.exit(1 if failed else 0)
