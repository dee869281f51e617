#!/usr/bin/env python3
"""Drift bench: calibrate at each temperature and supply, then hold the target at every other."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

TEMPERATURES = (-40, 25, 125)
SUPPLIES = (0.665, 0.735)
TARGETS_GHZ = (3.6, 4.2, 4.8)
COUNT_WINDOW = 64
STEP = "4p"
STOP = "1.2n"
MEASURE_FROM = 0.3e-9
SLOW_RANGE = 0.15
SIDE_BY_SIDE = 3  # conditions simulated at once, one ngspice each

root = os.getcwd()
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
measure = os.path.join(root, "build", "bin", "tisane-measure")


def fail(message):
    print(f"drift.py: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck, log):
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0 or re.search(r"simulation\(s\) aborted|timestep too small|^error|dc solution failed|op failed|operating point could not", text, re.I | re.M):
        fail(f"ngspice stopped on {deck} (see {log})")
    return text


# lock points and the tool's judgement of their distance from the window's edges
LOCK_POINT_COLUMNS = "calibration_temp_c,calibration_vdd_v,run_temp_c,run_vdd_v,target_ghz,band,vctrl_v"


def window_margin(name, points):
    path = os.path.join(folder, f"{name}.csv")
    with open(path, "w") as out:
        out.write(LOCK_POINT_COLUMNS + "\n")
        for calibration, run, target, band, vctrl in points:
            out.write(",".join(repr(value) for value in (*calibration, *run, target, band, vctrl)) + "\n")
    answer = subprocess.run([measure, "window-margin", path, "--edge", "0.2"], capture_output=True, text=True)
    if answer.returncode != 0:
        fail(f"no window margin from {path}: {answer.stderr.strip()}")
    open(os.path.join(folder, f"{name}.out"), "w").write(answer.stdout)
    return [line.split(" = ") for line in answer.stdout.splitlines()]


def condition_name(temp, vdd):
    return f"t{temp:+d}_v{round(vdd * 1000)}".replace("+", "p").replace("-", "m")


# corner header with this run's temperature and supply
def write_header(temp, vdd):
    text = open(header).read()
    text, temps = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param vdd *=.*$", f".param vdd={vdd}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        fail(f"{header} needs exactly one .temp and one .param vdd line")
    path = os.path.join(folder, f"header_{condition_name(temp, vdd)}.sp")
    open(path, "w").write(text)
    return path


def parents():
    listed = open(netlist).read()
    lines = []
    for parent in ("ring", "vco"):
        if not re.search(rf"^\.subckt +{parent} ", listed, re.I | re.M):
            lines.append(f".include {root}/spice/{parent}.sp")
    return "\n".join(lines)


def fill(template, values):
    text = open(os.path.join(root, "benches", template)).read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    return text


# search voltage and the integrator's output against vctrl
def static_figures(temp, vdd):
    name = condition_name(temp, vdd)
    curve = os.path.join(folder, f"slow_{name}.txt")
    deck = os.path.join(folder, f"static_{name}.sp")
    open(deck, "w").write(fill("drift_dc_tb.sp", {
        "HEADER": write_header(temp, vdd), "NETLIST": netlist,
        "TOP": f"{vdd - 0.15:.4f}", "OUT": curve}))
    log = run_ngspice(deck, deck.replace(".sp", ".log"))
    found = re.search(r"^vsearch = ([-0-9.eE+]+)", log, re.M)
    if not found:
        fail(f"no search voltage in {deck}")
    points = []
    for line in open(curve).read().splitlines()[1:]:
        fields = line.split()
        points.append((float(fields[0]), float(fields[1])))
    if len(points) < 10:
        fail(f"integrator curve {curve} is too short")
    return float(found.group(1)), points


def interpolate(points, x):
    """Piecewise-linear y(x) through points, extended by the end segments."""
    points = sorted(points)
    index = 1
    while index < len(points) - 1 and x > points[index][0]:
        index += 1
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def lock_point(curve, points, target):
    """vctrl at which the ring meets the target along the integrator's curve.

    Between the anchors vslow moves steeply and the frequency follows vslow almost linearly, so
    the target is placed in vslow and taken back to vctrl through the curve. Where vslow stands
    at a rail, the frequency follows vctrl and the target is placed in vctrl.
    """
    points = sorted(points)
    index = 1
    while index < len(points) - 1 and (points[index][2] - target) * (points[index - 1][2] - target) > 0:
        index += 1
    (v0, s0, f0), (v1, s1, f1) = points[index - 1], points[index]
    share = (target - f0) / (f1 - f0)
    if abs(s1 - s0) >= 0.01:
        v = inverse(curve, s0 + share * (s1 - s0))
        if v is not None:
            return v
    return v0 + share * (v1 - v0)


def inverse(points, y):
    """x at which a rising curve first reaches y, or None outside its range."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 <= y <= y1 and y1 > y0:
            return x0 + (x1 - x0) * (y - y0) / (y1 - y0)
    return None


def ring_deck(temp, vdd, tag, runs, nodeset):
    deck = os.path.join(folder, f"{tag}_{condition_name(temp, vdd)}.sp")
    extra = parents() + (f"\n.include {nodeset}" if nodeset else "")
    open(deck, "w").write(fill("drift_tb.sp", {
        "HEADER": write_header(temp, vdd), "NETLIST": netlist, "EXTRA": extra,
        "LOAD": os.path.join(folder, "ring_load.sp"), "RUNS": "\n".join(runs)}))
    run_ngspice(deck, deck.replace(".sp", ".log"))


# The ring's operating point needs dynamic gmin stepping, about 3 s a run, so each condition
# finds it once and later runs start from it.
nodesets = {}


def nodeset(temp, vdd):
    if (temp, vdd) not in nodesets:
        listing = os.path.join(folder, f"op_{condition_name(temp, vdd)}.txt")
        ring_deck(temp, vdd, "op", ["op", f"print all > {listing}"], None)
        path = os.path.join(folder, f"nodeset_{condition_name(temp, vdd)}.sp")
        with open(path, "w") as out:
            for line in open(listing):
                fields = line.split()
                if len(fields) == 3 and fields[1] == "=" and re.fullmatch(r"[a-z0-9_.]+", fields[0]):
                    out.write(f".nodeset v({fields[0]})={fields[2]}\n")
        nodesets[(temp, vdd)] = path
    return nodesets[(temp, vdd)]


# ring frequency at a list of (band, vctrl, vslow) points, one deck a condition
def frequencies(temp, vdd, points, tag):
    name = condition_name(temp, vdd)
    runs = []
    for index, (band, vctrl, vslow) in enumerate(points):
        for bit in range(3):
            runs.append(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}")
        runs.append(f"alter vctrl dc={vctrl:.5f}")
        runs.append(f"alter vslow dc={vslow:.5f}")
        runs.append(f"tran {STEP} {STOP}")
        runs.append("let ring_diff = v(ph0) - v(ph4)")
        runs.append(f"wrdata {folder}/{tag}_{name}_{index}.txt ring_diff")
    ring_deck(temp, vdd, tag, runs, nodeset(temp, vdd))
    result = []
    for index in range(len(points)):
        wave = f"{folder}/{tag}_{name}_{index}.txt"
        answer = subprocess.run([measure, "edges", wave, "ring_diff", "--level", "0", "--from", str(MEASURE_FROM)],
                                capture_output=True, text=True)
        edges = [float(line.split()[2]) for line in answer.stdout.splitlines() if line.startswith("edge ")]
        if answer.returncode != 0 or len(edges) < 2:
            fail(f"too few ring cycles in {wave}: {answer.stderr.strip()}")
        result.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return result


# binary band search, both outcomes where the count cannot tell
def search(table, target, missing):
    """Codes the three-step search can end on. A band up to 1/W below target may count either way."""
    def step(code, bit):
        if bit < 0:
            return {code}
        trial = code | (1 << bit)
        if trial not in table:
            missing.add(trial)
            return set()
        ends = set()
        if table[trial] < target:
            ends |= step(trial, bit - 1)
        if table[trial] >= target * (1 - 1 / COUNT_WINDOW):
            ends |= step(code, bit - 1)
        return ends
    return step(0, 2)


def main():
    if not os.access(measure, os.X_OK):
        fail(f"{measure} is missing (make tools)")
    os.makedirs(folder, exist_ok=True)
    subprocess.run(["bash", f"{root}/benches/lib/kitcells.sh", f"{folder}/kitcells.sp"], check=True)
    subprocess.run(["bash", f"{root}/benches/lib/ring_load.sh", f"{folder}/kitcells.sp", f"{folder}/ring_load.sp",
                    "lumped"], check=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        subprocess.run(["bash", f"{root}/benches/lib/spiceinit.sh", folder], check=True)

    conditions = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    pool = ThreadPoolExecutor(SIDE_BY_SIDE)
    static = dict(zip(conditions, pool.map(lambda c: static_figures(*c), conditions)))

    # calibration: the search's trial bands at the search voltage, vslow held at mid-window
    tables = {c: {} for c in conditions}
    for round_number in range(3):
        def calibrate(c):
            missing = set()
            for target in TARGETS_GHZ:
                search(tables[c], target, missing)
            if missing:
                points = [(band, static[c][0], c[1] / 2) for band in sorted(missing)]
                tables[c].update(zip(sorted(missing), frequencies(*c, points, f"search{round_number}")))
        list(pool.map(calibrate, conditions))
    chosen = {}
    for c in conditions:
        for target in TARGETS_GHZ:
            missing = set()
            chosen[(c, target)] = search(tables[c], target, missing)
            if missing or not chosen[(c, target)]:
                fail(f"band search at {c} for {target} GHz did not finish")

    # hold: each chosen band on the integrator's curve at every condition
    bands = sorted({band for ends in chosen.values() for band in ends})

    def hold(run):
        found = []
        vdd = run[1]
        vmid = vdd / 2
        curve = sorted(static[run][1])
        low, high = 0.2, vdd - 0.2
        window = [s for v, s in curve if low <= v <= high]
        anchors = []
        for s in (max(min(window), vmid - SLOW_RANGE), min(max(window), vmid + SLOW_RANGE)):
            v = inverse(curve, s)
            if v is None:
                fail(f"integrator cannot reach {s:.3f} V at {run}")
            anchors.append((v, s))
        points = [(band, v, s) for band in bands for v, s in anchors]
        along = {}
        for (band, v, s), f in zip(points, frequencies(*run, points, "hold")):
            along.setdefault(band, []).append((v, s, f))

        # a target beyond the integrator's reach moves vctrl off its curve's steep part
        edges = []
        for (calibration, target), ends in chosen.items():
            for band in ends:
                reach = sorted(f for _, _, f in along[band])
                if target < reach[0] and (band, low) not in edges:
                    edges.append((band, low))
                if target > reach[-1] and (band, high) not in edges:
                    edges.append((band, high))
        if edges:
            points = [(band, v, interpolate(curve, v)) for band, v in edges]
            for (band, v, s), f in zip(points, frequencies(*run, points, "edge")):
                along[band].append((v, s, f))

        for (calibration, target), ends in chosen.items():
            for band in ends:
                vctrl = lock_point(curve, along[band], target)
                found.append((calibration, run, target, band, vctrl, list(along[band])))
        return found

    lock_points = [point for found in pool.map(hold, conditions) for point in found]

    # frequency change over temperature at a fixed code and the search voltage
    change = 0.0
    for vdd in SUPPLIES:
        common = set.intersection(*(set(tables[(temp, vdd)]) for temp in TEMPERATURES))
        for band in common:
            values = [tables[(temp, vdd)][band] for temp in TEMPERATURES]
            change = max(change, 100 * (max(values) / min(values) - 1))

    # the worst lock point, run to check the interpolation that placed it
    # A point more than 0.5 % off joins the interpolation and the lock point is placed again, up
    # to twice, because the integrator's curve bends between the two anchors.
    judged = dict(window_margin("lock_points", [point[:5] for point in lock_points]))
    calibration, run, target, band, vctrl, points = lock_points[int(judged["worst_row"]) - 1]
    curve = sorted(static[run][1])
    for attempt in range(3):
        slow = interpolate(curve, vctrl)
        reached = frequencies(*run, [(band, vctrl, slow)], f"reached{attempt}")[0]
        if abs(reached / target - 1) <= 0.005:
            break
        points.append((vctrl, slow, reached))
        vctrl = lock_point(curve, points, target)
    print(f"f_reached_ghz = {reached:.4f}")
    print(f"lock_point_runs = {attempt + 1}")
    if abs(reached / target - 1) > 0.005:
        fail(f"the worst lock point (band {band}, vctrl {vctrl:.4f} V at {run}) runs at {reached:.4f} GHz, "
             f"more than 0.5 % from {target} GHz")

    for name, value in window_margin("lock_point_checked", [(calibration, run, target, band, vctrl)]):
        if name != "worst_row":
            print(f"{name} = {value}")
    print(f"temperature_change_pct = {change:.2f}")
    search_voltages = [static[c][0] for c in conditions]
    print(f"search_v_min = {min(search_voltages):.4f}")
    print(f"search_v_max = {max(search_voltages):.4f}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")


main()
