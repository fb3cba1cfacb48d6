#!/usr/bin/env python3
"""Unit-to-unit spread of the rising delay, fine current, from the kit's mismatch models.

Usage: python3 sizing/unit_mismatch.py TABLE SEEDS CASE
The case is written as for unit_chain.py. Each seed is one short transient of the
ten-unit chain at tt_mm; the delays of units 3 to 10 are taken apart, and their
deviations from that run's mean are pooled, so the replica bias (common to every
unit of a run) drops out.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from unit_chain import CORNERS, LIB, mos, parse_case, unit  # noqa: E402


def deck(p, seed):
    _, vdd, temp = CORNERS["tt"]
    i = p["i"]
    chain = "\n".join(f"X{k} O{k-1} O{k} VBN VBP VDD 0 unit" for k in range(1, 11))
    bias = [mos(f"XDN{k}", "DN", "DN", "0", "0", "n", p["wns"], p["lns"]) for k in range(int(p["nns"]))]
    bias += [mos(f"XDP{k}", "DP", "DP", "VDD", "VDD", "p", p["wps"], p["lps"]) for k in range(int(p["nps"]))]
    body = "\n".join(bias)
    meas = "\n".join(f"meas tran t{k} WHEN v(o{k})=mid RISE=1" for k in range(2, 11))
    report = " ".join(f"$&t{k}" for k in range(2, 11))
    saves = " ".join(f"v(o{k})" for k in range(2, 11))
    return f"""ten-unit chain with mismatch, fine current
.lib {LIB} tt_mm
.option seed={seed}
.temp {temp}
.option reltol=1e-4
{unit(p)}

VDD VDD 0 {vdd}
IREF VDD DN {i:g}
IREFP DP 0 {i*p["kp"]:g}
{body}
CDN DN 0 20f
CDP DP VDD 20f
EBN VBN 0 DN 0 1
EBP VBP 0 DP 0 1

VIN O0 0 PWL(0 0 0.5n 0 0.6n {vdd})
{chain}

.control
set num_threads=1
save {saves}
tran 2p 3n 0 5p
let mid = {vdd/2}
{meas}
echo "edges {report}"
quit
.endc
.end
"""


def main():
    table = os.path.join(os.path.dirname(os.path.abspath(__file__)), sys.argv[1])
    seeds = int(sys.argv[2])
    name, p = parse_case(sys.argv[3])
    deviations, means = [], []
    for seed in range(1, seeds + 1):
        folder = f"/tmp/unit/{name}_mc{seed}"
        os.makedirs(folder, exist_ok=True)
        with open(f"{folder}/.spiceinit", "w") as f:
            f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        with open(f"{folder}/mc.sp", "w") as f:
            f.write(deck(p, seed))
        out = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=folder, capture_output=True, text=True)
        with open(f"{folder}/run.log", "w") as f:
            f.write(out.stdout + out.stderr)
        edges = [float(x) for x in re.search(r"edges (.*)", out.stdout).group(1).split()]
        delays = [(b - a) * 1e12 for a, b in zip(edges[1:], edges[2:])]
        mean = sum(delays) / len(delays)
        means.append(mean)
        deviations += [d - mean for d in delays]
        with open("/tmp/unit/runs.txt", "a") as log:
            log.write(f"{name}_mc{seed} mismatch 3 ns\n")
    n = len(deviations)
    per_run = len(deviations) // seeds
    # pooled within-run spread, corrected for the mean taken out of each run
    sigma = math.sqrt(sum(d * d for d in deviations) / (n - seeds)) if n > seeds else float("nan")
    mean = sum(means) / len(means)
    sizes = " ".join(f"{k}={v}" for k, v in sorted(p.items()) if k != "corner" and v != parse_case("x:")[1][k])
    row = f"{name:<10}{p['i']*1e6:6.1f}{seeds:6d}{n:6d}{mean:8.1f}{sigma:8.2f}{100*sigma/mean:8.2f}  {sizes}\n"
    new = not os.path.exists(table)
    with open(table, "a") as f:
        if new:
            f.write(f"{'case':<10}{'i_uA':>6}{'runs':>6}{'units':>6}{'T_ps':>8}{'sigma':>8}{'pct':>8}  sizes\n")
        f.write(row)
    print(row, end="")


if __name__ == "__main__":
    main()
