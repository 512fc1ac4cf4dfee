# ============================================================================
# dvbe_core.py  Drawing of the dVBE core from the kit's PCells
# ============================================================================

import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYER = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal5": (67, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0)}
TEXT  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dvbe_core")
variants = {}


def pcell(name, x, y, mirror=False, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(variants[key].cell_index(), trans))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def via(bottom, top_layer, x, y):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=top_layer)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))


def track(layer, x1, x2, y, width=0.6):
    rect(layer, min(x1, x2) - 0.35, y - width / 2, max(x1, x2) + 0.35, y + width / 2)


def riser(layer, x, y1, y2, width=0.6):
    rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def ptap(x1, x2, y):
    pcell("ptap1", x1, y - 0.5, w=f"{x2 - x1:.2f}u", l="1u")


# ----------------------------------------------------------------------------
# Floor plan, in um
# ----------------------------------------------------------------------------

R2_UNITS = 45       # R1 is three units
R_UNITS  = R2_UNITS + 6
R_PITCH  = 3.6      # rppd units, 2.6 um wide
R_LENGTH = 270.0
Y_PIN    = 275.0    # r1, r3 and r2t
Y_R1A    = 273.0    # tracks over and under the resistors
Y_R1B    = -3.0
Y_VB0    = -5.0
Y_RSUB   = -8.0
Y_BJT    = -16.0    # bipolar row
Y_VBE    = -11.5    # Q3 track over the row
Y_BSUB   = -21.0
Y_E1     = -24.0
Y_E2     = -25.5
Y_SINK   = -31.0    # sink row, 1 um halves of 12 um length
S_PITCH  = 13.5
S_SOURCE = 0.15     # terminals of the 1u/12u PCell from its origin
S_GATE   = 6.34
S_DRAIN  = 12.53
S_WIDTH  = 12.68
Y_NS     = [-35.0, -36.5, -38.0, -39.5]
Y_NREF   = -41.0
Y_CASC   = -51.0    # cascode row, 8 um by 1 um
C_PITCH  = 2.5
X_CASC   = 54.5
Y_CSUB   = -54.0
X_SPINE  = -4.0     # vssa
X_IBU    = -2.0
X_LEFT   = -4.5

# ----------------------------------------------------------------------------
# Unit resistors
# ----------------------------------------------------------------------------
# The row holds R2, R1, R1/3 and a dummy at each end. R1 sits at the middle
# unit and a quarter of the row to each side, R1/3 next to the middle, and R2
# fills the rest as one serpentine.

MIDDLE   = (R_UNITS - 1) // 2
SPREAD   = (R_UNITS - 1) // 4
R1_UNITS = [MIDDLE - SPREAD, MIDDLE, MIDDLE + SPREAD]
R3_UNIT  = MIDDLE + 1
r2_units = [n for n in range(1, R_UNITS - 1) if n not in R1_UNITS + [R3_UNIT]]


def rx(n):
    return n * R_PITCH


def head(n, side):
    return (rx(n) + 1.3, -0.9 if side == "bottom" else R_LENGTH + 0.9)


def stub(n, side, y_end, layer="Metal3"):
    x, y = head(n, side)
    riser("Metal1", x, y, y_end, width=1.0)
    if layer != "Metal1":
        via("Metal1", layer, x, y_end)


for n in range(R_UNITS):
    pcell("rppd", rx(n), 0, w="2.6u", l="270u")
    rect("Metal1", rx(n) + 0.02, -1.43, rx(n) + 2.58, -0.13)
    rect("Metal1", rx(n) + 0.02, R_LENGTH + 0.13, rx(n) + 2.58, R_LENGTH + 1.43)

# R2 serpentine, joined at the bottom after even units and at the top after odd
for k, (a, b) in enumerate(zip(r2_units, r2_units[1:])):
    side = "bottom" if k % 2 == 0 else "top"
    (xa, y), (xb, _) = head(a, side), head(b, side)
    if b == a + 1:
        rect("Metal1", xa, y - 0.5, xb, y + 0.5)
    else:
        via("Metal1", "Metal2", xa, y)
        via("Metal1", "Metal2", xb, y)
        track("Metal2", xa, xb, y)

# R1 and R1/3, on Metal1 stubs under the jumps
stub(R1_UNITS[0], "top", Y_R1A)
stub(R1_UNITS[1], "top", Y_R1A)
track("Metal3", head(R1_UNITS[0], "top")[0], head(R1_UNITS[1], "top")[0], Y_R1A)
stub(R1_UNITS[1], "bottom", Y_R1B)
stub(R1_UNITS[2], "bottom", Y_R1B)
track("Metal3", head(R1_UNITS[1], "bottom")[0], head(R1_UNITS[2], "bottom")[0], Y_R1B)
stub(R1_UNITS[0], "bottom", Y_VB0)
stub(R3_UNIT, "bottom", Y_VB0)

for n, name in [(R1_UNITS[2], "r1"), (R3_UNIT, "r3"), (r2_units[0], "r2t")]:
    stub(n, "top", Y_PIN, layer="Metal1")
    label("Metal1", name, head(n, "top")[0], Y_PIN)

# R2 foot and dummies to vssa; each dummy is shorted by Metal2 along its body.
# An even R2 ends at the top, so its foot joins the right dummy there and
# reaches vssa through the dummy's Metal2.
if len(r2_units) % 2:
    stub(r2_units[-1], "bottom", Y_RSUB, layer="Metal1")
else:
    (xa, y), (xb, _) = head(r2_units[-1], "top"), head(R_UNITS - 1, "top")
    rect("Metal1", xa, y - 0.5, xb, y + 0.5)
for n in (0, R_UNITS - 1):
    x, y_bottom = head(n, "bottom")
    y_top = head(n, "top")[1]
    via("Metal1", "Metal2", x, y_bottom)
    via("Metal1", "Metal2", x, y_top)
    riser("Metal2", x, y_bottom, y_top)
    stub(n, "bottom", Y_RSUB, layer="Metal1")
ptap(X_LEFT, rx(R_UNITS), Y_RSUB)

# ----------------------------------------------------------------------------
# Bipolar row
# ----------------------------------------------------------------------------
# Dummy, Q3a, Q3b, Q1, Q2, Q3c, Q3d, Q_CAL, dummy. Collector strip on top,
# base strip below, emitter on Metal2 in the middle. Q3's halves flank the
# pair, so that Q1 and Q2 see the same neighbours and Q3 shares their centroid.

X_BJT = {"dummy_left":   60.0,
         "q3a":          67.5,
         "q3b":          75.0,
         "q1":           82.5,
         "q2":           90.0,
         "q3c":          97.5,
         "q3d":         105.0,
         "qcal":        112.5,
         "dummy_right": 125.55}
Q3_PAIRS = [("q3a", "q3b"), ("q3c", "q3d")]
for name, x in X_BJT.items():
    pcell("npn13G2", x, Y_BJT, Nx=4 if name == "qcal" else 1)


# collector, base and perhaps emitter tied at the left
def strap(x, y, emitter=False):
    rect("Metal1", x - 2.0, y - 1.26, x - 1.6, y + 1.25)
    rect("Metal1", x - 2.0, y + 1.01, x - 0.9, y + 1.25)
    rect("Metal1", x - 2.0, y - 1.26, x - 0.9, y - 1.02)
    if emitter:
        rect("Metal1", x - 2.0, y - 0.2, x - 0.3, y + 0.2)


for name in ("dummy_left", "dummy_right"):
    x = X_BJT[name]
    strap(x, Y_BJT, emitter=True)
    riser("Metal1", x, Y_BJT - 1.1, Y_BSUB)

strap(X_BJT["qcal"], Y_BJT)
label("Metal1", "cal_b", X_BJT["qcal"] - 1.8, Y_BJT)
rect("Metal2", X_BJT["qcal"] + 2.4, Y_BJT - 0.3, X_BJT["qcal"] + 3.1, Y_BJT + 0.3)
label("Metal2", "cal_e", X_BJT["qcal"] + 2.75, Y_BJT)

# Q3 pairs on Metal1, joined over Q1 and Q2 on Metal3
for a, b in Q3_PAIRS:
    xa, xb = X_BJT[a], X_BJT[b]
    strap(xa, Y_BJT)
    strap(xb, Y_BJT)
    rect("Metal1", xa - 2.0, Y_BJT + 1.01, xb - 0.9, Y_BJT + 1.25)
    x_middle = (xa + xb) / 2
    riser("Metal1", x_middle, Y_BJT + 1.01, Y_VBE, width=0.4)
    via("Metal1", "Metal3", x_middle, Y_VBE)
    for x in (xa, xb):
        riser("Metal2", x, Y_BJT, Y_BSUB)
        via("Metal1", "Metal2", x, Y_BSUB)
track("Metal3", sum(X_BJT[name] for name in Q3_PAIRS[0]) / 2,
      sum(X_BJT[name] for name in Q3_PAIRS[1]) / 2, Y_VBE)
label("Metal1", "vbe", X_BJT["q3a"] - 1.8, Y_BJT)
ptap(X_LEFT, X_BJT["dummy_right"] + 4.0, Y_BSUB)

# Q1 and Q2: collectors to vb0, bases out, emitters to the capacitor
for name, base, y_emitter in [("q1", "b1", Y_E1), ("q2", "b2", Y_E2)]:
    x = X_BJT[name]
    rect("Metal1", x - 0.35, Y_BJT + 1.01, x + 0.35, Y_BJT + 1.95)
    via("Metal1", "Metal2", x, Y_BJT + 1.63)
    riser("Metal2", x, Y_BJT + 1.63, Y_VB0)
    via("Metal2", "Metal3", x, Y_VB0)
    rect("Metal1", x - 0.3, Y_BJT - 2.4, x + 0.3, Y_BJT - 1.02)
    label("Metal1", base, x, Y_BJT - 2.0)
    riser("Metal2", x, Y_BJT, y_emitter)
    via("Metal2", "Metal3", x, y_emitter)
track("Metal3", head(R1_UNITS[0], "bottom")[0], head(R3_UNIT, "bottom")[0], Y_VB0)
label("Metal3", "vb0", X_BJT["q1"], Y_VB0)

# ----------------------------------------------------------------------------
# Emitter capacitor
# ----------------------------------------------------------------------------
# The top plate (e1) is TopMetal1 and the bottom plate (e2) Metal5. Both are
# reached beside the plate, since a stack through the plate would short them.

X_CAP, Y_CAP = 142.0, -56.0
pcell("cmim", X_CAP, Y_CAP, w="36u", l="36u")
X_E1, X_E2 = 137.0, 139.5
track("Metal3", X_BJT["q1"], X_E1, Y_E1)
track("Metal3", X_BJT["q2"], X_E2, Y_E2)
via("Metal3", "TopMetal1", X_E1, Y_E1)
rect("TopMetal1", X_E1 - 0.9, Y_E1 - 0.9, X_CAP + 1.5, Y_E1 + 0.9)
via("Metal3", "Metal5", X_E2, Y_E2)
rect("Metal5", X_E2 - 0.35, Y_E2 - 0.3, X_CAP, Y_E2 + 0.3)
label("Metal3", "e1", X_E1 - 10.0, Y_E1)
label("Metal3", "e2", X_E2 - 10.0, Y_E2)

# ----------------------------------------------------------------------------
# Unit sinks
# ----------------------------------------------------------------------------
# Each 2 um device is drawn as two 1 um halves, XMref at the ends and the sinks
# in 0 1 2 3 3 2 1 0, so that all five share one centroid. The right half is
# mirrored. Drains go down on Metal2 to their tracks.

SINK_ORDER = ["ref", 0, 1, 2, 3, 3, 2, 1, 0, "ref"]
drains, sources = {}, {}
for slot, unit in enumerate(SINK_ORDER):
    mirror = slot >= len(SINK_ORDER) // 2
    x0 = slot * S_PITCH + (S_WIDTH if mirror else 0.0)
    side = -1 if mirror else 1
    pcell("nmosHV", x0, Y_SINK, mirror=mirror, w="1u", l="12u")
    source, drain, gate = x0 + side * S_SOURCE, x0 + side * S_DRAIN, x0 + side * S_GATE
    rect("GatPoly", gate - 0.32, Y_SINK + 1.0, gate + 0.32, Y_SINK + 2.2)
    via("GatPoly", "Metal1", gate, Y_SINK + 2.2)
    riser("Metal1", source, Y_SINK - 2.0, Y_SINK + 0.5, width=0.3)
    via("Metal1", "Metal2", drain, Y_SINK + 0.5)
    drains.setdefault(unit, []).append(drain)
rect("ThickGateOx", -0.27, Y_SINK - 0.52, len(SINK_ORDER) * S_PITCH, Y_SINK + 2.6)
track("Metal1", X_IBU, (len(SINK_ORDER) - 1) * S_PITCH + S_GATE, Y_SINK + 2.2, width=0.5)
label("Metal1", "ibu", X_IBU, Y_SINK + 2.2)
ptap(X_LEFT, len(SINK_ORDER) * S_PITCH + 0.5, Y_SINK - 2.0)

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------

CASC_ORDER = [0, 1, "ref", 2, 3]
for slot, unit in enumerate(CASC_ORDER):
    x0 = X_CASC + slot * C_PITCH
    pcell("nmosHV", x0, Y_CASC, w="8u", l="1u")
    rect("GatPoly", x0 + 0.52, Y_CASC - 1.2, x0 + 1.16, Y_CASC)
    via("GatPoly", "Metal1", x0 + 0.84, Y_CASC - 1.2)
    via("Metal1", "Metal2", x0 + 0.15, Y_CASC + 7.5)
    sources[unit] = x0 + 0.15
    if unit == "ref":
        riser("Metal1", x0 + 1.53, Y_CASC - 1.45, Y_CASC + 0.5, width=0.3)
    else:
        label("Metal1", f"u{unit}", x0 + 1.53, Y_CASC + 4.0)
rect("ThickGateOx", X_CASC - 0.27, Y_CASC - 1.8, X_CASC + 4 * C_PITCH + 1.95, Y_CASC + 8.52)
track("Metal1", X_IBU, X_CASC + 4 * C_PITCH + 0.84, Y_CASC - 1.2, width=0.5)
ptap(X_LEFT, X_CASC + 5 * C_PITCH, Y_CSUB)

# sink to cascode tracks
for unit, y in [(0, Y_NS[0]), (1, Y_NS[1]), (2, Y_NS[2]), (3, Y_NS[3]), ("ref", Y_NREF)]:
    for x, y_device in [(x, Y_SINK + 0.5) for x in drains[unit]] + [(sources[unit], Y_CASC + 7.5)]:
        riser("Metal2", x, y_device, y)
        via("Metal2", "Metal3", x, y)
    track("Metal3", min(drains[unit] + [sources[unit]]), max(drains[unit] + [sources[unit]]), y)

# ibu between the rows, and the vssa spine
via("Metal1", "Metal2", X_IBU, Y_SINK + 2.2)
via("Metal1", "Metal2", X_IBU, Y_CASC - 1.2)
riser("Metal2", X_IBU, Y_SINK + 2.2, Y_CASC - 1.2)
for y in (Y_RSUB, Y_BSUB, Y_SINK - 2.0, Y_CSUB):
    via("Metal1", "Metal2", X_SPINE, y)
riser("Metal2", X_SPINE, Y_RSUB, Y_CSUB)
label("Metal1", "vssa", X_SPINE, Y_BSUB)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 1000)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dvbe_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    if len(sys.argv) > 2:
        render(out, sys.argv[2])
