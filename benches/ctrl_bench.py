"""Self-checking Icarus bench of tdc_ctrl, on frames and results from the converter's model."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import tdc  # noqa: E402
from figures import FigureError  # noqa: E402

BENCH = ROOT / "benches" / "ctrl_bench.sv"
LSB = {0: 100e-12, 1: 400e-12}
FULL_SCALE = 64
SEED = 1729
RANDOM_FRAMES = 200
EDGE_STEP = 0.3
TIMEOUT_SECONDS = 120

# A fine frame alone makes 33 checks (rst, arm, range_o and the held results in each of
# its five cycles, and the results at capture), so fewer than 30 a frame means that the
# bench skipped some.
CHECKS_PER_FRAME = 30

SUMMARY = re.compile(r"^ctrl_bench summary frames=(\d+) checks=(\d+) failures=(\d+) unknown_outputs=(\d+) "
                     r"samples=(\d+) resets=(\d+)$")
SUMMARY_KEYS = ("frames", "checks", "failures", "unknown_outputs", "samples", "resets")
RESET = "reset"


@dataclass
class Frame:
    """One frame: its range (1 coarse), the A and B grants of stages 0 to 6, and a label."""

    coarse: int
    lead_a: np.ndarray
    lead_b: np.ndarray
    kind: str

    @property
    def grants(self):
        """g[13:0] = {qb6..qb0, qa6..qa0}."""
        weights = 1 << np.arange(tdc.STAGES)
        return int(weights @ self.lead_a) | int(weights @ self.lead_b) << tdc.STAGES

    @property
    def code(self):
        return int(tdc.code_word(tdc.decode(self.lead_a))[0])

    @property
    def valid(self):
        return bool(np.all(self.lead_a != self.lead_b))

    def vector(self):
        return (f"frame {self.coarse} {self.grants:04x} {self.code:02x} {int(self.valid)} {int(not self.valid)} "
                f"{self.kind}")


# frames from the model

def converted(coarse, t_in, kind):
    """Frames of inputs t_in (seconds) on an ideal converter of that range's LSB."""
    lead_a, lead_b = tdc.grants(tdc.ideal(LSB[coarse]), t_in)
    return [Frame(coarse, a, b, kind) for a, b in zip(lead_a, lead_b)]


def check_transfer(frames, t_in):
    """Fail unless the model reads each input as the specification does.

    We hold the model to floor(T_in / LSB) within -64 to 63, with a missing STOP or START
    at the saturated code of its sign and VALID high, and no edge at all with VALID low.
    The RTL is then checked against a decode that is known to be right.
    """
    for frame, t in zip(frames, np.atleast_1d(t_in)):
        number = int(tdc.code_number(frame.code))
        if np.isnan(t):
            if frame.valid:
                raise FigureError(f"the model reads a frame with no edge as valid (code {number})")
            continue
        wanted = int(np.clip(np.floor(t / LSB[frame.coarse]), -FULL_SCALE, FULL_SCALE - 1))
        if number != wanted or not frame.valid:
            raise FigureError(f"the model converts {t * 1e9:g} ns ({'coarse' if frame.coarse else 'fine'}) to code "
                              f"{number}{'' if frame.valid else ' without VALID'}, not {wanted}")


def altered(frame, stages, both, kind):
    """A copy of frame whose stages hold both grants (both) or none."""
    lead_a, lead_b = frame.lead_a.copy(), frame.lead_b.copy()
    lead_a[stages] = both
    lead_b[stages] = both
    return Frame(frame.coarse, lead_a, lead_b, kind)


def frame_set(seed=SEED, random_frames=RANDOM_FRAMES):
    """Every frame of a run, shuffled with a fixed seed so that the range changes often, with one reset halfway."""
    rng = np.random.default_rng(seed)
    frames = []
    for coarse in (0, 1):
        lsb = LSB[coarse]

        # random, both signs and half as far again beyond full scale
        t_random = rng.uniform(-1.5, 1.5, random_frames) * FULL_SCALE * lsb
        randoms = converted(coarse, t_random, "random")
        check_transfer(randoms, t_random)

        # every code threshold, just below and just above
        edges = tdc.thresholds(tdc.ideal(lsb))
        if np.isnan(edges).any():
            raise FigureError(f"the model's ideal {lsb * 1e12:g} ps converter misses a code")
        t_edges = np.concatenate([edges - EDGE_STEP * lsb, edges + EDGE_STEP * lsb])
        thresholds = converted(coarse, t_edges, "threshold")
        check_transfer(thresholds, t_edges)

        # missing edges
        missing = []
        for t_in, kind in ((np.inf, "missing_stop"), (-np.inf, "missing_start"), (np.nan, "no_edge")):
            found = converted(coarse, [t_in], kind)
            check_transfer(found, [t_in])
            missing += found

        # a stage with both grants or none, at every stage and in pairs
        errors = []
        for stage in range(tdc.STAGES):
            granted = [frame for frame in randoms if frame.lead_a[stage]]
            errors.append(altered(granted[0], [stage], True, f"both_at_{stage}"))
            errors.append(altered(randoms[stage], [stage], False, f"none_at_{stage}"))
        errors.append(altered(missing[0], [6, 0], True, "both_at_6_0"))
        errors.append(altered(randoms[-1], [5, 2], False, "none_at_5_2"))

        frames += randoms + thresholds + missing + errors

    frames = [frames[index] for index in rng.permutation(len(frames))]
    return frames[:len(frames) // 2] + [RESET] + frames[len(frames) // 2:]


def write_vectors(path, frames, seed=SEED):
    lines = [f"# generated by benches/ctrl_bench.py from model/tdc.py, seed {seed}",
             "# frame RANGE GRANTS CODE VALID ERR KIND, with GRANTS = {qb6..qb0, qa6..qa0} and CODE in hex"]
    lines += [RESET if frame == RESET else frame.vector() for frame in frames]
    Path(path).write_text("\n".join(lines) + "\n")


def count_frames(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read the vector file: {error}") from None
    return sum(1 for line in text.splitlines() if line.split()[:1] == ["frame"])


# Icarus

def simulate(folder, vectors, timeout=TIMEOUT_SECONDS):
    """Compile the bench with the RTL, run it on a vector file, and return what it printed."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FigureError(f"{tool} is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FigureError(f"no RTL in {ROOT / 'rtl'}")
    binary = folder / "ctrl_bench.vvp"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(BENCH)],
                                  capture_output=True, text=True, timeout=timeout)
        (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise FigureError(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()[:400]}")
        run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={Path(vectors).resolve()}"],
                             capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FigureError(f"Icarus ran past {timeout} s") from None

    (folder / "ctrl_bench.log").write_text(run.stdout + ("\n--- stderr ---\n" + run.stderr if run.stderr else ""))
    if run.returncode != 0:
        raise FigureError(f"vvp exited with {run.returncode}; see {folder / 'ctrl_bench.log'}")
    return run.stdout


def read_log(text, frames_written):
    """The figures of one run's log, which must hold one whole summary and agree with it."""
    lines = text.splitlines()
    summaries = [line for line in lines if line.startswith("ctrl_bench summary")]
    if not summaries:
        stopped = [line for line in lines if line.startswith("ctrl_bench:")]
        raise FigureError("the Icarus log has no summary line" + (f"; it said {stopped[-1]!r}" if stopped else ""))
    if len(summaries) > 1:
        raise FigureError(f"the Icarus log has {len(summaries)} summary lines")
    match = SUMMARY.fullmatch(summaries[0].rstrip())
    if not match:
        raise FigureError(f"the summary line is garbled: {summaries[0][:200]!r}")
    figures = dict(zip(SUMMARY_KEYS, map(int, match.groups())))

    reported = {"failures": sum(line.startswith("FAIL ") for line in lines),
                "unknown_outputs": sum(line.startswith("UNKNOWN ") for line in lines)}
    for key, count in reported.items():
        if figures[key] != count:
            raise FigureError(f"the summary gives {key}={figures[key]} but the log reports {count}")
    if figures["frames"] != frames_written:
        raise FigureError(f"the bench ran {figures['frames']} of the {frames_written} frames written")
    if figures["checks"] < CHECKS_PER_FRAME * frames_written:
        raise FigureError(f"only {figures['checks']} checks for {frames_written} frames, "
                          f"fewer than {CHECKS_PER_FRAME} a frame")
    if figures["samples"] < frames_written:
        raise FigureError(f"outputs were sampled for unknowns only {figures['samples']} times")
    if figures["resets"] < 1:
        raise FigureError("the bench ran no reset")
    return figures


def run(folder, vectors):
    return read_log(simulate(folder, vectors), count_frames(vectors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder for the vectors and logs when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        parser.error("give a folder, or set SIGNOFF_DIR")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.process_time()
    try:
        vectors = folder / "vectors.txt"
        write_vectors(vectors, frame_set())
        figures = run(folder, vectors)
    except FigureError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for key in ("frames", "checks", "failures", "unknown_outputs"):
        print(f"{key} = {figures[key]}")
    log = (folder / "ctrl_bench.log").read_text().splitlines()
    for line in [line for line in log if line.startswith(("FAIL ", "UNKNOWN "))][:10]:
        print(line, file=sys.stderr)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"ctrl_bench: {figures['frames']} frames and {figures['resets']} resets in {cpu:.2f} CPU s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
