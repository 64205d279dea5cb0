"""Bandwidth, noise and model-fit code of the model bench, on responses with
known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from bandwidth import bandwidth_hz, error_pct, read_table
from modelfit import (KEYS, fit_bank, fit_pair, fit_real_pole, fit_servo, output_pole, pair, read_params, trim_setting,
                      unit_law, write_params)
from noise import fit_white_flicker, integrate_rms

CASES = Path(__file__).resolve().parent / "cases"
MINUS_3DB = math.sqrt(10 ** 0.3 - 1)
GRID = np.logspace(4, 9, 401)


def single_pole(frequency, pole, gain=1.0):
    return gain / np.abs(1 + 1j * np.asarray(frequency) / pole)


# bandwidth

def test_single_pole_bandwidth():
    found = bandwidth_hz(list(GRID), list(single_pole(GRID, 40e6, gain=5e3)))
    assert found == pytest.approx(40e6 * MINUS_3DB, rel=2e-3)


def test_bandwidth_from_a_written_table(tmp_path):
    table = tmp_path / "response.txt"
    table.write_text("frequency output\n" + "".join(f"{f:.8e} {m:.8e}\n" for f, m in zip(GRID, single_pole(GRID, 2e6))))
    rows = np.array(read_table(table, 2))
    assert bandwidth_hz(list(rows[:, 0]), list(rows[:, 1])) == pytest.approx(2e6 * MINUS_3DB, rel=2e-3)


def test_bandwidth_never_falls():
    with pytest.raises(ValueError):
        bandwidth_hz(list(GRID[:50]), list(single_pole(GRID[:50], 1e9)))


def test_error_in_both_orders():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert error_pct(90.0, 100.0) == pytest.approx(10.0)


def test_model_and_chain_bandwidth_swapped():
    model = bandwidth_hz(list(GRID), list(single_pole(GRID, 100e6)))
    chain = bandwidth_hz(list(GRID), list(single_pole(GRID, 90e6)))
    assert error_pct(model, chain) == pytest.approx(100 * (100 / 90 - 1), rel=2e-3)
    assert error_pct(chain, model) == pytest.approx(10.0, rel=2e-3)


@pytest.mark.parametrize("name, columns", [("garbled_response.txt", 2), ("truncated_density.txt", 2)])
def test_garbled_tables_fail(name, columns):
    with pytest.raises(ValueError):
        read_table(CASES / name, columns)


def test_falling_frequencies_fail(tmp_path):
    table = tmp_path / "backwards.txt"
    table.write_text("2e6 1\n1e6 1\n")
    with pytest.raises(ValueError):
        read_table(table, 2)


# noise

def test_white_noise_integral():
    density = np.full(GRID.shape, 4e-12)
    assert integrate_rms(GRID, density, 1e4, 2e6) == pytest.approx(4e-12 * math.sqrt(2e6 - 1e4), rel=1e-6)


def test_flicker_noise_integral():
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt(1e-20 / frequency)
    assert integrate_rms(frequency, density, 1e3, 2e6) == pytest.approx(math.sqrt(1e-20 * math.log(2e3)), rel=1e-6)


def test_noise_band_edges_swapped():
    density = np.full(GRID.shape, 4e-12)
    with pytest.raises(ValueError):
        integrate_rms(GRID, density, 2e6, 1e4)


def test_noise_band_outside_table():
    density = np.full(GRID.shape, 4e-12)
    with pytest.raises(ValueError):
        integrate_rms(GRID, density, 1e3, 2e6)


@pytest.mark.parametrize("white, corner", [(1e-23, 2e4), (2e-23, 1e4)])
def test_white_and_flicker_fit(white, corner):
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt(white * (1 + corner / frequency))
    assert fit_white_flicker(frequency, density, 1e3, 2e6) == pytest.approx((white, corner), rel=1e-6)


# model fits

def test_pair_fit():
    frequency = np.logspace(4, 9.5, 221)
    response = -4.5e3 * pair(frequency, 120e6, 0.8)
    gain, f0, q = fit_pair(frequency, response)
    assert gain == pytest.approx(4.5e3, rel=1e-3)
    assert f0 == pytest.approx(120e6, rel=1e-3)
    assert q == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("pole", [2e6, 150e6])
def test_real_pole_fit(pole):
    assert fit_real_pole(GRID, single_pole(GRID, pole, gain=1.1)) == pytest.approx(pole, rel=1e-3)


def test_bank_fit_and_trim():
    law = {"c_unit_min_f": 0.9e-12, "c_unit_span_f": 0.2e-12, "v_mid_v": 0.7, "v_width_v": 0.2}
    params = {"r_d_ohm": 7.8e3, "c_out_f": 0.12e-12, **law}
    poles = {(code, round(0.3 * step, 6)): output_pole(params, code, 0.3 * step) for code in range(8) for step in range(7)}
    found = fit_bank(poles, params["r_d_ohm"], params["c_out_f"])
    for key, value in law.items():
        assert found[key] == pytest.approx(value, rel=0.02)
    assert found["worst_error_pct"] < 0.1

    code, vfine = trim_setting(params, 2e6, 1.8)
    assert output_pole(params, code, vfine) == pytest.approx(2e6, rel=1e-6)
    assert unit_law(vfine, *law.values()) > law["c_unit_min_f"]


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, {key: 1.0 + index for index, key in enumerate(KEYS)}, "a test corner")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == list(KEYS)
    assert read_params(path) == {key: pytest.approx(1.0 + index) for index, key in enumerate(KEYS)}
    with pytest.raises(ValueError):
        write_params(path, {key: 1.0 for key in KEYS[1:]}, "a test corner")


def test_garbled_parameter_file():
    with pytest.raises(ValueError):
        read_params(CASES / "model_params_garbled.txt")


# servo

def servo_start(entry, tau, window, start=0.91, held=0.81, dead=0.0, vdd=1.8, t_enable=1e-6):
    """ENT, DONE and OUT of one start: OUT sits at start from entry, waits
    dead, then falls to held with tau."""
    time = np.linspace(0, 12e-6, 24001)
    since = time - t_enable
    entered = np.where(since >= entry, vdd, 0.0)
    done = np.where(since >= window, vdd, 0.0)
    moving = np.clip(since - entry - dead, 0, window - entry - dead)
    out = np.where(since >= entry, held + (start - held) * np.exp(-moving / tau), 0.0)
    return time, out, entered, done


def test_servo_fit_of_an_exponential():
    found = fit_servo(*servo_start(1.2e-6, 0.3e-6, 5e-6, dead=0.7e-6), 1.8, 1e-6)
    assert found["servo_entry_us"] == pytest.approx(1.2, abs=1e-3)
    assert found["servo_window_us"] == pytest.approx(5.0, abs=1e-3)
    assert found["servo_tau_us"] == pytest.approx(0.3, rel=3e-3)
    assert found["delay_us"] == pytest.approx(0.7, abs=2e-3)
    assert found["start_v"] == pytest.approx(0.91, abs=1e-9)
    assert found["held_v"] == pytest.approx(0.81, abs=1e-5)


def test_servo_fit_refuses_a_start_that_does_not_settle():
    with pytest.raises(ValueError):
        fit_servo(*servo_start(1.2e-6, 3e-6, 5e-6), 1.8, 1e-6)
    with pytest.raises(ValueError):
        fit_servo(*servo_start(1.2e-6, 0.3e-6, 5e-6, dead=3.2e-6), 1.8, 1e-6)
    with pytest.raises(ValueError):
        fit_servo(*servo_start(1.2e-6, 0.3e-6, 5e-6, start=0.815), 1.8, 1e-6)
    time, out, entered, done = servo_start(1.2e-6, 0.3e-6, 5e-6)
    with pytest.raises(ValueError):
        fit_servo(time, out, entered, np.zeros_like(done), 1.8, 1e-6)
    with pytest.raises(ValueError):
        fit_servo(time, out, np.full_like(entered, 1.8), done, 1.8, 1e-6)
