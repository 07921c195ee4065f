"""The loss model's sweeps, body-isolated and grounded-body stacks side by side (model figures).

    python3 -m tupwell.sweeps PARAMS.json [--jobs N] [--png FILE] [--vth-check]

PARAMS.json is the model's parameter file (tupwell.model.load_params; written by the model's
block runs at one corner). Every figure printed here is from the model (tupwell.model), not
from a simulation of the circuit; each table names its corner and the file. Four sweeps, each
for the isolated stack (every NMOS body on its stage's lower rail) and the grounded-body stack
(every NMOS body on VSS; tupwell.model reads the threshold at each stage's V_SB from the kit
sweep in the parameters):

  amplitude    A = 0.7 .. 1.8 V at the pins: the rectifier alone with VRECT held at 1.5 V
               (Model.rect_at_vrect: current, PCE), and the whole IP with VOUT held at the
               parameters' VOUT (Model.ip: current into VOUT, PCE, VRECT)
  output       VRECT held at 1.2 .. 2.0 V, A = 1.0 V (Model.rect_at_vrect: current, PCE)
  load         I = 5 .. 60 uA drawn from the stack, A = 1.0 V (Model.rect_at_load: VRECT, PCE)
  stages       N = 1 .. 5 stages, A = 1.0 V, VRECT held at 1.5 V (Model.rect_at_vrect)

A point that the model refuses (ModelError: the stack does not reach the held voltage, the IP
delivers nothing, VRECT leaves the block run's range) is printed as '-' with the model's
reason below the table; it is not a failure of the sweep. The sweep fails (non-zero exit) when
tupwell.model or a function of its API is missing, the parameter file cannot be read, or no
point of a sweep could be computed.

--vth-check also runs tupwell.vth at the parameters' corner and prints its V_TH(V_SB) beside
the parameters' (both extrapolated at the largest gm, V_DS = 50 mV), over 0 .. 1.5 V.
--png writes the four sweeps as one plot (PCE and current against each variable).
"""
import argparse
import concurrent.futures
import importlib
import sys

import numpy as np

AMPS = np.round(np.arange(0.7, 1.8001, 0.1), 2)           # V, the specification's range
VRECTS = np.round(np.arange(1.2, 2.0001, 0.1), 2)         # V, the output range
LOADS = np.array([5, 10, 15, 20, 25, 30, 40, 50, 60]) * 1e-6   # A
STAGES = (1, 2, 3, 4, 5)
A_DESIGN, V_DESIGN = 1.0, 1.5                             # the design point (V)

API = ("load_params", "Model", "ModelError")
METHODS = ("rect_at_vrect", "rect_at_load", "ip")
KINDS = (("iso", False), ("gnd", True))


class SweepError(RuntimeError):
    """The sweep cannot run: model or API missing, parameters unreadable, no point computed."""


def load_model_module():
    """tupwell.model with the functions that the sweeps call; a clear error otherwise."""
    try:
        mod = importlib.import_module("tupwell.model")
    except ImportError as e:
        raise SweepError(f"tupwell.model cannot be imported ({e}): the loss model is not in "
                         "this checkout")
    missing = [n for n in API if not hasattr(mod, n)]
    missing += [f"Model.{n}" for n in METHODS if not hasattr(getattr(mod, "Model", None), n)]
    if missing:
        raise SweepError(f"tupwell.model lacks {', '.join(missing)}: its API has changed")
    return mod


def tasks(vout):
    """(sweep, kind, index, method, args) of every point: 3 stages unless the stage count is
    swept; grounded is the last argument of each method."""
    out = []
    for kind, g in KINDS:
        out += [("amp_rect", kind, j, "rect_at_vrect", (a, V_DESIGN, 3, g)) for j, a in enumerate(AMPS)]
        out += [("amp_ip", kind, j, "ip", (a, vout, 3, g)) for j, a in enumerate(AMPS)]
        out += [("vrect", kind, j, "rect_at_vrect", (A_DESIGN, v, 3, g)) for j, v in enumerate(VRECTS)]
        out += [("load", kind, j, "rect_at_load", (A_DESIGN, i, 3, g)) for j, i in enumerate(LOADS)]
        out += [("stages", kind, j, "rect_at_vrect", (A_DESIGN, V_DESIGN, n, g))
                for j, n in enumerate(STAGES)]
    return out


_WORKER = {}


def _init(path):
    """A worker's own model, built from the parameter file (the model is not shared)."""
    mod = load_model_module()
    _WORKER["mod"], _WORKER["model"] = mod, mod.Model(mod.load_params(path))


def _point(task):
    """One point: (task key, result or None, the model's reason or None)."""
    name, kind, j, method, args = task
    mod, model = _WORKER["mod"], _WORKER["model"]
    try:
        return (name, kind, j), getattr(model, method)(*args), None
    except mod.ModelError as e:
        return (name, kind, j), None, str(e)


def run_sweeps(path, vout, jobs=1):
    """{sweep: {'x': [...], 'iso'/'gnd': [(result or None, reason or None), ...]}}; the points
    are independent, so `jobs` worker processes share them."""
    out = {"amp_rect": {"x": AMPS}, "amp_ip": {"x": AMPS}, "vrect": {"x": VRECTS},
           "load": {"x": LOADS}, "stages": {"x": np.array(STAGES)}}
    for s in out.values():
        for kind, _ in KINDS:
            s[kind] = [None] * len(s["x"])
    todo = tasks(vout)
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs, initializer=_init,
                                                    initargs=(path,)) as ex:
            done = list(ex.map(_point, todo))
    else:
        _init(path)
        done = [_point(t) for t in todo]
    for (name, kind, j), r, why in done:
        out[name][kind][j] = (r, why)
    for name, s in out.items():
        if all(r is None for kind, _ in KINDS for r, _ in s[kind]):
            raise SweepError(f"sweep {name}: the model computed no point")
    return out


# ---------------------------------------------------------------- figures of one point

def rect_figs(r):
    """(current uA, PCE %, VRECT V) of a StackResult."""
    return r.i * 1e6, 100 * r.pce, r.top


def ip_figs(r):
    """(current into VOUT uA, PCE %, VRECT V) of an IpResult."""
    return r.i_out * 1e6, 100 * r.pce, r.vrect


def fmt(v, spec):
    return "-" if v is None else format(v, spec)


def table(title, xname, xs, s, figs, cols):
    """Rows of x, then for iso and gnd the chosen figures; the refusals listed below."""
    head = f"{xname:>10}"
    for kind, _ in KINDS:
        head += "".join(f" {kind + ' ' + c:>14}" for c, _, _ in cols)
    rows = [title, head]
    notes = []
    for j, x in enumerate(xs):
        row = f"{x:>10.4g}"
        for kind, _ in KINDS:
            r, why = s[kind][j]
            f = figs(r) if r is not None else None
            row += "".join(f" {fmt(None if f is None else f[k], spec):>14}" for _, k, spec in cols)
            if why:
                notes.append(f"  {kind} at {xname} = {x:g}: {why}")
        rows.append(row)
    return rows + notes


CUR_PCE = [("I uA", 0, ".3f"), ("PCE %", 1, ".2f")]


def report(res, p, path):
    src = f"model, corner {p.corner}, parameters {path}"
    out = []
    out += table(f"## PCE and current against amplitude: rectifier alone, VRECT held at "
                 f"{V_DESIGN} V, 3 stages ({src})", "A V", res["amp_rect"]["x"],
                 res["amp_rect"], rect_figs, CUR_PCE)
    out += [""] + table(f"## PCE and current into VOUT against amplitude: whole IP, VOUT held at "
                        f"{p.rest_vout} V, 3 stages ({src})", "A V", res["amp_ip"]["x"],
                        res["amp_ip"], ip_figs, CUR_PCE + [("VRECT V", 2, ".4f")])
    out += [""] + table(f"## PCE and current against output voltage: rectifier alone, "
                        f"A = {A_DESIGN} V, VRECT held, 3 stages ({src})", "VRECT V",
                        res["vrect"]["x"], res["vrect"], rect_figs, CUR_PCE)
    out += [""] + table(f"## VRECT and PCE against load current: rectifier alone, A = {A_DESIGN} V,"
                        f" 3 stages ({src})", "I uA", res["load"]["x"] * 1e6, res["load"],
                        rect_figs, [("VRECT V", 2, ".4f"), ("PCE %", 1, ".2f")])
    out += [""] + table(f"## PCE and current against stage count: rectifier alone, "
                        f"A = {A_DESIGN} V, VRECT held at {V_DESIGN} V ({src})", "stages",
                        res["stages"]["x"], res["stages"], rect_figs, CUR_PCE)
    return out


def stage_lines(res):
    """Each stage's voltage at the design point (3 stages, A = 1.0 V, VRECT 1.5 V), both kinds."""
    j = int(np.argmin(abs(res["amp_rect"]["x"] - A_DESIGN)))
    lines = [f"## stages at the design point (A = {A_DESIGN} V, VRECT {V_DESIGN} V, model)"]
    for kind, _ in KINDS:
        r, why = res["amp_rect"][kind][j]
        if r is None:
            lines.append(f"  {kind}: - ({why})")
            continue
        vs = [s.v_s for s in r.stages]
        lo = np.concatenate(([0.0], np.cumsum(vs)[:-1]))
        lines.append(f"  {kind}: I {r.i * 1e6:.3f} uA, PCE {100 * r.pce:.2f} %, stack ratio "
                     f"{r.top / vs[0]:.3f}; " + ", ".join(
                         f"stage {k + 1} V_s {v:.4f} V (V_LO {l:.3f} V)"
                         for k, (v, l) in enumerate(zip(vs, lo))))
    return lines


def vth_lines(p):
    """tupwell.vth at the parameters' corner beside the parameters' V_TH(V_SB)."""
    from tupwell import vth
    s = vth.sweep(p.corner)
    tab = np.asarray(p.vth_sb, float)
    lines = [f"## V_TH(V_SB) of nfet_01v8_lvt, corner {p.corner}: parameters (model's block run) "
             "against tupwell.vth (kit sweep), both extrapolated at the largest gm",
             f"{'V_SB V':>8} {'params V':>10} {'vth.py V':>10} {'diff mV':>8}"]
    for v, e in zip(s.vsb, s.extrapolated):
        if tab[0, 0] - 1e-9 <= v <= tab[-1, 0] + 1e-9:
            q = float(np.interp(v, tab[:, 0], tab[:, 1]))
            lines.append(f"{v:8.2f} {q:10.4f} {e:10.4f} {(q - e) * 1e3:8.1f}")
    return lines


def plot(res, p, path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(2, 4, figsize=(13, 5.5), sharex="col")
    panels = [("amp_rect", "A at the pins (V)", res["amp_rect"]["x"], rect_figs, 0),
              ("vrect", "VRECT held (V)", res["vrect"]["x"], rect_figs, 0),
              ("load", "load current (uA)", res["load"]["x"] * 1e6, rect_figs, 2),
              ("stages", "stages", res["stages"]["x"], rect_figs, 0)]
    style = {"iso": ("C0", "isolated bodies"), "gnd": ("C3", "grounded bodies")}
    for c, (name, xl, xs, figs, top) in enumerate(panels):
        for kind, _ in KINDS:
            f = [figs(r) if r is not None else (np.nan,) * 3 for r, _ in res[name][kind]]
            f = np.array(f, float)
            col, lab = style[kind]
            axs[0, c].plot(xs, f[:, 1], "o-", color=col, label=lab, ms=3)
            axs[1, c].plot(xs, f[:, top], "o-", color=col, label=lab, ms=3)
        axs[0, c].set_ylabel("PCE (%)")
        axs[1, c].set_ylabel("VRECT (V)" if top == 2 else "current (uA)")
        axs[1, c].set_xlabel(xl)
        for ax in axs[:, c]:
            ax.grid(True, alpha=0.3)
    axs[0, 0].legend(fontsize=8)
    fig.suptitle(f"Rectifier alone, 3 stages unless swept, A = {A_DESIGN} V / VRECT {V_DESIGN} V "
                 f"unless swept: model, corner {p.corner} ({path})", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="the model's parameter file (JSON)")
    ap.add_argument("--png", help="write the sweeps as one plot")
    ap.add_argument("--jobs", type=int, default=1, help="worker processes (model only)")
    ap.add_argument("--vth-check", action="store_true",
                    help="print tupwell.vth's kit sweep beside the parameters' V_TH(V_SB)")
    a = ap.parse_args(argv)
    try:
        mod = load_model_module()
        p = mod.load_params(a.params)
        mod.Model(p)                        # refuses a bad parameter set before the sweeps
        res = run_sweeps(a.params, p.rest_vout, a.jobs)
        for line in report(res, p, a.params) + [""] + stage_lines(res):
            print(line)
        if a.vth_check:
            print()
            for line in vth_lines(p):
                print(line)
        if a.png:
            plot(res, p, a.params, a.png)
            print(f"plot: {a.png}")
    except (SweepError, RuntimeError, ValueError) as e:   # ModelError is a ValueError
        sys.exit(f"sweeps: {type(e).__name__}: {e}")

if __name__ == "__main__":
    main()
