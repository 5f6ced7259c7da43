
import numpy as np
import pytest

from dhavala_iq import datasheet_figures as figures
from dhavala_iq import model, response, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases as made
from tests.test_bench_figures import smoothed_settling
from tests.test_measure import CASES, run_post

SWEEP = np.round(np.linspace(0.5e6, 3.5e6, 301), 3)
WIDE = np.logspace(3, 8, 101)
ROOT_HALF = np.sqrt(0.5)
# an output stage of gain 0.2 after the prototype, whose in-band gain is 1/sqrt(2)
STAGE_GAIN = 0.2
KEPT_CODE = 7
INPUT_OHM = 100e3
LEAD_FARAD = 133e-15
PIN_CURRENTS_NA = {"pin_ip": (5770.0, 0.009), "pin_in": (5790.0, -0.012), "pin_qp": (5760.0, 0.004),
                   "pin_qn": (5780.0, 0.002)}


def centre_of(code):
    return 2e6 * (0.79 + 0.03 * code)


def filter_tables(centre, sweep=SWEEP):
    filt = model.architecture_filter(centre=centre)
    positive = [STAGE_GAIN * value for value in filt.outputs(sweep)]
    image = [STAGE_GAIN * value for value in filt.outputs(sweep, image=True)]
    return positive, image


def input_impedance(freq):
    return INPUT_OHM / (1 + 2j * np.pi * freq * INPUT_OHM * LEAD_FARAD)


def response_run(folder, kept=KEPT_CODE):
    """A datasheet_ac run folder made from the model: code c is centred at 2 (0.79 + 0.03 c) MHz."""
    for code in range(16):
        (vi, vq), _ = filter_tables(centre_of(code))
        wrdata.write(folder / f"positive_{code}.txt", {"frequency": SWEEP, "vi": vi, "vq": vq})
    (vi, vq), (image_i, image_q) = filter_tables(centre_of(kept))
    wrdata.write(folder / "positive.txt", {"frequency": SWEEP, "vi": vi, "vq": vq, "zin": input_impedance(SWEEP)})
    wrdata.write(folder / "image.txt", {"frequency": SWEEP, "vi": image_i, "vq": image_q})
    (vi, vq), _ = filter_tables(centre_of(kept), WIDE)
    wrdata.write(folder / "positive_wide.txt", {"frequency": WIDE, "vi": vi, "vq": vq, "zin": input_impedance(WIDE)})
    wrdata.write(folder / "levels.txt", {"vdd": [1.8], "output_cm_mv": [61.0], "pin_current_ua": [5.8],
                                         "pin_level_mv": [894.2]})
    time = np.arange(0, 12e-6, 10e-9)
    down = time > 5e-6
    pins = {"time": time}
    for pin, (active, leak) in PIN_CURRENTS_NA.items():
        pins[pin] = np.where(down, leak, active)
    wrdata.write(folder / "pin_currents.txt", pins)
    # the common mode moves the centre by 1 % a 100 mV
    for shift in figures.COMMON_MODE_SHIFTS_MV:
        (vi, vq), (image_i, image_q) = filter_tables(centre_of(kept) * (1 + shift / 1e4))
        wrdata.write(folder / f"positive_cm_{shift}.txt", {"frequency": SWEEP, "vi": vi, "vq": vq})
        wrdata.write(folder / f"image_cm_{shift}.txt", {"frequency": SWEEP, "vi": image_i, "vq": image_q})
    return folder


def noise_run(folder):
    """1 uV/rtHz flat in the channel, 1 V rms tone: 1 mV rms of noise and 60 dB."""
    freq = np.round(np.linspace(1.5e6, 2.5e6, 101), 3)
    for suffix in ("", "_q"):
        wrdata.write(folder / f"noise_spectrum{suffix}.txt", {"frequency": freq, "onoise_spectrum": np.full_like(freq, 1e-6)})
        wrdata.write(folder / f"tone{suffix}.txt", {"frequency": freq[:1], "tone_rms": np.array([1.0])})
    wide = np.logspace(4, np.log10(2e7), 127)
    wrdata.write(folder / "noise_wide.txt", {"frequency": wide, "onoise_spectrum": np.full_like(wide, 1e-6)})
    return folder


def run(command, folder):
    return run_post(command, folder, module="dhavala_iq.datasheet_figures")


# image rejection over the channel

def test_channel_image_rejection_of_the_prototype():
    (vi, vq), (image_i, image_q) = filter_tables(2e6)
    worst, at = figures.channel_image_rejection(SWEEP, response.output_power(vi, vq),
                                                response.output_power(image_i, image_q))
    # 1.5 MHz is 3 units of w_u from zero, the low edge of the channel
    assert worst == pytest.approx(model.analytic_image_rejection_db(4.0, ROOT_HALF, ROOT_HALF, ROOT_HALF, 3.0), abs=0.01)
    assert worst == pytest.approx(30.80, abs=0.01)
    assert at == pytest.approx(1.5e6)


def test_channel_image_rejection_follows_the_band():
    (vi, vq), (image_i, image_q) = filter_tables(2e6)
    positive, image = response.output_power(vi, vq), response.output_power(image_i, image_q)
    worst, at = figures.channel_image_rejection(SWEEP, positive, image, 2.5e6, 3.0e6)
    # the profile peaks near 2.25 MHz, so the worst of this band is its top, 6 units of w_u
    assert worst == pytest.approx(model.analytic_image_rejection_db(4.0, ROOT_HALF, ROOT_HALF, ROOT_HALF, 6.0), abs=0.01)
    assert at == pytest.approx(3.0e6)


def test_swapped_tones_turn_the_sign():
    (vi, vq), (image_i, image_q) = filter_tables(2e6)
    worst, _ = figures.channel_image_rejection(SWEEP, response.output_power(image_i, image_q),
                                               response.output_power(vi, vq))
    assert worst < -35


def test_channel_outside_the_sweep_fails():
    power = np.ones(len(SWEEP))
    with pytest.raises(MeasureError):
        figures.channel_image_rejection(SWEEP[SWEEP >= 1.6e6], power[SWEEP >= 1.6e6], power[SWEEP >= 1.6e6])


def test_differential_gain_is_the_channel_average():
    assert figures.differential_gain(0.3, 0.4j) == pytest.approx(np.sqrt(0.125))
    assert figures.differential_gain(0.3, 0.4j, drive=0.5) == pytest.approx(2 * np.sqrt(0.125))


# response post step

def test_response_post_on_a_known_run(tmp_path):
    code, printed, error = run("response", response_run(tmp_path))
    assert code == 0, error
    assert printed["trim_code"] == KEPT_CODE
    assert printed["fc_mhz"] == pytest.approx(2.0, abs=2e-3)
    assert printed["bandwidth_mhz"] == pytest.approx(1.0, rel=5e-3)
    assert printed["image_rejection_db"] == pytest.approx(
        model.analytic_image_rejection_db(4.0, ROOT_HALF, ROOT_HALF, ROOT_HALF, 4.0), abs=0.01)
    assert printed["image_rejection_channel_db"] == pytest.approx(30.80, abs=0.01)
    assert printed["image_rejection_channel_at_mhz"] == pytest.approx(1.5)
    assert printed["gain_2mhz_db"] == pytest.approx(20 * np.log10(STAGE_GAIN * ROOT_HALF), abs=0.01)
    assert printed["fc_code0_mhz"] == pytest.approx(1.58, abs=2e-3)
    assert printed["fc_code15_mhz"] == pytest.approx(2.48, abs=2e-3)


def test_response_post_reads_the_input_impedance(tmp_path):
    code, printed, error = run("response", response_run(tmp_path))
    assert code == 0, error
    expected = input_impedance(2e6)
    assert printed["input_impedance_2mhz_kohm"] == pytest.approx(abs(expected) / 1e3, rel=1e-3)
    assert printed["input_resistance_2mhz_kohm"] == pytest.approx(expected.real / 1e3, rel=1e-3)
    assert printed["input_resistance_low_kohm"] == pytest.approx(INPUT_OHM / 1e3, rel=1e-4)


def test_response_post_reads_the_levels(tmp_path):
    code, printed, error = run("response", response_run(tmp_path))
    assert code == 0, error
    assert (printed["output_cm_mv"], printed["pin_current_ua"]) == (61.0, 5.8)


def test_response_post_takes_the_worst_pin_in_each_state(tmp_path):
    code, printed, error = run("response", response_run(tmp_path))
    assert code == 0, error
    assert printed["pin_current_active_na"] == pytest.approx(5790.0)
    assert printed["pin_current_powerdown_na"] == pytest.approx(-0.012)


def test_pin_currents_see_through_the_ringing():
    time = np.arange(0, 12e-6 + 1e-12, 10e-9)
    ringing = 0.5 * (-1.0) ** np.arange(len(time))
    table = {"time": time}
    for pin, (active, leak) in PIN_CURRENTS_NA.items():
        table[pin] = np.where(time > 5e-6, leak, active) + ringing
    taken = figures.pin_current_figures(table)
    # 400 steps of +-0.5 nA leave at most 1.25 pA on the average
    assert taken["pin_current_powerdown_na"] == pytest.approx(-0.012, abs=0.002)
    assert taken["pin_current_active_na"] == pytest.approx(5790.0, abs=0.01)


def test_pin_currents_refuse_a_short_record(tmp_path):
    response_run(tmp_path)
    table = wrdata.read(tmp_path / "pin_currents.txt")
    short = {name: values[table["time"] < 8e-6] for name, values in table.items()}
    with pytest.raises(MeasureError, match="too few points"):
        figures.pin_current_figures(short)


def test_response_post_fails_on_levels_without_a_figure(tmp_path):
    response_run(tmp_path)
    wrdata.write(tmp_path / "levels.txt", {"vdd": [1.8], "output_cm_mv": [61.0], "pin_level_mv": [894.2]})
    code, _, error = run("response", tmp_path)
    assert code != 0
    assert "pin_current_ua" in error


def test_response_post_reads_each_common_mode_in_its_own_table(tmp_path):
    code, printed, error = run("response", response_run(tmp_path))
    assert code == 0, error
    assert printed["fc_cm_low200_mhz"] == pytest.approx(2.0 * 0.98, abs=2e-3)
    assert printed["fc_cm_high100_mhz"] == pytest.approx(2.0 * 1.01, abs=2e-3)


def test_response_post_fails_on_a_garbled_image(tmp_path):
    response_run(tmp_path)
    lines = (tmp_path / "image.txt").read_text().splitlines()
    (tmp_path / "image.txt").write_text("\n".join(lines[:50] + [lines[50][:25]]) + "\n")
    code, printed, _ = run("response", tmp_path)
    assert code != 0
    assert "image_rejection_channel_db" not in printed


def test_response_post_fails_on_a_missing_table(tmp_path):
    response_run(tmp_path)
    (tmp_path / "positive_wide.txt").unlink()
    code, _, error = run("response", tmp_path)
    assert code != 0
    assert "positive_wide.txt" in error


def test_response_post_fails_on_a_table_without_its_vector(tmp_path):
    response_run(tmp_path)
    table = wrdata.read(tmp_path / "positive.txt")
    del table["zin"]
    wrdata.write(tmp_path / "positive.txt", table)
    code, printed, error = run("response", tmp_path)
    assert code != 0
    assert "zin" in error
    assert "input_impedance_2mhz_kohm" not in printed


def test_response_post_fails_when_the_kept_code_is_not_in_the_table(tmp_path):
    response_run(tmp_path)
    (vi, vq), _ = filter_tables(2.01e6)
    wrdata.write(tmp_path / "positive.txt", {"frequency": SWEEP, "vi": vi, "vq": vq, "zin": input_impedance(SWEEP)})
    code, printed, error = run("response", tmp_path)
    assert code != 0
    assert "matches no code" in error
    assert "trim_code" not in printed


# noise post step

def test_noise_post_on_a_flat_density(tmp_path):
    code, printed, error = run("noise", noise_run(tmp_path))
    assert code == 0, error
    assert printed["noise_rms_uv"] == pytest.approx(1000.0, rel=1e-6)
    assert printed["dynamic_range_db"] == pytest.approx(60.0, abs=1e-6)
    assert printed["noise_density_2mhz_nv"] == pytest.approx(1000.0, rel=1e-6)


def test_noise_post_fails_without_the_wide_sweep(tmp_path):
    noise_run(tmp_path)
    (tmp_path / "noise_wide.txt").unlink()
    code, _, error = run("noise", tmp_path)
    assert code != 0
    assert "noise_wide.txt" in error


# figures of the CI benches' tables, as their posts take them

def test_ac_figures_agree_with_the_post():
    code, printed, error = run_post("ac", CASES / "trim_run")
    assert code == 0, error
    taken = figures.ac_figures(CASES / "trim_run")
    for name in ("fc_mhz", "bandwidth_mhz", "image_rejection_db"):
        assert taken[name] == pytest.approx(printed[name], rel=1e-5), name


def test_ac_figures_read_the_gain_of_the_picked_code():
    taken = figures.ac_figures(CASES / "trim_run")
    # code 6 is centred at 1.98 MHz, and the flat prototype passes 1/sqrt(2) there and at 2 MHz
    assert taken["trim_code"] == 6
    assert taken["gain_peak_db"] == pytest.approx(20 * np.log10(ROOT_HALF), abs=0.01)
    assert taken["gain_2mhz_db"] == pytest.approx(20 * np.log10(ROOT_HALF), abs=0.01)


def test_thd_figures_of_a_known_tone():
    taken = figures.thd_figures(CASES / "thd_run")
    assert taken["thd_i_db"] == pytest.approx(10 * np.log10(1e-4 + 1e-5), abs=0.05)
    assert taken["thd_db"] == pytest.approx(20 * np.log10(made.THD_FIFTH), abs=0.05)


def test_dynamic_range_figures_agree_with_the_post():
    code, printed, error = run_post("noise", CASES / "noise_run")
    assert code == 0, error
    taken = figures.dynamic_range_figures(CASES / "noise_run")
    assert taken["dynamic_range_db"] == pytest.approx(printed["dynamic_range_db"], rel=1e-5)
    # Q is the worse channel of this case
    assert taken["noise_rms_uv"] == pytest.approx(printed["noise_rms_q_uv"], rel=1e-5)


def test_dynamic_range_refuses_a_tone_that_varies(tmp_path):
    noise_run(tmp_path)
    wrdata.write(tmp_path / "tone.txt", {"frequency": np.array([1.5e6, 1.6e6]), "tone_rms": np.array([1.0, 0.5])})
    with pytest.raises(MeasureError, match="tone_rms"):
        figures.dynamic_range_figures(tmp_path)


# wake figures as the wake bench's post takes them

@pytest.mark.parametrize("folder", ["wake_run", "wake_run_small_worse"])
def test_wake_figures_agree_with_the_post(folder):
    code, printed, error = run_post("wake", CASES / folder)
    assert code == 0, error
    taken = figures.wake_figures(CASES / folder)
    assert taken.keys() == printed.keys()
    for name, value in taken.items():
        assert value == pytest.approx(printed[name], rel=1e-5), name


def test_wake_figures_of_a_known_envelope():
    taken = figures.wake_figures(CASES / "wake_run")
    release = 1e-6
    for level, tau in made.WAKE_TAU_S.items():
        assert taken[f"wake_{level}_us"] == pytest.approx((smoothed_settling(release, tau) - release) * 1e6, abs=0.01)


def test_wake_figures_fail_without_the_ramp(tmp_path):
    for level in ("small", "half"):
        (tmp_path / f"wake_{level}.txt").write_text((CASES / "wake_run" / f"wake_{level}.txt").read_text())
    with pytest.raises(wrdata.WrdataError, match="wake_ramp.txt"):
        figures.wake_figures(tmp_path)


# CSV readers

VALUES = """row,where,value,unit,netlist
image_rejection_100,tt sample 1,35.6025,dB,schematic
image_rejection_100,tt sample 2,26.3862,dB,schematic
wake_20,tt sample 1,3.9,us,schematic
"""


def test_row_values_reads_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert figures.row_values(path, "image_rejection_100") == {"tt sample 1": 35.6025, "tt sample 2": 26.3862}
    assert figures.row_values(path, "wake_20") == {"tt sample 1": 3.9}


@pytest.mark.parametrize("text", [VALUES.replace("26.3862", ""),
                                  VALUES.replace("26.3862", "nan"),
                                  VALUES.replace("tt sample 2", "tt sample 1"),
                                  VALUES.replace("row,where", "name,where"),
                                  VALUES.splitlines()[0] + "\n",
                                  ""])
def test_row_values_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        figures.row_values(path, "image_rejection_100")


def test_row_values_refuses_a_missing_row_or_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    with pytest.raises(MeasureError, match="no values"):
        figures.row_values(path, "thd_20")
    with pytest.raises(MeasureError, match="no such file"):
        figures.row_values(tmp_path / "absent.csv", "image_rejection_100")


def test_column_reads_a_known_csv(tmp_path):
    path = tmp_path / "draws.csv"
    path.write_text("seed,image_rejection_db\n1,31.5\n2,28.25\n")
    assert list(figures.column(path, "image_rejection_db")) == [31.5, 28.25]


@pytest.mark.parametrize("text", ["seed,image_rejection_db\n1,31.5\n2,\n",
                                  "seed,image_rejection_db\n1,31.5\n2,abc\n",
                                  "seed,image_rejection_db\n1,nan\n",
                                  "seed,other\n1,31.5\n",
                                  "seed,image_rejection_db\n",
                                  ""])
def test_column_refuses_a_garbled_csv(tmp_path, text):
    path = tmp_path / "draws.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        figures.column(path, "image_rejection_db")


def test_column_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures.column(tmp_path / "draws.csv", "image_rejection_db")
