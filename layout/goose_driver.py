import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (
    GATE_END, PAD, SD, STRIP_GAP, TAP_GAP, TRACK, Strip, channel, implant, join_channels, label, rect, row,
    square, start, tap_line, via1, via2, write,
)

OUT = "build/layout/goose_driver.gds"

# quench capacitor unit, the same as the schematic's
UNIT = 15150

cell = start("goose_driver")


# power row: injection dummy, switch nmos and clearing nmos beside the switch pmos and reset pmos
power_n = [
    Strip("XMTD", 5000, ["anode"] * 5, ["compensate"] * 4),
    Strip("XMTN", 5000, ["anode", "sw", "anode", "sw", "anode"], ["tgn"] * 4),
    Strip("XMCLR", 5000, ["vss", "sw", "vss"], ["clear"] * 2),
]
power_p = [
    Strip("XMTP", 5000, ["anode", "sw"] * 4 + ["anode"], ["tgp"] * 8),
    Strip("XMRST", 3000, ["vdd", "anode", "vdd"], ["reset_n"] * 2),
]

# gate drivers, nmos row facing up and pmos row facing down across the channels
logic_n = [
    Strip("XMNE1 XMNE2", 3000, ["fire_ok_n", None, "vss"], ["fire", "ok"]),
    Strip("XMNT1", 420, ["open_delay", "vss"], ["tgp"], 2000),
    Strip("XMNT2", 500, ["open_late", "vss"], ["open_delay"]),
    Strip("XMNT3", 420, ["clear_delay", "vss"], ["clear"], 1000),
    Strip("XMNT4", 1500, ["clear_late", "vss"], ["clear_delay"]),
    Strip("XMNC1 XMNC2", 2000, ["clear_n", None, "vss"], ["fire_ok_n", "open_late"]),
    Strip("XMNCD", 3000, ["clear", "vss", "clear"], ["clear_n"] * 2),
    Strip("XMNN1 XMNN2", 1000, ["vss", "close", "vss"], ["fire_ok_n", "clear_late"]),
    Strip("XMNG1", 2000, ["close_n", "vss"], ["close"]),
    Strip("XMNGN", 2000, ["vss", "tgn"] * 2 + ["vss"], ["close_n"] * 4),
    Strip("XMNP1 XMNP2", 1000, ["vss", "release"] * 2, ["close", "close", "tgn"]),
    Strip("XMNG2", 3000, ["release_n", "vss"], ["release"]),
    Strip("XMNGP", 3000, ["vss", "tgp"] * 2 + ["vss"], ["release_n"] * 4),
    Strip("XMNH", 500, ["hold_n", "vss"], ["hold"]),
    Strip("XMNR1 XMNR2 XMNR3", 3000, ["reset_n", None, None, "vss"], ["ok", "hold_n", "open_late"]),
    Strip("XMNCI", 2000, ["compensate", "vss"], ["close"]),
]
logic_p = [
    Strip("XMPE1 XMPE2", 2000, ["vdd", "fire_ok_n", "vdd"], ["fire", "ok"]),
    Strip("XMPT1", 840, ["open_delay", "vdd"], ["tgp"], 2000),
    Strip("XMPT2", 1000, ["open_late", "vdd"], ["open_delay"]),
    Strip("XMPT3", 840, ["clear_delay", "vdd"], ["clear"], 1000),
    Strip("XMPT4", 3000, ["clear_late", "vdd"], ["clear_delay"]),
    Strip("XMPC1 XMPC2", 2000, ["vdd", "clear_n", "vdd"], ["fire_ok_n", "open_late"]),
    Strip("XMPCD", 3000, ["vdd", "clear", "vdd"], ["clear_n"] * 2),
    Strip("XMPN1 XMPN2", 3000, ["close_mid", "vdd", "close_mid", "close", "close_mid"],
          ["fire_ok_n", "fire_ok_n", "clear_late", "clear_late"]),
    Strip("XMPG1", 4000, ["close_n", "vdd"], ["close"]),
    Strip("XMPGN", 4000, ["vdd", "tgn"] * 2 + ["vdd"], ["close_n"] * 4),
    Strip("XMPP1 XMPP2", 4000, ["vdd", None, "release"], ["close", "tgn"]),
    Strip("XMPG2", 3000, ["vdd", "release_n", "vdd"], ["release"] * 2),
    Strip("XMPGP", 4000, ["vdd", "tgp"] * 2 + ["vdd"], ["release_n"] * 4),
    Strip("XMPH", 1000, ["hold_n", "vdd"], ["hold"]),
    Strip("XMPR1 XMPR2 XMPR3", 2000, ["vdd", "reset_n", "vdd", "reset_n"], ["ok", "hold_n", "open_late"]),
    Strip("XMPCI", 4000, ["compensate", "vdd"], ["close"]),
]

# floor plan, from the bottom: keeper and quench capacitor, the anode and sw bars, the power
# row, its channel, the nmos gate drivers, two channels, the pmos gate drivers
KEEPER_STRIPS, KEEPER_GATE, KEEPER_PITCH = 8, 20000, 1000
keeper_height = 3 * SD + 2 * KEEPER_GATE
mim_width = 2 * UNIT + 1500 + 1000
ky = 400
y_s = ky + keeper_height + 600
y_a = y_s + 800
yp = y_a + 800
mim_top = y_s - 1600
mim_bottom = mim_top - mim_width

kx = mim_width + 1500
xc = kx - 900
x = xc
n_group = []
for strip in reversed(power_n):
    x -= strip.span
    n_group.insert(0, x)
    x -= STRIP_GAP
ptap_x = x + STRIP_GAP - TAP_GAP - 420
p_left = xc + 1600
x_conn = 500 + UNIT + 750
vss_x = x_conn - 2500

power_pins, bars = [], {"anode": (y_a, True), "sw": (y_s, True)}
for strip, sx in zip(power_n, n_group):
    strip.draw(sx, yp, 1, bars, power_pins)
_, p_right = row(power_p, p_left, yp, 1, bars, power_pins)
implant("nsdm", n_group[0], xc, yp, 1, 5000)
implant("psdm", p_left, p_right, yp, 1, 5000)

# substrate tap beside the dummy, well tap column from the keeper up past the reset pmos
ptap = tap_line("psdm", ptap_x, yp, ptap_x + 420, yp + 5000)
rect("met1", ptap_x + 95, ptap[0][1] - 145, ptap_x + 325, ptap[-1][1] + 145)
power_pins.append((ptap_x + 210, "vss", ptap[0][1] - 145))
ntap_x = p_right + TAP_GAP
ntap = tap_line("nsdm", ntap_x, ky, ntap_x + 420, yp + 5000)
vdd_x = ntap_x + 210
rect("met1", vdd_x - 115, ntap[0][1] - 145, vdd_x + 115, ntap[-1][1] + 145)
power_pins.append((vdd_x, "vdd", ntap[-1][1] - 145))

# keeper: eight strips of two 20 um gates, in series as a serpentine, gates on vss
keeper_right = kx + (KEEPER_STRIPS - 1) * KEEPER_PITCH + 420
rect("poly", kx - 700, ky + SD, keeper_right + GATE_END, ky + SD + KEEPER_GATE)
rect("poly", kx - 700, ky + 2 * SD + KEEPER_GATE, keeper_right + GATE_END, ky + 2 * SD + 2 * KEEPER_GATE)
gate_x = kx - 515
for band in (ky + SD + KEEPER_GATE // 2, ky + 2 * SD + 3 * KEEPER_GATE // 2):
    square("licon", gate_x, band, 170)
    rect("npc", gate_x - 185, band - 185, gate_x + 185, band + 185)
    rect("li", gate_x - 85, band - 170, gate_x + 85, band + 170)
    square("mcon", gate_x, band, 170)
upper_band = ky + 2 * SD + 3 * KEEPER_GATE // 2
rect("met1", gate_x - 115, ky + SD + KEEPER_GATE // 2 - 145, gate_x + 115, upper_band + 145)
power_pins.append((gate_x, "vss", upper_band + 145))
ends = {}
for i in range(KEEPER_STRIPS):
    sx = kx + i * KEEPER_PITCH
    rect("diff", sx, ky, sx + 420, ky + keeper_height)
    for end, cy in (("bottom", ky + SD // 2), ("top", ky + keeper_height - SD // 2)):
        square("licon", sx + 210, cy, 170)
        ends[i, end] = (sx + 210, cy)
for i in range(KEEPER_STRIPS - 1):
    end = "bottom" if i % 2 == 0 else "top"
    (ax, ay), (bx, _) = ends[i, end], ends[i + 1, end]
    rect("li", ax - 165, ay - 85, bx + 165, ay + 85)
anode_x, anode_y = ends[0, "top"]
rect("li", anode_x - 85, anode_y - 165, anode_x + 85, anode_y + 165)
square("mcon", anode_x, anode_y, 170)
rect("met1", anode_x - 115, anode_y - 145, anode_x + 115, y_a)
via1(anode_x, y_a)
last_x, last_y = ends[KEEPER_STRIPS - 1, "top"]
rect("li", last_x - 165, last_y - 85, vdd_x + 85, last_y + 85)
implant("psdm", kx, keeper_right, ky, 1, keeper_height)
rect("nwell", kx - 400, ky - 400, ntap_x + 820, yp + 5400)

# bars under the power row
rect("met2", n_group[0] + 170 - 200, y_a - 250, p_right - 170 + 200, y_a + 250)
rect("met2", x_conn - 500, y_s - 250, p_left + power_p[0].span - 170 + 200, y_s + 250)
label("met2", "anode", n_group[0], y_a - 250, n_group[0] + 400, y_a + 250)

# quench capacitor: four units in a 2 by 2 array on one vss bottom plate, top plates on met4
rect("met3", 0, mim_bottom, mim_width, mim_top)
units = [(500 + i * (UNIT + 1500), mim_bottom + 500 + j * (UNIT + 1500)) for j in range(2) for i in range(2)]
centre_x, centre_y = 500 + UNIT + 750, mim_bottom + 500 + UNIT + 750
for ux, uy in units:
    rect("capm", ux, uy, ux + UNIT, uy + UNIT)
    corner_x = ux + UNIT if ux < centre_x else ux
    corner_y = uy + UNIT if uy < centre_y else uy
    for dx in (340, 840):
        for dy in (340, 840):
            inward_x = dx if corner_x == ux else -dx
            inward_y = dy if corner_y == uy else -dy
            square("via3", corner_x + inward_x, corner_y + inward_y, 200)
rect("met4", centre_x - 2000, centre_y - 2000, centre_x + 2000, centre_y + 2000)
rect("met4", x_conn - 250, centre_y, x_conn + 250, y_s + 300)
rect("met3", x_conn - 500, y_s - 300, x_conn + 500, y_s + 300)
rect("met4", x_conn - 500, y_s - 300, x_conn + 500, y_s + 300)
for dx in (-250, 250):
    square("via3", x_conn + dx, y_s, 200)
    via2(x_conn + dx, y_s)

# channel over the power row; vss last, where the nmos rail comes down to it
c0_first = yp + 5000 + PAD + 450
c0_order = sorted({net for _, net, _ in power_pins} - {"vdd", "vss"}) + ["vdd", "vss"]
c0 = channel(power_pins, c0_first, 1, c0_order)

# nmos gate drivers with their substrate rail
rail_n = c0["vss"] + 1000
base_n = rail_n + 610
nx1, nx2 = row(logic_n, 1000, base_n, 1, {"vss": (rail_n, False)}, pins_n := [])
implant("nsdm", nx1, nx2, base_n, 1, max(s.width for s in logic_n))
tap_line("psdm", nx1, rail_n - 210, vdd_x + 210, rail_n + 210)
rect("met1", nx1, rail_n - 200, vdd_x + 210, rail_n + 200)
rect("met1", vss_x - 115, c0["vss"], vss_x + 115, rail_n)
via1(vss_x, c0["vss"])
via2(vss_x, c0["vss"])
rect("met3", vss_x - 170, mim_top - 200, vss_x + 170, c0["vss"] + 165)
label("met1", "vss", nx1, rail_n - 200, nx1 + 400, rail_n + 200)

c1n_first = base_n + max(s.width for s in logic_n) + PAD + 450
nets_n = sorted({net for _, net, _ in pins_n})
nets_p = sorted({net for strip in logic_p for net in strip.gates + strip.regions if net not in (None, "vdd")})
c1p_first = c1n_first + (len(nets_n) + len(nets_p)) * TRACK
base_p = c1p_first + 450 + PAD + max(s.width for s in logic_p)
rail_p = base_p + 610
px1, px2 = row(logic_p, 1000, base_p, -1, {"vdd": (rail_p, False)}, pins_p := [])
implant("psdm", px1, px2, base_p, -1, max(s.width for s in logic_p))
tap_line("nsdm", px1, rail_p - 210, vdd_x + 210, rail_p + 210)
rect("met1", px1, rail_p - 200, vdd_x + 210, rail_p + 200)
rect("nwell", px1 - 400, base_p - max(s.width for s in logic_p) - 400, vdd_x + 610, rail_p + 610)
label("met1", "vdd", px1, rail_p - 200, px1 + 400, rail_p + 200)
via1(vdd_x, rail_p)
via2(vdd_x, rail_p)
via2(vdd_x, c0["vdd"])
rect("met3", vdd_x - 170, c0["vdd"], vdd_x + 170, rail_p)

c1n = channel(pins_n, c1n_first, 1)
c1p = channel(pins_p, c1p_first, -1)

# met3 trunks join a net's tracks in the three channels
join_channels([(c0, power_pins), (c1n, pins_n), (c1p, pins_p)], [(vss_x, "vss"), (vdd_x, "vdd")])

for port in ("fire", "hold", "ok"):
    xs = [x for x, net, _ in pins_n if net == port]
    label("met2", port, min(xs) - 130, c1n[port] - 130, min(xs) + 130, c1n[port] + 130)

# thick-oxide marker over every device
box = cell.bbox()
rect("hvi", box.left - 500, ky - 500, box.right + 500, box.top + 500)

write(OUT)
