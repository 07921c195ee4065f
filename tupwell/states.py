# ----------------------------------------------------------------------------------------------
# states.py: starting states of the whole-IP benches
# ----------------------------------------------------------------------------------------------
"""Writes benches/states/ (make states): the settled node voltages that the whole-IP benches
start from, one file per state with a block per corner, and the .ic list that reads them.

The nodes are found in the cells, not listed by hand: every net of the limiter, the reference,
the comparator and the switch that is not a port, the rectifier's own internal nets (its coupled
nodes, which keep their names in the capacitance extraction), the parent's internal nets (VS1,
VS2, VREF, VBN, BV) and the pins VRECT, VOUT and PG. A redesigned block needs only `make states`.

Each state is a settling run of the whole IP through `signoff sim` (rectifier extracted, the
benches' 40 ps step) with a scratch configuration under build/states/: first from the committed
state where it sets exactly today's nodes (otherwise from rest, uic), then, while the run has not
settled, again from its own end state. Settled means that the 1-us means at the start and the end
of the last 3 us differ by at most the state's tolerance on VRECT (what the bench that starts
from it accepts) and 5 mV on every node; a state that is
not settled after the last run is written all the same, marked so, and the command fails. The run's stop time is
a whole number of RF periods, so that the source's phase at the end is the phase at which a bench
starts.

    python3 -m tupwell.states [--corners tt,ss_cold,ff_hot] [--states NAME,...] [--jobs 2] [--reuse] [--from-rest]
"""
import argparse
import concurrent.futures as cf
import pathlib
import re
import shlex
import subprocess
import sys
import threading

import numpy as np

from tupwell import measure, spice

ROOT = spice.ROOT
CELLS = ROOT / "cells"
STATES_DIR = ROOT / "benches" / "states"
BUILD = ROOT / "build" / "states"
TEMPLATE = STATES_DIR / "settle.sp"
F_RF = 915e6
PERIOD = 1 / F_RF

# ---- States the benches start from ----
EMF_CLAMP = 1.1907      # V, clamp_1v8 at tt (1.8 V at the pins)
EMF_DESIGN = 0.2962     # V, load_1v0 at tt (1.0 V at the pins)
# EMF (V), EN, description, VRECT's settling tolerance (V): the drift that the bench starting
# from the state accepts before its step (limiter_loop: 3 % of a 10 mV excursion; rf_step: 1 mV)
STATES = {
    "heavy_en_high": (EMF_CLAMP, 1, "heavy clamp at the clamp point's EMF, EN high", 0.3e-3),
    "heavy_en_low": (EMF_CLAMP, 0, "heavy clamp at the clamp point's EMF, EN low", 0.3e-3),
    "light_en_low": (EMF_DESIGN, 0, "light clamp at the design point's EMF, EN low", 0.3e-3),
    "delivering": (EMF_DESIGN, 1, "delivering at the design point's EMF, EN high", 1e-3),
}

# ---- Settling runs ----
FIRST_US = 30.0         # from rest
AGAIN_US = 12.0         # from the previous run's end state
AGAIN_MAX = 3
PRIOR_RUNS = 2          # runs from the committed state, when its nodes are today's
WINDOW_US = 3.0         # saved at the end of each run
# The benches' own largest step: at tt a 40 ps run started from an 80 ps delivering state moved
# VRECT by 32 mV within 5 us, and the limiter's slow loop took tens of us to bring it back.
STEP = "40p"
NODE_TOL = 5e-3


class StateError(RuntimeError):
    pass


# ---- Netlist reading ----

def cards(text):
    """The cards of a SPICE text: continuation lines joined, comments dropped, lower case."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise StateError(f"continuation line with nothing before it: {line!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [c.lower() for c in out]


def subckt(text, name):
    """(ports, device cards) of subcircuit `name` in a SPICE text."""
    body, ports, inside = [], None, False
    for c in cards(text):
        w = c.split()
        if w[0] == ".subckt" and len(w) > 1 and w[1] == name:
            ports, inside = [p for p in w[2:] if "=" not in p], True
        elif inside and w[0] == ".ends":
            return ports, body
        elif inside:
            body.append(c)
    raise StateError(f"no complete subcircuit {name}")


def card_nets(card):
    """The nets of one device card; an error for a device letter it does not know."""
    w = card.split()
    kind = w[0][0]
    if kind == "x":
        plain = []
        for t in w[1:]:
            if "=" in t:
                break
            plain.append(t)
        return plain[:-1]
    if kind in "crldvibefgh":
        return w[1:3]
    if kind == "m":
        return w[1:5]
    if kind == "q":
        return w[1:4]
    raise StateError(f"unknown device card {card!r}")


def internal_nets(ports, body):
    nets = []
    for c in body:
        if c.startswith("."):
            continue
        for n in card_nets(c):
            if n not in ports and n not in ("0", "gnd") and n not in nets:
                nets.append(n)
    return nets


def nodes(cells=CELLS, top_name="xdut"):
    """The bench's node names (as ngspice writes them) of every net that a state sets."""
    parent = (cells / "tupwell.spice").read_text()
    ports, body = subckt(parent, "tupwell")
    found = [p for p in ports if p in ("vrect", "vout", "pg")]
    if len(found) != 3:
        raise StateError(f"tupwell's ports {ports} lack VRECT, VOUT or PG")
    found += [f"{top_name}.{n}" for n in internal_nets(ports, body)]
    for c in body:
        if not c.startswith("x"):
            continue
        w = c.split()
        block = card_nets(c)
        name = [t for t in w[1:] if "=" not in t][-1]
        path = cells / f"{name}.spice"
        if not path.exists():
            continue
        block_ports, block_body = subckt(path.read_text(), name)
        if len(block_ports) != len(block):
            raise StateError(f"{w[0]}: {len(block)} nets for {name}'s {len(block_ports)} ports")
        found += [f"{top_name}.{w[0]}.{n}" for n in internal_nets(block_ports, block_body)]
    return found


def param(node):
    return "st_" + re.sub(r"[^a-z0-9]", "_", node)


# ---- Writing ----

def banner(name, about, comment="*"):
    rule = comment + " " + "-" * 94
    return [rule, f"{comment} {name}: {about}", rule]


def nodes_inc(node_list):
    lines = banner("nodes.inc", "initial conditions of the starting states")
    lines += ["* Generated by `make states` (python3 -m tupwell.states) from cells/*.spice; do not edit.",
              "* Each value is a parameter that a state file (STATE.ctl) sets with alterparam.",
              f"* {len(node_list)} nodes."]
    lines += [f".param {param(n)}=0" for n in node_list]
    lines += [f".ic v({n})={{{param(n)}}}" for n in node_list]
    return "\n".join(lines) + "\n"


def corner_block(corner, temp, values, facts):
    """One corner's values: alterparam of every node's parameter, inside a test of the
    temperature that only this corner has."""
    lines = [f"* ==== corner {corner} ===="] + [f"* {f}" for f in facts]
    lines += [f"if $temp = {temp:g}"]
    lines += [f"  alterparam {param(n)}={v:.6g}" for n, v in values.items()]
    lines += ["  let state_found = state_found + 1", "end"]
    return "\n".join(lines) + "\n"


def blocks(text):
    """{corner: block text} of a state file."""
    return dict(re.findall(r"(?ms)^(?=\* ==== corner (\S+) ====$)(.*?^end\n)", text))


def state_file(state, corner_blocks):
    lines = banner(f"{state}.ctl", f"starting state, {STATES[state][2]}")
    lines += ["* Generated by `make states` (python3 -m tupwell.states); do not edit.",
              "* One block a corner, chosen by the temperature; a deck at another temperature",
              "* finds none and stops."]
    return "\n".join(lines) + "\n" + "".join(corner_blocks.values())


def read_ctl(text):
    """{temperature: {parameter: value}} of a state file."""
    out = {}
    for corner, block in blocks(text).items():
        temp = re.findall(r"(?m)^if \$temp = (\S+)$", block)
        vals = dict((k, float(v)) for k, v in
                    re.findall(r"(?m)^\s+alterparam (\w+)=(\S+)$", block))
        if len(temp) != 1 or not vals or float(temp[0]) in out:
            raise StateError(f"corner {corner}: a block holds one new temperature and values")
        out[float(temp[0])] = vals
    if not out:
        raise StateError("a state file without a corner block")
    return out


_write_lock = threading.Lock()


def commit_state(state, corner, block, order):
    """Puts one corner's block into benches/states/STATE.ctl, keeping the other corners'."""
    target = STATES_DIR / f"{state}.ctl"
    with _write_lock:
        kept = blocks(target.read_text()) if target.exists() else {}
        kept[corner] = block
        ordered = {c: kept[c] for c in order if c in kept}
        ordered.update({c: b for c, b in kept.items() if c not in ordered})
        target.write_text(state_file(state, ordered))
    return target


# ---- Runs ----

def whole_periods(us):
    return round(us * 1e-6 / PERIOD) * PERIOD


def settle_deck(state, node_list, stop, start_ctl=None):
    emf, en = STATES[state][:2]
    text = TEMPLATE.read_text()
    if start_ctl:
        netlist = ".include $ROOT/benches/states/nodes.inc"
        control = (f"let state_found = 0\n.include {start_ctl}\nif state_found <> 1\n"
                   f"  echo \"error: no starting state for temperature $temp\"\n  quit 1\nend")
        uic = ""
    else:
        netlist, control, uic = "", "", "uic"
    saves = [f"v({n})" for n in node_list]
    save = "\n".join(".save " + " ".join(saves[i:i + 6]) for i in range(0, len(saves), 6))
    for key, value in {"@NETLIST@": netlist, "@START@": control, "@SAVE@": save,
                       "@EMF@": f"{emf}", "@EN@": f"{en}", "@STOP@": f"{stop:.9e}",
                       "@FROM@": f"{stop - WINDOW_US * 1e-6:.9e}", "@STEP@": STEP,
                       "@UIC@": uic}.items():
        text = text.replace(key, value)
    return text


def scratch_config(name, deck):
    text = (ROOT / "signoff" / "tupwell.toml").read_text()
    config = BUILD / "configs" / f"{name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text("# Scratch copy of signoff/tupwell.toml with one settling run; written by\n"
                      "# tupwell/states.py, not the sign-off's configuration.\n" + text +
                      f'\n[[bench]]\nname = "{name}"\ndeck = "{deck.relative_to(ROOT)}"\n'
                      "minutes = 30\n")
    return config


def simulate(name, deck_text, reuse=False):
    """One settling run through signoff sim; returns (raw file, command). With reuse, a run
    that finished (exit 0) from the same deck and configuration is read again, not rerun."""
    deck = BUILD / "decks" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    config_text = (ROOT / "signoff" / "tupwell.toml").read_text()
    out = BUILD / "runs" / name
    corner = name.split("__")[0]
    done = BUILD / "runs" / f"{name}.done"
    same = (deck.exists() and deck.read_text() == deck_text and done.exists()
            and done.read_text() == config_text)
    deck.write_text(deck_text)
    config = scratch_config(name, deck)
    args = ["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner, "-j", "1",
            "--out", str(out.relative_to(ROOT))]
    if not (reuse and same):
        done.unlink(missing_ok=True)
        p = subprocess.run(args, cwd=ROOT, text=True, capture_output=True)
        if p.returncode:
            tail = "\n".join((p.stdout + p.stderr).splitlines()[-10:])
            raise StateError(f"{shlex.join(args)} failed (exit {p.returncode}): {tail}")
    logs = sorted(out.glob(f"spec/{name}/*/run.log"))
    log = logs[0].read_text(errors="replace") if len(logs) == 1 else ""
    errors = [l for l in log.splitlines() if l.startswith("error:")]
    if len(logs) != 1 or errors:
        raise StateError(f"{shlex.join(args)} failed: {errors[:1] or 'no single run log'}")
    done.write_text(config_text)
    return logs[0].parent / "state.raw", shlex.join(args)


def drifts(raw_path, node_list, stop):
    """Final value and 1-us drift over the saved window of every node."""
    raw = measure.read_raw(raw_path)
    t = raw["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise StateError(f"{raw_path}: the run stopped at {t[-1]:.6g} s, before {stop:.6g} s")
    # the saved window starts at the first time point at or after stop - 3 us
    start = max(stop - WINDOW_US * 1e-6, t[0])
    final, drift = {}, {}
    for n in node_list:
        try:
            x = measure.vector(raw, f"v({n})")
            drift[n] = float(measure.mean(t, x, stop - 1e-6, t[-1]) -
                             measure.mean(t, x, start, start + 1e-6))
        except measure.MeasureError as e:
            raise StateError(f"{raw_path}: {e}")
        final[n] = float(x[-1])
    return final, drift


def commit():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                       capture_output=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT, text=True,
                           capture_output=True).stdout.strip()
    return p.stdout.strip() + (" with cells/ changed" if dirty else "")


def prior_state(corner, state, node_list):
    """The committed block of this corner and state, as a file of its own under build/, when it
    sets exactly today's nodes; None otherwise (a new block needs a start from rest)."""
    target = STATES_DIR / f"{state}.ctl"
    if not target.exists():
        return None
    block = blocks(target.read_text()).get(corner)
    if not block:
        return None
    values = next(iter(read_ctl(block).values()))
    if set(values) != {param(n) for n in node_list}:
        return None
    path = BUILD / "runs" / f"{corner}__{state}__prior.ctl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(state_file(state, {corner: block}))
    return path


def settle(corner, temp, state, node_list, order, reuse=False, from_rest=False):
    """Runs a state to its settled end; puts its block into benches/states/STATE.ctl."""
    start = None if from_rest else prior_state(corner, state, node_list)
    origin = "from rest" if start is None else "from the committed state"
    last = AGAIN_MAX if start is None else PRIOR_RUNS - 1
    history, total = [], 0.0
    if start is not None:
        earlier = re.findall(r"(?m)^\* ([0-9.]+) us in all", start.read_text())
        total = float(earlier[0]) * 1e-6 if earlier else 0.0
        history.append(f"the committed state came from {total * 1e6:.3f} us of runs "
                       "(this file's history)")
    for k in range(1 + last):
        span = FIRST_US if k == 0 and start is None else AGAIN_US
        stop = whole_periods(span)
        name = f"{corner}__{state}__{k}"
        raw, command = simulate(name, settle_deck(state, node_list, stop, start), reuse)
        final, drift = drifts(raw, node_list, stop)
        total += stop
        worst = max(drift, key=lambda n: abs(drift[n]))
        history.append(f"run {k} ({origin if k == 0 else 'from run ' + str(k - 1)}, "
                       f"{stop * 1e6:.3f} us): `{command}`; 1-us drift over the last 3 us: "
                       f"VRECT {drift['vrect'] * 1e3:+.3f} mV, largest {worst} "
                       f"{drift[worst] * 1e3:+.3f} mV")
        ctl = BUILD / "runs" / f"{name}.ctl"
        facts = [f"EMF {STATES[state][0]} V, EN {'high' if STATES[state][1] else 'low'}, "
                 f"VOUT on 75 kohm and 100 pF, rectifier extracted, {STEP}s step,",
                 f"{total * 1e6:.3f} us in all, commit {commit()}:"] + history
        tolerance = STATES[state][3]
        settled = abs(drift["vrect"]) <= tolerance and abs(drift[worst]) <= NODE_TOL
        if not settled and k == last:
            facts.append(f"NOT SETTLED after {total * 1e6:.3f} us (tolerance VRECT "
                         f"{tolerance * 1e3:g} mV, every node {NODE_TOL * 1e3:g} mV)")
        block = corner_block(corner, temp, final, facts)
        ctl.write_text(state_file(state, {corner: block}))
        if settled or k == last:
            target = commit_state(state, corner, block, order)
            if not settled:
                raise StateError(f"{corner} {state}: not settled after {total * 1e6:.1f} us "
                                 f"({target.relative_to(ROOT)} is marked so): {history[-1]}")
            return target, history
        start = ctl


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--states", default=",".join(STATES))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--from-rest", action="store_true",
                    help="start from rest even where a committed state sets today's nodes")
    ap.add_argument("--reuse", action="store_true",
                    help="read runs that finished from the same deck again instead of rerunning")
    a = ap.parse_args(argv)
    corners = spice.read_corners()
    temps = [c.temp for c in corners.values()]
    if len(set(temps)) != len(temps):
        raise SystemExit("states: two corners share a temperature, which the decks test")
    node_list = nodes()
    (STATES_DIR / "nodes.inc").write_text(nodes_inc(node_list))
    jobs = [(c, s) for c in a.corners.split(",") for s in a.states.split(",")]
    for c, s in jobs:
        if c not in corners or s not in STATES:
            raise SystemExit(f"states: unknown corner {c} or state {s}")
    failed = 0
    with cf.ThreadPoolExecutor(a.jobs) as pool:
        futures = {pool.submit(settle, c, corners[c].temp, s, node_list, list(corners), a.reuse,
                               a.from_rest): (c, s) for c, s in jobs}
        for f in cf.as_completed(futures):
            c, s = futures[f]
            try:
                target, history = f.result()
                print(f"{c} {s}: {target.relative_to(ROOT)}", flush=True)
                for h in history:
                    print(f"  {h}", flush=True)
            except (StateError, OSError) as e:
                failed += 1
                print(f"error: {e}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
