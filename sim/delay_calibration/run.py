#!/usr/bin/env python3
# First-stage delay levels on an extracted netlist

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CORNERS = {"tt_3v3_27": ("tt", 3.3, 27), "ss_2v7_m40": ("ss", 2.7, -40), "ff_3v6_125": ("ff", 3.6, 125)}
VCM = [0.9, 1.5]
IBIAS = 1.5e-7
# The output is taken to leave its rail once it has moved this far.
RAIL_STEP = 0.05

DECK = """* first-stage delay levels at {corner}, vcm {vcm}
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.lib {pdk}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}
.lib {pdk}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {pdk}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib {pdk}/libs.tech/ngspice/models/cornerDIO.lib dio_{process}
.temp {temp}
.param vdd={vdd}
.param vcm={vcm}
.param ibias={ibias}
.include {cells}

* supplies, bias and load
vsupply vdd 0 {{vdd}}
iref vdd ibias dc {{ibias}}
xdut vdd 0 inp inn ibias out comparator
cload out 0 1p

* the delay bench's steps
vinn inn 0 dc {{vcm}}
vinp inp 0 pwl(0 {{vcm-0.1}} 2u {{vcm-0.1}} 2.001u {{vcm+0.01}} 25u {{vcm+0.01}} 25.001u {{vcm+0.1}} 45u {{vcm+0.1}} 45.001u {{vcm-0.01}})

.control
set num_threads=1
tran 10n 60u 0 20n
let half = v(vdd)[0] / 2

* rising output: o1 falls from its high level until out leaves ground
meas tran rise_at when v(out)=half rise=1 from=2u
meas tran rise_leaves when v(out)={step} rise=1 from=2u
meas tran rise_o1_start find v(xdut.o1) at=1.99u
meas tran rise_o1_end find v(xdut.o1) at=rise_leaves

* falling output: o1 climbs from the common source until out crosses vdd/2
meas tran fall_at when v(out)=half fall=1 from=45u
meas tran fall_o1_start find v(xdut.o1) at=44.99u
meas tran fall_o1_end find v(xdut.o1) at=fall_at
meas tran fall_tail find v(xdut.{tail}) at=44.99u

let rise_us = (rise_at - 2e-6) * 1e6
let fall_us = (fall_at - 45e-6) * 1e6
echo "level rise_us $&rise_us"
echo "level fall_us $&fall_us"
echo "level rise_o1_start $&rise_o1_start"
echo "level rise_o1_end $&rise_o1_end"
echo "level fall_o1_start $&fall_o1_start"
echo "level fall_o1_end $&fall_o1_end"
echo "level fall_tail $&fall_tail"
.endc
.end
"""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[match.group(2)]
    return float(match.group(1)) * scale


def net_capacitance(cells, net):
    # Add every capacitor with a terminal on the net or one of its extracted pieces (NET or NET__...).
    total, count = 0.0, 0
    for line in open(cells):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if any(word == net or word.startswith(net + "__") for word in words[1:3]):
            total += value(words[3])
            count += 1
    if count == 0:
        sys.exit(f"run.py: no capacitor on net {net} in {cells}")
    return total


def tail_piece(cells):
    # The common source is split into pieces by extraction, so probe one piece that a pair device touches.
    for line in open(cells):
        for word in line.split()[1:5]:
            if word == "tail" or word.startswith("tail__"):
                return word
    sys.exit(f"run.py: no net tail in {cells}")


def simulate(job):
    corner, vcm, cells, folder = job
    process, vdd, temp = CORNERS[corner]
    folder = os.path.join(folder, f"{corner}_vcm_{vcm}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(PDK, "libs.tech/ngspice/.spiceinit"), folder)
    deck = DECK.format(corner=corner, vcm=vcm, pdk=PDK, process=process, temp=temp, vdd=vdd, ibias=IBIAS,
                       cells=os.path.abspath(cells), step=RAIL_STEP, tail=tail_piece(cells))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    levels = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "level":
            levels[words[1]] = float(words[2])
    expected = ["rise_us", "fall_us", "rise_o1_start", "rise_o1_end", "fall_o1_start", "fall_o1_end", "fall_tail"]
    missing = [name for name in expected if name not in levels]
    if result.returncode != 0 or missing:
        sys.exit(f"run.py: the run in {folder} failed or printed no {', '.join(missing)}")
    return corner, vcm, vdd, levels


def main():
    parser = argparse.ArgumentParser(description="Measure the first-stage delay levels on an extracted netlist")
    parser.add_argument("cells", help="extracted netlist of the comparator, with parasitics")
    parser.add_argument("--runs", default="build/delay_calibration", help="folder for the run folders")
    parser.add_argument("--out", default="build/delay_calibration/levels.csv")
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args()

    # measure the wiring on o1
    wiring = net_capacitance(arguments.cells, "o1")
    print(f"run.py: o1 wiring {wiring * 1e15:.2f} fF in {arguments.cells}")

    # run every corner and common mode
    jobs = [(corner, vcm, arguments.cells, arguments.runs) for corner in CORNERS for vcm in VCM]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for corner, vcm, vdd, levels in pool.map(simulate, jobs):
            print(f"run.py: {corner} vcm {vcm}: rise {levels['rise_us']:.3f} us, fall {levels['fall_us']:.3f} us")
            rows.append(f"{corner},{vcm},{vdd},rise,{levels['rise_us']:.5f},{levels['rise_o1_start']:.5f},{levels['rise_o1_end']:.5f},")
            rows.append(f"{corner},{vcm},{vdd},fall,{levels['fall_us']:.5f},{levels['fall_o1_start']:.5f},{levels['fall_o1_end']:.5f},{levels['fall_tail']:.5f}")

    # write the levels
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write(f"# Generated by sim/delay_calibration/run.py from {arguments.cells}\n")
        handle.write(f"wiring_o1_f,{wiring:.6e}\n")
        handle.write("corner,vcm,vdd,edge,delay_us,o1_start,o1_end,tail\n")
        handle.write("\n".join(rows) + "\n")
    print(f"run.py: wrote {arguments.out}")


if __name__ == "__main__":
    main()
