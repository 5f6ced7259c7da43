import shutil

import numpy as np
import pytest

from dhavala_iq import loop, noise, response, settle, spectrum, wrdata
from dhavala_iq.response import MeasureError
from tests.cases import make_cases as made
from tests.test_measure import CASES, ROOT, run_post


def two_pole_margin(gain, first, second):
    """Margin and crossing of gain / ((1 + jf/first)(1 + jf/second)), from |T| = 1 in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def sensor_margin(cg, gm, gf, gx, cx):
    """Margin of gm gf / (jw cg (gf + gx + jw cx)), an integrator with one pole at p."""
    unity = gm * gf / (cg * (gf + gx))
    pole = (gf + gx) / cx
    omega = pole * np.sqrt((-1 + np.sqrt(1 + 4 * (unity / pole) ** 2)) / 2)
    return 90 - np.degrees(np.arctan(omega / pole))


# unequal I and Q

def test_output_power_adds_i_and_q():
    assert response.output_power(3.0, 4j) == pytest.approx(25.0)
    assert response.output_power(np.array([0.1]), np.array([0.3j]))[0] == pytest.approx(0.1)


def test_passband_of_unequal_i_and_q():
    table = wrdata.read(CASES / "unequal_iq_run" / "positive_7.txt")
    power = response.output_power(table["vi"], table["vq"])
    fc, bandwidth, low, high = response.passband(table["frequency"], power)
    centre, half = made.UNEQUAL_CENTRE_HZ[7], made.UNEQUAL_HALF_WIDTH_HZ
    assert (low, high) == pytest.approx((centre - half, centre + half), abs=2e3)
    assert bandwidth == pytest.approx(2 * half, rel=5e-3)


def test_post_ac_on_unequal_i_and_q():
    code, figures, error = run_post("ac", CASES / "unequal_iq_run")
    assert code == 0, error
    assert figures["fc_mhz"] == pytest.approx(made.UNEQUAL_CENTRE_HZ[7] / 1e6, abs=2e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(2 * made.UNEQUAL_HALF_WIDTH_HZ / 1e6, rel=5e-3)
    image_power = sum(abs(value) ** 2 for value in made.UNEQUAL_IMAGE)
    # code 7 has unit total power at its centre, 2 MHz
    assert figures["image_rejection_db"] == pytest.approx(-10 * np.log10(image_power), abs=0.01)


# THD after a settling start

@pytest.mark.parametrize("case, worse", [("thd_run", "q"), ("thd_run_i_worse", "i")])
def test_post_thd_reads_the_settled_cycles_and_keeps_the_worse_channel(case, worse):
    code, figures, error = run_post("thd", CASES / case)
    assert code == 0, error
    settled = 10 * np.log10(1e-4 + 1e-5)
    fifth = 20 * np.log10(made.THD_FIFTH)
    better = "i" if worse == "q" else "q"
    assert figures[f"thd_{better}_db"] == pytest.approx(settled, abs=0.05)
    assert figures[f"thd_{worse}_db"] == pytest.approx(fifth, abs=0.05)
    assert figures["thd_db"] == figures[f"thd_{worse}_db"]


def test_thd_over_more_cycles_sees_the_settling():
    table = wrdata.read(CASES / "thd_run" / "thd.txt")
    late = spectrum_thd(table, cycles=6)
    early = spectrum_thd(table, cycles=7)
    assert late == pytest.approx(10 * np.log10(1e-4 + 1e-5), abs=0.05)
    assert abs(early - late) > 3


def spectrum_thd(table, cycles):
    return spectrum.thd_db(table["time"], table["vi"], made.TONE_HZ, cycles=cycles)


# noise that is not flat

def sloped_noise_rms():
    low, high = made.NOISE_IN_BAND
    # density 1e-6 f / 2 MHz, so power (f / 2 MHz)^2 1e-12, integrated
    return np.sqrt(1e-12 * (high ** 3 - low ** 3) / (3 * 2e6 ** 2))


def test_integrated_noise_of_a_sloped_density():
    table = wrdata.read(CASES / "noise_run" / "noise_spectrum.txt")
    rms = noise_rms(table, *made.NOISE_IN_BAND)
    assert rms == pytest.approx(sloped_noise_rms(), rel=1e-4)
    assert noise_rms(table, 1.4e6, 2.4e6) > 2 * rms


def noise_rms(table, low, high):
    return noise.integrated_rms(table["frequency"], table["onoise_spectrum"], low, high)


@pytest.mark.parametrize("case, worse", [("noise_run", "q"), ("noise_run_i_worse", "i")])
def test_post_noise_on_a_sloped_density_keeps_the_worse_channel(case, worse):
    code, figures, error = run_post("noise", CASES / case)
    assert code == 0, error
    rms = sloped_noise_rms()
    better = "i" if worse == "q" else "q"
    assert figures[f"noise_rms_{better}_uv"] == pytest.approx(rms * 1e6, rel=1e-4)
    assert figures[f"noise_rms_{worse}_uv"] == pytest.approx(made.NOISE_SECOND["scale"] * rms * 1e6, rel=1e-4)
    assert figures[f"dynamic_range_{better}_db"] == pytest.approx(20 * np.log10(made.NOISE_TONE_RMS / rms), abs=1e-3)
    second = 20 * np.log10(made.NOISE_SECOND["tone_rms"] / (made.NOISE_SECOND["scale"] * rms))
    assert figures["dynamic_range_db"] == pytest.approx(second, abs=1e-3)


# loop gain and phase margin

def blackman_impedance(freq, gain, capacitance=made.LOOP_CAPACITANCE):
    return 1 / (2j * np.pi * freq * capacitance * (1 + gain))


def test_phase_margin_of_a_known_two_pole_loop():
    freq = made.LOOP_SWEEP
    values = made.REPLICA_LOOP
    gain = loop.return_ratio(freq, blackman_impedance(freq, made.two_pole_gain(freq, **values)))
    margin, crossing = loop.phase_margin_deg(freq, gain)
    expected, expected_crossing = two_pole_margin(**values)
    assert 50 < expected < 80
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_of_a_known_sensor_two_port():
    freq = made.LOOP_SWEEP
    values = made.SENSOR_LOOPS["qp"]
    driven_g, driven_x = made.sensor_two_port(freq, **values)
    gain = loop.shunt_return_ratio(freq, driven_g, driven_x, values["gm"])
    margin, _ = loop.phase_margin_deg(freq, gain)
    assert margin == pytest.approx(sensor_margin(**values), abs=0.3)


def test_return_ratio_refuses_a_top_where_the_loop_is_alive():
    freq = np.logspace(4, 8.5, 91)
    impedance = blackman_impedance(freq, made.two_pole_gain(freq, **made.REPLICA_LOOP))
    with pytest.raises(MeasureError):
        loop.return_ratio(freq, impedance)


def test_return_ratio_refuses_a_lossy_top():
    freq = made.LOOP_SWEEP
    admittance = 1 / blackman_impedance(freq, made.two_pole_gain(freq, **made.REPLICA_LOOP))
    # a 3 % loss at the top, as a sensor's lead capacitor into the 1 kohm source leaves
    admittance = admittance + 0.03 * 2 * np.pi * freq[-1] * made.LOOP_CAPACITANCE
    with pytest.raises(MeasureError):
        loop.return_ratio(freq, 1 / admittance)


def test_sensor_return_ratio_refuses_a_live_top():
    freq = np.logspace(4, 8, 81)
    values = made.SENSOR_LOOPS["ip"]
    driven_g, driven_x = made.sensor_two_port(freq, **values)
    with pytest.raises(MeasureError):
        loop.shunt_return_ratio(freq, driven_g, driven_x, values["gm"])


def expected_loop_margins():
    margins = {f"sensor_{half}": sensor_margin(**values) for half, values in made.SENSOR_LOOPS.items()}
    margins.update({node: two_pole_margin(**values)[0] for node, values in made.HALF_LOOPS.items()})
    margins["replica"] = two_pole_margin(**made.REPLICA_LOOP)[0]
    return margins


def test_post_loop_reports_every_margin_and_the_worst():
    code, figures, error = run_post("loop", CASES / "loop_run")
    assert code == 0, error
    margins = expected_loop_margins()
    for name, margin in margins.items():
        assert figures[f"phase_margin_{name}_deg"] == pytest.approx(margin, abs=0.3), name
    worst = min(margins, key=margins.get)
    assert worst not in ("sensor_ip", "replica")
    assert figures["phase_margin_deg"] == pytest.approx(margins[worst], abs=0.3)
    assert figures["phase_margin_deg"] < sorted(margins.values())[1] - 2


def test_post_loop_common_mode_decay_per_integrator():
    code, figures, error = run_post("loop", CASES / "loop_run")
    assert code == 0, error
    decay = {pair: tau * np.log(100) * 1e6 for pair, tau in made.CM_TAU_S.items()}
    for pair, microseconds in decay.items():
        assert figures[f"cm_decay_{pair}_us"] == pytest.approx(microseconds, abs=0.006), pair
    for integrator in ("int1", "int2"):
        worst = max(decay[f"{integrator}_i"], decay[f"{integrator}_q"])
        assert figures[f"cm_decay_{integrator}_us"] == pytest.approx(worst, abs=0.006)


@pytest.mark.parametrize("column, value", [("boost_level", 0.0), ("shunt_current", 0.5 * made.UNIT_A)])
def test_post_loop_refuses_a_replica_out_of_its_boost(tmp_path, column, value):
    folder = tmp_path / "loop_run"
    shutil.copytree(CASES / "loop_run", folder)
    bias = wrdata.read(folder / "replica_bias.txt")
    bias[column] = np.array([value])
    wrdata.write(folder / "replica_bias.txt", bias)
    code, figures, error = run_post("loop", folder)
    assert code != 0
    assert "replica" in error
    assert "phase_margin_deg" not in figures


# wake and start-up through the post

def smoothed_settling(onset, tau, period=1 / made.TONE_HZ):
    """1 % settling of 1 - exp(-(t - onset)/tau) after a moving average over one period."""
    half_span = period / (2 * tau)
    return onset + tau * np.log(100 * np.sinh(half_span) / half_span)


@pytest.mark.parametrize("folder, taus", [
    ("wake_run", made.WAKE_TAU_S),
    ("wake_run_small_worse", {"small": made.WAKE_TAU_S["half"], "half": made.WAKE_TAU_S["small"]}),
])
def test_post_wake_times_both_levels_and_the_ramp(folder, taus):
    code, figures, error = run_post("wake", CASES / folder)
    assert code == 0, error
    release = 1e-6
    expected = {level: (smoothed_settling(release, tau) - release) * 1e6 for level, tau in taus.items()}
    for level, microseconds in expected.items():
        assert figures[f"wake_{level}_us"] == pytest.approx(microseconds, abs=0.01), level
    assert figures["wake_us"] == pytest.approx(max(expected.values()), abs=0.01)
    supply_on = 1.62 / made.SUPPLY_TOP_V * 1e-6
    ramp = smoothed_settling(made.WAKE_RAMP["onset"], made.WAKE_RAMP["tau"]) - supply_on
    assert figures["wake_ramp_us"] == pytest.approx(ramp * 1e6, abs=0.01)


def test_post_wake_fails_when_the_ramp_never_settles(tmp_path):
    folder = tmp_path / "wake_run"
    shutil.copytree(CASES / "wake_run", folder)
    table = wrdata.read(folder / "wake_ramp.txt")
    growth = np.clip(table["time"] / table["time"][-1], 0, 1)
    table["vi"] = table["vi"] * growth
    table["vq"] = table["vq"] * growth
    wrdata.write(folder / "wake_ramp.txt", table)
    code, figures, error = run_post("wake", folder)
    assert code != 0
    assert "supply ramp" in error
    assert "wake_ramp_us" not in figures


def test_post_startup_judges_currents_from_their_starts():
    code, figures, error = run_post("startup", CASES / "startup_run")
    assert code == 0, error
    expected = {}
    for case, lines in made.STARTUP.items():
        for line, (_, deviation, tau) in lines.items():
            # the band is 2 % of I0, which the vbp probe reads at the end
            expected[f"startup_{case}_{line}_us"] = tau * np.log(abs(deviation) / 0.02) * 1e6
    for name, microseconds in expected.items():
        assert figures[name] == pytest.approx(microseconds, abs=0.004), name
    assert figures["startup_us"] == pytest.approx(max(expected.values()), abs=0.004)


def test_supply_reached_at_a_low_supply():
    time = np.linspace(0, 2e-6, 2001)
    ramp = np.clip(time / 1e-6, 0, 1)
    assert settle.supply_reached(time, 1.8 * ramp, 1.62) == pytest.approx(0.9e-6, abs=1e-12)
    assert settle.supply_reached(time, 1.62 * ramp, 1.62) == pytest.approx(1.619 / 1.62 * 1e-6, abs=1e-12)
    with pytest.raises(MeasureError):
        settle.supply_reached(time, np.full_like(time, 1.8), 1.62)
