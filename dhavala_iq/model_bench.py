"""The model bench: fit the model from block runs, then hold it against the whole filter.

Run by signoff as a command bench, from the project root, with $SIGNOFF_DIR,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST set:
    python3 -m dhavala_iq.model_bench
It exits non-zero when a simulation or a fit fails.
"""

import json
import os
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import corners, fit, noise, response, wrdata
from .post import CENTRE_TARGET_HZ, CODES
from .response import MeasureError

SWEEP = np.linspace(0.5e6, 3.5e6, 301)
NOISE_BAND = (1.5e6, 2.5e6)
# the block runs go in this many ngspice processes at once, one group of codes each
GROUPS = 4
POINT_TOLERANCE_HZ = 1.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(RuntimeError):
    pass


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def _run_folder(folder, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))
    return folder


def _deck(title, header, netlist, body, controls=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += body
    if controls:
        lines += [".control"] + list(controls) + [".endc"]
    return "\n".join(lines) + "\n"


def _trim_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim_source{bit} 0 {level}")
    return lines


def _codes(codes):
    return f"set codes = ( {' '.join(str(code) for code in codes)} )"


def code_groups(codes, count=GROUPS):
    """Consecutive codes in count groups as even as they go, e.g. 16 codes in 4 groups of 4."""
    codes = list(codes)
    if not codes:
        raise BenchError("no codes to run")
    edges = np.linspace(0, len(codes), min(count, len(codes)) + 1).round().astype(int)
    return [codes[start:end] for start, end in zip(edges, edges[1:])]


def _start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    except OSError as error:
        log.close()
        raise BenchError(f"{folder.name}/{name}: ngspice did not start ({error})") from None
    return process, log


def _failure(folder, name, returncode):
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith("error") or "fatal" in line.lower()]
    if returncode != 0 or errors:
        return f"{folder.name}/{name}: ngspice failed ({returncode}): {' | '.join(errors[:3])}"
    # Without its .nodeset lines every later solve starts from scratch again, slowly and silently.
    point = folder / "point.spice"
    if (folder / "point.sp").is_file():
        starts = point.read_text(errors="replace").splitlines() if point.is_file() else []
        if not any(line.startswith(".nodeset ") for line in starts) or any(line.startswith(".ic ") for line in starts):
            return f"{folder.name}/{name}: point.spice holds no .nodeset lines, so the starting points were lost"
    return None


def simulate(decks):
    """Run every (folder, name, text) deck at once, each in its own folder; any ngspice
    error in any of them fails the bench."""
    running = []
    try:
        for folder, name, text in decks:
            running.append((folder, name, *_start(folder, name, text)))
        failures = []
        for folder, name, process, log in running:
            returncode = process.wait()
            log.close()
            failure = _failure(folder, name, returncode)
            if failure:
                failures.append(failure)
        if failures:
            raise BenchError("; ".join(failures))
    finally:
        for _, _, process, log in running:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()


def block_deck(folder, header, netlist, root, codes, with_noise=False):
    """The block runs of some codes, and the copy of their circuit that each later
    operating point is loaded into with its starting point."""
    body = _trim_sources(0) + [f".include {root}/benches/model/blocks.spice"]
    if not with_noise:
        body.append(f".include {root}/benches/model/quiet.spice")
    point = _deck("model block runs from a starting point", header, netlist, body + [".include point.spice"])
    (folder / "point.sp").write_text(point + ".end\n")
    (folder / "point.spice").unlink(missing_ok=True)
    controls = [_codes(codes)] + (["set with_noise"] if with_noise else [])
    text = _deck("model block runs", header, netlist, body, controls)
    text += f".include {root}/benches/model/runs.spice\n.end\n"
    return folder, "noise" if with_noise else "blocks", text


def filter_deck(folder, header, netlist, root, code):
    body = [f".include {root}/benches/fixture.spice"]
    text = _deck("whole filter ac at the model's code", header, netlist, body, [_codes([code])])
    text += f".include {root}/benches/trim_table.spice\n.end\n"
    return folder, "filter", text


def passband(freq, vi, vq):
    return response.passband(freq, response.output_power(vi, vq))


def model_figures(model):
    fc, width, _, _ = passband(SWEEP, *model.outputs(SWEEP))
    positive = response.output_power(*model.outputs([CENTRE_TARGET_HZ]))[0]
    image = response.output_power(*model.outputs([CENTRE_TARGET_HZ], image=True))[0]
    return fc, width, response.image_rejection_db(positive, image)


def transistor_figures(folder, code):
    """Centre, bandwidth and 2 MHz image rejection of the whole filter's tables at a code."""
    positive = wrdata.read(folder / f"positive_{code}.txt")
    image = wrdata.read(folder / f"image_{code}.txt")
    frequency = positive["frequency"]
    at = np.argmin(abs(frequency - CENTRE_TARGET_HZ))
    if abs(frequency[at] - CENTRE_TARGET_HZ) > POINT_TOLERANCE_HZ:
        raise MeasureError(f"positive_{code}: the sweep has no 2 MHz point")
    if len(image["frequency"]) != 1 or abs(image["frequency"][0] - CENTRE_TARGET_HZ) > POINT_TOLERANCE_HZ:
        raise MeasureError(f"image_{code}: not one point at 2 MHz")
    fc, width, _, _ = passband(frequency, positive["vi"], positive["vq"])
    power_positive = response.output_power(positive["vi"][at], positive["vq"][at])
    power_image = response.output_power(image["vi"][0], image["vq"][0])
    return fc, width, response.image_rejection_db(power_positive, power_image)


def channel_ranges(model):
    """Dynamic range (dB) and output noise (V rms) of the I and Q channels, each against
    its own share of the tone that swings the most driven shunt by half its I0."""
    band = np.linspace(*NOISE_BAND, 101)
    amplitude = model.tone_amplitude(CENTRE_TARGET_HZ)
    tone = model.outputs([CENTRE_TARGET_HZ])
    ranges = {}
    for channel, name in enumerate(("i", "q")):
        noise_rms = np.sqrt(np.trapezoid(model.noise_density(band, channel=channel), band))
        tone_rms = amplitude * abs(tone[channel][0]) / np.sqrt(2)
        ranges[name] = (noise.dynamic_range_db(tone_rms, noise_rms), noise_rms)
    return ranges


def dynamic_range_db(model):
    """The worse channel's dynamic range and that channel's noise, as the noise bench takes it."""
    ranges = channel_ranges(model)
    channel, worst = corners.worst({name: values[0] for name, values in ranges.items()}, "min")
    return worst, ranges[channel][1]


def fc_error_pct(model_fc, transistor_fc):
    if model_fc <= 0 or transistor_fc <= 0:
        raise MeasureError("fc error needs two centre frequencies above zero")
    return 100 * abs(model_fc - transistor_fc) / transistor_fc


def pick(fits):
    centres = {}
    for code, result in fits.items():
        try:
            centres[code] = model_figures(result.filter)[0]
        except MeasureError:
            centres[code] = None
    return centres, response.pick_trim(centres, CENTRE_TARGET_HZ)


def bench_figures(code, chosen, fits, filter_folder):
    """Every printed figure: the chosen model against the whole filter's tables at its code."""
    model_fc, model_width, model_image = model_figures(chosen)
    fc, width, image = transistor_figures(filter_folder, code)
    model_range, model_noise = dynamic_range_db(chosen)
    return {"model_trim_code": code,
            "fc_error_pct": fc_error_pct(model_fc, fc),
            "model_fc_mhz": model_fc / 1e6,
            "transistor_fc_mhz": fc / 1e6,
            "model_bandwidth_mhz": model_width / 1e6,
            "transistor_bandwidth_mhz": width / 1e6,
            "model_image_rejection_db": model_image,
            "transistor_image_rejection_db": image,
            "model_noise_rms_uv": model_noise * 1e6,
            "model_dynamic_range_db": model_range,
            "model_fit_residual_pct": 100 * max(result.residual for result in fits.values())}


def run():
    folder, header, netlist = _environment()
    root = Path.cwd().resolve()

    # block runs, a group of codes to each ngspice
    decks, places = [], {}
    for group in code_groups(CODES):
        place = _run_folder(folder / f"codes_{group[0]}_{group[-1]}", root)
        decks.append(block_deck(place, header, netlist, root, group))
        places.update({code: place for code in group})
    simulate(decks)
    fits = {code: fit.fit_code(places[code], code) for code in CODES}
    centres, code = pick(fits)

    # noise runs and the whole filter at the chosen code, side by side
    noise_folder = _run_folder(folder / "noise", root)
    filter_folder = _run_folder(folder / "filter", root)
    simulate([block_deck(noise_folder, header, netlist, root, [code], with_noise=True),
              filter_deck(filter_folder, header, netlist, root, code)])
    chosen = fit.add_noise(fits[code], noise_folder, code, np.linspace(*NOISE_BAND, 21))

    for name, value in bench_figures(code, chosen.filter, fits, filter_folder).items():
        print(f"{name} = {value:.6g}")

    record = {"code": code,
              "centres_hz": {str(key): value for key, value in centres.items()},
              "filters": {str(key): asdict(result.filter) for key, result in fits.items()},
              "chosen": asdict(chosen.filter)}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))


def main():
    try:
        run()
    except (BenchError, MeasureError, wrdata.WrdataError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
