import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from dhavala_iq import post, wrdata
from tests.cases import make_cases as made
from tests.test_measure import CASES, ROOT

# ngspice's Boltzmann constant and its default 27 C
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15
FIGURE = re.compile(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)
BROKEN = re.compile(r"^\s*(error|warning)|failed|no such vector|not available", re.IGNORECASE)
INCLUDES = {"supply": "supply_measure.spice", "noise": "noise_measure.spice"}


def run_deck(deck, folder):
    """Problems and printed figures of a deck run in plain ngspice from folder."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the decks' measurements cannot run"
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if BROKEN.search(line)]
    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}")
    if "Simulation executed from .control section" not in result.stdout:
        problems.append("the control section did not run to its end")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return problems, figures


def figures_of(deck, folder):
    problems, figures = run_deck(deck, folder)
    assert not problems, "\n".join(problems)
    for name, values in figures.items():
        assert len(values) == 1, f"{name} printed {len(values)} times"
    return {name: values[0] for name, values in figures.items()}


def broken_copy(case, folder, dropped):
    """A copy of a case deck without the line that starts with dropped, including the bench's file by its full path."""
    text = (CASES / case).read_text().replace("../../benches/", f"{ROOT}/benches/")
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(dropped)]
    assert len(kept) == len(lines) - 1
    deck = folder / case
    deck.write_text("\n".join(kept) + "\n")
    return deck


# the benches measure through the includes that the case decks run

@pytest.mark.parametrize("bench", sorted(INCLUDES))
def test_bench_measures_only_through_its_include(bench):
    include = INCLUDES[bench]
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    assert f".include benches/{include}" in lines
    assert not [line for line in lines if re.match(r"\s*(meas|print|echo|wrdata)\b", line)]
    assert f".include ../../benches/{include}" in (CASES / f"{bench}_known.sp").read_text().splitlines()


# supply

def supply_expected():
    values = made.SUPPLY_KNOWN
    active_pins = sum(active for active, _ in values["pins_ua"].values())
    down_pins = sum(down for _, down in values["pins_ua"].values())
    return {
        "supply_ua": values["leak_ua"] + values["core_ua"] + values["iref_ua"] + active_pins,
        "powerdown_ua": values["leak_ua"] + down_pins,
        "iref_ua": values["iref_ua"],
        "iref_headroom_v": values["supply_v"] - values["iref_pin_v"],
        "mixer_cm_ua": active_pins,
    }


def test_supply_counts_vdd_the_reference_and_the_input_pins(tmp_path):
    figures = figures_of(CASES / "supply_known.sp", tmp_path)
    expected = supply_expected()
    # 211.5 uA from vdd with the reference, 23.8 uA into the pins, and 1.6 uA left in power-down
    assert expected["supply_ua"] == pytest.approx(235.3)
    assert expected["powerdown_ua"] == pytest.approx(1.6)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def test_supply_fails_without_the_common_mode_source(tmp_path):
    problems, figures = run_deck(broken_copy("supply_known.sp", tmp_path, "vcm "), tmp_path)
    assert problems
    assert "supply_ua" not in figures


# noise

def noise_expected():
    """Each channel's tone r.m.s. and output density, its resistors' thermal noise."""
    values = made.NOISE_KNOWN
    four_kt = 4 * BOLTZMANN * KELVIN
    source = values["source_ohm"]
    return {
        channel: {
            "tone_rms": values[f"tone_output{suffix}"] / math.sqrt(2),
            "density": math.sqrt(four_kt * (source * load / (source + load) + load)),
        }
        for channel, suffix, load in (("i", "", values["i_ohm"]), ("q", "_q", values["q_ohm"]))
    }


def test_noise_writes_each_channel_tone_rms_and_density(tmp_path):
    figures = figures_of(CASES / "noise_known.sp", tmp_path)
    expected = noise_expected()
    # a sine of 0.3 V peak is 0.2121 V r.m.s.
    assert expected["i"]["tone_rms"] == pytest.approx(0.212132, rel=1e-6)
    assert figures["tone_output_rms_v"] == pytest.approx(expected["i"]["tone_rms"], rel=1e-5)
    for channel, suffix in (("i", ""), ("q", "_q")):
        tone = wrdata.read(tmp_path / f"tone{suffix}.txt")
        assert np.allclose(tone["tone_rms"], expected[channel]["tone_rms"], rtol=1e-7, atol=0), channel
        spectrum = wrdata.read(tmp_path / f"noise_spectrum{suffix}.txt")
        assert len(spectrum["frequency"]) == 101
        assert (spectrum["frequency"][0], spectrum["frequency"][-1]) == (1.5e6, 2.5e6)
        assert np.allclose(spectrum["onoise_spectrum"], expected[channel]["density"], rtol=1e-4, atol=0), channel

    # the post then takes 1 MHz of that density against the tone
    taken = post.dynamic_range(tmp_path)
    for channel, values in expected.items():
        noise_rms = values["density"] * math.sqrt(1e6)
        assert taken[f"noise_rms_{channel}_uv"] == pytest.approx(noise_rms * 1e6, rel=1e-4)
        assert taken[f"dynamic_range_{channel}_db"] == pytest.approx(20 * np.log10(values["tone_rms"] / noise_rms),
                                                                     abs=1e-3)


def test_noise_fails_without_a_tone_level(tmp_path):
    problems, _ = run_deck(broken_copy("noise_known.sp", tmp_path, "set tone_output_q"), tmp_path)
    assert problems
    assert not (tmp_path / "tone_q.txt").exists()
