"""Model bench: block runs give the real-number model's parameters at this
corner, Icarus runs the model, and the transistor chain is the reference."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bandwidth import bandwidth_hz, error_pct, read_table  # noqa: E402
from modelfit import fit_bank, fit_pair, fit_real_pole, fit_servo, read_params, trim_setting, write_params  # noqa: E402
from noise import fit_white_flicker, integrate_rms  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])

NOISE_BAND = (1e3, 2e6)
TARGET_HZ = 2e6
QUIESCENT_WINDOW = (0.5, 1.3)
SERVO_EN = 1e-6
SERVO_STEP = 0.1


def fail(message):
    sys.exit(f"model: {message}")


def spice(deck, **values):
    text = (ROOT / "benches" / deck).read_text()
    values.update(HEADER=os.environ["SIGNOFF_HEADER"], NETLIST=os.environ["SIGNOFF_NETLIST"],
                  ROOT=str(ROOT), DIR=str(FOLDER))
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        fail(f"{deck}: a placeholder is left")
    path = FOLDER / deck
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=FOLDER, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (FOLDER / f"{path.stem}.log").write_text(log)
    # ngspice falls back from dynamic to true gmin stepping on its own; only
    # a failure of that fallback or of any later step voids the run
    checked = re.sub(r"^Warning: Dynamic gmin stepping failed$", "", log, flags=re.M)
    if done.returncode or re.search(r"^error|failed|out of range|singular|timestep too small|no such file", checked, re.I | re.M):
        fail(f"{deck} did not run cleanly, see {path.stem}.log\n{log[-1500:]}")
    return log


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        fail(f"{name} printed {len(found)} times")
    return float(found[0])


def columns(name, count):
    return np.array(read_table(FOLDER / name, count))


def icarus(params, range_bit, code, vfine, low, high, per_decade, dt, tag):
    binary = FOLDER / f"sweep_{tag}.vvp"
    build = ["iverilog", "-g2012", f"-Php_frontend_model_sweep.DT={dt}", "-s", "hp_frontend_model_sweep",
             "-o", str(binary), str(ROOT / "rtl/hp_ctrl.sv"), str(ROOT / "model/hp_frontend_model.sv"),
             str(ROOT / "model/hp_frontend_model_sweep.sv")]
    done = subprocess.run(build, capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog failed\n{done.stdout}{done.stderr}")
    response, density = FOLDER / f"model_{tag}.txt", FOLDER / f"model_density_{tag}.txt"
    run = ["vvp", "-n", str(binary), f"+hp_params={params}", f"+range={range_bit}", f"+code={code}",
           f"+vfine={vfine:.6f}", f"+vdd={VDD}", f"+fmin={low:g}", f"+fmax={high:g}", f"+ppd={per_decade}",
           f"+response={response}", f"+density={density}"]
    done = subprocess.run(run, cwd=FOLDER, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (FOLDER / f"sweep_{tag}.log").write_text(log)
    if done.returncode or re.search(r"error|fatal", log, re.I):
        fail(f"model sweep {tag} failed\n{log[-1500:]}")
    return log, np.array(read_table(response, 3)), np.array(read_table(density, 2))


def main():
    # transistor chain: operating points, wide range, noise, start-up
    log = spice("model_chain.sp")
    vq = printed(log, "vq_v")
    tout = printed(log, "tout_v")
    idd_on = printed(log, "idd_on_a")
    idd_off = printed(log, "idd_off_a")

    wide = columns("chain_wide.txt", 5)
    frequency = wide[:, 0]
    tia = wide[:, 1] + 1j * wide[:, 2]
    chain_bw = bandwidth_hz(list(frequency), list(wide[:, 3]))

    z_tia, f0, q = fit_pair(frequency, tia)

    noise = columns("chain_noise.txt", 2)
    in_white, f_corner = fit_white_flicker(noise[:, 0], noise[:, 1], *NOISE_BAND)
    chain_noise = integrate_rms(noise[:, 0], noise[:, 1], *NOISE_BAND)

    startup = np.array(read_table(FOLDER / "chain_startup.txt", 2, positive_start=False))
    t_start = settle_time(startup, t_enable=1e-6)

    # gain stage, bank and buffer driven at TOUT
    spice("model_output.sp", TOUT_V=f"{tout:.6f}")
    r_d = columns("output_rgout.txt", 2)[0, 1]
    output = columns("output_wide.txt", 4)
    gain_stage, gain_buffer = output[0, 1], output[0, 2]
    f_out_wide = fit_real_pole(output[:, 0], output[:, 3])
    c_out = 1 / (2 * math.pi * r_d * f_out_wide)

    poles = {}
    for code in range(8):
        for step in range(7):
            table = columns(f"output_narrow_{10 * code + step}.txt", 2)
            poles[(code, round(0.3 * step, 6))] = fit_real_pole(table[:, 0], table[:, 1])
    bank = fit_bank(poles, r_d, c_out)

    # Start-up with the servo, wide range, from OUT set SERVO_STEP above
    # 0.5 VDD by a DC input current. OUT is read again at the run's end to
    # see how well the correction holds.
    z_total = z_tia * gain_stage * gain_buffer
    target = 0.5 * VDD
    spice("model_servo.sp", ISTEP=f"{(target + SERVO_STEP - vq) / z_total:.6e}", SUPPLY=f"{VDD}")
    wave = np.array(read_table(FOLDER / "servo_wave.txt", 4, positive_start=False))
    try:
        servo = fit_servo(*wave.T, VDD, SERVO_EN)
    except ValueError as error:
        fail(f"servo fit: {error}")
    if abs(servo["start_v"] - target - SERVO_STEP) > 0.02:
        fail(f"OUT starts {1e3 * (servo['start_v'] - target):.1f} mV from 0.5 VDD in the servo run, "
             f"not {1e3 * SERVO_STEP:.0f} mV")
    servo_hold = wave[-1, 1] - servo["held_v"]

    params = {
        "vq_v": vq, "z_tia_ohm": z_tia, "f0_tia_hz": f0, "q_tia": q,
        "gain_stage": gain_stage, "gain_buffer": gain_buffer,
        "r_d_ohm": r_d, "c_out_f": c_out,
        "c_unit_min_f": bank["c_unit_min_f"], "c_unit_span_f": bank["c_unit_span_f"],
        "v_mid_v": bank["v_mid_v"], "v_width_v": bank["v_width_v"],
        "in_white_a2hz": in_white, "f_corner_hz": f_corner,
        "idd_on_a": idd_on, "idd_off_a": idd_off, "t_start_s": t_start, "vdd_v": VDD,
        "servo_entry_us": servo["servo_entry_us"], "servo_tau_us": servo["servo_tau_us"],
        "servo_window_us": servo["servo_window_us"],
    }
    corner = f"{CORNER} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {VDD} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)"
    path = FOLDER / "hp_params.txt"
    write_params(path, params, corner)
    print(f"bank fit: worst unit capacitance error {bank['worst_error_pct']:.2f} % over 8 codes and 7 VFINE values")

    # The delivered file of this corner must still describe the circuit. With
    # no such file the figure is not printed, and its row fails unmeasured.
    delivered = ROOT / "model" / "params" / f"{CORNER}.txt"
    if delivered.exists():
        old = read_params(delivered)
        drift = max(abs(params[key] / old[key] - 1) for key in params)
        print(f"params_drift_pct = {100 * drift:.4f}")

    # model, wide range
    log, response, density = icarus(path, 0, 0, 0.0, 1e5, 1e9, 20, 20e-12, "wide")
    model_tz = response[0, 1]
    model_bw = bandwidth_hz(list(response[:, 0]), list(response[:, 1]))
    model_noise = integrate_rms(density[:, 0], density[:, 1], *NOISE_BAND)
    model_window = printed(log, "servo_window_s")
    model_residual = printed(log, "servo_residual_v")

    # model trim, then the model and the transistors at that setting
    code, vfine = trim_setting(params, TARGET_HZ, VDD)
    _, narrow, _ = icarus(path, 1, code, vfine, 1e4, 2e7, 40, 1e-9, "narrow")
    model_narrow = bandwidth_hz(list(narrow[:, 0]), list(narrow[:, 1]))
    spice("model_narrow.sp", CODE=code, VFINE=f"{vfine:.6f}")
    reference = columns("chain_narrow.txt", 2)
    chain_narrow = bandwidth_hz(list(reference[:, 0]), list(reference[:, 1]))

    print(f"chain_bw_mhz = {chain_bw / 1e6:.3f}")
    print(f"bw_mhz = {model_bw / 1e6:.3f}")
    print(f"bw_error_pct = {error_pct(model_bw, chain_bw):.3f}")
    print(f"tz_db = {20 * math.log10(model_tz):.3f}")
    print(f"trim_code = {code}")
    print(f"trim_vfine_v = {vfine:.4f}")
    print(f"narrow_bw_mhz = {model_narrow / 1e6:.4f}")
    print(f"chain_narrow_bw_mhz = {chain_narrow / 1e6:.4f}")
    print(f"narrow_error_pct = {error_pct(model_narrow, chain_narrow):.3f}")
    print(f"noise_na = {model_noise * 1e9:.3f}")
    print(f"chain_noise_na = {chain_noise * 1e9:.3f}")
    print(f"power_mw = {idd_on * VDD * 1e3:.4f}")
    print(f"servo_entry_us = {servo['servo_entry_us']:.4f}")
    print(f"servo_tau_us = {servo['servo_tau_us']:.4f}")
    print(f"servo_window_us = {model_window * 1e6:.4f}")
    print(f"chain_servo_window_us = {servo['servo_window_us']:.4f}")
    print(f"servo_residual_mv = {model_residual * 1e3:.3g}")
    print(f"chain_servo_residual_mv = {(servo['held_v'] - target) * 1e3:.4f}")
    print(f"chain_servo_hold_mv = {servo_hold * 1e3:.4f}")
    print(f"chain_servo_delay_us = {servo['delay_us']:.4f}")
    print(f"off_current_ua = {idd_off * 1e6:.4f}")


def settle_time(wave, t_enable):
    """Time from EN rising until OUT enters the quiescent window for good,
    as the start-up row reads it."""
    outside = np.nonzero((wave[:, 1] < QUIESCENT_WINDOW[0]) | (wave[:, 1] > QUIESCENT_WINDOW[1]))[0]
    if outside.size == 0 or outside[-1] + 1 >= len(wave):
        fail("OUT is not inside the quiescent window at the end of the start-up run")
    if wave[outside[-1], 0] < t_enable:
        fail("OUT was inside the quiescent window before EN rose")
    return wave[outside[-1] + 1, 0] - t_enable


if __name__ == "__main__":
    main()
