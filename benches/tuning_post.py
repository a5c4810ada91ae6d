import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hunter_quad import measure

RUN = Path(os.environ["SIGNOFF_DIR"])
CENTRES_HZ = {"low": 2.1e9, "high": 2.5e9}
# At 5 ns the range 0 tank still grows by 2% a period at tt, under 1% from 6 ns on.
SETTLED_S = 6e-9
TANK_FLOOR_V = 0.30  # peak per side
STEADY_TOLERANCE = 0.02


class DeadTank(Exception):
    pass


def tank(band, code, point):
    time, (tank_p, tank_n) = measure.read_wrdata(RUN / f"tuning_{band}_{code}_{point}.txt")
    window = time >= SETTLED_S
    return time[window], tank_p[window], tank_n[window]


def steady(band, code, point):
    """Least peak amplitude per side, from a tank that holds its floor and is steady."""
    time, tank_p, tank_n = tank(band, code, point)
    try:
        return measure.steady_amplitude(time, [tank_p, tank_n], TANK_FLOOR_V, STEADY_TOLERANCE)
    except ValueError as error:
        raise DeadTank(f"code {code} at {point}: {error}") from None


def frequency(band, code, point):
    steady(band, code, point)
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


def band_figures(band, centre, best):
    # EVERY RUN OF THE BAND
    # the deck's search and walk pick codes from these runs, so each tank must hold as well
    runs = sorted(RUN.glob(f"tuning_{band}_*.txt"))
    searched = [path for path in runs if path.stem.endswith("_search")]
    if len(searched) != 4:
        raise DeadTank(f"{len(searched)} search waveforms, 4 expected")
    for path in runs:
        _, _, code, point = path.stem.split("_")
        steady(band, code, point)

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
    tank_mv = 1000 * steady(band, best, "mid")

    return {
        "margin_mhz": f"{margin / 1e6:.2f}",
        "reach_steps": f"{reach:.3f}",
        "f03_mhz": f"{f_up / 1e6:.2f}",
        "f09_mhz": f"{f_mid / 1e6:.2f}",
        "f15_mhz": f"{f_down / 1e6:.2f}",
        "step_mhz": f"{min(step_up, step_down) / 1e6:.2f}",
        "tank_mv": f"{tank_mv:.1f}",
    }


failed = False
codes_walked = deck_codes()
for band, centre in CENTRES_HZ.items():
    if band not in codes_walked:
        print(f"{band}: the deck printed no best code")
        failed = True
        continue

    # A dead or unsettled tank still gives a plausible frequency, so the band prints nothing.
    try:
        figures = band_figures(band, centre, codes_walked[band])
    except (DeadTank, ValueError) as error:
        print(f"{band}: no figures, {error}")
        failed = True
        continue
    for name, value in figures.items():
        print(f"{band}_{name} = {value}")

sys.exit(1 if failed else 0)
