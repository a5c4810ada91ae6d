from pathlib import Path

import numpy as np

MIN_CROSSINGS = 4  # three whole periods


# INPUT CHECKS

def as_record(time, *signals, allow_flat=False):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D record of two samples or more")
    for signal in signals:
        if signal.shape != time.shape:
            raise ValueError(f"signal has {signal.size} samples, time has {time.size}")
    for vector in (time, *signals):
        if not np.all(np.isfinite(vector)):
            raise ValueError("record holds NaN or inf")
    if not allow_flat:
        for signal in signals:
            if np.ptp(signal) == 0.0:
                raise ValueError("signal is flat")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time does not strictly increase")
    return time, signals


def _crossings(time, signal, level=None):
    if level is None:
        level = (signal.max() + signal.min()) / 2
    before, after = signal[:-1], signal[1:]
    k = np.flatnonzero((before < level) & (after >= level))
    fraction = (level - before[k]) / (after[k] - before[k])
    crossings = time[k] + fraction * (time[k + 1] - time[k])
    if crossings.size < MIN_CROSSINGS:
        raise ValueError(f"{crossings.size} rising crossings, {MIN_CROSSINGS} needed")
    return crossings


# WAVEFORM FILE

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(np.isfinite(row)):
                raise ValueError(f"{path}:{number}: NaN or inf")
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns, {len(rows[0])} before")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    if table.shape[1] % 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, pairs of time and value expected")

    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from column 1")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


# FREQUENCY, SWING AND PHASE

def rising_crossings(time, signal, level=None):
    time, (signal,) = as_record(time, signal)
    return _crossings(time, signal, level)


def frequency(time, signal):
    time, (signal,) = as_record(time, signal)
    crossings = _crossings(time, signal)
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def swing(time, signal):
    time, (signal,) = as_record(time, signal)
    crossings = _crossings(time, signal)
    window = signal[(time >= crossings[0]) & (time <= crossings[-1])]
    return float(window.max() - window.min())


def worst_ratio(time, reference, outputs, ratio):
    """Reference frequency over each output's frequency, the one farthest from ratio."""
    if not outputs:
        raise ValueError("no outputs")
    reference_hz = frequency(time, reference)
    ratios = [reference_hz / frequency(time, output) for output in outputs]
    return max(ratios, key=lambda value: abs(value - ratio))


def least_period_swing(time, signal):
    # Each whole period on its own, so that a slow drift of the mean across
    # the record does not add to the swing.
    time, (signal,) = as_record(time, signal)
    crossings = _crossings(time, signal)
    first = np.searchsorted(time, crossings[:-1])
    last = np.searchsorted(time, crossings[1:], side="right")
    return float(min(np.ptp(signal[a:b]) for a, b in zip(first, last)))


def all_swing(time, signals, min_swing):
    if not signals:
        raise ValueError("no signals")
    if not np.isfinite(min_swing) or min_swing <= 0.0:
        raise ValueError("min_swing must be positive")
    time, signals = as_record(time, *signals, allow_flat=True)

    # A stopped output has no whole period, or only ripple between its
    # crossings: both count as not swinging, not as a broken record.
    for signal in signals:
        if np.ptp(signal) < min_swing:
            return False
        try:
            crossings = _crossings(time, signal)
        except ValueError:
            return False
        window = signal[(time >= crossings[0]) & (time <= crossings[-1])]
        if np.ptp(window) < min_swing:
            return False
    return True


def steady_amplitude(time, signals, min_amplitude, tolerance, min_periods=5):
    """Least peak amplitude of the signals, each about its own midpoint, from a record in
    which every whole period of every signal swings min_amplitude or more, and each
    period's amplitude and length differ from the last one's by at most tolerance of the
    larger. Raises ValueError otherwise, with the reason."""
    if not signals:
        raise ValueError("no signals")
    if not np.isfinite(min_amplitude) or min_amplitude <= 0.0:
        raise ValueError("min_amplitude must be positive")
    if not np.isfinite(tolerance) or not 0.0 < tolerance < 1.0:
        raise ValueError("tolerance must lie between 0 and 1")
    time, signals = as_record(time, *signals, allow_flat=True)

    least = np.inf
    for index, signal in enumerate(signals):
        name = f"signal {index + 1}"
        if np.ptp(signal) < 2 * min_amplitude:
            raise ValueError(f"{name} swings {np.ptp(signal) / 2:.4g} peak, "
                             f"{min_amplitude:.4g} needed")
        try:
            crossings = _crossings(time, signal)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        if crossings.size < min_periods + 1:
            raise ValueError(f"{name} has {crossings.size - 1} whole periods, "
                             f"{min_periods} needed")

        # each whole period on its own, between successive rising crossings
        first = np.searchsorted(time, crossings[:-1])
        last = np.searchsorted(time, crossings[1:], side="right")
        amplitudes = np.array([np.ptp(signal[a:b]) / 2 for a, b in zip(first, last)])
        periods = np.diff(crossings)

        if amplitudes.min() < min_amplitude:
            raise ValueError(f"{name} swings {amplitudes.min():.4g} peak in its weakest "
                             f"period, {min_amplitude:.4g} needed")
        for quantity, values in (("amplitude", amplitudes), ("period", periods)):
            change = np.abs(np.diff(values)) / np.maximum(values[1:], values[:-1])
            if change.max() > tolerance:
                raise ValueError(f"{name} is not steady, its {quantity} changes by "
                                 f"{100 * change.max():.3g}% from one period to the next, "
                                 f"{100 * tolerance:.3g}% allowed")
        least = min(least, float(amplitudes.min()))
    return least


def phase_lag(time, i_signal, q_signal):
    time, (i_signal, q_signal) = as_record(time, i_signal, q_signal)
    i_crossings = _crossings(time, i_signal)
    q_crossings = _crossings(time, q_signal)

    # Each Q edge is placed in the I period that holds it, so that no Q edge
    # is skipped when the lag wanders about an I edge.
    k = np.searchsorted(i_crossings, q_crossings, side="right") - 1
    inside = (k >= 0) & (k < i_crossings.size - 1)
    if not np.any(inside):
        raise ValueError("no Q edge falls within a whole I period")
    k, q_edges = k[inside], q_crossings[inside]
    i_period_s = i_crossings[k + 1] - i_crossings[k]
    angle_rad = 2 * np.pi * (q_edges - i_crossings[k]) / i_period_s

    # Average on the unit circle, because a lag near 0 gives angles near both
    # 0 and 360 degrees, whose plain mean would be near 180.
    mean = np.mean(np.exp(1j * angle_rad))
    if abs(mean) < 0.9:
        raise ValueError("I and Q edges keep no steady phase")
    lag_deg = np.degrees(np.angle(mean))
    return 180.0 if lag_deg <= -180.0 else float(lag_deg)


# SETTLING

def settle_time(time, reference, outputs, ratio, tolerance, min_swing):
    if not outputs:
        raise ValueError("no outputs")
    time, (reference, *outputs) = as_record(time, reference, *outputs)
    reference_crossings = _crossings(time, reference)

    def reference_cycles(t):
        return np.interp(t, reference_crossings, np.arange(reference_crossings.size))

    # Periods that end past the last reference edge cannot be judged and are
    # dropped. Periods that start before the first one count as unsettled.
    runs = []
    for output in outputs:
        crossings = _crossings(time, output)
        starts, ends = crossings[:-1], crossings[1:]
        judged = ends <= reference_crossings[-1]
        starts, ends = starts[judged], ends[judged]

        period_ratio = reference_cycles(ends) - reference_cycles(starts)
        good = np.abs(period_ratio / ratio - 1) <= tolerance
        good &= starts >= reference_crossings[0]
        first = np.searchsorted(time, starts)
        last = np.searchsorted(time, ends, side="right")
        period_swing = np.array([np.ptp(output[a:b]) for a, b in zip(first, last)])
        good &= period_swing >= min_swing

        bad = np.flatnonzero(~good)
        first_good = bad[-1] + 1 if bad.size else 0
        if first_good >= starts.size:
            raise ValueError("an output never settles")
        runs.append(starts[first_good:])

    settled_s = max(run[0] for run in runs)
    for run in runs:
        if np.count_nonzero(run >= settled_s) < 3:
            raise ValueError("fewer than three settled periods before the record ends")
    return float(settled_s)
