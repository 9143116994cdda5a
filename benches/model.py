#!/usr/bin/env python3

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
FAILED_MEASURE = re.compile(r"(?im)^\s*meas\s+\w+\s+(\w+)\s.*failed!?$")

PUMP_FIGURES = ["q_transfer_1v9_pc", "q_transfer_2v5_pc", "q_transfer_2v9_pc", "q_transfer_3v1_pc",
                "q_transfer_vddhigh_pc", "c_rail_pf"]
PHASE_FIGURES = ["arm_falls", "q_phase_fc", "q_cmp_fc", "i_leak_na", "i_divider_ua", "r_divider_mohm",
                 "divider_ratio", "q_transfer_2v95_pc", "q_overhead_pc", "tau_transfer_ns", "t_toggle_ns", "high_fall_ns",
                 "high_rise_ns", "threshold_v", "cmp_offset_mv", "ev_delay_ns", "cmp_delay_ns"]
WAKEUP_FIGURES = ["wakeup_transistor_us"]
MODEL_FIGURES = ["wakeup_model_us", "transfers_wakeup", "iq_model_ua"]

# Held outputs of the pump deck as (VOUT, VDD as a share of the corner's)
PUMP_POINTS = {
    "q_transfer_1v9_pc": (1.9, 1.0),
    "q_transfer_2v5_pc": (2.5, 1.0),
    "q_transfer_2v9_pc": (2.9, 1.0),
    "q_transfer_3v1_pc": (3.1, 1.0),
    "q_transfer_vddhigh_pc": (2.2, 1.1),
}

# The whole circuit's power-down current at ff_hot, used as a bound at every corner.
# A short transient cannot separate the leakage from the settling after PD.
I_PD = 64e-9


class SimulationError(Exception):
    pass


# DECKS
def top_level(work):
    # The top level's own includes name the schematic blocks, which the netlist
    # of the run replaces, so only its subcircuits are kept.
    text = (ROOT / "cells" / "alfpump.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = work / "alfpump_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def prepare(name, work):
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1] == "../cells/alfpump.spice":
            deck.append(f".include {top_level(work)}")
        elif words[:1] == [".include"] and words[1].startswith("../cells/"):
            continue
        elif words[:1] == [".include"]:
            deck.append(f".include {BENCHES / words[1]}")
        else:
            deck.append(line)
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def figures(text, names, source):
    failed = FAILED_MEASURE.findall(text)
    if failed:
        raise SimulationError(f"{source}: measures failed: {', '.join(failed)}")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def spice(name, names, work):
    deck = prepare(name, work)
    log = work / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^Error", text):
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    return figures(text, names, name)


# PARAMETERS
def held_charge(vout, vdd, c_eff, v_tn, k_tn, v_drop):
    precharge = min(vdd, vout - v_tn - k_tn * (vout - vdd))
    return c_eff * (precharge + vdd - v_drop - vout)


def fit(blocks, vdd):
    q = {name: blocks[name] * 1e-12 for name in PUMP_POINTS}

    # Above the knee the headroom sets the charge
    c_eff = (q["q_transfer_2v9_pc"] - q["q_transfer_3v1_pc"]) / 0.2
    if c_eff <= 0:
        raise SimulationError(f"charge per transfer does not fall with VOUT above the knee ({c_eff:g} F)")
    v_drop = 2 * vdd - 2.9 - q["q_transfer_2v9_pc"] / c_eff

    # Below it the charge switches' threshold does, rising slowly with VOUT
    k_tn = (q["q_transfer_1v9_pc"] - q["q_transfer_2v5_pc"]) / (c_eff * 0.6)
    v_tn = vdd - v_drop - q["q_transfer_1v9_pc"] / c_eff - k_tn * (1.9 - vdd)

    error = max(abs(held_charge(vout, share * vdd, c_eff, v_tn, k_tn, v_drop) - q[name]) / q[name]
                for name, (vout, share) in PUMP_POINTS.items())
    return c_eff, v_tn, k_tn, v_drop, error


def parameters(blocks, vdd, vref):
    c_eff, v_tn, k_tn, v_drop, error = fit(blocks, vdd)
    t_decide = blocks["ev_delay_ns"]
    t_high = 0.5 * (blocks["high_fall_ns"] + blocks["high_rise_ns"])
    t_toggle = blocks["t_toggle_ns"]
    if not t_decide <= t_high <= t_toggle:
        # The model schedules HIGH and the toggle after the decision, in that order
        raise SimulationError(f"decision {t_decide:.2f} ns, HIGH {t_high:.2f} ns and toggle {t_toggle:.2f} ns "
                              "out of order")
    values = {
        "VDD": (vdd, "V"),
        "C_RAIL": (blocks["c_rail_pf"] * 1e-12, "F"),
        "C_EFF": (c_eff, "F"),
        "V_TN": (v_tn, "V"),
        "K_TN": (k_tn, ""),
        "V_DROP": (v_drop, "V"),
        "TAU_TRANSFER": (blocks["tau_transfer_ns"], "ns"),
        "T_TOGGLE": (t_toggle, "ns"),
        "RATIO": (blocks["divider_ratio"], ""),
        "VREF": (vref, "V"),
        "OFFSET": (blocks["cmp_offset_mv"] * 1e-3, "V at FB"),
        "T_DECIDE": (t_decide, "ns"),
        "T_HIGH": (t_high, "ns"),
        "ARM_FALLS": (int(round(blocks["arm_falls"])), ""),
        "Q_CMP": (blocks["q_cmp_fc"] * 1e-15, "C"),
        "Q_PHASE": (blocks["q_phase_fc"] * 1e-15, "C"),
        "Q_OVERHEAD": (blocks["q_overhead_pc"] * 1e-12, "C"),
        "R_DIV": (blocks["r_divider_mohm"] * 1e6, "ohm"),
        "I_LEAK": (blocks["i_leak_na"] * 1e-9, "A"),
        "I_PD": (I_PD, "A"),
    }
    derived = {"c_eff_pf": c_eff * 1e12, "v_tn_mv": v_tn * 1e3, "k_tn": k_tn, "v_drop_mv": v_drop * 1e3,
               "q_fit_error_pct": 100 * error}
    return values, derived


def write_parameters(values, work):
    lines = []
    for index, (name, (value, unit)) in enumerate(values.items()):
        comma = "," if index < len(values) - 1 else ""
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        note = f"  // {unit}" if unit else ""
        lines.append(f"    .{name}({text}){comma}{note}")
    path = work / "alfpump_params.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


# MODEL RUN
def icarus(work):
    image = work / "model_wakeup.vvp"
    log = work / "model_wakeup.log"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-o", str(image),
                            str(ROOT / "model" / "alfpump_model.sv"), str(BENCHES / "model_wakeup.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise SimulationError(f"iverilog failed, see {log}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"model run failed, see {log}")
    return figures(done.stdout, MODEL_FIGURES, "model")


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    (work / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")

    # TRANSISTOR RUNS
    # At most two ngspice runs at once: the whole-circuit wake-up beside the block decks
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            wakeup = pool.submit(spice, "model_wakeup", WAKEUP_FIGURES, work)
            blocks = spice("model_pump", PUMP_FIGURES, work)
            blocks.update(spice("model_phase", PHASE_FIGURES, work))
            blocks.update(wakeup.result())

        # MODEL
        values, derived = parameters(blocks, vdd, vref)
        write_parameters(values, work)
        model = icarus(work)
    except SimulationError as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    # FIGURES
    error = 100 * abs(model["wakeup_model_us"] - blocks["wakeup_transistor_us"]) / blocks["wakeup_transistor_us"]
    for name, value in {**blocks, **derived, **model, "wakeup_error_pct": error}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
