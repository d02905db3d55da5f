#!/usr/bin/env python3
"""Draws rload in Magic from the kit's generators and writes build/layout/rload.gds.

Run with a Python that has the klayout module ($PYTHON_EXE), from the project's root.
"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db

# varactor units per bit and per arm, bit 0 first
UNITS = [2, 4, 8, 16, 32]

OUT = pathlib.Path("build/layout")
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RCFILE = PDK / "libs.tech/magic/ihp-sg13g2.magicrc"

# varactor generator geometry (w 0.75, l 0.18, one gate contact at the outer end)
PITCH = 0.56
SEG_GAP = 0.30
PAD = 0.89, 1.05
DUMMY_FINGERS = 2

# rows, measured outward from the centre line
ROW = 2.60
STUB = 0.25
STRAP = 4.0
CTRL_BAR = 0.35, 0.65
RF_GAP = 1.64
RF_PAD = 1.64
TIE = 0.80

# control buses
BUS_STEP = 0.70

commands = []


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def paint(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    commands.append(f"box {x1}um {y1}um {x2}um {y2}um")
    commands.append(f"paint {layer}")


def arm_paint(layer, side, x1, x2, y1, y2):
    """Paints a box of row p (side +1), or its mirror in row n (side -1)."""
    paint(layer, x1, side * y1, x2, side * y2)


def pin(name, layer, x, y):
    x, y = snap(x), snap(y)
    commands.append(f"box {x}um {y}um {x}um {y}um")
    commands.append(f"label {name} c {layer}")
    commands.append("select area label")
    commands.append("port make")
    commands.append("select clear")


def place(name, device, params, llx, lly):
    commands.append("box 0 0 0 0")
    args = " ".join(f"{key} {value}" for key, value in params.items())
    commands.append(f"magic::gencell sg13g2::{device} {name} {args}")
    commands.append(f"select cell {name}")
    commands.append(f"move to {snap(llx)}um {snap(lly)}um")
    commands.append("select clear")


def device_width(nf):
    return 0.30 + PITCH * nf


def varactor(name, nf, llx, side):
    lly = ROW - 0.18 if side > 0 else -ROW - 1.12
    place(name, "sg13_lv_nmos",
          dict(w=0.75, l=0.18, nf=nf, m=1, guard=0, conn_gates=0, viagate=0, viasrc=0,
               viadrn=0, topc=int(side > 0), botc=int(side < 0), full_metal=1),
          llx, lly)


def fingers(nf, llx):
    return [llx + 0.43 + PITCH * i for i in range(nf)]


def strips(nf, llx):
    return [llx + 0.15 + PITCH * j for j in range(nf + 1)]


def via_stack(x, y, bottom, top):
    """Single-cut stack between two metals, on pads of the minimum metal area."""
    for level in range(bottom, top):
        paint(f"m{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        paint(f"m{level + 1}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        paint(f"via{level}", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# placement of one row
# every bit is split into a left and a right segment of equal size, the largest bits outside
# and the lsb in the middle; row n is the mirror image of row p
half = [(bit, UNITS[bit] // 2) for bit in reversed(range(len(UNITS)))]
slots = half + list(reversed(half))
widths = [device_width(count) for _, count in slots]
dummy_width = device_width(DUMMY_FINGERS)
total = sum(widths) + SEG_GAP * (len(widths) + 1) + 2 * dummy_width
x = -total / 2
XA = x
dummies = [x]
x += dummy_width + SEG_GAP
origins = []
for width in widths:
    origins.append(x)
    x += width + SEG_GAP
dummies.append(x)
XB = x + dummy_width
centres = [llx + width / 2 for llx, width in zip(origins, widths)]

all_fingers = []
for (bit, count), llx in zip(slots, origins):
    all_fingers += fingers(count, llx)
FIRST, LAST = min(all_fingers), max(all_fingers)
SX1, SX2 = FIRST - 0.13, LAST + 0.13
S1 = ROW + PAD[1] + STUB
S2 = S1 + STRAP

# varactor rows
# the gate is contacted at the outer end only, so that the tank metal stays on the outer
# side and the control diffusions are collected on the inner side, towards the centre line
for side, arm in ((+1, "p"), (-1, "n")):
    for index, ((bit, count), llx) in enumerate(zip(slots, origins)):
        varactor(f"v{arm}{index}_b{bit}", count, llx, side)
        for xf in fingers(count, llx):
            arm_paint("m1", side, xf - 0.13, xf + 0.13, ROW + PAD[0], S1 + 0.05)
        edge = strips(count, llx)
        for xs in edge:
            arm_paint("m1", side, xs - 0.13, xs + 0.13, ROW + 0.07, ROW - CTRL_BAR[0])
        arm_paint("m1", side, edge[0] - 0.13, edge[-1] + 0.13, ROW - CTRL_BAR[0], ROW - CTRL_BAR[1])
        xc = centres[index]
        arm_paint("m2", side, xc - 0.15, xc + 0.15, ROW - 0.25, 0.0)
        arm_paint("via1", side, xc - 0.1, xc + 0.1, ROW - 0.6, ROW - 0.4)
    for end, llx in enumerate(dummies):
        varactor(f"d{arm}{end}", DUMMY_FINGERS, llx, side)
        arm_paint("m1", side, llx + 0.02, llx + dummy_width - 0.02, ROW + 0.07, ROW + PAD[1])
        xt = XA - TIE if end == 0 else XB + TIE
        arm_paint("m1", side, xt, llx + dummy_width / 2, ROW + 0.20, ROW + 0.60)

# tank straps
# one wall of metal1 to metal5 over the gate contacts, under a TopMetal1 strap of the same
# outline; via1 stops short of the equalizing resistor's own contacts
for side in (+1, -1):
    arm_paint("m1", side, SX1, SX2, S1, S2)
    arm_paint("via1", side, SX1, SX2, S1, S2 - 0.35)
    for level in (2, 3, 4):
        arm_paint(f"via{level}", side, SX1, SX2, S1, S2)
    arm_paint("via5", side, SX1 + 0.32, SX2 - 0.32, S1 + 0.32, S2 - 0.32)
    arm_paint("m6", side, SX1, SX2, S1, S2)

# equalizing resistors and rf pins
# the tank head of each rppd merges into its strap, the rf head rises to a TopMetal1 pad one
# TopMetal1 space beyond the strap
RES_W = 20.0
for side, arm in ((+1, "p"), (-1, "n")):
    low = S2 - 0.20 if side > 0 else -(S2 - 0.20) - 1.36
    place(f"xreq_{arm}", "rppd", dict(w=RES_W, l=0.5, guard=0, bar=0, m=1, nx=1),
          -RES_W / 2, low)
    head = S2 - 0.20 + 0.985
    pad1, pad2 = S2 + RF_GAP, S2 + RF_GAP + RF_PAD
    arm_paint("m2", side, -RES_W / 2, RES_W / 2, head, pad2)
    for level in (2, 3, 4):
        arm_paint(f"via{level}", side, -RES_W / 2, RES_W / 2, pad1, pad2)
    arm_paint("via5", side, -RES_W / 2 + 0.32, RES_W / 2 - 0.32, pad1 + 0.32, pad2 - 0.32)
    arm_paint("m6", side, -RES_W / 2, RES_W / 2, pad1, pad2)
    pin(f"rf_{arm}", "m6", 0.0, side * (pad1 + pad2) / 2)
    pin(f"tank_{arm}", "m6", 0.0, side * (S1 + S2) / 2)

# control buses
# each segment's control bar drops on metal2 to the centre line and meets its mirror in
# row n there, so the rf current of one arm closes into the other through a short column
BUS = {bit: (bit - 2) * BUS_STEP for bit in range(len(UNITS))}
XD = XA - 10.5
YD = 10.0
drivers = [XD + step for step in (-6.0, -3.0, 0.0, 3.0, 6.0)]
outputs = [xi - 0.255 for xi in drivers]
for bit in range(len(UNITS)):
    columns = [xc for (b, _), xc in zip(slots, centres) if b == bit]
    for xc in columns:
        paint("via2", xc - 0.1, BUS[bit] - 0.1, xc + 0.1, BUS[bit] + 0.1)
    paint("m3", outputs[bit] - 0.2, BUS[bit] - 0.15, max(columns) + 0.2, BUS[bit] + 0.15)

# substrate ties
# a tie at each row end holds the dummies, and a tie along the centre line keeps every
# varactor within the latch-up distance and joins the far tie to the drivers' vss rail
for xt in (XA - TIE, XB + TIE):
    paint("psd", xt - 0.30, -ROW - 1.0, xt + 0.30, ROW + 1.0)
    paint("psc", xt - 0.16, -ROW - 0.9, xt + 0.16, ROW + 0.9)
    paint("m1", xt - 0.25, -ROW - 1.0, xt + 0.25, ROW + 1.0)
paint("psd", XA - TIE, -0.40, XB + TIE, 0.40)
paint("psc", XA - TIE + 0.1, -0.25, XB + TIE - 0.1, 0.25)
paint("m1", XA - TIE, -0.30, XB + TIE, 0.30)
paint("m1", XA - TIE - 0.25, YD - 14.95, XA - TIE + 0.25, -ROW)

# bit drivers
# one inverter per bit, left of the rows, its output rising on metal2 to the bit's bus
YP, YN = -10.60 + YD, -13.20 + YD
VDD_RAIL = (-8.90 + YD, -8.10 + YD)
VSS_RAIL = (-14.95 + YD, -14.15 + YD)
PIN_BOTTOM = -15.50 + YD
for bit, xi in enumerate(drivers):
    place(f"xdrvp{bit}", "sg13_lv_pmos",
          dict(w=2, l=0.13, nf=1, m=1, guard=0, topc=0, botc=1, viagate=0, viasrc=0, viadrn=0),
          xi - 0.715, YP - 0.095 - 1.275)
    place(f"xdrvn{bit}", "sg13_lv_nmos",
          dict(w=1, l=0.13, nf=1, m=1, guard=0, topc=1, botc=0, viagate=0, viasrc=0, viadrn=0),
          xi - 0.405, YN + 0.095 - 0.775)
    paint("m1", xi - 0.13, YN + 0.64, xi + 0.13, YP - 1.14)
    paint("m1", xi, YN + 1.0, xi + 0.95, YN + 1.3)
    via_stack(xi + 0.80, YN + 1.15, 1, 3)
    paint("m3", xi + 0.60, PIN_BOTTOM, xi + 1.00, YN + 1.35)
    pin(f"code{bit}", "m3", xi + 0.80, PIN_BOTTOM + 0.2)
    paint("m1", xi + 0.125, VSS_RAIL[1] - 0.05, xi + 0.385, YN - 0.43)
    paint("m1", xi + 0.125, YP + 0.93, xi + 0.385, VDD_RAIL[0] + 0.05)
    xo = outputs[bit]
    for yd in (YN, YP):
        paint("via1", xo - 0.1, yd - 0.1, xo + 0.1, yd + 0.1)
    paint("m2", xo - 0.15, YN - 0.25, xo + 0.15, max(YP + 0.25, BUS[bit] + 0.15))
    paint("via2", xo - 0.1, BUS[bit] - 0.1, xo + 0.1, BUS[bit] + 0.1)

# rails, well and ties of the drivers
x1, x2 = drivers[0] - 1.2, drivers[-1] + 1.6
paint("nwell", x1 - 0.3, YP - 1.31, x2 + 0.3, VDD_RAIL[1] + 0.30)
paint("nsd", x1, VDD_RAIL[0] + 0.02, x2, VDD_RAIL[1] - 0.02)
paint("nsc", x1 + 0.07, VDD_RAIL[0] + 0.09, x2 - 0.07, VDD_RAIL[1] - 0.09)
paint("m1", x1, VDD_RAIL[0], x2, VDD_RAIL[1])
pin("vdd_drv", "m1", x1 + 0.5, sum(VDD_RAIL) / 2)
paint("psd", x1, VSS_RAIL[0] + 0.05, XA - TIE + 0.25, VSS_RAIL[1] - 0.05)
paint("psc", x1 + 0.1, VSS_RAIL[0] + 0.12, XA - TIE + 0.15, VSS_RAIL[1] - 0.12)
paint("m1", x1, VSS_RAIL[0], XA - TIE + 0.25, VSS_RAIL[1])
pin("vss", "m1", x1 + 0.5, sum(VSS_RAIL) / 2)

# magic run
OUT.mkdir(parents=True, exist_ok=True)
raw = OUT / "rload_magic.gds"
script = OUT / "rload.tcl"
script.write_text("\n".join(
    ["drc off", "snap internal", "cellname rename (UNNAMED) rload", "load rload"]
    + commands
    + ["select top cell", "cif *hier write disable", f"gds write {raw.resolve()}",
       "quit -noprompt"]) + "\n")
result = subprocess.run(
    ["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(script.resolve())],
    cwd=OUT, capture_output=True, text=True)
(OUT / "magic.log").write_text(result.stdout + result.stderr)
if result.returncode != 0 or not raw.exists() or "Error" in result.stdout + result.stderr:
    sys.exit(f"magic failed, see {OUT / 'magic.log'}")

# extblock over the rppd bodies
# magic writes rppd without EXTBlock (111/0), which the deck needs over the whole pSD of
# each resistor
layout = db.Layout()
layout.read(str(raw))
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
bodies = db.Region()
for side in (+1, -1):
    middle = side * (S2 - 0.20 + 0.68)
    bodies.insert(db.DBox(-RES_W / 2, middle - 0.1, RES_W / 2, middle + 0.1).to_itype(layout.dbu))
top.shapes(layout.layer(111, 0)).insert(psd.interacting(bodies))
layout.write(str(OUT / "rload.gds"))


# tank wiring estimate
# resistance from a tank pin to its gate contacts, with the kit's nominal values from
# ihp-sg13g2-extract.tech (milliohm a square, and ohm a cut): metal1 110, TopMetal1 18, via1
# to via4 9, TopVia1 2.2. Every via layer of the wall is taken as a uniformly loaded array
# that carries the whole arm current, and the strap as TopMetal1 alone, fed at its middle and
# loaded evenly out to the last finger on either side (a third of that length, two halves in
# parallel). The stubs are metal1 from each contact into the wall.
# The varactor model counts two gate contacts (ngcon=2), where each finger is contacted at
# one end only. That adds rshg w/(3 l) (1 - 1/4) = 3.1 ohm a finger with the model's rshg of
# 3 ohm a square, and is added here, spread over the arm's fingers in parallel.
CUTS = {"via1": ((19, 0), 9.0), "via2": ((29, 0), 9.0), "via3": ((49, 0), 9.0),
        "via4": ((66, 0), 9.0), "TopVia1": ((125, 0), 2.2)}
units = sum(UNITS)
stub = 0.110 * (S1 - ROW - PAD[0]) / 0.26 / units
lateral = 0.018 / STRAP * (LAST - FIRST) / 2 / 3 / 2
contact = 3.0 * 0.75 / (3 * 0.18) * (1 - 1 / 4) / units
lines = []
for net, side in (("p", +1), ("n", -1)):
    y1, y2 = sorted((side * S1, side * S2))
    box = db.Region(db.DBox(SX1, y1, SX2, y2).to_itype(layout.dbu))
    vias = 0.0
    for name, (number, ohm) in CUTS.items():
        count = db.Region(top.begin_shapes_rec(layout.layer(*number))).inside(box).count()
        vias += ohm / count
        lines.append(f"# tank_{net} wall {name}: {count} cuts, {ohm / count:.4f} ohm")
    total = stub + lateral + vias + contact
    lines.append(f"# tank_{net}: stubs {stub:.4f}, strap {lateral:.4f}, vias {vias:.4f}, "
                 f"single gate contact {contact:.4f} ohm")
    lines.append(f"tank_{net} = {total:.4f}")
(OUT / "tank_wire.txt").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
cell = top.dbbox()
print(f"rload: {cell.width():.1f} x {cell.height():.1f} um, {units * 2} varactor fingers")
