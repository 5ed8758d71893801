#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice import read_columns  # noqa: E402
from scripts.linearity import endpoint_fit, read_record  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PULSE_WINDOW_S = (55e-6, 290e-6)   # first pulse of the pulse bench, cathodic then anodic
TIMING_WINDOW_S = (0.0, 320e-6)    # sample, first pulse, refresh and discharge up to the second pulse
TIMING_SIGNALS = ["TRK", "PHI1", "PHI2", "EN_SNK", "EN_SRC", "DC", "DA", "SC", "SA", "SRH", "SRL",
                  "DIS", "READY", "BUSY_OUT", "COMPLIANCE"]
SIZE = (6.4, 3.6)
DPI = 90


# SERIES
def window(time, values, start, end):
    """The points of a waveform between two times, with time in us."""
    rows = [(t * 1e6, v) for t, v in zip(time, values) if start <= t <= end]
    if len(rows) < 2:
        raise ValueError(f"fewer than two points between {start} and {end} s")
    return [row[0] for row in rows], [row[1] for row in rows]


def logic_levels(values, supply):
    """0 or 1 for each sample of a 1.8 V logic output, against half the supply."""
    if supply <= 0:
        raise ValueError(f"logic supply of {supply} V")
    outside = [value for value in values if not -0.2 * supply <= value <= 1.2 * supply]
    if outside:
        raise ValueError(f"logic level {outside[0]} V outside a {supply} V supply")
    return [1 if value > 0.5 * supply else 0 for value in values]


def compliance_curve(fit):
    """Contact voltage and the currents of both sides in mA, from a model bench fit."""
    curve = fit["curve"]
    lengths = {len(curve[key]) for key in ("contact_v", "sink_a", "source_a")}
    if len(lengths) != 1 or lengths == {0}:
        raise ValueError("the current-voltage curve has no points or columns of unequal length")
    return (curve["contact_v"], [i * 1e3 for i in curve["sink_a"]], [i * 1e3 for i in curve["source_a"]])


def run_folders(bench_folder, corners):
    folders = {corner: Path(bench_folder) / corner for corner in corners}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise FileNotFoundError("no run folder " + ", ".join(missing))
    return folders


# FIGURES
def plot_compliance(spec, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, folder in run_folders(spec / "model", CORNERS).items():
        fit = json.loads((folder / "model_fit.json").read_text())
        contact, sink, source = compliance_curve(fit)
        axes[0].plot(contact, sink, label=corner)
        axes[1].plot(contact, source, label=corner)
    for axis, side in zip(axes, ("Sink", "Source")):
        axis.set_title(f"{side}, code 31")
        axis.set_xlabel("Contact voltage (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Current (mA)")
    axes[1].legend()
    save(figure, output)


def plot_pulse(spec, output):
    folder = run_folders(spec / "pulse", ["tt"])["tt"]
    time, current, stim, ret = read_columns(folder / "pulse_contact.txt", 3)
    figure, current_axis = plt.subplots(figsize=SIZE)
    voltage_axis = current_axis.twinx()
    start, end = PULSE_WINDOW_S
    current_axis.plot(*window(time, [i * 1e3 for i in current], start, end), color="C0",
                      label="contact current")
    voltage_axis.plot(*window(time, stim, start, end), color="C1", label="E_STIM")
    voltage_axis.plot(*window(time, ret, start, end), color="C2", label="E_RET")
    current_axis.set_xlabel("Time (us)")
    current_axis.set_ylabel("Contact current (mA)")
    voltage_axis.set_ylabel("Contact voltage (V)")
    current_axis.grid(True, alpha=0.3)
    figure.legend(loc="upper right", fontsize="small")
    save(figure, output)


def plot_timing(spec, output):
    folder = run_folders(spec / "pulse", ["tt"])["tt"]
    columns = read_columns(folder / "pulse_timing.txt", len(TIMING_SIGNALS) + 2)
    time, supply, current, signals = columns[0], columns[1], columns[2], columns[3:]
    start, end = TIMING_WINDOW_S
    figure, (current_axis, logic_axis) = plt.subplots(
        2, 1, figsize=(SIZE[0], SIZE[1] * 2.0), sharex=True, gridspec_kw={"height_ratios": [1, 4]})
    current_axis.plot(*window(time, [i * 1e3 for i in current], start, end), color="C0")
    current_axis.set_ylabel("Contact (mA)")
    for index, (name, values) in enumerate(zip(TIMING_SIGNALS, signals)):
        offset = len(TIMING_SIGNALS) - 1 - index
        levels = logic_levels(values, max(supply))
        logic_axis.plot(*window(time, [offset + 0.7 * level for level in levels], start, end),
                        color="C1", linewidth=0.9, drawstyle="steps-post")
    logic_axis.set_yticks([len(TIMING_SIGNALS) - 1 - index + 0.35 for index in range(len(TIMING_SIGNALS))])
    logic_axis.set_yticklabels(TIMING_SIGNALS, fontsize="small")
    logic_axis.set_xlabel("Time (us)")
    for axis in (current_axis, logic_axis):
        axis.grid(True, axis="x", alpha=0.3)
    save(figure, output)


def plot_linearity(spec, output):
    samples = sorted((spec / "linearity").glob("tt_sample_*/linearity.txt"))
    if not samples:
        raise FileNotFoundError(f"no linearity record under {spec / 'linearity'}")
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for path in samples:
        currents = read_record(path)
        for column, side in enumerate(("sink", "source")):
            inl, dnl = endpoint_fit(currents[side])
            axes[0][column].plot(range(len(inl)), inl, color="C0", alpha=0.5)
            axes[1][column].plot(range(1, len(dnl) + 1), dnl, color="C1", alpha=0.5)
    for column, side in enumerate(("Sink", "Source")):
        axes[0][column].set_title(f"{side}, {len(samples)} mismatch samples")
        axes[1][column].set_xlabel("Code")
    axes[0][0].set_ylabel("INL (LSB)")
    axes[1][0].set_ylabel("DNL (LSB)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    save(figure, output)


def plot_loop(spec, output):
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for index, (corner, folder) in enumerate(run_folders(spec / "loop", CORNERS).items()):
        frequency, sink_db, sink_deg, source_db, source_deg = read_columns(folder / "loop_gain.txt", 4)
        color = f"C{index}"
        axes[0].semilogx(frequency, sink_db, color=color, label=f"sink {corner}")
        axes[0].semilogx(frequency, source_db, color=color, linestyle="--", label=f"source {corner}")
        axes[1].semilogx(frequency, sink_deg, color=color)
        axes[1].semilogx(frequency, source_deg, color=color, linestyle="--")
    axes[1].axhline(-180.0, color="black", linewidth=0.8)
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].set_ylabel("Phase (deg)")
    axes[1].set_xlabel("Frequency (Hz)")
    axes[0].legend(fontsize="x-small", ncol=3)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/felstim/spec")
    parser.add_argument("images", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    arguments.images.mkdir(parents=True, exist_ok=True)
    plot_compliance(arguments.spec, arguments.images / "current_vs_contact.png")
    plot_pulse(arguments.spec, arguments.images / "biphasic_pulse.png")
    plot_timing(arguments.spec, arguments.images / "pulse_timing.png")
    plot_linearity(arguments.spec, arguments.images / "inl_dnl.png")
    plot_loop(arguments.spec, arguments.images / "loop_gain.png")


if __name__ == "__main__":
    main()
