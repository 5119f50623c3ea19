#!/usr/bin/env python3
"""Run the bench measures on signals with known answers and compare their figures."""

import math
import os
import re
import subprocess
import sys

# deck in tests/cases: {figure: (expected, tolerance)}, None where the figure must not come out;
# "Error" names the start of an error line that the measure must print
WRONG_STATE = "the operating point is not the normal closed-loop state"
CASES = {
    "measure_whole_ramp.spice": {
        "cal_us": (12.6004, 0.002), "offset_mv": (0.2, 1e-4), "offset_out_mv": (0.4, 1e-4),
        "vocm_error_mv": (-10.0, 1e-3), "settle_ns": (99.9, 0.2), "offset_untrimmed_mv": (1.5, 1e-3),
        "settle_final_ns": (99.9, 0.2), "gain_error_pct": (0.0, 0.005),
    },
    "measure_whole_overshoot.spice": {
        "cal_us": (8.0004, 0.002), "offset_mv": (0.3, 1e-4), "offset_out_mv": (-0.6, 1e-4),
        "vocm_error_mv": (20.0, 1e-3), "settle_ns": (150.0, 0.2), "offset_untrimmed_mv": (0.3, 1e-3),
        "settle_final_ns": (150.0, 0.2), "gain_error_pct": (0.0, 0.005),
    },
    "measure_whole_early_glitch.spice": {"cal_us": (12.6004, 0.002)},
    "measure_whole_gain_short.spice": {
        "settle_ns": (1500.0, 0.01), "offset_mv": (0.2, 1e-4), "settle_final_ns": (99.9, 0.2),
        "gain_error_pct": (-0.5, 0.005),
    },
    "measure_whole_no_cal_done.spice": {"cal_us": None},
    "measure_whole_no_step.spice": {"settle_ns": None, "Error": "the pins did not step"},
    "measure_dac_up_short.spice": {"span_mv": (8.82, 1e-3), "step_mv": (0.38, 1e-4), "step_min_mv": (0.28, 1e-4)},
    "measure_dac_down_short.spice": {"span_mv": (8.82, 1e-3), "step_mv": (0.48, 1e-4), "step_min_mv": (0.08, 1e-4)},
    "measure_swing_gain_and_cm.spice": {"swing_vpp": (1.32, 0.05)},
    "measure_swing_cm_and_gain.spice": {"swing_vpp": (1.32, 0.05)},
    "measure_startup_dm_last.spice": {"start_us": (1.5, 0.01)},
    "measure_startup_cm_last.spice": {"start_us": (1.5, 0.01)},
    "measure_startup_kick_falls.spice": {
        "start_us": (1.5, 0.01), "kick_falls": (3, 0), "bias_ok_us": (0.5, 0.002), "gate_error_pct": (1.25, 0.01),
    },
    "measure_startup_gate_above.spice": {
        "start_us": (1.5, 0.01), "kick_falls": (0, 0), "bias_ok_us": (1.0, 0.002), "gate_error_pct": (5.0, 0.01),
    },
    "measure_startup_gate_after_ramp.spice": {
        "start_us": (1.5, 0.01), "kick_falls": (1, 0), "bias_ok_us": (-3.0, 0.002), "gate_error_pct": (2.0, 0.01),
    },
    "measure_startup_no_kick.spice": {
        "start_us": (1.5, 0.01), "kick_falls": None, "bias_ok_us": None, "gate_error_pct": None,
        "Error": "no kick waveform",
    },
    "measure_startup_no_unit.spice": {
        "kick_falls": (1, 0), "bias_ok_us": (0.5, 0.002), "gate_error_pct": None, "Error": "no unit current",
    },
    "measure_whole_gain_error.spice": {
        "settle_ns": (1500.0, 0.01), "settle_final_ns": (99.9, 0.2), "gain_error_pct": (-0.2, 0.005),
    },
    "measure_whole_no_output_step.spice": {
        "settle_ns": (1500.0, 0.01), "settle_final_ns": None, "gain_error_pct": None,
        "Error": "the output did not follow the step",
    },
    "measure_ac_one_pole.spice": {
        "gain_db": (100.0, 0.01), "ugf_mhz": (30.0, 0.1), "rz_ohm": (1500.0, 0.5),
    },
    "measure_ac_reversed.spice": {"gain_db": None, "ugf_mhz": None, "rz_ohm": (1500.0, 0.5)},
    "measure_ac_no_gain.spice": {"gain_db": None, "ugf_mhz": None, "rz_ohm": (1500.0, 0.5)},
    "measure_ac_wrong_state.spice": {
        "gain_db": None, "ugf_mhz": None, "rz_ohm": None, "Error": WRONG_STATE,
    },
    "measure_loop_two_pole.spice": {
        "pm_deg": (51.90, 0.1), "crossover_mhz": (7.8615, 0.02), "cm_pm_rest_deg": (67.64, 0.1),
        "cm_pm_swing_deg": (49.57, 0.1), "cm_pm_deg": (49.57, 0.1), "aux_pm_deg": (72.98, 0.1),
    },
    "measure_loop_loaded_break.spice": {
        "pm_deg": (39.76, 0.1), "crossover_mhz": (7.6941, 0.02), "cm_pm_rest_deg": (59.14, 0.1),
        "cm_pm_swing_deg": (33.30, 0.1), "cm_pm_deg": (33.30, 0.1), "aux_pm_deg": (72.98, 0.1),
    },
    "measure_loop_reversed.spice": {"pm_deg": None, "cm_pm_deg": (49.57, 0.1), "aux_pm_deg": (72.98, 0.1)},
    "measure_loop_no_aux.spice": {"pm_deg": (51.90, 0.1), "cm_pm_deg": (49.57, 0.1), "aux_pm_deg": None},
    "measure_loop_held_wrong.spice": {
        "pm_deg": (51.90, 0.1), "cm_pm_rest_deg": (67.64, 0.1), "cm_pm_swing_deg": None, "cm_pm_deg": None,
        "aux_pm_deg": (72.98, 0.1), "Error": "the held operating point is not",
    },
    "measure_loop_wrong_state.spice": {
        "pm_deg": None, "cm_pm_deg": None, "aux_pm_deg": None, "Error": WRONG_STATE,
    },
    "measure_noise_resistors.spice": {
        "rppd_noise_ratio": (1.0, 1e-3), "noise_nv": (14.064, 0.01), "noise_closed_nv": (28.128, 0.01),
    },
    "measure_noise_no_temperature.spice": {
        "rppd_noise_ratio": None, "noise_nv": (14.064, 0.01), "noise_closed_nv": (28.128, 0.01),
    },
    "measure_noise_no_input.spice": {
        "rppd_noise_ratio": (1.0, 1e-3), "noise_nv": None, "noise_closed_nv": (28.128, 0.01),
    },
    "measure_noise_wrong_state.spice": {
        "rppd_noise_ratio": None, "noise_nv": None, "noise_closed_nv": None, "Error": WRONG_STATE,
    },
    "measure_power_resistors.spice": {
        "power_mw": (3.42, 1e-3), "iavdd_ua": (1000.0, 0.1), "idvdd_ua": (100.0, 0.01),
        "ivcm_ua": (5.9976, 1e-3),
    },
    "measure_power_reversed.spice": {"power_mw": None, "iavdd_ua": None, "Error": "the supplies deliver no power"},
    "measure_power_no_dvdd.spice": {"power_mw": None, "idvdd_ua": None, "Error": "the supplies deliver no power"},
    "measure_power_no_vcm.spice": {"power_mw": None, "ivcm_ua": None, "Error": "the supplies deliver no power"},
    "measure_psrr_known_gain.spice": {"psrr_db": (100.0, 0.01)},
    "measure_psrr_no_supply.spice": {"psrr_db": None, "Error": "the output does not respond to avdd"},
    "measure_psrr_wrong_state.spice": {"psrr_db": None, "Error": WRONG_STATE},
    "measure_swing_state_checked.spice": {"swing_vpp": (1.32, 0.05)},
    "measure_swing_wrong_state.spice": {"swing_vpp": None, "Error": WRONG_STATE},
    "measure_swing_no_edge.spice": {"swing_vpp": None, "Error": "the output kept its gain"},
    "measure_stage2_known.spice": {"gm2_ms": (1.5, 1e-4), "rz_ohm": (1200.0, 0.1), "rz_gm2": (1.8, 1e-4)},
    "measure_stage2_reversed.spice": {"gm2_ms": None, "rz_gm2": None, "Error": "gm2 -0.0015 S"},
    "measure_stage2_cc_shorted.spice": {"gm2_ms": None, "rz_ohm": None, "rz_gm2": None, "Error": "gm2 "},
    "measure_stage2_wrong_state.spice": {"gm2_ms": None, "rz_gm2": None, "Error": "wrong operating point"},
    "measure_feedback_p_high.spice": {
        "beta_mag": (0.46655, 2e-4), "beta_phase_deg": (-20.703, 0.02), "beta_error": (0.3535, 3e-4),
        "gain_ratio": (1.005, 1e-4), "pn_balance_pct": (1.0, 1e-3),
    },
    "measure_feedback_n_high.spice": {
        "beta_mag": (0.46655, 2e-4), "beta_phase_deg": (-20.703, 0.02), "beta_error": (0.3535, 3e-4),
        "gain_ratio": (1.005, 1e-4), "pn_balance_pct": (-0.990, 1e-3),
    },
    "measure_feedback_open.spice": {
        "beta_mag": None, "beta_phase_deg": None, "beta_error": None, "Error": "no feedback factor",
    },
    "measure_thd_known.spice": {"thd_dbc": (-79.586, 0.02), "hd2_dbc": (-80.0, 0.02), "hd3_dbc": (-90.0, 0.02)},
    "measure_thd_swapped.spice": {"thd_dbc": (-79.586, 0.02), "hd2_dbc": (-90.0, 0.02), "hd3_dbc": (-80.0, 0.02)},
    "measure_thd_no_output.spice": {
        "thd_dbc": None, "hd2_dbc": None, "hd3_dbc": None, "Error": "the output does not follow the input",
    },
    "measure_thd_wrong_state.spice": {"thd_dbc": None, "hd2_dbc": None, "Error": WRONG_STATE},
    "measure_pd_known.spice": {
        "cal_us": (12.6004, 0.002), "offset_before_mv": (0.2, 1e-4), "pd_current_ua": (0.3, 1e-4),
        "iavdd_ua": (0.1, 1e-4), "idvdd_ua": (0.1, 1e-4), "ivcm_ua": (0.1, 1e-4), "pd_bias_ok": (0, 1e-6),
        "pd_code_kept": (1, 0), "wake_us": (0.3724, 0.002), "offset_mv": (0.2, 1e-4),
    },
    "measure_pd_code_lost.spice": {"pd_code_kept": (0, 0), "pd_bias_ok": (1, 1e-6), "wake_us": (0.3724, 0.002)},
}

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/test/measure"
    os.makedirs(out, exist_ok=True)
    root = os.getcwd()
    # ngspice runs in the output folder, so what a measure writes lands there; includes come
    # from the project's root through the source path
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath {root} )\n")
    passed = failed = 0
    for deck, expected in CASES.items():
        path = os.path.join("tests", "cases", deck)
        if not os.path.exists(path):
            print(f"missing case {path}")
            failed += 1
            continue
        run = subprocess.run(["ngspice", "-b", os.path.join(root, path)], capture_output=True, text=True,
                             timeout=120, cwd=out)
        log = run.stdout + run.stderr
        with open(os.path.join(out, deck + ".log"), "w") as handle:
            handle.write(log)
        found = figures(log)
        errors = [line.strip()[len("Error: "):] for line in log.splitlines() if line.strip().startswith("Error: ")]
        for name, want in expected.items():
            got = found.get(name)
            if name == "Error":
                ok = any(error.startswith(want) for error in errors)
                note = f"no error line starting '{want}'"
            elif want is None:
                ok = got is None
                note = f"{name} must not come out, got {got}"
            else:
                ok = got is not None and abs(got - want[0]) <= want[1]
                note = f"{name} = {got}, expected {want[0]} within {want[1]}"
            if ok:
                passed += 1
            else:
                failed += 1
                print(f"{deck}: {note}")
    print(f"measure: {passed} passed, {failed} failed")
    with open(os.path.join(os.path.dirname(out), "measure.passed"), "w") as handle:
        handle.write(f"{passed}\n")
    with open(os.path.join(os.path.dirname(out), "measure.failed"), "w") as handle:
        handle.write(f"{failed}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
