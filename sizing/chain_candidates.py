#!/usr/bin/env python3
"""Candidate units and biases behind the attempts in the unit notes.

Usage: python3 sizing/chain_candidates.py FOLDER kind=A key=value ...
writes FOLDER/tdc_unit.sp and FOLDER/tdc_bias.sp, which sizing/chain.py takes with --cells.
Kind A senses X with a CMOS inverter; kind B is the pair of precharged half-stages on VBN
and VBP. Capacitors and the VBN filter here are ideal, for exploration only.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain_corners import mos  # noqa: E402

A = dict(kind="A", wns=6.0, lns=0.5, wsw=1.0, lsw=0.15, wpc=0.84, lpc=0.15,
         wip=2.0, lip=0.15, win=1.0, lin=0.15, wcx=0.0, lcx=1.0, cw=1.0, wfb=0.0,
         ns=15, np=3, cdec=10)
B = dict(kind="B", wns=6.0, lns=0.5, wsw=1.0, lsw=0.15, wpc=0.84, lpc=0.15,
         wps=12.0, lps=0.5, wspp=2.0, lspp=0.15, wpd=0.42, lpd=0.15, cw=1.0, wcx=0.0, lcx=1.0, wco=0.0, lco=1.0,
         ns=15, np=3, nsp=15, npp=3, cdec=10)


def unit(p):
    u = [".subckt unit IN OUT VBN VBP RST VDD VSS"]
    u.append(mos("XRP", "RB", "RST", "VDD", "VDD", "p", 0.42, 0.15))
    u.append(mos("XRN", "RB", "RST", "VSS", "VSS", "n", 0.42, 0.15))
    u.append(mos("XPC", "X", "RB", "VDD", "VDD", "p", p["wpc"], p["lpc"]))
    u.append(mos("XSW", "X", "IN", "S", "VSS", "n", p["wsw"], p["lsw"]))
    u.append(mos("XNS", "S", "VBN", "VSS", "VSS", "n", p["wns"], p["lns"]))
    if p["kind"] == "A":
        u.append(mos("XIP", "OUT", "X", "VDD", "VDD", "p", p["wip"], p["lip"]))
        u.append(mos("XIN", "OUT", "X", "VSS", "VSS", "n", p["win"], p["lin"]))
        if p["wfb"]:
            u.append(mos("XFB", "X", "OUT", "F", "VSS", "n", p["wfb"], 0.15))
            u.append(mos("XFE", "F", "RB", "VSS", "VSS", "n", p["wfb"], 0.15))
        if p["wcx"]:
            u.append(mos("XCX", "VSS", "X", "VSS", "VSS", "n", p["wcx"], p["lcx"]))
    else:
        u.append(mos("XPD", "OUT", "RST", "VSS", "VSS", "n", p["wpd"], p["lpd"]))
        u.append(mos("XSP", "OUT", "X", "SP", "VDD", "p", p["wspp"], p["lspp"]))
        u.append(mos("XPS", "SP", "VBP", "VDD", "VDD", "p", p["wps"], p["lps"]))
        if p["wcx"]:
            u.append(mos("XCX", "VSS", "X", "VSS", "VSS", "n", p["wcx"], p["lcx"]))
        if p["wco"]:
            u.append(mos("XCO", "OUT", "VDD", "OUT", "VSS", "n", p["wco"], p["lco"]))
    u.append(f"CW OUT VSS {p['cw']}f")
    u.append(".ends unit")
    return "\n".join(u)


def bias(p):
    b = [".subckt bias IIN VBN VBP VDD VSS"]
    for j in range(p["np"]):
        prev = "IIN"
        for k in range(p["ns"]):
            nxt = "VSS" if k == p["ns"] - 1 else f"DN{j}_{k}"
            b.append(mos(f"XDN{j}_{k}", prev, "IIN", nxt, "VSS", "n", p["wns"], p["lns"]))
            prev = nxt
    b.append(f"CDN IIN VSS {p['cdec']}p")
    b.append("RVBN IIN VBN 1")
    if p["kind"] == "B":
        # mirror IIN into the P diode with a plain copy of the N array
        for j in range(p["np"]):
            prev = "PM"
            for k in range(p["ns"]):
                nxt = "VSS" if k == p["ns"] - 1 else f"MN{j}_{k}"
                b.append(mos(f"XMN{j}_{k}", prev, "IIN", nxt, "VSS", "n", p["wns"], p["lns"]))
                prev = nxt
        b.append("VPM VBP PM 0")
        for j in range(p["npp"]):
            prev = "VBP"
            for k in range(p["nsp"]):
                nxt = "VDD" if k == p["nsp"] - 1 else f"DP{j}_{k}"
                b.append(mos(f"XDP{j}_{k}", prev, "VBP", nxt, "VDD", "p", p["wps"], p["lps"]))
                prev = nxt
        b.append(f"CDP VBP VDD {p['cdec']}p")
    else:
        b.append(mos("XTIE", "VBP", "VSS", "VDD", "VDD", "p", 0.42, 0.15))
    b.append(".ends bias")
    return "\n".join(b)


def main():
    folder = sys.argv[1]
    settings = dict(item.split("=") for item in sys.argv[2:])
    params = dict(B if settings.get("kind", "A") == "B" else A)
    for key, value in settings.items():
        if key != "kind":
            params[key] = type(params[key])(float(value))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "tdc_unit.sp"), "w") as f:
        f.write(unit(params).replace("unit", "tdc_unit").replace("tdc_unit IN", "tdc_unit IN") + "\n")
    with open(os.path.join(folder, "tdc_bias.sp"), "w") as f:
        f.write(bias(params).replace(".subckt bias", ".subckt tdc_bias").replace(".ends bias", ".ends tdc_bias") + "\n")


if __name__ == "__main__":
    main()
