"""Run a plain ngspice deck at one of the project's corners, outside sign-off.

Used by the design sweeps (make tables, limiter-sweep, monitor-sweep). The corner header
includes the kit's combined models the way the sign-off runs do, so a sweep and a sign-off
bench see the same devices.

    python3 -m tupwell.spice CORNER DECK [CELL.spice ...] [--out DIR]
prints the deck's output; exits non-zero when ngspice fails or prints an error.
"""
import argparse
import os
import pathlib
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: (process, temperature C, res/cap) as in signoff/tupwell.limits.toml
CORNERS = {
    "tt": ("tt", 27, "typical"),
    "ss_cold": ("ss", 0, "high"),
    "ff_hot": ("ff", 70, "low"),
}


def header(corner):
    proc, temp, rc = CORNERS[corner]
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
              f".temp {temp}", ".param vdd=1.5"]
    return "\n".join(lines) + "\n"


def run(corner, deck, cells=(), out=None):
    """Write header + cells + deck body into OUT/run.sp, run ngspice there, return its stdout."""
    deck = pathlib.Path(deck)
    out = pathlib.Path(out or f"build/spice/{deck.stem}/{corner}")
    out.mkdir(parents=True, exist_ok=True)
    root = pathlib.Path(__file__).resolve().parent.parent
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
    ap.add_argument("corner", choices=sorted(CORNERS))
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
