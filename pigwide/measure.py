"""Figures from simulated waveforms and spectra, as plain numpy functions."""

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

# Band edges such as 1 GHz land a few ulp off in a decade sweep, so coverage
# is judged with this relative slack.
AXIS_SLACK = 1e-6


class MeasurementError(Exception):
    """A figure can't be made from the data at hand."""


def db10(power_ratio):
    return 10.0 * np.log10(power_ratio)


def db20(magnitude):
    return 20.0 * np.log10(np.abs(magnitude))


# Axes and windows


def _increasing(axis, what):
    axis = np.real(np.asarray(axis, dtype=complex)).astype(float)
    if axis.size < 2:
        raise MeasurementError(f"{what} has fewer than two points")
    if not np.all(np.isfinite(axis)):
        raise MeasurementError(f"{what} is not finite")
    if np.any(np.diff(axis) <= 0):
        raise MeasurementError(f"{what} is not strictly increasing")
    return axis


def _frequency_axis(freq):
    freq = _increasing(freq, "frequency axis")
    if freq[0] <= 0:
        raise MeasurementError("frequency axis does not start above zero")
    return freq


def _time_series(time, signal):
    """Time and signal with repeated time points dropped (ngspice repeats breakpoints)."""
    time = np.real(np.asarray(time, dtype=complex)).astype(float)
    signal = np.asarray(signal)
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    keep = np.concatenate(([True], np.diff(time) != 0))
    return _increasing(time[keep], "time axis"), signal[keep]


def _inside(axis, point, what):
    low, high = axis[0], axis[-1]
    if point < low - AXIS_SLACK * abs(low) or point > high + AXIS_SLACK * abs(high):
        raise MeasurementError(f"{what} {point:g} is outside the data ({low:g} to {high:g})")
    return min(max(point, low), high)


def _finite(values, what):
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} is not finite (NaN or infinite)")
    return values


def value_at_log_frequency(freq, values, frequency):
    """A real curve interpolated linearly on log frequency."""
    freq = _frequency_axis(freq)
    values = np.asarray(values, dtype=float)
    point = _inside(freq, frequency, "frequency")
    value = float(np.interp(np.log10(point), np.log10(freq), values))
    return _finite(value, f"value at {frequency:g} Hz")


def _cut(axis, values, start, end, what, position=lambda x: x):
    """Points of values from start to end on axis, with both edges interpolated in position(axis)."""
    if not start < end:
        raise MeasurementError(f"empty {what} {start:g} to {end:g}")
    start = _inside(axis, start, f"{what} start")
    end = _inside(axis, end, f"{what} end")
    inner = (axis > start) & (axis < end)
    edge = lambda point: np.interp(position(point), position(axis), values)
    cut_axis = np.concatenate(([start], axis[inner], [end]))
    cut_values = np.concatenate(([edge(start)], values[inner], [edge(end)]))
    return cut_axis, _finite(cut_values, f"{what} from {start:g} to {end:g}")


def _log_band(freq, values, low, high):
    """Points from low to high, with the band edges interpolated on log frequency."""
    freq = _frequency_axis(freq)
    return _cut(freq, np.asarray(values, dtype=float), low, high, "band (Hz)", np.log10)


def _time_window(time, signal, start, end):
    """Points from start to end, with the window edges interpolated linearly."""
    time, signal = _time_series(time, signal)
    return _cut(time, signal, start, end, "time window (s)")


# Worst-case pickers


def highest_in_band(freq, values, low, high):
    """Highest value from low to high and the frequency where it sits."""
    band_freq, band_values = _log_band(freq, values, low, high)
    index = int(np.argmax(band_values))
    return float(band_values[index]), float(band_freq[index])


def lowest_in_band(freq, values, low, high):
    """Lowest value from low to high and the frequency where it sits."""
    band_freq, band_values = _log_band(freq, values, low, high)
    index = int(np.argmin(band_values))
    return float(band_values[index]), float(band_freq[index])


def largest_magnitude(named_signals):
    """Name, value and index of the largest |value| over several named signals."""
    if not named_signals:
        raise MeasurementError("no signals to pick from")
    best = None
    for name, values in named_signals.items():
        magnitude = np.abs(np.real(np.asarray(values)))
        _finite(magnitude, f"signal {name}")
        index = int(np.argmax(magnitude))
        if best is None or magnitude[index] > best[1]:
            best = (name, float(magnitude[index]), index)
    return best


# Crossings


def _first_fall(positions, values, level, what):
    """Interpolated position where values first fall to level, scanning from the first point."""
    if values[0] <= level:
        raise MeasurementError(f"{what}: already at or below {level:g} at the start")
    below = values <= level
    if not below.any():
        raise MeasurementError(f"{what}: no crossing of {level:g} in the swept range")
    index = int(np.argmax(below))
    _finite(values[: index + 1], what)
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return positions[index - 1] + fraction * (positions[index] - positions[index - 1])


def first_crossing_above(freq, curve, start, level):
    """Lowest frequency above start where the curve falls to level (log-frequency interpolation)."""
    freq = _frequency_axis(freq)
    curve = np.asarray(curve, dtype=float)
    start = _inside(freq, start, "start frequency")
    above = freq > start
    positions = np.concatenate(([np.log10(start)], np.log10(freq[above])))
    values = np.concatenate(([np.interp(np.log10(start), np.log10(freq), curve)], curve[above]))
    what = f"crossing above {start:g} Hz"
    return float(10 ** _first_fall(positions, values, level, what))


def last_crossing_below(freq, curve, start, level):
    """Highest frequency below start where the curve is at level (log-frequency interpolation)."""
    freq = _frequency_axis(freq)
    curve = np.asarray(curve, dtype=float)
    start = _inside(freq, start, "start frequency")
    below = freq < start
    positions = np.concatenate(([np.log10(start)], np.log10(freq[below])[::-1]))
    values = np.concatenate(([np.interp(np.log10(start), np.log10(freq), curve)], curve[below][::-1]))
    what = f"crossing below {start:g} Hz"
    return float(10 ** _first_fall(positions, values, level, what))


# Noise


def noise_factor(input_power_density, source_ohms=75.0):
    """Noise factor from input-referred noise (V^2/Hz), with the source at 290 K."""
    return np.asarray(input_power_density) / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)


def noise_figure_db(input_power_density, source_ohms=75.0):
    return db10(noise_factor(input_power_density, source_ohms))


def device_noise(contributions):
    """Output noise power of each device, from ngspice's per-device noise vectors.

    ngspice writes a total per device (onoise_r1, onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8)
    and one vector per generator, named as the total plus '_' or '.' and a suffix
    (onoise_r1_thermal, onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id). Generators are
    leaves, so a device is any name that others extend, or that nothing extends
    and that extends nothing.
    """
    names = {}
    for name, power in contributions.items():
        lowered = name.lower()
        for prefix in ("onoise_", "onoise."):
            if lowered.startswith(prefix):
                names[lowered[len(prefix):]] = np.asarray(power, dtype=float)
                break
    names.pop("spectrum", None)

    # A name's parent is its longest proper prefix that is itself a name and ends where the
    # name goes on with '_' or '.'. Looking the prefixes up keeps this linear in the names:
    # an extraction has some 14000 of them.
    parents = {}
    for name in names:
        for end in range(len(name) - 1, 0, -1):
            if name[end] in "_." and name[:end] in names:
                parents[name] = name[:end]
                break

    extended = set(parents.values())
    return {
        name: power
        for name, power in names.items()
        if name in extended or name not in parents
    }


def noise_shares(device_power, total_power):
    """Share of the total output noise power of each device, largest first."""
    total_power = float(total_power)
    if not total_power > 0:
        raise MeasurementError("output noise power is not positive")
    shares = [(name, float(power) / total_power) for name, power in device_power.items()]
    return sorted(shares, key=lambda item: item[1], reverse=True)


# S-parameters


def s_matrix(lookup, ports):
    """Stack S_i_j vectors into an array of shape (points, ports, ports); lookup(name) gives a vector."""
    rows = [[np.asarray(lookup(f"S_{row + 1}_{column + 1}")) for column in range(ports)] for row in range(ports)]
    return np.moveaxis(np.array(rows, dtype=complex), -1, 0)


def differential_two_port(freq, s_single, z0=(37.5, 37.5, 2000.0, 2000.0)):
    """Sdd of a 4-port whose ports 1 and 2 form the input pair and 3 and 4 the output pair.

    Returns the 2x2 Sdd array per frequency and the differential reference impedances.
    """
    import skrf

    freq = _frequency_axis(freq)
    s_single = np.asarray(s_single, dtype=complex)
    if s_single.shape != (freq.size, 4, 4):
        raise MeasurementError(f"expected a 4-port S matrix, got shape {s_single.shape}")
    _finite(s_single, "S-parameters")

    # skrf 2.x pairs consecutive ports (0 with 1, 2 with 3) and puts the
    # differential modes first, so our port order needs no renumbering.
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s_single, z0=np.array(z0, dtype=float))
    network.se2gmm(p=2)
    return network.s[:, :2, :2], np.real(network.z0[:, :2])


def rollett_k(s_two_port):
    import skrf

    s_two_port = np.asarray(s_two_port, dtype=complex)
    points = s_two_port.shape[0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, points + 1), unit="Hz"), s=s_two_port, z0=50)
    return np.asarray(network.stability, dtype=float)


def _determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def mu_factor(s_two_port):
    """Edwards-Sinsky mu at the input; above 1 means unconditionally stable."""
    s = np.asarray(s_two_port, dtype=complex)
    delta = _determinant(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2
    denominator = np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    return numerator / denominator


def b1_factor(s_two_port):
    """B1 = 1 + |S11|^2 - |S22|^2 - |D|^2, positive together with K > 1 for unconditional stability."""
    s = np.asarray(s_two_port, dtype=complex)
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(_determinant(s)) ** 2


# Loop gain


def tian_loop_gain(voltage_v, voltage_i, current_v, current_i):
    """Loop gain from Tian's probe, positive at low frequency for negative feedback.

    The probe is a series voltage source whose positive terminal is the node read,
    and a current source injecting into that node. voltage_v and voltage_i are the
    node voltage and the source's branch current with the voltage source at 1,
    current_v and current_i the same with the current source at 1.
    """
    voltage_v, voltage_i, current_v, current_i = (
        np.asarray(vector, dtype=complex) for vector in (voltage_v, voltage_i, current_v, current_i)
    )
    with np.errstate(all="ignore"):
        return_difference = 2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i
        loop = -1 / (1 - 1 / return_difference)
    return _finite(loop, "loop gain")


def _checked_loop(freq, loop):
    freq = _frequency_axis(freq)
    loop = _finite(np.asarray(loop, dtype=complex), "loop gain")
    if loop.shape != freq.shape:
        raise MeasurementError("loop gain and frequency axis differ in length")
    if np.any(loop == 0):
        raise MeasurementError("loop gain is exactly zero somewhere")
    return freq, loop


def _unity_points(freq, gain, phase):
    """Frequency and phase at every crossing of 0 dB, interpolated on log frequency."""
    points = []
    position = np.log10(freq)
    above = gain > 0
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = -gain[index - 1] / (gain[index] - gain[index - 1])
        at = position[index - 1] + fraction * (position[index] - position[index - 1])
        angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        points.append((float(10**at), float(angle)))
    return points


def unity_crossings(freq, loop):
    """Frequency and phase margin in degrees at every crossing of |T| = 1.

    The phase is unwrapped from the lowest frequency, where the loop must be
    above unity and within 90 degrees of negative feedback. Crossings are
    interpolated on log frequency.
    """
    freq, loop = _checked_loop(freq, loop)

    gain = db20(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain[0] <= 0:
        raise MeasurementError(f"loop gain is {gain[0]:.3g} dB at {freq[0]:g} Hz, so it never falls through unity")
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop phase is {phase[0]:.1f} degrees at {freq[0]:g} Hz, not negative feedback")
    if gain[-1] >= 0:
        raise MeasurementError(f"loop gain is still {gain[-1]:.3g} dB at the end of the sweep ({freq[-1]:g} Hz)")

    return [(frequency, 180 + angle) for frequency, angle in _unity_points(freq, gain, phase)]


def band_crossings(freq, loop):
    """Frequency and phase margin in degrees at every crossing of |T| = 1 of an AC-coupled loop.

    The loop is below unity at both ends of the sweep and above it in between. The phase is
    unwrapped from the frequency of the highest gain, where it must be within 90 degrees of
    negative feedback, and each margin is 180 less the phase's distance from there, so a lead
    at the lower crossing counts like a lag at the upper one.
    """
    freq, loop = _checked_loop(freq, loop)

    gain = db20(loop)
    peak = int(np.argmax(gain))
    if gain[peak] <= 0:
        raise MeasurementError(f"loop gain peaks at {gain[peak]:.3g} dB, so it never reaches unity")
    for end, where in ((0, "start"), (-1, "end")):
        if gain[end] >= 0:
            raise MeasurementError(f"loop gain is still {gain[end]:.3g} dB at the {where} of the sweep ({freq[end]:g} Hz)")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[peak] / 360)
    if abs(phase[peak]) >= 90:
        raise MeasurementError(
            f"loop phase is {phase[peak]:.1f} degrees at its peak ({freq[peak]:g} Hz), not negative feedback"
        )

    return [(frequency, 180 - abs(angle)) for frequency, angle in _unity_points(freq, gain, phase)]


def phase_margin(freq, loop):
    """Unity-gain frequency and phase margin (degrees) at the crossing of least margin."""
    return min(unity_crossings(freq, loop), key=lambda crossing: crossing[1])


# Tones


def tone_phasors(time, signal, frequencies, window, end=None):
    """Complex peak amplitudes of tones over the window seconds of a transient that end at end
    (by default the end of the run).

    The window must hold whole periods of every tone, so a rectangular window is exact.
    """
    time, signal = _time_series(time, signal)
    signal = np.real(signal)
    if end is None:
        end = time[-1]
    elif end > time[-1] + AXIS_SLACK * window:
        raise MeasurementError(f"window ending at {end * 1e9:g} ns is past the run's end at {time[-1] * 1e9:g} ns")
    end = min(end, time[-1])
    start = end - window
    if window <= 0 or start < time[0] - AXIS_SLACK * window:
        raise MeasurementError(f"window of {window * 1e9:g} ns does not fit in the run of {(end - time[0]) * 1e9:g} ns")

    bins = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
            raise MeasurementError(f"window of {window * 1e9:g} ns holds no whole number of {frequency / 1e6:g} MHz periods")
        bins.append(int(round(cycles)))

    # Resample with a cubic spline at 64 points per period of the highest
    # tone or more, and no coarser than the simulator's own steps, so that
    # harmonics do not alias onto the tones.
    from scipy.interpolate import CubicSpline

    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, end)) + 3, time.size)
    raw_points = int(np.count_nonzero((time >= start) & (time <= end)))
    points = max(raw_points, 64 * max(bins))
    points += points % 2
    spline = CubicSpline(time[first:last], _finite(signal[first:last], "signal in the window"))
    samples = spline(start + window * np.arange(points) / points)

    spectrum = np.fft.rfft(samples) / points
    if max(bins) >= spectrum.size - 1:
        raise MeasurementError("resampled window too coarse for the tones")
    return np.array([2 * spectrum[index] for index in bins])


def available_power_dbm(amplitude, source_ohms=75.0):
    """Available power of a source of open-circuit peak amplitude, in dBm."""
    return float(db10(amplitude**2 / (8 * source_ohms) / 1e-3))


def two_tone_levels(time, signal, tone_low, tone_high, window):
    """Mean of the two fundamentals and the larger IM3 product, both in dB of volts peak."""
    im3_low = 2 * tone_low - tone_high
    im3_high = 2 * tone_high - tone_low
    amplitudes = np.abs(tone_phasors(time, signal, [tone_low, tone_high, im3_low, im3_high], window))
    if np.any(amplitudes == 0):
        raise MeasurementError("a tone or IM3 product is exactly zero")
    levels = db20(amplitudes)
    return float(np.mean(levels[:2])), float(np.max(levels[2:]))


def iip3_dbm(input_dbm, fundamental_db, im3_db):
    return input_dbm + (fundamental_db - im3_db) / 2


def im3_slope(low_dbm, high_dbm, im3_low_db, im3_high_db):
    if high_dbm == low_dbm:
        raise MeasurementError("the two IIP3 runs have the same input power")
    return (im3_high_db - im3_low_db) / (high_dbm - low_dbm)


# Compression


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain has first fallen drop_db below its value at the lowest level.

    The levels may come in any order. Between levels the gain is interpolated
    linearly in dB, so the lowest level must be well below compression.
    """
    levels = np.asarray(input_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise MeasurementError("input levels and gains differ in shape")
    if levels.size < 3:
        raise MeasurementError(f"compression needs three input levels or more, got {levels.size}")
    _finite(levels, "input levels")
    _finite(gains, "gains")

    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise MeasurementError("two runs at the same input level")
    return float(_first_fall(levels, gains - gains[0], -drop_db, f"{drop_db:g} dB compression"))


# Time-domain figures


def time_average(time, signal, start, end):
    window_time, window_signal = _time_window(time, np.real(signal), start, end)
    return float(np.trapezoid(window_signal, window_time) / (end - start))


def largest_excursion(time, signal, period, reference, start, end):
    """Largest distance from reference of the signal's mean over one period, for every such
    period from start to end, so that a tone of that period and its harmonics drop out."""
    time, signal = _time_series(time, np.real(signal))
    if not period > 0:
        raise MeasurementError("the averaging period must be positive")
    if end - start < period:
        raise MeasurementError(f"{(end - start) * 1e9:g} ns is shorter than one averaging period")
    _inside(time, start, "excursion start")
    _inside(time, end, "excursion end")
    per_period = 32
    grid = np.arange(start, end + 0.5 * period / per_period, period / per_period)
    samples = _finite(np.interp(grid, time, signal), "signal for the excursion")
    sums = np.concatenate(([0.0], np.cumsum(samples[:-1] + samples[1:]) / 2))
    means = (sums[per_period:] - sums[:-per_period]) / per_period
    return float(np.max(np.abs(means - reference)))


def peak_to_peak(time, signal, start, end):
    _, window_signal = _time_window(time, np.real(signal), start, end)
    return float(np.max(window_signal) - np.min(window_signal))


def settle_time(time, signal, start, end, tolerance=0.05, tail_fraction=0.1):
    """Time from start until the signal enters and stays within tolerance of its final value.

    The final value is the mean of the last tail_fraction of the segment, and the
    signal must be settled over all of that tail. Returns the settle time and the
    final value.
    """
    tail_start = end - tail_fraction * (end - start)
    final = time_average(time, signal, tail_start, end)
    window_time, window_signal = _time_window(time, np.real(signal), start, end)
    band = tolerance * abs(final)
    outside = np.abs(window_signal - final) > band
    if not outside.any():
        return 0.0, final

    last = int(np.flatnonzero(outside)[-1])
    if window_time[last] >= tail_start:
        raise MeasurementError(f"signal does not settle between {start:g} and {tail_start:g} s")
    edge = final + np.copysign(band, window_signal[last] - final)
    fraction = (edge - window_signal[last]) / (window_signal[last + 1] - window_signal[last])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - start), final
