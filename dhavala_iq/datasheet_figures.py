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


COMMANDS = {"response": response_run, "noise": noise_run, "delay": delay_run, "psrr": psrr_run,
            "thd_level": thd_level_run}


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
