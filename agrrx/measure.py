import numpy as np

from agrrx.waves import crossings, sample


def bit_errors(sent, received, offsets, first_sent=0, least_bits=1):
    """Align received bit j with sent bit j + offset and count mismatches.

    The first offset of offsets with the fewest errors wins, so the caller
    orders them by preference. Returns (offset, errors, bits compared).
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    best = None
    for offset in offsets:
        j = np.arange(received.size)
        k = j + offset
        keep = (k >= first_sent) & (k < sent.size)
        compared = int(keep.sum())
        if compared < least_bits:
            continue
        errors = int(np.count_nonzero(received[j[keep]] != sent[k[keep]]))
        if best is None or errors < best[1]:
            best = (int(offset), errors, compared)
    if best is None:
        raise ValueError(f"no offset leaves {least_bits} bits to compare")
    return best


def eye_samples(t, v, bit_times, phases):
    """Matrix of v at bit_times[k] + phases[p], bits along rows."""
    at = np.add.outer(np.asarray(bit_times, float), np.asarray(phases, float))
    return sample(t, v, at.ravel()).reshape(at.shape)


def inner_eye(samples, bits, thr_high, thr_low, phases, ui):
    """Inner eye of a loop-unrolled one-tap DFE against its two thresholds.

    samples[k, p] is the slicer input for bit k at phase p, bits[k] the bit
    sent. After a 1 the bit is judged against thr_high, after a 0 against
    thr_low. Height is twice the smaller distance of any sample to the
    threshold it meets, at the best phase; width is the span of phases
    around it where that height stays positive. thr_high may lie below
    thr_low, as it does after training on a channel whose h1 is negative.
    Returns (height, width_ui, best_phase).
    """
    samples = np.asarray(samples, float)
    bits = _bits(bits, "bits")
    phases = np.asarray(phases, float)
    if samples.shape != (bits.size, phases.size):
        raise ValueError("samples must have one row per bit and one column per phase")
    previous, current = bits[:-1], bits[1:]
    rows = samples[1:]
    height = np.full(phases.size, np.inf)
    for prior, threshold in ((1, thr_high), (0, thr_low)):
        for now, sign in ((1, 1.0), (0, -1.0)):
            chosen = (previous == prior) & (current == now)
            if not chosen.any():
                raise ValueError(f"no bit of class ({prior},{now}) to judge the eye")
            margin = sign * (rows[chosen] - threshold)
            height = np.minimum(height, 2.0 * margin.min(axis=0))
    best = int(np.argmax(height))
    if height[best] <= 0:
        return float(height[best]), 0.0, float(phases[best])
    low = best
    while low > 0 and height[low - 1] > 0:
        low -= 1
    high = best
    while high < phases.size - 1 and height[high + 1] > 0:
        high += 1
    step = np.diff(phases).mean() if phases.size > 1 else 0.0
    width = phases[high] - phases[low] + step
    return float(height[best]), float(width / ui), float(phases[best])


def clock_to_output(clock_edges, output_edges, period):
    """Each output edge's delay after the last clock edge before it, within one period."""
    clock_edges = np.sort(np.asarray(clock_edges, float))
    output_edges = np.asarray(output_edges, float)
    if clock_edges.size == 0 or output_edges.size == 0:
        raise ValueError("no clock or output edge to measure")
    index = np.searchsorted(clock_edges, output_edges) - 1
    keep = index >= 0
    delay = output_edges[keep] - clock_edges[index[keep]]
    delay = delay[delay < period]
    if delay.size == 0:
        raise ValueError("no output edge follows a clock edge within one period")
    return delay


def worst_latency(valid_times, arrival_times):
    """Largest of valid_times[i] - arrival_times[i]; each must be positive."""
    valid_times = np.asarray(valid_times, float)
    arrival_times = np.asarray(arrival_times, float)
    if valid_times.shape != arrival_times.shape or valid_times.size == 0:
        raise ValueError("valid and arrival times must pair up")
    latency = valid_times - arrival_times
    if np.any(latency <= 0):
        raise ValueError("a bit is valid before it arrives: the alignment is wrong")
    return float(latency.max())


def energy_per_bit(t, current, vdd, start, stop, bit_rate):
    """Supply energy per bit over [start, stop]; current flows out of the supply."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise ValueError("the energy window must lie inside the record")
    keep = (t > start) & (t < stop)
    times = np.concatenate(([start], t[keep], [stop]))
    values = np.concatenate((sample(t, current, start), current[keep], sample(t, current, stop)))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    if charge <= 0:
        raise ValueError("the supply delivered no charge: check the current's sign")
    return float(vdd * charge / ((stop - start) * bit_rate))


def superpose(response, bits, samples_per_ui):
    """Periodic waveform of a bit pattern by superposing one symbol's response.

    response is sampled at samples_per_ui points a UI from the symbol's start;
    the pattern repeats, so the result covers one period of it.
    """
    bits = _bits(bits, "bits")
    symbols = 2.0 * bits - 1.0
    period = bits.size * samples_per_ui
    wave = np.zeros(period)
    response = np.asarray(response, float)
    for index, symbol in enumerate(symbols):
        shift = index * samples_per_ui
        for start in range(0, response.size, period):
            piece = response[start:start + period]
            positions = (shift + start + np.arange(piece.size)) % period
            np.add.at(wave, positions, symbol * piece)
    return wave


def correlation_delay(t, v, bits, start, ui, longest, step=1e-12):
    """Delay of v against the NRZ waveform of bits sent from start, by cross-correlation.

    The delay is searched from zero to longest on a grid of step. A delay whose
    normalised correlation is below one half means v does not carry the bits.
    """
    bits = _bits(bits, "bits")
    span = bits.size * ui
    if t[-1] < start + span + longest:
        raise ValueError("the record ends before the last bit can arrive")
    grid = start + np.arange(0.0, span, step)
    symbols = 2.0 * bits[np.minimum(((grid - start) / ui).astype(int), bits.size - 1)] - 1.0
    lags = np.arange(0.0, longest, step)
    record = sample(t, v, np.arange(start, start + span + longest, step))
    record = record - record.mean()
    count = grid.size
    size = 1 << int(np.ceil(np.log2(record.size + count)))
    spectrum = np.fft.rfft(record, size) * np.conj(np.fft.rfft(symbols, size))
    scores = np.fft.irfft(spectrum, size)[:lags.size]
    best = int(np.argmax(scores))
    window = record[best:best + count]
    norm = np.linalg.norm(symbols) * np.linalg.norm(window)
    if norm == 0 or scores[best] / norm < 0.5:
        raise ValueError("the waveform does not follow the bits sent")
    return float(lags[best])


def edge_offsets(edges, reference_edges, window):
    """For each reference edge the nearest edge within window after it, as a delay."""
    edges = np.sort(np.asarray(edges, float))
    delays = []
    for reference in np.asarray(reference_edges, float):
        index = np.searchsorted(edges, reference)
        if index < edges.size and edges[index] - reference < window:
            delays.append(edges[index] - reference)
    if not delays:
        raise ValueError("no edge follows a reference edge within the window")
    return np.array(delays)


def rising_edges(t, v, level):
    return crossings(t, v, level, +1)


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} holds a value that is not 0 or 1")
    return values.astype(np.int8)
