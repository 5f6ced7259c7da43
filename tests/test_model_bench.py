import shutil
from pathlib import Path

import numpy as np
import pytest

from dhavala_iq import fit, model, model_bench, wrdata
from dhavala_iq.model_bench import BenchError
from dhavala_iq.response import MeasureError
from tests.cases import make_cases

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "model_bench_run"
GARBLED = CASES / "model_bench_garbled"
CENTRE = make_cases.MODEL_BENCH_CENTRE_HZ


def image_rejection(centre):
    """The closed form for the shifted Butterworth prototype at 2 MHz."""
    wu = 2 * np.pi * centre / 4
    return model.analytic_image_rejection_db(4.0, np.sqrt(0.5), np.sqrt(0.5), np.sqrt(0.5), 2 * np.pi * 2e6 / wu)


def noisy_prototype(noise, gain=(1.0, 1.0)):
    """The prototype at 2 MHz with flat output noise only. Its tone level puts exactly
    1 V of peak on each output of unit gain, so a channel's range is
    20 log10(gain / sqrt(2) / sqrt(noise x 1 MHz))."""
    filt = model.architecture_filter()
    filt.output.noise = noise
    filt.output.gain = gain
    return filt


# fc error

def test_fc_error_is_a_percentage_of_the_transistor_fc():
    assert model_bench.fc_error_pct(2.0e6, 2.04e6) == pytest.approx(100 * 0.04 / 2.04, rel=1e-12)
    assert model_bench.fc_error_pct(2.04e6, 2.0e6) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("model_fc, transistor_fc", [(2e6, 0.0), (0.0, 2e6), (-2e6, 2e6)])
def test_fc_error_needs_two_centres(model_fc, transistor_fc):
    with pytest.raises(MeasureError):
        model_bench.fc_error_pct(model_fc, transistor_fc)


# transistor tables

def test_transistor_figures_of_a_known_filter():
    fc, width, image = model_bench.transistor_figures(RUN, make_cases.MODEL_BENCH_CODE)
    assert fc == pytest.approx(CENTRE, rel=1e-6)
    assert width == pytest.approx(CENTRE / 2, rel=1e-4)
    # positive over image power: swapped, the sign turns
    assert image == pytest.approx(image_rejection(CENTRE), abs=1e-3)
    assert image > 30


@pytest.mark.parametrize("fault", sorted(make_cases.MODEL_BENCH_GARBLED))
def test_garbled_transistor_tables_fail(fault):
    with pytest.raises((MeasureError, wrdata.WrdataError)):
        model_bench.transistor_figures(GARBLED, make_cases.MODEL_BENCH_GARBLED[fault])


def test_missing_transistor_tables_fail(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        model_bench.transistor_figures(tmp_path, make_cases.MODEL_BENCH_CODE)


# dynamic range, the worse channel

@pytest.mark.parametrize("noise, worse", [((1e-12, 4e-12), "q"), ((4e-12, 1e-12), "i")])
def test_dynamic_range_takes_the_noisier_channel(noise, worse):
    filt = noisy_prototype(noise)
    ranges = model_bench.channel_ranges(filt)
    assert ranges["i"][1] == pytest.approx(np.sqrt(noise[0] * 1e6), rel=1e-9)
    assert ranges["q"][1] == pytest.approx(np.sqrt(noise[1] * 1e6), rel=1e-9)
    value, noise_rms = model_bench.dynamic_range_db(filt)
    assert value == pytest.approx(20 * np.log10(np.sqrt(0.5) / 2e-3), abs=1e-6)
    assert noise_rms == pytest.approx(2e-3, rel=1e-9)
    assert value == pytest.approx(ranges[worse][0], abs=1e-9)


@pytest.mark.parametrize("gain, worse", [((1.0, 0.5), "q"), ((0.5, 1.0), "i")])
def test_dynamic_range_takes_each_channels_own_tone(gain, worse):
    filt = noisy_prototype((1e-12, 1e-12), gain)
    value, noise_rms = model_bench.dynamic_range_db(filt)
    assert value == pytest.approx(20 * np.log10(0.5 * np.sqrt(0.5) / 1e-3), abs=1e-6)
    assert noise_rms == pytest.approx(1e-3, rel=1e-9)
    assert value == pytest.approx(model_bench.channel_ranges(filt)[worse][0], abs=1e-9)


def test_dynamic_range_without_noise_fails():
    with pytest.raises(MeasureError):
        model_bench.dynamic_range_db(model.architecture_filter())


# every printed figure

@pytest.mark.parametrize("residuals", [(0.002, 0.011), (0.011, 0.002)])
def test_bench_figures_of_known_model_and_tables(residuals):
    chosen = noisy_prototype((1e-12, 4e-12))
    fits = {code: fit.Fit(chosen, residual) for code, residual in zip((3, 4), residuals)}
    figures = model_bench.bench_figures(make_cases.MODEL_BENCH_CODE, chosen, fits, RUN)
    expected = {"model_trim_code": make_cases.MODEL_BENCH_CODE,
                "fc_error_pct": 100 * (CENTRE - 2e6) / CENTRE,
                "model_fc_mhz": 2.0,
                "transistor_fc_mhz": CENTRE / 1e6,
                "model_bandwidth_mhz": 1.0,
                "transistor_bandwidth_mhz": CENTRE / 2e6,
                "model_image_rejection_db": image_rejection(2e6),
                "transistor_image_rejection_db": image_rejection(CENTRE),
                "model_noise_rms_uv": 2000.0,
                "model_dynamic_range_db": 20 * np.log10(np.sqrt(0.5) / 2e-3),
                "model_fit_residual_pct": 1.1}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


def test_bench_figures_without_the_filter_tables_fail(tmp_path):
    chosen = noisy_prototype((1e-12, 1e-12))
    with pytest.raises(wrdata.WrdataError):
        model_bench.bench_figures(3, chosen, {3: fit.Fit(chosen, 0.001)}, tmp_path)


# trim pick

@pytest.mark.parametrize("centres, picked", [((1.95e6, 2.03e6), 4), ((2.03e6, 1.95e6), 3)])
def test_pick_takes_the_model_centre_nearest_2_mhz(centres, picked):
    fits = {code: fit.Fit(model.architecture_filter(centre=centre), 0.0) for code, centre in zip((3, 4), centres)}
    found, code = model_bench.pick(fits)
    assert code == picked
    assert found[3] == pytest.approx(centres[0], rel=1e-9)


def test_pick_skips_a_code_without_a_passband():
    fits = {3: fit.Fit(model.architecture_filter(centre=3.4e6), 0.0),
            4: fit.Fit(model.architecture_filter(centre=2.2e6), 0.0)}
    found, code = model_bench.pick(fits)
    assert found[3] is None and code == 4


# code groups and the parallel runs

def test_code_groups_cover_every_code_once():
    groups = model_bench.code_groups(range(16))
    assert groups == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    assert model_bench.code_groups([5]) == [[5]]
    assert sorted(sum(model_bench.code_groups(range(7)), [])) == list(range(7))


def test_no_codes_fail():
    with pytest.raises(BenchError):
        model_bench.code_groups([])


DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nset wr_vecnames\nop\nwrdata out.txt v(b)\n.endc\n.end\n"


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def test_parallel_decks_all_run(tmp_path, ngspice):
    folders = [tmp_path / name for name in ("one", "two")]
    for folder in folders:
        folder.mkdir()
    model_bench.simulate([(folder, "divider", DIVIDER) for folder in folders])
    for folder in folders:
        assert wrdata.read(folder / "out.txt")["v(b)"][0] == pytest.approx(0.75, rel=1e-9)


def test_one_failed_deck_fails_the_runs(tmp_path, ngspice):
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    broken = DIVIDER.replace("r2 b 0 3k", "r2 b 0 3k\nx1 a b missing_cell")
    with pytest.raises(BenchError, match="bad/divider"):
        model_bench.simulate([(good, "divider", DIVIDER), (bad, "divider", broken)])
    assert (good / "out.txt").is_file()


def test_lost_starting_points_fail(tmp_path, ngspice):
    (tmp_path / "point.sp").write_text("* reloaded circuit\n")
    (tmp_path / "point.spice").write_text(".ic v(b) = 0.75\n")
    with pytest.raises(BenchError, match="nodeset"):
        model_bench.simulate([(tmp_path, "divider", DIVIDER)])
