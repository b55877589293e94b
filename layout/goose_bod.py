import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (
    PAD, STRIP_GAP, TAP_GAP, TRACK, TRUNK, Strip, centres, channel, draw_tracks, free_x, implant, label, rect,
    resistor_row, row, square, start, tap_line, via1, via2, write,
)

OUT = "build/layout/goose_bod.gds"

# divider units from vss: 43 under the tap, 59 up to upper, 2 in the hysteresis piece
TAP = 43
UNIT_LENGTH = 18000
PITCH = 830

# the row in the schematic's order: lower (L), upper (U) and hysteresis (H) units between
# 13 and 12 reference units, with a dummy at each end
DIVIDER = "ULULULUULULUULULULUULULUULULULUULULULUULULUULULULUHLUHULULULUULULUULULULUULULULUULULUULULULUULULUULULULU"
ROW = "D" + "R" * 13 + DIVIDER + "R" * 12 + "D"

cell = start("goose_bod")

# resistor row
xs = [1000 + i * PITCH for i in range(len(ROW))]
bottom_pad, top_pad = resistor_row(xs, 0, UNIT_LENGTH)
row_top = 2 * 2080 + UNIT_LENGTH

# divider chain from vss, lower units first, then upper, then hysteresis
chain = [xs[i + 1 + 13] for group in "LUH" for i, kind in enumerate(DIVIDER) if kind == group]
groups = [kind for group in "LUH" for kind in DIVIDER if kind == group]
named = {0: "vss", 26: "div26", TAP: "tap", 102: "upper", 104: "top"}

# a node n from the chain's start lies at the top end when n is even
ends = {"top": [], "bottom": []}
segments = {"top": [], "bottom": []}
for node in range(len(chain) + 1):
    side = "top" if node % 2 == 0 else "bottom"
    units = [k for k in (node - 1, node) if 0 <= k < len(chain)]
    if node in named or len({groups[k] for k in units}) > 1:
        for k in units:
            ends[side].append((chain[k], named.get(node, f"div{node}")))
    else:
        segments[side].append((groups[units[0]], chain[units[0]], chain[units[1]]))

# reference chain: vref at the first unit's top, joined pad to pad except across the divider
reference = [x for x, kind in zip(xs, ROW) if kind == "R"]
ends["top"].append((reference[0], "vref"))
ends["bottom"] += [(reference[12], "ref13"), (reference[13], "ref13"), (reference[-1], "vref_filtered")]
for node in range(1, len(reference)):
    if node == 13:
        continue
    left, right = reference[node - 1], reference[node]
    if node % 2 == 0:
        rect("met1", left - 125, top_pad - 2105, right + 125, top_pad)
    else:
        rect("met1", left - 125, bottom_pad, right + 125, bottom_pad + 2105)

# group tracks beside the row, then a channel for the nets that leave it
track = {("top", "L"): row_top + 700, ("top", "U"): row_top + 700 + TRACK,
         ("bottom", "L"): -700, ("bottom", "U"): -700 - TRACK, ("bottom", "H"): -700 - 2 * TRACK}
for side, face, pad in (("top", 1, top_pad), ("bottom", -1, bottom_pad)):
    for kind, x1, x2 in segments[side]:
        y = track[side, kind]
        for x in (x1, x2):
            rect("met1", x - 115, pad, x + 115, y + face * 175)
            via1(x, y)
        rect("met2", min(x1, x2) - 200, y - 130, max(x1, x2) + 200, y + 130)

pins_top = [(x, net, top_pad) for x, net in ends["top"] if net != "vss"]
pins_bottom = [(x, net, bottom_pad) for x, net in ends["bottom"]]
c_top = channel(pins_top, row_top + 700 + 2 * TRACK, 1)
c_bottom = channel(pins_bottom, -700 - 3 * TRACK, -1)

# dummies on vss at both ends
rail_n = max(c_top.values()) + 1000
vss_drops = [x for x, net in ends["top"] if net == "vss"]
for x in (xs[0], xs[-1]):
    rect("met1", x - 125, bottom_pad, x + 125, top_pad)
    vss_drops.append(x)
for x in vss_drops:
    rect("met1", x - 115, top_pad - 100, x + 115, rail_n)

# comparator nmos: every drain and gate on sense together left of the loads, under the input pair
logic_n = [
    Strip("XMV4", 2000, ["absent", "foot"], ["vref"], 1000),
    Strip("XMV5", 1000, ["foot", "vss"], ["armed"]),
    Strip("XMNI XMV10", 420, ["pd_n", "vss", "armed"], ["pd", "pd"]),
    Strip("XMN13", 420, ["bod_ok", "vss"], ["sense_n"]),
    Strip("XMNT", 420, ["tap", "vss"], ["pd"]),
    Strip("XMK1", 420, ["keep", "vss"], ["sense_n"], 1000),
    Strip("XMK4 XMK3 XMK2", 420, ["keep", None, None, "sense"], ["tap"] * 3, 20000),
    Strip("XMNR XMNS", 420, ["right", "vss", "sense"], ["absent", "absent"]),
    Strip("XM8", 420, ["vss", "sense", "vss"], ["left", "left"], 6000),
    Strip("XMN12", 420, ["vss", "sense_n"], ["sense"], 1000),
    Strip("XMV8", 420, ["vss", "present"], ["absent"], 1000),
    Strip("XM3 XM4", 420, ["left", "left", "vss", "right", "right"], ["left", "left", "right", "right"], 6000),
    Strip("XM9", 420, ["mirror", "vss"], ["right"], 6000),
]

# pmos on vdd, the mirror and sense inverter above the loads, then the input pair and
# cascodes in a well of their own on tail
logic_p = [
    Strip("XMPI XMPBD", 420, ["pd_n", "vdd", "ib"], ["pd", "pd_n"]),
    Strip("XMV2", 420, ["extra", "vdd"], ["ib"], 8000),
    Strip("XMV1 XMV9", 420, ["absent", "vdd", "armed"], ["ib", "ib"], 4000),
    Strip("XMP13", 1000, ["bod_ok", "vdd"], ["sense_n"]),
    Strip("XMPD XMH", 4000, ["vdd", "top", "upper"], ["pd", "sense_n"]),
    Strip("XMPB XMPT", 2000, ["tail", "vdd", "tail", "vdd", "ib"], ["ib"] * 4, 4000),
    Strip("XMV7", 420, ["present", "vdd"], ["absent"], 1000),
    Strip("XMP12", 420, ["sense_n", "vdd"], ["sense"], 1000),
    Strip("XM11 XM10", 840, ["vdd", "sense", "vdd", "mirror"], ["mirror"] * 3, 4000),
    Strip("XMPM XMV6 XMV3", 420, ["mirror", "vdd", "absent", "extra"], ["pd_n", "pd_n", "present"]),
]
pair = ["pair_left", "tail", "pair_right", "tail"] * 2 + ["pair_left"]
pair_gates = ["tap", "vref_filtered", "vref_filtered", "tap"] * 2
island = [
    Strip("XMC1", 4000, ["left", "pair_left"], ["div26"]),
    Strip("XM1 XM2", 4000, ["pair_left"] + pair + ["pair_left"], ["pair_left"] + pair_gates + ["pair_left"], 2000),
    Strip("XMC2", 4000, ["pair_right", "right"], ["div26"]),
]

base_n = rail_n + 610
nx1, nx2 = row(logic_n, 1000, base_n, 1, {"vss": (rail_n, False)}, pins_n := [])
width_n = max(s.width for s in logic_n)
implant("nsdm", nx1, nx2, base_n, 1, width_n)

c1n_first = base_n + width_n + PAD + 450
nets_n = sorted({net for _, net, _ in pins_n})
nets_p = sorted({net for strip in logic_p + island for net in strip.gates + strip.regions if net not in (None, "vdd")})
near_n = ["left", "right", "mirror", None, None, "sense", None, None, "tap"]
near_p = ["mirror", None, None, "sense", None, None, "tap", "upper", "top"]
c1p_first = c1n_first + (len(nets_n) + len(nets_p) + near_n.count(None) + near_p.count(None) + 2) * TRACK
width_p = max(s.width for s in logic_p + island)
base_p = c1p_first + 450 + PAD + width_p
rail_p = base_p + 610
span_p = sum(s.span + STRIP_GAP for s in logic_p + island) + 3500
px1, px2 = row(logic_p, max(1000, nx2 - span_p), base_p, -1, {"vdd": (rail_p, False)}, pins_p := [])
implant("psdm", px1, px2, base_p, -1, width_p)
tap_line("nsdm", px1, rail_p - 210, px2 + 210, rail_p + 210)
rect("met1", px1, rail_p - 200, px2 + 210, rail_p + 200)
rect("nwell", px1 - 400, base_p - width_p - 400, px2 + 610, rail_p + 610)
label("met1", "vdd", px1, rail_p - 200, px1 + 400, rail_p + 200)

ix1 = px2 + 610 + 2500 + 400
_, ix2 = row(island, ix1, base_p, -1, {"tail": (rail_p, False)}, pins_p)
implant("psdm", ix1, ix2, base_p, -1, width_p)
well_x = ix2 + TAP_GAP
well_tap = tap_line("nsdm", well_x, base_p - width_p, well_x + 420, rail_p - 210)
tap_line("nsdm", ix1, rail_p - 210, well_x + 420, rail_p + 210)
rect("met1", ix1, rail_p - 200, well_x + 420, rail_p + 200)
rect("met1", well_x + 95, well_tap[0][1] - 145, well_x + 325, rail_p)
pins_p.append((well_x + 210, "tail", well_tap[0][1] - 145))
rect("nwell", ix1 - 400, base_p - width_p - 400, well_x + 820, rail_p + 610)

# sense sits two empty tracks clear of every other net, with only the nets that drive it
# (loads, mirror) between it and the rows, so that their stubs do not cross it. sense_n takes
# the farthest tracks, with tap and upper kept away from it. coupling from sense into mirror
# or left is fed back through the copies, and in the first drawing it cost about 18 ns a
# femtofarad of response. absent takes the middle track of both channels, an empty track past
# sense_n: the reference sense pulls it up with 0.2 uA, and beside armed and tap it carried
# 39 fF and let ready stay up 214 ns after a loss of vref at ss_cold.
def track_order(pins, first):
    nets = {net for _, net, _ in pins}
    rest = sorted(nets - set(first) - {"sense_n", "absent"})
    return [net for net in first if net is None or net in nets] + rest + ["sense_n", None, "absent"]


c1n = channel(pins_n, c1n_first, 1, track_order(pins_n, near_n))
c1p = channel(pins_p, c1p_first, -1, track_order(pins_p, near_p))
c1n.pop(None)
c1p.pop(None)

# compensation and filter capacitors beside the divider's right end, on their own trunks
trunk_x = {"vref_filtered": 110500, "armed": 111200, "upper": 111900, "tap": 112700}
cap_left, cap_right = 114500, 126500
cap_bottom, cap_top = -4500, 9300
caps = {
    "XCT1": (cap_left, cap_bottom, 10000, "upper"),
    "XCT2": (cap_right, cap_bottom, 8500, "tap"),
    "XCA": (cap_left, cap_top, 7000, "armed"),
    "XCR": (cap_right, cap_top, 14400, "vref_filtered"),
}
straps = {}
for name, (x, y, size, net) in caps.items():
    rect("capm", x, y, x + size, y + size)
    rect("met4", x + 200, y + 200, x + size - 200, y + size - 200)
    if name == "XCT2":
        vias, strap_y = [(x + 1000 + dx, y + 500 + dy) for dx in (0, 400) for dy in (0, 400)], y - 1500
        rect("met4", x + 600, strap_y - 400, x + 1600, y + 1100)
    elif name == "XCR":
        vias, strap_y = [(x + 1000 + dx, y + size - 500 - dy) for dx in (0, 400) for dy in (0, 400)], y + size + 1500
        rect("met4", x + 600, y + size - 1100, x + 1600, strap_y + 400)
    else:
        vias, strap_y = [(x + 500 + dx, y + size // 2 + dy) for dx in (0, 400) for dy in (-200, 200)], y + size // 2
    for vx, vy in vias:
        square("via3", vx, vy, 200)
    rect("met4", trunk_x[net] - 200, strap_y - 400, x + 1600, strap_y + 400)
    square("via3", trunk_x[net], strap_y, 200)
    rect("met3", trunk_x[net] - 200, strap_y - 200, trunk_x[net] + 200, strap_y + 200)
    straps[net] = strap_y

# bottom plates: tap under XCT1 joined to its trunk, vss under the rest reaching the nmos rail
rect("met3", trunk_x["tap"] - 170, cap_bottom - 500, cap_left + 10500, cap_bottom + 10500)
plate_right = cap_right + 15500 + 500
rect("met3", cap_left - 500, cap_top - 500, plate_right, max(rail_n + 200, cap_top + 16000))
rect("met3", cap_right - 500, cap_bottom - 500, plate_right, cap_top)
rail_right = plate_right
for x in range(cap_left, plate_right - 1000, 2000):
    via1(x, rail_n)
    via2(x, rail_n)
tap_line("psdm", nx1, rail_n - 210, rail_right, rail_n + 210)
rect("met1", nx1, rail_n - 200, rail_right, rail_n + 200)
label("met1", "vss", nx1, rail_n - 200, nx1 + 400, rail_n + 200)

# met3 trunks join a net's tracks across the channels
every = [(c_top, pins_top), (c_bottom, pins_bottom), (c1n, pins_n), (c1p, pins_p)]
shared = sorted({net for tracks, _ in every for net in tracks
                 if sum(net in tracks for tracks, _ in every) > 1} | set(trunk_x))
trunks, taken = [], list(trunk_x.values())
wanted = centres(every, shared)
for net in sorted(shared, key=wanted.get):
    if net in trunk_x:
        x = trunk_x[net]
    elif net == "mirror":
        # straight down onto xm9, so that it runs beside no sense wire
        x = max(x for x, pin_net, _ in pins_n if pin_net == net)
        taken.append(x)
    else:
        x = free_x(min(wanted[net] - wanted[net] % 10, trunk_x["vref_filtered"] - TRUNK), taken)
        taken.append(x)
    trunks.append((x, net))
    ys = [tracks[net] for tracks, _ in every if net in tracks]
    for y in ys:
        via2(x, y)
    ys += [straps[net]] if net in straps else []
    rect("met3", x - 170, min(ys) - 165, x + 170, max(ys) + 165)
for tracks, pins in every:
    draw_tracks(tracks, pins, trunks)

for port, tracks, pins in (("vref", c_top, pins_top), ("ib", c1p, pins_p), ("pd", c1n, pins_n), ("bod_ok", c1n, pins_n)):
    first = min(x for x, net, _ in pins if net == port)
    label("met2", port, first - 130, tracks[port] - 130, first + 130, tracks[port] + 130)

# thick-oxide marker over the transistors and both rails' taps, 500 nm past everything drawn
# across the cell as in the other blocks: the kit wants 180 nm of it past a 5 v diffusion or tap
# (diff/tap.22), and the psdm at the vss tap's right end is only 130 nm past the tap
box = cell.bbox()
rect("hvi", box.left - 500, rail_n - 700, box.right + 500, rail_p + 700)

write(OUT)
