"""The datasheet's plots (make datasheet) and the low-amplitude runs (make low-amplitude).

Every plot is drawn from simulations that this script runs itself, each into its own folder
under build/datasheet/, and names the run that made it and whether it is the extracted layout
(the rectifier from signoff's capacitance extraction, the other blocks schematics) or the
schematic:

  ds_pce_amplitude.png  PCE and delivered current against the pin amplitude, VOUT held at
                        1.5 V, tt: extracted points of the whole IP (benches/datasheet/
                        load_point.sp, benches/load.inc's set-up, figures from tupwell.measure);
                        the loss model's line where tupwell.model and a parameter file are there
  ds_pce_load.png       PCE and delivered current against the held VOUT (1.45 to 1.8 V),
                        1.0 V at the pins, tt, extracted (the same deck), with PG's falling
                        threshold from the PG ramp's run
  ds_pg_ramp.png        PG against VRECT on pg_ramp's 1 V/ms ramp with both thresholds,
                        tt, schematic (benches/datasheet/pg_ramp_wave.sp)
  ds_knee.png           the limiter's current against VRECT at tt, ss_cold and ff_hot,
                        schematic, with the real reference (benches/datasheet/knee_wave.sp)
  ds_startup.png        VRECT, VOUT and PG from rest, startup.sp's set-up, tt, extracted
                        (benches/datasheet/startup_wave.sp)
  ds_low_amplitude.png  the same at the EMF that gives 0.7 V at the pins: PG toggles

The extracted runs go through `signoff sim` with a scratch copy of signoff/tupwell.toml
(build/datasheet/tupwell.toml) that adds the datasheet's benches, so that the sign-off's own
configuration is not changed; the schematic ones through `python3 -m tupwell.spice`.

The low-amplitude runs find, at each corner, the lowest pin amplitude at which the IP delivers
20 uA and 10 uA into VOUT held at 1.5 V: load points at 0.7, 0.8, 0.9 and 1.0 V, then one
more run at the amplitude interpolated for each target, the answer interpolated between the
two runs nearest to it on either side. The current is tupwell.measure's iout_ua.

    python3 -m tupwell.datasheet [--jobs 1] [--reuse] [--only quick|load|startup]
    python3 -m tupwell.datasheet --low-amplitude [--jobs 1] [--reuse]
--reuse takes a run folder that this script made before with the same command (done.json,
failed.json with the run's error, or exit.json: signoff's exit code, the run not yet read)
instead of running it again. A held-output
point whose run ends in the deck's error is printed and named on its plot; any other failed run
or missing figure ends the script non-zero.
"""
import argparse
import concurrent.futures as cf
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys

import numpy as np

from tupwell import measure, spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CONFIG = OUT / "tupwell.toml"
CONFIG_REL = "build/datasheet/tupwell.toml"

# the datasheet's benches, added to a scratch copy of signoff/tupwell.toml
DS_BENCHES = """

# ---- Datasheet benches (scratch copy made by tupwell/datasheet.py; not in the sign-off) ----

[[bench]]
name = "ds_load"
deck = "benches/datasheet/load_point.sp"
post = "python3 -m tupwell.measure --vs1 xdut.vs1 --stage s2=xdut.xrect.x2,xdut.xrect.y2 --stage s3=xdut.xrect.x3,xdut.xrect.y3"
minutes = 20

[[bench]]
name = "ds_startup"
deck = "benches/datasheet/startup_wave.sp"
# PG's crossings are counted with a measure that fails once they run out
may_fail = ["m_edge"]
minutes = 60
"""

EXTRACTED = "extracted rectifier, other blocks schematic"
SCHEMATIC = "schematic"
AMPS_TT = (0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.8)     # V at the pins, the PCE-amplitude plot
AMPS_LOW = (0.7, 0.8, 0.9, 1.0)                   # V, the low-amplitude search's grid
# V, the PCE-load plot, 1.0 V at the pins: from just above PG's rising threshold (at 1.2 and
# 1.35 V the held-output bench ends with PG low, design notes "Datasheet runs") to the knee
VHOLDS = (1.45, 1.5, 1.65, 1.8)
TARGETS_UA = (20.0, 10.0)
CORNERS = ("tt", "ss_cold", "ff_hot")
EMF_TT_1V0 = 0.2962       # V, load_1v0 at tt, extracted (startup.sp's EMF)
STARTUP_STOP = 40e-6      # s, startup.sp's run
# s, the 0.7 V run: from rest PG first rises at ~31 us there and its first fall comes after
# 40 us (a 40 us run showed one edge), so the run spans several bursts
BURST_STOP = 120e-6
MODEL_FUNCTION = "sweep_amplitude"   # tupwell.model's API (its docstring), with load_params


class DatasheetError(RuntimeError):
    """A run that failed or a figure that is missing; reason: the run's own error line."""

    def __init__(self, message, reason=None):
        super().__init__(message)
        self.reason = reason or message.splitlines()[0]


# ---------------------------------------------------------------- arithmetic (tested)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """{name: value} from the `name = number` lines of a run's output; a name printed twice
    with different values (a measure repeated in a loop) maps to None, which need() refuses."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        out[name] = None if name in out and out[name] != value else value
    return out


def crossings(t, x, level=0.0):
    """Times where x crosses level, linearly interpolated, with +1 (rising) or -1 (falling).
    A sample exactly at the level counts once, at the side it leaves to."""
    t, x = np.asarray(t, float), np.asarray(x, float) - level
    s = np.sign(x)
    # carry the last non-zero sign over samples that sit on the level
    for k in range(1, len(s)):
        if s[k] == 0:
            s[k] = s[k - 1]
    out = []
    for k in np.nonzero(s[1:] * s[:-1] < 0)[0]:
        x0, x1 = x[k], x[k + 1]
        tc = t[k] + (t[k + 1] - t[k]) * (x0 / (x0 - x1)) if x1 != x0 else t[k + 1]
        out.append((float(tc), int(s[k + 1])))
    return out


def pg_thresholds(t, vrect, pg, t_from=0.0):
    """pg_ramp's figures from its waveform: VRECT at PG's first rise above VRECT/2 (after
    t_from) and at PG's next fall below it. An error when either edge is missing."""
    t, vrect, pg = (np.asarray(a, float) for a in (t, vrect, pg))
    edges = [(tc, d) for tc, d in crossings(t, pg - 0.5 * vrect) if tc >= t_from]
    rise = next((tc for tc, d in edges if d > 0), None)
    if rise is None:
        raise DatasheetError("PG never rises above VRECT/2")
    fall = next((tc for tc, d in edges if d < 0 and tc > rise), None)
    if fall is None:
        raise DatasheetError("PG does not fall below VRECT/2 after its rise")
    return float(np.interp(rise, t, vrect)), float(np.interp(fall, t, vrect))


def pg_edges(t, vrect, pg, t_from=100e-9):
    """PG's crossings of VRECT/2 from t_from on (startup.sp counts them the same way)."""
    return [(tc, d) for tc, d in crossings(t, np.asarray(pg) - 0.5 * np.asarray(vrect))
            if tc >= t_from]


def knee(t, v, i, level=1e-6, t_from=0.0):
    """VRECT where the current first rises through level after t_from; an error if never."""
    t, v, i = (np.asarray(a, float) for a in (t, v, i))
    up = [tc for tc, d in crossings(t, i, level) if d > 0 and tc >= t_from]
    if not up:
        raise DatasheetError(f"the current never reaches {level:g} A")
    return float(np.interp(up[0], t, v))


def amplitude_for(points, target):
    """The amplitude at which the delivered current equals target, interpolated linearly
    between the two points nearest to it on either side: the highest point below target and
    the lowest at or above it. points: [(amplitude, current)]. An error when target is not
    bracketed or the current does not rise with the amplitude over the points."""
    pts = sorted(points)
    if len(pts) < 2:
        raise DatasheetError("need at least two points")
    cur = [c for _, c in pts]
    if any(b <= a for a, b in zip(cur, cur[1:])):
        raise DatasheetError(f"the current does not rise with the amplitude: {pts}")
    below = [p for p in pts if p[1] < target]
    above = [p for p in pts if p[1] >= target]
    if not below or not above:
        raise DatasheetError(f"{target} is not bracketed by the currents {cur}")
    (a0, c0), (a1, c1) = below[-1], above[0]
    return a0 + (a1 - a0) * (target - c0) / (c1 - c0), (a0, c0), (a1, c1)


# ---------------------------------------------------------------- runs

def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "tupwell.toml").read_text()
    CONFIG.write_text("# Scratch copy of signoff/tupwell.toml with the datasheet's benches; written by\n"
                      "# tupwell/datasheet.py, not the sign-off's configuration.\n" + text + DS_BENCHES)


def _done(folder, cmd, name="done.json"):
    f = folder / name
    if f.exists():
        d = json.loads(f.read_text())
        if d.get("command") == cmd:
            return d
    return None


def signoff_sim(bench, corner, name, at=(), reuse=False, config_rel=CONFIG_REL, out=OUT):
    """`signoff sim` of a bench of the scratch configuration config_rel at one corner into
    OUT/NAME (build/datasheet/NAME by default); returns {command, folder (the run's own),
    figures}."""
    folder = out / name
    args = ["signoff", "sim", config_rel, bench, "--corner", corner, "-j", "1",
            "--out", f"{out.relative_to(ROOT)}/{name}"]
    for k, v in at:
        args += ["--at", f"{k}={v:g}"]
    cmd = shlex.join(args)
    if reuse and (d := _done(folder, cmd)):
        return d
    if reuse and (f := _done(folder, cmd, "failed.json")):
        raise DatasheetError(f"{cmd}: {f['reason']} (an earlier run, {folder}/failed.json)",
                             f["reason"])
    if reuse and (e := _done(folder, cmd, "exit.json")):
        returncode, tail = e["returncode"], e["tail"]     # a finished run not yet evaluated
    else:
        print(f"run: {cmd}", flush=True)
        p = subprocess.run(args, cwd=ROOT, text=True, capture_output=True)
        returncode, tail = p.returncode, "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "exit.json").write_text(json.dumps({"command": cmd, "returncode": returncode,
                                                      "tail": tail}))
    runs = sorted((folder / "spec" / bench).glob("*/run.log")) if folder.exists() else []
    text = runs[0].read_text(errors="replace") if len(runs) == 1 else ""
    # the decks' own errors (echo "error: ..." then quit 1); ngspice's "Error: measure ..." of a
    # measure listed in the bench's may_fail is not one: signoff judges those (its exit code)
    bad = [l for l in text.splitlines() if l.startswith("error:")]
    if returncode or len(runs) != 1 or bad:
        reason = bad[0] if bad else f"signoff sim exit {returncode}, {len(runs)} run folders"
        (folder / "failed.json").write_text(json.dumps({"command": cmd, "reason": reason}))
        raise DatasheetError(f"{cmd} failed: {reason}\n{tail}", reason)
    run = runs[0].parent
    if (run / "post.log").exists():
        text += "\n" + (run / "post.log").read_text(errors="replace")
    d = {"command": cmd, "folder": str(run.relative_to(ROOT)), "figures": figures(text)}
    (folder / "done.json").write_text(json.dumps(d, indent=1))
    return d


def spice_run(corner, deck, cells, name, reuse=False):
    """`python3 -m tupwell.spice` of a schematic deck into build/datasheet/NAME."""
    folder = OUT / name
    cmd = shlex.join(["python3", "-m", "tupwell.spice", corner, deck, *cells,
                      "--out", f"build/datasheet/{name}"])
    if reuse and (d := _done(folder, cmd)):
        return d
    print(f"run: {cmd}", flush=True)
    try:
        text = spice.run(corner, ROOT / deck, [ROOT / c for c in cells], folder)
    except RuntimeError as e:
        raise DatasheetError(f"{cmd}: {e}")
    d = {"command": cmd, "folder": str(folder.relative_to(ROOT)), "figures": figures(text)}
    (folder / "done.json").write_text(json.dumps(d, indent=1))
    return d


def need(d, *names):
    missing = [n for n in names if d["figures"].get(n) is None]
    if missing:
        raise DatasheetError(f"{d['command']}: no single figure {', '.join(missing)}")
    return [d["figures"][n] for n in names]


def raw(d, filename):
    return measure.read_raw(ROOT / d["folder"] / filename)


def tag(x):
    return f"{x:.3f}".rstrip("0").rstrip(".").replace(".", "v")


def load_point(corner, amp, vhold=1.5, emf0=None, reuse=False):
    at = [("amp", amp), ("vhold", vhold)] + ([("emf0", round(emf0, 4))] if emf0 else [])
    d = signoff_sim("ds_load", corner, f"load/{corner}_a{tag(amp)}_v{tag(vhold)}", at, reuse)
    need(d, "iout_ua", "pce_pct", "amp_v", "emf_v", "vrect_v")
    return d


def emf_guess(done, amp):
    """First EMF of a search, from finished points [(amplitude, EMF)]: on the line through the
    two nearest in amplitude, or the nearest one scaled when there is only one."""
    if not done:
        return None
    near = sorted(done, key=lambda p: abs(p[0] - amp))[:2]
    if len(near) == 1 or near[0][0] == near[1][0]:
        a, e = near[0]
        return e * amp / a
    (a0, e0), (a1, e1) = near
    return e0 + (amp - a0) * (e1 - e0) / (a1 - a0)


def load_series(corner, amps, vhold=1.5, jobs=1, reuse=False):
    """Load points at the amplitudes, in rising order (each search starts from the EMF of the
    nearest finished point); with jobs = 2 two at once."""
    results, done = {}, []
    amps = sorted(amps)
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        k = 0
        while k < len(amps):
            batch = amps[k:k + jobs]
            futs = {a: ex.submit(load_point, corner, a, vhold, emf_guess(done, a), reuse)
                    for a in batch}
            for a, f in futs.items():
                results[a] = f.result()
                done.append((a, results[a]["figures"]["emf_v"]))
            k += jobs
    return results


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "figure.dpi": 100})
    return plt


def _save(fig, name, footer):
    fig.text(0.01, 0.01, footer, fontsize=5.5, va="bottom", ha="left", wrap=True)
    fig.savefig(DOC / name, dpi=100)
    print(f"wrote doc/{name}")


def model_line(amps, params):
    """(amps, pce %, current uA) of the loss model at tt, or (None, reason)."""
    try:
        from tupwell import model
    except ImportError:
        return None, "no model line: tupwell.model is not importable"
    if not hasattr(model, MODEL_FUNCTION) or not hasattr(model, "load_params"):
        return None, f"no model line: tupwell.model has no {MODEL_FUNCTION}/load_params"
    if not params:
        return None, "no model line: no parameter file of the model bench given (--model-params)"
    m = model.Model(model.load_params(params))
    res = getattr(model, MODEL_FUNCTION)(m, amps, vout=1.5)
    return (np.array(amps), np.array([100 * r.pce for r in res]),
            np.array([1e6 * r.i_out for r in res])), f"model line: tupwell.model, {params}"


def plot_amplitude(pts, model_params):
    plt = _plt()
    a = np.array([p["figures"]["amp_v"] for p in pts])
    pce = np.array([p["figures"]["pce_pct"] for p in pts])
    iout = np.array([p["figures"]["iout_ua"] for p in pts])
    fig, ax = plt.subplots(figsize=(6, 3.7))
    ax.plot(a, pce, "o", color="C0", label="PCE, extracted")
    ax2 = ax.twinx()
    ax2.plot(a, iout, "s", color="C1", label="current into VOUT, extracted")
    line, why = model_line(list(np.linspace(0.7, 1.8, 23)), model_params)
    if line is not None:
        ax.plot(line[0], line[1], "-", color="C0", lw=1, label="PCE, model")
        ax2.plot(line[0], line[2], "-", color="C1", lw=1, label="current, model")
    ax2.axhline(20, color="0.6", lw=0.6, ls=":")
    ax2.text(0.66, 21.5, "20 uA", color="0.4", fontsize=6.5)
    ax.set_xlabel("peak differential amplitude at RFP-RFN (V)")
    ax.set_ylabel("PCE (%)", color="C0")
    ax2.set_ylabel("current into VOUT (uA)", color="C1")
    ax2.set_yscale("log")
    ax.set_ylim(0, 80)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, loc="lower center", fontsize=7)
    ax.set_title(f"PCE and current against pin amplitude, VOUT held at 1.5 V, tt\n"
                 f"points: {EXTRACTED}\n{why}", fontsize=8)
    fig.subplots_adjust(bottom=0.26, top=0.83, right=0.88)
    _save(fig, "ds_pce_amplitude.png",
          "Points: python3 -m tupwell.datasheet, each `signoff sim build/datasheet/tupwell.toml "
          "ds_load --corner tt -j 1 --at amp=A --at vhold=1.5 [--at emf0=E]` "
          "(benches/datasheet/load_point.sp = load_1v0's set-up; figures from tupwell.measure)")
    plt.close(fig)


def plot_load(pts, failed, fall):
    plt = _plt()
    pts = sorted(pts, key=lambda p: p["vhold"])
    v = [p["vhold"] for p in pts]
    pce = [p["figures"]["pce_pct"] for p in pts]
    i = [p["figures"]["iout_ua"] for p in pts]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(v, pce, "o-", color="C0", lw=0.8, label="PCE, extracted")
    ax2 = ax.twinx()
    ax2.plot(v, i, "s-", color="C1", lw=0.8, label="current into VOUT, extracted")
    ax.axvspan(1.2, fall, color="0.9")
    ax.text(1.21, 5, f"VRECT ~ VOUT below\nPG's falling threshold\n({fall:.3f} V, tt,\nschematic):"
            "\nswitch open", fontsize=6.5, va="bottom")
    ax.set_xlim(1.2, 1.85)
    ax.set_ylim(0, 70)
    ax.set_xlabel("VOUT held by the bench (V)")
    ax.set_ylabel("PCE (%)", color="C0")
    ax2.set_ylabel("current into VOUT (uA)", color="C1")
    ax2.set_ylim(0, None)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, loc="lower right", fontsize=7)
    note = "".join(f"\nVOUT held at {x:.2f} V: no figure, the run ended in '{why[:70]}'"
                   for x, why in failed)
    ax.set_title(f"PCE and current against the held output, 1.0 V at the pins, tt\n{EXTRACTED}"
                 f"{note}", fontsize=8)
    fig.subplots_adjust(bottom=0.24, top=0.86, right=0.88)
    _save(fig, "ds_pce_load.png",
          "Points: python3 -m tupwell.datasheet, each `signoff sim build/datasheet/tupwell.toml "
          "ds_load --corner tt -j 1 --at amp=1 --at vhold=V [--at emf0=E]` "
          "(benches/datasheet/load_point.sp; figures from tupwell.measure). Threshold: "
          "benches/datasheet/pg_ramp_wave.sp at tt")
    plt.close(fig)


def plot_pg(d, rise, fall):
    plt = _plt()
    r = raw(d, "pg_ramp.raw")
    t, v, pg = r["time"], measure.vector(r, "vrect"), measure.vector(r, "pg")
    k = int(np.argmax(v))
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(v[:k + 1], pg[:k + 1], color="C0", label="VRECT rising")
    ax.plot(v[k:], pg[k:], color="C1", ls="--", label="VRECT falling")
    ax.plot([0, 2], [0, 1], color="0.6", lw=0.6, ls=":", label="VRECT/2 (PG's decision level)")
    ax.axvline(rise, color="C0", lw=0.7)
    ax.axvline(fall, color="C1", lw=0.7)
    ax.text(rise + 0.01, 0.25, f"rise {rise:.3f} V", color="C0", fontsize=7)
    ax.text(fall - 0.01, 0.45, f"fall {fall:.3f} V", color="C1", fontsize=7, ha="right")
    ax.set_xlim(1.0, 2.0)
    ax.set_xlabel("VRECT (V)")
    ax.set_ylabel("PG (V)")
    ax.legend(loc="upper left", fontsize=7)
    ax.set_title(f"Power good on a 1 V/ms VRECT ramp (pg_ramp's bench), tt, {SCHEMATIC}\n"
                 f"rising threshold {rise:.3f} V, falling {fall:.3f} V, "
                 f"hysteresis {1e3 * (rise - fall):.1f} mV", fontsize=8)
    fig.subplots_adjust(bottom=0.22, top=0.9)
    _save(fig, "ds_pg_ramp.png", f"Run: python3 -m tupwell.datasheet: `{d['command']}`")
    plt.close(fig)


def plot_knee(runs):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for k, (corner, d, kv) in enumerate(runs):
        r = raw(d, "knee.raw")
        t, v, i = r["time"], measure.vector(r, "vr"), measure.vector(r, "i(vm)")
        sel = t >= 2e-3
        ax.semilogy(v[sel], np.clip(i[sel], 1e-11, None), color=f"C{k}",
                    label=f"{corner}: 1 uA at {kv:.3f} V")
    ax.axhline(1e-6, color="0.6", lw=0.6, ls=":")
    ax.set_xlim(1.3, 1.9)
    ax.set_ylim(1e-10, 1e-3)
    ax.set_xlabel("VRECT (V)")
    ax.set_ylabel("limiter current (A)")
    ax.legend(loc="upper left", fontsize=7)
    ax.set_title(f"Limiter current against VRECT, three corners, {SCHEMATIC}\nlimiter_knee's "
                 "bench: 2 V/s ramp through 1 kohm, real reference; knee = VRECT at 1 uA",
                 fontsize=8)
    fig.subplots_adjust(bottom=0.22, top=0.9)
    _save(fig, "ds_knee.png",
          "Runs: python3 -m tupwell.datasheet, each `python3 -m tupwell.spice CORNER "
          "benches/datasheet/knee_wave.sp cells/limiter.spice cells/pg_ref.spice "
          "--out build/datasheet/knee/CORNER`")
    plt.close(fig)


def plot_wave(d, name, title):
    plt = _plt()
    r = raw(d, "startup.raw")
    t = r["time"]
    step = max(1, len(t) // 20000)     # the plot needs no more points than its pixels
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for node, c, lw, ls in (("vrect", "C0", 1.6, "-"), ("vout", "C2", 0.9, "-"),
                            ("pg", "C3", 0.8, "--")):
        ax.plot(t[::step] * 1e6, measure.vector(r, node)[::step], color=c, lw=lw, ls=ls,
                label=node.upper())
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.legend(loc="lower right", fontsize=7)
    ax.set_title(title, fontsize=8)
    fig.subplots_adjust(bottom=0.22, top=0.86)
    _save(fig, name, f"Run: python3 -m tupwell.datasheet: `{d['command']}` "
                     "(benches/datasheet/startup_wave.sp = startup.sp's set-up)")
    plt.close(fig)


# ---------------------------------------------------------------- the parts

def pg_ramp(reuse):
    """The PG ramp's run at tt: (run, rise, fall), the thresholds read from its raw file and
    checked against ngspice's own measures."""
    d = spice_run("tt", "benches/datasheet/pg_ramp_wave.sp",
                  ["cells/pg_ref.spice", "cells/pg_comp.spice", "cells/load_switch.spice"],
                  "pg_ramp/tt", reuse)
    r = raw(d, "pg_ramp.raw")
    rise, fall = pg_thresholds(r["time"], measure.vector(r, "vrect"), measure.vector(r, "pg"))
    n_rise, n_fall = need(d, "rise_v", "fall_v")
    if abs(rise - n_rise) > 2e-3 or abs(fall - n_fall) > 2e-3:
        raise DatasheetError(f"PG thresholds from the raw file {rise:.4f}/{fall:.4f} V differ "
                             f"from ngspice's {n_rise:.4f}/{n_fall:.4f} V")
    print(f"pg_ramp tt: rise {rise:.4f} V, fall {fall:.4f} V (ngspice {n_rise:.4f}, {n_fall:.4f})")
    return d, rise, fall


def quick(reuse):
    """PG ramp and the limiter's knee: schematic, seconds each."""
    d, rise, fall = pg_ramp(reuse)
    plot_pg(d, rise, fall)
    runs = []
    for corner in CORNERS:
        d = spice_run(corner, "benches/datasheet/knee_wave.sp",
                      ["cells/limiter.spice", "cells/pg_ref.spice"], f"knee/{corner}", reuse)
        r = raw(d, "knee.raw")
        kv = knee(r["time"], measure.vector(r, "vr"), measure.vector(r, "i(vm)"), 1e-6, 2e-3)
        (n_kv,) = need(d, "knee_v")
        if abs(kv - n_kv) > 2e-3:
            raise DatasheetError(f"knee at {corner}: {kv:.4f} V from the raw file, ngspice {n_kv:.4f} V")
        # the ramp below the knee, where VRECT rises monotonically
        sel = (r["time"] >= 2e-3) & (measure.vector(r, "vr") < 1.7)
        i15 = np.interp(1.5, measure.vector(r, "vr")[sel], measure.vector(r, "i(vm)")[sel])
        print(f"knee {corner}: {kv:.4f} V (ngspice {n_kv:.4f}); current at VRECT = 1.5 V "
              f"on the ramp {i15 * 1e9:.1f} nA")
        runs.append((corner, d, kv))
    plot_knee(runs)
    return {"pg": (rise, fall), "knee": {c: kv for c, _, kv in runs}}


def load_plots(jobs, reuse, model_params):
    pts = load_series("tt", AMPS_TT, 1.5, jobs, reuse)
    print_points("tt, VOUT 1.5 V", pts)
    plot_amplitude([pts[a] for a in sorted(pts)], model_params)
    emf1 = pts[1.0]["figures"]["emf_v"]
    held, failed = [], []

    def one(v):
        if v == 1.5:
            return v, pts[1.0], None
        try:
            return v, load_point("tt", 1.0, v, emf1, reuse), None
        except DatasheetError as e:
            return v, None, e.reason

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for v, d, err in ex.map(one, VHOLDS):
            if d is None:
                print(f"VOUT held at {v} V, 1.0 V at the pins: no delivery figure: {err}")
                failed.append((v, err))
            else:
                d = dict(d, vhold=v)
                held.append(d)
    print_points("tt, 1.0 V at the pins", {p["vhold"]: p for p in held}, "VOUT")
    if len(held) < 3:
        raise DatasheetError("fewer than three held-output points")
    plot_load(held, failed, pg_ramp(reuse)[2])
    return pts


def print_points(what, pts, key="amp"):
    print(f"load points ({what}):")
    for k in sorted(pts):
        f = pts[k]["figures"]
        print(f"  {key} {k:g}: amp_v {f['amp_v']:.4f} V, emf {f['emf_v']:.4f} V, iout "
              f"{f['iout_ua']:.3f} uA, pce {f['pce_pct']:.2f} %, vrect {f['vrect_v']:.4f} V  "
              f"[{pts[k]['command']}]")


def startup_runs(jobs, reuse, p07=None):
    """The start-up at startup.sp's EMF, and the same at the EMF of the 0.7 V point (tt),
    which load_plots ran (or this runs, when called alone)."""
    if p07 is None:
        p07 = load_point("tt", 0.7, 1.5, None, reuse)
    emf07 = round(p07["figures"]["emf_v"], 5)
    todo = [("startup/tt", EMF_TT_1V0, STARTUP_STOP), ("low_amplitude/tt_0v7", emf07, BURST_STOP)]
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(signoff_sim, "ds_startup", "tt", name,
                          [("emf_ds", emf), ("tstop_ds", stop)], reuse)
                for name, emf, stop in todo]
        (d1, d2) = [f.result() for f in futs]
    out = {}
    for d, name, what in ((d1, "ds_startup.png", "1.0 V at the pins"),
                          (d2, "ds_low_amplitude.png", "0.7 V at the pins")):
        r = raw(d, "startup.raw")
        edges = pg_edges(r["time"], measure.vector(r, "vrect"), measure.vector(r, "pg"))
        (n_edges, emf) = need(d, "pg_edges", "emf_v")
        if len(edges) != int(n_edges):
            raise DatasheetError(f"{d['command']}: {len(edges)} PG edges in the raw file, "
                                 f"ngspice counted {int(n_edges)}")
        vmin, vmax = need(d, "vout_min_v", "vout_max_v")
        title = (f"From rest, tt, EMF {emf:.4f} V ({what} with VOUT held at 1.5 V), "
                 f"VOUT on 75 kohm || 100 pF\n{EXTRACTED}; PG crossed VRECT/2 "
                 f"{len(edges)} time(s)")
        vr, t = measure.vector(r, "vrect"), r["time"]
        at = ", ".join(f"{'rise' if dd > 0 else 'fall'} {tc * 1e6:.2f} us (VRECT "
                       f"{np.interp(tc, t, vr):.3f} V)" for tc, dd in edges[:12])
        print(f"{name}: EMF {emf:.4f} V, {len(edges)} PG edges: {at}; VRECT peak "
              f"{vr.max():.3f} V at {t[np.argmax(vr)] * 1e6:.2f} us; VOUT {vmin:.3f}-{vmax:.3f} V "
              f"over the last quarter [{d['command']}]")
        plot_wave(d, name, title)
        out[name] = (emf, edges, vmin, vmax)
    return out


def low_amplitude(jobs, reuse):
    """The lowest amplitude delivering each target current into 1.5 V, at each corner."""
    rows = []
    for corner in CORNERS:
        pts = load_series(corner, AMPS_LOW, 1.5, jobs, reuse)
        done = [(a, d["figures"]["emf_v"]) for a, d in pts.items()]
        meas = [(d["figures"]["amp_v"], d["figures"]["iout_ua"]) for d in pts.values()]
        guesses = []
        for target in TARGETS_UA:
            a, _, _ = amplitude_for(meas, target)
            guesses.append(round(a, 3))

        def one(a):
            return a, load_point(corner, a, 1.5, emf_guess(done, a), reuse)

        with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
            extra = list(ex.map(one, guesses))
        for a, d in extra:
            meas.append((d["figures"]["amp_v"], d["figures"]["iout_ua"]))
            pts[a] = d
        print_points(f"{corner}, VOUT 1.5 V", pts)
        for target in TARGETS_UA:
            a, lo, hi = amplitude_for(meas, target)
            rows.append((corner, target, a, lo, hi))
    lines = ["| corner | current into 1.5 V | lowest amplitude | between the runs at |",
             "|---|---|---|---|"]
    for corner, target, a, lo, hi in rows:
        lines.append(f"| {corner} | {target:g} uA | {a:.3f} V | {lo[0]:.4f} V ({lo[1]:.2f} uA), "
                     f"{hi[0]:.4f} V ({hi[1]:.2f} uA) |")
    text = "\n".join(lines) + "\n"
    (OUT / "low_amplitude.md").write_text(text)
    print(text)
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--only", choices=("quick", "load", "startup"))
    ap.add_argument("--low-amplitude", action="store_true")
    ap.add_argument("--model-params", help="the model bench's parameter file at tt (JSON)")
    a = ap.parse_args(argv)
    write_config()
    if not (ROOT / "build" / "gds" / "rectifier.gds").exists():
        sys.exit("datasheet: build/gds/rectifier.gds is missing: run `make gds` first")
    try:
        if a.low_amplitude:
            low_amplitude(a.jobs, a.reuse)
            return
        if a.only in (None, "quick"):
            quick(a.reuse)
        pts = {}
        if a.only in (None, "load"):
            pts = load_plots(a.jobs, a.reuse, a.model_params)
        if a.only in (None, "startup"):
            startup_runs(a.jobs, a.reuse, pts.get(0.7))
    except (DatasheetError, measure.MeasureError) as e:
        sys.exit(f"datasheet: {e}")


if __name__ == "__main__":
    main()
