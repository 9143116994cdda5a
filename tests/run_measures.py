#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys
import tempfile

CASES = pathlib.Path(__file__).parent / "cases"
MISSES = pathlib.Path(__file__).parent / "misses"

# EXPECTED FIGURES
# name: (value, tolerance, relative)
KNOWN = {
    "regulation_known": {
        "wakeup_us": (0.8745, 0.005, True),
        "vout_mean": (3.0001, 0.001, False),
        "vout_min": (2.98, 0.001, False),
        "vout_max": (3.02, 0.001, False),
        "ripple_mv": (40.0, 0.01, True),
        "efficiency_pct": (66.667, 0.005, True),
        "iq_ua": (25.0, 0.005, True),
    },
    "regulation_one_crossing": {
        "wakeup_us": (0.860156, 1e-5, False),
        "vout_mean": (3.000451, 1e-5, False),
        "vout_min": (2.98, 1e-4, False),
        "vout_max": (3.02, 1e-4, False),
        "ripple_mv": (40.0, 0.01, False),
    },
    "doubler_known": {
        "top_a": (3.03, 1e-4, False),
        "top_b": (3.01, 1e-4, False),
        "settle_mv": (30.0, 0.01, False),
        "bias_pa": (0.31, 1e-4, False),
        "bias_pb": (0.12, 1e-4, False),
        "bias_ra": (0.13, 1e-4, False),
        "bias_rb": (0.14, 1e-4, False),
        "bias_na": (0.15, 1e-4, False),
        "bias_nb": (0.16, 1e-4, False),
        "fwd_peak_mv": (310.0, 0.01, False),
        "t_wake": (300.5e-9, 1e-12, False),
        "wbias_pa": (0.23, 1e-4, False),
        "wbias_pb": (0.18, 1e-4, False),
        "wbias_ra": (0.19, 1e-4, False),
        "wbias_rb": (0.20, 1e-4, False),
        "wbias_na": (0.22, 1e-4, False),
        "wbias_nb": (0.21, 1e-4, False),
        "fwd_wake_mv": (230.0, 0.01, False),
        "vout_wake_end": (2.5, 1e-4, False),
    },
    "doubler_worst_last": {
        "top_a": (3.01, 1e-4, False),
        "top_b": (3.03, 1e-4, False),
        "settle_mv": (30.0, 0.01, False),
        "bias_pa": (0.11, 1e-4, False),
        "bias_nb": (0.36, 1e-4, False),
        "fwd_peak_mv": (360.0, 0.01, False),
        "wbias_pa": (0.17, 1e-4, False),
        "wbias_rb": (0.24, 1e-4, False),
        "wbias_na": (0.21, 1e-4, False),
        "wbias_nb": (0.25, 1e-4, False),
        "fwd_wake_mv": (250.0, 0.01, False),
    },
    "doubler_drain_a": {
        "wbias_pa": (0.23, 1e-4, False),
        "wbias_na": (0.26, 1e-4, False),
        "wbias_nb": (0.21, 1e-4, False),
        "fwd_wake_mv": (260.0, 0.01, False),
    },
    "startup_known": {
        "startup_us": (1.7495, 1e-4, False),
        "bias_pa": (0.27, 1e-4, False),
        "bias_pb": (0.11, 1e-4, False),
        "bias_ra": (0.12, 1e-4, False),
        "bias_rb": (0.13, 1e-4, False),
        "bias_na": (0.15, 1e-4, False),
        "bias_nb": (0.16, 1e-4, False),
        "fwd_ramp_mv": (270.0, 0.01, False),
    },
    "startup_worst_last": {
        "bias_pa": (0.11, 1e-4, False),
        "bias_rb": (0.29, 1e-4, False),
        "bias_na": (0.10, 1e-4, False),
        "bias_nb": (0.34, 1e-4, False),
        "fwd_ramp_mv": (340.0, 0.01, False),
    },
    "cmp_known": {
        "q_decision_fc": (500.0, 0.001, True),
        "q_ev_fc": (3000.0, 0.001, True),
        "toutp": (213.5e-9, 1e-12, False),
        "toutn": (511.5e-9, 1e-12, False),
        "delay_ns": (3.0, 0.001, False),
        "highpos": (3.5e-3, 1e-6, False),
        "lowpos": (-0.1e-3, 1e-6, False),
        "highneg": (0.2e-3, 1e-6, False),
        "lowneg": (-2.3e-3, 1e-6, False),
        "kick_mv": (2.5, 0.001, False),
        "offset_mv": (1.25, 0.001, False),
        "wrong_decisions": (0.0, 0.0, False),
    },
    "cmp_worst_last": {
        "toutp": (211.5e-9, 1e-12, False),
        "toutn": (513.5e-9, 1e-12, False),
        "delay_ns": (3.0, 0.001, False),
        "lowneg": (-3.7e-3, 1e-6, False),
        "kick_mv": (2.7, 0.001, False),
    },
    "ready_known": {
        "t_ready_release": (1.0005e-6, 1e-12, False),
        "t_ready": (4.001e-6, 1e-12, False),
        "ready_us": (3.0005, 1e-4, False),
        "vout_ready_v": (3.0001, 1e-4, False),
    },
    "decisions_known": {
        "toggle_errors": (4.0, 0.0, False),
        "toggles_counted": (6.0, 0.0, False),
        "lows_counted": (4.0, 0.0, False),
    },
    "modes_late_known": {
        "t_mode_release": (1.0005e-6, 1e-12, False),
        "vout_vdd_min_v": (-0.05, 1e-4, False),
        "late_pa": (0.21, 1e-4, False),
        "late_pb": (0.27, 1e-4, False),
        "late_ra": (0.12, 1e-4, False),
        "late_rb": (0.13, 1e-4, False),
        "late_na": (0.15, 1e-4, False),
        "late_nb": (0.16, 1e-4, False),
        "junction_late_mv": (270.0, 0.01, False),
        "t_first_low": (1.30225e-6, 1e-12, False),
        "t_first_low_end": (1.30875e-6, 1e-12, False),
        "highq_early_mv": (400.0, 0.01, False),
        "ready_early_mv": (300.0, 0.01, False),
    },
    "modes_late_worst_last": {
        "vout_vdd_min_v": (-0.07, 1e-4, False),
        "late_pa": (0.17, 1e-4, False),
        "late_pb": (0.11, 1e-4, False),
        "late_ra": (0.29, 1e-4, False),
        "late_rb": (0.19, 1e-4, False),
        "late_na": (0.34, 1e-4, False),
        "late_nb": (0.10, 1e-4, False),
        "junction_late_mv": (340.0, 0.01, False),
    },
    "modes_pull_known": {
        "t_mode_ready": (3.0005e-6, 1e-12, False),
        "t_pull": (10.0005e-6, 1e-12, False),
        "t_free": (10.3005e-6, 1e-12, False),
        "t_entry": (20.0005e-6, 1e-12, False),
        "t_step": (6.005e-6, 1e-12, False),
        "vout_pull_20ns_v": (2.33333, 1e-4, False),
        "kick_edges": (2.0, 0.0, False),
        "regulation_toggles": (3.0, 0.0, False),
        "vout_step_min_v": (2.95, 1e-4, False),
        "recovery_us": (1.888889, 1e-4, False),
        "pull_pa": (0.21, 1e-4, False),
        "pull_pb": (0.27, 1e-4, False),
        "pull_ra": (0.12, 1e-4, False),
        "pull_rb": (0.13, 1e-4, False),
        "pull_na": (0.15, 1e-4, False),
        "pull_nb": (0.16, 1e-4, False),
        "junction_pull_mv": (270.0, 0.01, False),
        "t_recovery_toggle": (10.0805e-6, 1e-12, False),
        "edge_nb": (0.6, 1e-4, False),
        "junction_pull_edge_mv": (600.0, 0.01, False),
        "q_return_pc": (200.0, 0.001, True),
        "i_return_peak_ma": (20.0, 0.001, True),
    },
    "modes_pull_worst_last": {
        "pull_pa": (0.17, 1e-4, False),
        "pull_pb": (0.11, 1e-4, False),
        "pull_ra": (0.29, 1e-4, False),
        "pull_rb": (0.19, 1e-4, False),
        "pull_na": (0.34, 1e-4, False),
        "pull_nb": (0.10, 1e-4, False),
        "junction_pull_mv": (340.0, 0.01, False),
        "junction_pull_edge_mv": (600.0, 0.01, False),
    },
    "clkdrv_known": {
        "rise_time": (4.0e-9, 1e-12, False),
        "fall_time": (2.0e-9, 1e-12, False),
        "edge_ns": (4.0, 0.001, False),
        "rise_lead_ns": (0.2, 0.001, False),
    },
    "clkdrv_worst_last": {
        "rise_time": (2.0e-9, 1e-12, False),
        "fall_time": (4.0e-9, 1e-12, False),
        "edge_ns": (4.0, 0.001, False),
        "rise_lead_ns": (0.2, 0.001, False),
    },
    "model_wakeup_known": {
        "t_release": (500.5e-9, 1e-12, False),
        "t_band": (1936.364e-9, 1e-12, False),
        "wakeup_transistor_us": (1.435864, 1e-5, False),
    },
    "model_pump_known": {
        "q_transfer_1v9_pc": (4.0, 0.001, True),
        "q_transfer_2v5_pc": (3.0, 0.001, True),
        "q_transfer_2v9_pc": (2.0, 0.001, True),
        "q_transfer_3v1_pc": (1.0, 0.001, True),
        "q_transfer_vddhigh_pc": (5.0, 0.001, True),
        "c_rail_pf": (50.0, 0.001, True),
    },
    "model_phase_known": {
        "arm_falls": (1.0, 0.0, False),
        "q_phase_fc": (90.0, 0.001, True),
        "q_cmp_fc": (45.0, 0.001, True),
        "i_leak_na": (2.0, 0.001, True),
        "i_divider_ua": (0.25, 0.001, True),
        "r_divider_mohm": (12.2, 0.001, True),
        "divider_ratio": (0.4, 1e-5, False),
        "q_transfer_2v95_pc": (3.1004, 0.001, True),
        "q_overhead_pc": (1.5492, 0.002, True),
        "tau_transfer_ns": (0.768, 0.01, True),
        "t_toggle_ns": (10.565, 0.01, False),
        "high_fall_ns": (2.0, 0.001, False),
        "high_rise_ns": (3.0, 0.001, False),
        "threshold_v": (2.999184, 2e-6, False),
        "cmp_offset_mv": (-0.3266, 0.002, False),
        "ev_delay_ns": (1.0, 0.001, False),
        "cmp_delay_ns": (0.7, 0.001, False),
    },
}

# FIGURES THAT A KNOWN CASE MUST NOT PRINT
ABSENT = {
    "regulation_one_crossing": ["efficiency_pct", "iq_ua", "window_us"],
}

# CASES THAT MUST FAIL
# name: (the measure that must report no result, the figure that must not be printed)
BROKEN = {
    "regulation_no_band": ("t_band", "wakeup_us"),
    "doubler_no_toggle": ("t_rise", "settle_mv"),
    "doubler_no_well": ("bias_pa", "fwd_peak_mv"),
    "doubler_no_wake": ("t_wake", "fwd_wake_mv"),
    "doubler_no_wake_supply": ("wbias_na", "fwd_wake_mv"),
    "startup_no_well": ("bias_pa", "fwd_ramp_mv"),
    "ready_no_edge": ("t_ready", "ready_us"),
    "decisions_no_ev": ("t_ev_first", "toggle_errors"),
    "modes_late_no_low": ("t_first_low", "highq_early_mv"),
    "modes_pull_no_band": ("t_recovered", "recovery_us"),
    "cmp_no_decision": ("toutp", "delay_ns"),
    "cmp_no_inn": ("basepos", "kick_mv"),
    "clkdrv_weak_plate": ("rise_time", "edge_ns"),
    "clkdrv_stuck_plate": ("b_fall", "rise_lead_ns"),
    "model_wakeup_no_band": ("t_band", "wakeup_transistor_us"),
    "model_pump_no_toggle": ("t_from", "q_transfer_1v9_pc"),
    "model_phase_no_flip": ("t_flip", "threshold_v"),
}


def run(case, init):
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=CASES, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=init), timeout=120)
    return done.stdout + done.stderr


def figures(text):
    # Both print lines and the padded lines of meas
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) +=  ?(\S+)", text)}


def check_known(case, text):
    found, problems = figures(text), []
    for name, (value, tolerance, relative) in KNOWN[case].items():
        if name not in found:
            problems.append(f"{name} missing")
        elif abs(found[name] - value) > tolerance * (abs(value) if relative else 1):
            problems.append(f"{name} = {found[name]:g}, expected {value:g}")
    problems += [f"{name} printed from a run that has no window" for name in ABSENT.get(case, []) if name in found]
    return problems


def check_broken(case, text):
    measure, figure = BROKEN[case]
    problems = []
    # ngspice closes the run with a line for every measure that failed
    if not re.search(rf"(?im)^\s*meas\s+\w+\s+{measure}\s.*failed!$", text):
        problems.append(f"no failed measure {measure} reported")
    if figure in figures(text):
        problems.append(f"{figure} was printed from a run that has none")
    return problems


def main():
    # One case a line, its name first and then the reason
    misses = {line.split()[0] for line in MISSES.read_text().splitlines() if line.strip()} if MISSES.exists() else set()
    passed = failed = listed = 0
    with tempfile.TemporaryDirectory() as init:
        # The same start-up settings that signoff gives every run
        pathlib.Path(init, ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
        for case, check in [*((case, check_known) for case in KNOWN), *((case, check_broken) for case in BROKEN)]:
            problems = check(case, run(case, init))
            if not problems:
                passed += 1
                print(f"pass  {case}")
            elif case in misses:
                listed += 1
                print(f"miss  {case} (listed in tests/misses): {'; '.join(problems)}")
            else:
                failed += 1
                print(f"FAIL  {case}: {'; '.join(problems)}")
    print(f"{passed} passed, {failed} failed" + (f", {listed} skipped" if listed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
