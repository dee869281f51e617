#!/usr/bin/env python3
# Mismatch draws and device selection of benches/lib/mismatch_draws.py
import math
import os
import random
import subprocess
import sys
import tempfile

script = sys.argv[1]
sys.path.insert(0, os.path.dirname(script))
import mismatch_draws  # noqa: E402

# the draw is the documented Gaussian, the same for the same seed and path
value = mismatch_draws.delvtrand(1003, "n.xvco.xtune.ncopy", 4, 0.02)
assert value == random.Random("1003:n.xvco.xtune.ncopy").gauss(0.0, 0.01)
assert value == mismatch_draws.delvtrand(1003, "n.xvco.xtune.ncopy", 4, 0.02)
assert value != mismatch_draws.delvtrand(1004, "n.xvco.xtune.ncopy", 4, 0.02)
assert mismatch_draws.seed_of(3, 1) == 1003

# spread over many seeds follows sigma over the root of the fins
values = [mismatch_draws.delvtrand(seed, "n.x1.n1", 16, 0.02) for seed in range(4000)]
spread = math.sqrt(sum(v * v for v in values) / len(values))
assert abs(spread - 0.005) < 0.0003, spread

cells = """* three levels
.subckt leg d g s
Nunit d g s s nmos_rvt l=40n nfin=3
.ends
.subckt cell vdd vss bias tune out
Nleg out bias vss vss nmos_rvt l=40n nfin=4
Ntune out tune vss vss nmos_rvt l=40n nfin=9
Nload out out vdd vdd pmos_lvt l=20n nfin=2
Xdeep out tune vss leg
Xself out out vss leg
.ends
.subckt top vdd vss vb vt o1 o2
Xa vdd vss vb vt o1 cell
Xb vdd vss vt vb o2 cell
Ntail_ref vb vb vss vss nmos_rvt l=40n nfin=1
Nother o1 vb vss vss nmos_rvt l=40n nfin=1
.ends
"""
deck = """* deck
Xdut vdd 0 vb vt o1 o2 top
Xkit a b kitcell
.control
noise v(o1) vin dec 5 1k 1g
.endc
"""
kit = ".subckt kitcell a b\nN1 a b 0 0 nmos_rvt nfin=1\n.ends\n"


def run(*arguments):
    return subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)


with tempfile.TemporaryDirectory() as folder:
    paths = {}
    for name, text in (("cells.sp", cells), ("deck.sp", deck), ("kit.sp", kit)):
        paths[name] = os.path.join(folder, name)
        with open(paths[name], "w") as out:
            out.write(text)

    # every transistor without a rule, kit cells left out
    result = run("devices", paths["deck.sp"], paths["cells.sp"], "--kit", paths["kit.sp"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["n.xdut.xa.nleg 4", "n.xdut.xa.ntune 9"]
    assert len(result.stdout.split()) == 2 * 12

    # a gate rule follows the cell's port down through its instances, whatever net feeds it
    result = run("devices", paths["deck.sp"], paths["cells.sp"], "--kit", paths["kit.sp"], "--take", "cell:gate=tune",
                 "--take", "top:name=^ntail_")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:-1] == [
        "n.xdut.xa.ntune 9", "n.xdut.xa.xdeep.nunit 3", "n.xdut.xb.ntune 9", "n.xdut.xb.xdeep.nunit 3",
        "n.xdut.ntail_ref 1"], result.stdout

    # a rule that takes nothing, an unknown cell and a bad rule fail
    assert run("devices", paths["deck.sp"], paths["cells.sp"], "--kit", paths["kit.sp"],
               "--take", "cell:gate=nothing").returncode != 0
    assert run("devices", paths["deck.sp"], paths["cells.sp"], "--kit", paths["kit.sp"], "--take", "ring").returncode != 0
    assert run("devices", paths["deck.sp"], paths["cells.sp"], "--kit", paths["kit.sp"],
               "--take", "cell:size=4").returncode != 0
    assert run("devices", paths["deck.sp"], paths["cells.sp"]).returncode != 0

    # draws: one row a run and device, the pattern keeps the rest at zero
    devices = os.path.join(folder, "devices.txt")
    with open(devices, "w") as out:
        out.write("n.xdut.xa.nleg 4\nn.xdut.ntail_ref 1\n")
    result = run("draws", devices, "--sigma", "0.02", "--runs", "3", "--seed-base", "2", "--only", "tail")
    assert result.returncode == 0, result.stderr
    rows = [line.split(",") for line in result.stdout.split()]
    assert rows[0] == ["run", "seed", "device", "nfin", "delvtrand_v"] and len(rows) == 7
    assert rows[1][:4] == ["1", "2001", "n.xdut.xa.nleg", "4"] and float(rows[1][4]) == 0.0
    assert float(rows[2][4]) == float(f"{mismatch_draws.delvtrand(2001, 'n.xdut.ntail_ref', 1, 0.02):.6e}")
    with open(devices, "w") as out:
        out.write("")
    assert run("draws", devices, "--sigma", "0.02", "--runs", "3").returncode != 0

print("mismatch_draws: all checks passed")
