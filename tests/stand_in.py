# Stand-in waveforms for the bench scripts' tests

import math
from bisect import bisect_right

PS = 1e-12


def samples(stop, step):
    return [k * step for k in range(math.ceil(stop / step - 0.5))] + [stop]


def square(times, flips, level, start_high=False, width=20 * PS, amplitude=None):
    """A wave of +-level that starts low (or high) and flips at each time over a linear ramp."""
    flips = sorted(flips)
    values = []
    for time in times:
        done = bisect_right(flips, time - width / 2)
        state = (1 if start_high else -1) * (-1) ** done
        if done < len(flips) and flips[done] - width / 2 < time:
            state *= 1 - 2 * (time - flips[done] + width / 2) / width
        values.append(level * (amplitude(time) if amplitude else 1.0) * state)
    return values


def write_wave(path, times, columns):
    """A wrdata file with one shared time column and the named columns."""
    names = list(columns)
    lines = [" time" + "".join(f"  {name}" for name in names)]
    for at, time in enumerate(times):
        lines.append(f" {time:.10e}" + "".join(f" {columns[name][at]: .10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
