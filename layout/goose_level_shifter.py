import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import PAD, TRACK, Strip, channel, implant, join_channels, label, rect, row, start, tap_line, write

OUT = "build/layout/goose_level_shifter.gds"

# the thin input inverter sits apart from the 5 v devices, with its own well on vddl; 3 um
# leaves 2.2 um between the two wells, over the 2 um that wells on other supplies need
THIN_GAP = 3000

cell = start("goose_level_shifter")

# nmos row facing up over the vss rail, pmos row facing down under the vdd and vddl rails
thin_n = [Strip("XMNI", 500, ["ab", "vss"], ["a"])]
thin_p = [Strip("XMPI", 3000, ["ab", "vddl"], ["a"])]
thick_n = [
    Strip("XMNA XMNB", 5000, ["set", "vss", "clr"], ["a", "ab"]),
    Strip("XMNY XMNYB", 1000, ["y", "vss", "yb"], ["set", "clr"]),
]
thick_p = [
    Strip("XMPA XMPB", 840, ["set", "vdd", "clr"], ["clr", "set"]),
    Strip("XMPFL XMPFH", 420, ["set", "vdd", "clr"], ["force_low_n", "force_high_n"], 2000),
    Strip("XMPY XMPYB", 2000, ["y", "vdd", "yb"], ["set", "clr"]),
]

x_thin = 1000
x_thick = x_thin + max(s.span for s in thin_n + thin_p) + THIN_GAP
width_n = max(s.width for s in thin_n + thick_n)
width_p = max(s.width for s in thin_p + thick_p)

# nmos
rail_n = 400 + 210
base_n = rail_n + 610
pins_n = []
_, thin_n_end = row(thin_n, x_thin, base_n, 1, {"vss": (rail_n, False)}, pins_n)
_, right_n = row(thick_n, x_thick, base_n, 1, {"vss": (rail_n, False)}, pins_n)
implant("nsdm", x_thin, right_n, base_n, 1, width_n)

# vss rail, its tap split where the thick-oxide marker begins
tap_line("psdm", x_thin, rail_n - 210, thin_n_end, rail_n + 210)
tap_line("psdm", x_thick, rail_n - 210, right_n, rail_n + 210)
rect("met1", x_thin, rail_n - 200, right_n, rail_n + 200)
label("met1", "vss", x_thin, rail_n - 200, x_thin + 400, rail_n + 200)

# channels
first_n = base_n + width_n + PAD + 450
nets_n = sorted({net for _, net, _ in pins_n})
nets_p = sorted({net for strip in thin_p + thick_p for net in strip.gates + strip.regions
                 if net not in (None, "vdd", "vddl")})
first_p = first_n + (len(nets_n) + len(nets_p)) * TRACK
base_p = first_p + 450 + PAD + width_p
rail_p = base_p + 610

# pmos, the thin one in a well of its own on vddl
pins_p = []
_, thin_p_end = row(thin_p, x_thin, base_p, -1, {"vddl": (rail_p, False)}, pins_p)
_, right_p = row(thick_p, x_thick, base_p, -1, {"vdd": (rail_p, False)}, pins_p)
implant("psdm", x_thin, right_p, base_p, -1, width_p)
tap_line("nsdm", x_thin, rail_p - 210, thin_p_end, rail_p + 210)
tap_line("nsdm", x_thick, rail_p - 210, right_p, rail_p + 210)
rect("met1", x_thin, rail_p - 200, thin_p_end, rail_p + 200)
rect("met1", x_thick, rail_p - 200, right_p, rail_p + 200)
rect("nwell", x_thin - 400, base_p - width_p - 400, thin_p_end + 400, rail_p + 610)
rect("nwell", x_thick - 400, base_p - width_p - 400, right_p + 400, rail_p + 610)
label("met1", "vddl", x_thin, rail_p - 200, x_thin + 400, rail_p + 200)
label("met1", "vdd", x_thick, rail_p - 200, x_thick + 400, rail_p + 200)

tracks_n = channel(pins_n, first_n, 1)
tracks_p = channel(pins_p, first_p, -1)
join_channels([(tracks_n, pins_n), (tracks_p, pins_p)], [])

for port, tracks, pins in (("a", tracks_n, pins_n), ("y", tracks_n, pins_n), ("yb", tracks_n, pins_n),
                           ("force_low_n", tracks_p, pins_p), ("force_high_n", tracks_p, pins_p)):
    x = min(x for x, net, _ in pins if net == port)
    label("met2", port, x - 130, tracks[port] - 130, x + 130, tracks[port] + 130)

# thick-oxide marker over the 5 v devices only
box = cell.bbox()
rect("hvi", x_thick - 1000, box.bottom - 500, box.right + 500, box.top + 500)

write(OUT)
