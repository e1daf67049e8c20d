# ------------------------------------------------------------------
# datasheet_plots.py    datasheet plots from the benches' run folders
# ------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNER_COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RANGE_COLORS  = {"low": "tab:blue", "high": "tab:orange"}
LSB_RATIO     = {"low": 0.1, "high": 0.4}
LAST_CODE     = 63

# spans, edges and windows of the benches, in seconds and volts
SETTLE_SPAN     = (0, 5e-6)
SETTLE_EDGE     = 1e-6
SETTLE_FINAL    = (2.8e-6, 3e-6)
SETTLE_IREF     = (0.8e-6, 1e-6)
SUPPLY_SPAN     = (0, 12e-6)
SUPPLY_BEFORE   = (1.8e-6, 2e-6)
COMPLIANCE_SPAN = (0, 1.5)
STARTUP_SPAN    = (0, 32e-6)
STARTUP_RAMP    = 10e-6
RANGE_SPAN      = (0, 21e-6)
RANGE_UP_EDGE   = 1e-6
RANGE_DOWN_EDGE = 11e-6
RANGE_HIGH      = (10.5e-6, 11e-6)
RANGE_LOW       = (20.5e-6, 21e-6)
RANGE_IREF      = (0.5e-6, 1e-6)

DNL_INL = Path(__file__).resolve().parent / "dnl_inl.tcl"

MICRO = 1e6
NANO  = 1e9


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

class Run:
    """One `signoff sim --out` folder and the command that filled it."""

    def __init__(self, root, name, bench):
        self.folder = Path(root) / name
        self.bench = bench
        command_file = self.folder / "command.txt"
        self.command = read_text(command_file).strip()
        if not self.command:
            raise DatasheetError(f"{command_file}: empty")
        match = re.search(r"--corner\s+(\S+)", self.command)
        if not match:
            raise DatasheetError(f"{command_file}: no --corner in \"{self.command}\"")
        self.corners = match.group(1).split(",")
        match = re.search(r"--samples\s+(\d+)", self.command)
        self.samples = int(match.group(1)) if match else None
        self.bench_folder = self.folder / "spec" / bench
        if not self.bench_folder.is_dir():
            raise DatasheetError(f"{self.bench_folder}: run folder missing")

    def corner_folder(self, corner):
        # a row's at-values are appended to the corner's name
        found = [path for path in self.bench_folder.iterdir()
                 if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_temp_")
                                       or path.name.startswith(corner + "_vdd_"))]
        if len(found) != 1:
            raise DatasheetError(f"{self.bench_folder}: expected one run of corner {corner}, found {len(found)}")
        return found[0]

    def sample_folders(self, corner):
        if not self.samples:
            raise DatasheetError(f"{self.folder}: the command ran no mismatch samples")
        folders = []
        for sample in range(1, self.samples + 1):
            path = self.bench_folder / f"{corner}_sample_{sample}"
            if not path.is_dir():
                raise DatasheetError(f"{path}: run folder missing")
            folders.append(path)
        return folders


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")


def conditions(folder):
    """The corner's process, supply and temperature from the deck's first line."""
    first = (read_text(folder / "run.sp").splitlines() or [""])[0]
    match = re.match(r"\*\s*run at\s+(\S+),\s*(\S+ V),\s*(\S+ C)", first)
    if not match:
        raise DatasheetError(f"{folder / 'run.sp'}: no corner line")
    return match.groups()


def seed(folder):
    match = re.search(r"^\.option\b.*\bseed=(\d+)", read_text(folder / "run.sp"), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{folder / 'run.sp'}: no seed")
    return int(match.group(1))


def corner_label(corner, folder):
    process, supply, temperature = conditions(folder)
    if process == corner:
        return f"{corner} ({supply}, {temperature})"
    return f"{corner} ({process}, {supply}, {temperature})"


def read_table(path, columns, span, slack=1e-6):
    """wrdata output with vector names, which must cover the bench's whole span."""
    lines = read_text(path).splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != columns:
        raise DatasheetError(f"{path}: columns {header}, expected {columns} after the scale")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {len(header)} finite numbers expected")
    tolerance = slack * (span[1] - span[0])
    if abs(data[0, 0] - span[0]) > tolerance or abs(data[-1, 0] - span[1]) > tolerance:
        raise DatasheetError(f"{path}: runs from {data[0, 0]:g} to {data[-1, 0]:g}, expected {span[0]:g} to {span[1]:g}")
    return data


def read_sweep(path):
    """sweep.txt of the linearity bench as currents[range][code]."""
    currents = {name: np.full(LAST_CODE + 1, np.nan) for name in LSB_RATIO}
    references = {name: np.full(LAST_CODE + 1, np.nan) for name in LSB_RATIO}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        try:
            name, code, current, reference = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: line {number} is not \"range code current reference\"")
        if name not in currents or not 0 <= code <= LAST_CODE or len(fields) != 4:
            raise DatasheetError(f"{path}: line {number} is not \"range code current reference\"")
        currents[name][code] = current
        references[name][code] = reference
    for name in LSB_RATIO:
        if not (np.all(np.isfinite(currents[name])) and np.all(np.isfinite(references[name]))):
            raise DatasheetError(f"{path}: range {name} lacks a current at some of its {LAST_CODE + 1} codes")
    return currents, references


def per_code(sweep):
    """Per-code DNL and INL as tools/dnl_inl.tcl prints them."""
    result = subprocess.run(["tclsh", str(DNL_INL), "--figures", "codes", str(sweep)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"dnl_inl.tcl on {sweep}: {result.stderr.strip()}")
    dnl = {name: np.full(LAST_CODE + 1, np.nan) for name in LSB_RATIO}
    inl = {name: np.full(LAST_CODE + 1, np.nan) for name in LSB_RATIO}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        try:
            name, code, code_dnl, code_inl = line.split()
            dnl[name][int(code)] = float(code_dnl)
            inl[name][int(code)] = float(code_inl)
        except (KeyError, IndexError, ValueError):
            raise DatasheetError(f"dnl_inl.tcl on {sweep}: unexpected line \"{line}\"")
    for name in LSB_RATIO:
        if not (np.all(np.isfinite(dnl[name])) and np.all(np.isfinite(inl[name]))):
            raise DatasheetError(f"dnl_inl.tcl on {sweep}: range {name} incomplete")
    return dnl, inl


def window_mean(time, values, window, path):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise DatasheetError(f"{path}: no points from {window[0]:g} s to {window[1]:g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# ------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------

def new_figure(rows, columns, height=5.0):
    figure, axes = plt.subplots(rows, columns, figsize=(7.5, height), squeeze=False)
    return figure, axes


def save(figure, run, path):
    figure.text(0.01, 0.005, run.command, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=85)
    plt.close(figure)
    print(f"wrote {path}")


def band(axis, half_width, label):
    axis.axhspan(-half_width, half_width, color="0.85", zorder=0, label=label)


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def transfer(root, doc, table):
    run = Run(root, "transfer", "linearity")
    corner = run.corners[0]
    folder = run.corner_folder(corner)
    currents, references = read_sweep(folder / "sweep.txt")
    codes = np.arange(LAST_CODE + 1)
    ideal = {name: codes * LSB_RATIO[name] * references[name] for name in LSB_RATIO}

    if table:
        print(f"# transfer at {corner_label(corner, folder)}, currents in uA, ideal = code x LSB of the measured IREF")
        print(f"{'code':>4}  {'low':>9}  {'low ideal':>9}  {'high':>9}  {'high ideal':>10}")
        for code in codes:
            print(f"{code:4d}  {currents['low'][code] * MICRO:9.4f}  {ideal['low'][code] * MICRO:9.4f}"
                  f"  {currents['high'][code] * MICRO:9.4f}  {ideal['high'][code] * MICRO:10.4f}")

    figure, axes = new_figure(1, 2, height=4.2)
    for axis, name in zip(axes[0], LSB_RATIO):
        axis.plot(codes, ideal[name] * MICRO, color="0.5", linestyle="--", linewidth=1, label="ideal")
        axis.plot(codes, currents[name] * MICRO, ".", color=RANGE_COLORS[name], markersize=4, label="simulated")
        axis.set_title(f"{name} range")
        axis.set_xlabel("Code")
        axis.set_ylabel("Load current (uA)")
        axis.set_xlim(-1, LAST_CODE + 1)
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Transfer curve, {corner_label(corner, folder)}, no mismatch", fontsize=11)
    save(figure, run, doc / "datasheet_transfer.png")


def dnl_inl(root, doc):
    run = Run(root, "mismatch", "linearity")
    corner = run.corners[0]
    worst = None
    for folder in run.sample_folders(corner):
        dnl, inl = per_code(folder / "sweep.txt")
        largest = max(np.max(np.abs(dnl[name])) for name in LSB_RATIO)
        if worst is None or largest > worst[0]:
            worst = (largest, folder, dnl, inl)
    largest, folder, dnl, inl = worst
    sample = folder.name.rsplit("_", 1)[1]
    print(f"worst DNL of {run.samples} samples at {corner}: {largest:.4f} LSB, sample {sample} (seed {seed(folder)})")

    codes = np.arange(LAST_CODE + 1)
    figure, axes = new_figure(2, 2, height=5.5)
    for column, name in enumerate(LSB_RATIO):
        for row, (label, values) in enumerate((("DNL", dnl[name]), ("INL", inl[name]))):
            axis = axes[row][column]
            axis.axhline(0, color="0.5", linewidth=0.8)
            # DNL has no value at code 0, and INL is 0 there by the endpoint line
            first = 1 if label == "DNL" else 0
            axis.plot(codes[first:], values[first:], ".-", color=RANGE_COLORS[name], markersize=3, linewidth=0.8)
            axis.set_title(f"{label}, {name} range", fontsize=10)
            axis.set_xlabel("Code")
            axis.set_ylabel(f"{label} (LSB)")
            axis.set_xlim(-1, LAST_CODE + 1)
            axis.grid(True, alpha=0.3)
    for row in range(2):
        limit = max(abs(value) for axis in axes[row] for value in axis.get_ylim())
        for axis in axes[row]:
            axis.set_ylim(-limit, limit)
    figure.suptitle(f"DNL and INL, {corner_label(corner, folder)}, sample {sample} (seed {seed(folder)}),"
                    f" worst DNL of {run.samples}", fontsize=10)
    save(figure, run, doc / "datasheet_dnl_inl.png")


def settle(root, doc):
    run = Run(root, "settle", "settle")
    figure, axes = new_figure(2, 1, height=6.0)
    for corner in run.corners:
        folder = run.corner_folder(corner)
        path = folder / "settle.txt"
        data = read_table(path, ["i(vload)", "i(viref)"], SETTLE_SPAN)
        time, current, reference = data[:, 0], data[:, 1], data[:, 2]
        final = window_mean(time, current, SETTLE_FINAL, path)
        lsb = LSB_RATIO["high"] * window_mean(time, reference, SETTLE_IREF, path)
        after = (time - SETTLE_EDGE) * NANO
        label = corner_label(corner, folder)
        axes[0][0].plot(after, current * MICRO, color=CORNER_COLORS.get(corner), linewidth=1, label=label)
        axes[1][0].plot(after, (current - final) / lsb, color=CORNER_COLORS.get(corner), linewidth=1, label=label)
    band(axes[1][0], 0.5, "final +-0.5 LSB")
    axes[0][0].set_ylabel("Load current (uA)")
    axes[1][0].set_ylabel("Error from final (LSB)")
    axes[1][0].set_ylim(-1.5, 1.5)
    for axis in axes[:, 0]:
        axis.set_xlim(-20, 100)
        axis.set_xlabel("Time after the code edge (ns)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    figure.suptitle("Code 31 to 32, high range, into the 5 kOhm, 2 pF load", fontsize=11)
    save(figure, run, doc / "datasheet_settle.png")


def supply_step(root, doc):
    run = Run(root, "supply_step", "supply_step")
    figure, axes = new_figure(2, 1, height=6.0)
    for corner in run.corners:
        folder = run.corner_folder(corner)
        path = folder / "supply_step.txt"
        data = read_table(path, ["i(vload)", "i(viref)", "v(vdd)"], SUPPLY_SPAN)
        time, current, reference, supply = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        before = window_mean(time, current, SUPPLY_BEFORE, path)
        lsb = LSB_RATIO["low"] * window_mean(time, reference, SUPPLY_BEFORE, path)
        label = corner_label(corner, folder)
        axes[0][0].plot(time * MICRO, supply, color=CORNER_COLORS.get(corner), linewidth=1, label=label)
        axes[1][0].plot(time * MICRO, (current - before) / lsb, color=CORNER_COLORS.get(corner),
                        linewidth=1, label=label)
    axes[0][0].set_ylabel("VDD (V)")
    axes[0][0].set_ylim(2.9, 3.4)
    axes[1][0].set_ylabel("Output current change (LSB)")
    axes[1][0].axhline(0, color="0.5", linewidth=0.8)
    for axis in axes[:, 0]:
        axis.set_xlim(0, time[-1] * MICRO)
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    figure.suptitle("Supply step, low range, code 63, change from the current before the step", fontsize=10)
    save(figure, run, doc / "datasheet_supply_step.png")


def compliance(root, doc):
    run = Run(root, "compliance", "compliance")
    figure, axes = new_figure(2, 1, height=6.0)
    for corner in run.corners:
        folder = run.corner_folder(corner)
        path = folder / "compliance.txt"
        data = read_table(path, ["iout", "i(viref)"], COMPLIANCE_SPAN)
        # i(vout) is already the DAC's output current, so the bench's iout has the opposite sign
        voltage, current = data[:, 0], -data[:, 1]
        label = corner_label(corner, folder)
        axes[0][0].plot(voltage, current * MICRO, ".-", color=CORNER_COLORS.get(corner), linewidth=1, label=label)
        axes[1][0].plot(voltage, (current - current[0]) * NANO, ".-", color=CORNER_COLORS.get(corner),
                        linewidth=1, label=label)
    axes[0][0].set_ylabel("Output current (uA)")
    axes[0][0].set_ylim(0, 300)
    axes[0][0].legend(loc="lower right", fontsize=8)
    axes[1][0].set_ylabel("Change from VOUT = 0 V (nA)")
    axes[1][0].legend(loc="lower left", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_xlim(-0.05, 1.55)
        axis.set_xlabel("Output voltage (V)")
        axis.grid(True, alpha=0.3)
    figure.suptitle("Output current against output voltage, high range, code 63, at 3.0 V and -40 C", fontsize=11)
    save(figure, run, doc / "datasheet_compliance.png")


def headroom(root, doc):
    run = Run(root, "headroom", "headroom")
    figure, axes = new_figure(2, 1, height=6.0)
    for corner in run.corners:
        folder = run.corner_folder(corner)
        path = folder / "headroom.txt"
        supply = float(conditions(folder)[1].split()[0])
        data = read_table(path, ["iout", "iref"], (0, supply), slack=2e-3)
        voltage, current, reference = data[:, 0], data[:, 1], data[:, 2]
        lsb = LSB_RATIO["high"] * reference[0]
        label = corner_label(corner, folder)
        axes[0][0].plot(voltage, current * MICRO, color=CORNER_COLORS.get(corner), linewidth=1, label=label)
        axes[1][0].plot(supply - voltage, (current - current[0]) / lsb, color=CORNER_COLORS.get(corner),
                        linewidth=1, label=label)
    axes[0][0].set_xlabel("Output voltage (V)")
    axes[0][0].set_ylabel("Output current (uA)")
    axes[0][0].set_xlim(0, 3.7)
    axes[0][0].set_ylim(0, 300)
    axes[0][0].legend(loc="lower left", fontsize=8)
    band(axes[1][0], 0.5, "+-0.5 LSB")
    axes[1][0].axvline(0.65, color="0.3", linestyle="--", linewidth=0.8, label="VDD - 0.65 V")
    axes[1][0].set_xlim(1.0, 0)
    axes[1][0].set_ylim(-2, 0.5)
    axes[1][0].set_xlabel("VDD less output voltage (V)")
    axes[1][0].set_ylabel("Change from VOUT = 0 V (LSB)")
    axes[1][0].legend(loc="lower right", fontsize=8)
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Output current up to the supply, high range, code 63", fontsize=11)
    save(figure, run, doc / "datasheet_headroom.png")


def startup(root, doc):
    run = Run(root, "startup", "startup")
    figure, axes = new_figure(3, 1, height=7.5)
    columns = ["v(vdd)", "i(vload)", "i(viref)", "v(pin_iref)", "v(xdut.vbpm)", "v(xdut.vbp)", "v(xdut.vcp)"]
    for corner in run.corners:
        folder = run.corner_folder(corner)
        label = corner_label(corner, folder)
        color = CORNER_COLORS.get(corner)
        for row, name in ((1, "high"), (2, "low")):
            path = folder / f"startup_{name}"
            data = read_table(path, columns, STARTUP_SPAN, slack=1e-3)
            time, supply, current, pin = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
            if name == "high":
                axes[0][0].plot(time * MICRO, supply, color=color, linewidth=1, label=label)
                axes[0][0].plot(time * MICRO, pin, color=color, linewidth=1, linestyle="--")
            axes[row][0].plot(time * MICRO, current * MICRO, color=color, linewidth=1, label=label)
    axes[0][0].set_ylabel("VDD, IREF pin dashed (V)", fontsize=9)
    axes[1][0].set_ylabel("Load current, high (uA)", fontsize=9)
    axes[2][0].set_ylabel("Load current, low (uA)", fontsize=9)
    axes[1][0].set_ylim(0, 280)
    axes[2][0].set_ylim(0, 70)
    for axis in axes[:, 0]:
        axis.axvline(STARTUP_RAMP * MICRO, color="0.5", linewidth=0.8)
        axis.set_xlim(0, 20)
        axis.set_xlabel("Time from the start of the VDD ramp (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right", fontsize=7)
    figure.suptitle("Power-up at code 63 into a transistor reference sink, VDD ramped in 10 us", fontsize=10)
    save(figure, run, doc / "datasheet_startup.png")


def range_step(root, doc):
    run = Run(root, "range_step", "range_step")
    figure, axes = new_figure(2, 2, height=6.0)
    for corner in run.corners:
        folder = run.corner_folder(corner)
        path = folder / "range_step.txt"
        data = read_table(path, ["i(vload)", "i(viref)"], RANGE_SPAN)
        time, current, reference = data[:, 0], data[:, 1], data[:, 2]
        iref = window_mean(time, reference, RANGE_IREF, path)
        label = corner_label(corner, folder)
        directions = (
            (RANGE_UP_EDGE, window_mean(time, current, RANGE_HIGH, path), LSB_RATIO["high"] * iref),
            (RANGE_DOWN_EDGE, window_mean(time, current, RANGE_LOW, path), LSB_RATIO["low"] * iref),
        )
        for column, (edge, final, lsb) in enumerate(directions):
            after = (time - edge) * MICRO
            axes[0][column].plot(after, current * MICRO, color=CORNER_COLORS.get(corner), linewidth=1, label=label)
            axes[1][column].plot(after, (current - final) / lsb, color=CORNER_COLORS.get(corner),
                                 linewidth=1, label=label)
    for column, title in enumerate(("Low to high range", "High to low range")):
        axes[0][column].set_title(title, fontsize=10)
        axes[0][column].set_ylabel("Load current (uA)")
        axes[0][column].set_ylim(0, 280)
        band(axes[1][column], 0.5, "final +-0.5 LSB")
        axes[1][column].set_ylim(-3, 3)
        axes[1][column].set_ylabel("Error from final (LSB of new range)", fontsize=9)
        for axis in axes[:, column]:
            axis.set_xlim(-0.2, 4)
            axis.set_xlabel("Time after the RANGE edge (us)")
            axis.grid(True, alpha=0.3)
    axes[0][0].legend(loc="lower right", fontsize=7)
    axes[1][1].legend(loc="lower right", fontsize=7)
    figure.suptitle("Range change at code 63, into the 5 kOhm, 2 pF load", fontsize=11)
    save(figure, run, doc / "datasheet_range_step.png")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from build/datasheet run folders.")
    parser.add_argument("plots", choices=["transfer", "all"])
    parser.add_argument("root", type=Path, help="folder holding the runs, such as build/datasheet")
    parser.add_argument("doc", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args()

    try:
        for folder in (arguments.root, arguments.doc):
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no such folder")
        transfer(arguments.root, arguments.doc, table=arguments.plots == "transfer")
        if arguments.plots == "all":
            dnl_inl(arguments.root, arguments.doc)
            settle(arguments.root, arguments.doc)
            supply_step(arguments.root, arguments.doc)
            compliance(arguments.root, arguments.doc)
            headroom(arguments.root, arguments.doc)
            startup(arguments.root, arguments.doc)
            range_step(arguments.root, arguments.doc)
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
