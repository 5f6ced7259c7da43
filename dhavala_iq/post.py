"""Figures of the benches, computed from the tables each deck writes.

Run from the project root as a bench's post step:
    python3 -m dhavala_iq.post ac [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Every figure is printed as
"name = value"; any missing or unreadable table stops the run with an error.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import corners, loop, noise, response, settle, spectrum, wrdata
from .response import EdgeOutside, MeasureError

CENTRE_TARGET_HZ = 2.0e6
CODES = range(16)
PD_RELEASE_S = 1e-6
SUPPLY_ON_V = 1.62
STARTUP_TAIL_S = 0.5e-6
STEP_S = 0.5e-6
CM_TOLERANCE = 0.01
REPLICA_BIAS_TOLERANCE = 0.05
SENSOR_HALVES = ("ip", "in", "qp", "qn")
G_NODES = ("g1_ip", "g1_in", "g1_qp", "g1_qn", "g2_ip", "g2_in", "g2_qp", "g2_qn")
COMMON_MODE_PAIRS = {
    "int1": {"int1_i": ("g1_ip", "g1_in"), "int1_q": ("g1_qp", "g1_qn")},
    "int2": {"int2_i": ("g2_ip", "g2_in"), "int2_q": ("g2_qp", "g2_qn")},
}


def _print(name, value):
    print(f"{name} = {value:.6g}")


def trim_table(folder):
    """Centre and bandwidth of every code's positive response in a trim table run."""
    centres, widths = {}, {}
    for code in CODES:
        table = wrdata.read(folder / f"positive_{code}.txt")
        power = response.output_power(table["vi"], table["vq"])
        try:
            fc, bw, _, _ = response.passband(table["frequency"], power)
        except EdgeOutside:
            fc = bw = None
        centres[code], widths[code] = fc, bw
    return centres, widths


def trimmed_code(table):
    """The code that the deck's trim search left on the pins, from its code column."""
    codes = np.unique(np.ravel(table["code"]))
    if len(codes) != 1 or codes[0] not in CODES:
        raise MeasureError(f"the positive table holds no single trim code ({codes})")
    return int(codes[0])


def ac(folder):
    positive = wrdata.read(folder / "positive.txt")
    image = wrdata.read(folder / "image.txt")
    trimmed_code(positive)
    frequency = positive["frequency"]
    at = np.argmin(abs(frequency - CENTRE_TARGET_HZ))
    if abs(frequency[at] - CENTRE_TARGET_HZ) > 1.0:
        raise MeasureError("the positive sweep has no 2 MHz point")
    if len(image["frequency"]) != 1 or abs(image["frequency"][0] - CENTRE_TARGET_HZ) > 1.0:
        raise MeasureError("the image table is not one point at 2 MHz")
    power = response.output_power(positive["vi"], positive["vq"])
    fc, bandwidth, _, _ = response.passband(frequency, power)
    power_image = response.output_power(image["vi"][0], image["vq"][0])

    _print("fc_mhz", fc / 1e6)
    _print("bandwidth_mhz", bandwidth / 1e6)
    _print("image_rejection_db", response.image_rejection_db(power[at], power_image))
    for end in (0, 15):
        table = wrdata.read(folder / f"positive_code{end}.txt")
        try:
            fc, bandwidth, _, _ = response.passband(table["frequency"],
                                                    response.output_power(table["vi"], table["vq"]))
        except EdgeOutside as error:
            print(f"code {end}: {error}, so no centre or bandwidth is printed for it")
            continue
        _print(f"fc_code{end}_mhz", fc / 1e6)
        _print(f"bandwidth_code{end}_mhz", bandwidth / 1e6)


def dynamic_range(folder):
    """Tone, noise and dynamic range of each output channel, and the worse channel's range."""
    figures = {}
    for channel, suffix in (("i", ""), ("q", "_q")):
        spectrum_table = wrdata.read(folder / f"noise_spectrum{suffix}.txt")
        tone = wrdata.read(folder / f"tone{suffix}.txt")
        tone_rms = _constant(tone, "tone_rms")
        noise_rms = noise.integrated_rms(spectrum_table["frequency"], spectrum_table["onoise_spectrum"],
                                         1.5e6, 2.5e6)
        figures[f"noise_rms_{channel}_uv"] = noise_rms * 1e6
        figures[f"dynamic_range_{channel}_db"] = noise.dynamic_range_db(tone_rms, noise_rms)
    channels = {channel: figures[f"dynamic_range_{channel}_db"] for channel in ("i", "q")}
    figures["dynamic_range_db"] = corners.worst(channels, "min")[1]
    return figures


def noise_range(folder):
    for name, value in dynamic_range(folder).items():
        _print(name, value)


def thd_channels(folder):
    table = wrdata.read(folder / "thd.txt")
    figures = {f"thd_{channel}_db": spectrum.thd_db(table["time"], table[f"v{channel}"], CENTRE_TARGET_HZ, cycles=6)
               for channel in ("i", "q")}
    figures["thd_db"] = corners.worst(figures, "max")[1]
    return figures


def thd(folder):
    for name, value in thd_channels(folder).items():
        _print(name, value)


def wake(folder):
    period = 1 / CENTRE_TARGET_HZ
    times = {}
    for level in ("small", "half"):
        table = wrdata.read(folder / f"wake_{level}.txt")
        times[level] = settle.settling_time(table["time"], table["vi"], table["vq"],
                                            release=PD_RELEASE_S, period=period)
        _print(f"wake_{level}_us", times[level] * 1e6)
    _print("wake_us", corners.worst(times, "max")[1] * 1e6)

    table = wrdata.read(folder / "wake_ramp.txt")
    start = settle.supply_reached(table["time"], table["supply_level"], SUPPLY_ON_V)
    try:
        seconds = settle.settling_time(table["time"], table["vi"], table["vq"],
                                       release=start, period=period)
    except MeasureError as error:
        raise MeasureError(f"wake after the supply ramp: {error}") from None
    _print("wake_ramp_us", seconds * 1e6)


def startup(folder):
    times = {}
    for case in ("ramp", "pd"):
        table = wrdata.read(folder / f"startup_{case}.txt")
        time = table["time"]
        if case == "ramp":
            start = settle.supply_reached(time, table["supply_level"], SUPPLY_ON_V)
        else:
            start = settle.crossing_time(time, table["pd_level"], table["pd_level"].max() / 2, rising=False)
        unit = table["vbp_current"][time >= time[-1] - STARTUP_TAIL_S].mean()
        for line in ("vbp", "vcasc"):
            seconds = settle.line_settling_time(time, table[f"{line}_current"], start,
                                                tail=STARTUP_TAIL_S, scale=unit)
            _print(f"startup_{case}_{line}_us", seconds * 1e6)
            times[f"{case}_{line}"] = seconds
    _print("startup_us", corners.worst(times, "max")[1] * 1e6)


def _margin(name, freq, gain, margins):
    margin, crossing = loop.phase_margin_deg(freq, gain)
    _print(f"phase_margin_{name}_deg", margin)
    _print(f"unity_{name}_mhz", crossing / 1e6)
    margins[name] = margin


def _constant(table, name):
    """The one value of a vector that wrdata repeats along its plot's scale."""
    values = np.ravel(table[name])
    if len(values) == 0 or np.ptp(values) > 1e-12 * abs(values[0]):
        raise MeasureError(f"{name} should hold one value")
    return float(values[0])


def _scalar(table, name):
    values = np.ravel(table[name])
    if len(values) != 1:
        raise MeasureError(f"{name} should be one value, not {len(values)}")
    return float(values[0])


def loops(folder):
    margins = {}
    for half in SENSOR_HALVES:
        driven_g = wrdata.read(folder / f"loop_sensor_{half}.txt")
        driven_x = wrdata.read(folder / f"loop_sensor_x_{half}.txt")
        gm = _scalar(wrdata.read(folder / f"sensor_gm_{half}.txt"), "gm")
        freq = driven_g["frequency"]
        if len(freq) != len(driven_x["frequency"]) or np.any(freq != driven_x["frequency"]):
            raise MeasureError(f"sensor {half}: the two injections have different sweeps")
        gain = loop.shunt_return_ratio(freq, (driven_g["z"], driven_g["zx"]),
                                       (driven_x["zg"], driven_x["zx"]), gm)
        _margin(f"sensor_{half}", freq, gain, margins)

    for node in G_NODES:
        table = wrdata.read(folder / f"loop_{node}.txt")
        _margin(node, table["frequency"], loop.return_ratio(table["frequency"], table["z"]), margins)

    bias = wrdata.read(folder / "replica_bias.txt")
    unit, shunt = _scalar(bias, "unit_current"), _scalar(bias, "shunt_current")
    if _scalar(bias, "boost_level") < _scalar(bias, "supply_level") / 2:
        raise MeasureError("the replica's boost was off when its loop was measured")
    if abs(shunt / unit - 1) > REPLICA_BIAS_TOLERANCE:
        raise MeasureError(f"the replica's shunt carried {shunt / unit:.3f} I0, not I0")
    table = wrdata.read(folder / "loop_replica.txt")
    _margin("replica", table["frequency"], loop.return_ratio(table["frequency"], table["z"]), margins)
    _print("phase_margin_deg", corners.worst(margins, "min")[1])

    for integrator, pairs in COMMON_MODE_PAIRS.items():
        times = {}
        for pair, (positive, negative) in pairs.items():
            table = wrdata.read(folder / f"cm_{pair}.txt")
            common = (table[positive] + table[negative]) / 2
            times[pair] = settle.step_settling_time(table["time"], common, STEP_S, tolerance=CM_TOLERANCE)
            _print(f"cm_decay_{pair}_us", times[pair] * 1e6)
        _print(f"cm_decay_{integrator}_us", corners.worst(times, "max")[1] * 1e6)


COMMANDS = {"ac": ac, "noise": noise_range, "thd": thd, "wake": wake, "startup": startup,
            "loop": loops}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        sys.exit(f"usage: python3 -m dhavala_iq.post {{{','.join(COMMANDS)}}} [RUN_FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit("post: no run folder (give one or set SIGNOFF_DIR)")
    try:
        COMMANDS[argv[1]](folder)
    except (MeasureError, wrdata.WrdataError) as error:
        sys.exit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
