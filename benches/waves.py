# Waveform files of the benches

import math
from bisect import bisect_left
from pathlib import Path


class WaveError(Exception):
    pass


def read_columns(path, names):
    """{name: values} of time and the named columns of a wrdata file, checked for header, numbers and order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read it ({error.__class__.__name__})") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0][1].split()
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)[:80]!r}")
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: a column name appears twice in the header {' '.join(header)[:80]!r}")
    rows = []
    for number, line in lines[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}: line {number}: {line.strip()[:60]!r} is not a row of numbers") from None
        if len(values) != len(header):
            raise WaveError(f"{path}: line {number}: {len(values)} numbers under {len(header)} columns")
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}: line {number}: a number is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} time points")
    table = dict(zip(header, (list(column) for column in zip(*rows))))
    times = table["time"]
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise WaveError(f"{path}: time does not increase after {earlier * 1e9:.6g} ns")
    return {name: table[name] for name in wanted}


def crossings(times, values, start=-math.inf, end=math.inf):
    """Zero crossings within [start, end) as (time, rising), linearly interpolated; a sample at exactly 0 counts as low."""
    found = []
    for at in range(max(bisect_left(times, start), 1), len(times)):
        if times[at - 1] >= end:
            break
        v0, v1 = values[at - 1], values[at]
        if (v0 > 0) == (v1 > 0):
            continue
        t0, t1 = times[at - 1], times[at]
        time = t0 - v0 * (t1 - t0) / (v1 - v0)
        if start <= time < end:
            found.append((time, v1 > 0))
    return found


def value_at(times, values, at):
    """A wave's value at a time within its run, linearly interpolated."""
    if not times[0] <= at <= times[-1]:
        raise WaveError(f"no value at {at * 1e9:.4g} ns; the run covers {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns")
    high = min(max(bisect_left(times, at), 1), len(times) - 1)
    low = high - 1
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])
