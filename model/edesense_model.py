import copy
import math
import os
import random
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# FUSE BANDS
INTACT_MAX = 1e3   # ohm
BLOWN_MIN = 8e3    # ohm

# The draws are log-uniform within each band, half of them in each. A programmed fuse spreads over
# decades above its edge, an intact one over its metal and contact resistance below 1 kohm; the
# rate is set by the edges in either case.
INTACT_SPREAD = (50.0, INTACT_MAX)
BLOWN_SPREAD = (BLOWN_MIN, 1e6)
DRAWS = 1_000_000
DRAW_SEED = 7

# COMPARATOR OFFSET SAMPLES
# the kit's mismatch sections at the corner's process, one seed a sample
OFFSET_SEEDS = range(1, 13)

# A small-signal gain needs inputs well inside the preamplifier's linear range.
GAIN_WINDOW = 0.012  # V

# MODES OF THE REFERENCE LEG
# name: (SEL_LO, SEL_HI). Normal shorts the leg's top segment, the intact screen its top two,
# the blown screen neither (4.5, 3.6 and 5.4 kohm).
MODES = {"normal": (0, 1), "low": (1, 0), "high": (0, 0)}
SCREENS = ("low", "high")
# The bit line does not depend on the mode: the screen modes' front runs need only the band
# edges, which give their reference level and kickback share.
SCREEN_POINTS = (INTACT_MAX, BLOWN_MIN)
# IREF at 0.8 of its value (design review B5)
LOW_IREF = 0.8

# FIGURES OF THE MARGIN SLICE
SLICE_TRIP = {mode: f"trip_{mode}_ohm" for mode in MODES}
SLICE_EDGE = {mode: f"min_diff_{mode}_mv" for mode in MODES}
SLICE_EDGE_LOW_IREF = {mode: f"min_diff_{mode}_mv_08" for mode in MODES}


class SimulationError(Exception):
    pass


# SIMULATION
def deck(title, body, header, netlist):
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return (f"{title}\n{header}\n.include {netlist}\n.include {stdcells}\n{body}")


def in_mode(body, mode, points=None):
    """A front-end deck with the reference leg's switch levels of the mode, and its own points."""
    sel_lo, sel_hi = MODES[mode]
    body, count = re.subn(r"^\.param sel_lo=\S+ sel_hi=\S+[ \t]*$",
                          f".param sel_lo={sel_lo} sel_hi={sel_hi}", body, flags=re.M)
    if count != 1:
        raise SimulationError(f"column front end: {count} lines '.param sel_lo= sel_hi=', not one")
    if points is not None:
        body, count = re.subn(r"^foreach r [^\n]*$", "foreach r " + " ".join(f"{p:g}" for p in points),
                              body, flags=re.M)
        if count != 1:
            raise SimulationError(f"column front end: {count} fuse sweeps, not one")
    return body


def full_iref_only(body):
    """The margin slice's reads at 15 uA alone: its reads at 0.8 x IREF would double its time
    in the model's corner budget, and the margin bench prints them in CI itself."""
    body, count = re.subn(r"^foreach si 1 0[ \t]*$", "foreach si 1", body, flags=re.M)
    if count != 1:
        raise SimulationError(f"margin slice: {count} loops 'foreach si 1 0' over IREF, not one")
    return body


def simulate(name, text, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as out:
        out.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as out:
        out.write(log)
    if run.returncode != 0 or re.search(r"timestep too small|simulation\(s\) aborted|^Error", log, re.M):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return log


def figure(log, name, source):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SimulationError(f"{source}: {name} printed {len(found)} times")
    return float(found[0])


def mismatch_header(header, seed):
    sections = re.sub(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$",
                      r"\1_mismatch", header, flags=re.M)
    if sections.count("_mismatch") != 5:
        raise SimulationError("the corner header lacks one of the five kit sections")
    return re.sub(r"seed=\d+", f"seed={seed}", sections)


# COLUMN FRONT END
def fuse_sweep(log):
    points = {}
    for line in re.findall(r"^point (.*)$", log, re.M):
        fields = line.split()
        if len(fields) != 6:
            raise SimulationError(f"column front end: no firing or a garbled point: {line}")
        rfuse, v_bl, v_ref, i_bl, i_ref, out_diff = (float(value) for value in fields)
        points[rfuse] = dict(v_bl=v_bl, v_ref=v_ref, i_bl=i_bl, i_ref=i_ref, out_diff=out_diff)
    for edge in (INTACT_MAX, BLOWN_MIN):
        if edge not in points:
            raise SimulationError(f"column front end: no point at {edge:g} ohm")
    return points


class Column:
    """Bit line V = I (R_fuse + R_sel) up to the clamp; reference V = I R_ref plus the kickback.

    The bit line comes from the normal mode's sweep; the reference from the mode's own run
    (reference_points), the normal sweep's if none is given.
    """

    def __init__(self, points, reference_points=None):
        intact, blown = points[INTACT_MAX], points[BLOWN_MIN]
        open_fuse = points[max(points)]
        self.i_read = (blown["v_bl"] - intact["v_bl"]) / (BLOWN_MIN - INTACT_MAX)
        self.r_select = intact["v_bl"] / self.i_read - INTACT_MAX
        self.v_clamp = open_fuse["v_bl"]
        if reference_points is not None:
            intact, blown = reference_points[INTACT_MAX], reference_points[BLOWN_MIN]
        # The comparator's input pair draws the reference toward the bit line while it
        # integrates: the share of the bit line's swing that reaches the reference node.
        self.kick = (blown["v_ref"] - intact["v_ref"]) / (blown["v_bl"] - intact["v_bl"])
        self.v_ref0 = intact["v_ref"] - self.kick * intact["v_bl"]
        self.r_reference = self.v_ref0 / self.i_read

    def scaled(self, factor):
        """The same column with the read current times factor: every level but the clamp follows."""
        other = copy.copy(self)
        other.i_read *= factor
        other.v_ref0 *= factor
        return other

    def bitline(self, rfuse):
        return min(self.i_read * (rfuse + self.r_select), self.v_clamp)

    def reference(self, rfuse):
        return self.v_ref0 + self.kick * self.bitline(rfuse)

    def differential(self, rfuse):
        """BL - REF at the firing instant: positive reads as blown."""
        return self.bitline(rfuse) - self.reference(rfuse)

    def trip(self):
        """The fuse value where BL - REF = 0: I (R + R_sel) (1 - kick) = V_ref0."""
        rfuse = self.v_ref0 / (self.i_read * (1 - self.kick)) - self.r_select
        if self.bitline(rfuse) >= self.v_clamp:
            raise SimulationError("column front end: the reference lies above the bit line's clamp")
        return rfuse


def least_differential(column):
    """The sense margin: the smaller of the two sides at the band edges."""
    return min(-column.differential(INTACT_MAX), column.differential(BLOWN_MIN))


def preamp_gain(points):
    """Preamplifier output difference over input difference at the firing instant, small signal."""
    near = [p for p in points.values() if abs(p["v_bl"] - p["v_ref"]) < GAIN_WINDOW]
    if len(near) < 2:
        raise SimulationError("column front end: fewer than two points near balance for the gain")
    x = [p["v_bl"] - p["v_ref"] for p in near]
    y = [p["out_diff"] for p in near]
    return statistics.linear_regression(x, y).slope


# MODES
def slice_modes(log):
    """The margin slice's trip resistance and least differential in each mode, 1 and 0.8 x IREF.

    The figures at 0.8 x IREF carry no row (design review B5, printed only): a slice that printed
    none of them leaves them out (None), one that printed some of them is garbled.
    """
    low_iref = [name for name in SLICE_EDGE_LOW_IREF.values()
                if re.search(rf"^{name} = ", log, re.M)]
    if low_iref and len(low_iref) != len(SLICE_EDGE_LOW_IREF):
        raise SimulationError(f"margin slice: only {', '.join(low_iref)} printed at 0.8 x IREF")
    return {mode: dict(trip=figure(log, SLICE_TRIP[mode], "margin slice"),
                       edge=1e-3 * figure(log, SLICE_EDGE[mode], "margin slice"),
                       edge_low_iref=(1e-3 * figure(log, SLICE_EDGE_LOW_IREF[mode], "margin slice")
                                      if low_iref else None))
            for mode in MODES}


def model_modes(columns):
    """The model's trip resistance and least differential in each mode, 1 and 0.8 x IREF."""
    return {mode: dict(trip=column.trip(), edge=least_differential(column),
                       edge_low_iref=least_differential(column.scaled(LOW_IREF)))
            for mode, column in columns.items()}


def error_pct(model, simulated):
    return 100 * abs(model - simulated) / abs(simulated)


def mode_figures(model, simulated, columns):
    """Name and printed value of each mode's figures: the model's, the slice's and the error."""
    lines = []
    for mode in MODES:
        ours, theirs = model[mode], simulated[mode]
        lines.append((f"r_reference_{mode}_ohm", f"{columns[mode].r_reference:.1f}"))
        lines.append((f"kick_{mode}", f"{columns[mode].kick:.4f}"))
        lines.append((f"model_trip_{mode}_ohm", f"{ours['trip']:.1f}"))
        lines.append((f"slice_trip_{mode}_ohm", f"{theirs['trip']:.1f}"))
        lines.append((f"model_trip_{mode}_err_pct", f"{error_pct(ours['trip'], theirs['trip']):.3f}"))
        for key, suffix in (("edge", ""), ("edge_low_iref", "_08")):
            lines.append((f"model_min_diff_{mode}{suffix}_mv", f"{1e3 * ours[key]:.3f}"))
            if theirs[key] is None:
                continue
            lines.append((f"slice_min_diff_{mode}{suffix}_mv", f"{1e3 * theirs[key]:.3f}"))
            lines.append((f"model_min_diff_{mode}{suffix}_err_pct",
                          f"{error_pct(ours[key], theirs[key]):.3f}"))
    for mode in SCREENS:
        lines.append((f"model_trip_ratio_{mode}",
                      f"{model[mode]['trip'] / model['normal']['trip']:.4f}"))
    return lines


# ERROR PROBABILITY
def error_probability(dv, vos_mean, sigma, blown):
    """Q = 1 when BL - REF + noise exceeds the offset; a blown fuse must read 1, an intact one 0."""
    margin = (dv - vos_mean) if blown else (vos_mean - dv)
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def draw_fuses(count, seed):
    rng = random.Random(seed)
    for index in range(count):
        blown = index % 2 == 1
        low, high = BLOWN_SPREAD if blown else INTACT_SPREAD
        yield blown, math.exp(rng.uniform(math.log(low), math.log(high))), rng


def error_rate(column, vos_mean, vos_sigma, noise, count=DRAWS, seed=DRAW_SEED):
    """Wrong reads per million draws, each with its own comparator offset and noise sample."""
    wrong = 0
    expected = 0.0
    least_margin = math.inf
    sigma = math.hypot(vos_sigma, noise)
    for blown, rfuse, rng in draw_fuses(count, seed):
        dv = column.differential(rfuse)
        offset = rng.gauss(vos_mean, vos_sigma)
        decision = dv + rng.gauss(0.0, noise) > offset
        wrong += decision != blown
        expected += error_probability(dv, vos_mean, sigma, blown)
        least_margin = min(least_margin, ((dv - vos_mean) if blown else (vos_mean - dv)) / sigma)
    return 1e6 * wrong / count, 1e6 * expected / count, least_margin


# MAIN
def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]

    def block(name, path, block_header=header):
        body = open(os.path.join(ROOT, path)).read()
        return simulate(name, deck(f"Edesense model: {name}", body, block_header, netlist), folder)

    # transistors: the sense slice at this corner, and the margin slice in each mode
    slice_log = block("slice", "benches/sense.sp")
    slice_mv = figure(slice_log, "min_diff_mv", "sense slice")
    margin = full_iref_only(open(os.path.join(ROOT, "benches/margin.sp")).read())
    slice_by_mode = slice_modes(simulate("margin", deck("Edesense model: margin", margin, header, netlist),
                                         folder))

    # column front end: the fuse swept in normal mode, the band edges in each screen mode
    front = open(os.path.join(ROOT, "model/front.sp")).read()

    def front_run(mode, points=None):
        text = deck(f"Edesense model: front end, {mode} mode", in_mode(front, mode, points),
                    header, netlist)
        return fuse_sweep(simulate("front" if mode == "normal" else f"front_{mode}", text, folder))

    points = front_run("normal")
    column = Column(points)
    columns = {"normal": column}
    for mode in SCREENS:
        columns[mode] = Column(points, front_run(mode, SCREEN_POINTS))
    gain = preamp_gain(points)
    with open(os.path.join(folder, "fuse_sweep.csv"), "w") as out:
        out.write("rfuse_ohm,v_bl_mv,v_ref_mv,diff_mv,model_diff_mv,"
                  + ",".join(f"model_diff_{mode}_mv" for mode in SCREENS) + "\n")
        for rfuse in sorted(points):
            p = points[rfuse]
            out.write(f"{rfuse:g},{1e3 * p['v_bl']:.3f},{1e3 * p['v_ref']:.3f},"
                      f"{1e3 * (p['v_bl'] - p['v_ref']):.3f},{1e3 * column.differential(rfuse):.3f},"
                      + ",".join(f"{1e3 * columns[mode].differential(rfuse):.3f}" for mode in SCREENS)
                      + "\n")

    # comparator: offset samples and the noise estimate
    offsets = [figure(block(f"offset_{seed}", "benches/offset.sp", mismatch_header(header, seed)),
                      "vos_mv", f"offset sample {seed}") * 1e-3 for seed in OFFSET_SEEDS]
    vos_mean, vos_sigma = statistics.mean(offsets), statistics.stdev(offsets)
    noise = figure(block("noise", "benches/noise.sp"), "vn_mv", "noise") * 1e-3

    # figures
    model_min = least_differential(column)
    ppm, ppm_expected, least_margin = error_rate(column, vos_mean, vos_sigma, noise)
    print(f"i_read_ua = {1e6 * column.i_read:.4f}")
    print(f"r_select_ohm = {column.r_select:.1f}")
    print(f"r_reference_ohm = {column.r_reference:.1f}")
    print(f"kick = {column.kick:.4f}")
    print(f"v_clamp_mv = {1e3 * column.v_clamp:.1f}")
    print(f"gain_fire = {gain:.2f}")
    print(f"vos_mean_mv = {1e3 * vos_mean:.3f}")
    print(f"vos_sigma_mv = {1e3 * vos_sigma:.3f}")
    print("note: vn_est_mv is an estimate from .noise of the preamplifier at mid integration")
    print(f"vn_est_mv = {1e3 * noise:.4f}")
    print(f"min_diff_model_mv = {1e3 * model_min:.3f}")
    print(f"min_diff_slice_mv = {slice_mv:.3f}")
    print(f"sense_err_pct = {100 * abs(1e3 * model_min - slice_mv) / slice_mv:.3f}")
    print(f"error_ppm = {ppm:.3f}")
    print(f"error_ppm_expected = {ppm_expected:.3e}")
    print(f"margin_sigma = {least_margin:.2f}")
    if slice_by_mode["normal"]["edge_low_iref"] is None:
        print("note: the margin slice runs at 15 uA here; the model's figures at 0.8 x IREF stand alone")
    for name, value in mode_figures(model_modes(columns), slice_by_mode, columns):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
