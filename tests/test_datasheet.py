
import importlib.util

import numpy as np
import pytest

from dhavala_iq import datasheet_figures as figures
from dhavala_iq import model, response, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases as made
from tests.test_bench_figures import sloped_noise_rms, smoothed_settling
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


# group delay

DELAY_SWEEP = np.round(np.linspace(1.4e6, 2.6e6, 241), 3)
# the shifted prototype is a Butterworth of cutoff w_u, whose delay runs from sqrt(2) / w_u at
# the centre and the edges to (1 + 1/sqrt(2)) / w_u at 0.64 of the half band
CUTOFF = 2 * np.pi * 0.5e6


def delay_run(folder, sweep=DELAY_SWEEP):
    (vi, vq), _ = filter_tables(2e6, sweep)
    wrdata.write(folder / "delay.txt", {"frequency": sweep, "vi": vi, "vq": vq})
    return folder


def test_group_delay_of_the_prototype(tmp_path):
    code, printed, error = run("delay", delay_run(tmp_path))
    assert code == 0, error
    assert printed["group_delay_2mhz_us"] == pytest.approx(np.sqrt(2) / CUTOFF * 1e6, rel=1e-3)
    assert printed["group_delay_least_us"] == pytest.approx(np.sqrt(2) / CUTOFF * 1e6, rel=1e-3)
    assert printed["group_delay_greatest_us"] == pytest.approx((1 + np.sqrt(0.5)) / CUTOFF * 1e6, rel=1e-3)
    assert printed["group_delay_spread_ns"] == pytest.approx((1 - np.sqrt(0.5)) / CUTOFF * 1e9, rel=1e-2)


def test_group_delay_of_a_pure_delay():
    delay = 0.37e-6
    vi = 0.2 * np.exp(-2j * np.pi * DELAY_SWEEP * delay)
    taken = figures.group_delay_figures(DELAY_SWEEP, vi, -1j * vi)
    assert taken["group_delay_2mhz_us"] == pytest.approx(0.37, rel=1e-6)
    assert taken["group_delay_spread_ns"] == pytest.approx(0.0, abs=1e-6)


def test_group_delay_refuses_an_image_tone():
    _, (image_i, image_q) = filter_tables(2e6, DELAY_SWEEP)
    with pytest.raises(MeasureError, match="not positive"):
        figures.group_delay_figures(DELAY_SWEEP, image_i, image_q)


def test_group_delay_needs_a_point_past_each_edge(tmp_path):
    inside = DELAY_SWEEP[(DELAY_SWEEP >= 1.5e6) & (DELAY_SWEEP <= 2.5e6)]
    code, printed, error = run("delay", delay_run(tmp_path, inside))
    assert code != 0
    assert "past both channel edges" in error
    assert "group_delay_2mhz_us" not in printed


def test_delay_post_fails_on_a_garbled_table(tmp_path):
    delay_run(tmp_path)
    lines = (tmp_path / "delay.txt").read_text().splitlines()
    (tmp_path / "delay.txt").write_text("\n".join(lines[:100] + [lines[100][:30]] + lines[101:]) + "\n")
    code, printed, _ = run("delay", tmp_path)
    assert code != 0
    assert not printed


# supply rejection

def psrr_run(folder, supply_i=2e-4, supply_q=1e-3):
    """0.2 V a channel of signal gain; 1 V of ripple gives supply_i and supply_q at 2 MHz."""
    at = np.array([2e6])
    wrdata.write(folder / "signal.txt", {"frequency": at, "vi": np.array([0.2 + 0j]), "vq": np.array([-0.2j])})
    wrdata.write(folder / "supply.txt", {"frequency": at, "vi": np.array([supply_i + 0j]),
                                         "vq": np.array([1j * supply_q])})
    # the ripple rises tenfold a decade above 100 kHz, so the least PSRR is at the top
    wide = np.logspace(4, np.log10(2e7), 67)
    scale = np.maximum(1.0, wide / 1e5)
    wrdata.write(folder / "supply_wide.txt", {"frequency": wide, "vi": supply_i * scale + 0j,
                                              "vq": 1j * supply_q * scale})
    return folder


def test_supply_rejection_takes_the_worse_channel(tmp_path):
    code, printed, error = run("psrr", psrr_run(tmp_path))
    assert code == 0, error
    assert printed["psrr_i_db"] == pytest.approx(60.0, abs=1e-6)
    assert printed["psrr_q_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)
    assert printed["psrr_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)
    assert printed["psrr_least_db"] == pytest.approx(0.0, abs=1e-6)


def test_supply_rejection_takes_the_worse_channel_either_way(tmp_path):
    code, printed, error = run("psrr", psrr_run(tmp_path, supply_i=1e-3, supply_q=2e-4))
    assert code == 0, error
    assert printed["psrr_i_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)
    assert printed["psrr_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)


def test_supply_rejection_refuses_a_quiet_supply(tmp_path):
    code, printed, error = run("psrr", psrr_run(tmp_path, supply_q=0.0))
    assert code != 0
    assert "no supply ripple" in error
    assert "psrr_db" not in printed


def test_supply_rejection_needs_the_2mhz_point(tmp_path):
    psrr_run(tmp_path)
    wrdata.write(tmp_path / "supply.txt", {"frequency": np.array([1e6]), "vi": np.array([2e-4 + 0j]),
                                           "vq": np.array([1e-3j])})
    code, _, error = run("psrr", tmp_path)
    assert code != 0
    assert "2e+06" in error


def test_supply_rejection_fails_without_the_wide_sweep(tmp_path):
    psrr_run(tmp_path)
    (tmp_path / "supply_wide.txt").unlink()
    code, _, error = run("psrr", tmp_path)
    assert code != 0
    assert "supply_wide.txt" in error


# THD and compression against level

THD_REFERENCE_V = 0.25
THD_TOP_V = 1.0
# The third harmonic is THD_SLOPE A^2 of the tone, so THD is 40 log10(A) + 20 log10(THD_SLOPE) dB.
THD_SLOPE = 0.01 / 0.36
# The gain falls by a quarter of the level's rise in dB, so it is 1 dB down at 4 dB over the reference.
COMPRESSION_SLOPE = 0.25


def thd_levels(reference=THD_REFERENCE_V, top=THD_TOP_V):
    return reference * (top / reference) ** (np.arange(figures.THD_LEVELS) / (figures.THD_LEVELS - 1))


def thd_level_run(folder, levels=None, slope=THD_SLOPE, compression=COMPRESSION_SLOPE):
    levels = thd_levels() if levels is None else levels
    time = np.arange(0, 6e-6 + 1e-12, 2e-9)
    phase = 2 * np.pi * 2e6 * time
    for index, level in enumerate(levels):
        gain = 0.2 * (level / levels[0]) ** -compression
        vi = gain * level * (np.cos(phase) + slope * level ** 2 * np.cos(3 * phase))
        wrdata.write(folder / f"thd_level_{index}.txt", {"time": time, "vi": vi, "level": np.full_like(time, level)})
    return folder


def test_thd_level_of_a_known_tone(tmp_path):
    code, printed, error = run("thd_level", thd_level_run(tmp_path))
    assert code == 0, error
    # the 64 points a cycle of the THD reader leave a few parts in 10^4 on the figures
    assert printed["level_at_1db_compression_v"] == pytest.approx(0.25 * 10 ** (4 / 20), rel=5e-4)
    assert printed["level_at_1db_compression_over_reference_db"] == pytest.approx(4.0, abs=5e-3)
    assert printed["thd_reference_db"] == pytest.approx(20 * np.log10(THD_SLOPE * 0.25 ** 2), abs=0.01)
    assert printed["thd_worst_db"] == pytest.approx(20 * np.log10(THD_SLOPE), abs=0.01)
    assert printed["level_top_v"] == pytest.approx(1.0)
    assert printed["level9_v"] == pytest.approx(1.0)
    assert printed["gain_change_level9_db"] == pytest.approx(-0.25 * 20 * np.log10(4), abs=0.01)
    assert printed["gain_change_level0_db"] == pytest.approx(0.0, abs=1e-9)


def test_first_crossing_takes_the_first():
    levels = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert figures.first_crossing(levels, [-50, -30, -45, -50, -20], -40) == pytest.approx(
        10 ** ((20 * np.log10(0.2) + 0.5 * 20 * np.log10(1.5)) / 20))
    assert figures.first_crossing(levels, [-50, -45, -45, -50, -30], -40) == pytest.approx(
        10 ** ((20 * np.log10(0.5) + 0.5 * 20 * np.log10(1.2)) / 20))


@pytest.mark.parametrize("values, message", [([-35, -30, -20], "lowest level"), ([-60, -50, -45], "stays under")])
def test_first_crossing_refuses_a_curve_without_one(values, message):
    with pytest.raises(MeasureError, match=message):
        figures.first_crossing([0.2, 0.3, 0.4], values, -40)


def test_first_crossing_refuses_falling_levels():
    with pytest.raises(MeasureError, match="rise"):
        figures.first_crossing([0.3, 0.2, 0.4], [-50, -45, -30], -40)


def test_thd_level_fails_without_compression(tmp_path):
    code, printed, error = run("thd_level", thd_level_run(tmp_path, compression=0.0))
    assert code != 0
    assert "gain compression" in error
    assert not printed


def test_thd_level_refuses_levels_out_of_order(tmp_path):
    levels = thd_levels()
    levels[[3, 4]] = levels[[4, 3]]
    code, printed, error = run("thd_level", thd_level_run(tmp_path, levels))
    assert code != 0
    assert "equal steps" in error
    assert not printed


def test_thd_level_refuses_a_level_that_varies(tmp_path):
    thd_level_run(tmp_path)
    table = wrdata.read(tmp_path / "thd_level_2.txt")
    table["level"][-1] *= 1.01
    wrdata.write(tmp_path / "thd_level_2.txt", table)
    code, _, error = run("thd_level", tmp_path)
    assert code != 0
    assert "level" in error


def test_thd_level_fails_on_a_missing_level(tmp_path):
    thd_level_run(tmp_path)
    (tmp_path / "thd_level_3.txt").unlink()
    code, printed, error = run("thd_level", tmp_path)
    assert code != 0
    assert "thd_level_3.txt" in error
    assert not printed


# plots of doc/datasheet.py on generated runs

def datasheet_script():
    location = CASES.parent.parent / "doc" / "datasheet.py"
    spec = importlib.util.spec_from_file_location("datasheet_script", location)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def corner_runs(root, script):
    makers = {"group_delay": delay_run, "supply_rejection": psrr_run, "thd_level": thd_level_run}
    for corner in script.CORNERS:
        folder = root / "wake" / "spec" / "wake" / corner
        folder.mkdir(parents=True)
        for table in (CASES / "wake_run").iterdir():
            (folder / table.name).write_text(table.read_text())
        for bench, maker in makers.items():
            folder = root / bench / "spec" / bench / corner
            folder.mkdir(parents=True)
            maker(folder)
    return root


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


NEW_PLOTS = ("wake", "group_delay", "supply_rejection", "thd_level")


def test_plots_are_drawn_from_generated_runs(tmp_path, monkeypatch):
    script = datasheet_script()
    monkeypatch.setattr(script, "RUNS", corner_runs(tmp_path / "runs", script))
    assert script.main([*NEW_PLOTS, "--out", str(tmp_path / "out")]) == 0
    for plot in NEW_PLOTS:
        assert is_png(tmp_path / "out" / f"{plot}.png"), plot


def test_plots_fail_without_a_corner(tmp_path, monkeypatch, capsys):
    script = datasheet_script()
    runs = corner_runs(tmp_path / "runs", script)
    (runs / "thd_level" / "spec" / "thd_level" / "ff_hot" / "thd_level_2.txt").unlink()
    monkeypatch.setattr(script, "RUNS", runs)
    assert script.main(["thd_level", "--out", str(tmp_path / "out")]) == 1
    assert "thd_level_2.txt" in capsys.readouterr().err
    assert not (tmp_path / "out" / "thd_level.png").exists()


def spread_inputs(folder, draws="seed,image_rejection_db\n1,31.5\n2,28.25\n3,21.7\n4,34.0\n"):
    (folder / "values.csv").write_text(VALUES)
    (folder / "draws.csv").write_text(draws)
    return ["spread", "--mismatch", str(folder / "values.csv"), "--model-draws", str(folder / "draws.csv"),
            "--out", str(folder / "out")]


def test_spread_plot_from_generated_records(tmp_path):
    assert datasheet_script().main(spread_inputs(tmp_path)) == 0
    assert is_png(tmp_path / "out" / "image_rejection_spread.png")


def test_spread_plot_fails_on_a_garbled_draw(tmp_path, capsys):
    arguments = spread_inputs(tmp_path, "seed,image_rejection_db\n1,31.5\n2,abc\n")
    assert datasheet_script().main(arguments) == 1
    assert "not a number" in capsys.readouterr().err
    assert not (tmp_path / "out" / "image_rejection_spread.png").exists()


# worst channel and pin in either order

@pytest.mark.parametrize("case, worse", [("psrr_run", "q"), ("psrr_run_i_worse", "i")])
def test_supply_rejection_keeps_the_worse_channel_in_either_order(case, worse):
    code, printed, error = run("psrr", CASES / case)
    assert code == 0, error
    better = "i" if worse == "q" else "q"
    # 0.2 V of signal over 1 mV and 0.2 mV of ripple at 2 MHz, and 200 times that ripple at 20 MHz
    assert printed[f"psrr_{worse}_db"] == pytest.approx(46.021, abs=1e-3)
    assert printed[f"psrr_{better}_db"] == pytest.approx(60.0, abs=1e-6)
    assert printed[f"psrr_{worse}_least_db"] == pytest.approx(0.0, abs=1e-6)
    assert printed[f"psrr_{better}_least_db"] == pytest.approx(13.979, abs=1e-3)
    assert printed["psrr_db"] == pytest.approx(46.021, abs=1e-3)
    assert printed["psrr_least_db"] == pytest.approx(0.0, abs=1e-6)


def test_pin_currents_take_the_worst_pin_at_either_end():
    taken = figures.pin_current_figures(wrdata.read(CASES / "pin_currents_ends.txt"))
    # the last pin draws the most while active, and the first leaks the most, negative, in power-down
    assert taken["pin_current_active_na"] == pytest.approx(made.PIN_CURRENTS_ENDS_NA["pin_qn"][0])
    assert taken["pin_current_powerdown_na"] == pytest.approx(made.PIN_CURRENTS_ENDS_NA["pin_ip"][1])
    assert taken["pin_current_powerdown_na"] == pytest.approx(-0.030)


@pytest.mark.parametrize("case, worse", [("noise_run", "q"), ("noise_run_i_worse", "i")])
def test_dynamic_range_figures_take_the_worse_channel_in_either_order(case, worse):
    taken = figures.dynamic_range_figures(CASES / case)
    rms = sloped_noise_rms()
    second = made.NOISE_SECOND
    assert taken["noise_rms_uv"] == pytest.approx(second["scale"] * rms * 1e6, rel=1e-4)
    assert taken["dynamic_range_db"] == pytest.approx(20 * np.log10(second["tone_rms"] / (second["scale"] * rms)),
                                                      abs=1e-3)
    # the tone and density are the I channel's, whichever channel is worse
    i_scale, i_tone = (second["scale"], second["tone_rms"]) if worse == "i" else (1.0, made.NOISE_TONE_RMS)
    assert taken["tone_output_rms_mv"] == pytest.approx(i_tone * 1e3)
    assert taken["noise_density_2mhz_nv"] == pytest.approx(i_scale * 1e3, rel=1e-6)
