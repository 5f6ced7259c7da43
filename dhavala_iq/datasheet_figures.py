"""Datasheet figures of the benches in runs/datasheet.toml, and readers for the plots.

Run from the project root as a bench's post step:
    python3 -m dhavala_iq.datasheet_figures response [RUN_FOLDER]
"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import corners, noise, post, response, settle, spectrum, wrdata
from .response import MeasureError

CENTRE_HZ = post.CENTRE_TARGET_HZ
CHANNEL_HZ = (1.5e6, 2.5e6)
# the fixture's ac sources give 1 V differential on each channel
DRIVE_V = 1.0
COMMON_MODE_SHIFTS_MV = (-200, -100, 100, 200)
SAME_TABLE = 1e-6
PINS = ("pin_ip", "pin_in", "pin_qp", "pin_qn")
# pd rises at 5 us in the deck, and the record ends at 12 us
PIN_WINDOWS_S = {"active": (3e-6, 5e-6), "powerdown": (8e-6, 12e-6)}
# the thd bench's post reads the last six cycles
THD_CYCLES = 6
# the thd_level deck's tone levels, in equal steps of dB from the reference level
THD_LEVELS = 10
THD_LIMIT_DB = -40.0
COMPRESSION_DB = 1.0
# ngspice hands the level over as a string of six digits
SAME_STEP = 1e-4


# measurements

def _grid(freq, other):
    freq = np.asarray(freq, dtype=float)
    other = np.asarray(other, dtype=float)
    if len(freq) < 2 or len(freq) != len(other) or np.any(freq != other):
        raise MeasureError("positive and image sweeps are not on one frequency grid")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    return freq


def _constant(table, name):
    """A value that ngspice wrote once for every point of the plot's scale."""
    if name not in table:
        raise MeasureError(f"no {name} in the table")
    values = np.ravel(table[name])
    if np.any(values != values[0]):
        raise MeasureError(f"{name} should hold one value, and it varies")
    return float(values[0])


def _scalar(table, name):
    if name not in table:
        raise MeasureError(f"no {name} in the table")
    values = np.ravel(table[name])
    if len(values) != 1:
        raise MeasureError(f"{name} should be one value, not {len(values)}")
    return float(values[0])


def image_rejection_profile(positive_power, image_power):
    """Image rejection at each offset f: output power for a tone at +f over that at -f."""
    positive_power = np.asarray(positive_power, dtype=float)
    image_power = np.asarray(image_power, dtype=float)
    if positive_power.shape != image_power.shape:
        raise MeasureError("positive and image powers differ in length")
    if np.any(positive_power <= 0) or np.any(image_power <= 0):
        raise MeasureError("image rejection needs positive powers")
    return 10 * np.log10(positive_power / image_power)


def channel_image_rejection(freq, positive_power, image_power, low=CHANNEL_HZ[0], high=CHANNEL_HZ[1]):
    """Worst image rejection over the channel from low to high, and the offset where it falls."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the channel")
    profile = image_rejection_profile(positive_power, image_power)
    band = (freq >= low) & (freq <= high)
    grid = np.unique(np.concatenate(([low], freq[band], [high])))
    level = np.interp(grid, freq, profile)
    worst = int(np.argmin(level))
    return float(level[worst]), float(grid[worst])


def differential_gain(vi, vq, drive=DRIVE_V):
    """Differential output over differential input, the r.m.s. of the I and Q channels."""
    if drive <= 0:
        raise MeasureError("drive must be positive")
    return np.sqrt(response.output_power(vi, vq) / 2) / drive


def value_at(freq, values, at):
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(at, freq, values.real) + 1j * np.interp(at, freq, values.imag)
    return float(np.interp(at, freq, values))


def matching_code(table, code_tables):
    """The code whose table holds the same response, to tell which code a deck kept."""
    best, error = None, np.inf
    for code, other in code_tables.items():
        if len(other["frequency"]) != len(table["frequency"]) or np.any(other["frequency"] != table["frequency"]):
            continue
        scale = np.max(np.abs(table["vi"])) + np.max(np.abs(table["vq"]))
        difference = (np.max(np.abs(other["vi"] - table["vi"])) + np.max(np.abs(other["vq"] - table["vq"]))) / scale
        if difference < error:
            best, error = code, difference
    if best is None or error > SAME_TABLE:
        raise MeasureError("the kept response matches no code of the trim table")
    return best


def positive_part(vi, vq):
    """The part of the complex output vI + j vQ that turns at +f, for a positive tone at f.

    A positive tone leaves vQ = -j vI in an ideal filter, so this is vI there, and the rest,
    (vI - j vQ) / 2, is the image that I/Q errors leave.
    """
    return (np.asarray(vi) + 1j * np.asarray(vq)) / 2


def group_delay(freq, vi, vq):
    """Group delay (s) of the positive part of the complex output at each frequency."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 3 or len(freq) != len(vi) or len(freq) != len(vq):
        raise MeasureError("group delay needs matching frequency, vI and vQ vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    positive = positive_part(vi, vq)
    image = (np.asarray(vi) - 1j * np.asarray(vq)) / 2
    if np.any(np.abs(positive) <= np.abs(image)):
        raise MeasureError("the output turns the wrong way, so the tone is not positive")
    phase = np.unwrap(np.angle(positive))
    return -np.gradient(phase, 2 * np.pi * freq)


def group_delay_figures(freq, vi, vq, low=CHANNEL_HZ[0], high=CHANNEL_HZ[1]):
    """Group delay at 2 MHz and its least, greatest and spread over the channel."""
    freq = np.asarray(freq, dtype=float)
    # The end points of the sweep get one-sided differences, so each edge needs a point beyond it.
    if len(freq) < 3 or freq[0] >= low or freq[-1] <= high:
        raise MeasureError("the sweep must reach past both channel edges")
    delay = group_delay(freq, vi, vq)
    band = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[band], [high]))
    level = np.interp(grid, freq, delay)
    return {
        "group_delay_2mhz_us": value_at(freq, delay, CENTRE_HZ) * 1e6,
        "group_delay_least_us": level.min() * 1e6,
        "group_delay_greatest_us": level.max() * 1e6,
        "group_delay_spread_ns": (level.max() - level.min()) * 1e9,
    }


def supply_rejection(signal, supply):
    """PSRR (dB) of one channel: its gain for the input tone over its gain from the supply."""
    signal = np.abs(np.asarray(signal))
    supply = np.abs(np.asarray(supply))
    if np.any(signal <= 0):
        raise MeasureError("no signal gain to refer the supply to")
    if np.any(supply <= 0):
        raise MeasureError("no supply ripple reaches the output")
    return 20 * np.log10(signal / supply)


def _single_point(table, at=CENTRE_HZ):
    if len(table["frequency"]) != 1 or abs(table["frequency"][0] - at) > 1.0:
        raise MeasureError(f"the table is not one point at {at:g} Hz")
    return table


def supply_rejection_figures(signal, supply, wide):
    """PSRR at 2 MHz of each channel and the worse, and the curve's least over the wide sweep.

    The signal gain is the 2 MHz tone's at every frequency of the wide sweep.
    """
    signal, supply = _single_point(signal), _single_point(supply)
    result = {}
    for channel in ("vi", "vq"):
        result[f"psrr_{channel[1]}_db"] = float(supply_rejection(signal[channel], supply[channel])[0])
        curve = supply_rejection(np.full(len(wide["frequency"]), signal[channel][0]), wide[channel])
        result[f"psrr_{channel[1]}_least_db"] = float(curve.min())
    result["psrr_db"] = corners.worst({"i": result["psrr_i_db"], "q": result["psrr_q_db"]}, "min")[1]
    result["psrr_least_db"] = corners.worst({"i": result["psrr_i_least_db"], "q": result["psrr_q_least_db"]},
                                            "min")[1]
    value_at(wide["frequency"], wide["vi"], CENTRE_HZ)
    return result


def tone_at_levels(tables):
    """Input levels (V peak differential), THD (dB) and fundamental amplitude (V) of the real I
    output, one table a level."""
    levels, distortion, fundamental = [], [], []
    for table in tables:
        levels.append(_constant(table, "level"))
        distortion.append(spectrum.thd_db(table["time"], table["vi"], CENTRE_HZ, cycles=THD_CYCLES))
        fundamental.append(spectrum.harmonic_amplitudes(table["time"], table["vi"], CENTRE_HZ, cycles=THD_CYCLES)[0])
    return np.array(levels), np.array(distortion), np.array(fundamental)


def first_crossing(levels, values, limit):
    """The level where values first reach the limit from below, interpolated in dB of level."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(levels) < 2 or len(levels) != len(values):
        raise MeasureError("a crossing needs two or more matching levels")
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the levels must be positive and rise")
    if values[0] >= limit:
        raise MeasureError(f"{values[0]:.2f} at the lowest level is already at the limit of {limit:g}")
    above = np.nonzero(values >= limit)[0]
    if len(above) == 0:
        raise MeasureError(f"the curve stays under {limit:g} up to the highest level")
    upper = above[0]
    low, high = 20 * np.log10(levels[upper - 1:upper + 1])
    fraction = (limit - values[upper - 1]) / (values[upper] - values[upper - 1])
    return 10 ** ((low + fraction * (high - low)) / 20)


# readers for the plots

def row_values(path, row):
    """{where: value} of one row in the values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table (row, where, value)")
        found = {}
        for number, entry in enumerate(reader, start=2):
            if entry["row"] != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: {row} has no number ({entry['value']!r})") from None
            if not np.isfinite(value) or entry["where"] in found:
                raise MeasureError(f"{path}:{number}: {row} at {entry['where']} is not one finite value")
            found[entry["where"]] = value
    if not found:
        raise MeasureError(f"{path}: no values of {row}")
    return found


def column(path, name):
    """Every number in one column of a CSV file; an empty or unreadable entry is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or name not in reader.fieldnames:
            raise MeasureError(f"{path}: no column {name}")
        values = []
        for number, row in enumerate(reader, start=2):
            try:
                values.append(float(row[name]))
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: {name} is not a number ({row[name]!r})") from None
    values = np.array(values)
    if len(values) == 0:
        raise MeasureError(f"{path}: no rows")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: nan or inf in {name}")
    return values


# figures of one run folder

def _response_figures(folder, stem, suffix):
    positive = wrdata.read(folder / f"positive{stem}.txt")
    image = wrdata.read(folder / f"image{stem}.txt")
    freq = _grid(positive["frequency"], image["frequency"])
    positive_power = response.output_power(positive["vi"], positive["vq"])
    image_power = response.output_power(image["vi"], image["vq"])
    fc, bandwidth, _, _ = response.passband(freq, positive_power)
    worst, at = channel_image_rejection(freq, positive_power, image_power)
    centre = image_rejection_profile([value_at(freq, positive_power, CENTRE_HZ)],
                                     [value_at(freq, image_power, CENTRE_HZ)])[0]
    gain = differential_gain(positive["vi"], positive["vq"])
    return positive, {
        f"fc{suffix}_mhz": fc / 1e6,
        f"bandwidth{suffix}_mhz": bandwidth / 1e6,
        f"image_rejection{suffix}_db": centre,
        f"image_rejection_channel{suffix}_db": worst,
        f"image_rejection_channel{suffix}_at_mhz": at / 1e6,
        f"gain_2mhz{suffix}_db": 20 * np.log10(value_at(freq, gain, CENTRE_HZ)),
        f"gain_peak{suffix}_db": 20 * np.log10(gain.max()),
    }


def response_figures(folder):
    """Figures of a datasheet_ac run, and the trim table as fc_code<N>_mhz."""
    folder = Path(folder)
    centres, _ = post.trim_table(folder)
    tables = {code: wrdata.read(folder / f"positive_{code}.txt") for code in post.CODES}
    positive, result = _response_figures(folder, "", "")
    result["trim_code"] = matching_code(positive, tables)
    for code in post.CODES:
        if centres[code] is not None:
            result[f"fc_code{code}_mhz"] = centres[code] / 1e6

    levels = wrdata.read(folder / "levels.txt")
    for name in ("output_cm_mv", "pin_current_ua", "pin_level_mv"):
        result[name] = _scalar(levels, name)

    zin = value_at(positive["frequency"], positive["zin"], CENTRE_HZ)
    result["input_impedance_2mhz_kohm"] = abs(zin) / 1e3
    result["input_resistance_2mhz_kohm"] = zin.real / 1e3
    wide = wrdata.read(folder / "positive_wide.txt")
    result["input_resistance_low_kohm"] = wide["zin"][0].real / 1e3
    result["input_resistance_low_at_khz"] = wide["frequency"][0] / 1e3

    for shift in COMMON_MODE_SHIFTS_MV:
        side = "low" if shift < 0 else "high"
        result.update(_response_figures(folder, f"_cm_{shift}", f"_cm_{side}{abs(shift)}")[1])

    result.update(pin_current_figures(wrdata.read(folder / "pin_currents.txt")))
    return result


def pin_current_figures(table):
    """Mean current into the input pins (nA) while active and in power-down, the worst pin of each."""
    time = table["time"]
    result = {}
    for state, (start, stop) in PIN_WINDOWS_S.items():
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 10:
            raise MeasureError(f"the pin current record has too few points from {start:g} to {stop:g} s")
        # The trapezoidal method rings by about a nA from step to step on these currents,
        # with alternate signs, so we take the time average rather than the sample mean.
        span = time[window][-1] - time[window][0]
        means = {pin: np.trapezoid(table[pin][window], time[window]) / span for pin in PINS}
        pin, _ = corners.worst({pin: abs(mean) for pin, mean in means.items()}, "max")
        result[f"pin_current_{state}_na"] = means[pin]
    return result


def ac_figures(folder):
    """Figures of a run of the ac bench at the code its trim search kept, with the gain."""
    folder = Path(folder)
    positive = wrdata.read(folder / "positive.txt")
    image = wrdata.read(folder / "image.txt")
    if len(image["frequency"]) != 1 or abs(image["frequency"][0] - CENTRE_HZ) > 1.0:
        raise MeasureError("the image table is not one point at 2 MHz")
    freq = positive["frequency"]
    power = response.output_power(positive["vi"], positive["vq"])
    fc, bandwidth, _, _ = response.passband(freq, power)
    gain = differential_gain(positive["vi"], positive["vq"])
    return {
        "trim_code": post.trimmed_code(positive),
        "fc_mhz": fc / 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "image_rejection_db": image_rejection_profile(
            [value_at(freq, power, CENTRE_HZ)], response.output_power(image["vi"], image["vq"]))[0],
        "gain_2mhz_db": 20 * np.log10(value_at(freq, gain, CENTRE_HZ)),
        "gain_peak_db": 20 * np.log10(gain.max()),
    }


def thd_figures(folder):
    return post.thd_channels(Path(folder))


def dynamic_range_figures(folder):
    """Dynamic range as the noise bench takes it, the worse channel's noise, and the I
    channel's tone and density at 2 MHz."""
    folder = Path(folder)
    channels = post.dynamic_range(folder)
    worse, _ = corners.worst({channel: channels[f"dynamic_range_{channel}_db"] for channel in ("i", "q")}, "min")
    table = wrdata.read(folder / "noise_spectrum.txt")
    tone = wrdata.read(folder / "tone.txt")
    return {
        "tone_output_rms_mv": _constant(tone, "tone_rms") * 1e3,
        "noise_rms_uv": channels[f"noise_rms_{worse}_uv"],
        "dynamic_range_db": channels["dynamic_range_db"],
        "noise_density_2mhz_nv": value_at(table["frequency"], table["onoise_spectrum"], CENTRE_HZ) * 1e9,
    }


def noise_figures(folder):
    """The noise bench's figures from a datasheet_noise run, whose wide sweep must be whole."""
    folder = Path(folder)
    result = dynamic_range_figures(folder)

    # the wide sweep only feeds the plot, but it must be readable and span the channel
    wide = wrdata.read(folder / "noise_wide.txt")
    if np.any(wide["onoise_spectrum"] < 0):
        raise MeasureError("negative noise density in the wide sweep")
    for edge in CHANNEL_HZ:
        value_at(wide["frequency"], wide["onoise_spectrum"], edge)
    return result


def wake_figures(folder):
    """Wake-up times of a wake run, taken as the wake bench's post takes them."""
    folder = Path(folder)
    period = 1 / CENTRE_HZ
    result = {}
    for level in ("small", "half"):
        table = wrdata.read(folder / f"wake_{level}.txt")
        result[f"wake_{level}_us"] = 1e6 * settle.settling_time(table["time"], table["vi"], table["vq"],
                                                                release=post.PD_RELEASE_S, period=period)
    result["wake_us"] = corners.worst({level: result[f"wake_{level}_us"] for level in ("small", "half")}, "max")[1]
    table = wrdata.read(folder / "wake_ramp.txt")
    start = settle.supply_reached(table["time"], table["supply_level"], post.SUPPLY_ON_V)
    result["wake_ramp_us"] = 1e6 * settle.settling_time(table["time"], table["vi"], table["vq"],
                                                        release=start, period=period)
    return result


def delay_figures(folder):
    table = wrdata.read(Path(folder) / "delay.txt")
    return group_delay_figures(table["frequency"], table["vi"], table["vq"])


def psrr_figures(folder):
    folder = Path(folder)
    return supply_rejection_figures(wrdata.read(folder / "signal.txt"), wrdata.read(folder / "supply.txt"),
                                    wrdata.read(folder / "supply_wide.txt"))


def thd_level_tables(folder):
    return [wrdata.read(Path(folder) / f"thd_level_{index}.txt") for index in range(THD_LEVELS)]


def thd_level_figures(folder):
    """THD and gain change at each level of a thd_level run, and its 1 dB compression point."""
    levels, distortion, fundamental = tone_at_levels(thd_level_tables(folder))
    steps = levels[1:] / levels[:-1]
    if steps[0] <= 1 or np.any(np.abs(steps / steps[0] - 1) > SAME_STEP):
        raise MeasureError("the levels do not rise in the deck's equal steps")
    gain_change = 20 * np.log10(fundamental / levels / (fundamental[0] / levels[0]))
    result = {}
    for index in range(THD_LEVELS):
        result[f"level{index}_v"] = levels[index]
        result[f"thd_level{index}_db"] = distortion[index]
        result[f"gain_change_level{index}_db"] = gain_change[index]
    result["thd_reference_db"] = distortion[0]
    result["thd_worst_db"] = distortion.max()
    result["level_top_v"] = levels[-1]
    try:
        result["level_at_1db_compression_v"] = first_crossing(levels, -gain_change, COMPRESSION_DB)
    except MeasureError as error:
        raise MeasureError(f"gain compression: {error}") from None
    result["level_at_1db_compression_over_reference_db"] = 20 * np.log10(result["level_at_1db_compression_v"]
                                                                         / levels[0])
    return result


# output load

LOADS_PF = (0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 7, 10)
TRIM_LOAD_PF = 1.0
# the specification's rows that the response judges, each as (least, greatest)
RESPONSE_LIMITS = {"fc_mhz": (1.9, 2.1), "bandwidth_mhz": (0.9, 1.1), "image_rejection_db": (25.0, np.inf)}
# the pin's resistance is read at the impedance sweep's first point, which must be this low
RESISTANCE_AT_HZ = 1e4


def load_name(load):
    """0.5 pF as 0p5, for figure names."""
    return f"{load:g}".replace(".", "p")


def loaded_response(positive, image, load):
    """fc, bandwidth, image rejection and gain at 2 MHz of the sweeps taken with one load."""
    for table in (positive, image):
        if abs(_constant(table, "load_pf") - load) > SAME_STEP * load:
            raise MeasureError(f"the table for {load:g} pF was taken with another load")
    freq = _grid(positive["frequency"], image["frequency"])
    positive_power = response.output_power(positive["vi"], positive["vq"])
    image_power = response.output_power(image["vi"], image["vq"])
    fc, bandwidth, _, _ = response.passband(freq, positive_power)
    gain = differential_gain(positive["vi"], positive["vq"])
    return {
        "fc_mhz": fc / 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "image_rejection_db": image_rejection_profile([value_at(freq, positive_power, CENTRE_HZ)],
                                                      [value_at(freq, image_power, CENTRE_HZ)])[0],
        "gain_2mhz_db": 20 * np.log10(value_at(freq, gain, CENTRE_HZ)),
        "peak_mhz": freq[int(np.argmax(gain))] / 1e6,
    }


def rows_missed(taken, limits=RESPONSE_LIMITS):
    """The names of the response rows that one set of figures misses."""
    return [name for name, (least, greatest) in limits.items() if not least <= taken[name] <= greatest]


def largest_load(steps, trim_load=TRIM_LOAD_PF):
    """The largest load up to which every step from the trim load holds the response rows, and the
    first step that misses one, with the rows it misses.

    steps is {load: figures}. The largest load is None when the trim load itself misses a row,
    and the failing step is None when every step holds.
    """
    if trim_load not in steps:
        raise MeasureError(f"no step at the trim load of {trim_load:g} pF")
    largest = None
    for load in sorted(load for load in steps if load >= trim_load):
        missed = rows_missed(steps[load])
        if missed:
            return largest, (load, missed)
        largest = load
    return largest, None


def output_impedance(table):
    """Resistance (ohm) and capacitance at 2 MHz (F) of an output pin, from the impedance at the
    pin with the fixture's load on it, whose own admittance is taken away."""
    freq = np.asarray(table["frequency"], dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the impedance sweep needs two or more rising frequencies")
    if freq[0] > RESISTANCE_AT_HZ:
        raise MeasureError(f"the impedance sweep starts at {freq[0]:g} Hz, above {RESISTANCE_AT_HZ:g} Hz")
    load_ohm = _constant(table, "load_ohm")
    load_farad = _constant(table, "load_farad")
    impedance = np.asarray(table["zpin"])
    if load_ohm <= 0 or load_farad < 0 or np.any(impedance == 0):
        raise MeasureError("the impedance table needs a nonzero impedance and a positive load")
    admittance = 1 / impedance - 1 / load_ohm - 2j * np.pi * freq * load_farad
    resistance = 1 / admittance[0].real
    capacitance = value_at(freq, admittance.imag / (2 * np.pi * freq), CENTRE_HZ)
    if resistance <= 0 or capacitance <= 0:
        raise MeasureError("the pin's own admittance is no positive resistance and capacitance")
    return resistance, capacitance


def output_pole_hz(resistance, capacitance, load_ohm, load_farad):
    """The pole of an output pin with its load, from its resistance and capacitance."""
    return 1 / (2 * np.pi * (resistance * load_ohm / (resistance + load_ohm)) * (capacitance + load_farad))


def load_steps(folder):
    folder = Path(folder)
    return {load: loaded_response(wrdata.read(folder / f"positive_load{load:g}.txt"),
                                  wrdata.read(folder / f"image_load{load:g}.txt"), load) for load in LOADS_PF}


def load_figures(folder):
    """Figures at every load of an output_load run, the pin's impedance and DC level, and the
    largest load that holds the response rows."""
    folder = Path(folder)
    steps = load_steps(folder)
    result = {}
    for load, taken in steps.items():
        for name, value in taken.items():
            base, unit = name.rsplit("_", 1)
            result[f"{base}_load{load_name(load)}_{unit}"] = value
    table = wrdata.read(folder / "output_impedance.txt")
    resistance, capacitance = output_impedance(table)
    result["output_resistance_kohm"] = resistance / 1e3
    result["output_capacitance_ff"] = capacitance * 1e15
    result["output_pole_mhz"] = output_pole_hz(resistance, capacitance, _constant(table, "load_ohm"),
                                               _constant(table, "load_farad")) / 1e6
    result["output_cm_mv"] = _scalar(wrdata.read(folder / "output_level.txt"), "output_cm_mv")
    largest, failing = largest_load(steps)
    if largest is not None:
        result["largest_load_pf"] = largest
    if failing is not None:
        result["first_failing_load_pf"] = failing[0]
    return result


# input-referred noise

BOLTZMANN = 1.380649e-23
# the noise figure's standard source temperature
REFERENCE_KELVIN = 290.0
# the fixture's 1 kohm resistor between each mixer source and its pin
SOURCE_OHM = 1e3
SOURCE_RESISTORS = ("rsource_ip", "rsource_in", "rsource_qp", "rsource_qn")
# each channel's run refers its input noise to that channel's p source
NAMED_SOURCE = {"i": "rsource_ip", "q": "rsource_qp"}
# thermal noise is flat, so a named resistor's density may not vary more than this
SAME_SOURCE = 0.01


def input_noise(table, named, source_ohm=SOURCE_OHM):
    """Input-referred noise density (V/rtHz) of one channel, differential, at each frequency of a
    .noise run, and the temperature (K) that the source resistors' noise gives.

    The named resistor's share of the output noise over the gain from its source (onoise over
    inoise) is its own density, sqrt(4kTR). The channel's differential source is its two pin
    sources in series, and the filter's own noise is that source's noise times sqrt(F - 1), where
    the noise factor F is the output noise over the four source resistors' share of it.
    """
    total = np.asarray(table["onoise_spectrum"], dtype=float)
    referred = np.asarray(table["inoise_spectrum"], dtype=float)
    shares = {name: np.asarray(table[f"onoise_{name}"], dtype=float) for name in SOURCE_RESISTORS}
    if np.any(total <= 0) or np.any(referred <= 0) or any(np.any(share <= 0) for share in shares.values()):
        raise MeasureError("every noise density must be above zero")
    pin = shares[named] * referred / total
    if np.ptp(pin) > SAME_SOURCE * pin.mean():
        raise MeasureError(f"{named}'s own density varies with frequency, so it is not the named source's")
    factor = total ** 2 / sum(share ** 2 for share in shares.values())
    if np.any(factor <= 1):
        raise MeasureError("the output noise is no more than the source resistors' share of it")
    density = np.sqrt(2) * pin.mean() * np.sqrt(factor - 1)
    return density, pin.mean() ** 2 / (4 * BOLTZMANN * source_ohm)


def noise_figure_db(density, source_ohm=SOURCE_OHM):
    """Noise figure (dB) of an input-referred differential density against the channel's two pin
    sources in series at the standard temperature."""
    return 10 * np.log10(1 + np.asarray(density) ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * 2 * source_ohm))


def channel_noise(freq, density, low=CHANNEL_HZ[0], high=CHANNEL_HZ[1]):
    """The r.m.s. density over the channel, and its least and greatest."""
    freq = np.asarray(freq, dtype=float)
    mean = noise.integrated_rms(freq, density, low, high) / np.sqrt(high - low)
    band = (freq >= low) & (freq <= high)
    level = np.interp(np.concatenate(([low], freq[band], [high])), freq, density)
    return mean, level.min(), level.max()


def input_noise_figures(folder):
    """Input-referred density and noise figure of each channel of an input_noise run, and of the
    worse channel (the higher r.m.s. density over the channel)."""
    folder = Path(folder)
    result = {}
    for channel in ("i", "q"):
        table = wrdata.read(folder / f"input_noise_{channel}.txt")
        density, kelvin = input_noise(table, NAMED_SOURCE[channel])
        mean, least, greatest = channel_noise(table["frequency"], density)
        result[f"input_noise_{channel}_nv"] = mean * 1e9
        result[f"input_noise_least_{channel}_nv"] = least * 1e9
        result[f"input_noise_greatest_{channel}_nv"] = greatest * 1e9
        result[f"input_noise_2mhz_{channel}_nv"] = value_at(table["frequency"], density, CENTRE_HZ) * 1e9
        result[f"noise_figure_{channel}_db"] = float(noise_figure_db(mean))
        result[f"noise_figure_2mhz_{channel}_db"] = float(noise_figure_db(result[f"input_noise_2mhz_{channel}_nv"]
                                                                          / 1e9))
        result[f"source_temperature_{channel}_c"] = kelvin - 273.15
    worse = "i" if result["input_noise_i_nv"] >= result["input_noise_q_nv"] else "q"
    for name in ("input_noise", "input_noise_least", "input_noise_greatest", "input_noise_2mhz"):
        result[f"{name}_nv"] = result[f"{name}_{worse}_nv"]
    for name in ("noise_figure", "noise_figure_2mhz"):
        result[f"{name}_db"] = result[f"{name}_{worse}_db"]
    return result


# selectivity

# channel centres, the wanted one left out; negative ones are on the image side
SELECTIVITY_CHANNELS_MHZ = (-4, -3, -2, -1, 0, 1, 3, 4)
CHANNEL_WIDTH_HZ = 1e6


def signed_response(positive, image):
    """Frequency from the image sweep's top, negative, to the positive sweep's top, and the
    differential gain there. Both sweeps start at DC, where they must agree."""
    freq = _grid(positive["frequency"], image["frequency"])
    if freq[0] != 0:
        raise MeasureError("the selectivity sweeps must start at DC")
    positive_gain = differential_gain(positive["vi"], positive["vq"])
    image_gain = differential_gain(image["vi"], image["vq"])
    if abs(positive_gain[0] - image_gain[0]) > SAME_STEP * positive_gain[0]:
        raise MeasureError("the positive and image sweeps differ at DC")
    return np.concatenate((-freq[:0:-1], freq)), np.concatenate((image_gain[:0:-1], positive_gain))


def channel_rejection(freq, gain, centre, width=CHANNEL_WIDTH_HZ, reference=CENTRE_HZ):
    """Rejection (dB) of the channel of that width about centre against the gain at reference:
    the least attenuation over the channel, where it falls, and the attenuation at its centre."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(freq) != len(gain) or np.any(np.diff(freq) <= 0):
        raise MeasureError("selectivity needs a rising frequency and a gain at each")
    if np.any(gain <= 0):
        raise MeasureError("selectivity needs a gain above zero")
    low, high = centre - width / 2, centre + width / 2
    if freq[0] > low or freq[-1] < high or not freq[0] <= reference <= freq[-1]:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g} Hz and {reference:g} Hz")
    band = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[band], [high]))
    level = np.interp(grid, freq, gain)
    loudest = int(np.argmax(level))
    wanted = np.interp(reference, freq, gain)
    return (20 * np.log10(wanted / level[loudest]), float(grid[loudest]),
            20 * np.log10(wanted / np.interp(centre, freq, gain)))


def channel_name(centre_mhz):
    return f"m{-centre_mhz:g}" if centre_mhz < 0 else f"p{centre_mhz:g}" if centre_mhz > 0 else "0"


def selectivity_figures(folder):
    """Rejection of every channel beside the wanted one in a selectivity run."""
    folder = Path(folder)
    freq, gain = signed_response(wrdata.read(folder / "selectivity_positive.txt"),
                                 wrdata.read(folder / "selectivity_image.txt"))
    result = {"gain_2mhz_db": 20 * np.log10(np.interp(CENTRE_HZ, freq, gain))}
    for centre in SELECTIVITY_CHANNELS_MHZ:
        least, at, middle = channel_rejection(freq, gain, centre * 1e6)
        name = channel_name(centre)
        result[f"rejection_{name}_db"] = least
        result[f"rejection_{name}_at_mhz"] = at / 1e6
        result[f"rejection_centre_{name}_db"] = middle
    return result


# trim pin levels

TRIM_PINS = (0, 1, 2, 3)
UNITY_GAIN = -1.0
# A bit counts as fully on once its DAC gate line is within this of its level with the pin at vdd.
GATE_SETTLED_V = 1e-3


def switching_levels(vin, vout):
    """VIL, switching point and VIH of an inverter's transfer curve: the inputs where its gain
    first and last passes -1, and the input at which the output equals it."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 5 or len(vin) != len(vout) or np.any(np.diff(vin) <= 0):
        raise MeasureError("a transfer curve needs five or more rising input levels and an output at each")
    if not vout[0] > vout[-1]:
        raise MeasureError("the output rises with the input, so the curve is no inverter's")
    if vout[0] < 0.9 * vin[-1] or vout[-1] > 0.1 * vin[-1]:
        raise MeasureError("the output does not swing from rail to rail over the sweep")
    slope = np.gradient(vout, vin)
    steep = np.nonzero(slope < UNITY_GAIN)[0]
    if len(steep) == 0:
        raise MeasureError("the gain never reaches -1")
    first, last = steep[0], steep[-1]
    if first == 0 or last == len(vin) - 1:
        raise MeasureError("a unity-gain point lies at an end of the sweep")
    low = vin[first - 1] + (UNITY_GAIN - slope[first - 1]) / (slope[first] - slope[first - 1]) \
        * (vin[first] - vin[first - 1])
    high = vin[last] + (UNITY_GAIN - slope[last]) / (slope[last + 1] - slope[last]) * (vin[last + 1] - vin[last])
    difference = vout - vin
    crossing = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if len(crossing) != 1:
        raise MeasureError(f"the output meets the input {len(crossing)} times, not once")
    index = crossing[0]
    middle = vin[index] + difference[index] / (difference[index] - difference[index + 1]) \
        * (vin[index + 1] - vin[index])
    return low, middle, high


def gate_on_level(vin, gate, settled=GATE_SETTLED_V):
    """The least input from which the gate line stays within settled of its level at the top of
    the sweep."""
    vin = np.asarray(vin, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if len(vin) < 2 or len(vin) != len(gate) or np.any(np.diff(vin) <= 0):
        raise MeasureError("a gate line needs rising input levels and a level at each")
    if gate[0] > gate[-1] / 2:
        raise MeasureError("the gate line is not low with the pin at vss, so the bit does not switch")
    away = np.nonzero(np.abs(gate - gate[-1]) > settled)[0][-1]
    error = np.abs(gate[away:away + 2] - gate[-1]) - settled
    return vin[away] + error[0] / (error[0] - error[1]) * (vin[away + 1] - vin[away])


def trim_level_figures(folder):
    """Levels of every trim pin of a trim_levels run, and the worst of the four: the lowest VIL,
    the highest VIH and full-on level, the greatest input current at vss or vdd and the greatest
    capacitance."""
    folder = Path(folder)
    result = {}
    for pin in TRIM_PINS:
        table = wrdata.read(folder / f"trim_level{pin}.txt")
        low, middle, high = switching_levels(table["pin_v"], table["inverter_v"])
        result[f"trim{pin}_vil_v"] = low
        result[f"trim{pin}_switching_v"] = middle
        result[f"trim{pin}_vih_v"] = high
        result[f"trim{pin}_gate_on_v"] = gate_on_level(table["pin_v"], table["gate_v"])
        # A static pin sits at vss or vdd, so its current is read at the two ends of the sweep.
        result[f"trim{pin}_current_fa"] = max(abs(table["pin_a"][0]), abs(table["pin_a"][-1])) * 1e15
        admittance = _single_point(wrdata.read(folder / f"trim_admittance{pin}.txt"), 1e6)
        capacitance = admittance["pin_y"][0].imag / (2 * np.pi * admittance["frequency"][0])
        if capacitance <= 0:
            raise MeasureError(f"trim{pin} shows no input capacitance")
        result[f"trim{pin}_capacitance_ff"] = capacitance * 1e15
    for name, pick in (("vil_v", min), ("vih_v", max), ("gate_on_v", max), ("current_fa", max),
                       ("capacitance_ff", max)):
        result[f"trim_{name}"] = pick(result[f"trim{pin}_{name}"] for pin in TRIM_PINS)
    result["trim_switching_least_v"] = min(result[f"trim{pin}_switching_v"] for pin in TRIM_PINS)
    result["trim_switching_greatest_v"] = max(result[f"trim{pin}_switching_v"] for pin in TRIM_PINS)
    return result


# supply current by block

# the parts, each a column of the deck's table in A: the five blocks' vdd, the iref pin and the
# four input pins
SPLIT_PARTS = ("input", "int1", "int2", "output", "bias", "iref", "pins")
# the deck writes the transient from 0 to 5 us, and the last microsecond is averaged
SPLIT_WINDOW_S = (4e-6, 5e-6)
SPLIT_TOLERANCE_PCT = 0.1


def supply_split(table, window=SPLIT_WINDOW_S, tolerance=SPLIT_TOLERANCE_PCT):
    """Time average (uA) of every part over the window, their sum, the whole (vsupply and the
    mixer's common mode), and the sum's distance from the whole (%), which must be within
    tolerance."""
    time = np.asarray(table["time"], dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the supply record has too few points from {window[0]:g} to {window[1]:g} s")
    span = time[inside][-1] - time[inside][0]
    result = {}
    for name in (*SPLIT_PARTS, "supply"):
        result[f"{name}_ua"] = np.trapezoid(table[f"{name}_a"][inside], time[inside]) / span * 1e6
    result["parts_ua"] = sum(result[f"{name}_ua"] for name in SPLIT_PARTS)
    result["whole_ua"] = result["supply_ua"] + result["pins_ua"]
    if result["whole_ua"] <= 0:
        raise MeasureError("the whole supply current is not above zero")
    result["split_closure_pct"] = (result["parts_ua"] - result["whole_ua"]) / result["whole_ua"] * 100
    result["split_tolerance_pct"] = tolerance
    if abs(result["split_closure_pct"]) > tolerance:
        raise MeasureError(f"the parts sum to {result['parts_ua']:.3f} uA against a whole of "
                           f"{result['whole_ua']:.3f} uA ({result['split_closure_pct']:+.3f} %)")
    return result


def supply_split_figures(folder):
    return supply_split(wrdata.read(Path(folder) / "supply_split.txt"))


# trim steps

def trim_steps(centres):
    """The step in fc (%) from each code to the next, over the codes that both have a centre.

    centres is {code: fc}, and a code whose passband left the sweep is missing or None.
    """
    steps = {}
    for code, fc in centres.items():
        above = centres.get(code + 1)
        if fc is None or above is None:
            continue
        if fc <= 0 or above <= fc:
            raise MeasureError(f"fc does not rise from code {code} to code {code + 1}")
        steps[code] = (above / fc - 1) * 100
    if not steps:
        raise MeasureError("no two neighbouring codes have a centre")
    return steps


def _print_all(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def response_run(folder):
    _print_all(response_figures(folder))


def noise_run(folder):
    _print_all(noise_figures(folder))


def delay_run(folder):
    _print_all(delay_figures(folder))


def psrr_run(folder):
    _print_all(psrr_figures(folder))


def thd_level_run(folder):
    _print_all(thd_level_figures(folder))


def load_run(folder):
    _print_all(load_figures(folder))


def input_noise_run(folder):
    _print_all(input_noise_figures(folder))


def selectivity_run(folder):
    _print_all(selectivity_figures(folder))


def trim_levels_run(folder):
    _print_all(trim_level_figures(folder))


def supply_split_run(folder):
    _print_all(supply_split_figures(folder))


COMMANDS = {"response": response_run, "noise": noise_run, "delay": delay_run, "psrr": psrr_run,
            "thd_level": thd_level_run, "load": load_run, "input_noise": input_noise_run,
            "selectivity": selectivity_run, "trim_levels": trim_levels_run, "supply_split": supply_split_run}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        sys.exit(f"usage: python3 -m dhavala_iq.datasheet_figures {{{','.join(COMMANDS)}}} [RUN_FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit("datasheet_figures: no run folder (give one or set SIGNOFF_DIR)")
    try:
        COMMANDS[argv[1]](folder)
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"datasheet_figures {argv[1]}: {error}")
    except KeyError as error:
        sys.exit(f"datasheet_figures {argv[1]}: a table has no vector {error}")


if __name__ == "__main__":
    main(sys.argv)
