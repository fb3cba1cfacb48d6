#!/usr/bin/env python3
"""T_u of a ten-unit chain at the fine current and at a quarter of it: python3 sizing/unit_ratio.py"""
import re
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from unit_chain import DEFAULTS, LIB, mos, unit  # noqa: E402


def deck(p, corner):
    process, vdd, temp = corner
    chain = "\n".join(f"X{k} O{k-1} O{k} VBN VBP VDD 0 unit" for k in range(1, 11))
    return f"""ten-unit chain at I and at I/4
.lib {LIB} {process}
.temp {temp}
.option reltol=1e-4
{unit(p)}

.param ib={p['i']}
VDD VDD 0 {vdd}

* replica bias from an ideal current, as in unit_chain.py
IREF VDD DN {{ib}}
{mos("XDN", "DN", "DN", "0", "0", "n", p['wns'], p['lns'])}
{mos("XMN", "DP", "DN", "0", "0", "n", p['wns'], p['lns'])}
{mos("XDP", "DP", "DP", "VDD", "VDD", "p", p['wps'], p['lps'])}
EBN VBN 0 DN 0 1
EBP VBP 0 DP 0 1

VIN O0 0 PWL(0 0 1n 0 1.1n {vdd})
{chain}

.control
save v(o3) v(o8)
foreach r 1 4
  if $r = 4
    alterparam ib={p['i'] / 4}
    reset
    tran 5p 25n
  else
    tran 5p 10n
  end
  meas tran a WHEN v(o3)={vdd / 2} RISE=1
  meas tran b WHEN v(o8)={vdd / 2} RISE=1
  let t = (b - a) / 5 * 1e12
  echo "res $r $&t"
  destroy all
end
.endc
.end
"""


BASE = dict(i=20e-6, wp1=0.42, wn1=0.42, wns=2, lns=1, wp2=0.84, wps=4, lps=1, wn2=0.42)
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.62, -40), "ff": ("ff", 1.98, 85)}

# name, corner, changes from BASE; the first group walks the current, the others
# trade the switch sizes, the contention of XN2 and the starving devices' area
CASES = [
    ("b40", "tt", dict(i=40e-6)), ("b20", "tt", {}), ("b18", "tt", dict(i=18e-6)),
    ("b16", "tt", dict(i=16e-6)), ("b14", "tt", dict(i=14e-6)),
    ("n16", "tt", dict(i=16e-6, wn2=0.64)), ("n20", "tt", dict(i=20e-6, wn2=0.64)),
    ("s24", "tt", dict(i=24e-6, wn1=0.84, wp2=1.68)), ("s30", "tt", dict(i=30e-6, wn1=0.84, wp2=1.68)),
    ("s36", "tt", dict(i=36e-6, wn1=0.84, wp2=1.68)),
    ("a16", "tt", dict(i=16e-6, wns=1, lns=0.5, wps=2, lps=0.5)),
    ("a16big", "tt", dict(i=16e-6, wns=4, lns=2, wps=8, lps=2, wn2=0.64)),
    ("b22", "tt", dict(i=22e-6)), ("b22ss", "ss", dict(i=22e-6)), ("b22ff", "ff", dict(i=22e-6)),
]

RUNS = Path("/tmp/unit_ratio")


def one(case):
    name, corner, changes = case
    p = {**DEFAULTS, **BASE, **changes}
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "c.sp").write_text(deck(p, CORNERS[corner]))
    out = subprocess.run(["ngspice", "-b", "c.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(re.findall(r"res (\d) (\S+)", out))
    fine, coarse = (float(found[k]) if k in found else float("nan") for k in ("1", "4"))
    sizes = " ".join(f"{k}={v:g}" for k, v in changes.items() if k != "i")
    return f"{name:<8}{corner:<4}{p['i'] * 1e6:6.1f}{fine:9.1f}{coarse:9.1f}{coarse / fine:7.2f}  {sizes}"


def main():
    with Pool(3) as pool:
        rows = pool.map(one, CASES)
    table = Path(__file__).with_name("unit_ratio.txt")
    header = ("# written by sizing/unit_ratio.py: ten-unit chain, rising edge per unit, fine at I and coarse at I/4\n"
              f"{'case':<8}{'cor':<4}{'I_uA':>6}{'fine_ps':>9}{'coarse_ps':>9}{'ratio':>7}  changes from the base sizes\n")
    table.write_text(header + "\n".join(rows) + "\n")
    print(table.read_text())


if __name__ == "__main__":
    main()
