#!/usr/bin/env python3
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "build/signoff/alfpump.sim.regulate/spec/regulate/tt_iload_1e-05"
WORK = ROOT / "build/curves"
OUT = ROOT / "doc"
LOADS_UA = [0, 1.5, 3, 5, 7.5, 10]
FIGURES = ["wakeup_us", "vout_mean", "ripple_mv", "efficiency_pct", "iq_ua", "ready_us", "vout_ready_v"]
SIZE = (6, 3.2)


def deck(load_ua):
    folder = WORK / f"load_{load_ua:g}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # The deck's netlist and the link to the compiled sequencer that d_cosim loads
    for entry in DECK.iterdir():
        if entry.is_symlink():
            (folder / entry.name).symlink_to(entry.readlink())
        elif entry.suffix == ".spice":
            shutil.copy(entry, folder)
    text = (DECK / "run.sp").read_text()

    # The load is set on every .param line that names it, the bench's and signoff's
    text, count = re.subn(r"(?im)^(\.param\b.*\biload=)\S+", rf"\g<1>{load_ua * 1e-6:g}", text)
    if count == 0:
        sys.exit(f"{DECK}/run.sp sets no iload")
    text, count = re.subn(r"(?m)^run$", "run\nset filetype=ascii\nwrite curves.raw v(vout) v(pd) v(ready)", text, count=1)
    if count != 1:
        sys.exit(f"{DECK}/run.sp has no run line")
    (folder / "run.sp").write_text(text)
    return folder


def simulate(load_ua):
    folder = deck(load_ua)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice failed at {load_ua} uA, see {folder}/run.log")
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        sys.exit(f"no {', '.join(missing)} at {load_ua} uA, see {folder}/run.log")
    return figures


def waveforms(path):
    lines = path.read_text().splitlines()
    names, start = [], None
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
            names = [lines[index + 1 + n].split()[1] for n in range(count)]
        if line.startswith("Values:"):
            start = index + 1
            break
    if not names or start is None:
        sys.exit(f"{path} is not an ASCII raw file")
    columns = {name: [] for name in names}
    tokens = " ".join(lines[start:]).split()
    step = len(names) + 1
    for point in range(len(tokens) // step):
        row = tokens[point * step + 1 : (point + 1) * step]
        for name, value in zip(names, row):
            columns[name].append(float(value.split(",")[0]))
    return columns


def plot_wakeup(wave):
    time_us = [t * 1e6 for t in wave["time"]]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time_us, wave["v(vout)"], label="VOUT")
    axis.plot(time_us, wave["v(pd)"], label="PD")
    axis.plot(time_us, wave["v(ready)"], label="READY")
    axis.axhspan(2.85, 3.15, color="0.9", label="VOUT band")
    axis.set_xlim(0, 6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up at tt, 10 uA, 100 pF")
    axis.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_wakeup.png", dpi=100)


def plot_regulation(wave):
    points = [(t * 1e6, v) for t, v in zip(wave["time"], wave["v(vout)"]) if 9e-6 <= t <= 11e-6]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([p[0] for p in points], [p[1] for p in points])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Regulation at tt, 10 uA, 100 pF")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_regulation.png", dpi=100)


def plot_load(results):
    loads = sorted(results)
    figure, (efficiency, current) = plt.subplots(1, 2, figsize=SIZE)
    efficiency.plot(loads[1:], [results[l]["efficiency_pct"] for l in loads[1:]], marker="o")
    efficiency.set_xlabel("load (uA)")
    efficiency.set_ylabel("efficiency (%)")
    current.plot(loads, [results[l]["iq_ua"] for l in loads], marker="o")
    current.set_xlabel("load (uA)")
    current.set_ylabel("supply current (uA)")
    figure.suptitle("Against load at tt")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_load.png", dpi=100)


def main():
    if not (DECK / "run.sp").is_file():
        sys.exit(f"no {DECK}/run.sp: run the regulate bench at tt and 10 uA first")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(LOADS_UA)) as pool:
        results = dict(zip(LOADS_UA, pool.map(simulate, LOADS_UA)))

    print("| Load (uA) | " + " | ".join(FIGURES) + " |")
    for load in LOADS_UA:
        print(f"| {load:g} | " + " | ".join(f"{results[load][name]:.4g}" for name in FIGURES) + " |")

    wave = waveforms(WORK / "load_10" / "curves.raw")
    plot_wakeup(wave)
    plot_regulation(wave)
    plot_load(results)


if __name__ == "__main__":
    main()
