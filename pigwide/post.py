"""Turns a bench's raw files into figures: python3 -m pigwide.post BENCH [options]."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError
from .rawfile import RawFileError, read_plot, read_plots

TONE_LOW = 450e6
TONE_HIGH = 460e6
FUNCTION_TONE = 500e6
LOOPS = ("m4", "m5")
SUPPLY_SPOTS = (("1m", 1e6), ("5m", 5e6), ("25m", 25e6), ("100m", 100e6))
SUPPLY_LOW_SPOTS = (("10k", 10e3), ("50k", 50e3), ("200k", 200e3))


class Report:
    """Figures and text lines, printed only once every figure has been made."""

    def __init__(self):
        self.figures = []
        self.notes = []

    def figure(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite ({value})")
        self.figures.append((name, value + 0.0))

    def note(self, text):
        if "=" in text:
            raise ValueError("a text line must not look like a figure")
        self.notes.append(text)

    def lines(self):
        return self.notes + [f"{name} = {value:.6g}" for name, value in self.figures]


def differential(plot, positive, negative):
    return plot.vector(positive) - plot.vector(negative)


def constant(plot, name):
    """The one value of a vector that a deck writes as a constant beside its waveforms."""
    values = plot.real(name)
    if not np.all(np.isfinite(values)) or np.ptp(values) != 0:
        raise MeasurementError(f"{plot.path.name}: {name} is not one constant value in plot '{plot.name}'")
    return float(values[0])


def labelled_runs(path, needed, label):
    """Every plot of a raw file as (the constant value of its label vector, plot)."""
    runs = []
    for plot in read_plots(path):
        missing = [name for name in needed + [label] if not plot.has(name)]
        if missing:
            raise RawFileError(f"{Path(path).name}: plot '{plot.name}' has no {', '.join(missing)}")
        runs.append((constant(plot, label), plot))
    return runs


def level_runs(path, needed):
    """Runs of a stepped-level bench, one plot each, as (available dBm, plot), lowest level first."""
    runs = labelled_runs(path, needed, "source_dbm")

    levels = [level for level, _ in runs]
    if len(set(levels)) != len(levels):
        listed = ", ".join(f"{level:g}" for level in levels)
        raise MeasurementError(f"{Path(path).name}: two runs at the same input level ({listed} dBm)")
    return sorted(runs, key=lambda run: run[0])


def same_in_every_run(runs, name):
    values = {constant(plot, name) for _, plot in runs}
    if len(values) != 1:
        raise MeasurementError(f"{name} differs between runs ({', '.join(f'{value:g}' for value in sorted(values))})")
    return values.pop()


def report_iip3(report, low, high):
    """IIP3 from each run and the IM3 slope, each run given as (input dBm, fundamental dBV, IM3 dBV)."""
    report.figure("iip3_dbm", measure.iip3_dbm(*low))
    report.figure("iip3_high_dbm", measure.iip3_dbm(*high))
    report.figure("im3_slope", measure.im3_slope(low[0], high[0], low[2], high[2]))


# Benches


def pin_gain_db(plot):
    """Differential gain in dB from the input pins to the outputs."""
    return measure.db20(differential(plot, "outp", "outn") / differential(plot, "inp", "inn"))


def report_bandwidth(report, freq, gain, suffix=""):
    """Gain at 500 MHz, both -3 dB edges against it, and the peaking from 10 MHz to 10 GHz."""
    gain_db = measure.value_at_log_frequency(freq, gain, 500e6)
    level = gain_db - 3
    peak, peak_freq = measure.highest_in_band(freq, gain, 10e6, 10e9)
    report.figure(f"gain{suffix}_db", gain_db)
    report.figure(f"f_high{suffix}_ghz", measure.first_crossing_above(freq, gain, 500e6, level) / 1e9)
    report.figure(f"f_low{suffix}_mhz", measure.last_crossing_below(freq, gain, 500e6, level) / 1e6)
    report.figure(f"peaking{suffix}_db", max(peak - gain_db, 0.0))
    report.note(f"highest gain{suffix.replace('_', ' ')} {peak:.3f} dB at {peak_freq / 1e6:.4g} MHz")


def post_ac(folder, options, report):
    plot = read_plot(folder / "ac.raw", ["frequency", "inp", "inn", "outp", "outn", "csp", "csn", "g1p", "g4p"])
    freq = plot.scale()
    vin = differential(plot, "inp", "inn")
    report_bandwidth(report, freq, pin_gain_db(plot))

    common_source = np.abs(differential(plot, "csp", "csn") / vin)
    ratio_m1 = np.abs(plot.vector("g1p") / plot.vector("inp"))
    ratio_m4 = np.abs(plot.vector("g4p") / plot.vector("inp"))
    for suffix, frequency in (("", 500e6), ("_40m", 40e6)):
        report.figure(f"a_cs{suffix}", measure.value_at_log_frequency(freq, common_source, frequency))
        report.figure(f"ratio_m1{suffix}", measure.value_at_log_frequency(freq, ratio_m1, frequency))
        report.figure(f"ratio_m4{suffix}", measure.value_at_log_frequency(freq, ratio_m4, frequency))


def gain_step_runs(path):
    """The full-gain and the low-gain run of a gain-step bench, told apart by the gain_low level
    that each run carries: the lower level is full gain."""
    runs = labelled_runs(path, ["frequency", "inp", "inn", "outp", "outn"], "gain_low_v")
    if len(runs) != 2:
        raise MeasurementError(f"{Path(path).name} must hold exactly two runs, full and low gain, and holds {len(runs)}")
    (full_level, full), (low_level, low) = sorted(runs, key=lambda run: run[0])
    if full_level == low_level:
        raise MeasurementError(f"{Path(path).name}: both runs at gain_low = {full_level:g} V")
    if not np.array_equal(full.scale(), low.scale()):
        raise MeasurementError(f"{Path(path).name}: the two runs differ in frequency")
    return full, low


def post_ac_low(folder, options, report):
    full, low = gain_step_runs(folder / "ac_low.raw")
    freq = full.scale()
    gain_full = pin_gain_db(full)
    gain_low = pin_gain_db(low)

    step = np.asarray(gain_full - gain_low, dtype=float)
    step_db = measure.value_at_log_frequency(freq, step, 500e6)
    flatness, flatness_freq = measure.highest_in_band(freq, np.abs(step - step_db), 40e6, 1e9)
    report.figure("step_db", step_db)
    report.figure("step_flatness_db", flatness)
    report.note(f"step furthest from its 500 MHz value at {flatness_freq / 1e6:.4g} MHz")
    report.note(f"full gain {measure.value_at_log_frequency(freq, gain_full, 500e6):.3f} dB at 500 MHz")
    report_bandwidth(report, freq, gain_low, "_low")


def noise_figure(path, source_ohms):
    """The noise plot of a run and its noise figure in dB against frequency."""
    plot = read_plot(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    return plot, measure.noise_figure_db(plot.power_density("inoise_spectrum"), source_ohms)


def report_noise_figure(report, freq, nf, suffix="", label=""):
    worst, worst_freq = measure.highest_in_band(freq, nf, 40e6, 1e9)
    report.figure(f"nf{suffix}_max_db", worst)
    report.note(f"highest noise figure{label} at {worst_freq / 1e6:.4g} MHz")
    for name, frequency in (("500m", 500e6), ("40m", 40e6), ("1g", 1e9)):
        report.figure(f"nf{suffix}_{name}_db", measure.value_at_log_frequency(freq, nf, frequency))


def post_noise(folder, options, report):
    plot, nf = noise_figure(folder / "noise.raw", options.source_ohms)
    report_noise_figure(report, plot.scale(), nf)

    # each device's share, from a second run at the band's ends only
    plot = read_plot(folder / "noise_devices.raw", ["frequency", "onoise_spectrum"])
    freq = plot.scale()
    contributions = {
        name: plot.power_density(name)
        for name in plot.names()
        if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"
    }
    if not contributions:
        report.note("no per-device noise vectors in noise_devices.raw")
        return
    devices = measure.device_noise(contributions)
    total = plot.power_density("onoise_spectrum")
    for label, frequency in (("40 MHz", 40e6), ("1 GHz", 1e9)):
        at_total = measure.value_at_log_frequency(freq, total, frequency)
        at_devices = {name: measure.value_at_log_frequency(freq, power, frequency) for name, power in devices.items()}
        shares = measure.noise_shares(at_devices, at_total)
        largest = ", ".join(f"{name} {share:.1%}" for name, share in shares[:3])
        report.note(f"largest output noise at {label}: {largest}")
        report.note(f"all {len(shares)} devices add up to {sum(share for _, share in shares):.1%} of the output noise at {label}")


def differential_sparameters(path):
    """Frequency and mixed-mode Sdd of a four-port run, with its reference impedances."""
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    plot = read_plot(path, ["frequency"] + names)
    freq = plot.scale()
    sdd, z0 = measure.differential_two_port(freq, measure.s_matrix(plot.vector, 4))
    return freq, sdd, z0


def report_sparameters(report, freq, sdd, suffix="", label=""):
    s11, s11_freq = measure.highest_in_band(freq, measure.db20(sdd[:, 0, 0]), 40e6, 1e9)
    report.figure(f"s11{suffix}_max_db", s11)
    report.note(f"highest Sdd11{label} at {s11_freq / 1e6:.4g} MHz")

    for name, values in (
        ("k", measure.rollett_k(sdd)),
        ("mu", measure.mu_factor(sdd)),
        ("b1", measure.b1_factor(sdd)),
    ):
        lowest, lowest_freq = measure.lowest_in_band(freq, values, 10e6, 10e9)
        report.figure(f"{name}{suffix}_min", lowest)
        report.note(f"lowest {name}{label} at {lowest_freq / 1e6:.4g} MHz")

    s21 = measure.value_at_log_frequency(freq, measure.db20(sdd[:, 1, 0]), 500e6)
    report.figure(f"s21{suffix}_500m_db", s21)
    return s21


def post_sparam(folder, options, report):
    freq, sdd, z0 = differential_sparameters(folder / "sp.raw")
    report.note(f"differential references {z0[0, 0]:g} and {z0[0, 1]:g} ohm")
    report_sparameters(report, freq, sdd)


def post_iip3(folder, options, report):
    if options.low_dbm is None or options.high_dbm is None:
        raise MeasurementError("iip3 needs --low-dbm and --high-dbm")
    window = options.window_ns * 1e-9

    levels = {}
    for run, input_dbm in (("low", options.low_dbm), ("high", options.high_dbm)):
        plot = read_plot(folder / f"{options.prefix}_{run}.raw", ["time", "outp", "outn"])
        vout = np.real(differential(plot, "outp", "outn"))
        fundamental, im3 = measure.two_tone_levels(plot.scale(), vout, TONE_LOW, TONE_HIGH, window)
        levels[run] = (input_dbm, fundamental, im3)
        report.note(f"{run} run at {input_dbm:g} dBm per tone: fundamentals {fundamental:.2f} dBV, worse IM3 {im3:.2f} dBV")

    report_iip3(report, levels["low"], levels["high"])


def post_sweep_iip3(folder, options, report):
    needed = ["time", "outp", "outn", "source_dbm", "tone_low_hz", "tone_high_hz"]
    runs = level_runs(folder / "sweep_iip3.raw", needed)
    if len(runs) != 2:
        raise MeasurementError(f"sweep_iip3.raw must hold exactly two runs, one at each level, and holds {len(runs)}")
    tone_low = same_in_every_run(runs, "tone_low_hz")
    tone_high = same_in_every_run(runs, "tone_high_hz")
    window = options.window_ns * 1e-9

    levels = []
    for input_dbm, plot in runs:
        vout = np.real(differential(plot, "outp", "outn"))
        fundamental, im3 = measure.two_tone_levels(plot.scale(), vout, tone_low, tone_high, window)
        levels.append((input_dbm, fundamental, im3))
        report.note(f"run at {input_dbm:g} dBm per tone: fundamentals {fundamental:.2f} dBV, worse IM3 {im3:.2f} dBV")

    report.figure("tone_mhz", tone_low / 1e6)
    report_iip3(report, *levels)


def post_sweep_p1db(folder, options, report):
    runs = level_runs(folder / "sweep_p1db.raw", ["time", "inp", "inn", "outp", "outn", "source_dbm", "tone_hz"])
    tone = same_in_every_run(runs, "tone_hz")
    window = options.window_ns * 1e-9

    levels, gains = [], []
    for input_dbm, plot in runs:
        time = plot.scale()
        vin, vout = (
            abs(measure.tone_phasors(time, np.real(differential(plot, positive, negative)), [tone], window)[0])
            for positive, negative in (("inp", "inn"), ("outp", "outn"))
        )
        if vin == 0 or vout == 0:
            raise MeasurementError(f"no {tone / 1e6:g} MHz tone in the run at {input_dbm:g} dBm")
        if not levels:
            report.figure("gain_db", measure.db20(vout / vin))

        # from the available power, so only its fall counts
        levels.append(input_dbm)
        gains.append(measure.db20(vout) - input_dbm)

    report.figure("tone_mhz", tone / 1e6)
    report.figure("p1db_dbm", measure.compression_point(levels, gains))
    report.note(f"gain at {levels[-1]:g} dBm is {gains[0] - gains[-1]:.2f} dB below that at {levels[0]:g} dBm")


def post_function(folder, options, report):
    plot = read_plot(folder / "function.raw", ["time", "inp", "inn", "outp", "outn", "vsupply", "isupply"])
    time = plot.scale()
    window = options.window_ns * 1e-9

    vin = measure.tone_phasors(time, np.real(differential(plot, "inp", "inn")), [FUNCTION_TONE], window)[0]
    vout = measure.tone_phasors(time, np.real(differential(plot, "outp", "outn")), [FUNCTION_TONE], window)[0]
    if vin == 0:
        raise MeasurementError("no 500 MHz tone at the input pins")
    report.figure("gain_db", measure.db20(abs(vout) / abs(vin)))

    end = time[-1]
    power = plot.real("vsupply") * plot.real("isupply")
    report.figure("power_mw", measure.time_average(time, power, end - window, end) * 1e3)
    report.figure("supply_ma", measure.time_average(time, plot.real("isupply"), end - window, end) * 1e3)


# Gain step. Each deck runs the LNA in full gain, then in low gain.


def post_noise_low(folder, options, report):
    curves = {}
    for mode in ("full", "low"):
        plot, nf = noise_figure(folder / f"noise_{mode}.raw", options.source_ohms)
        curves[mode] = (plot.scale(), nf)
    freq, nf_low = curves["low"]
    report_noise_figure(report, freq, nf_low, "_low", " in low gain")

    freq_full, nf_full = curves["full"]
    rise = measure.value_at_log_frequency(freq, nf_low, 500e6) - measure.value_at_log_frequency(freq_full, nf_full, 500e6)
    report.figure("nf_full_max_db", measure.highest_in_band(freq_full, nf_full, 40e6, 1e9)[0])
    report.figure("nf_rise_500m_db", rise)


def post_sparam_low(folder, options, report):
    freq, sdd, _ = differential_sparameters(folder / "sp_full.raw")
    s21_full = measure.value_at_log_frequency(freq, measure.db20(sdd[:, 1, 0]), 500e6)
    freq, sdd, _ = differential_sparameters(folder / "sp_low.raw")
    s21_low = report_sparameters(report, freq, sdd, "_low", " in low gain")
    report.figure("s21_step_db", s21_full - s21_low)


def post_gain_change(folder, options, report):
    after = options.after_ns * 1e-9
    window = options.window_ns * 1e-9
    period = 1 / FUNCTION_TONE

    settled, changed, power, excursion = {}, {}, {}, {}
    for run in ("up", "down"):
        needed = ["time", "inp", "inn", "outp", "outn", "vsupply", "isupply", "change_time"]
        plot = read_plot(folder / f"gain_change_{run}.raw", needed)
        time = plot.scale()
        change = constant(plot, "change_time")
        vin = np.real(differential(plot, "inp", "inn"))
        vout = np.real(differential(plot, "outp", "outn"))

        def gain_db(end):
            pin = measure.tone_phasors(time, vin, [FUNCTION_TONE], window, end)[0]
            pout = measure.tone_phasors(time, vout, [FUNCTION_TONE], window, end)[0]
            if pin == 0:
                raise MeasurementError(f"gain_change_{run}.raw: no 500 MHz tone at the input pins")
            return measure.db20(abs(pout) / abs(pin))

        settled[run] = gain_db(change)
        changed[run] = gain_db(change + after + window)
        supply = plot.real("vsupply") * plot.real("isupply")
        power[run] = measure.time_average(time, supply, change - window, change)
        common = (plot.real("outp") + plot.real("outn")) / 2
        reference = measure.time_average(time, common, change - window, change)
        excursion[run] = measure.largest_excursion(time, common, period, reference, change - window, time[-1])

    # The up run starts in full gain and ends in low gain, where the down run starts.
    errors = {"up": changed["up"] - settled["down"], "down": changed["down"] - settled["up"]}
    for run, label in (("up", "to low gain"), ("down", "to full gain")):
        report.note(
            f"{label}: {errors[run]:+.3f} dB from the settled gain and {excursion[run] * 1e3:.2f} mV of output common mode"
            f" {after * 1e6:g} us after the change"
        )
    report.figure("settle_error_db", max(abs(error) for error in errors.values()))
    report.figure("cm_excursion_mv", max(excursion.values()) * 1e3)
    report.figure("step_db", settled["up"] - settled["down"])
    report.figure("power_full_mw", power["up"] * 1e3)
    report.figure("power_low_mw", power["down"] * 1e3)


def post_off_low(folder, options, report):
    plot = read_plot(folder / "off_low.raw", ["time", "isupply"])
    time = plot.scale()
    end = time[-1]
    report.figure("off_ua", measure.time_average(time, plot.real("isupply"), end / 2, end) * 1e6)


def post_startup(folder, options, report):
    if options.events is None or options.off is None:
        raise MeasurementError("startup needs --events and --off")
    events = options.events
    off_start, off_end = options.off
    plot = read_plot(folder / "startup.raw", ["time", "isupply"])
    time = plot.scale()
    current = plot.real("isupply")
    run_end = time[-1]

    if any(later <= earlier for earlier, later in zip(events, events[1:])):
        raise MeasurementError("--events must be increasing")
    if events[0] < time[0] or events[-1] >= run_end:
        raise MeasurementError(f"--events must lie inside the run ({time[0]:g} to {run_end:g} s)")
    if not time[0] <= off_start < off_end <= run_end:
        raise MeasurementError(f"--off must be an interval inside the run ({time[0]:g} to {run_end:g} s)")

    # A segment also ends where en falls, so that the off current is never
    # taken as the final value of the event before it.
    settles = []
    for index, event in enumerate(events):
        ends = [run_end]
        if index + 1 < len(events):
            ends.append(events[index + 1])
        if off_start > event:
            ends.append(off_start)
        settle, final = measure.settle_time(time, current, event, min(ends))
        settles.append(settle)
        report.note(f"event at {event * 1e6:g} us settles in {settle * 1e6:.3f} us to {final * 1e3:.4g} mA")

    report.figure("settle_us", max(settles) * 1e6)
    report.figure("on_ma", final * 1e3)
    report.figure("off_ua", measure.time_average(time, current, (off_start + off_end) / 2, off_end) * 1e6)

    stress = {name: plot.real(name) for name in plot.names() if name.startswith("stress_")}
    if not stress:
        raise MeasurementError("startup.raw holds no stress_ vectors")
    name, value, index = measure.largest_magnitude(stress)
    report.figure("stress_max_v", value)
    report.note(f"largest device voltage in {name} at {time[index] * 1e6:.4g} us")


def ringing_mv(path):
    plot = read_plot(path, ["time", "outp", "outn"])
    time = plot.scale()
    end = time[-1]
    swings = {name: measure.peak_to_peak(time, plot.real(name), end - 100e-9, end) for name in ("outp", "outn")}
    return max(swings.values()) * 1e3


def post_kick(folder, options, report):
    report.figure("ring_mv", ringing_mv(folder / "kick.raw"))


def post_supply(folder, options, report):
    admittance = read_plot(folder / "supply.raw", ["frequency", "ysupply"])
    freq = admittance.scale()
    conductance = np.real(admittance.vector("ysupply"))
    lowest, lowest_freq = measure.lowest_in_band(freq, conductance, 1e6, 5e9)
    report.figure("yre_min_ms", lowest * 1e3)
    for label, frequency in SUPPLY_SPOTS:
        report.figure(f"yre_{label}_ms", measure.value_at_log_frequency(freq, conductance, frequency) * 1e3)
    report.note(f"lowest supply conductance at {lowest_freq / 1e6:.4g} MHz")

    # from 1 kHz, across the hand-over between the M4 loop and the shunt
    lowest, lowest_freq = measure.lowest_in_band(freq, conductance, 1e3, 5e9)
    report.figure("yre_min_1k_ms", lowest * 1e3)
    for label, frequency in SUPPLY_LOW_SPOTS:
        report.figure(f"yre_{label}_ms", measure.value_at_log_frequency(freq, conductance, frequency) * 1e3)
    report.note(f"lowest supply conductance from 1 kHz at {lowest_freq / 1e3:.4g} kHz")


def post_kick_feed(folder, options, report):
    report.figure("ring_feed_mv", ringing_mv(folder / "kick_feed.raw"))


def post_kick_feed100(folder, options, report):
    report.figure("ring_feed100_mv", ringing_mv(folder / "kick_feed100.raw"))


def post_mismatch(folder, options, report):
    plot = read_plot(folder / "mismatch.raw", ["frequency", "vcm", "outp", "outn", "csp"])
    freq = plot.scale()
    drive = plot.vector("vcm")
    for name, response in (
        ("acd_db", differential(plot, "outp", "outn")),
        ("csp_cm_db", plot.vector("csp")),
        ("outp_cm_db", plot.vector("outp")),
    ):
        report.figure(name, measure.value_at_log_frequency(freq, measure.db20(response / drive), 500e6))


def loop_runs(folder, prefix, name):
    plot = read_plot(folder / f"{prefix}{name}.raw", ["frequency", "voltage_v", "voltage_i", "current_v", "current_i"])
    runs = [plot.vector(vector) for vector in ("voltage_v", "voltage_i", "current_v", "current_i")]
    return plot.scale(), measure.tian_loop_gain(*runs)


def listed(crossings):
    return ", ".join(f"{degrees:.1f} deg at {frequency / 1e6:.4g} MHz" for frequency, degrees in crossings)


def report_loops(folder, options, report, prefix, suffix, label):
    for name in LOOPS:
        freq, loop = loop_runs(folder, prefix, name)
        unity, margin = measure.phase_margin(freq, loop)
        crossings = measure.unity_crossings(freq, loop)

        report.figure(f"pm_{name}{suffix}_deg", margin)
        report.figure(f"unity_{name}{suffix}_mhz", unity / 1e6)
        report.figure(f"dc_gain_{name}{suffix}_db", measure.value_at_log_frequency(freq, measure.db20(loop), options.dc_hz))
        if len(crossings) > 1:
            report.note(f"{name} loop{label} crosses unity {len(crossings)} times: {listed(crossings)}")

    # The shunt is AC-coupled, so its loop rises through unity as well as falling.
    freq, loop = loop_runs(folder, prefix, "shunt")
    crossings = measure.band_crossings(freq, loop)
    report.figure(f"pm_shunt{suffix}_deg", min(margin for _, margin in crossings))
    report.figure(f"unity_shunt{suffix}_mhz", crossings[-1][0] / 1e6)
    report.figure(f"peak_gain_shunt{suffix}_db", float(np.max(measure.db20(loop))))
    report.note(f"shunt loop{label} crosses unity {len(crossings)} times: {listed(crossings)}")


def post_loops(folder, options, report):
    report_loops(folder, options, report, "loops_", "", "")
    report_loops(folder, options, report, "loops_low_", "_low", " in low gain")


BENCHES = {
    "ac": post_ac,
    "ac_low": post_ac_low,
    "noise": post_noise,
    "sparam": post_sparam,
    "iip3": post_iip3,
    "sweep_iip3": post_sweep_iip3,
    "sweep_p1db": post_sweep_p1db,
    "function": post_function,
    "startup": post_startup,
    "kick": post_kick,
    "kick_feed": post_kick_feed,
    "kick_feed100": post_kick_feed100,
    "supply": post_supply,
    "mismatch": post_mismatch,
    "loops": post_loops,
    "noise_low": post_noise_low,
    "sparam_low": post_sparam_low,
    "gain_change": post_gain_change,
    "off_low": post_off_low,
}


# Command line


def seconds_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times in seconds: {text}")
    if not values:
        raise argparse.ArgumentTypeError("empty list of times")
    return values


def interval(text):
    values = seconds_list(text)
    if len(values) != 2:
        raise argparse.ArgumentTypeError(f"expected START,END in seconds: {text}")
    return values


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="folder with the raw files (default: $SIGNOFF_DIR)")

    top = argparse.ArgumentParser(prog="python3 -m pigwide.post", description="Print a bench's figures as 'name = number'.")
    benches = top.add_subparsers(dest="bench", required=True)
    for name in ("ac", "ac_low", "sparam", "sparam_low", "kick", "kick_feed", "kick_feed100", "supply", "mismatch", "off_low"):
        benches.add_parser(name, parents=[common])

    loops = benches.add_parser("loops", parents=[common])
    loops.add_argument("--dc-hz", type=float, default=1.0, help="frequency at which the DC loop gain is read")

    for name in ("noise", "noise_low"):
        noise = benches.add_parser(name, parents=[common])
        noise.add_argument("--source-ohms", type=float, default=75.0)

    iip3 = benches.add_parser("iip3", parents=[common])
    iip3.add_argument("--low-dbm", type=float, required=True, help="available power per tone of the low run")
    iip3.add_argument("--high-dbm", type=float, required=True, help="available power per tone of the high run")
    iip3.add_argument("--window-ns", type=float, default=200.0)
    iip3.add_argument("--prefix", default="iip3", help="raw files PREFIX_low.raw and PREFIX_high.raw, by input level")

    # whole periods of every tone, as the decks keep them
    sweep_iip3 = benches.add_parser("sweep_iip3", parents=[common])
    sweep_iip3.add_argument("--window-ns", type=float, default=100.0)
    sweep_p1db = benches.add_parser("sweep_p1db", parents=[common])
    sweep_p1db.add_argument("--window-ns", type=float, default=20.0)

    function = benches.add_parser("function", parents=[common])
    function.add_argument("--window-ns", type=float, default=20.0)

    gain_change = benches.add_parser("gain_change", parents=[common])
    gain_change.add_argument("--after-ns", type=float, default=1000.0, help="time after the change at which the gain is read")
    gain_change.add_argument("--window-ns", type=float, default=20.0)

    startup = benches.add_parser("startup", parents=[common])
    startup.add_argument("--events", type=seconds_list, required=True, help="event times in seconds, t1,t2,...")
    startup.add_argument("--off", type=interval, required=True, help="en-low interval in seconds, START,END")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"pigwide.post {options.bench}: no folder given (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    report = Report()
    try:
        with np.errstate(all="ignore"):
            BENCHES[options.bench](Path(folder), options, report)
    except (RawFileError, MeasurementError) as error:
        print(f"pigwide.post {options.bench}: {error}", file=sys.stderr)
        return 1

    print("\n".join(report.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
