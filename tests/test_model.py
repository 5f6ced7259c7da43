import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dhavala_iq import fit, model, records, response, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases

CASES = Path(__file__).resolve().parent / "cases"


# one complex integrator

def single_integrator(wu, k, d):
    half = model.prototype_half(wu, k, d, 0.0)
    return model.Filter(model.Integrator(half, replace(half)), model.Integrator(half, replace(half)))


def test_complex_integrator_pole_sits_at_k_wu():
    wu, k, d = 2 * np.pi * 0.5e6, 4.0, 0.7
    filt = single_integrator(wu, k, d)
    poles = filt.poles()
    expected = wu * (-d + 1j * k)
    assert np.min(abs(poles - expected)) < 1e-9 * wu
    assert np.min(abs(poles - np.conj(expected))) < 1e-9 * wu
    assert model.complex_pole(filt.first.i, filt.first.q) == pytest.approx(expected)


def test_complex_integrator_passes_positive_tones_only():
    wu, k, d = 2 * np.pi * 0.5e6, 4.0, 0.7
    filt = single_integrator(wu, k, d)
    freq = np.linspace(0.5e6, 3.5e6, 3001)
    states = filt.states(freq)
    complex_state = states[:, 0] + 1j * states[:, 1]
    peak = freq[np.argmax(abs(complex_state))]
    assert peak == pytest.approx(k * wu / (2 * np.pi), rel=1e-3)
    # the closed form at the peak: u wu / (wu d), with u = 2 for a unit I and -j Q tone
    assert abs(complex_state).max() == pytest.approx(2 / d, rel=1e-3)
    # an image tone's states turn the other way, so their complex signal is conj(xI - j xQ)
    image = filt.states([peak], image=True)[0]
    assert abs(image[0] - 1j * image[1]) == pytest.approx(abs(2 / (d - 2j * k)), rel=2e-3)


def test_flipped_k_moves_the_pole_to_negative_frequencies():
    wu, k, d = 2 * np.pi * 0.5e6, 4.0, 0.7
    filt = model.with_k(single_integrator(wu, k, d), -1)
    states = filt.states([k * wu / (2 * np.pi)], image=True)[0]
    assert abs(states[0] - 1j * states[1]) == pytest.approx(2 / d, rel=1e-6)


# fit of a known block run

def test_fit_recovers_every_half_within_one_percent():
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    assert result.residual < 1e-6
    for place, integ in (("a", result.filter.first), ("b", result.filter.second)):
        for half in ("i", "q"):
            fitted = getattr(integ, half)
            for name, value in make_cases.MODEL_HALVES[place][half].items():
                if name in ("noise", "g_noise"):
                    continue
                assert getattr(fitted, name) == pytest.approx(value, rel=0.01, abs=0), (place, half, name)


def test_fit_keeps_i_and_q_apart():
    # the halves were made unequal both ways round; a swap would show here
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    first, second = result.filter.first, result.filter.second
    assert first.i.k > first.q.k and second.i.k < second.q.k
    assert first.i.c > first.q.c and second.i.c > second.q.c


def test_fit_recovers_the_input_and_output_stages():
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    assert result.filter.input.g0 == pytest.approx(make_cases.MODEL_INPUT["g0"], rel=0.01)
    assert result.filter.output.gain == pytest.approx(make_cases.MODEL_OUTPUT["gain"], rel=0.01)
    assert result.filter.output.pole == pytest.approx(make_cases.MODEL_OUTPUT["pole"], rel=0.01)


def test_fitted_filter_matches_the_known_one():
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    known = make_cases.model_filter()
    freq = np.linspace(0.5e6, 3.5e6, 301)
    fitted_fc = response.passband(freq, response.output_power(*result.filter.outputs(freq)))[0]
    known_fc = response.passband(freq, response.output_power(*known.outputs(freq)))[0]
    assert fitted_fc == pytest.approx(known_fc, rel=1e-4)


def test_noise_densities_are_recovered():
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    fit.add_noise(result, CASES / "model_run", make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))
    halves = make_cases.MODEL_HALVES["b"]
    assert result.filter.second.i.noise == pytest.approx(halves["i"]["noise"], rel=0.01, abs=0)
    assert result.filter.second.i.g_noise == pytest.approx(halves["i"]["g_noise"], rel=0.01, abs=0)
    assert result.filter.second.q.g_noise == pytest.approx(halves["q"]["g_noise"], rel=0.01, abs=0)
    assert result.filter.input.noise == pytest.approx(make_cases.MODEL_INPUT["noise"], rel=0.01, abs=0)
    assert result.filter.output.noise == pytest.approx(make_cases.MODEL_OUTPUT["noise"], rel=0.01, abs=0)


def test_output_noise_adds_every_source():
    filt = make_cases.model_filter()
    freq = np.array([2e6])
    total = filt.noise_density(freq)[0]
    quiet = replace(filt, input=replace(filt.input, noise=(0.0, 0.0)))
    assert 0 < quiet.noise_density(freq)[0] < total
    assert filt.noise_density(freq, channel=1)[0] != total


# broken block tables

def test_cut_block_table_fails():
    with pytest.raises(wrdata.WrdataError):
        fit.fit_code(CASES / "model_run_broken", make_cases.MODEL_CODE)


def test_missing_block_table_fails():
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        fit.fit_code(CASES / "model_run_broken", make_cases.MODEL_CODE + 1)


def test_missing_noise_table_fails(tmp_path):
    for path in (CASES / "model_run").iterdir():
        if path.name != f"noise_lf_q_{make_cases.MODEL_CODE}.txt":
            (tmp_path / path.name).write_text(path.read_text())
    result = fit.fit_code(tmp_path, make_cases.MODEL_CODE)
    with pytest.raises(wrdata.WrdataError):
        fit.add_noise(result, tmp_path, make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))


def test_real_block_table_is_refused():
    _, tables = fit.read_code(CASES / "model_run", make_cases.MODEL_CODE)
    tables["i"]["va_i"] = tables["i"]["va_i"].real
    with pytest.raises(MeasureError, match="not complex"):
        fit.integrator_halves(tables, "a", {})


def test_block_table_without_its_column_fails(tmp_path):
    for path in (CASES / "model_run").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    name = f"block_{make_cases.MODEL_CODE}_q_vo.txt"
    table = wrdata.read(tmp_path / name)
    del table["out_q"]
    wrdata.write(tmp_path / name, table)
    with pytest.raises(MeasureError, match="no out_q column"):
        fit.fit_code(tmp_path, make_cases.MODEL_CODE)


# long records

def test_deviations_and_perturbation_round_trip():
    nominal = make_cases.model_filter()
    halves = np.array([[-0.02, 0.03, -0.004, 0.005, 1e-10, -2e-10],
                       [0.02, -0.03, 0.004, -0.005, -1e-10, 2e-10],
                       [0.01, 0.0, 0.002, 0.0, 0.0, 5e-11],
                       [0.0, -0.01, 0.0, 0.01, 3e-11, 0.0]])
    stages = np.array([[0.01, -0.02], [-0.005, 0.03]])
    sample = records.perturbed(nominal, halves, stages)
    rows, sides = records.deviations(nominal, sample)
    assert np.array(rows) == pytest.approx(halves, abs=1e-12)
    assert np.array(sides) == pytest.approx(stages, abs=1e-12)
    assert sample.first.q.k == pytest.approx(nominal.first.q.k * (1 + 0.004))
    assert sample.first.q.gm == nominal.first.q.gm


def test_trim_of_a_draw_picks_the_code_nearest_2_mhz():
    filters = {code: model.architecture_filter(centre=centre)
               for code, centre in ((3, 1.90e6), (4, 1.98e6), (5, 2.05e6))}
    zero = np.zeros((4, 6)), np.zeros((2, 2))
    code, fc, image = records.trimmed_image_rejection(filters, [3, 4, 5], *zero)
    assert code == 4 and fc == pytest.approx(1.98e6, rel=1e-3)
    filters[4], filters[5] = filters[5], filters[4]
    assert records.trimmed_image_rejection(filters, [3, 4, 5], *zero)[0] == 5


def test_run_log_with_a_garbled_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("fc_mhz = 1.98\nimage_rejection_db = 3x.1\n")
    with pytest.raises(MeasureError, match="not a figure"):
        records.figures(tmp_path / "post.log")
    with pytest.raises(MeasureError, match="no such file"):
        records.figures(tmp_path / "command.log")
    assert records.figures(CASES / "model_run" / "op_4.txt") == {}

# closed forms on the architecture's filter

def closed_form_filters():
    cases = json.loads((CASES / "model_closed_form.json").read_text())
    return {name: model.from_dict(values) for name, values in cases["filters"].items()}


def complex_terms(filt, freq):
    """D, D', G, P and P' of the shifted prototype, every half alike.

    With z = vI + j vQ and w = vI - j vQ the integrators decouple:
    D z1 + G z2 = uI + j uQ and D z2 - G z1 = 0, and w likewise with D'.
    """
    half = filt.first.i
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    shift = half.k * (1 - s * half.k_lag)
    direct = s / half.wu + half.d - 1j * shift
    image = s / half.wu + half.d + 1j * shift
    leapfrog = half.g * (1 - s * half.g_lag)
    return direct, image, leapfrog, 1 / (direct ** 2 + leapfrog ** 2), 1 / (image ** 2 + leapfrog ** 2)


def closed_form_noise(filt, freq, channel):
    direct, image, leapfrog, p, p_image = complex_terms(filt, freq)
    # z and w drives of a unit current into the I and the Q node of either integrator
    drives = ((1, 1), (1j, -1j))
    gains = []
    for z_drive, w_drive in drives:
        gains.append((leapfrog * z_drive * p, leapfrog * w_drive * p_image))
    for z_drive, w_drive in drives:
        gains.append((direct * z_drive * p, image * w_drive * p_image))
    if channel == 0:
        to_pin = [(z + w) / 2 for z, w in gains]
    else:
        to_pin = [(z - w) / 2j for z, w in gains]
    sources = []
    for side in range(2):
        sources.append(filt.input.noise[side] + filt.first.i.noise + filt.second.i.g_noise)
    for side in range(2):
        sources.append(filt.second.i.noise + filt.first.i.g_noise)
    return sum(abs(gain) ** 2 * source for gain, source in zip(to_pin, sources)) + filt.output.noise[channel]


def closed_form_tone(filt, freq):
    direct, _, leapfrog, p, _ = complex_terms(filt, freq)
    # a unit positive tone drives z with 2, so |vI| = |vQ| = |z| / 2
    levels = (abs(direct * p), abs(leapfrog * p))
    halves = (filt.first.i, filt.first.q, filt.second.i, filt.second.q)
    swing = [half.gm * levels[index // 2] / 2 / half.quiescent for index, half in enumerate(halves)]
    return 0.5 / max(swing)


def test_closed_form_terms_at_the_centre():
    # no lags: D = d and D^2 + g^2 = 1 at 2 MHz, so every |v| is 1/sqrt(2)
    filt = model.architecture_filter()
    direct, _, leapfrog, p, _ = complex_terms(filt, 2e6)
    assert abs(direct * p) == pytest.approx(np.sqrt(0.5)) and abs(leapfrog * p) == pytest.approx(np.sqrt(0.5))
    assert filt.tone_amplitude(2e6) == pytest.approx(np.sqrt(2), rel=1e-9, abs=0)


@pytest.mark.parametrize("name", make_cases.CLOSED_FORM_QUIESCENT)
@pytest.mark.parametrize("freq", [2.0e6, 2.5e6])
def test_tone_amplitude_against_the_closed_form(name, freq):
    filt = closed_form_filters()[name]
    assert filt.tone_amplitude(freq) == pytest.approx(closed_form_tone(filt, freq), rel=1e-9, abs=0)


def test_tone_amplitude_follows_the_widest_swing_in_either_integrator():
    # without lags at 2.5 MHz, |v1| = sqrt(3)/2 and |v2| = 1/2, and the swing is |v| / 2 / I0
    widest = {"first_widest": np.sqrt(3) / 4 / 1.0, "second_widest": 0.5 / 2 / 1.0}
    for name, filt in closed_form_filters().items():
        for half in (filt.first.i, filt.first.q, filt.second.i, filt.second.q):
            half.k_lag = half.g_lag = 0.0
        assert filt.tone_amplitude(2.5e6) == pytest.approx(0.5 / widest[name], rel=1e-9, abs=0), name


def test_tone_amplitude_needs_every_quiescent_current():
    filt = closed_form_filters()["first_widest"]
    filt.second.q.quiescent = 0.0
    with pytest.raises(ValueError, match="quiescent"):
        filt.tone_amplitude(2e6)


@pytest.mark.parametrize("channel", [0, 1])
def test_noise_density_against_the_closed_form(channel):
    filt = closed_form_filters()["first_widest"]
    freq = np.array([1.5e6, 1.8e6, 2.0e6, 2.2e6, 2.5e6])
    assert filt.noise_density(freq, channel) == pytest.approx(closed_form_noise(filt, freq, channel), rel=1e-9, abs=0)


def test_noise_density_tells_the_integrators_apart():
    filt = closed_form_filters()["first_widest"]
    freq = np.array([1.5e6, 2.0e6, 2.5e6])
    swapped = closed_form_filters()["first_widest"]
    for first, second in zip((swapped.first.i, swapped.first.q), (swapped.second.i, swapped.second.q)):
        first.noise, second.noise = second.noise, first.noise
        first.g_noise, second.g_noise = second.g_noise, first.g_noise
    assert np.all(abs(swapped.noise_density(freq) / filt.noise_density(freq) - 1) > 0.05)
    assert swapped.noise_density(freq) == pytest.approx(closed_form_noise(swapped, freq, 0), rel=1e-9, abs=0)


# fit with unequal p and n halves and unequal I and Q noise
# pytest.approx adds 1e-12 absolute, which would pass any density here, so abs=0

def unequal_fit():
    result = fit.fit_code(CASES / "model_run_unequal", make_cases.MODEL_CODE)
    fit.add_noise(result, CASES / "model_run_unequal", make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))
    return result.filter


def test_fit_takes_the_mean_of_the_p_and_n_probes():
    filt = unequal_fit()
    for place, integ in (("a", filt.first), ("b", filt.second)):
        for half in ("i", "q"):
            fitted, known = getattr(integ, half), make_cases.MODEL_HALVES[place][half]
            for name in ("gm", "quiescent", "d", "k", "g"):
                assert getattr(fitted, name) == pytest.approx(known[name], rel=1e-3, abs=0), (place, half, name)


def test_fit_gives_each_integrator_its_own_noise():
    filt = unequal_fit()
    for place, integ in (("a", filt.first), ("b", filt.second)):
        noise = make_cases.UNEQUAL_NOISE[place]
        # G noise is referred to equal densities, so the I and Q mean comes back
        mean = (noise["i"][0] + noise["q"][0]) / 2
        assert integ.i.noise == pytest.approx(mean, rel=0.005, abs=0), place
        assert integ.q.noise == integ.i.noise
        assert integ.i.g_noise == pytest.approx(noise["i"][1], rel=1e-4, abs=0), place
        assert integ.q.g_noise == pytest.approx(noise["q"][1], rel=1e-4, abs=0), place
    assert filt.input.noise == pytest.approx(make_cases.UNEQUAL_INPUT_NOISE, rel=1e-4, abs=0)
    assert filt.output.noise == pytest.approx(make_cases.UNEQUAL_OUTPUT_NOISE, rel=1e-4, abs=0)


def test_fit_recovers_the_first_integrators_noise():
    result = fit.fit_code(CASES / "model_run", make_cases.MODEL_CODE)
    fit.add_noise(result, CASES / "model_run", make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))
    halves = make_cases.MODEL_HALVES["a"]
    for name in ("i", "q"):
        fitted = getattr(result.filter.first, name)
        assert fitted.noise == pytest.approx(halves[name]["noise"], rel=1e-4, abs=0)
        assert fitted.g_noise == pytest.approx(halves[name]["g_noise"], rel=1e-4, abs=0)


def test_negative_noise_density_fails():
    folder = CASES / "garbled" / "model_negative_noise"
    result = fit.fit_code(folder, make_cases.MODEL_CODE)
    with pytest.raises(MeasureError, match="negative noise density"):
        fit.add_noise(result, folder, make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))


def test_block_sweeps_that_differ_between_i_and_q_fail():
    with pytest.raises(MeasureError, match="different sweeps"):
        fit.fit_code(CASES / "garbled" / "model_sweeps_differ", make_cases.MODEL_CODE)


def scaled_noise_fit(folder, name, scale):
    """The model run's fit with one noise table scaled."""
    for path in (CASES / "model_run").iterdir():
        (folder / path.name).write_text(path.read_text())
    path = folder / f"noise_{name}_{make_cases.MODEL_CODE}.txt"
    table = wrdata.read(path)
    table[f"noise_{name}"] = table[f"noise_{name}"] * scale
    wrdata.write(path, table)
    return fit.fit_code(folder, make_cases.MODEL_CODE)


def test_first_place_noise_under_the_input_converters_fails(tmp_path):
    result = scaled_noise_fit(tmp_path, "input_i", 10)
    with pytest.raises(MeasureError, match="input converter"):
        fit.add_noise(result, tmp_path, make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))


def test_leapfrog_noise_under_its_copy_of_the_g_noise_fails(tmp_path):
    result = scaled_noise_fit(tmp_path, "lf_q", 0.1)
    with pytest.raises(MeasureError, match="leapfrog output carries less noise"):
        fit.add_noise(result, tmp_path, make_cases.MODEL_CODE, np.linspace(1.5e6, 2.5e6, 21))
