"""Layout of the rectifier core (cell `rectifier`, ports RFP RFN VS1 VS2 VRECT VSS), sky130A.

    python3 layout/rectifier.py [--out build/gds/rectifier.gds] [--png doc/rectifier_layout.png]

Three stages in a row, stage 1 at the bottom (VSS -> VS1), stage 3 at the top (VS2 -> VRECT).
Each stage is one horizontal band, mirror-symmetric about x = 0 apart from the inside of each
MOS pair (below): the X half (RFP side) on the left, the Y half (RFN side) on the right, so that
RFP and RFN see equal parasitics. In a band,
from the bottom up:
  - C_h (cap_mim_m3_1 32 x 32 um), bottom plate (met3) on the lower rail, which is also the
    rail strip that the band below lands on; top plate (met4) strapped up to the upper rail;
  - the NMOS pair in its own p-well inside a deep n-well; the n-well ring and its taps on
    VRECT (two met2/met3 feeds, one a side), the p-taps and the shared source on the lower rail;
  - the PMOS pair in an n-well on the upper rail (its taps and shared source), outside the DNW;
  - C_c (cap_mim_m3_1 38.7 x 38.7 um, stages 2 and 3) left and right, bottom plate (met3) on
    the RFP/RFN buses at the outer edges, top plate (met4) on the stage's X/Y.
Each MOS pair shares its source; the pair is drawn point-symmetric so that the two gate
cross-connections (left drain X -> right gate over the top, right drain Y -> left gate under
the bottom) need no crossing. Layers and rules: the kit's KLayout deck (sky130A.lydrc) and
Magic's tech file; contact, poly-contact and MIM geometry as Magic's device generators draw it
(0.29 um source/drain, licon 0.17 um, MIM top plate 0.195 um inside capm, met3 0.2 um around).
Prints the drawn well areas and perimeters that cells/tupwell.spice uses.
"""
import argparse
import pathlib

import gdstk

L = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
     "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
     "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
     "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
     "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.20, 0.20), "via3": (0.20, 0.20)}

# sizes (cells/rect_stage.spice, cells/rectifier.spice)
WN, WP = 2.0, 6.0          # nfet/pfet_01v8_lvt widths, L = 0.35 um
CH, CC = 32.0, 38.7        # C_h and C_c sides (cap_mim_m3_1 w = l)
BAND = 60.0                # stage pitch: C_h (34.7 um with its plates) + NMOS well + PMOS well
YN, YP = 41.61, 54.30      # NMOS and PMOS pair centres: DNW 4.59 um from the n-well (nwell.7 4.5)
XV = 7.5                   # X/Y met2 risers joining the NMOS and PMOS drains, clear of the rings
XPAD = 24.0                # X/Y stack met2 -> met4: its met3 pad 5.4 um from C_c capm (capm.11 1.34)
XR = 19.5                  # VRECT met3 feeds: edge 2.8 um outside C_h's met3, 3.0 from its capm (1.34)
XCC = 30.0                 # inner edge of C_c capm
XBUS = (70.0, 74.0)        # RFP/RFN met3 buses, merged with the C_c bottom plates
XRING, YRING = 80.0, (-6.0, 186.0)   # substrate tap ring (VSS), centre lines


def g(v):
    return round(round(v / 0.005) * 0.005, 3)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        ly, dt = L[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        """Centred array of contact cuts inside the box; returns the array's extent."""
        s, sp = CUT[layer]
        sp = space or sp
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = max(1, int((x1 - x0 + sp + 1e-9) // (s + sp)))
        ny = max(1, int((y1 - y0 + sp + 1e-9) // (s + sp)))
        ax = g((x0 + x1) / 2 - (nx * s + (nx - 1) * sp) / 2)
        ay = g((y0 + y1) / 2 - (ny * s + (ny - 1) * sp) / 2)
        for i in range(nx):
            for j in range(ny):
                xa, ya = ax + i * (s + sp), ay + j * (s + sp)
                self.box(layer, xa, ya, xa + s, ya + s)
        return ax, ay, g(ax + nx * s + (nx - 1) * sp), g(ay + ny * s + (ny - 1) * sp)

    def stack(self, x0, y0, x1, y1, lo, hi):
        """Metal pads met<lo>..met<hi> over the box, via arrays between them (0.1 um inside)."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for m in range(lo, hi + 1):
            self.box(f"met{m}", x0, y0, x1, y1)
        for m in range(lo, hi):
            self.cuts(f"via{m}", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def label(self, text, layer, x, y):
        ly, tt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (g(x), g(y)), layer=ly, texttype=tt))


def pair(lay, cy, w, typ):
    """Two MOS with a shared source at x = 0, point-symmetric: left device drain X gate Y,
    right device drain Y gate X. Left gate contacted below the diffusion, right gate above;
    met1 joins left drain -> right gate over the top, right drain -> left gate under the
    bottom. Drains leave on met2 at y = cy; the source on met2 at x = 0.
    Returns the y of the tap strip's centre (below for NMOS, above for PMOS)."""
    h = w / 2
    lay.box("diff", -0.785, cy - h, 0.785, cy + h)          # 0.29 um S/D beside 0.35 um gates
    lay.box("nsdm" if typ == "n" else "psdm", -0.91, cy - h - 0.125, 0.91, cy + h + 0.125)
    lay.box("lvtn", -0.675, cy - h - 0.18, 0.675, cy + h + 0.18)   # 0.18 um around the gates
    for s in (-1, 1):                                        # s = -1: left gate, contact below
        lay.box("poly", s * 0.495, cy + s * (h + 0.76), s * 0.145, cy - s * (h + 0.13))
        yc = cy + s * (h + 0.585)
        lay.box("licon", s * 0.235, yc - 0.085, s * 0.405, yc + 0.085)
        lay.box("npc", s * 0.135, yc - 0.185, s * 0.505, yc + 0.185)
        lay.box("li", s * 0.235, yc - 0.175, s * 0.405, yc + 0.175)
        lay.box("mcon", s * 0.235, yc - 0.085, s * 0.405, yc + 0.085)
        # gate route: from the opposite drain (x = -s*0.64) to this gate's contact
        lay.box("met1", -s * 0.77, yc - 0.145, s * 0.465, yc + 0.145)
    for x in (-0.64, 0.0, 0.64):                             # S/D contact columns
        cx0, cy0, cx1, cy1 = lay.cuts("licon", x - 0.085, cy - h + 0.06, x + 0.085, cy + h - 0.06)
        lay.box("li", x - 0.085, cy0 - 0.08, x + 0.085, cy1 + 0.08)
        m = lay.cuts("mcon", x - 0.085, cy0, x + 0.085, cy1)
        top = cy + h + 0.73 if x < 0 else m[3] + 0.06        # left drain runs up to its route
        bot = cy - h - 0.73 if x > 0 else m[1] - 0.06        # right drain runs down to its route
        lay.box("met1", x - 0.13, bot, x + 0.13, top)
        for k in (-1, 0, 1):
            lay.box("via1", x - 0.075, cy + 0.32 * k - 0.075, x + 0.075, cy + 0.32 * k + 0.075)
    sgn = -1 if typ == "n" else 1
    tc = cy + sgn * (h + 1.405)                              # body tap strip
    tap(lay, -1.5, tc, 1.5, tc, "psdm" if typ == "n" else "nsdm")
    lay.box("via1", -0.075, tc - 0.075, 0.075, tc + 0.075)  # source to body tap
    return tc


def tap(lay, x0, y0, x1, y1, implant, inset=0.1):
    """Tap strip 0.41 um wide along a horizontal or vertical centre line, licon/li/mcon/met1;
    contacts start `inset` from the ends."""
    hor = abs(y1 - y0) < 1e-9
    d = 0.205
    bx = (x0, y0 - d, x1, y1 + d) if hor else (x0 - d, y0, x1 + d, y1)
    lay.box("tap", *bx)
    lay.box(implant, bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)
    if hor:
        c = lay.cuts("licon", x0 + inset, y0 - 0.085, x1 - inset, y0 + 0.085)
        lay.box("li", c[0] - 0.08, c[1], c[2] + 0.08, c[3])
        m = lay.cuts("mcon", c[0], c[1], c[2], c[3])
        lay.box("met1", m[0] - 0.06, y0 - 0.145, m[2] + 0.06, y0 + 0.145)
    else:
        c = lay.cuts("licon", x0 - 0.085, y0 + inset, x0 + 0.085, y1 - inset)
        lay.box("li", c[0], c[1] - 0.08, c[2], c[3] + 0.08)
        m = lay.cuts("mcon", c[0], c[1], c[2], c[3])
        lay.box("met1", x0 - 0.145, m[1] - 0.06, x0 + 0.145, m[3] + 0.06)


def ring(lay, x0, y0, x1, y1, implant):
    """Closed tap ring on the centre-line box (x0, y0, x1, y1)."""
    tap(lay, x0 - 0.205, y0, x1 + 0.205, y0, implant, inset=0.6)   # corners kept clear
    tap(lay, x0 - 0.205, y1, x1 + 0.205, y1, implant, inset=0.6)
    tap(lay, x0, y0, x0, y1, implant, inset=0.4)
    tap(lay, x1, y0, x1, y1, implant, inset=0.4)
    for (a, b, c, d) in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        lay.box("li", a - 0.085, b - 0.085, c + 0.085, d + 0.085)
        lay.box("met1", a - 0.145, b - 0.145, c + 0.145, d + 0.145)


def mim(lay, x0, y0, w, l, via_space=0.6):
    """cap_mim_m3_1 unit: capm w x l, met3 bottom plate 0.2 um around, met4 top plate 0.195 um
    inside, via3 0.3 um inside capm (Magic's generator; sparser via3 array)."""
    lay.box("capm", x0, y0, x0 + w, y0 + l)
    lay.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    lay.box("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    lay.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, space=via_space)


def isolation(lay, yn, wells):
    """The NMOS pair's own p-well: a deep n-well with its n-well ring and ring taps on VRECT,
    fed from the VRECT met3 lines at +-XR on met2, one feed a side."""
    px0, py0, px1, py1 = -2.5, yn - WN / 2 - 2.11, 2.5, yn + WN / 2 + 1.3   # p-well (inside ring)
    lay.box("dnwell", px0 - 1.5, py0 - 1.5, px1 + 1.5, py1 + 1.5)
    for (a, b, c, d) in ((px0 - 2, py0 - 2, px1 + 2, py0), (px0 - 2, py1, px1 + 2, py1 + 2),
                         (px0 - 2, py0, px0, py1), (px1, py0, px1 + 2, py1)):
        lay.box("nwell", a, b, c, d)
    ring(lay, px0 - 1.0, py0 - 1.0, px1 + 1.0, py1 + 1.0, "nsdm")
    wells["pwell"].append((px1 - px0, py1 - py0))
    wells["dnwell"].append((px1 - px0 + 3, py1 - py0 + 3))
    wells["ring_outer"].append((px1 - px0 + 4, py1 - py0 + 4))
    yr = py0 - 1.0                                           # ring bottom, centre line
    for s in (-1, 1):                                        # VRECT feeds, one a side
        lay.box("met1", s * 3.34, yr - 0.16, s * 3.66, yr + 0.16)
        lay.box("via1", s * 3.425, yr - 0.075, s * 3.575, yr + 0.075)
        lay.box("met2", s * 3.34, yr - 0.16, s * (XR + 0.3), yr + 0.16)
        lay.box("met2", s * (XR - 0.3), yr - 0.3, s * (XR + 0.3), yr + 0.3)
        lay.box("via2", s * (XR - 0.1), yr - 0.1, s * (XR + 0.1), yr + 0.1)


def stage(lay, k, wells):
    """Band k (0, 1, 2): stage k+1 from rail k (VSS, VS1, VS2) to rail k+1 (VS1, VS2, VRECT)."""
    yb = k * BAND
    yn, yp = yb + YN, yb + YP
    # C_h: bottom plate (met3) on the lower rail strip, top plate (met4) strapped up
    mim(lay, -CH / 2, yb + 2.5, CH, CH)
    lay.box("met3", -CH / 2 - 0.2, yb - 1.0, CH / 2 + 0.2, yb + 2.3)     # lower rail strip
    lay.box("met3", -1.0, yb + CH + 2.6, 1.0, yb + 36.3)                 # up to the NMOS source
    lay.box("met4", -1.0, yb + CH + 2.0, 1.0, yb + BAND - 0.1)           # strap to upper rail
    lay.cuts("via3", -0.9, yb + BAND - 0.8, 0.9, yb + BAND - 0.2)
    # NMOS pair in its p-well over a deep n-well; ring on VRECT
    tcn = pair(lay, yn, WN, "n")
    isolation(lay, yn, wells)
    # NMOS source + p-tap down to the lower rail (C_h bottom plate), via2 at the bottom
    lay.box("met2", -0.16, yb + 35.65, 0.16, yn + 0.48)
    lay.box("via2", -0.1, yb + 35.75, 0.1, yb + 35.95)
    # PMOS pair in an n-well on the upper rail
    tcp = pair(lay, yp, WP, "p")
    nw = (-2.5, yp - WP / 2 - 1.3, 2.5, tcp + 0.205 + 0.4)
    lay.box("nwell", *nw)
    wells["nwell"].append((nw[2] - nw[0], nw[3] - nw[1]))
    lay.box("met2", -0.16, yp - 0.48, 0.16, yb + BAND - 0.1)
    lay.box("via2", -0.1, yb + BAND - 0.6, 0.1, yb + BAND - 0.4)
    # X (left) and Y (right): drains on met2, risers at +-XV, out to C_c or to the pin buses
    for s in (-1, 1):
        for y in (yn, yp):
            lay.box("met2", s * 0.48, y - 0.48, s * (XV + 0.25), y + 0.48)
        lay.box("met2", s * (XV - 0.25), yn - 0.48, s * (XV + 0.25), yp + 0.48)
        if k == 0:   # stage 1 is DC-coupled: X = RFP, Y = RFN
            lay.box("met2", s * XV, yn - 0.48, s * (XBUS[1] - 0.2), yn + 0.48)
            lay.cuts("via2", s * (XBUS[0] + 0.2), yn - 0.38, s * (XBUS[1] - 0.3), yn + 0.38)
        else:        # C_c: top plate (met4) on X/Y, bottom plate (met3) on the bus
            lay.box("met2", s * XV, yn - 0.48, s * (XPAD + 0.6), yn + 0.48)
            lay.stack(s * (XPAD - 0.6), yn - 0.6, s * (XPAD + 0.6), yn + 0.6, 2, 4)
            x0 = -XCC - CC if s < 0 else XCC
            cy0 = yb + 31.0 - CC / 2
            mim(lay, x0, cy0, CC, CC)
            lay.box("met4", s * XPAD, yn - 0.6, s * (XCC + 1.0), yn + 0.6)
            lay.box("met3", s * (XCC + CC), cy0 - 0.2, s * (XBUS[0] + 0.5), cy0 + CC + 0.2)
            name = ("X" if s < 0 else "Y") + str(k + 1)
            lay.label(name, "met4", s * (XPAD + 3.0), yn)
    return yn


def build():
    lay = Layout("rectifier")
    wells = {"pwell": [], "dnwell": [], "ring_outer": [], "nwell": []}
    yn = [stage(lay, k, wells) for k in range(3)]
    top = 3 * BAND
    # VRECT: top rail strip and the two ring feeds
    lay.box("met3", -XR - 0.5, top - 1.0, XR + 0.5, top + 1.0)
    for s in (-1, 1):
        lay.box("met3", s * (XR - 0.5), yn[0] - WN / 2 - 4.6, s * (XR + 0.5), top + 1.0)
    # RFP / RFN buses
    for s in (-1, 1):
        lay.box("met3", s * XBUS[0], yn[0] - 1.0, s * XBUS[1], 2 * BAND + 31.0 + CC / 2 + 0.2)
    # substrate tap ring on VSS, joined to stage 1's lower rail
    ring(lay, -XRING, YRING[0], XRING, YRING[1], "psdm")
    lay.box("met2", -3.0, YRING[0] - 0.3, 3.0, -0.2)
    lay.cuts("via1", -2.9, YRING[0] - 0.1, 2.9, YRING[0] + 0.1)
    lay.cuts("via2", -2.9, -0.9, 2.9, -0.3)
    # ports, on metal in the top cell
    lay.label("RFP", "met3", -sum(XBUS) / 2, yn[0])
    lay.label("RFN", "met3", sum(XBUS) / 2, yn[0])
    lay.label("VSS", "met1", 0.0, YRING[0])
    lay.label("VS1", "met3", 8.0, BAND - 0.5)
    lay.label("VS2", "met3", 8.0, 2 * BAND - 0.5)
    lay.label("VRECT", "met3", 8.0, top)
    return lay, wells


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/rectifier.gds")
    ap.add_argument("--png", help="also render the layout to this PNG (matplotlib)")
    a = ap.parse_args()
    lay, wells = build()
    lib = gdstk.Library("rectifier", unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print("drawn wells, one line each per stage 1, 2, 3 (area um2, perimeter um):")
    for key, what in (("pwell", "p-well inside the DNW ring (pw2dn: p-well to DNW)"),
                      ("dnwell", "deep n-well"),
                      ("ring_outer", "DNW + n-well ring outline (VRECT n-region to substrate)"),
                      ("nwell", "PMOS n-well (on the stage's upper rail)")):
        for i, (w, h) in enumerate(wells[key]):
            print(f"  {key:10s} stage {i + 1}: area {w * h:8.2f} perim {2 * (w + h):7.2f}"
                  f"   {w:.2f} x {h:.2f}  {what}")
    if a.png:
        render(lay.cell, a.png)


def render(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon
    colors = {(64, 18): "#ffe0b0", (64, 20): "#c8e6c9", (65, 20): "#4caf50", (65, 44): "#8bc34a",
              (66, 20): "#e53935", (68, 20): "#1e88e5", (69, 20): "#8e24aa", (70, 20): "#00acc1",
              (89, 44): "#ff7043", (71, 20): "#6d4c41"}
    order = [(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20),
             (89, 44), (71, 20)]
    fig, ax = plt.subplots(figsize=(6, 7), dpi=110)
    for key in order:
        for p in cell.polygons:
            if (p.layer, p.datatype) == key:
                ax.add_patch(Polygon(p.points, closed=True, fc=colors[key], ec="none",
                                     alpha=0.35 if key in ((70, 20), (71, 20), (89, 44)) else 0.8))
    for lb in cell.labels:
        ax.text(*lb.origin, lb.text, fontsize=6, ha="center", va="center")
    ax.set_aspect("equal")
    ax.autoscale_view()
    ax.set_xlabel("um")
    ax.set_title("rectifier core (build/gds/rectifier.gds)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    main()
