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


class SimulationError(Exception):
    pass


# SIMULATION
def deck(title, body, header, netlist):
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return (f"{title}\n{header}\n.include {netlist}\n.include {stdcells}\n{body}")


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
    """Bit line V = I (R_fuse + R_sel) up to the clamp; reference V = I R_ref plus the kickback."""

    def __init__(self, points):
        intact, blown = points[INTACT_MAX], points[BLOWN_MIN]
        open_fuse = points[max(points)]
        self.i_read = (blown["v_bl"] - intact["v_bl"]) / (BLOWN_MIN - INTACT_MAX)
        self.r_select = intact["v_bl"] / self.i_read - INTACT_MAX
        # The comparator's input pair draws the reference toward the bit line while it
        # integrates: the share of the bit line's swing that reaches the reference node.
        self.kick = (blown["v_ref"] - intact["v_ref"]) / (blown["v_bl"] - intact["v_bl"])
        self.v_ref0 = intact["v_ref"] - self.kick * intact["v_bl"]
        self.r_reference = self.v_ref0 / self.i_read
        self.v_clamp = open_fuse["v_bl"]

    def bitline(self, rfuse):
        return min(self.i_read * (rfuse + self.r_select), self.v_clamp)

    def reference(self, rfuse):
        return self.v_ref0 + self.kick * self.bitline(rfuse)

    def differential(self, rfuse):
        """BL - REF at the firing instant: positive reads as blown."""
        return self.bitline(rfuse) - self.reference(rfuse)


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

    # transistors: the sense slice at this corner
    slice_log = block("slice", "benches/sense.sp")
    slice_mv = figure(slice_log, "min_diff_mv", "sense slice")

    # column front end
    points = fuse_sweep(block("front", "model/front.sp"))
    column = Column(points)
    gain = preamp_gain(points)
    with open(os.path.join(folder, "fuse_sweep.csv"), "w") as out:
        out.write("rfuse_ohm,v_bl_mv,v_ref_mv,diff_mv,model_diff_mv\n")
        for rfuse in sorted(points):
            p = points[rfuse]
            out.write(f"{rfuse:g},{1e3 * p['v_bl']:.3f},{1e3 * p['v_ref']:.3f},"
                      f"{1e3 * (p['v_bl'] - p['v_ref']):.3f},{1e3 * column.differential(rfuse):.3f}\n")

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


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
