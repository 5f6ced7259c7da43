import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhavala_iq import corners, loop, model, noise, post, response, settle, spectrum, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def run_post(command, folder, module="dhavala_iq.post"):
    result = subprocess.run([sys.executable, "-m", module, command, str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# known state-space filter

def test_known_filter_image_rejection_within_half_db():
    code, figures, _ = run_post("ac", CASES / "trim_run")
    assert code == 0
    # code 6 is picked, whose w_u puts 2 MHz at 4 x 0.99 / 0.98 units
    analytic = model.analytic_image_rejection_db(4.0, np.sqrt(0.5), np.sqrt(0.5), np.sqrt(0.5), 4.0 * 0.99 / 0.98)
    assert abs(figures["image_rejection_db"] - analytic) < 0.5
    assert figures["image_rejection_db"] > 30


def test_ac_post_reports_the_trimmed_passband_and_the_table_ends():
    code, figures, _ = run_post("ac", CASES / "trim_run")
    assert code == 0
    # the deck kept code 6, at 1.980 MHz; code 0 sits at 1.616 MHz and code 15 at 2.525 MHz
    assert "trim_code" not in figures
    assert figures["fc_mhz"] == pytest.approx(2.0 * 0.98 / 0.99, rel=2e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(0.98 / 0.99, rel=5e-3)
    assert figures["fc_code0_mhz"] == pytest.approx(2.0 * 0.80 / 0.99, rel=2e-3)
    assert figures["fc_code15_mhz"] == pytest.approx(2.0 * 1.25 / 0.99, rel=2e-3)
    assert figures["bandwidth_code15_mhz"] == pytest.approx(1.25 / 0.99, rel=5e-3)


def test_trim_table_gives_every_code_and_the_nearest_is_six():
    centres, widths = post.trim_table(CASES / "trim_run")
    assert sorted(centres) == list(range(16))
    assert centres[6] == pytest.approx(2e6 * 0.98 / 0.99, rel=2e-3)
    assert widths[7] == pytest.approx(1e6 * 1.01 / 0.99, rel=5e-3)
    assert response.pick_trim(centres, 2e6) == 6


def test_ac_post_reads_power_at_2mhz_not_at_the_peak():
    # Q off quadrature by 7 degrees and an I share of 0.3; the peak sits at 2.05 MHz
    code, figures, error = run_post("ac", CASES / "skewed_ac_run")
    assert code == 0, error
    skewed = make_cases.SKEWED
    assert figures["fc_mhz"] == pytest.approx(skewed["centre"] / 1e6, abs=2e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(1.0, rel=5e-3)
    at_2mhz = 1 / (1 + ((2e6 - skewed["centre"]) / make_cases.UNEQUAL_HALF_WIDTH_HZ) ** 4)
    image = sum(abs(value) ** 2 for value in skewed["image"])
    assert figures["image_rejection_db"] == pytest.approx(10 * np.log10(at_2mhz / image), abs=0.005)


def test_ac_post_refuses_an_image_away_from_2mhz():
    code, figures, error = run_post("ac", CASES / "wrong_image_ac_run")
    assert code != 0
    assert "image_rejection_db" not in figures
    assert "2 MHz" in error


def test_ac_post_refuses_a_table_without_one_code(tmp_path):
    for source in (CASES / "skewed_ac_run").iterdir():
        (tmp_path / source.name).write_text(source.read_text())
    lines = (tmp_path / "positive.txt").read_text().splitlines()
    lines[5] = lines[5][:-len(" 5.00000000e+00")] + " 6.00000000e+00"
    (tmp_path / "positive.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("ac", tmp_path)
    assert code != 0
    assert "single trim code" in error


def test_flipped_shift_leaves_no_positive_passband():
    code, figures, error = run_post("ac", CASES / "trim_run_flipped")
    assert code != 0
    assert "edge lies outside the sweep" in error
    assert figures == {}


def test_flipped_shift_in_the_model():
    filt = model.with_k(model.architecture_filter(), -1)
    positive = response.output_power(*filt.outputs([2e6]))[0]
    image = response.output_power(*filt.outputs([2e6], image=True))[0]
    assert response.image_rejection_db(positive, image) == pytest.approx(-36.12, abs=0.05)


def test_model_matches_closed_form():
    filt = model.architecture_filter()
    positive = response.output_power(*filt.outputs([2e6]))[0]
    image = response.output_power(*filt.outputs([2e6], image=True))[0]
    closed = model.analytic_image_rejection_db(4.0, np.sqrt(0.5), np.sqrt(0.5), np.sqrt(0.5), 4.0)
    assert response.image_rejection_db(positive, image) == pytest.approx(closed, abs=1e-6)
    freq = np.linspace(0.5e6, 3.5e6, 3001)
    fc, bw, low, high = response.passband(freq, response.output_power(*filt.outputs(freq)))
    assert fc == pytest.approx(2e6, rel=1e-4)
    assert bw == pytest.approx(1e6, rel=1e-3)


# passband edges

def test_passband_edges_of_a_known_shape():
    freq = np.linspace(0, 10, 1001)
    power = 1 / (1 + ((freq - 6) / 1.5) ** 4)
    fc, bw, low, high = response.passband(freq, power)
    assert (fc, bw) == pytest.approx((6.0, 3.0), abs=2e-3)
    assert low < high


def test_passband_fails_without_an_edge():
    freq = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        response.passband(freq, 1 / (1 + (freq / 20) ** 2))


def test_image_rejection_sign():
    assert response.image_rejection_db(100.0, 1.0) == pytest.approx(20.0)
    assert response.image_rejection_db(1.0, 100.0) == pytest.approx(-20.0)


# worst-case picker

@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 33.0, "ss_cold": 27.5, "ff_hot": 30.1}
    ordered = {name: values[name] for name in order}
    assert corners.worst(ordered, "min") == ("ss_cold", 27.5)
    assert corners.worst(ordered, "max") == ("tt", 33.0)


def test_worst_corner_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        corners.worst({"tt": 1.0, "ss_cold": None}, "min")


def test_trim_pick_in_both_orders():
    assert response.pick_trim({3: 1.93, 4: 2.04}, 2.0) == 4
    assert response.pick_trim({4: 2.04, 3: 1.93}, 2.0) == 4
    assert response.pick_trim({5: 2.08, 4: None, 6: 1.95}, 2.0) == 6
    with pytest.raises(MeasureError):
        response.pick_trim({1: None}, 2.0)


# thd, envelope and noise

def test_thd_of_a_known_tone():
    table = wrdata.read(CASES / "tone_thd.txt")
    thd = spectrum.thd_db(table["time"], table["vi"], 2e6, cycles=8)
    assert thd == pytest.approx(10 * np.log10(1e-4 + 1e-5), abs=0.05)


def test_wake_settling_of_a_known_envelope():
    table = wrdata.read(CASES / "wake_envelope.txt")
    time = settle.settling_time(table["time"], table["vi"], table["vq"], release=1e-6, period=0.5e-6)
    assert time == pytest.approx(0.4e-6 * np.log(100), rel=0.03)


def test_wake_fails_when_still_moving():
    time = np.arange(0, 4e-6, 5e-9)
    ramp = time / 4e-6
    with pytest.raises(MeasureError):
        settle.settling_time(time, ramp * np.cos(4e6 * np.pi * time), ramp * np.sin(4e6 * np.pi * time),
                             release=0.5e-6, period=0.5e-6)


def test_integrated_noise_of_a_flat_density():
    table = wrdata.read(CASES / "flat_noise.txt")
    rms = noise.integrated_rms(table["frequency"], table["onoise_spectrum"], 1.5e6, 2.5e6)
    assert rms == pytest.approx(1e-3, rel=1e-6)
    assert noise.dynamic_range_db(1.0, rms) == pytest.approx(60.0)


def test_noise_band_outside_the_sweep_fails():
    table = wrdata.read(CASES / "flat_noise.txt")
    with pytest.raises(MeasureError):
        noise.integrated_rms(table["frequency"], table["onoise_spectrum"], 0.5e6, 2.5e6)


# broken inputs

@pytest.mark.parametrize("name", ["truncated", "not_a_number", "no_header", "nan", "empty"])
def test_garbled_tables_fail(name):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(CASES / "garbled" / f"{name}.txt")


def test_missing_table_fails():
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(CASES / "garbled" / "absent.txt")


def test_post_fails_on_a_missing_run_folder(tmp_path):
    code, figures, error = run_post("ac", tmp_path)
    assert code != 0
    assert figures == {}
    assert "positive.txt" in error


def test_post_fails_on_a_garbled_table(tmp_path):
    for source in (CASES / "trim_run").iterdir():
        (tmp_path / source.name).write_text(source.read_text())
    (tmp_path / "image.txt").write_text((CASES / "garbled" / "truncated.txt").read_text())
    code, figures, _ = run_post("ac", tmp_path)
    assert code != 0
    assert "image_rejection_db" not in figures


# envelope with an offset and an overshoot

def test_wake_settling_of_an_overshoot_on_an_offset():
    table = wrdata.read(CASES / "wake_overshoot.txt")
    values = make_cases.WAKE_OVERSHOOT
    period = 0.5e-6
    # a one-period average scales an exponential by sinh(x)/x, x = period / (2 tau)
    x = period / (2 * values["tau"])
    excess = (values["peak"] - 1) * np.sinh(x) / x
    expected = values["peak_time"] - values["release"] + values["tau"] * np.log(excess / 0.01)
    time = settle.settling_time(table["time"], table["vi"], table["vq"], release=values["release"], period=period)
    assert time == pytest.approx(expected, abs=15e-9)


# THD with a fifth and a ninth harmonic

def test_thd_of_a_tone_with_a_fifth_harmonic():
    table = wrdata.read(CASES / "tone_fifth.txt")
    expected = 10 * np.log10(sum(level ** 2 for level in make_cases.FIFTH_HARMONICS.values()))
    assert expected == pytest.approx(-39.8297, abs=1e-4)
    assert spectrum.thd_db(table["time"], table["vi"], 2e6, cycles=8) == pytest.approx(expected, abs=0.01)


# loop gain edge cases

def loop_twice_crossing():
    """First fall of the closed-form |T| through 1, by bisection in log f, and its margin."""
    low, high = 1e5, 2e6
    assert abs(make_cases.loop_twice_gain(low)) > 1 > abs(make_cases.loop_twice_gain(high))
    for _ in range(100):
        middle = np.sqrt(low * high)
        if abs(make_cases.loop_twice_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + np.degrees(np.angle(make_cases.loop_twice_gain(low))), low


def test_phase_margin_at_the_first_of_two_falls():
    table = wrdata.read(CASES / "loop_edge_run" / "loop_twice.txt")
    gain = loop.return_ratio(table["frequency"], table["z"])
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    assert len(falls) == 2
    margin, crossing = loop_twice_crossing()
    measured, at = loop.phase_margin_deg(table["frequency"], gain)
    assert measured == pytest.approx(margin, abs=0.2)
    assert at == pytest.approx(crossing, rel=0.01)


def test_lossy_top_that_passes_the_spread_check_fails():
    table = wrdata.read(CASES / "loop_edge_run" / "lossy_top.txt")
    admittance = 1 / table["z"]
    apparent = admittance / (2j * np.pi * table["frequency"])
    top = table["frequency"] >= table["frequency"][-1] / 2
    assert np.max(np.abs(apparent[top] / apparent[-1] - 1)) < 0.01
    with pytest.raises(MeasureError, match="loss 3.00%"):
        loop.return_ratio(table["frequency"], table["z"])


# trim pick on a tie

@pytest.mark.parametrize("reverse", [False, True])
def test_trim_tie_goes_to_the_lower_code(reverse):
    table = wrdata.read(CASES / "trim_tie.txt")
    pairs = list(zip(table["code"].astype(int), table["centre"]))
    if reverse:
        pairs.reverse()
    centres = dict(pairs)
    assert abs(centres[5] - 2e6) == abs(centres[6] - 2e6)
    assert response.pick_trim(centres, 2e6) == 5


# garbled values

def test_zero_or_negative_power_fails():
    table = wrdata.read(CASES / "garbled" / "zero_power.txt")
    power = response.output_power(table["vi"], table["vq"])
    negative = np.where(power == 0, -np.max(power), power)
    for values in (power, negative):
        with pytest.raises(MeasureError, match="positive"):
            response.passband(table["frequency"], values)


def test_zero_or_negative_image_power_fails():
    image = wrdata.read(CASES / "garbled" / "zero_image.txt")
    power = response.output_power(image["vi"], image["vq"])[0]
    for positive, negative in ((1.0, power), (power, 1.0), (1.0, -1.0), (-1.0, 1.0)):
        with pytest.raises(MeasureError):
            response.image_rejection_db(positive, negative)


def test_negative_noise_density_fails():
    table = wrdata.read(CASES / "garbled" / "negative_density.txt")
    with pytest.raises(MeasureError, match="negative"):
        noise.integrated_rms(table["frequency"], table["onoise_spectrum"], 1.5e6, 2.5e6)


@pytest.mark.parametrize("name", ["repeated_name", "header_only"])
def test_garbled_headers_fail(name):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(CASES / "garbled" / f"{name}.txt")


def test_trim_table_fails_on_a_code_with_no_power(tmp_path):
    for source in (CASES / "trim_run").iterdir():
        (tmp_path / source.name).write_text(source.read_text())
    table = wrdata.read(tmp_path / "positive_9.txt")
    wrdata.write(tmp_path / "positive_9.txt", {"frequency": table["frequency"], "vi": table["vi"] * 0,
                                              "vq": table["vq"] * 0})
    with pytest.raises(MeasureError, match="power must be positive"):
        post.trim_table(tmp_path)


# replica bias either side of its tolerance

def loop_run_with(tmp_path, *overlays):
    folder = tmp_path / "loop_run"
    shutil.copytree(CASES / "loop_run", folder)
    for source in overlays:
        shutil.copy(source, folder / source.name)
    return folder


@pytest.mark.parametrize("case, accepted", [("low_outside", False), ("low_inside", True),
                                            ("high_inside", True), ("high_outside", False)])
def test_replica_bias_tolerance_is_five_percent_either_way(tmp_path, case, accepted):
    folder = loop_run_with(tmp_path)
    shutil.copy(CASES / "replica_bias" / f"{case}.txt", folder / "replica_bias.txt")
    code, figures, error = run_post("loop", folder)
    ratio = make_cases.REPLICA_RATIOS[case]
    assert abs(ratio - 1) == pytest.approx(0.05, abs=0.011)
    if accepted:
        assert code == 0, error
        assert "phase_margin_deg" in figures
    else:
        assert code != 0
        assert f"{ratio:.3f} I0" in error
        assert "phase_margin_deg" not in figures


# worst loop at either end of the post's order

def test_least_phase_margin_when_the_first_loop_read_is_worst(tmp_path):
    from tests.test_bench_figures import expected_loop_margins, sensor_margin
    folder = loop_run_with(tmp_path, *(CASES / "loop_worst" / "sensor_ip").iterdir())
    code, figures, error = run_post("loop", folder)
    assert code == 0, error
    margin = sensor_margin(**dict(make_cases.SENSOR_LOOPS["ip"], cx=make_cases.LOOP_WORST_SENSOR_CX))
    others = expected_loop_margins()
    del others["sensor_ip"]
    assert margin < min(others.values()) - 5
    assert figures["phase_margin_sensor_ip_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


def test_least_phase_margin_when_the_last_loop_read_is_worst(tmp_path):
    from tests.test_bench_figures import expected_loop_margins, two_pole_margin
    folder = loop_run_with(tmp_path, CASES / "loop_worst" / "replica" / "loop_replica.txt")
    code, figures, error = run_post("loop", folder)
    assert code == 0, error
    margin = two_pole_margin(**make_cases.LOOP_WORST_REPLICA)[0]
    others = expected_loop_margins()
    del others["replica"]
    assert margin < min(others.values()) - 5
    assert figures["phase_margin_replica_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


# start-up worst at either end of the post's order

def startup_times(lines_by_case):
    """Settling into 2 % of I0 of each line, in us, from its start."""
    return {f"startup_{case}_{line}_us": tau * np.log(abs(deviation) / 0.02) * 1e6
            for case, lines in lines_by_case.items() for line, (_, deviation, tau) in lines.items()}


@pytest.mark.parametrize("ramp_worst", [False, True])
def test_startup_keeps_the_slowest_line_in_either_order(tmp_path, ramp_worst):
    folder = tmp_path / "startup_run"
    shutil.copytree(CASES / "startup_run", folder)
    lines = {case: dict(values) for case, values in make_cases.STARTUP.items()}
    if ramp_worst:
        shutil.copy(CASES / "startup_ramp_worst" / "startup_ramp.txt", folder / "startup_ramp.txt")
        lines["ramp"]["vbp"] = make_cases.STARTUP_RAMP_WORST_VBP
    code, figures, error = run_post("startup", folder)
    assert code == 0, error
    expected = startup_times(lines)
    slowest = max(expected, key=expected.get)
    assert slowest == ("startup_ramp_vbp_us" if ramp_worst else "startup_pd_vcasc_us")
    assert expected[slowest] > sorted(expected.values())[-2] + 0.04
    for name, microseconds in expected.items():
        assert figures[name] == pytest.approx(microseconds, abs=0.004), name
    assert figures["startup_us"] == pytest.approx(expected[slowest], abs=0.004)


@pytest.mark.parametrize("values", [{"tt": float("nan"), "ss_cold": 27.5}, {"tt": 27.5, "ss_cold": float("nan")}])
def test_worst_corner_refuses_a_nan_in_either_place(values):
    for sense in ("min", "max"):
        with pytest.raises(MeasureError, match="finite"):
            corners.worst(values, sense)
