import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dhavala_iq import datasheet_figures as figures
from dhavala_iq import model, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases as made
from tests.test_datasheet import datasheet_script, is_png, response_run
from tests.test_measure import CASES, run_post

ROOT = Path(__file__).resolve().parent.parent
ROOT_HALF = np.sqrt(0.5)


def run(command, folder):
    return run_post(command, folder, module="dhavala_iq.datasheet_figures")


def copy_case(name, folder):
    shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
    return folder


def butterworth_gain(freq, centre):
    """The shifted prototype's gain, a Butterworth of cutoff centre / 4 about the centre."""
    return ROOT_HALF / np.sqrt(1 + ((freq - centre) / (centre / 4)) ** 4)


# output load

def test_load_figures_of_a_known_run():
    code, printed, error = run("load", CASES / "output_load_run")
    assert code == 0, error
    for load in figures.LOADS_PF:
        name = figures.load_name(load)
        centre = made.load_centre(load)
        scale = made.LOAD_STAGE_GAIN / (1 + made.LOAD_GAIN_PER_PF * load)
        assert printed[f"fc_load{name}_mhz"] == pytest.approx(centre / 1e6, abs=1e-3), load
        assert printed[f"bandwidth_load{name}_mhz"] == pytest.approx(centre / 2e6, rel=5e-3), load
        assert printed[f"image_rejection_load{name}_db"] == pytest.approx(
            model.analytic_image_rejection_db(4.0, ROOT_HALF, ROOT_HALF, ROOT_HALF, 2e6 / (centre / 4)), abs=0.01)
        assert printed[f"gain_2mhz_load{name}_db"] == pytest.approx(
            20 * np.log10(scale * butterworth_gain(2e6, centre)), abs=0.01), load
    assert printed["largest_load_pf"] == 4
    assert printed["first_failing_load_pf"] == 5


def test_load_figures_read_the_pin_without_its_load():
    code, printed, error = run("load", CASES / "output_load_run")
    assert code == 0, error
    pin = made.OUTPUT_PIN
    assert printed["output_resistance_kohm"] == pytest.approx(pin["resistance"] / 1e3, rel=1e-5)
    assert printed["output_capacitance_ff"] == pytest.approx(pin["capacitance"] * 1e15, rel=1e-3)
    parallel = pin["resistance"] * pin["load_ohm"] / (pin["resistance"] + pin["load_ohm"])
    pole = 1 / (2 * np.pi * parallel * (pin["capacitance"] + pin["load_farad"]))
    assert printed["output_pole_mhz"] == pytest.approx(pole / 1e6, rel=1e-3)
    assert printed["output_cm_mv"] == made.OUTPUT_LEVEL_MV


def steps_with(misses):
    """Steps at every load that hold the rows but for the misses, {load: {row: value}}."""
    steps = {load: {"fc_mhz": 2.0, "bandwidth_mhz": 1.0, "image_rejection_db": 35.0} for load in figures.LOADS_PF}
    for load, (name, value) in misses.items():
        steps[load][name] = value
    return steps


def test_largest_load_stops_at_the_first_miss_above_the_trim_load():
    steps = steps_with({3: ("bandwidth_mhz", 1.11), 7: ("fc_mhz", 1.89), 0.5: ("fc_mhz", 2.2)})
    assert figures.largest_load(steps) == (2.5, (3, ["bandwidth_mhz"]))
    steps = steps_with({7: ("fc_mhz", 1.89), 3: ("image_rejection_db", 24.9)})
    assert figures.largest_load(steps) == (2.5, (3, ["image_rejection_db"]))
    assert figures.largest_load(steps_with({})) == (10, None)


def test_largest_load_is_none_when_the_trim_load_misses():
    assert figures.largest_load(steps_with({1: ("fc_mhz", 1.899)})) == (None, (1, ["fc_mhz"]))


def test_largest_load_needs_the_trim_load():
    steps = steps_with({})
    del steps[1]
    with pytest.raises(MeasureError, match="trim load"):
        figures.largest_load(steps)


def test_rows_hold_at_their_limits():
    assert figures.rows_missed({"fc_mhz": 1.9, "bandwidth_mhz": 1.1, "image_rejection_db": 25.0}) == []
    assert figures.rows_missed({"fc_mhz": 2.101, "bandwidth_mhz": 0.899, "image_rejection_db": 24.99}) == [
        "fc_mhz", "bandwidth_mhz", "image_rejection_db"]


def test_output_impedance_of_a_pin_twice_as_resistive():
    freq = np.logspace(3, 7, 41)
    s = 2j * np.pi * freq
    total = 1 / (1 / 36e3 + s * 80e-15 + 1 / 100e3 + s * 1e-12)
    resistance, capacitance = figures.output_impedance(
        {"frequency": freq, "zpin": total, "load_ohm": np.full(41, 100e3), "load_farad": np.full(41, 1e-12)})
    assert resistance == pytest.approx(36e3, rel=1e-5)
    assert capacitance == pytest.approx(80e-15, rel=1e-3)


def test_output_impedance_needs_a_low_first_frequency():
    freq = np.logspace(5, 7, 21)
    table = {"frequency": freq, "zpin": np.full(21, 15e3 + 0j), "load_ohm": np.full(21, 100e3),
             "load_farad": np.full(21, 1e-12)}
    with pytest.raises(MeasureError, match="starts at"):
        figures.output_impedance(table)


def test_load_figures_refuse_a_table_of_another_load(tmp_path):
    copy_case("output_load_run", tmp_path)
    (tmp_path / "positive_load2.txt").write_text((tmp_path / "positive_load3.txt").read_text())
    code, printed, error = run("load", tmp_path)
    assert code != 0
    assert "another load" in error
    assert not printed


def test_load_figures_fail_without_the_impedance(tmp_path):
    copy_case("output_load_run", tmp_path)
    (tmp_path / "output_impedance.txt").unlink()
    code, printed, error = run("load", tmp_path)
    assert code != 0
    assert "output_impedance.txt" in error
    assert "output_resistance_kohm" not in printed


def test_load_figures_fail_on_a_garbled_step(tmp_path):
    copy_case("output_load_run", tmp_path)
    lines = (tmp_path / "image_load5.txt").read_text().splitlines()
    (tmp_path / "image_load5.txt").write_text("\n".join(lines[:60] + [lines[60][:35]] + lines[61:]) + "\n")
    code, printed, _ = run("load", tmp_path)
    assert code != 0
    assert not printed


# input-referred noise

def channel_rms(scale):
    low, high = scale * made.INPUT_NOISE["low"], scale * made.INPUT_NOISE["high"]
    return np.sqrt((low ** 2 + low * high + high ** 2) / 3)


def noise_figure(density):
    return 10 * np.log10(1 + density ** 2 / (4 * 1.380649e-23 * 290 * 2e3))


def test_input_noise_of_a_known_run():
    code, printed, error = run("input_noise", CASES / "input_noise_run")
    assert code == 0, error
    scale = made.INPUT_NOISE["q_over_i"]
    assert printed["input_noise_i_nv"] == pytest.approx(channel_rms(1.0) * 1e9, rel=1e-4)
    assert printed["input_noise_least_i_nv"] == pytest.approx(600.0, rel=1e-6)
    assert printed["input_noise_greatest_i_nv"] == pytest.approx(900.0, rel=1e-6)
    assert printed["input_noise_2mhz_i_nv"] == pytest.approx(750.0, rel=1e-6)
    assert printed["source_temperature_i_c"] == pytest.approx(27.0, abs=1e-3)
    # Q is the worse channel of this case
    assert printed["input_noise_nv"] == pytest.approx(channel_rms(scale) * 1e9, rel=1e-4)
    assert printed["input_noise_2mhz_nv"] == pytest.approx(750.0 * scale, rel=1e-6)
    assert printed["noise_figure_2mhz_db"] == pytest.approx(noise_figure(750e-9 * scale), abs=1e-3)
    assert printed["noise_figure_db"] == pytest.approx(noise_figure(channel_rms(scale)), abs=1e-3)


def test_input_noise_takes_the_worse_channel_either_way():
    code, printed, error = run("input_noise", CASES / "input_noise_run_i_worse")
    assert code == 0, error
    assert printed["input_noise_q_nv"] == pytest.approx(channel_rms(0.9) * 1e9, rel=1e-4)
    assert printed["input_noise_nv"] == pytest.approx(channel_rms(1.0) * 1e9, rel=1e-4)
    assert printed["input_noise_greatest_nv"] == pytest.approx(900.0, rel=1e-6)


def test_noise_figure_of_a_source_as_noisy_as_the_reference():
    # a density equal to the 2 kohm source's own at 290 K doubles the noise
    source = np.sqrt(4 * 1.380649e-23 * 290 * 2e3)
    assert figures.noise_figure_db(source) == pytest.approx(10 * np.log10(2), abs=1e-9)


def noise_table(folder, channel="i"):
    return wrdata.read(copy_case("input_noise_run", folder) / f"input_noise_{channel}.txt")


def test_input_noise_refuses_a_resistor_that_is_not_the_named_source(tmp_path):
    table = noise_table(tmp_path)
    with pytest.raises(MeasureError, match="varies"):
        figures.input_noise(table, "rsource_qp")


def test_input_noise_refuses_less_noise_than_the_sources(tmp_path):
    table = noise_table(tmp_path)
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    table["onoise_spectrum"] = 0.5 * np.sqrt(sum(table[f"onoise_{name}"] ** 2 for name in figures.SOURCE_RESISTORS))
    table["inoise_spectrum"] = table["onoise_spectrum"] / gain
    with pytest.raises(MeasureError, match="no more than"):
        figures.input_noise(table, "rsource_ip")


def test_input_noise_refuses_a_zero_share(tmp_path):
    table = noise_table(tmp_path)
    table["onoise_rsource_qn"][40] = 0.0
    with pytest.raises(MeasureError, match="above zero"):
        figures.input_noise(table, "rsource_ip")


def test_input_noise_fails_without_a_share(tmp_path):
    table = noise_table(tmp_path, "q")
    del table["onoise_rsource_in"]
    wrdata.write(tmp_path / "input_noise_q.txt", table)
    code, printed, error = run("input_noise", tmp_path)
    assert code != 0
    assert "onoise_rsource_in" in error
    assert not printed


def test_input_noise_fails_without_a_channel(tmp_path):
    copy_case("input_noise_run", tmp_path)
    (tmp_path / "input_noise_q.txt").unlink()
    code, printed, error = run("input_noise", tmp_path)
    assert code != 0
    assert "input_noise_q.txt" in error
    assert "input_noise_nv" not in printed


# selectivity

def butterworth_rejection(distance):
    return 10 * np.log10(1 + (distance / 0.5e6) ** 4)


@pytest.mark.parametrize("centre, nearest", [(-4, -3.5), (-3, -2.5), (-2, -1.5), (-1, -0.5), (0, 0.5), (1, 1.5),
                                             (3, 2.5), (4, 3.5)])
def test_selectivity_of_the_shifted_prototype(centre, nearest):
    taken = figures.selectivity_figures(CASES / "selectivity_run")
    name = figures.channel_name(centre)
    assert taken[f"rejection_{name}_db"] == pytest.approx(butterworth_rejection(abs(nearest * 1e6 - 2e6)), abs=1e-3)
    assert taken[f"rejection_{name}_at_mhz"] == pytest.approx(nearest)
    assert taken[f"rejection_centre_{name}_db"] == pytest.approx(butterworth_rejection(abs(centre * 1e6 - 2e6)),
                                                                 abs=1e-3)


def test_selectivity_post_reads_the_image_side_at_negative_frequency():
    code, printed, error = run("selectivity", CASES / "selectivity_run")
    assert code == 0, error
    assert printed["gain_2mhz_db"] == pytest.approx(20 * np.log10(made.LOAD_STAGE_GAIN * ROOT_HALF), abs=1e-3)
    # +1 MHz is 1 MHz from the centre and -1 MHz is 3 MHz from it
    assert printed["rejection_centre_p1_db"] == pytest.approx(10 * np.log10(17), abs=1e-3)
    assert printed["rejection_centre_m1_db"] == pytest.approx(10 * np.log10(1 + 6 ** 4), abs=1e-3)


def test_channel_rejection_finds_a_peak_inside_the_channel():
    freq = np.linspace(-5e6, 5e6, 1001)
    gain = np.full(len(freq), 1e-3)
    gain[np.argmin(abs(freq - 2e6))] = 0.1
    gain[np.argmin(abs(freq + 3.8e6))] = 0.01
    least, at, middle = figures.channel_rejection(freq, gain, -4e6)
    assert (least, at, middle) == (pytest.approx(20.0), pytest.approx(-3.8e6), pytest.approx(40.0))


def test_channel_rejection_needs_the_channel_in_the_sweep():
    freq = np.linspace(0, 4.2e6, 421)
    with pytest.raises(MeasureError, match="does not cover"):
        figures.channel_rejection(freq, np.ones(len(freq)), 4e6)


def test_selectivity_refuses_sweeps_that_differ_at_dc(tmp_path):
    copy_case("selectivity_run", tmp_path)
    table = wrdata.read(tmp_path / "selectivity_image.txt")
    table["vi"][0] *= 1.01
    wrdata.write(tmp_path / "selectivity_image.txt", table)
    code, printed, error = run("selectivity", tmp_path)
    assert code != 0
    assert "differ at DC" in error
    assert not printed


def test_selectivity_refuses_sweeps_that_start_above_dc(tmp_path):
    copy_case("selectivity_run", tmp_path)
    for name in ("positive", "image"):
        table = wrdata.read(tmp_path / f"selectivity_{name}.txt")
        wrdata.write(tmp_path / f"selectivity_{name}.txt", {key: value[1:] for key, value in table.items()})
    code, _, error = run("selectivity", tmp_path)
    assert code != 0
    assert "start at DC" in error


def test_selectivity_fails_without_the_image_sweep(tmp_path):
    copy_case("selectivity_run", tmp_path)
    (tmp_path / "selectivity_image.txt").unlink()
    code, printed, error = run("selectivity", tmp_path)
    assert code != 0
    assert "selectivity_image.txt" in error
    assert not printed


# trim pin levels

def inverter_levels(switch):
    """VIL, switching point and VIH of the case's tanh inverter."""
    supply, width = made.TRIM_LEVEL_SUPPLY, made.TRIM_WIDTH_V
    offset = width * np.arccosh(np.sqrt(supply / (2 * width)))
    low, high = 0.0, supply
    for _ in range(60):
        middle = (low + high) / 2
        if supply / 2 * (1 - np.tanh((middle - switch) / width)) > middle:
            low = middle
        else:
            high = middle
    return switch - offset, (low + high) / 2, switch + offset


@pytest.mark.parametrize("case, order", [("trim_levels_run", (0, 1, 2, 3)),
                                         ("trim_levels_run_reversed", (3, 2, 1, 0))])
def test_trim_levels_of_known_inverters(case, order):
    code, printed, error = run("trim_levels", CASES / case)
    assert code == 0, error
    for pin, source in enumerate(order):
        low, middle, high = inverter_levels(made.TRIM_SWITCH_V[source])
        assert printed[f"trim{pin}_vil_v"] == pytest.approx(low, abs=2e-3)
        assert printed[f"trim{pin}_switching_v"] == pytest.approx(middle, abs=1e-4)
        assert printed[f"trim{pin}_vih_v"] == pytest.approx(high, abs=2e-3)
        on = made.TRIM_GATE_START_V[source] + made.TRIM_GATE["tau"] * np.log(made.TRIM_GATE["level"] / 1e-3)
        assert printed[f"trim{pin}_gate_on_v"] == pytest.approx(on, abs=1e-3)
        assert printed[f"trim{pin}_capacitance_ff"] == pytest.approx(made.TRIM_CAPACITANCE_F[source] * 1e15, rel=1e-6)
    # the worst of the four, wherever it sits
    assert printed["trim_vil_v"] == pytest.approx(inverter_levels(0.70)[0], abs=2e-3)
    assert printed["trim_vih_v"] == pytest.approx(inverter_levels(0.76)[2], abs=2e-3)
    assert printed["trim_gate_on_v"] == pytest.approx(0.80 + 0.05 * np.log(630), abs=1e-3)
    assert printed["trim_current_fa"] == pytest.approx(3.0, rel=1e-6)
    assert printed["trim_capacitance_ff"] == pytest.approx(11.0, rel=1e-6)
    assert printed["trim_switching_least_v"] == pytest.approx(inverter_levels(0.70)[1], abs=1e-4)
    assert printed["trim_switching_greatest_v"] == pytest.approx(inverter_levels(0.76)[1], abs=1e-4)


def tanh_curve(switch=0.9, supply=1.8, width=0.05):
    level = np.linspace(0, supply, 181)
    return level, supply / 2 * (1 - np.tanh((level - switch) / width))


def test_switching_levels_refuse_a_buffer():
    level, inverter = tanh_curve()
    with pytest.raises(MeasureError, match="no inverter"):
        figures.switching_levels(level, inverter[::-1])


def test_switching_levels_refuse_a_curve_short_of_the_rails():
    level, inverter = tanh_curve()
    with pytest.raises(MeasureError, match="rail to rail"):
        figures.switching_levels(level, 0.5 * inverter + 0.45)


def test_switching_levels_refuse_a_curve_without_gain():
    level = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasureError, match="never reaches"):
        figures.switching_levels(level, 1.7 - 0.9 * level)


def test_gate_on_level_refuses_a_gate_that_never_switches():
    level = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasureError, match="does not switch"):
        figures.gate_on_level(level, np.full(len(level), 0.63))


def test_trim_levels_fail_without_an_admittance(tmp_path):
    copy_case("trim_levels_run", tmp_path)
    (tmp_path / "trim_admittance2.txt").unlink()
    code, printed, error = run("trim_levels", tmp_path)
    assert code != 0
    assert "trim_admittance2.txt" in error
    assert "trim_vil_v" not in printed


def test_trim_levels_fail_on_a_garbled_sweep(tmp_path):
    copy_case("trim_levels_run", tmp_path)
    lines = (tmp_path / "trim_level3.txt").read_text().splitlines()
    (tmp_path / "trim_level3.txt").write_text("\n".join(lines[:90] + [lines[90].replace("e", "x", 1)] + lines[91:]))
    code, printed, _ = run("trim_levels", tmp_path)
    assert code != 0
    assert not printed


# supply current by block

def test_supply_split_of_a_known_record():
    code, printed, error = run("supply_split", CASES / "supply_split_run")
    assert code == 0, error
    for part, value in made.SPLIT_UA.items():
        assert printed[f"{part}_ua"] == pytest.approx(value, abs=1e-6), part
    assert printed["whole_ua"] == pytest.approx(sum(made.SPLIT_UA.values()), abs=1e-6)
    assert printed["parts_ua"] == pytest.approx(printed["whole_ua"], abs=1e-6)
    assert abs(printed["split_closure_pct"]) < 1e-6
    assert printed["split_tolerance_pct"] == figures.SPLIT_TOLERANCE_PCT


def test_supply_split_fails_when_the_parts_miss_the_whole(tmp_path):
    made.supply_split_run(tmp_path, supply_error_ua=1.0)
    code, printed, error = run("supply_split", tmp_path)
    assert code != 0
    assert "277.500" in error
    assert not printed


def test_supply_split_fails_without_a_block(tmp_path):
    table = wrdata.read(copy_case("supply_split_run", tmp_path) / "supply_split.txt")
    del table["int2_a"]
    wrdata.write(tmp_path / "supply_split.txt", table)
    code, printed, error = run("supply_split", tmp_path)
    assert code != 0
    assert "int2_a" in error
    assert not printed


def test_supply_split_refuses_a_short_record(tmp_path):
    table = wrdata.read(copy_case("supply_split_run", tmp_path) / "supply_split.txt")
    short = {name: values[table["time"] <= 4.05e-6] for name, values in table.items()}
    with pytest.raises(MeasureError, match="too few points"):
        figures.supply_split(short)


# the metered top of the supply split bench

SPLIT_DECK = ROOT / "benches" / "datasheet_supply_split.sp"


def spice_lines(text):
    """The deck's element and control lines, comments and blank lines dropped."""
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def subcircuit(lines, name):
    start = next(index for index, line in enumerate(lines) if line[:2] == [".subckt", name])
    stop = next(index for index, line in enumerate(lines) if line[0] == ".ends" and index > start)
    return lines[start], lines[start + 1:stop]


def test_the_metered_top_is_the_top_with_meters():
    _, top = subcircuit(spice_lines((ROOT / "cells" / "dhavala_iq.spice").read_text()), "dhavala_iq")
    header, metered = subcircuit(spice_lines(SPLIT_DECK.read_text()), "dhavala_iq_metered")
    top_header, _ = subcircuit(spice_lines((ROOT / "cells" / "dhavala_iq.spice").read_text()), "dhavala_iq")
    assert header[2:] == top_header[2:]

    meters = {line[2]: line for line in metered if line[0].startswith("v")}
    assert all(line[1] == "vdd" and line[3] == "0" for line in meters.values())
    instances = [line for line in metered if line[0].startswith("x")]
    assert len(meters) == len(instances)

    # every block's vdd is a node of its own, fed by its own meter
    fed = [line[1] for line in instances]
    assert sorted(fed) == sorted(meters)
    plain = [[line[0], "vdd", *line[2:]] for line in instances]
    assert plain == [line for line in top if line[0].startswith("x")]
    assert len(metered) == len(top) + len(meters)


def test_the_split_bench_holds_the_fixture_around_the_metered_top():
    fixture = spice_lines((ROOT / "benches" / "fixture.spice").read_text())
    deck = spice_lines(SPLIT_DECK.read_text())
    _, metered = subcircuit(deck, "dhavala_iq_metered")
    outside = [line for line in deck if line not in metered]
    expected = []
    for line in fixture:
        if line[0] == ".include":
            continue
        if line[0] == "xdut":
            line = [*line[:-1], "dhavala_iq_metered"]
        expected.append(line)
    assert [line for line in outside if line in expected] == expected
    assert len([line for line in outside if line[0] == "xdut"]) == 1


# trim steps

def test_trim_steps_of_known_centres():
    steps = figures.trim_steps({0: 1.0, 1: 1.1, 2: 1.21, 3: None, 4: 1.5, 5: 1.65})
    assert steps == {0: pytest.approx(10.0), 1: pytest.approx(10.0), 4: pytest.approx(10.0)}


def test_trim_steps_refuse_a_falling_table():
    with pytest.raises(MeasureError, match="does not rise"):
        figures.trim_steps({0: 1.2, 1: 1.1})


def test_trim_steps_need_two_neighbours():
    with pytest.raises(MeasureError, match="no two"):
        figures.trim_steps({0: 1.2, 2: 1.4, 3: None})


# sections of doc/datasheet.py on generated runs

SECTIONS = ("trim_step", "load", "selectivity", "input_noise", "pins", "supply_split")
BLOCKS = ("trim step", "output load", "selectivity", "input noise", "trim pins", "supply split")


def section_runs(root, script, load_slopes=(0.02e6, 0.01e6, 0.005e6)):
    """Runs of the new benches at every corner; the fc of each corner falls with the load at its own
    slope, and the response runs keep codes 7, 6 and 8."""
    writers = {"output_load": None, "input_noise": made.input_noise_run, "selectivity": made.selectivity_run,
               "trim_levels": made.trim_levels_run, "supply_split": made.supply_split_run}
    for corner, slope, kept in zip(script.CORNERS, load_slopes, (7, 6, 8)):
        for bench, writer in writers.items():
            folder = root / bench / "spec" / bench / corner
            if writer is None:
                made.output_load_run(folder, per_pf=slope)
            else:
                writer(folder)
        folder = root / "response" / "spec" / "response" / corner
        folder.mkdir(parents=True)
        response_run(folder, kept)
    return root


def sections_script(tmp_path, monkeypatch, **runs):
    script = datasheet_script()
    monkeypatch.setattr(script, "RUNS", section_runs(tmp_path / "runs", script, **runs))
    monkeypatch.setattr(script, "DATASHEET", tmp_path / "datasheet.md")
    shutil.copy(ROOT / "doc" / "datasheet.md", script.DATASHEET)
    return script


def block_text(path, name):
    found = re.search(r"<!-- " + re.escape(name) + r": generated by [^\n]*-->\n(.*?)<!-- end of " + re.escape(name),
                      path.read_text(), re.DOTALL)
    assert found, name
    return found.group(1)


def row_figures(text, first, column):
    """The tt / ss_cold / ff_hot figures of one cell of the table row that starts with first."""
    row = next(line for line in text.splitlines() if line.startswith(f"| {first} |"))
    return [float(value) for value in row.split("|")[column + 1].split("/")]


def test_every_section_is_in_the_default_list():
    script = datasheet_script()
    assert set(SECTIONS) <= set(script.PLOTS)
    assert {script.SECTIONS[name][0] for name in SECTIONS} == set(BLOCKS)


def test_sections_are_written_from_generated_runs(tmp_path, monkeypatch):
    script = sections_script(tmp_path, monkeypatch)
    assert script.main([*SECTIONS, "--out", str(tmp_path / "out")]) == 0
    assert is_png(tmp_path / "out" / "selectivity.png")

    # code c of the response runs is centred at 2 (0.79 + 0.03 c) MHz
    step = block_text(script.DATASHEET, "trim step")
    assert f"up to {0.03 / 0.79 * 100:.1f} % at the bottom" in step
    assert f"by {0.03 / 1.21 * 100:.1f} % near its top" in step
    # beside codes 7, 6 and 8 the least step is 8 to 9 and the greatest 5 to 6
    assert f"a step is {0.03 / 1.03 * 100:.1f} to {0.03 / 0.94 * 100:.1f} %" in step
    assert f"within about half of that, {0.03 / 0.94 * 50:.1f} %" in step

    # tt's fc falls fastest and leaves 1.9 MHz at 5 pF
    load = block_text(script.DATASHEET, "output load")
    assert "up to 4 pF on each pin" in load
    assert re.search(r"At 5 pF the run misses at tt \(fc 1\.89\d\)\.", load)
    assert row_figures(load, "**1**", 1) == pytest.approx([1.97, 1.98, 1.985], abs=1e-3)
    assert row_figures(load, "**1**", 2) == pytest.approx([0.985, 0.99, 0.9925], rel=5e-3)
    assert "| output resistance (kohm) | 18.00 | 18.00 | 18.00 |" in load

    selectivity = block_text(script.DATASHEET, "selectivity")
    assert "| +1 | 0.5 to 1.5 | lower adjacent | 3.0 / 3.0 / 3.0 | 12.3 / 12.3 / 12.3 |" in selectivity

    noise = block_text(script.DATASHEET, "input noise")
    assert f"| input noise density at 2 MHz (nV/rtHz) | {825:.0f} | {825:.0f} | {825:.0f} |" in noise

    pins = block_text(script.DATASHEET, "trim pins")
    assert f"below {inverter_levels(0.70)[0]:.2f} V reads as 0" in pins
    assert f"above {0.80 + 0.05 * np.log(630):.2f} V reads as 1" in pins

    split = block_text(script.DATASHEET, "supply split")
    assert "| vi_input, from vdd | 34.0 | 12.3 |" in split
    assert "| whole, from vsupply and the mixer's common mode | 276.5 | 100.0 |" in split


def test_the_largest_load_is_the_least_of_the_corners_either_way(tmp_path, monkeypatch):
    script = sections_script(tmp_path, monkeypatch, load_slopes=(0.005e6, 0.01e6, 0.02e6))
    assert script.main(["load"]) == 0
    load = block_text(script.DATASHEET, "output load")
    assert "up to 4 pF on each pin" in load
    assert re.search(r"At 5 pF the run misses at ff_hot \(fc 1\.89\d\)\.", load)


def test_a_section_fails_without_a_corner_and_leaves_its_block(tmp_path, monkeypatch, capsys):
    script = sections_script(tmp_path, monkeypatch)
    shutil.rmtree(script.RUNS / "input_noise" / "spec" / "input_noise" / "ss_cold")
    before = block_text(script.DATASHEET, "input noise")
    assert script.main(["input_noise", "supply_split"]) == 1
    assert "input_noise/spec/input_noise/ss_cold" in capsys.readouterr().err
    assert block_text(script.DATASHEET, "input noise") == before
    assert "276.5" in block_text(script.DATASHEET, "supply split")


def test_the_trim_step_fails_without_a_response_run(tmp_path, monkeypatch, capsys):
    script = sections_script(tmp_path, monkeypatch)
    (script.RUNS / "response" / "spec" / "response" / "ff_hot" / "positive_9.txt").unlink()
    assert script.main(["trim_step"]) == 1
    assert "positive_9.txt" in capsys.readouterr().err
