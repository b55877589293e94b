import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (
    GATE_END, PAD, SD, STRIP_GAP, TRACK, Strip, centres, channel, draw_tracks, free_x, implant, label, rect,
    row, square, start, tap_line, via1, via2, write,
)

OUT = "build/layout/goose_bias.gds"

# res_high_po_0p35 units, as the kit's device generator draws them
CORE_BODY = 17000
TIMER_BODY = 20000
RES_HEAD = 2080
RES_PITCH = 830

cell = start("goose_bias")


# nmos row: output sink, then the 1 to 4 pair as two fingers, the reference, two fingers, and the copy
dummy_n = Strip("dummy", 4000, ["vss", "vss"], ["vss"], 2000)
core_n = [
    dummy_n,
    Strip("XMN3", 4000, ["vss", "ib", "vss"], ["ngate"] * 2, 2000),
    Strip("XMN2", 4000, ["nsource", "pgate", "nsource"], ["ngate"] * 2, 2000),
    Strip("XMN1", 4000, ["vss", "ngate"], ["ngate"], 2000),
    Strip("XMN2", 4000, ["nsource", "pgate", "nsource"], ["ngate"] * 2, 2000),
    Strip("XMN4", 4000, ["sense", "vss"], ["ngate"], 2000),
    dummy_n,
]
logic_n = [
    Strip("XMNI", 420, ["pd_n", "vss"], ["pd"]),
    Strip("XMN7 XMN8", 420, ["pgate", "ngate", "vss"], ["kick", "pd"]),
    Strip("XMN5 XMN6", 420, ["vss", "kick", "vss"], ["running", "pd"]),
    Strip("XMN9", 420, ["running", "vss"], ["timer"]),
    Strip("XMN11", 420, ["timer", "vss"], ["sense_n"]),
    Strip("XMN10", 4000, ["sense_n", "vss"], ["sense"]),
]

# pmos row: the mirror between dummies, the timer capacitor, the start-up logic
dummy_p = Strip("dummy", 2000, ["vdd", "vdd"], ["vdd"], 4000)
logic_p = [
    dummy_p,
    Strip("XMP1 XMP2", 2000, ["ngate", "vdd", "pgate"], ["pgate"] * 2, 4000),
    dummy_p,
    Strip("XCT", 15000, ["vdd", "vdd"], ["timer"], 16000),
    Strip("XMPI", 420, ["pd_n", "vdd"], ["pd"]),
    Strip("XMP4 XMP7", 420, ["sense", "vdd", "pgate"], ["pd_n"] * 2),
    Strip("XMP12", 420, ["vdd", "timer"], ["pd_n"]),
    Strip("XMP9", 1500, ["running", "vdd"], ["timer"]),
    Strip("XMP5 XMP6", 420, ["vdd", None, "kick"], ["pd", "running"]),
    Strip("XMP10", 420, ["vdd", "sense_n"], ["sense"]),
    Strip("XMP11", 420, ["charge", "vdd"], ["sense_n"]),
    Strip("XMS0", 420, ["vdd", "trickle0"], ["pd"]),
]

# trickle: eleven strips under one 20 um gate band on vss, in series as a serpentine
TRICKLE_STRIPS, TRICKLE_GATE, TRICKLE_PITCH = 11, 20000, 1000
trickle_height = 2 * SD + TRICKLE_GATE

# resistor row, tops in line: core between dummies, then the timer's 1 Mohm as fifty units
units = ["dummy"] + ["core"] * 6 + ["dummy"] + ["timer"] * 50 + ["dummy"]
bodies = [CORE_BODY] * 8 + [TIMER_BODY] * 51

# floor plan, from the bottom: resistor row, substrate rail, nmos row, two channels, pmos row, well rail
X0 = 2500
x_link = X0 - 1000
res_top = TIMER_BODY + 2 * RES_HEAD + 600
res_bottom = [res_top - body - 2 * RES_HEAD for body in bodies]
rail_n = res_top + 1200
base_n = rail_n + 610
width_n = max(s.width for s in core_n + logic_n)
depth_p = max(max(s.width for s in logic_p), trickle_height)


def resistor_unit(x, y, body):
    """One 0.35 um unit centred on (x, y), heads with a contact slot at both ends."""
    half = body // 2
    rect("poly", x - 175, y - half - RES_HEAD, x + 175, y + half + RES_HEAD)
    rect("polyres", x - 175, y - half, x + 175, y + half)
    rect("npc", x - 270, y - half - RES_HEAD - 95, x + 270, y + half + RES_HEAD + 95)
    for side in (1, -1):
        inner, outer = y + side * half, y + side * (half + 2000)
        rect("licon", x - 95, inner, x + 95, outer)
        rect("li", x - 175, inner - side * 80, x + 175, y + side * (half + RES_HEAD))
        for i in range(6):
            square("mcon", x, y + side * (half + 95 + i * 360), 170)
        rect("met1", x - 125, inner - side * 55, x + 125, y + side * (half + 2050))


res_x = [X0 - 700 + i * RES_PITCH for i in range(len(units))]
for x, body in zip(res_x, bodies):
    resistor_unit(x, res_top - RES_HEAD - body // 2, body)
rect("psdm", res_x[0] - 285, min(res_bottom) - 110, res_x[-1] + 285, res_top + 110)
rect("rpm", res_x[0] - 635, min(res_bottom) - 200, res_x[-1] + 635, res_top + 200)

# both chains have an even count of units and start at a top head, so both their ends are at the top
for first, last in ((1, 6), (8, 57)):
    for k, i in enumerate(range(first, last)):
        low = res_bottom[i] if k % 2 == 0 else res_top - 380
        rect("li", res_x[i] - 175, low, res_x[i + 1] + 175, low + 380)
head = res_top - RES_HEAD + 1000
res_trunks = {"nsource": res_x[1], "charge": res_x[8], "timer": res_x[57]}
for x in res_trunks.values():
    via1(x, head)
    via2(x, head)

# core tail and dummies to the substrate rail
rect("met1", res_x[6] - 125, head, res_x[6] + 125, rail_n)
for i, role in enumerate(units):
    if role == "dummy":
        rect("met1", res_x[i] - 125, res_bottom[i] + 30, res_x[i] + 125, rail_n)

# nmos row with its substrate rail
pins_n = []
nx1, nx2 = row(core_n + logic_n, X0, base_n, 1, {"vss": (rail_n, False)}, pins_n)
implant("nsdm", nx1, nx2, base_n, 1, width_n)
tap_line("psdm", x_link - 210, rail_n - 210, max(nx2, res_x[-1]) + 210, rail_n + 210)
rect("met1", x_link - 210, rail_n - 200, max(nx2, res_x[-1]) + 210, rail_n + 200)
label("met1", "vss", x_link - 200, rail_n - 200, x_link + 200, rail_n + 200)

# pmos row hanging from its well rail, the serpentine at its right end
c1n_first = base_n + width_n + PAD + 450
nets_n = sorted({net for _, net, _ in pins_n})
nets_p = sorted({net for strip in logic_p for net in strip.gates + strip.regions if net is not None}
                | {"vss", "trickle0", "sense"})
c1p_first = c1n_first + (len(nets_n) + len(nets_p)) * TRACK
base_p = c1p_first + 450 + PAD + 1000 + depth_p
rail_p = base_p + 610
pins_p = []
px1, px2 = row(logic_p, X0, base_p, -1, {"vdd": (rail_p, False)}, pins_p)

tx = px2 + STRIP_GAP + 700
trickle_right = tx + (TRICKLE_STRIPS - 1) * TRICKLE_PITCH + 420
band_top = base_p - SD
rect("poly", tx - 700, band_top - TRICKLE_GATE, trickle_right + GATE_END, band_top)
gate_x, gate_y = tx - 515, band_top - TRICKLE_GATE // 2
square("licon", gate_x, gate_y, 170)
rect("npc", gate_x - 185, gate_y - 185, gate_x + 185, gate_y + 185)
rect("li", gate_x - 85, gate_y - 170, gate_x + 85, gate_y + 170)
square("mcon", gate_x, gate_y, 170)
pins_p.append((gate_x, "vss", gate_y + 145))
ends = {}
for i in range(TRICKLE_STRIPS):
    sx = tx + i * TRICKLE_PITCH
    rect("diff", sx, base_p - trickle_height, sx + 420, base_p)
    for end, cy in (("bottom", base_p - trickle_height + SD // 2), ("top", base_p - SD // 2)):
        square("licon", sx + 210, cy, 170)
        ends[i, end] = (sx + 210, cy)
for i in range(TRICKLE_STRIPS - 1):
    end = "top" if i % 2 == 0 else "bottom"
    (ax, ay), (bx, _) = ends[i, end], ends[i + 1, end]
    rect("li", ax - 165, ay - 85, bx + 165, ay + 85)
for (x, y), net in ((ends[0, "bottom"], "trickle0"), (ends[TRICKLE_STRIPS - 1, "top"], "sense")):
    rect("li", x - 85, y - 165, x + 85, y + 165)
    square("mcon", x, y, 170)
    pins_p.append((x, net, y + 145))
implant("psdm", px1, trickle_right, base_p, -1, depth_p)

well_right = trickle_right + 1500
tap_line("nsdm", x_link - 210, rail_p - 210, well_right, rail_p + 210)
rect("met1", x_link - 210, rail_p - 200, well_right, rail_p + 200)
label("met1", "vdd", x_link - 200, rail_p - 200, x_link + 200, rail_p + 200)

# a second well tap under the deep devices keeps them within the latch-up distance. It stays on
# li, under the gate stubs, and meets metal only at the vdd link.
tap_y = base_p - depth_p - 700
rect("tap", x_link - 210, tap_y - 210, well_right, tap_y + 210)
rect("nsdm", x_link - 340, tap_y - 340, well_right + 130, tap_y + 340)
tap_cuts = range(x_link, well_right - 200, 760)
for x in tap_cuts:
    square("licon", x, tap_y, 170)
rect("li", x_link - 165, tap_y - 85, tap_cuts[-1] + 165, tap_y + 85)
square("mcon", x_link, tap_y, 170)
rect("nwell", x_link - 610, tap_y - 610, well_right + 400, rail_p + 610)

# channels
c1n = channel(pins_n, c1n_first, 1)
c1p = channel(pins_p, c1p_first, -1)

# supply tracks come down to the rails at the left end
via1(x_link, c1n["vss"])
rect("met1", x_link - 115, rail_n, x_link + 115, c1n["vss"])
via1(x_link, c1p["vdd"])
rect("met1", x_link - 115, c1p["vdd"], x_link + 115, rail_p)

# met3 trunks: the resistor heads' at the units, then one for every other net in both channels
trunks = []
for net, x in res_trunks.items():
    ys = [tracks[net] for tracks in (c1n, c1p) if net in tracks]
    for y in ys:
        via2(x, y)
    rect("met3", x - 170, head - 165, x + 170, max(ys) + 165)
    trunks.append((x, net))
taken = [x for x, _ in trunks]
every = [(c1n, pins_n), (c1p, pins_p)]
shared = sorted(net for net in c1n if net in c1p and net not in res_trunks)
wanted = centres(every, shared)
for net in sorted(shared, key=wanted.get):
    x = free_x(wanted[net] - wanted[net] % 10, taken)
    taken.append(x)
    trunks.append((x, net))
    for y in (c1n[net], c1p[net]):
        via2(x, y)
    rect("met3", x - 170, min(c1n[net], c1p[net]) - 165, x + 170, max(c1n[net], c1p[net]) + 165)

# sense capacitor past the channels' right end: bottom plate on the vdd track, top plate down to sense
reach = max([x for _, pins in every for x, _, _ in pins] + taken)
plate_x = reach + 2000
plate_y = c1p["vdd"] - 500
cap_y = plate_y + 2500
rect("met3", plate_x, plate_y, plate_x + 4000, plate_y + 4000)
rect("capm", plate_x + 1500, plate_y + 1500, plate_x + 3500, plate_y + 3500)
square("via3", plate_x + 2500, cap_y, 200)
land_x = plate_x + 5600
via2(plate_x + 500, c1p["vdd"])
via2(land_x, c1p["sense"])
square("via3", land_x, cap_y, 200)
rect("met3", land_x - 200, min(c1p["sense"], cap_y) - 400, land_x + 200, max(c1p["sense"], cap_y) + 400)
rect("met4", plate_x + 2000, cap_y - 500, land_x + 250, cap_y + 500)

draw_tracks(c1n, pins_n, trunks + [(x_link, "vss")])
draw_tracks(c1p, pins_p, trunks + [(x_link, "vdd"), (plate_x + 500, "vdd"), (land_x, "sense")])

for port in ("pd", "ib"):
    xs = [x for x, net, _ in pins_n if net == port]
    label("met2", port, min(xs) - 130, c1n[port] - 130, min(xs) + 130, c1n[port] + 130)

# thick-oxide marker over every device
box = cell.bbox()
rect("hvi", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)

write(OUT)
