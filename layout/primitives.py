import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# drawing rules in nm, from the kit's 5 v rules with a little margin
SD = 340            # contacted source or drain, 85 from gate and diffusion edge to the contact
CUT = 380           # contact pitch along a finger; mcon needs 190 of space
GATE_END = 150      # poly past the diffusion on the far side
PAD = 630           # poly past the diffusion on the pin side, holding the gate contact
STRIP_GAP = 400
TAP_GAP = 400       # 5 v diffusion to the opposite tap
TRACK = 440
TRUNK = 700


def rect(layer, x1, y1, x2, y2, table=LAYERS):
    cell.shapes(layout.layer(*table[layer])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(layer, text, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2, PIN)
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def cuts(width):
    """Centres of the contacts along a finger of this width, from its base edge."""
    count = max(1, (width - 370) // CUT + 1)
    first = (width - (count - 1) * CUT) // 2
    first -= first % 5
    return [first + i * CUT for i in range(count)]


def via1(x, y):
    square("via1", x, y, 150)
    rect("met1", x - 130, y - 175, x + 130, y + 175)
    rect("met2", x - 130, y - 130, x + 130, y + 130)


def via2(x, y):
    square("via2", x, y, 200)
    rect("met2", x - 185, y - 140, x + 185, y + 140)
    rect("met3", x - 170, y - 165, x + 170, y + 165)


class Strip:
    """One diffusion with its gates; pins face +1 (up) or -1 (down) from the base edge."""

    def __init__(self, name, width, regions, gates, length=500):
        self.name, self.width, self.regions, self.gates, self.length = name, width, regions, gates, length

    @property
    def span(self):
        return len(self.regions) * SD + len(self.gates) * self.length

    def draw(self, x, base, face, base_nets, pins):
        y = lambda d: base + face * d
        w, length = self.width, self.length
        rect("diff", x, y(0), x + self.span, y(w))
        for i, net in enumerate(self.gates):
            gx = x + SD + i * (SD + length)
            centre = gx + length // 2
            rect("poly", gx, y(-GATE_END), gx + length, y(w + PAD))
            square("licon", centre, y(w + 465), 170)
            rect("npc", centre - 185, y(w + 280), centre + 185, y(w + 650))
            rect("li", centre - 85, y(w + 295), centre + 85, y(w + 635))
            square("mcon", centre, y(w + 465), 170)
            pins.append((centre, net, y(w + 320)))
        for i, net in enumerate(self.regions):
            if net is None:
                continue
            centre = x + i * (SD + length) + SD // 2
            rows = cuts(w)
            for d in rows:
                square("licon", centre, y(d), 170)
                square("mcon", centre, y(d), 170)
            rect("li", centre - 85, y(rows[0] - 170), centre + 85, y(rows[-1] + 170))
            if net in base_nets:
                target, contact = base_nets[net]
                rect("met1", centre - 115, target, centre + 115, y(rows[-1] + 145))
                if contact:
                    via1(centre, target)
            else:
                rect("met1", centre - 115, y(rows[0] - 145), centre + 115, y(rows[-1] + 145))
                pins.append((centre, net, y(rows[0] - 145)))
        return x + self.span


def row(strips, x, base, face, base_nets, pins, gap=STRIP_GAP):
    start = x
    for strip in strips:
        x = strip.draw(x, base, face, base_nets, pins) + gap
    return start, x - gap


def implant(layer, x1, x2, base, face, depth):
    rect(layer, x1 - 130, base - face * 130, x2 + 130, base + face * (depth + 130))


def tap_line(kind, x1, y1, x2, y2):
    """A tap with contacts every 760 nm along its long side; returns the contact centres."""
    rect("tap", x1, y1, x2, y2)
    rect(kind, x1 - 130, y1 - 130, x2 + 130, y2 + 130)
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = (length - 400) // 760 + 1
    first = x1 + 200 if along_x else y1 + 200
    centres = []
    for i in range(count):
        cx, cy = (first + i * 760, (y1 + y2) // 2) if along_x else ((x1 + x2) // 2, first + i * 760)
        square("licon", cx, cy, 170)
        square("mcon", cx, cy, 170)
        centres.append((cx, cy))
    (ax, ay), (bx, by) = centres[0], centres[-1]
    grow_x, grow_y = (165, 85) if along_x else (85, 165)
    rect("li", ax - grow_x, ay - grow_y, bx + grow_x, by + grow_y)
    return centres


def channel(pins, first, face, order=None):
    """Met2 tracks, one a net, stepping away from the pins; each met1 stub drops a via on its own track."""
    nets = order or sorted({net for _, net, _ in pins})
    tracks = {net: first + face * i * TRACK for i, net in enumerate(nets)}
    for x, net, start in pins:
        top = tracks[net] + face * 175
        rect("met1", x - 115, start, x + 115, top)
        via1(x, tracks[net])
    return tracks


def draw_tracks(tracks, pins, trunks):
    for net, y in tracks.items():
        xs = [x for x, pin_net, _ in pins if pin_net == net]
        xs += [x for x, trunk_net in trunks if trunk_net == net]
        rect("met2", min(xs) - 200, y - 130, max(xs) + 200, y + 130)



def free_x(x, taken):
    """The x nearest the one wanted that keeps a trunk's pitch from every x taken."""
    step = 0
    while any(abs(x + step - t) < TRUNK for t in taken):
        step = -step if step > 0 else TRUNK - step
    return x + step


def centres(every, nets):
    """The mean x of each net's pins over the channels."""
    wanted = {}
    for net in nets:
        xs = [x for _, pins in every for x, pin_net, _ in pins if pin_net == net]
        wanted[net] = sum(xs) // len(xs)
    return wanted


def join_channels(every, rails):
    """Met3 trunks, one a net found in more than one channel, each as near its pins as the others allow."""
    trunks, taken = [], [x for x, _ in rails]
    shared = sorted({net for tracks, _ in every for net in tracks if net not in ("vss", "vdd")
                     and sum(net in tracks for tracks, _ in every) > 1})
    wanted = centres(every, shared)
    for net in sorted(shared, key=wanted.get):
        x = free_x(wanted[net] - wanted[net] % 10, taken)
        taken.append(x)
        trunks.append((x, net))
        ys = [tracks[net] for tracks, _ in every if net in tracks]
        for y in ys:
            via2(x, y)
        rect("met3", x - 170, min(ys) - 165, x + 170, max(ys) + 165)
    for tracks, pins in every:
        draw_tracks(tracks, pins, trunks + rails)
    return trunks


layout = db.Layout()
layout.dbu = 0.001
cell = None


def start(name):
    """The cell that every drawing call below adds to."""
    global cell
    cell = layout.create_cell(name)
    return cell


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


# res_high_po_0p35 unit: a 350 nm poly strip whose body (polyres) is the drawn l, with a 2 um
# slot contact in a head at each end
RES_WIDTH = 350
RES_HEAD = 2080


def resistor_row(xs, y, length):
    """Vertical resistor units centred on xs, poly from y up; returns the bottom and top pad edges."""
    top = y + 2 * RES_HEAD + length
    for x in xs:
        rect("poly", x - RES_WIDTH // 2, y, x + RES_WIDTH // 2, top)
        rect("polyres", x - RES_WIDTH // 2, y + RES_HEAD, x + RES_WIDTH // 2, top - RES_HEAD)
        for end in (y, top - RES_HEAD - 80):
            rect("licon", x - 95, end + 80, x + 95, end + RES_HEAD)
        for low, high, sign in ((y, y + RES_HEAD + 80, 1), (top - RES_HEAD - 80, top, -1)):
            rect("li", x - 175, low, x + 175, high)
            for i in range(6):
                start = (low + 95 + i * 360) if sign > 0 else (high - 265 - i * 360)
                rect("mcon", x - 85, start, x + 85, start + 170)
        rect("met1", x - 125, y + 30, x + 125, y + RES_HEAD + 55)
        rect("met1", x - 125, top - RES_HEAD - 55, x + 125, top - 30)
    left, right = min(xs), max(xs)
    rect("psdm", left - 285, y - 110, right + 285, top + 110)
    rect("npc", left - 270, y - 95, right + 270, top + 95)
    rect("rpm", left - 635, y - 200, right + 635, top + 200)
    return y + 30, top - 30
