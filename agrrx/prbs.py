import numpy as np

PRBS7_TAPS = (7, 6)


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits from a Fibonacci register started at seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero 7-bit value")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def nrz_pwl(bits, ui, edge, low, high, start=0.0, idle=None):
    """PWL corner list of an NRZ waveform; bit k starts at start + k*ui and ramps over edge."""
    if not 0 < edge < ui:
        raise ValueError("edge time must lie between zero and one UI")
    level = {0: low, 1: high}
    first = bits[0] if idle is None else idle
    points = [(0.0, level[int(first)])]
    previous = int(first)
    for index, bit in enumerate(bits):
        bit = int(bit)
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit}, not 0 or 1")
        if bit != previous:
            t0 = start + index * ui
            points.append((t0, level[previous]))
            points.append((t0 + edge, level[bit]))
            previous = bit
    points.append((start + len(bits) * ui, level[previous]))
    return points


def pwl_text(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
