#!/usr/bin/env python3
"""Delay of a candidate tdc_unit against starving current, one transient a size set.

Usage: python3 sizing/unit_ladder.py TABLE CASE [CASE ...]
A case is written as for unit_chain.py, and ls scales the ladder. The replica bias steps down a ladder of
currents (40 uA to 5 uA in steps of sqrt 2) and one rising and one falling edge
run down the ten-unit chain at each. T_u(I) is the rising delay per unit from
unit 3 to unit 8. The summary picks the I_fine whose T_u and the T_u at I_fine/4, read off
the same curve (log-log interpolation), sit deepest inside the windows 90 to
110 ps and 360 to 440 ps (a negative margin means no I_fine lands in both).
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from unit_chain import CORNERS, LIB, mos, parse_case, unit  # noqa: E402

LADDER = [40e-6 / math.sqrt(2) ** k for k in range(7)]


def slot_length(i):
    guess = 250e-12 * (20e-6 / i) ** 1.2
    return 1.7e-9 + 10 * guess


def deck(p):
    process, vdd, temp = CORNERS[p["corner"]]
    ladder = [i * p.get("ls", 1.0) for i in LADDER]
    chain = "\n".join(f"X{k} O{k-1} O{k} VBN VBP VDD 0 unit" for k in range(1, 11))
    bias = []
    for k in range(int(p["nns"])):
        bias.append(mos(f"XDN{k}", "DN", "DN", "0", "0", "n", p["wns"], p["lns"]))
    for k in range(int(p["nps"])):
        bias.append(mos(f"XDP{k}", "DP", "DP", "VDD", "VDD", "p", p["wps"], p["lps"]))

    # ladder timing
    current, edge, meas = ["0 {:g}".format(ladder[0])], ["0 0"], []
    t = 0.0
    for k, i in enumerate(ladder):
        if k:
            current += [f"{t:.4g} {ladder[k-1]:g}", f"{t+0.4e-9:.4g} {i:g}"]
        rise = t + 0.8e-9
        fall = rise + slot_length(i / p.get('ls', 1.0)) - 1.5e-9
        edge += [f"{rise:.4g} 0", f"{rise+0.1e-9:.4g} {vdd}", f"{fall:.4g} {vdd}", f"{fall+0.1e-9:.4g} 0"]
        end = t + slot_length(i / p.get('ls', 1.0))
        meas += [f"meas tran r3_{k} WHEN v(o3)=mid RISE=1 FROM={rise:.4g} TO={fall:.4g}",
                 f"meas tran r8_{k} WHEN v(o8)=mid RISE=1 FROM={rise:.4g} TO={fall:.4g}",
                 f"meas tran f3_{k} WHEN v(o3)=mid FALL=1 FROM={fall:.4g} TO={end:.4g}",
                 f"meas tran f8_{k} WHEN v(o8)=mid FALL=1 FROM={fall:.4g} TO={end:.4g}",
                 f"let rise_{k} = (r8_{k} - r3_{k}) / 5 * 1e12",
                 f"let fall_{k} = (f8_{k} - f3_{k}) / 5 * 1e12",
                 f"echo \"ladder {k} {i:g} $&rise_{k} $&fall_{k}\""]
        t = end
    current_pwl = " ".join(current)
    current_pwl_p = " ".join(f"{pair.split()[0]} {float(pair.split()[1]) * p['kp']:g}" for pair in current)
    edge_pwl = " ".join(edge)
    body = "\n".join(bias)
    measures = "\n".join(meas)
    return f"""ten-unit chain on a ladder of starving currents
.lib {LIB} {process}
.temp {temp}
.option reltol=1e-4
{unit(p)}

VDD VDD 0 {vdd}

* replica bias
IREF VDD DN PWL({current_pwl})
IREFP DP 0 PWL({current_pwl_p})
{body}
CDN DN 0 20f
CDP DP VDD 20f
EBN VBN 0 DN 0 1
EBP VBP 0 DP 0 1

* chain
VIN O0 0 PWL({edge_pwl})
{chain}

.control
set num_threads=1
save v(o3) v(o8)
tran 2p {t:.4g} 0 5p
let mid = {vdd/2}
{measures}
quit
.endc
.end
""", t


def loglog(x, xs, ys):
    pts = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            a = (math.log(x) - math.log(x0)) / (math.log(x1) - math.log(x0))
            return math.exp(math.log(y0) + a * (math.log(y1) - math.log(y0)))
    return None


def fine_current(currents, delays, target=100.0):
    # delay falls with current, so search the bracketing pair
    pts = sorted(zip(currents, delays))
    for (i0, d0), (i1, d1) in zip(pts, pts[1:]):
        if d1 <= target <= d0:
            a = (math.log(target) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return math.exp(math.log(i0) + a * (math.log(i1) - math.log(i0)))
    return None


def best_point(currents, delays):
    # I_fine inside the ladder with the widest margin to both windows
    low, high = min(currents) * 4, max(currents)
    best = None
    for k in range(41):
        i = low * (high / low) ** (k / 40) if high > low else low
        fine, coarse = loglog(i, currents, delays), loglog(i / 4, currents, delays)
        if fine is None or coarse is None:
            continue
        margin = min(fine - 90, 110 - fine, coarse - 360, 440 - coarse)
        if best is None or margin > best[0]:
            best = (margin, i, fine, coarse)
    return best


def run(name, p):
    folder = f"/tmp/unit/{name}"
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/.spiceinit", "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    text, length = deck(p)
    with open(f"{folder}/ladder.sp", "w") as f:
        f.write(text)
    out = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, text=True)
    with open(f"{folder}/run.log", "w") as f:
        f.write(out.stdout + out.stderr)
    rows = []
    for m in re.finditer(r"ladder (\d+) (\S+) (\S*) (\S*)", out.stdout):
        try:
            rows.append((float(m.group(2)), float(m.group(3)), float(m.group(4))))
        except ValueError:
            pass
    return rows, length


def main():
    table = os.path.join(os.path.dirname(os.path.abspath(__file__)), sys.argv[1])
    new = not os.path.exists(table)
    with open(table, "a") as f:
        if new:
            heads = "".join(f"{i*1e6:7.1f}" for i in LADDER)
            f.write(f"# T_u in ps at each starving current in uA (times ls where given), then I_fine for 100 ps and the coarse delay at I_fine/4\n")
            f.write(f"{'case':<10}{'corner':<7}{heads}  {'i_best':>6}{'fine':>6}{'coarse':>7}{'margin':>7}{'fall':>6}  sizes\n")
        for text in sys.argv[2:]:
            name, p = parse_case(text)
            rows, length = run(name, p)
            scale = p.get("ls", 1.0)
            delays = {round(i / scale * 1e9): d for i, d, _ in rows}
            cells = "".join(f"{delays[round(i*1e9)]:7.1f}" if round(i * 1e9) in delays else "      -" for i in LADDER)
            currents = [i for i, _, _ in rows]
            rises = [d for _, d, _ in rows]
            falls = [d for _, _, d in rows]
            best = best_point(currents, rises) if len(rises) > 1 else None
            summary = (f"{best[1]*1e6:6.1f}{best[2]:6.1f}{best[3]:7.1f}{best[0]:7.1f}" if best else "     -     -      -      -") + \
                      (f"{max(falls):6.1f}" if falls else "     -")
            sizes = " ".join(f"{k}={v}" for k, v in sorted(p.items()) if k not in ("corner",)
                             and v != parse_case("x:")[1][k] and k != "i")
            row = f"{name:<10}{p['corner']:<7}{cells}  {summary}  {sizes}\n"
            f.write(row)
            f.flush()
            print(row, end="", flush=True)
            with open("/tmp/unit/runs.txt", "a") as log:
                log.write(f"{name} ladder {length*1e9:.1f} ns\n")


if __name__ == "__main__":
    main()
