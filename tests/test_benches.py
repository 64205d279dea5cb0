"""The benches' own measurements, on stand-in front ends with known answers."""

import math

import numpy as np
import pytest

from benchdeck import DeckError, ROOT, run, run_trim

# A single pole is 3.0103 dB down at its corner; the benches read -3 dB, a
# hair below it.
MINUS_3DB = math.sqrt(10 ** 0.3 - 1)


def test_ac_wide_single_pole():
    found = run("ac_wide", "single_pole_frontend.spice")
    assert found["tz_db"][0] == pytest.approx(20 * math.log10(5e3), abs=0.02)
    assert found["bw_mhz"][0] == pytest.approx(50 * MINUS_3DB, rel=0.01)
    assert found["ztia_db"][0] == pytest.approx(20 * math.log10(5e3), abs=0.02)
    assert found["gain_db"][0] == pytest.approx(0, abs=0.01)
    assert found["buffer_db"][0] == pytest.approx(0, abs=0.01)
    assert abs(found["peaking_db"][0]) < 0.05


def test_ac_narrow_single_pole():
    found = run("ac_narrow", "single_pole_frontend.spice")
    assert found["tz_db"][0] == pytest.approx(73.98, abs=0.02)
    assert found["bw_mhz"][0] == pytest.approx(50 * MINUS_3DB, rel=0.01)


def loop_margin(gain, poles):
    """Phase margin of gain / prod(1 + j f / p), found on a fine grid."""
    frequency = np.logspace(4, 10, 200001)
    loop = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    unity = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[unity])), frequency[unity]


def test_loop_two_pole():
    found = run("loop", "two_pole_loop.spice")
    margin, unity = loop_margin(100, [10e6, 1 / (2 * math.pi * 500 * (2e-12 + 0.067e-12 + 15e-15))])
    for range_name in ("wide", "narrow"):
        assert found[f"pm_{range_name}_deg"][0] == pytest.approx(margin, abs=1.0)
        assert found[f"loop_gain_{range_name}_db"][0] == pytest.approx(40, abs=0.1)
        assert found[f"unity_{range_name}_hz"][0] == pytest.approx(unity, rel=0.02)


def test_tran_step_and_power():
    found = run("tran", "square_law_frontend.spice", ".param square_k=0")
    assert found["vq_v"][0] == pytest.approx(0.8 + 5e3 * 1e-9, abs=1e-3)
    assert found["vfs_v"][0] == pytest.approx(0.8 + 0.25, abs=1e-3)
    assert found["tz_db"][0] == pytest.approx(73.98, abs=0.05)
    assert found["power_mw"][0] == pytest.approx(1.8, rel=0.01)


def test_thd_square_law():
    found = run("thd", "square_law_frontend.spice", ".param square_k=1.6")
    assert found["thd_dbc"][0] == pytest.approx(20 * math.log10(1.6 * 0.125 / 2), abs=0.3)


def test_startup_rc():
    found = run("startup", "enable_rc_frontend.spice")
    # OUT enters 0.5 V on 0.9 (1 - exp(-t / 1 us)); the supply ramp is over by then.
    expected = 1e6 * 1e-6 * math.log(0.9 / 0.4)
    assert found["settle_us"] == pytest.approx([expected, expected], abs=0.02)
    assert found["out_off_v"][0] == pytest.approx(0, abs=1e-3)


def test_noise_resistor():
    found = run("noise", "noisy_resistor_frontend.spice")
    kt = 1.380649e-23 * (27 + 273.15)
    expected = math.sqrt(4 * kt / 10e3 * (2e6 - 1e3)) * 1e9
    assert found["in_rms_na"][0] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("offset, pole, passes", [("0.9", "3.1831p", 1), ("0.3", "3.1831p", 0), ("0.9", "6.3662p", 0)])
def test_mc_pass(tmp_path, offset, pole, passes):
    """The single-pole stand-in with its buffer lifted by an offset, and its pole moved."""
    text = (ROOT / "tests" / "cases" / "single_pole_frontend.spice").read_text()
    text = text.replace("ebuffer OUT VSS POLE VSS 1", f"ebuffer OUT SHIFT POLE VSS 1\nvoffset SHIFT VSS {offset}")
    text = text.replace("cpole POLE VSS 3.1831p", f"cpole POLE VSS {pole}")
    standin = tmp_path / "frontend.spice"
    standin.write_text(text)
    found = run("mc", str(standin))
    assert found["pass"][0] == passes
    assert found["vq_v"][0] == pytest.approx(float(offset), abs=1e-3)


def pole(code, vfine, f0, step, bend, tune):
    return f0 / ((1 + step * code + bend * code**2) * (1 + tune * vfine / 1.8)) * MINUS_3DB


def trim_expected(f0, step, bend, tune, target=2e6):
    fast = [pole(code, 0, f0, step, bend, tune) for code in range(8)]
    slow = [pole(code, 1.8, f0, step, bend, tune) for code in range(8)]
    spare = [min(fast[code] - target, target - slow[code]) for code in range(8)]
    best = int(np.argmax(spare))
    gaps = [fast[code + 1] - slow[code] for code in range(7)]
    return {"trim_code": best, "overlap_pct": 100 * min(gaps) / target, "worst": int(np.argmin(gaps)),
            "span_high_pct": 100 * (fast[0] - target) / target, "span_low_pct": 100 * (target - slow[7]) / target}


def trim_figures(result):
    assert result.returncode == 0, result.stderr + result.stdout
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line and not line.startswith("code")}


@pytest.mark.parametrize("bend", [0.02, -0.008])
def test_trim_search(tmp_path, bend):
    """The worst overlap sits at the top codes for one bend and at the bottom for the other."""
    f0, step, tune = 3.6e6, 0.125, 0.22
    params = f".param pole_f0={f0} pole_step={step} pole_bend={bend} pole_tune={tune}"
    found = trim_figures(run_trim(ROOT / "tests" / "cases" / "tunable_pole_frontend.spice", params, tmp_path))
    expected = trim_expected(f0, step, bend, tune)
    assert found["trim_code"] == expected["trim_code"]
    assert found["bw_mhz"] == pytest.approx(2.0, rel=0.002)
    assert found["overlap_pct"] == pytest.approx(expected["overlap_pct"], abs=0.3)
    assert found["span_high_pct"] == pytest.approx(expected["span_high_pct"], abs=0.3)
    assert found["span_low_pct"] == pytest.approx(expected["span_low_pct"], abs=0.3)
    # The fine voltage that puts the chosen code at 2 MHz by the formula.
    code = expected["trim_code"]
    vfine = 1.8 / tune * (f0 * MINUS_3DB / ((1 + step * code + bend * code**2) * 2e6) - 1)
    assert found["trim_vfine_v"] == pytest.approx(vfine, abs=0.01)


def test_trim_worst_pair_moves():
    """A check on the two cases above: their worst pairs are at opposite ends."""
    assert trim_expected(3.6e6, 0.125, 0.02, 0.22)["worst"] != trim_expected(3.6e6, 0.125, -0.008, 0.22)["worst"]


def test_trim_gap(tmp_path):
    """Codes whose ranges do not meet give a negative overlap."""
    params = ".param pole_f0=3.6e6 pole_step=0.125 pole_bend=0 pole_tune=0.05"
    found = trim_figures(run_trim(ROOT / "tests" / "cases" / "tunable_pole_frontend.spice", params, tmp_path))
    expected = trim_expected(3.6e6, 0.125, 0, 0.05)
    assert expected["overlap_pct"] < 0
    assert found["overlap_pct"] == pytest.approx(expected["overlap_pct"], abs=0.3)


def test_trim_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt hp_frontend VDD VSS IIN OUT\nrbroken IIN\n.ends\n")
    result = run_trim(garbled, ".param pole_f0=3.6e6", tmp_path)
    assert result.returncode != 0


def test_trim_missing_netlist_fails(tmp_path):
    result = run_trim(tmp_path / "absent.spice", ".param pole_f0=3.6e6", tmp_path)
    assert result.returncode != 0


def test_deck_error_is_raised():
    with pytest.raises(DeckError):
        run("ac_wide", "garbled_frontend.spice")
