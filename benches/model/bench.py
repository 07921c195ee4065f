"""Command bench `model` (row model_pce): the loss model against the whole IP's transistors.

Run by signoff once a corner (`signoff sim signoff/tupwell.toml model --corner C`), from the
project's root, with $SIGNOFF_HEADER (the corner's models), $SIGNOFF_NETLIST (the bench's cells:
the rectifier as extracted from its layout, the other blocks as schematics) and $SIGNOFF_DIR (the
run folder). Every simulation is ngspice in batch, one thread (signoff's start-up file), one after
the other, each in its own folder under $SIGNOFF_DIR with its deck and log.

1. Parameters of the loss model, from block simulations of the netlist under test at the corner
   (never from the load benches' results):
   - devices.sp: the stage's nfet and pfet (geometry copied from the netlist), I-V tables with the
     body on the rail, V_TH and k_T at V_SB = 0, the nfet's V_TH(V_SB) for grounded bodies;
   - caps.sp: the coupling capacitors on the coupled nodes (the netlist's cap_mim_m3_1 units,
     simulated alone), the hold and reservoir units, and the coupled node's device capacitance
     along the RF cycle; the wiring on the node and any capacitor between the node and a pin
     are read from the netlist's C elements;
   - rest.sp: the limiter, the reference, the comparator and the switch, VRECT stepped from
     1.50 to 1.70 V with VOUT held at 1.5 V: current into VRECT and into VOUT.
   Written to params.json; then `python3 -m tupwell.model params.json` gives the model's PCE at
   0.8, 1.0 and 1.4 V amplitude, VOUT held at 1.5 V, with the resistive-switch ceiling.
2. The transistors: the whole IP (cells/tupwell.spice as parent) from benches/source.inc, EN high,
   VOUT held at 1.5 V, the pin amplitude within 0.5 % of the target by the EMF search of
   benches/load.inc (its body, included as it is), PCE from `python3 -m tupwell.measure` on the
   raw file, over the last 200 whole RF cycles.
Prints pce_model_<a>, pce_tran_<a> and pce_err_pp (the largest |difference|, percentage points),
and exits non-zero when a simulation fails or a figure is missing.
"""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tupwell import model as M          # noqa: E402

AMPS = (0.8, 1.0, 1.4)
VOUT = 1.5
STEP = 0.02                              # V, device-table grid
N_RANGE = (-1.2, 2.4)                    # gate and drain relative to the NMOS rail (V)
P_RANGE = (-2.4, 1.2)                    # relative to the PMOS rail (V)
PORTS = {"rfp", "rfn", "vs1", "vs2", "vrect", "vss"}
PINS = {"rfp", "rfn"}
# EMF first guesses (V) for the search of load.inc, from this bench's runs at each corner
# (extracted rectifier); the search corrects them, so a stale guess costs transients, not truth.
EMF_FIRST = {
    "tt": {0.8: 0.1692, 1.0: 0.2962, 1.4: 0.7029},
    "ss_cold": {0.8: 0.1523, 1.0: 0.2716, 1.4: 0.6708},
    "ff_hot": {0.8: 0.1882, 1.0: 0.3158, 1.4: 0.7135},
}
STAGES = "--stage s2=xdut.xrect.x2,xdut.xrect.y2 --stage s3=xdut.xrect.x3,xdut.xrect.y3"


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return v


# ---------------------------------------------------------------- the netlist under test

def subckt(text, name):
    """The cards of one subcircuit, continuation lines joined, lower case."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not m:
        raise BenchError(f"no subcircuit {name} in the netlist")
    cards = []
    for line in m[1].split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return [c.lower() for c in cards]


def value(word):
    """A SPICE number with its scale suffix."""
    m = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", word.lower())
    if not m:
        raise BenchError(f"unreadable value {word!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, None: 1}[m[2]]
    return float(m[1]) * scale


def params_of(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def flat(text, name, nodes=None, prefix=""):
    """The cards of subcircuit `name` with the subcircuits that it instantiates written out
    (the schematic's rect_stage), nodes mapped to the top's names."""
    head = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not head:
        raise BenchError(f"no subcircuit {name} in the netlist")
    ports = head[1].lower().split()
    names = {s.lower() for s in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    mapping = dict(zip(ports, nodes or ports))

    def node(n):
        return mapping.get(n, n if n in ("0", "gnd") else prefix + n)

    out = []
    for c in subckt(text, name):
        w = c.split()
        plain = [x for x in w[1:] if "=" not in x]
        if w[0].startswith("x") and plain and plain[-1] in names:
            out += flat(text, plain[-1], [node(n) for n in plain[:-1]], prefix + w[0] + ".")
        elif w[0][0] in "xc":
            k = len(plain) - 1 if w[0].startswith("x") else 2
            out.append(" ".join([w[0]] + [node(n) for n in plain[:k]] + w[1 + k:]))
        else:
            out.append(c)
    return out


def read_rectifier(text):
    """Devices, coupling units and wiring of the rectifier subcircuit (flattened)."""
    cards = flat(text, "rectifier")
    fets = {"nfet": [], "pfet": []}
    mims, caps = [], []
    for c in cards:
        w = c.split()
        if w[0].startswith("x") and "cap_mim_m3_1" in c:
            nodes = [x for x in w[1:] if "=" not in x and "cap_mim" not in x]
            mims.append((nodes[0], nodes[1], params_of(w)))
        elif w[0].startswith("x") and ("nfet_01v8_lvt" in c or "pfet_01v8_lvt" in c):
            kind = "nfet" if "nfet_01v8_lvt" in c else "pfet"
            fets[kind].append((w[1:5], params_of(w)))
        elif w[0].startswith("c"):
            caps.append((w[1], w[2], value(w[3])))
    for kind, found in fets.items():
        if not found:
            raise BenchError(f"no {kind} in the rectifier")
        sizes = {(p["w"], p["l"]) for _, p in found}
        if len(sizes) != 1:
            raise BenchError(f"the rectifier's {kind}s differ in size {sorted(sizes)}: "
                             "the model takes one device of each type")
    return fets, mims, caps


def device_card(found):
    """Parameters of a device with the rail (source = body) as its source: the first such
    instance, drain and source areas swapped where the netlist lists the rail as the drain."""
    for (d, g, s, b), p in found:
        if s == b or d == b:
            q = dict(p)
            if d == b and s != b:
                for x, y in (("ad", "as"), ("pd", "ps"), ("nrd", "nrs")):
                    if x in q and y in q:
                        q[x], q[y] = q[y], q[x]
            return " ".join(f"{k}={v}" for k, v in q.items())
    raise BenchError("no device with its body on one of its terminals")


def coupling(mims, caps):
    """The coupled nodes (MIM plates that are not ports), each with its coupling units (MIMs on
    it) and the netlist's capacitors: those to a pin join C_c, the others are wiring (the one to
    the node's partner, which moves the other way, twice)."""
    nodes = sorted({n for a, b, _ in mims for n in (a, b) if n not in PORTS})
    if not nodes:
        raise BenchError("no coupled node (a MIM plate that is not a port) in the rectifier")
    out = {}
    for n in nodes:
        units = [(a, b, p) for a, b, p in mims if n in (a, b)]
        to_pin = sum(c for a, b, c in caps if n in (a, b) and ({a, b} - {n}) <= PINS)
        wiring = 0.0
        for a, b, c in caps:
            if n in (a, b):
                other = b if a == n else a
                if other in PINS:
                    continue
                wiring += 2 * c if other in nodes else c
        out[n] = {"units": units, "to_pin": to_pin, "wiring": wiring}
    return out


# ---------------------------------------------------------------- running ngspice

def run(name, deck_body, base, header, netlist=None):
    """Write base/name/deck.sp (title, header, optionally the netlist, body) and run ngspice."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    inc = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    lines = deck_body.split("\n")
    text = "\n".join([lines[0], *inc, *lines[1:], ".end", ""])
    (folder / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True, capture_output=True)
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    bad = [l for l in log.split("\n") if re.match(r"\s*(error|fatal)\b", l, re.I)
           or "timestep too small" in l.lower() or "could not find a valid modelname" in l]
    if p.returncode or bad:
        raise BenchError(f"ngspice failed in {folder} (exit {p.returncode}): " + "; ".join(bad[:3]))
    return folder, log


def table(path, n_outer, n_inner):
    if not path.exists():
        raise BenchError(f"missing sweep output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (n_outer * n_inner, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {n_outer * n_inner} x 2 finite values, got {data.shape}")
    return data[:, 1].reshape(n_outer, n_inner)


def grid(lo, hi):
    n = int(round((hi - lo) / STEP)) + 1
    return np.round(lo + STEP * np.arange(n), 6)


def vth_extrapolated(vg, i_d, v_ds):
    """V_TH by linear extrapolation at the largest gm of a small-V_DS sweep, and k_T = gm/V_DS."""
    gm = np.gradient(i_d, vg)
    k = int(np.argmax(gm))
    return vg[k] - i_d[k] / gm[k] - v_ds / 2, gm[k] / v_ds


def device_runs(base, header, ncard, pcard):
    body = (ROOT / "benches/model/devices.sp").read_text()
    gn, gp = grid(*N_RANGE), grid(*P_RANGE)
    for k, v in {"@NFET@": ncard, "@PFET@": pcard, "@NLO@": N_RANGE[0], "@NHI@": N_RANGE[1],
                 "@PLO@": P_RANGE[0], "@PHI@": P_RANGE[1], "@STEP@": STEP}.items():
        body = body.replace(k, str(v))
    folder, _ = run("devices", body, base, header)
    iv_n = -table(folder / "nfet_iv.dat", len(gn), len(gn))      # [g][d], into the drain
    iv_p = -table(folder / "pfet_iv.dat", len(gp), len(gp))
    vg = np.round(np.arange(321) * 0.005, 6)
    sb = np.arange(13) * 0.25       # V_SB 0 .. 3.0 V, as devices.sp sweeps it
    ivth = -table(folder / "nfet_vth.dat", len(sb), len(vg))
    vth_sb = [[float(s), float(vth_extrapolated(vg, ivth[k], 0.05)[0])] for k, s in enumerate(sb)]
    vth_n, k_n = vth_extrapolated(vg, ivth[0], 0.05)
    ip = table(folder / "pfet_vth.dat", 1, len(vg))[0]            # i(Vdq) > 0 for a pfet
    vth_p, k_p = vth_extrapolated(vg, ip, 0.05)
    return {"grid_n": gn.tolist(), "iv_n": iv_n.tolist(), "grid_p": gp.tolist(),
            "iv_p": iv_p.tolist(), "vth_n": float(vth_n), "vth_p": float(vth_p),
            "vth_sb": vth_sb, "k_n": float(k_n), "k_p": float(k_p)}


def cap_runs(base, header, ncard, pcard, coupled, hold_units, reservoir):
    """Capacitance of each distinct MIM unit (coupling, hold, reservoir) and the coupled node's
    device capacitance against amplitude."""
    units = {}
    for a, b, p in [u for c in coupled.values() for u in c["units"]] + hold_units + reservoir:
        key = (p["w"], p["l"])
        units.setdefault(key, len(units))
    mims = "\n".join(f"XCu{k} cu{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n"
                     f"Vcu{k} cu{k} 0 DC 0 AC 1" for (w, l), k in units.items())
    meas = "\n".join(f'let cu{k} = imag(-i(vcu{k}))/(2*pi*915e6)\necho "mim {k} $&cu{k}"'
                     for k in units.values())
    vs = VOUT / 3
    body = (ROOT / "benches/model/caps.sp").read_text()
    for k, v in {"@NFET@": ncard, "@PFET@": pcard, "@MIMS@": mims, "@MIMMEAS@": meas,
                 "@VS@": f"{vs:.6f}"}.items():
        body = body.replace(k, v)
    _, log = run("caps", body, base, header)
    unit_c = {int(k): float(c) for k, c in re.findall(r"(?m)^mim (\d+) (\S+)", log)}
    if sorted(unit_c) != sorted(units.values()):
        raise BenchError("caps run: a MIM unit's capacitance is missing")

    def c_of(p):
        return unit_c[units[(p["w"], p["l"])]] * float(p.get("m", 1))

    rows = [tuple(map(float, r)) for r in re.findall(r"(?m)^cside (\S+) (\S+) (\S+) (\S+)", log)]
    if len(rows) != 7 * 16:
        raise BenchError(f"caps run: {len(rows)} of {7 * 16} node-capacitance points")
    r = np.array(rows)
    amps = sorted({round(x, 3) for x in r[:, 0]})
    # Y is driven at -0.5 V (AC phase 180 deg): its capacitance is -Im(I_Y)/(omega 0.5 V)
    dev = [[a, float(np.mean(r[np.isclose(r[:, 0], a), 2] - r[np.isclose(r[:, 0], a), 3]) / 2)]
           for a in amps]
    return c_of, dev


def rest_run(base, header, netlist):
    _, log = run("rest", (ROOT / "benches/model/rest.sp").read_text(), base, header, netlist)
    rows = [tuple(map(float, r)) for r in re.findall(r"(?m)^rest (\S+) (\S+) (\S+)", log)]
    pg = re.findall(r"(?m)^pg (\S+)", log)
    if len(rows) != 8 or not pg:
        raise BenchError("rest run: the VRECT table or PG is missing")
    if float(pg[0]) < 0.9 * rows[-1][0]:
        raise BenchError(f"rest run: PG is low ({pg[0]} V) at the end: the switch is open")
    return [[v, -ir, io] for v, ir, io in rows]


def parameters(base, header, netlist, corner):
    text = pathlib.Path(netlist).read_text()
    fets, mims, caps = read_rectifier(text)
    ncard, pcard = device_card(fets["nfet"]), device_card(fets["pfet"])
    coupled = coupling(mims, caps)
    hold = [(a, b, p) for a, b, p in mims if a in PORTS and b in PORTS]
    parent = subckt((ROOT / "cells/tupwell.spice").read_text(), "tupwell")
    reservoir = [(w[1], w[2], params_of(w)) for w in (c.split() for c in parent)
                 if w[0] == "xcr" and any("cap_mim_m3_1" in x for x in w)]
    p = device_runs(base, header, ncard, pcard)
    c_of, dev = cap_runs(base, header, ncard, pcard, coupled, hold, reservoir)
    c_c, wiring = [], []
    for n, c in coupled.items():
        c_c.append(sum(c_of(u[2]) for u in c["units"]) + c["to_pin"])
        wiring.append(c["wiring"])
    w_mean = float(np.mean(wiring))
    p.update(corner=corner, c_c=c_c, c_side=[[a, d + w_mean] for a, d in dev],
             c_hold=float(np.mean([c_of(u[2]) for u in hold])) if hold else 0.0,
             c_r=sum(c_of(u[2]) for u in reservoir),
             rest=rest_run(base, header, netlist), rest_vout=VOUT,
             sources={"devices": str(base / "devices"), "caps": str(base / "caps"),
                      "rest": str(base / "rest"), "coupled_nodes": sorted(coupled),
                      "wiring_f": wiring, "nfet": ncard, "pfet": pcard})
    return p


# ---------------------------------------------------------------- the transistors

def transistor(base, header, netlist, a, emf):
    body = (ROOT / "benches/load.inc").read_text().replace("$ROOT", str(ROOT))
    deck = (f"model: whole IP at {a} V amplitude, VOUT held at {VOUT} V (benches/load.inc)\n"
            f".param vhold={VOUT}\n.control\nlet amp_target = {a}\nlet emf_first = {emf}\n"
            f"let vhold_v = {VOUT}\nlet sign_check = 0\n.endc\n" + body)
    folder, log = run(f"tran_{M.tag(a)}", deck, base, header, netlist)
    p = subprocess.run([sys.executable, "-m", "tupwell.measure", str(folder / "load.raw"),
                        "--vs1", "xdut.vs1", *STAGES.split()], cwd=ROOT, text=True,
                       capture_output=True)
    (folder / "measure.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise BenchError(f"measure failed on {folder}/load.raw: {p.stderr.strip()}")
    fig = dict(re.findall(r"(?m)^(\w+) = (\S+)", p.stdout))
    emf_v = re.findall(r"(?m)^emf_v = (\S+)", log)
    searches = len(re.findall(r"(?m)^search: transient", log))
    if "pce_pct" not in fig or not emf_v:
        raise BenchError(f"no pce_pct or emf_v for {folder}")
    return float(fig["pce_pct"]), fig, emf_v[0], searches


def main():
    try:
        base = pathlib.Path(env("SIGNOFF_DIR")).resolve()
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        corner = env("SIGNOFF_CORNER")
        p = parameters(base, header, netlist, corner)
        (base / "params.json").write_text(json.dumps(p))
        model = M.Model(M.Params(**p))
        print(f"# model parameters ({corner}, block runs in {base}): V_TH n {p['vth_n']:.4f} V, "
              f"p {p['vth_p']:.4f} V; k_T n {p['k_n'] * 1e6:.1f}, p {p['k_p'] * 1e6:.1f} uA/V2; "
              f"C_c {', '.join(f'{c * 1e12:.4f}' for c in p['c_c'])} pF; "
              f"C_side(1.0 V) {np.interp(1.0, *np.array(p['c_side']).T) * 1e15:.2f} fF "
              f"(wiring {np.mean(p['sources']['wiring_f']) * 1e15:.2f} fF); "
              f"C_hold {p['c_hold'] * 1e12:.4f} pF, C_R {p['c_r'] * 1e12:.2f} pF")
        print("# rest of the IP (VRECT V, into VRECT uA, into VOUT uA): " + "; ".join(
            f"{v:.3f} {i * 1e6:.3f} {o * 1e6:.3f}" for v, i, o in p["rest"]))
        models = {}
        for a in AMPS:
            r = model.ip(a, VOUT)
            models[a] = 100 * r.pce
            for line in M.report(r, model):
                print(line)
        errs, scale = [], 1.0
        guesses = EMF_FIRST.get(corner, EMF_FIRST["tt"])
        for a in AMPS:
            # a circuit whose input differs from the design's (a planted fault) moves every
            # amplitude's EMF alike: where the last search ended more than 5 % from its guess,
            # the next guess is scaled by the same factor, so that load.inc's 5 transients suffice
            pce_t, fig, emf, n = transistor(base, header, netlist, a, guesses[a] * scale)
            if abs(float(emf) / (guesses[a] * scale) - 1) > 0.05:
                scale = float(emf) / guesses[a]
            t = M.tag(a)
            print(f"pce_tran_{t} = {pce_t:.4f}")
            print(f"tran_iout_{t}_ua = {float(fig['iout_ua']):.4f}")
            print(f"# transistors at {a} V: EMF {emf} V after {n} transient(s), pin amplitude "
                  f"{fig.get('amp_v')} V, kappa_min {fig.get('kappa_min')}")
            errs.append(abs(models[a] - pce_t))
        if len(errs) != len(AMPS) or not all(math.isfinite(e) for e in errs):
            raise BenchError("a PCE figure is missing")
        print(f"pce_err_pp = {max(errs):.4f}")
    except (BenchError, M.ModelError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
