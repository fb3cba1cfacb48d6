#!/usr/bin/env python3
"""Ten-unit chain runs of a candidate tdc_unit, fine and coarse in one transient.

Usage: python3 sizing/unit_chain.py TABLE CASE [CASE ...]
A case is name:key=value,key=value over the defaults below. Every case is one
ngspice transient in /tmp/unit/<name>/, and one row is added to sizing/TABLE.
"""
import os
import re
import subprocess
import sys

LIB = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.62, -40), "ff": ("ff", 1.98, 85)}

DEFAULTS = dict(
    corner="tt", i=20e-6,
    wp1=0.42, wn1=0.42, wns=2.0, lns=1.0, nns=1,
    wps=4.0, lps=1.0, nps=1, wp2=0.84, wn2=0.42,
    wcn=0, lcn=1.0, wcp=0, lcp=1.0, order="low", cwire=1e-15, kp=1.0, ls=1.0,
)


def mos(name, d, g, s, b, kind, w, l):
    # single finger, diffusion 0.29 um long
    area = w * 0.29
    perim = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 W={w:g} L={l:g} "
            f"as={area:.4g} ad={area:.4g} ps={perim:.4g} pd={perim:.4g}")


def unit(p):
    lines = [".subckt unit IN OUT VBN VBP VDD VSS"]
    lines.append(mos("XP1", "N1", "IN", "VDD", "VDD", "p", p["wp1"], 0.15))
    if p["order"] == "low":
        # starving device at the rail, switch above it
        lines.append(mos("XN1", "N1", "IN", "S1", "VSS", "n", p["wn1"], 0.15))
        for k in range(int(p["nns"])):
            lines.append(mos(f"XNS{k}", "S1", "VBN", "VSS", "VSS", "n", p["wns"], p["lns"]))
        for k in range(int(p["nps"])):
            lines.append(mos(f"XPS{k}", "S2", "VBP", "VDD", "VDD", "p", p["wps"], p["lps"]))
        lines.append(mos("XP2", "OUT", "N1", "S2", "VDD", "p", p["wp2"], 0.15))
    else:
        # starving device at the output, switch at the rail
        for k in range(int(p["nns"])):
            lines.append(mos(f"XNS{k}", "N1", "VBN", "S1", "VSS", "n", p["wns"], p["lns"]))
        lines.append(mos("XN1", "S1", "IN", "VSS", "VSS", "n", p["wn1"], 0.15))
        lines.append(mos("XP2", "S2", "N1", "VDD", "VDD", "p", p["wp2"], 0.15))
        for k in range(int(p["nps"])):
            lines.append(mos(f"XPS{k}", "OUT", "VBP", "S2", "VDD", "p", p["wps"], p["lps"]))
    lines.append(mos("XN2", "OUT", "N1", "VSS", "VSS", "n", p["wn2"], 0.15))
    if p["wcn"]:
        lines.append(mos("XCN", "VSS", "N1", "VSS", "VSS", "n", p["wcn"], p["lcn"]))
    if p["wcp"]:
        lines.append(mos("XCP", "VSS", "OUT", "VSS", "VSS", "n", p["wcp"], p["lcp"]))
    lines.append(f"CW OUT VSS {p['cwire']:g}")
    lines.append(".ends unit")
    return "\n".join(lines)


def deck(p):
    process, vdd, temp = CORNERS[p["corner"]]
    i = p["i"]
    chain = "\n".join(f"X{k} O{k-1} O{k} VBN VBP VDD 0 unit" for k in range(1, 11))
    bias_n = "\n".join(mos(f"XDN{k}", "DN", "DN", "0", "0", "n", p["wns"], p["lns"]) for k in range(int(p["nns"])))
    bias_p = "\n".join(mos(f"XDP{k}", "DP", "DP", "VDD", "VDD", "p", p["wps"], p["lps"]) for k in range(int(p["nps"])))
    return f"""ten-unit chain, fine then coarse current
.lib {LIB} {process}
.temp {temp}
.option reltol=1e-4
{unit(p)}

VDD VDD 0 {vdd}

* replica bias, current cut by four at 7 ns
IREF VDD DN PWL(0 {i:g} 7n {i:g} 7.4n {i/4:g})
IREFP DP 0 PWL(0 {i*p["kp"]:g} 7n {i*p["kp"]:g} 7.4n {i*p["kp"]/4:g})
{bias_n}
{bias_p}
CDN DN 0 20f
CDP DP VDD 20f
EBN VBN 0 DN 0 1
EBP VBP 0 DP 0 1

* chain
VIN O0 0 PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd} 25n {vdd} 25.1n 0)
{chain}

.control
set num_threads=1
save v(o3) v(o8) v(vbn) v(vbp)
tran 2p 30n 0 5p
let mid = {vdd/2}
meas tran fr3 WHEN v(o3)=mid RISE=1
meas tran fr8 WHEN v(o8)=mid RISE=1
meas tran ff3 WHEN v(o3)=mid FALL=1
meas tran ff8 WHEN v(o8)=mid FALL=1
meas tran cr3 WHEN v(o3)=mid RISE=2
meas tran cr8 WHEN v(o8)=mid RISE=2
meas tran cf3 WHEN v(o3)=mid FALL=2
meas tran cf8 WHEN v(o8)=mid FALL=2
meas tran vbnf FIND v(vbn) AT=4n
meas tran vbpf FIND v(vbp) AT=4n
meas tran vbnc FIND v(vbn) AT=12n
meas tran vbpc FIND v(vbp) AT=12n
let fine = (fr8 - fr3) / 5 * 1e12
let coarse = (cr8 - cr3) / 5 * 1e12
let fallf = (ff8 - ff3) / 5 * 1e12
let fallc = (cf8 - cf3) / 5 * 1e12
echo "result fine=$&fine coarse=$&coarse fallf=$&fallf fallc=$&fallc vbnf=$&vbnf vbpf=$&vbpf vbnc=$&vbnc vbpc=$&vbpc"
quit
.endc
.end
"""


def parse_case(text):
    name, _, rest = text.partition(":")
    p = dict(DEFAULTS)
    for item in filter(None, rest.split(",")):
        key, value = item.split("=")
        p[key] = value if key in ("corner", "order") else float(value)
    return name, p


def run(name, p):
    folder = f"/tmp/unit/{name}"
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/.spiceinit", "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(f"{folder}/chain.sp", "w") as f:
        f.write(deck(p))
    out = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True)
    with open(f"{folder}/run.log", "w") as f:
        f.write(out.stdout + out.stderr)
    match = re.search(r"result (.*)", out.stdout)
    if not match:
        return None
    return dict(kv.split("=") for kv in match.group(1).split())


def main():
    table = os.path.join(os.path.dirname(os.path.abspath(__file__)), sys.argv[1])
    new = not os.path.exists(table)
    with open(table, "a") as f:
        if new:
            f.write(f"{'case':<14}{'corner':<7}{'i_uA':>6} {'sizes':<58}{'fine_ps':>8}{'coarse_ps':>10}{'ratio':>7}{'fall_ps':>8}{'vbn':>7}{'vbp':>7}\n")
        for text in sys.argv[2:]:
            name, p = parse_case(text)
            r = run(name, p)
            sizes = " ".join(f"{k}={v:g}" for k, v in p.items()
                             if k not in ("corner", "i", "order", "cwire") and v != DEFAULTS[k])
            if p["order"] != "low":
                sizes += " order=" + p["order"]
            if r is None or "" in (r["fine"], r["coarse"]):
                row = f"{name:<14}{p['corner']:<7}{p['i']*1e6:6.1f} {sizes:<58}  failed\n"
            else:
                fine, coarse = float(r["fine"]), float(r["coarse"])
                row = (f"{name:<14}{p['corner']:<7}{p['i']*1e6:6.1f} {sizes:<58}{fine:8.1f}{coarse:10.1f}"
                       f"{coarse/fine:7.2f}{float(r['fallf']):8.1f}{float(r['vbnf']):7.3f}{float(r['vbpf']):7.3f}\n")
            f.write(row)
            f.flush()
            print(row, end="", flush=True)


if __name__ == "__main__":
    main()
