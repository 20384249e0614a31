import numpy as np

from agrrx import measure
from agrrx.spice import (CLOCK_EDGE, TX_CM, TX_EDGE, TX_SWING, UI, clock_source, control, deck_head,
                         lane_codes, slicer_codes, transmitter_load)
from agrrx.waves import crossings, sample

SAMPLES_PER_UI = 64
RESPONSE_LEAD_UI = 8
RESPONSE_UI = 112         # the skin-effect tail falls by 1/e in about 30 UI
AC_STEP = 50e6
AC_POINTS = 1001          # 0 to 50 GHz
DC_SPAN = 0.8             # transmitter open-circuit differential, either sign
DC_STEP = 0.01

THR_POINTS = (-127, -96, -64, 0, 64, 96, 127)  # 96 follows the DAC's steepening top
TRIM_POINTS = (-63, 63)
SEARCH_START = 20e-12     # first clock rise after the operating point
SEARCH_CYCLES = 14
SEARCH_FIRST_STEP = 0.27  # volts; the steps sum to 0.6 V either side of a point's centre
SEARCH_DECAY = 0.55
SEARCH_REACH = 0.3        # centre of the thr code 127 search, about the DAC's full scale at typical
SEARCH_LAST = 2           # clock edges averaged at the end of a search
SEARCH_LIMIT = 0.55
SEARCH_SPREAD = 1e-3

CLOCK_SETTLE = 3e-9       # at ss_0p665v_125c with doubled wires 2 ns left 0.8 ps and 1.2% of duty to settle
CLOCK_PERIODS = 4
CLOCK_DRIFT = 0.5e-12     # largest spread of the insertion over the measured periods

CAL_LEAK_BOOST = 7        # the largest high-frequency gain behind the cal gates
CAL_LEAK_BAND = 8e9       # Nyquist, where the channel already loses 14 dB
CAL_LEAK_POINTS = 161     # 0 to 8 GHz at AC_STEP

# The gain stage's output runs past the four slicers' input pairs, placed in
# a row at about 5.5 um a slicer: 22 um of route per side at the platform's
# 0.173 fF/um for signal wires. circuits/dfe.sp holds the same value.
SLICER_WIRE = "3.8f"


def slicer_wire(positive, negative):
    """The route from the gain stage to the four slicers' inputs, as circuits/dfe.sp places it."""
    return [f"Cwire{positive} {positive} 0 {{{SLICER_WIRE}*wirefactor}}",
            f"Cwire{negative} {negative} 0 {{{SLICER_WIRE}*wirefactor}}"]


# FRONT END: AC PER BOOST AND DC TRANSFER, FROM THE TRANSMITTER THROUGH THE CHANNEL

def front_end(corner, title, code=0, cal="0"):
    """Transmitter, channel, termination, CTLE and gain loaded by four slicers and their route.

    The slicers sit in evaluation with thresholds of +-16 codes, so every latch
    is decided and the operating point exists. The transmitter's n leg follows
    its p leg about the common mode, so one DC sweep moves the differential
    input and one AC source drives it.
    """
    lines = deck_head(corner, title, levels=False, channel=True)
    lines[-1] = "Vdd vdd 0 {vdd}"
    lines += [
        f".param code={code}",
        "Vb2 boost2 0 {vdd*floor(code/4)}",
        "Vb1 boost1 0 {vdd*(floor(code/2)-2*floor(code/4))}",
        "Vb0 boost0 0 {vdd*(code-2*floor(code/2))}",
        f"Vtxp txsp 0 dc {TX_CM} ac 0.5",
        f"Btxn txsn 0 v={2 * TX_CM}-v(txsp)",
    ]
    lines += transmitter_load(channel=corner.channel)
    lines += [
        f"Xterm padp padn tp tn vcm {cal} vdd 0 termination",
        "Xbias nbias vdd 0 bias",
        "Xctle tp tn cp cn boost2 boost1 boost0 nbias vdd 0 ctle",
        "Xgain cp cn sp sn nbias vdd 0 gain",
        "Xref dacref vdd 0 slicer_ref",
    ]
    for index, thr in enumerate((16, -16, 16, -16)):
        lines.append(f"Xload{index} sp sn vdd lo{index}p lo{index}n {slicer_codes(0, thr)} dacref vdd 0 slicer")
    lines += slicer_wire("sp", "sn")
    return lines


def front_end_deck(corner, trims=None, thresholds=None):
    """DC transfer and AC per boost of the front end with cal low."""
    lines = front_end(corner, "front end transfer, transmitter to slicer input")
    low, high = TX_CM - DC_SPAN / 2, TX_CM + DC_SPAN / 2
    lines += [
        ".options rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vtxp {low:.4g} {high:.4g} {DC_STEP / 2:.4g}",
        f"let vin = 2*v(txsp)-{2 * TX_CM}",
        "let vout = v(sp)-v(sn)",
        "let vcm = (v(sp)+v(sn))/2",
        "wrdata front_dc.txt vin vout vcm",
    ]
    for boost in range(8):
        lines += [
            f"alterparam code = {boost}",
            "reset",
            f"ac lin {AC_POINTS} 0 {AC_STEP * (AC_POINTS - 1):.6g}",
            "let hre = real(v(sp)-v(sn))",
            "let him = imag(v(sp)-v(sn))",
            f"wrdata front_ac{boost}.txt hre him",
            "destroy all",
        ]
    lines.append(".endc")
    outputs = ["front_dc.txt"] + [f"front_ac{boost}.txt" for boost in range(8)]
    return lines, outputs


def transfer_from_ac(table):
    """Complex transfer and its frequencies from a wrdata table of hre and him."""
    freq = np.asarray(table["frequency"], float) if "frequency" in table else np.asarray(table["scale"], float)
    transfer = np.asarray(table["hre"], float) + 1j * np.asarray(table["him"], float)
    step = freq[1] - freq[0] if freq.size > 1 else 0.0
    if freq.size < 3 or freq[0] != 0.0 or step <= 0 or np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise ValueError("the AC sweep must be linear from 0 Hz")
    return freq, transfer


def symbol_spectrum(freq):
    """Spectrum of the difference between a +1 and a -1 symbol, halved.

    The transmitter moves each leg by TX_SWING/2 about its common mode, so the
    open-circuit differential waveform swings +-TX_SWING; the symbol is a
    trapezoid of height TX_SWING, one UI long, with TX_EDGE ramps.
    """
    freq = np.asarray(freq, float)
    spectrum = np.empty(freq.shape, complex)
    positive = freq > 0
    s = 2j * np.pi * freq[positive]
    ramp = (1 - np.exp(-s * TX_EDGE)) / (s * TX_EDGE)
    spectrum[positive] = TX_SWING * ramp * (1 - np.exp(-s * UI)) / s
    spectrum[~positive] = TX_SWING * UI
    return spectrum


def symbol_response(freq, transfer, times):
    """Response at times (s after the symbol starts) by the inverse Fourier integral."""
    spectrum = np.asarray(transfer) * symbol_spectrum(freq)
    step = freq[1] - freq[0]
    weight = np.full(freq.size, 2.0)
    weight[0] = weight[-1] = 1.0
    if np.max(np.abs(times)) >= 1 / step:
        raise ValueError("the response window is longer than the AC step allows")
    phase = np.exp(2j * np.pi * np.outer(times, freq))
    return step * (phase @ (weight * spectrum)).real


def responses(tables):
    """Responses of all boosts on one grid that starts RESPONSE_LEAD_UI before the latest peak.

    Returns (start, list of responses in volts).
    """
    transfers = [transfer_from_ac(table) for table in tables]
    if any(freq.size != AC_POINTS for freq, _ in transfers):
        raise ValueError(f"an AC sweep has not {AC_POINTS} points")
    step = UI / SAMPLES_PER_UI
    coarse = np.arange(0, 10e-9, step)
    peaks = []
    for freq, transfer in transfers:
        wave = symbol_response(freq, transfer, coarse)
        peaks.append(coarse[int(np.argmax(wave))])
    start = np.floor((min(peaks) - RESPONSE_LEAD_UI * UI) / step) * step
    if start < 0:
        raise ValueError(f"the main cursor comes less than {RESPONSE_LEAD_UI} UI after the symbol starts")
    grid = start + np.arange(RESPONSE_UI * SAMPLES_PER_UI) * step
    return float(start), [symbol_response(freq, transfer, grid) for freq, transfer in transfers]


def limit_from_dc(table):
    """Small-signal gain at zero and the limit A of y = A tanh(G x / A) fitted to the sweep.

    Returns (gain, limit, rms error of the fit over the limit).
    """
    vin = np.asarray(table["vin"], float)
    vout = np.asarray(table["vout"], float)
    if vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise ValueError("the DC sweep must rise through at least five points")
    if not vin[0] < 0 < vin[-1]:
        raise ValueError("the DC sweep must span zero")
    vout = vout - np.interp(0.0, vin, vout)
    # slope at zero by Richardson's extrapolation of two central differences
    step = float(np.min(np.diff(vin)))
    near, far = (np.interp([h, -h], vin, vout) for h in (step, 2 * step))
    gain = float((4 * (near[0] - near[1]) / (2 * step) - (far[0] - far[1]) / (4 * step)) / 3)
    if gain <= 0:
        raise ValueError("the front end does not rise with its input")
    top = np.max(np.abs(vout))
    limits = np.linspace(top, 3 * top, 2001)
    errors = [np.mean((vout - limit * np.tanh(gain * vin / limit)) ** 2) for limit in limits]
    best = int(np.argmin(errors))
    limit = float(limits[best])
    return gain, limit, float(np.sqrt(errors[best]) / limit)


# CAL LEAK: THE FRONT END WITH CAL HIGH AGAINST CAL LOW

def cal_leak_deck(corner):
    """AC of the front end at CAL_LEAK_BOOST over the band, first with cal high, then with cal low."""
    lines = front_end(corner, "front end with cal high and low", code=CAL_LEAK_BOOST, cal="cal")
    lines += [
        "Vcal cal 0 {vdd}",
        ".options rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for state in ("high", "low"):
        if state == "low":
            lines.append("alter vcal dc=0")
        lines += [
            f"ac lin {CAL_LEAK_POINTS} 0 {AC_STEP * (CAL_LEAK_POINTS - 1):.6g}",
            "let hre = real(v(sp)-v(sn))",
            "let him = imag(v(sp)-v(sn))",
            f"wrdata cal_{state}.txt hre him",
            "destroy all",
        ]
    lines.append(".endc")
    return lines, ["cal_high.txt", "cal_low.txt"]


def cal_leak(high, low, band=CAL_LEAK_BAND):
    """Largest share of the open signal at the slicer input that passes with cal high, over 0 to band.

    high and low are the AC tables of the same sweep with cal high and low.
    """
    for table in (high, low):
        missing = [name for name in ("hre", "him") if name not in table]
        if missing:
            raise ValueError(f"a cal sweep has no {', '.join(missing)}")
    freq, closed = transfer_from_ac(high)
    low_freq, opened = transfer_from_ac(low)
    if low_freq.size != freq.size or np.any(low_freq != freq):
        raise ValueError("the cal-high and cal-low sweeps are not the same")
    if freq[-1] < band * (1 - 1e-9):
        raise ValueError(f"the sweep ends at {freq[-1]:.4g} Hz, short of the {band:.4g} Hz band")
    inside = freq <= band * (1 + 1e-9)
    closed, opened = np.abs(closed[inside]), np.abs(opened[inside])
    if not (np.all(np.isfinite(closed)) and np.all(np.isfinite(opened))):
        raise ValueError("the cal sweeps hold a value that is not finite")
    if np.min(opened) <= 0:
        raise ValueError("the front end passes nothing with cal low")
    leak = float(np.max(closed / opened))
    if leak > 1:
        raise ValueError(f"cal high passes {leak:.3g} of the open signal, so the cal gates do not open")
    return leak


def compression(response, limit):
    """The main cursor over what the limit y = A tanh(x/A) leaves of it.

    The residual with cal high is far too small to be limited, while the open
    signal is limited, so a small-signal leak times this is the share of the
    limited open signal that the model applies.
    """
    main = float(np.max(response))
    if not (np.isfinite(main) and main > 0):
        raise ValueError("the response has no positive main cursor")
    if not (np.isfinite(limit) and limit > 0):
        raise ValueError(f"the limit {limit} is not positive")
    return main / (limit * np.tanh(main / limit))


# SLICER THRESHOLDS: A BINARY SEARCH ON THE TRANSISTOR SLICER

def search_points():
    return [("thr", code) for code in THR_POINTS] + [("trim", code) for code in TRIM_POINTS]


def search_centre(point):
    """Input at which a point's search starts: thr codes in proportion to SEARCH_REACH, trim codes at zero.

    A search from zero at ss_0p665v_125c's process with fast passives ran
    away to -0.6 V at thr code -127 while the threshold moved outwards, and a
    search from -0.3 V met it at -0.435 V.
    """
    kind, code = point
    if kind == "thr":
        return SEARCH_REACH * code / 127
    if kind == "trim":
        return 0.0
    raise ValueError(f"no search kind {kind}")


def common_mode(table):
    """The front end's output common mode with no differential input."""
    return float(np.interp(0.0, table["vin"], table["vcm"]))


def search_deck(corner, common_mode, points=None):
    """One slicer per point, each searching its own threshold.

    The bench moves each slicer's differential input once a cycle, while the
    clock is low, by a step that shrinks by SEARCH_DECAY a cycle: up after a
    decision 0 and down after a 1, read from the SR latch that follows the
    slicer. The input then closes on the threshold as in a successive
    approximation. The inputs sit at the front end's output common mode.

    The run starts from the operating point with the clock low, where every
    StrongARM is precharged, so bias and DAC reference need no settling time.
    """
    points = search_points() if points is None else points
    period = 2 * UI
    first_edge = SEARCH_START + CLOCK_EDGE / 2
    tstop = first_edge + SEARCH_CYCLES * period
    lines = deck_head(corner, "slicer threshold search", levels=False)
    lines[-1] = "Vdd vdd 0 {vdd}"
    lines += ["Xbias nbias vdd 0 bias", "Xref dacref vdd 0 slicer_ref"]
    lines += clock_source("clk", "clk", period, SEARCH_START)
    half = "0.5*{vdd}"
    vectors = ["v(clk)"]
    # the step's cycle number changes in the middle of each high phase
    cycle = f"(floor((time-{first_edge:.6g})/{period:.6g}-0.25)+1)"
    step = (f"1p*{SEARCH_FIRST_STEP}*pow({SEARCH_DECAY},{cycle}-1)/{period / 2:.6g}"
            f"*(time>{first_edge:.6g})")
    low_clock = f"(0.5-0.5*tanh((v(clk)-{half})/0.03))"
    for index, (kind, code) in enumerate(points):
        trim, thr = (code, 0) if kind == "trim" else (0, code)
        direction = f"tanh(({half}-v(q{index}))/0.03)"
        lines += [
            f"Ctrack{index} track{index} 0 1p",
            f".ic v(track{index})={search_centre((kind, code)):.4f}",
            f"Btrack{index} 0 track{index} I={step}*{low_clock}*{direction}",
            f"Bsp{index} ssp{index} 0 V={common_mode:.4f}+v(track{index})/2",
            f"Bsn{index} ssn{index} 0 V={common_mode:.4f}-v(track{index})/2",
            f"Rsp{index} ssp{index} inp{index} 50",
            f"Rsn{index} ssn{index} inn{index} 50",
            *slicer_wire(f"inp{index}", f"inn{index}"),
            f"Xs{index} inp{index} inn{index} clk s{index}p s{index}n {slicer_codes(trim, thr)} dacref vdd 0 slicer",
            f"Xl{index} s{index}n s{index}p q{index} qb{index} vdd 0 sr_latch",
            f".ic v(q{index})=0 v(qb{index})={{vdd}} v(s{index}p)={{vdd}} v(s{index}n)={{vdd}}",
        ]
        vectors.append(f"v(track{index})")
    # Source stepping finds the operating point at every corner. The first
    # Newton iteration and gmin stepping meet a singular matrix on the
    # model's internal nodes at ss_0p665v_m40c and stop the run. The SR
    # latches are held by .ic through the operating point: with .nodeset
    # alone, source stepping met a singular matrix at a latch output at
    # ff_0p735v_m40c's process, 0.735 V, 125 C and slow passives.
    lines += [
        f".save {' '.join(vectors)}",
        ".options reltol=1e-3 rshunt=1e9 klu noopiter gminsteps=0",
        f".tran 1p {tstop:.6g} 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata search.txt {' '.join(vectors)}",
        ".endc",
    ]
    return lines, "search.txt", tstop


def thresholds_from_search(table, points, vdd, last=SEARCH_LAST):
    """Threshold of each point: the mean search input at the last clock edges.

    Returns {(kind, code): volts}.
    """
    t = table["time"]
    rising = crossings(t, table["v(clk)"], vdd / 2, +1)
    if rising.size < last + 2:
        raise ValueError("too few clock edges in the search record")
    result = {}
    for index, point in enumerate(points):
        values = sample(t, table[f"v(track{index})"], rising[-last:])
        if np.max(np.abs(values - search_centre(point))) > SEARCH_LIMIT:
            raise ValueError(f"the {point[0]} {point[1]} threshold lies beyond the search range")
        if np.ptp(values) > SEARCH_SPREAD:
            raise ValueError(f"the {point[0]} {point[1]} search has not settled")
        result[point] = float(values.mean())
    return result


def slicer_tables(found):
    """thr and trim tables (code, volts) from the search, each rising with its code."""
    thr = [(code, found[("thr", code)]) for code in THR_POINTS]
    trim = [(code, found[("trim", code)] if code else found[("thr", 0)]) for code in sorted(TRIM_POINTS + (0,))]
    for name, table in (("thr", thr), ("trim", trim)):
        levels = [level for _, level in table]
        if np.any(np.diff(levels) <= 0):
            raise ValueError(f"the slicer's {name} threshold does not rise with its code")
    return thr, trim


def threshold_of(codes_and_levels, code):
    """Linear interpolation of a (code, level) table; a code outside it fails."""
    codes = np.array([c for c, _ in codes_and_levels], float)
    levels = np.array([v for _, v in codes_and_levels], float)
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} lies outside the table")
    return float(np.interp(code, codes, levels))


def slicer_threshold(thr_table, trim_table, thr, trim):
    """Threshold for a thr and trim code, as the slicer model composes it."""
    zero = threshold_of(thr_table, 0)
    return zero + (threshold_of(thr_table, thr) - zero) + (threshold_of(trim_table, trim)
                                                           - threshold_of(trim_table, 0))


# CLOCK PATH: INSERTION AND DUTY AT THE SLICER PINS

def clock_deck(corner, trims, thresholds):
    """Clock path into the DFE with the bias block and a fixed input."""
    period = 2 * UI
    tstop = CLOCK_SETTLE + CLOCK_PERIODS * period
    lines = deck_head(corner, "clock path insertion and duty")
    lines += clock_source("ckp", "ckp", period, 0.0, breakpoints=False)
    lines += clock_source("ckn", "ckn", period, 0.0, inverted=True, breakpoints=False)
    lines += [
        "Xbias nbias vdd 0 bias",
        "Vcm cm 0 0.5",
        "Rsp cm sp 50",
        "Rsn cm sn 50",
        "Xdriver ckp ckn wpa wna vdd 0 clock_driver",
        "Xwirep wpa wpb 0 clock_wire",
        "Xwiren wna wnb 0 clock_wire",
        "Xreceiver wpb wnb clk clkb vdd 0 clock_receiver",
        f"Xdfe sp sn clk clkb even odd {lane_codes(trims, thresholds)} 0 0 0 0 nbias vdd 0 dfe",
    ]
    lines += control(tstop, 1e-12, ["v(ckps)", "v(clk)"], "clock.txt")
    return lines, "clock.txt", tstop


def clock_figures(table, vdd, period, window, drift=CLOCK_DRIFT):
    """Median insertion from the source's rising edges to CLK's, and CLK's duty in percent.

    Both over the last window seconds of the record. The run is short, so an
    insertion that still moves by more than drift over the window fails.
    """
    t = table["time"]
    begin = t[-1] - window
    source = crossings(t, table["v(ckps)"], vdd / 2, +1)
    rising = crossings(t, table["v(clk)"], vdd / 2, +1)
    falling = crossings(t, table["v(clk)"], vdd / 2, -1)
    source = source[(source > begin) & (source < t[-1] - period)]
    if source.size < 2:
        raise ValueError("too few source edges in the clock window")
    offsets = measure.edge_offsets(rising, source, period)
    if np.ptp(offsets) > drift:
        raise ValueError(f"the clock insertion still moves by {1e12 * np.ptp(offsets):.2f} ps over the window, "
                         "so the clock path has not settled")
    insertion = float(np.median(offsets))
    rising = rising[rising > begin]
    highs = []
    for edge in rising[:-1]:
        after = falling[falling > edge]
        if after.size and after[0] < edge + period:
            highs.append(after[0] - edge)
    periods = np.diff(rising)
    if len(highs) < 2 or periods.size < 2:
        raise ValueError("too few clock periods to measure the duty")
    duty = 100.0 * float(np.mean(highs)) / float(np.mean(periods))
    return insertion, duty

