"""Writes the divider bench's waveform cases: python3 tests/cases/divider/make_waves.py"""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 1 / 1.98528e9
SETTLE = 8
CYCLES = 64
START = SETTLE * PERIOD
END = (SETTLE + CYCLES) * PERIOD
STOP = END + PERIOD / 2
CLK_DELAY = 30e-12
CLK_EDGE = 30e-12
CLK_TO_Q = 300e-12
Q_EDGE = 50e-12


def pulses(highs, edge, low=0.0, high=VDD):
    """Corners of a trapezoid wave from (rise, fall) pairs of 50% times."""
    corners = [(0.0, low)]
    for rise, fall in highs:
        corners += [(rise - edge / 2, low), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, low)]
    corners.append((STOP, low))
    return corners


def level(corners, time):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(time)


def clock(skip=None):
    rises = [PERIOD / 2 + k * PERIOD + CLK_DELAY for k in range(int(STOP / PERIOD))]
    return pulses([(t, t + PERIOD / 2) for i, t in enumerate(rises) if i != skip and t + PERIOD / 2 < STOP], CLK_EDGE)


def divided(skip=None, extra=None, low=0.0, high=VDD):
    rises = [PERIOD / 2 + k * PERIOD + CLK_DELAY + CLK_TO_Q for k in range(0, int(STOP / PERIOD), 2)]
    highs = [(t, t + PERIOD) for i, t in enumerate(rises) if i != skip and t + PERIOD < STOP]
    if extra is not None:
        highs.append((extra, extra + 100e-12))
        highs.sort()
    return pulses(highs, Q_EDGE, low, high)


def off_frequency(error_pct, first):
    """Q at (1 + error) times half the clock, its first rise at first periods into the window."""
    period = 2 * PERIOD / (1 + error_pct / 100)
    rises = [START + first * PERIOD + k * period for k in range(-4, 40)]
    return pulses([(t, t + period / 2) for t in rises if 0 < t and t + period / 2 < STOP], Q_EDGE)


def stuck(value):
    return [(0.0, value), (STOP, value)]


def write(name, clk, q):
    times = sorted({t for t, _ in clk} | {t for t, _ in q})
    lines = [" time v(clk) v(q)"]
    lines += [f"{t:.6e} {round(level(clk, t), 6) + 0.0:.4g} {round(level(q, t), 6) + 0.0:.4g}" for t in times]
    (HERE / f"wave_{name}.txt").write_text("\n".join(lines) + "\n")


# the edits sit mid-window: a pulse in the low phase at 40.5 periods, Q pulse 20 and CLK pulse 40
write("good", clock(), divided())
write("q_33", clock(), divided(extra=40.5 * PERIOD))
write("q_31", clock(), divided(skip=20))
write("q_stuck_high", clock(), stuck(VDD))
write("q_stuck_low", clock(), stuck(0.0))
write("clk_63", clock(skip=40), divided())
write("period_slow_1.05", clock(), off_frequency(-1.05, 0.4))
write("period_slow_0.95", clock(), off_frequency(-0.95, 0.4))
write("period_fast_1.05", clock(), off_frequency(1.05, 1.0))
write("period_fast_0.95", clock(), off_frequency(0.95, 1.0))
write("swing_low_0.19", clock(), divided(low=0.19))
write("swing_low_0.17", clock(), divided(low=0.17))
write("swing_high_1.61", clock(), divided(high=1.61))
write("swing_high_1.63", clock(), divided(high=1.63))
