#!/usr/bin/env python3
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff/alfpump.limits.toml", ROOT / "signoff/alfpump.toml", ROOT / "signoff/include/blocks.toml",
          ROOT / "signoff/include/model.toml", ROOT / "signoff/include/modes.toml"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Datasheet rows: the specification's row, the characteristic, the condition
# printed, and the load at which the run took it ("" where the row has no load point)
ROWS = [
    ("function", "Mean output", "no load", "no load"),
    ("function", "Mean output", "10 uA", "10 uA"),
    ("vout_low", "Lowest output in regulation", "no load", "no load"),
    ("vout_low", "Lowest output in regulation", "10 uA", "10 uA"),
    ("vout_high", "Highest output in regulation", "no load", "no load"),
    ("vout_high", "Highest output in regulation", "10 uA", "10 uA"),
    ("vout_low_mismatch", "Lowest output, mean less 3 sigma of 10 mismatch samples", "10 uA", "10 uA"),
    ("vout_high_mismatch", "Highest output, mean plus 3 sigma of 10 mismatch samples", "10 uA", "10 uA"),
    ("ripple", "Ripple, peak to peak", "10 uA", "10 uA"),
    ("wakeup", "Wake-up, PD release to output in band", "10 uA", "10 uA"),
    ("ready_wakeup", "PD release to READY", "no load", "no load"),
    ("ready_wakeup", "PD release to READY", "10 uA", "10 uA"),
    ("ready_wakeup_vout", "Output when READY rises", "no load", "no load"),
    ("ready_wakeup_vout", "Output when READY rises", "10 uA", "10 uA"),
    ("efficiency", "Efficiency", "10 uA", "10 uA"),
    ("iq", "Quiescent supply current", "no load", "no load"),
    ("ipd", "Power-down supply current", "no load", ""),
    ("startup", "Start-up, supply ramp with PD high to output in band", "10 uA", ""),
    ("ready_startup", "Start-up to READY, RTL through d_cosim", "10 uA", ""),
    ("ready_startup_vout", "Output when READY rises after start-up", "10 uA", ""),
    ("model_wakeup", "Model wake-up time against the transistors", "10 uA", ""),
]

# The project's own rows that the README shows beside them
PROJECT_ROWS = [
    ("doubler_strength", "Pump strength at 3.0 V, drawn doubler alone", "", ""),
    ("doubler_strength_high_threshold", "Pump strength at 3.055 V, drawn doubler alone", "", ""),
    ("doubler_junction", "Junction bias in regulation", "", ""),
    ("doubler_junction_wake", "Junction bias in wake-up from VOUT = VDD", "", ""),
    ("doubler_junction_ramp", "Junction bias through the supply ramp and wake-up", "", ""),
    ("cmp_delay", "Comparator delay at 1 mV, drawn comparator", "", ""),
    ("model_threshold", "Model threshold through the divider and comparator", "", ""),
    ("sequencer_bench", "Sequencer bench, failed checks", "", ""),
    ("sequencer_reset", "Sequencer reset test, unknown outputs", "", ""),
    ("flow_setup", "Sequencer setup slack, slow and fast", "", ""),
    ("flow_hold", "Sequencer hold slack, slow and fast", "", ""),
    ("flow_violations", "Sequencer routing, DRC, antenna and open violations", "", ""),
]

# Decisions and mode changes, for the README's third table
MODES_ROWS = [
    ("decisions", "Toggle errors, whole run", "no load", "no load"),
    ("decisions", "Toggle errors, whole run", "10 uA", "10 uA"),
    ("decisions_startup", "Toggle errors, supply ramp and wake-up", "10 uA", ""),
    ("modes_ready_vout_late_reference", "Output when READY rises", "reference 0 us late", "ref 0"),
    ("modes_ready_vout_late_reference", "Output when READY rises", "reference 2 us late", "ref 2"),
    ("modes_ready_vout_late_reference_10us", "Output when READY rises", "reference 10 us late", "ref 10"),
    ("modes_headroom_late_reference", "Lowest VOUT - VDD after release", "reference 2 us late", "ref 2"),
    ("modes_junction_late_reference", "Junction bias", "reference 2 us late", "ref 2"),
    ("modes_headroom_late_clock", "Lowest VOUT - VDD after release", "clock 10 us late", "clock 10"),
    ("modes_junction_late_clock", "Junction bias", "clock 10 us late", "clock 10"),
    ("modes_kick_regulation", "Kick edges in regulation", "0 and 10 uA", "pull"),
    ("modes_step_vout", "Lowest output after a 0 to 10 uA step", "in regulation", "pull"),
    ("modes_junction_recovery", "Junction bias, every toggle of the recovery", "pull to 2.0 V", "pull"),
    ("modes_recovery", "Recovery to 2.85 V after the pull", "10 uA", "pull"),
    ("modes_toggles_pulldown", "Toggle errors, step and pull", "10 uA", "pull"),
]
CONDITIONS = {"iload=0": "no load", "iload=0.0": "no load", "iload=1e-05": "10 uA",
              "ref_delay=0": "ref 0", "ref_delay=0.0": "ref 0", "ref_delay=2e-06": "ref 2",
              "ref_delay=1e-05": "ref 10", "clock_delay=1e-05": "clock 10", "pulldown=1": "pull",
              "pulldown=1.0": "pull"}


def limits():
    rows = {}
    for path in LIMITS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def number(value, spec):
    # Counts print whole, and other figures with four significant digits
    if value.is_integer() and not spec.get("unit"):
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def values(path):
    # (row, corner, condition) -> the value judged; a mismatch row has one value
    # a side of the mean, and the side its limit faces is kept
    found = {}
    specs = limits()
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            words = re.split(r"[ ,]+", record["where"].strip())
            corner = words[0]
            condition = next((CONDITIONS[w] for w in words[1:] if w in CONDITIONS), "")
            key = (record["row"], corner, condition)
            value = float(record["value"])
            if key in found:
                spec = specs[record["row"]]
                value = min(value, found[key]) if "min" in spec else max(value, found[key])
            found[key] = value
    return found


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["project"], ["modes"]):
        sys.exit("usage: characteristics.py build/signoff/alfpump/spec/values.csv [project|modes]")
    specs, found = limits(), values(sys.argv[1])
    rows = {"project": PROJECT_ROWS, "modes": MODES_ROWS}.get(sys.argv[2] if sys.argv[2:] else "", ROWS)
    print("| Characteristic | Condition | Limit | tt | ss_cold | ff_hot |")
    print("|---|---|---|---|---|---|")
    for row, label, condition, load in rows:
        if row not in specs:
            sys.exit(f"no row {row} in the limits")
        cells = [number(found[(row, corner, load)], specs[row]) if (row, corner, load) in found else "" for corner in CORNERS]
        if not any(cells):
            sys.exit(f"no value for {row} at {load or 'its corners'}")
        print(f"| {label} | {condition} | {limit_text(specs[row])} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
