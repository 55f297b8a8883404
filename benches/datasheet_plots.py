# Writes the datasheet's plots (doc/*.png) from the runs that `make datasheet` leaves in build/signoff.
import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)

# FUSE BANDS AND LIMITS
INTACT_MAX = 1e3      # ohm
BLOWN_MIN = 8e3       # ohm
MARGIN_MV = 30        # least differential at the band edges
SCREEN_MARGIN_MV = 26  # least differential at the band edges in a screen mode (6 sigma of offset)
OPEN_FUSE = 1e8       # ohm; points above stand for an open fuse and stay off the log axis
ENERGY_LIMIT_PJ = 100

ENERGY_PARTS = (
    ("energy_read_pj", "read currents"),
    ("energy_bias_pj", "bias"),
    ("energy_gated_pj", "gated domain"),
    ("energy_comparator_pj", "comparators"),
    ("energy_logic_pj", "logic and drivers"),
)
# READ MODES: the model's differential column of each mode in fuse_sweep.csv, and its label
MODE_COLUMNS = (
    ("model_diff_low_mv", "intact screen, MR = 01, 3.6 kohm leg"),
    ("model_diff_mv", "normal, MR = 00 or 11, 4.5 kohm leg"),
    ("model_diff_high_mv", "blown screen, MR = 10, 5.4 kohm leg"),
)
MODES_CORNER = "tt"
MODES_SPAN = 10e3     # ohm; the linear axis of the modes plot, both band edges and every trip
WAKE_TRACES = ("v(pd)", "v(xtop.hdr_n)", "v(xtop.vddg)", "v(xtop.en)", "v(xtop.go)", "v(ready)")


class Missing(Exception):
    pass


# RUN LOGS
def text_of(path):
    with open(path) as source:
        return source.read()


def figures(path):
    if not os.path.exists(path):
        raise Missing(f"no run log {path}")
    found = {}
    for name, value in FIGURE_LINE.findall(text_of(path)):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise Missing(f"{path} prints {name} as '{value}', not a number")
    return found


def figure(found, name, path):
    values = found.get(name, [])
    if len(values) != 1:
        raise Missing(f"{path} prints {name} {len(values)} times")
    return values[0]


def run_temperature(folder):
    path = os.path.join(folder, "run.sp")
    match = re.search(r"^\.temp[ \t]+(\S+)", text_of(path), re.M) if os.path.exists(path) else None
    if not match:
        raise Missing(f"no .temp line in {path}")
    try:
        return float(match.group(1))
    except ValueError:
        raise Missing(f"{path} sets .temp to '{match.group(1)}', not a number")


# DATA
def sweep_points(path, needed, point):
    """The rows of a model's fuse_sweep.csv as points sorted by fuse value, each made by point(row);
    both band edges must be among them, and no resistance twice."""
    with open(path) as source:
        rows = list(csv.DictReader(source))
    if not rows or not needed <= set(rows[0]):
        raise Missing(f"{path} lacks one of the columns {sorted(needed)}")
    if any(None in row or None in row.values() for row in rows):
        raise Missing(f"{path} holds a row longer or shorter than its header")
    try:
        points = sorted((point(row) for row in rows), key=lambda item: item["rfuse"])
    except ValueError:
        raise Missing(f"{path} holds a value that is not a number")
    resistances = [item["rfuse"] for item in points]
    if len(set(resistances)) != len(resistances):
        raise Missing(f"{path} holds one resistance twice")
    if INTACT_MAX not in resistances or BLOWN_MIN not in resistances:
        raise Missing(f"{path} has no point at one of the band edges")
    return points


def fuse_sweeps(build):
    sweeps = {}
    for path in sorted(glob.glob(os.path.join(build, "edesense.sim.model/spec/model/*/fuse_sweep.csv"))):
        corner = os.path.basename(os.path.dirname(path))
        sweeps[corner] = sweep_points(
            path, {"rfuse_ohm", "v_bl_mv", "v_ref_mv", "diff_mv"},
            lambda row: dict(rfuse=float(row["rfuse_ohm"]), diff=float(row["diff_mv"]),
                             model=float(row["model_diff_mv"]) if row.get("model_diff_mv") else None))
    if not sweeps:
        raise Missing("no fuse_sweep.csv from the model command (edesense.sim.model)")
    return sweeps


def mode_sweeps(build):
    """The model's BL - REF in each read mode at tt, with the transistors' normal-mode points."""
    path = os.path.join(build, f"edesense.sim.model/spec/model/{MODES_CORNER}/fuse_sweep.csv")
    if not os.path.exists(path):
        raise Missing(f"no fuse_sweep.csv from the model command at {MODES_CORNER} ({path})")
    return sweep_points(
        path, {"rfuse_ohm", "diff_mv"} | {column for column, _ in MODE_COLUMNS},
        lambda row: dict(rfuse=float(row["rfuse_ohm"]), diff=float(row["diff_mv"]),
                         **{column: float(row[column]) for column, _ in MODE_COLUMNS}))


def zero_crossing(points, column):
    """The fuse value where a column's differential turns from negative to positive: the model is
    linear in the fuse value below the clamp, so a straight line between points is exact there."""
    for low, high in zip(points, points[1:]):
        if low[column] < 0 <= high[column]:
            return low["rfuse"] + (high["rfuse"] - low["rfuse"]) * -low[column] / (high[column] - low[column])
    raise Missing(f"the model's {column} does not cross zero")


def offsets(build):
    folders = sorted(glob.glob(os.path.join(build, "edesense.sim.offset/spec/offset/tt_sample_*")),
                     key=lambda folder: int(folder.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise Missing("the offset run holds fewer than two samples, so no sigma (edesense.sim.offset)")
    values = []
    for folder in folders:
        path = os.path.join(folder, "run.log")
        values.append(figure(figures(path), "vos_mv", path))
    return values


def read_log(build):
    path = os.path.join(build, "edesense.sim.read/spec/read/tt/run.log")
    found = figures(path)
    if "energy_pj" not in found:
        text = text_of(path)
        stop = re.search(r"Timestep too small; time = (\S+),", text)
        if stop:
            raise Missing(f"the read at tt stopped with 'timestep too small' at "
                          f"{1e9 * float(stop.group(1)):.1f} ns ({path})")
        raise Missing(f"the read at tt printed no energy figure, it did not run to its end ({path})")
    return found, path


def energy_split(build):
    found, path = read_log(build)
    parts = [(label, figure(found, name, path)) for name, label in ENERGY_PARTS]
    return parts, figure(found, "energy_pj", path)


def wake_waveform(build):
    read_log(build)
    path = os.path.join(build, "edesense.sim.read/spec/read/tt/wake.dat")
    if not os.path.exists(path):
        raise Missing(f"the read deck wrote no waveform file {path}")
    with open(path) as source:
        names = source.readline().lower().split()
        lines = [line.split() for line in source if line.strip()]
    if not names or names[0] != "time" or any(trace not in names for trace in WAKE_TRACES):
        raise Missing(f"{path} lacks one of the traces {WAKE_TRACES}")
    if len(lines) < 2 or any(len(line) != len(names) for line in lines):
        raise Missing(f"{path} holds fewer than two rows, or a row cut short")
    try:
        rows = [[float(value) for value in line] for line in lines]
    except ValueError:
        raise Missing(f"{path} holds a value that is not a number")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return columns


def leakage(build):
    folders = glob.glob(os.path.join(build, "edesense.sim.leak/spec/leak/*"))
    if not folders:
        raise Missing("no leak run (edesense.sim.leak)")
    points = []
    for folder in folders:
        path = os.path.join(folder, "run.log")
        found = figures(path)
        points.append((run_temperature(folder),
                       figure(found, "shadow_bit0_na", path),
                       figure(found, "shadow_bit1_na", path),
                       figure(found, "logic_pd_na", path)))
    if len(points) < 2:
        raise Missing("the leak run holds fewer than two temperatures")
    return sorted(points)


# SUMMARIES
def first_crossing(times, values, level, rising, after=0.0):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            crossing = times[index - 1] + (level - low) * (times[index] - times[index - 1]) / (high - low)
            if crossing > after:
                return crossing
    raise Missing(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def wake_up_times(columns):
    """Supply, PD falling and the first READY rising after it, both at half the supply."""
    time = columns["time"]
    vdd = max(columns["v(pd)"])
    release = first_crossing(time, columns["v(pd)"], vdd / 2, rising=False)
    ready = first_crossing(time, columns["v(ready)"], vdd / 2, rising=True, after=release)
    return vdd, release, ready


def summarise(name, data):
    if name == "sense_vs_fuse":
        for corner, points in data.items():
            edge = {p["rfuse"]: p["diff"] for p in points}
            print(f"{name}: {corner}, {edge[INTACT_MAX]:.1f} mV at 1 kohm, "
                  f"{edge[BLOWN_MIN]:.1f} mV at 8 kohm")
    elif name == "modes_vs_fuse":
        edge = {p["rfuse"]: p for p in data}
        print(f"{name}: {MODES_CORNER}, " + ", ".join(
            f"{label.split(',')[0]} trip {zero_crossing(data, column):.0f} ohm, "
            f"{-edge[INTACT_MAX][column]:.1f} and {edge[BLOWN_MIN][column]:.1f} mV at the edges"
            for column, label in MODE_COLUMNS))
    elif name == "offset_histogram":
        print(f"{name}: {len(data)} samples, mean {statistics.mean(data):.2f} mV, "
              f"sigma {statistics.stdev(data):.2f} mV, {min(data):.2f} to {max(data):.2f} mV")
    elif name == "read_energy":
        parts, total = data
        print(f"{name}: {total:.1f} pJ, " + ", ".join(f"{label} {value:.1f}" for label, value in parts))
    elif name == "wake_up":
        print(f"{name}: {len(data['time'])} points")
    elif name == "powerdown_leakage":
        for temp, bit0, bit1, logic in data:
            print(f"{name}: {temp:g} C, shadow bit {bit0:.4g} nA (0) and {bit1:.4g} nA (1), "
                  f"sequencer {logic:.4g} nA")


# PLOTS
def draw_sense_vs_fuse(plt, sweeps, path):
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.axvspan(10, INTACT_MAX, color="0.92")
    axes.axvspan(BLOWN_MIN, OPEN_FUSE, color="0.92")
    axes.axhspan(-MARGIN_MV, MARGIN_MV, color="#f4d6d6")
    for corner, points in sweeps.items():
        shown = [p for p in points if p["rfuse"] < OPEN_FUSE]
        line, = axes.plot([p["rfuse"] for p in shown], [p["diff"] for p in shown], "o-",
                          markersize=3, label=f"transistors, {corner}")
        if all(p["model"] is not None for p in shown):
            axes.plot([p["rfuse"] for p in shown], [p["model"] for p in shown], "--",
                      color=line.get_color(), label=f"model, {corner}")
    resistances = [p["rfuse"] for points in sweeps.values() for p in points if p["rfuse"] < OPEN_FUSE]
    axes.set_xscale("log")
    axes.set_xlim(min(resistances) / 1.5, max(resistances) * 1.5)
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.text(0.02, 0.95, "intact", transform=axes.transAxes, va="top")
    axes.text(0.98, 0.05, "blown", transform=axes.transAxes, ha="right")
    axes.set_xlabel("fuse resistance (ohm)")
    axes.set_ylabel("BL - REF at firing (mV)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.0, 0.88))
    axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def draw_modes_vs_fuse(plt, points, path):
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.axvspan(0, INTACT_MAX, color="0.92")
    axes.axvspan(BLOWN_MIN, MODES_SPAN, color="0.92")
    axes.axhspan(-SCREEN_MARGIN_MV, SCREEN_MARGIN_MV, color="#f4d6d6")
    # the lines run on to the first point past the axis, which clips them
    beyond = next((index for index, p in enumerate(points) if p["rfuse"] > MODES_SPAN), len(points))
    drawn = points[:beyond + 1]
    for column, label in MODE_COLUMNS:
        line, = axes.plot([p["rfuse"] for p in drawn], [p[column] for p in drawn], "-",
                          label=f"model, {label}")
        trip = zero_crossing(points, column)
        axes.axvline(trip, color=line.get_color(), linestyle=":", linewidth=1)
        axes.text(trip, 0.03, f"trip {trip / 1e3:.2f}k ", rotation=90, transform=axes.get_xaxis_transform(),
                  va="bottom", ha="right", fontsize=7, color=line.get_color())
    shown = points[:beyond]
    axes.plot([p["rfuse"] for p in shown], [p["diff"] for p in shown], "o", markersize=3,
              color="0.2", label="transistors, normal mode")
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlim(0, MODES_SPAN)
    axes.text(0.01, 0.95, "intact", transform=axes.transAxes, va="top", fontsize=8)
    axes.text(0.99, 0.05, "blown", transform=axes.transAxes, ha="right", fontsize=8)
    axes.set_title(f"BL - REF at firing in each read mode, {MODES_CORNER}, IREF 15 uA "
                   f"(band +-{SCREEN_MARGIN_MV} mV shaded)", fontsize=9)
    axes.set_xlabel("fuse resistance (ohm)")
    axes.set_ylabel("BL - REF at firing (mV)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.0, 0.88))
    axes.grid(True, linewidth=0.3)
    save(plt, fig, path)


def draw_offset_histogram(plt, values, path):
    fig, axes = plt.subplots(figsize=(6.4, 3.2))
    low, high = math.floor(min(values)), math.ceil(max(values))
    axes.hist(values, bins=range(low, high + 1), color="#4878a8", edgecolor="white")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    axes.set_title(f"{len(values)} samples at tt: mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    save(plt, fig, path)


def draw_read_energy(plt, data, path):
    parts, total = data
    fig, axes = plt.subplots(figsize=(6.4, 2.8))
    labels = [label for label, _ in parts]
    values = [value for _, value in parts]
    axes.barh(labels, values, color="#4878a8")
    for index, value in enumerate(values):
        axes.text(value, index, f" {value:.1f}", va="center", fontsize=8)
    axes.invert_yaxis()
    axes.set_title(f"one read at tt, PD falling to the header off: {total:.1f} pJ "
                   f"(limit {ENERGY_LIMIT_PJ} pJ)", fontsize=9)
    axes.set_xlabel("energy (pJ)")
    save(plt, fig, path)


def draw_wake_up(plt, columns, path):
    time = columns["time"]
    vdd, release, ready = wake_up_times(columns)
    start, stop = release - 20e-9, ready + 60e-9
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    fig, stack = plt.subplots(len(WAKE_TRACES), 1, sharex=True, figsize=(6.4, 5.6))
    for axes, trace in zip(stack, WAKE_TRACES):
        axes.plot([1e9 * (time[i] - release) for i in window], [columns[trace][i] for i in window],
                  linewidth=1)
        axes.set_ylabel(trace.replace("v(", "").replace(")", "").replace("xtop.", "").upper(),
                        fontsize=8)
        axes.set_ylim(-0.1 * vdd, 1.15 * vdd)
        axes.grid(True, linewidth=0.3)
    stack[0].set_title(f"PD falling to READY: {1e6 * (ready - release):.3f} us at tt", fontsize=9)
    stack[-1].set_xlabel("time from PD falling (ns)")
    save(plt, fig, path)


def draw_powerdown_leakage(plt, points, path):
    fig, axes = plt.subplots(figsize=(6.4, 3.4))
    temps = [p[0] for p in points]
    for column, label in ((3, "sequencer, core switched off"), (2, "one shadow bit holding 1"),
                          (1, "one shadow bit holding 0")):
        axes.plot(temps, [max(p[column], 1e-7) for p in points], "o-", markersize=3, label=label)
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply current (nA)")
    axes.set_title("power-down at ff, 1.32 V, word held, CLK stopped", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > 100_000:
        raise Missing(f"{path} is {size} bytes, over 100 kB")


PLOTS = (
    ("sense_vs_fuse", fuse_sweeps, draw_sense_vs_fuse),
    ("modes_vs_fuse", mode_sweeps, draw_modes_vs_fuse),
    ("offset_histogram", offsets, draw_offset_histogram),
    ("read_energy", energy_split, draw_read_energy),
    ("wake_up", wake_waveform, draw_wake_up),
    ("powerdown_leakage", leakage, draw_powerdown_leakage),
)


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()

    data, not_made = {}, []
    for name, load, _ in PLOTS:
        try:
            data[name] = load(args.build)
            summarise(name, data[name])
        except Missing as reason:
            not_made.append(name)
            print(f"{name}: not made: {reason}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet plots: matplotlib is not installed for python3, no plot written")
        return 1

    for name, _, draw in PLOTS:
        if name in data:
            path = os.path.join(args.doc, name + ".png")
            try:
                draw(plt, data[name], path)
                print(f"{name}: wrote {path}")
            except Missing as reason:
                not_made.append(name)
                print(f"{name}: not made: {reason}")
    if not_made:
        print(f"datasheet plots: {len(not_made)} of {len(PLOTS)} not made: {', '.join(not_made)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
