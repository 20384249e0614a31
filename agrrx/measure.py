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


def eye_heights(samples, bits, thr_high, thr_low):
    """Inner eye height of a loop-unrolled one-tap DFE at each column of samples.

    samples[k, p] is the slicer input for bit k at column p, bits[k] the bit
    sent. After a 1 the bit is judged against thr_high, after a 0 against
    thr_low; the first bit only serves as the previous one. The height at a
    column is twice the smaller distance of any sample to the threshold it
    meets, negative where a sample lies on the wrong side. thr_high may lie
    below thr_low, as it does after training on a channel whose h1 is
    negative.
    """
    samples = np.asarray(samples, float)
    bits = _bits(bits, "bits")
    if samples.ndim != 2 or samples.shape[0] != bits.size:
        raise ValueError("samples must have one row per bit and one column per phase")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    previous, current = bits[:-1], bits[1:]
    rows = samples[1:]
    height = np.full(samples.shape[1], np.inf)
    for prior, threshold in ((1, thr_high), (0, thr_low)):
        for now, sign in ((1, 1.0), (0, -1.0)):
            chosen = (previous == prior) & (current == now)
            if not chosen.any():
                raise ValueError(f"no bit of class ({prior},{now}) to judge the eye")
            margin = sign * (rows[chosen] - threshold)
            height = np.minimum(height, 2.0 * margin.min(axis=0))
    return height


def open_width(heights, phases, index, ui):
    """Span of phases about index where the height stays positive, in UI; zero where it is closed at index."""
    heights = np.asarray(heights, float)
    phases = np.asarray(phases, float)
    if heights.shape != phases.shape or not 0 <= index < phases.size:
        raise ValueError("one height per phase, and the index inside them")
    if heights[index] <= 0:
        return 0.0
    low = index
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = index
    while high < phases.size - 1 and heights[high + 1] > 0:
        high += 1
    step = np.diff(phases).mean() if phases.size > 1 else 0.0
    return float((phases[high] - phases[low] + step) / ui)


def inner_eye(samples, bits, thr_high, thr_low, phases, ui):
    """Inner eye at the best phase of a scan: (height, width in UI about that phase, best phase)."""
    phases = np.asarray(phases, float)
    if np.shape(samples)[1:] != phases.shape:
        raise ValueError("samples must have one row per bit and one column per phase")
    height = eye_heights(samples, bits, thr_high, thr_low)
    best = int(np.argmax(height))
    return float(height[best]), open_width(height, phases, best, ui), float(phases[best])


def eye_centre(heights, phases, fraction=0.5):
    """Middle of the opening about the tallest phase where the height stays above fraction of its largest.

    The span's ends are interpolated between scan points, and both must lie
    inside the scan.
    """
    heights = np.asarray(heights, float)
    phases = np.asarray(phases, float)
    if heights.ndim != 1 or heights.shape != phases.shape or heights.size < 3:
        raise ValueError("one height per phase, at least three")
    if not (np.all(np.isfinite(heights)) and np.all(np.isfinite(phases))):
        raise ValueError("a height or phase is not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("the phases must rise")
    if not 0 < fraction < 1:
        raise ValueError("the fraction must lie between 0 and 1")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise ValueError("the eye is closed at every phase")
    level = fraction * heights[best]
    ends = []
    for step in (-1, +1):
        index = best
        while 0 <= index + step < heights.size and heights[index + step] > level:
            index += step
        outside = index + step
        if not 0 <= outside < heights.size:
            raise ValueError("the opening reaches the end of the scan")
        share = (heights[index] - level) / (heights[index] - heights[outside])
        ends.append(phases[index] + share * (phases[outside] - phases[index]))
    return float(0.5 * (ends[0] + ends[1]))


def eye_at(samples, bits, thr_high, thr_low, offsets, ui):
    """Inner eye at the sampling instant: (height at offset zero, width in UI of the opening about it).

    Column p of samples holds each bit at its own sampling instant moved by
    offsets[p]; exactly one offset is zero.
    """
    offsets = np.asarray(offsets, float)
    if np.shape(samples)[1:] != offsets.shape:
        raise ValueError("samples must have one row per bit and one column per offset")
    zero = np.nonzero(offsets == 0.0)[0]
    if zero.size != 1:
        raise ValueError("the offsets must hold zero exactly once")
    height = eye_heights(samples, bits, thr_high, thr_low)
    return float(height[zero[0]]), open_width(height, offsets, int(zero[0]), ui)


def nearest_edges(edges, times, window):
    """For each time the nearest edge, which must lie within window of it."""
    edges = np.sort(np.asarray(edges, float))
    times = np.asarray(times, float)
    if edges.size == 0:
        raise ValueError("no clock edge to sample with")
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(after - times) < np.abs(times - before), after, before)
    far = np.abs(nearest - times) > window
    if far.any():
        raise ValueError(f"no clock edge within {1e12 * window:.1f} ps of {int(far.sum())} sampling instants")
    return nearest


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
