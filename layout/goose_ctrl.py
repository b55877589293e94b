import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (
    GATE_END, PAD, SD, STRIP_GAP, TRACK, Strip, channel, cuts, draw_tracks, implant, join_channels, label, rect,
    square, start, tap_line, via1, via2, write,
)

OUT = "build/layout/goose_ctrl.gds"

# wells on different nets (vdd, vddl and the two diode bodies) end 2.2 um apart
WELL_GAP = 3000

cell = start("goose_ctrl")

# the sense stage first in both rows, so that lost stays a short net. wide devices are split into
# 1 um fingers, which keeps the rows shallow and the stubs of the narrow devices short.
nmos = [
    Strip("XMS8 XMS5", 420, ["vss", "lost", "sink1"], ["pd_h", "vddl"]),
    Strip("XMS10 XMS12", 420, ["present", "vss", "gone"], ["lost", "present"]),
    Strip("XMS6", 420, ["sink1", "vss"], ["vddl"], 9500),
    Strip("XMD38", 1000, ["collapse", "vss", "collapse"], ["good"] * 2),
    Strip("XMD39 XMN6", 420, ["collapse", "vss", "ready"], ["pd_h", "ready_n"]),
    Strip("XMF4 XMF5 XMF6", 420, ["vss", "collapsed_n", None, "vss"], ["collapse", "collapsed", "bod_ok"]),
    Strip("XMF8 XMN1", 420, ["collapsed", "vss", "bad"], ["collapsed_n", "bod_ok"]),
    Strip("XMN2 XMN3 XMN4 XMN7", 420, ["vss", "ok", "vss", "ok", "vss"], ["pd_h", "bad", "gone", "collapsed"]),
    Strip("XMN8 XMH4", 420, ["ok_n", "vss", "held"], ["ok", "collapse_n"]),
    Strip("XMH2 XMN9", 1000, ["collapse_n", "vss", "ready"], ["collapse", "ok_n"]),
    Strip("XMN10", 1000, ["ok", "vss", "ok"], ["held"] * 2),
    Strip("XMN5", 1000, ["ready_n", "vss", "ready_n"], ["ok"] * 2),
]

# pmos groups, one well each
on_vdd = [
    Strip("XMS4 XMS2", 420, ["sense_mid", "lost", "sense_mid"], ["present", "vddl"], 750),
    Strip("XMS9 XMS11", 420, ["present", "vdd", "gone"], ["lost", "present"]),
    Strip("XMS3", 420, ["sense_mid", "sense_switch"], ["vddl"], 9000),
    Strip("XMS1", 420, ["sense_switch", "vdd"], ["pd_h"]),
    Strip("XMP8", 420, ["ok_n", "vdd"], ["ok"]),
    Strip("XMD1", 420, ["vdd", "stack"], ["pd_h"], 4000),
    Strip("XMF1 XMF2 XMF3", 420, ["vdd", "latch_mid", "collapsed_n", "latch_mid"], ["collapse", "collapsed", "bod_ok"]),
    Strip("XMF7 XMP1", 420, ["collapsed", "vdd", "bad"], ["collapsed_n", "bod_ok"]),
    Strip("XMP2 XMP3 XMP4 XMP7", 1000, ["vdd", None, None, None, "ok"], ["pd_h", "bad", "gone", "collapsed"]),
]
on_vddl = [
    Strip("XMD36", 1000, ["vddl", "collapse_top"], ["pd_h"]),
    Strip("XMD37", 420, ["collapse_top", "collapse"], ["good"], 2000),
    Strip("XMH1", 420, ["vddl", "collapse_n"], ["collapse"], 12000),
    Strip("XMH3 XMP5", 1000, ["held", "vddl", "ready_n"], ["collapse_n", "ok"]),
    Strip("XMP6", 1000, ["vddl", "ready"] * 4 + ["vddl"], ["ready_n"] * 8),
]
on_stack = [Strip("XMD2", 1000, ["stack", "diode"], ["diode"])]
on_diode = [Strip("XMD3", 1000, ["diode", "good"], ["good"])]


def place(strips, x, base, face, rail_net, rail_y, pins):
    """Draws a row; its last region on the rail's net also gets a channel pin, away from the sense stage."""
    tie = None
    for strip in strips:
        for i, net in enumerate(strip.regions):
            if net == rail_net:
                rows = cuts(strip.width)
                tie = (x + i * (SD + strip.length) + SD // 2, base + face * (rows[-1] + 145))
        x = strip.draw(x, base, face, {rail_net: (rail_y, False)}, pins) + STRIP_GAP
    pins.append((tie[0], rail_net, tie[1]))
    return x - STRIP_GAP


# collapse detector loads: sixteen strips of two 20 um gates on vddl, in series as a serpentine
LOADS, LOAD_GATE, LOAD_PITCH = 16, 20000, 1000
load_height = 3 * SD + 2 * LOAD_GATE
width_n = max(s.width for s in nmos)
rail_n = 0
base_n = rail_n + 610
load_top = base_n + width_n
load_bottom = load_top - load_height
lx = 1700
load_right = lx + (LOADS - 1) * LOAD_PITCH + 420
nx1 = load_right + 1500
rect("poly", lx - 700, load_bottom + SD, load_right + GATE_END, load_bottom + SD + LOAD_GATE)
rect("poly", lx - 700, load_bottom + 2 * SD + LOAD_GATE, load_right + GATE_END, load_bottom + 2 * SD + 2 * LOAD_GATE)
gate_x = lx - 515
bands = (load_bottom + SD + LOAD_GATE // 2, load_bottom + 2 * SD + 3 * LOAD_GATE // 2)
for band in bands:
    square("licon", gate_x, band, 170)
    rect("npc", gate_x - 185, band - 185, gate_x + 185, band + 185)
    rect("li", gate_x - 85, band - 170, gate_x + 85, band + 170)
    square("mcon", gate_x, band, 170)
rect("met1", gate_x - 115, bands[0] - 145, gate_x + 115, bands[1] + 145)
pins_n = [(gate_x, "vddl", bands[1] + 145)]
ends = {}
for i in range(LOADS):
    sx = lx + i * LOAD_PITCH
    rect("diff", sx, load_bottom, sx + 420, load_top)
    for end, cy in (("bottom", load_bottom + SD // 2), ("top", load_top - SD // 2)):
        square("licon", sx + 210, cy, 170)
        ends[i, end] = (sx + 210, cy)
for i in range(LOADS - 1):
    end = "bottom" if i % 2 == 0 else "top"
    (ax, ay), (bx, _) = ends[i, end], ends[i + 1, end]
    rect("li", ax - 165, ay - 85, bx + 165, ay + 85)
ex, ey = ends[0, "top"]
rect("li", ex - 85, ey - 165, ex + 85, ey + 165)
square("mcon", ex, ey, 170)
rect("met1", ex - 115, ey - 145, ex + 115, ey + 145)
pins_n.append((ex, "good", ey + 145))
implant("nsdm", lx, load_right, load_bottom, 1, load_height)

# substrate taps on three sides of the loads, none of their diffusion over 15 um from a tap
left_tap, right_tap, tap_bottom = lx - 1700, load_right + 540, load_bottom - 1000
tap_line("psdm", left_tap, tap_bottom, left_tap + 420, load_top)
tap_line("psdm", left_tap + 920, tap_bottom, right_tap - 500, tap_bottom + 420)
tap_line("psdm", right_tap, tap_bottom, right_tap + 420, load_top)
ex, ey = ends[LOADS - 1, "top"]
rect("li", ex - 165, ey - 85, right_tap + 295, ey + 85)
rect("li", right_tap + 125, rail_n, right_tap + 295, ey + 85)
rect("psdm", left_tap - 130, tap_bottom - 130, right_tap + 550, tap_bottom + 550)
rect("psdm", right_tap - 130, rail_n - 340, nx1 - 130, rail_n + 340)
rect("met1", left_tap + 95, tap_bottom, left_tap + 325, load_top - 200)
rect("met1", left_tap + 95, tap_bottom + 95, right_tap + 325, tap_bottom + 325)
rect("met1", right_tap + 95, tap_bottom, right_tap + 325, load_top - 200)

# nmos row over the vss rail
nx2 = place(nmos, nx1, base_n, 1, "vss", rail_n, pins_n)
implant("nsdm", nx1, nx2, base_n, 1, width_n)
tap_line("psdm", nx1, rail_n - 210, nx2, rail_n + 210)
rect("met1", right_tap + 95, rail_n - 200, nx2, rail_n + 200)
label("met1", "vss", nx1, rail_n - 200, nx1 + 400, rail_n + 200)

# channels
first_n = base_n + width_n + PAD + 450
groups = [(on_vdd, "vdd"), (on_vddl, "vddl"), (on_stack, "stack"), (on_diode, "diode")]
width_p = max(s.width for strips, _ in groups for s in strips)
nets_n = sorted({net for _, net, _ in pins_n})
nets_p = sorted({net for strips, rail in groups for s in strips for net in s.gates + s.regions if net} | {"vdd"})
first_p = first_n + (len(nets_n) + len(nets_p)) * TRACK
base_p = first_p + 450 + PAD + width_p
rail_p = base_p + 610

# pmos groups under their own rails and wells
pins_p = []
x = nx1
for strips, rail in groups:
    left = x
    right = place(strips, left, base_p, -1, rail, rail_p, pins_p)
    implant("psdm", left, right, base_p, -1, width_p)
    tap_line("nsdm", left, rail_p - 210, right, rail_p + 210)
    rect("met1", left, rail_p - 200, right, rail_p + 200)
    rect("nwell", left - 400, base_p - width_p - 400, right + 400, rail_p + 610)
    if rail in ("vdd", "vddl"):
        label("met1", rail, left, rail_p - 200, left + 400, rail_p + 200)
    x = right + WELL_GAP

# the sense nodes on the tracks next to the rows and present and gone farthest from them, because
# their swing coupled into the sense stage widens its gap. lost is joined by a met1 column left of
# both rows rather than by a trunk, which would run beside present's over both channels.
near, far = ["lost", "sink1", "sense_mid", "sense_switch"], ["gone", "present"]
tracks = {}
for pins, first, face in ((pins_n, first_n, 1), (pins_p, first_p, -1)):
    nets = {net for _, net, _ in pins}
    order = [net for net in near if net in nets] + sorted(nets - set(near) - set(far)) + far
    tracks[face] = channel(pins, first, face, order)
tracks_n, tracks_p = tracks[1], tracks[-1]
lost_x = nx1 - 700
lost_n, lost_p = tracks_n.pop("lost"), tracks_p.pop("lost")
draw_tracks({"lost": lost_n}, pins_n, [(lost_x, "lost")])
draw_tracks({"lost": lost_p}, pins_p, [(lost_x, "lost")])
via1(lost_x, lost_n)
via1(lost_x, lost_p)
rect("met1", lost_x - 130, lost_n, lost_x + 130, lost_p)

# capacitors past the channels' right end (xcd, then xch), bottom plates on met3 over their tracks
reach = max(x for x, _, _ in pins_n + pins_p) + 2000
lands = []
for top, bottom, size in (("vdd", "good", 8000), ("collapse_n", "vss", 4500)):
    bottom_tracks = tracks_n if bottom in tracks_n else tracks_p
    plate_y = bottom_tracks[bottom] - 500
    rect("met3", reach, plate_y, reach + size + 2000, plate_y + size + 2000)
    rect("capm", reach + 1000, plate_y + 1000, reach + 1000 + size, plate_y + 1000 + size)
    centre_x, centre_y = reach + 1000 + size // 2, plate_y + 1000 + size // 2
    for dx in (-300, 300):
        for dy in (-300, 300):
            square("via3", centre_x + dx, centre_y + dy, 200)
    via2(reach + 500, bottom_tracks[bottom])
    lands.append((reach + 500, bottom))
    land_x = reach + size + 3600
    top_tracks = tracks_n if top in tracks_n else tracks_p
    via2(land_x, top_tracks[top])
    square("via3", land_x, centre_y, 200)
    rect("met3", land_x - 200, min(top_tracks[top], centre_y) - 400, land_x + 200, max(top_tracks[top], centre_y) + 400)
    rect("met4", centre_x - 700, centre_y - 700, centre_x + 700, centre_y + 700)
    rect("met4", centre_x, centre_y - 300, land_x + 250, centre_y + 300)
    lands.append((land_x, top))
    reach = land_x + 2000

join_channels([(tracks_n, pins_n), (tracks_p, pins_p)], lands)

for port in ("bod_ok", "pd_h", "ok", "ready"):
    tracks, pins = (tracks_n, pins_n) if port in tracks_n else (tracks_p, pins_p)
    x = min(x for x, net, _ in pins if net == port)
    label("met2", port, x - 130, tracks[port] - 130, x + 130, tracks[port] + 130)

# thick-oxide marker over every device
box = cell.bbox()
rect("hvi", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)

write(OUT)
