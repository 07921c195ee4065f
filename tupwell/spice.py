"""Run a plain ngspice deck at one of the project's corners or crossings, outside sign-off.

Used by the design sweeps (make tables, limiter-sweep, monitor-sweep) and the crossings
(make crossings). The corner header includes the kit's combined models the way the sign-off
runs do, so a sweep and a sign-off bench see the same devices.

The three corners are read from the locked signoff/tupwell.limits.toml, so that a design run
cannot drift from the sign-off's corners. The crossings are made from those corners: the
process and temperature of one corner with the passives (res/cap) of another, as the
specification's ranges allow (slow and cold with low passives, fast and hot with high
passives, typical with each end of the passives).

    python3 -m tupwell.spice CORNER DECK [CELL.spice ...] [--out DIR]
prints the deck's output; exits non-zero when ngspice fails or prints an error.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib
from typing import NamedTuple

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tupwell.limits.toml"


class Corner(NamedTuple):
    process: str    # tt ss ff
    temp: float     # C
    rc: str         # res/cap: typical, low or high (sky130 moves both together)
    vdd: float      # V, the nominal output (the IP has no supply pin)


def read_corners(path=LIMITS):
    """{name: Corner} from the [[corner]] tables of a limits file; an error when the file is
    missing or garbled, has no corner, or gives res and cap apart."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    corners = {}
    for c in data.get("corner", []):
        res, cap = c.get("res", "typical"), c.get("cap", "typical")
        if res != cap:
            raise ValueError(f"{path}: corner {c.get('name')}: res {res} and cap {cap} differ")
        if res not in ("typical", "low", "high"):
            raise ValueError(f"{path}: corner {c.get('name')}: res/cap '{res}' unknown")
        corners[c["name"]] = Corner(c["process"], float(c["temp"]), res, float(c["vdd"]))
    if not corners:
        raise ValueError(f"{path}: no [[corner]] table")
    return corners


def crossings(corners):
    """The crossings beside the sign-off's corners, made from them (design-review F4):
    slow and cold with the fast corner's passives, fast and hot with the slow one's, and
    the typical corner with each of the two."""
    try:
        tt, ss, ff = corners["tt"], corners["ss_cold"], corners["ff_hot"]
    except KeyError as e:
        raise ValueError(f"the crossings need corners tt, ss_cold and ff_hot; {e} is missing")
    if ss.rc == ff.rc:
        raise ValueError("ss_cold and ff_hot have the same res/cap: there is nothing to cross")
    return {
        f"ss_cold_rc{ff.rc}": ss._replace(rc=ff.rc),
        f"ff_hot_rc{ss.rc}": ff._replace(rc=ss.rc),
        f"tt_rc{ss.rc}": tt._replace(rc=ss.rc),
        f"tt_rc{ff.rc}": tt._replace(rc=ff.rc),
    }


CORNERS = read_corners()
CROSSINGS = crossings(CORNERS)
ALL = {**CORNERS, **CROSSINGS}


def header(corner):
    proc, temp, rc, vdd = ALL[corner]
    par = {"typical": "nom"}.get(rc, rc)
    c = PDK / "continuous"
    lines = [f"* {corner}: {proc}, {temp} C, res/cap {rc}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {c}/parameters_fet_{proc}.spice",
             f".include {c}/parameters_res_{par}.spice",
             f".include {c}/parameters_cap_{par}.spice"]
    lines += [f".include {c}/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {PDK}/corners/{proc}.spice",
              f".include {PDK}/corners/{proc}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{rc}__cap_{rc}.spice",
              f".include {PDK}/rescap/res_{rc}__cap_{rc}__lin.spice",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def run(corner, deck, cells=(), out=None):
    """Write header + cells + deck body into OUT/run.sp, run ngspice there, return its stdout."""
    deck = pathlib.Path(deck)
    out = pathlib.Path(out or f"build/spice/{deck.stem}/{corner}")
    out.mkdir(parents=True, exist_ok=True)
    root = ROOT
    # first line is the title; $ROOT is the project's root, as under signoff
    body = deck.read_text().replace("$ROOT", str(root)).splitlines()[1:]
    text = header(corner) + "".join(f".include {pathlib.Path(c).resolve()}\n" for c in cells)
    (out / "run.sp").write_text(f"* {deck.name} at {corner}\n" + text + "\n".join(body) + "\n")
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                    "set numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out.resolve()))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, text=True,
                       capture_output=True)
    (out / "run.log").write_text(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines()
           if l.lower().startswith(("error", "fatal")) or "could not find a valid modelname" in l]
    if p.returncode or bad:
        raise RuntimeError(f"ngspice failed on {deck} at {corner} (see {out}/run.log): "
                           + "; ".join(bad[:3]))
    return p.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner", choices=sorted(ALL))
    ap.add_argument("deck")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        sys.stdout.write(run(a.corner, a.deck, a.cells, a.out))
    except RuntimeError as e:
        sys.exit(str(e))


if __name__ == "__main__":
    main()
