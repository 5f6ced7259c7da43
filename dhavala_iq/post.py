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

from . import loop, noise, response, settle, spectrum, wrdata
from .response import MeasureError

CENTRE_TARGET_HZ = 2.0e6
CODES = range(16)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def trim_search(folder):
    """Centre and bandwidth of every code's positive response, and the chosen code."""
    centres, widths = {}, {}
    for code in CODES:
        table = wrdata.read(folder / f"positive_{code}.txt")
        power = response.output_power(table["vi"], table["vq"])
        try:
            fc, bw, _, _ = response.passband(table["frequency"], power)
        except MeasureError:
            fc = bw = None
        centres[code], widths[code] = fc, bw
    return centres, widths, response.pick_trim(centres, CENTRE_TARGET_HZ)


def ac(folder):
    centres, widths, code = trim_search(folder)
    positive = wrdata.read(folder / f"positive_{code}.txt")
    image = wrdata.read(folder / f"image_{code}.txt")
    frequency = positive["frequency"]
    at = np.argmin(abs(frequency - CENTRE_TARGET_HZ))
    if abs(frequency[at] - CENTRE_TARGET_HZ) > 1.0:
        raise MeasureError("the positive sweep has no 2 MHz point")
    if abs(image["frequency"][0] - CENTRE_TARGET_HZ) > 1.0:
        raise MeasureError("the image table is not at 2 MHz")
    power_positive = response.output_power(positive["vi"][at], positive["vq"][at])
    power_image = response.output_power(image["vi"][0], image["vq"][0])

    _print("fc_mhz", centres[code] / 1e6)
    _print("bandwidth_mhz", widths[code] / 1e6)
    _print("image_rejection_db", response.image_rejection_db(power_positive, power_image))
    _print("trim_code", code)
    for end in (0, 15):
        if centres[end] is not None:
            _print(f"fc_code{end}_mhz", centres[end] / 1e6)
            _print(f"bandwidth_code{end}_mhz", widths[end] / 1e6)


def noise_range(folder):
    spectrum_table = wrdata.read(folder / "noise_spectrum.txt")
    tone = wrdata.read(folder / "tone.txt")
    tone_rms = float(np.ravel(tone["tone_rms"])[0])
    noise_rms = noise.integrated_rms(spectrum_table["frequency"], spectrum_table["onoise_spectrum"],
                                     1.5e6, 2.5e6)
    _print("noise_rms_uv", noise_rms * 1e6)
    _print("dynamic_range_db", noise.dynamic_range_db(tone_rms, noise_rms))


def thd(folder):
    table = wrdata.read(folder / "thd.txt")
    _print("thd_db", spectrum.thd_db(table["time"], table["vi"], CENTRE_TARGET_HZ, cycles=6))


def wake(folder):
    table = wrdata.read(folder / "wake.txt")
    seconds = settle.settling_time(table["time"], table["vi"], table["vq"],
                                   release=1e-6, period=1 / CENTRE_TARGET_HZ)
    _print("wake_us", seconds * 1e6)


def startup(folder):
    worst = 0.0
    for case, start in (("ramp", 1e-6), ("pd", 1e-6)):
        table = wrdata.read(folder / f"startup_{case}.txt")
        for line in ("vsg", "vcasc"):
            seconds = settle.line_settling_time(table["time"], table[line], start)
            _print(f"startup_{case}_{line}_us", seconds * 1e6)
            worst = max(worst, seconds)
    _print("startup_us", worst * 1e6)


def loops(folder):
    margins = {}
    for name in ("sensor_ip", "sensor_in", "sensor_qp", "sensor_qn", "first_ip", "second_qn"):
        table = wrdata.read(folder / f"loop_{name}.txt")
        gain = loop.return_ratio(table["frequency"], table["z"])
        margin, crossing = loop.phase_margin_deg(table["frequency"], gain)
        _print(f"phase_margin_{name}_deg", margin)
        _print(f"unity_{name}_mhz", crossing / 1e6)
        margins[name] = margin
    _print("phase_margin_deg", min(margins.values()))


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
