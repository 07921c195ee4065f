# ----------------------------------------------------------------------------------------------
# bench.py: limiter loop margin, three cases side by side
# ----------------------------------------------------------------------------------------------
"""Command bench `limiter_loop` (row limiter_pm), run by signoff once a corner.

The three cases are plain decks in this folder (heavy clamp with EN high and with EN low, light
clamp with EN low), each starting from the corner's committed state (benches/states/). Each is
written into its own folder under $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's models) and
$SIGNOFF_NETLIST (the leaves, the rectifier extracted) included, and the three ngspice runs are
started at once. Every case's figures are printed with its name in front; pm_deg is the lowest
of the three. Exits non-zero when a run fails, prints an error or lacks pm_deg.

    python3 benches/limiter_loop/bench.py [--max-step 40e-12]
--max-step replaces the decks' largest time step (to compare steps outside the sign-off).
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
CASES = ("heavy_en_high", "heavy_en_low", "light_en_low")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
BAD = re.compile(r"^\s*error\b|timestep too small|could not find|no such vector|cannot open",
                 re.IGNORECASE)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"limiter_loop: ${name} is not set: run this bench through signoff")
    return value


def deck(case, header, netlist, max_step=None):
    text = (HERE / f"{case}.sp").read_text().replace("$ROOT", str(ROOT))
    if max_step:
        text, n = re.subn(r"(?m)^let max_step = \S+$", f"let max_step = {max_step}", text)
        if n != 1:
            sys.exit(f"limiter_loop: {case}.sp has no single max_step line")
    lines = text.split("\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--max-step", type=float)
    max_step = ap.parse_args().max_step
    base = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    runs = {}
    for case in CASES:
        folder = base / case
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(case, header, netlist, max_step))
        log = open(folder / "run.log", "w")
        runs[case] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log, time.time())

    pm, failed = {}, []
    for case, (proc, log, start) in runs.items():
        code = proc.wait()
        log.close()
        wall = time.time() - start
        text = (base / case / "run.log").read_text(errors="replace")
        bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
        figures = dict(m.groups() for m in map(FIGURE.match, text.splitlines()) if m)
        print(f"# {case}: ngspice exit {code}, {wall:.0f} s wall, log {base / case / 'run.log'}")
        for name, value in figures.items():
            print(f"{case}_{name} = {value}")
        if code or bad or "pm_deg" not in figures:
            failed.append(case)
            print(f"# {case} failed: {bad[0] if bad else 'no pm_deg'}", file=sys.stderr)
        else:
            pm[case] = float(figures["pm_deg"])

    if failed:
        sys.exit(f"limiter_loop: {', '.join(failed)} failed")
    lowest = min(pm, key=pm.get)
    print(f"# lowest margin: {lowest}")
    print(f"pm_deg = {pm[lowest]:.4f}")


if __name__ == "__main__":
    main()
