import sys
from collections import Counter, defaultdict

import gdstk

# DEVICES
# w, l and nf of every device as the schematics give them, w summed over the fingers
SIZE = {
    "invp": (1.0, 0.15, 1), "invn": (0.5, 0.15, 1),
    "upn": (3.0, 0.5, 1), "upp": (1.5, 0.5, 1), "dnp": (8.0, 0.5, 1), "dnn": (1.0, 0.5, 1),
    "outp": (3.0, 0.5, 1), "outn": (1.0, 0.5, 1),
    "detn": (0.42, 3.0, 1), "detp": (0.42, 4.0, 1), "detinvp": (1.0, 0.5, 1), "detinvn": (1.0, 0.5, 1),
    "holdp": (4.0, 0.5, 1), "holdn": (0.5, 0.5, 1), "orp": (2.0, 0.5, 1), "orn": (2.0, 0.5, 1),
    "offp": (2.0, 0.5, 1), "offn": (1.0, 0.5, 1),
    "senpp": (12.0, 0.5, 2), "senpn": (3.8, 1.0, 1), "sennp": (3.8, 0.5, 1), "sennn": (6.0, 0.5, 1),
    "nandp": (4.0, 0.5, 1), "nandn": (6.0, 0.5, 1), "norp": (6.0, 0.5, 1), "norn": (2.0, 0.5, 1),
    "pdrv1p": (6.0, 0.5, 1), "pdrv1n": (2.0, 0.5, 1), "pdrv2p": (12.0, 0.5, 2), "pdrv2n": (4.0, 0.5, 1),
    "pdrv3p": (60.0, 0.5, 6), "pdrv3n": (20.0, 0.5, 2), "pdrv4p": (300.0, 0.5, 30), "pdrv4n": (80.0, 0.5, 8),
    "ndrv1p": (4.0, 0.5, 1), "ndrv1n": (1.4, 0.5, 1), "ndrv2p": (8.0, 0.5, 1), "ndrv2n": (3.0, 0.5, 1),
    "ndrv3p": (40.0, 0.5, 4), "ndrv3n": (10.0, 0.5, 1), "ndrv4p": (100.0, 0.5, 10), "ndrv4n": (50.0, 0.5, 5),
    "power_p": (9200.0, 0.5, 920), "power_n": (3000.0, 0.5, 300),
}
# Rows of the devices with 10 um fingers, fingers in each row
ROWS = {"power_p": [115] * 8, "power_n": [38] * 4 + [37] * 4, "pdrv4p": [15, 15], "pdrv4n": [8],
        "ndrv4p": [10], "ndrv4n": [5]}


def finger(key):
    return SIZE[key][0] / SIZE[key][2]


for key, counts in ROWS.items():
    if sum(counts) != SIZE[key][2] or finger(key) != 10.0:
        raise ValueError(f"the rows of {key} do not hold its fingers")

# LAYERS
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20),
}
# Cut size, cut space and the enclosure kept on every side of a cut
CUT = {"licon": (0.17, 0.17, 0.06), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
       "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31)}
METALS = ["met1", "met2", "met3", "met4", "met5"]

# FLOORPLAN
ROW_PITCH = 12.0     # power rows: tap strip, 10 um fingers, gate bar
STRIPES = [("s", -0.8, 2.05), ("d", 2.35, 4.55), ("s", 4.85, 7.05), ("d", 7.35, 9.4)]
STRAP, STRAP_SPACE = 4.6, 0.4
TRACK, TRACK_PITCH = 0.3, 0.5
BAND = 47.2          # met5 out below, pvdd and vneg above
SUPPLIES = {"pvdd", "vneg", "gnd", "dvdd"}

cell = gdstk.Cell("hd_chan")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def shape(layer, polygons):
    for polygon in polygons:
        cell.add(gdstk.Polygon(polygon.points, *LAYER[layer]))


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=5))


def cuts(layer, x0, y0, x1, y1, pitch_y=None):
    """Square cuts centred in a box, the layer's enclosure kept inside the box."""
    size, space, keep = CUT[layer]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    x0, y0, x1, y1 = x0 + keep, y0 + keep, x1 - keep, y1 - keep
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    step_y = pitch_y or size + space
    nx = int((x1 - x0 - size) / (size + space) + 1e-6) + 1
    ny = int((y1 - y0 - size) / step_y + 1e-6) + 1
    start_x = x0 + int((x1 - x0 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005
    start_y = y0 + int((y1 - y0 - size - (ny - 1) * step_y) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = start_x + i * (size + space), start_y + j * step_y
            box(layer, x, y, x + size, y + size)


def via_stack(x0, y0, x1, y1, bottom, top):
    """Cuts and pads from one metal up to another over the same box."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        box(METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(f"via{level + 1}", x0, y0, x1, y1)


def strip_cuts(x0, y0, x1, y1):
    """Licons, li and mcons along a tap strip 0.41 wide."""
    if x1 - x0 > y1 - y0:
        cy = (y0 + y1) / 2
        cuts("licon", x0 + 0.06, cy - 0.145, x1 - 0.06, cy + 0.145)
        box("li", x0, cy - 0.085, x1, cy + 0.085)
        cuts("mcon", x0 + 0.04, cy - 0.145, x1 - 0.04, cy + 0.145)
    else:
        cx = (x0 + x1) / 2
        cuts("licon", cx - 0.145, y0 + 0.06, cx + 0.145, y1 - 0.06)
        box("li", cx - 0.085, y0, cx + 0.085, y1)
        cuts("mcon", cx - 0.145, y0 + 0.04, cx + 0.145, y1 - 0.04)


def tap(x0, y0, x1, y1, kind, contacts=None):
    """Tap strip with its implant, contacts and met1; kind "n" or "p". contacts limits where the cuts go."""
    box("tap", x0, y0, x1, y1)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 > y1 - y0:
        c0, c1 = contacts or (x0, x1)
        strip_cuts(c0, y0, c1, y1)
    else:
        c0, c1 = contacts or (y0, y1)
        strip_cuts(x0, c0, x1, c1)
    box("met1", x0, y0, x1, y1)


def ring(x0, y0, x1, y1, kind, width=0.41):
    """Guard ring of tap just outside a box."""
    tap(x0 - width, y0 - width, x0, y1 + width, kind, (y0 + 0.3, y1 - 0.3))
    tap(x1, y0 - width, x1 + width, y1 + width, kind, (y0 + 0.3, y1 - 0.3))
    tap(x0 - width, y0 - width, x1 + width, y0, kind, (x0 + 0.3, x1 - 0.3))
    tap(x0 - width, y1, x1 + width, y1 + width, kind, (x0 + 0.3, x1 - 0.3))


def well_ring(boxes, planes, crossing):
    """Deep n-well over the union of boxes with its n-well ring and n tap ring, a pvdd ring of met2 to met4
    over the taps, via4 up wherever one of the planes lies above, and a gnd ring of p tap round it all.
    met4 keeps out of the crossing boxes. Returns the box that HVI must cover, 0.4 um beyond the gnd ring."""
    region = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")

    def grown(distance):
        return gdstk.offset(region, distance, join="miter", use_union=True)

    def sides(distance, half, trim):
        """Boxes of half width across each straight side of the outline grown by distance, trim short at both ends."""
        for polygon in grown(distance):
            points = list(polygon.points)
            for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
                if abs(ay - by) < 1e-6 and abs(ax - bx) > 2 * trim + 0.5:
                    yield min(ax, bx) + trim, ay - half, max(ax, bx) - trim, ay + half
                elif abs(ax - bx) < 1e-6 and abs(ay - by) > 2 * trim + 0.5:
                    yield ax - half, min(ay, by) + trim, ax + half, max(ay, by) - trim

    # DEEP N-WELL AND ITS N TAP RING
    shape("dnwell", region)
    shape("nwell", gdstk.boolean(grown(0.4), grown(-1.03), "not"))
    taps = gdstk.boolean(grown(-0.1), grown(-0.51), "not")
    for layer in ("tap", "met1"):
        shape(layer, taps)
    shape("nsdm", gdstk.boolean(grown(0.025), grown(-0.635), "not"))
    for x0, y0, x1, y1 in sides(-0.305, 0.205, 0.5):
        strip_cuts(x0, y0, x1, y1)
        cuts("via1", x0, y0, x1, y1)

    # PVDD RING
    # Every side of the tap ring reaches pvdd through 2 um of met2, met3 and met4, since met5 above
    # it is out or vneg over most of its length.
    band = gdstk.boolean(grown(1.1), grown(-0.9), "not")
    keep_out = [gdstk.rectangle(b[:2], b[2:]) for b in crossing]
    shape("met2", band)
    shape("met3", band)
    shape("met4", gdstk.boolean(band, keep_out, "not"))
    for side in sides(0.1, 1.0, 1.05):
        cuts("via2", *side)
        for part in gdstk.boolean(gdstk.rectangle(side[:2], side[2:]), keep_out, "not"):
            (x0, y0), (x1, y1) = part.bounding_box()
            cuts("via3", x0, y0, x1, y1)
            for px0, py0, px1, py1 in planes:
                vx0, vy0, vx1, vy1 = max(x0, px0), max(y0, py0), min(x1, px1), min(y1, py1)
                if vx1 - vx0 > 1.5 and vy1 - vy0 > 1.5:
                    cuts("via4", vx0, vy0, vx1, vy1)

    # GND RING
    ring_gnd = gdstk.boolean(grown(1.11), grown(0.7), "not")
    for layer in ("tap", "met1"):
        shape(layer, ring_gnd)
    shape("psdm", gdstk.boolean(grown(1.235), grown(0.575), "not"))
    for x0, y0, x1, y1 in sides(0.905, 0.205, 0.5):
        strip_cuts(x0, y0, x1, y1)
    return [tuple(corner) for corner in gdstk.Polygon(grown(1.51)[0].points).bounding_box()]


def fingers(key, source, gate, drain):
    """A strip of nf fingers, sources at both ends for an even count."""
    nets = [source]
    for n in range(SIZE[key][2]):
        nets += [gate, drain if n % 2 == 0 else source]
    return key, nets


# STRIPS OF SMALL DEVICES
# A strip is one diffusion with its gates: nets alternate column, gate, column, ... Columns and
# gates are contacted on the side away from the tap strips, and run out in met1 to the channel.

def column(cx, lo, hi, half, limit=None):
    """Licons, li, mcons and met1 of one source or drain column: (met1 bottom, met1 top). limit keeps
    the mcons and met1 below that height."""
    count = int((hi - lo - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    ly0 = lo + int((hi - lo - span) / 2 / 0.005) * 0.005
    cuts("licon", cx - 0.145, ly0 - 0.06, cx + 0.145, ly0 + span + 0.06)
    box("li", cx - 0.085, ly0 - 0.09, cx + 0.085, ly0 + span + 0.09)
    top = min(ly0 + span, limit - 0.06) if limit else ly0 + span
    mcount = int((top - ly0 - 0.17) / 0.36 + 1e-6) + 1
    mspan = (mcount - 1) * 0.36 + 0.17
    my0 = ly0 + int((top - ly0 - mspan) / 2 / 0.005) * 0.005
    cuts("mcon", cx - 0.145, my0 - 0.06, cx + 0.145, my0 + mspan + 0.06)
    bottom, top = my0 - 0.06, my0 + mspan + 0.06
    if top - bottom < 0.4:
        bottom, top = (bottom + top) / 2 - 0.2, (bottom + top) / 2 + 0.2
    box("met1", cx - half, bottom, cx + half, top)
    return bottom, top


def strip(x0, base, s, key, nets, rail, rail_y):
    """One diffusion strip, growing from base in direction s: (right edge, outward terminals)."""
    width, length = finger(key), SIZE[key][1]
    sd = 0.29 if length >= 0.5 else 0.65
    gates = (len(nets) - 1) // 2
    x1 = x0 + gates * (sd + length) + sd
    outer = base + s * width
    lo, hi = sorted((base, outer))
    box("diff", x0, lo, x1, hi)
    terminals = []
    for i in range(gates + 1):
        cx = x0 + i * (sd + length) + sd / 2
        bottom, top = column(cx, lo, hi, 0.115)
        inner_end, outer_end = (bottom, top) if s > 0 else (top, bottom)
        if nets[2 * i] == rail:
            box("met1", cx - 0.115, rail_y, cx + 0.115, inner_end)
        else:
            terminals.append((nets[2 * i], cx, outer_end))
    for j in range(1, gates + 1):
        gx = x0 + (j - 1) * (sd + length) + sd + length / 2
        cy = outer + s * 0.32
        box("poly", gx - length / 2, base - s * 0.13, gx + length / 2, outer + s * 0.485 if length >= 0.27 else cy)
        if length < 0.27:
            box("poly", gx - 0.135, cy - 0.165, gx + 0.135, cy + 0.165)
        box("licon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
        box("npc", gx - 0.185, cy - 0.185, gx + 0.185, cy + 0.185)
        box("li", gx - 0.175, cy - 0.085, gx + 0.175, cy + 0.085)
        box("mcon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
        terminals.append((nets[2 * j - 1], gx, cy - s * 0.145))
    return x1, terminals


def track_nets(row, rail):
    return list(dict.fromkeys(nets[i] for _, nets in row for i in range(len(nets))
                              if (i % 2 or nets[i] != rail) and NEEDS_TRACK[nets[i]]))


def reach(row, rail, gap):
    """How far a row and its channel reach from the stack's centre line."""
    return gap + max(finger(key) for key, _ in row) + 0.9 + (len(track_nets(row, rail)) - 1) * TRACK_PITCH + 0.5


class Stack:
    """P strips above two tap strips, N strips below, each row with its channel of met2 tracks beyond it.
    Tracks and rails are drawn once the lanes are placed, since each reaches its lanes."""

    def __init__(self, x0, y0, prow, nrow, rails, hv=True, nwell=None, width=0.0, ring=False):
        self.rails, self.tracks, self.edge, extent = rails, {}, {}, {}
        self.rail_y = {"p": (y0 + 0.3, y0 + 0.95), "n": (y0 - 0.95, y0 - 0.3)}
        for side, row, s, gap in (("p", prow, 1, 1.11), ("n", nrow, -1, 1.21)):
            base, x = y0 + s * gap, x0
            terminals = []
            for key, nets in row:
                x, found = strip(x, base, s, key, nets, rails[side], y0 + s * 0.65)
                terminals += found
                x += 0.4
            tallest = max(finger(key) for key, _ in row)
            extent[side] = (x0, x - 0.4, base, base + s * tallest)
            first = base + s * (tallest + 0.9)
            for k, net in enumerate(track_nets(row, rails[side])):
                self.tracks[side, net] = [first + s * k * TRACK_PITCH, []]
                self.edge[side] = first + s * k * TRACK_PITCH
            for net, x, end in terminals:
                if NEEDS_TRACK[net]:
                    y, xs = self.tracks[side, net]
                    xs.append(x)
                    box("met1", x - 0.115, end, x + 0.115, y)
                    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

        # TAPS AND WELLS
        px0, px1, pb, pt = extent["p"]
        nx0, nx1, nb, nt = extent["n"]
        end = 0.71 if ring else 0.3
        self.x0, self.x1 = min(px0 - end, nx0 - 0.3), max(px1 + end, nx1 + 0.3, x0 + width)
        tap(px0 - 0.3, y0 + 0.4, px1 + 0.3, y0 + 0.81, "n")
        tap(nx0 - 0.3, y0 - 0.81, nx1 + 0.3, y0 - 0.4, "p")
        self.rail_x = {side: [self.x0, self.x1] for side in "pn"}
        well = (px0 - 0.7, y0, px1 + 0.7, pt + 0.4)
        if ring:
            # n tap ring round the P row, closed beyond its channel
            far = self.edge["p"] + 0.45
            tap(px0 - 0.71, far, px1 + 0.71, far + 0.41, "n", (px0, px1))
            for x in (px0 - 0.71, px1 + 0.3):
                tap(x, y0 + 0.4, x + 0.41, far + 0.41, "n", (y0 + 1.11, far - 0.3))
            well = (px0 - 1.11, y0, px1 + 1.11, far + 0.81)
            self.edge["p"] = far + 0.81
        box("nwell", *(nwell or well))
        box("psdm", px0 - 0.125, pb - 0.125, px1 + 0.125, pt + 0.125)
        box("nsdm", nx0 - 0.125, nt - 0.125, nx1 + 0.125, nb + 0.125)
        if hv:
            box("hvntm", nx0 - 0.185, nt - 0.185, nx1 + 0.185, nb + 0.185)
        self.top, self.bottom = self.edge["p"] + 0.5, self.edge["n"] - 0.5

    def anchors(self):
        for (side, net), (y, xs) in self.tracks.items():
            yield net, ("track", side, y, xs)
        for side, net in self.rails.items():
            yield net, ("rail", side, sum(self.rail_y[side]) / 2, self.rail_x[side])

    def draw(self, lanes):
        for (side, net), (y, xs) in self.tracks.items():
            box("met2", min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)
        for side in "pn":
            (x0, x1), (y0, y1) = self.rail_x[side], self.rail_y[side]
            box("met1", x0, y0, x1, y1)
            box("met2", x0, y0, x1, y1)
            for x in range(int(x0) + 1, int(x1), 3):
                if all(abs(x - lx) > lw / 2 + 0.5 for lx, _, _, lw in lanes):
                    box("via1", x - 0.075, (y0 + y1) / 2 - 0.075, x + 0.075, (y0 + y1) / 2 + 0.075)


# LANES AND BUSES
# A net that leaves a channel runs north or south in a met3 lane inside its own stack, at a free
# place near the middle of what it joins. A net in several stacks joins its lanes with a met4 bus
# over the stacks.

def free_place(lanes, x, low, high, y0, y1, width):
    for step in range(4000):
        for place in (x + step * 0.05, x - step * 0.05):
            if low + width / 2 <= place <= high - width / 2 and all(
                    abs(place - lx) >= (width + lw) / 2 + 0.35 or y1 + 1.0 < ly0 or ly1 + 1.0 < y0
                    for lx, ly0, ly1, lw in lanes):
                return place
    raise ValueError(f"no room for a lane near {x}")


def wire(stacks, fixed, bus_zone):
    """Lanes and buses for every net that leaves a channel. fixed gives a lane's stack, place and ends."""
    found = defaultdict(lambda: defaultdict(list))
    for number, stack in enumerate(stacks):
        for net, anchor in stack.anchors():
            found[net][number].append(anchor)
    buses, y = {}, bus_zone[0]
    for net in sorted((net for net in found if len(found[net]) > 1), key=lambda net: net not in SUPPLIES):
        width = 1.5 if net in SUPPLIES else 0.4
        buses[net] = (y + width / 2, width, [])
        y += width + 0.5
    if y > bus_zone[1]:
        raise ValueError("the buses do not fit over the stacks")

    lanes = []
    order = [(net, number) for net, (number, _, _) in fixed.items()]
    order += [(net, number) for net in found for number in found[net] if (net, number) not in order]
    for net, number in order:
        stack, anchors = stacks[number], found[net][number]
        pins = fixed[net][2] if fixed.get(net, (None,))[0] == number else []
        if len(anchors) + len(pins) < 2 and net not in buses:
            continue
        width = 1.0 if net in SUPPLIES else 0.34
        ys = [anchor[2] for anchor in anchors] + pins
        if net in buses:
            by, bw, _ = buses[net]
            ys += [by - bw / 2 + 0.2, by + bw / 2 - 0.2]
        if pins:
            x = fixed[net][1]
        else:
            centres = sorted((min(a[3]) + max(a[3])) / 2 if a[0] == "rail" else sum(a[3]) / len(a[3]) for a in anchors)
            x = free_place(lanes, centres[len(centres) // 2], stack.x0, stack.x1, min(ys), max(ys), width)
        lanes.append((x, min(ys), max(ys), width))
        box("met3", x - width / 2, min(ys) - 0.25, x + width / 2, max(ys) + 0.25)
        places = [x] if width < 0.5 else [x - 0.2, x + 0.2]
        for kind, side, y, xs in anchors:
            if kind == "track":
                xs.extend([x - width / 2 + 0.1, x + width / 2 - 0.1])
                for vx in places:
                    box("via2", vx - 0.1, y - 0.1, vx + 0.1, y + 0.1)
            else:
                xs[0], xs[1] = min(xs[0], x - width / 2), max(xs[1], x + width / 2)
                ry0, ry1 = stack.rail_y[side]
                via_stack(x - width / 2, ry0, x + width / 2, ry1, "met1", "met3")
        if net in buses:
            by, bw, xs = buses[net]
            xs.append(x)
            for vx in places:
                for vy in ([by] if bw < 1 else [by - 0.3, by + 0.3]):
                    box("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    for net, (by, bw, xs) in buses.items():
        width = 1.0 if net in SUPPLIES else 0.34
        box("met4", min(xs) - width / 2, by - bw / 2, max(xs) + width / 2, by + bw / 2)
    for stack in stacks:
        stack.draw(lanes)


# POWER ROWS
def power_row(x0, y0, count, kind, tap_span, reach=None, ring_contacts=None):
    """count fingers of 10 um above their tap strip, with stripes over the row for source and drain
    and a met1 gate bar; reach widens stripes ("s", "d") and sets the met2 over the gate bar ("g")."""
    reach = reach or {}
    x1 = x0 + count * 0.79 + 0.29
    box("diff", x0, y0, x1, y0 + 10)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 10.125)
    if kind == "n":
        box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y0 + 10.185)
    tap(tap_span[0], y0 - 0.81, tap_span[1], y0 - 0.4, "n" if kind == "p" else "p", ring_contacts)
    stripes = []
    for net, sy0, sy1 in STRIPES:
        sx0, sx1 = reach.get(net, (x0 - 0.1, x1 + 0.1))
        box("met2", sx0, y0 + sy0, sx1, y0 + sy1)
        stripes.append((net, y0 + sy0, y0 + sy1))
    sx0, sx1 = reach.get("s", (x0 - 0.1, x1 + 0.1))
    cuts("via1", max(tap_span[0], sx0) + 0.3, y0 - 0.81, min(tap_span[1], sx1) - 0.3, y0 - 0.4)

    for i in range(count + 1):
        cx = x0 + i * 0.79 + 0.145
        bottom, top = column(cx, y0, y0 + 10, 0.185, y0 + 9.5)
        for name, sy0, sy1 in stripes:
            if name == ("s" if i % 2 == 0 else "d"):
                cuts("via1", cx - 0.16, max(bottom, sy0), cx + 0.16, min(top, sy1), 0.32)

    for j in range(count):
        gx = x0 + 0.54 + j * 0.79
        box("poly", gx - 0.25, y0 - 0.13, gx + 0.25, y0 + 10.485)
        box("licon", gx - 0.085, y0 + 10.235, gx + 0.085, y0 + 10.405)
        box("mcon", gx - 0.085, y0 + 10.235, gx + 0.085, y0 + 10.405)
    box("li", x0 + 0.29, y0 + 10.235, x1 - 0.29, y0 + 10.405)
    box("npc", x0 + 0.355, y0 + 10.135, x1 - 0.355, y0 + 10.505)
    box("met1", x0 + 0.29, y0 + 9.75, x1 - 0.29, y0 + 10.435)
    gx0, gx1 = reach.get("g", (x0 + 0.29, x1 - 0.29))
    box("met2", gx0, y0 + 9.7, gx1, y0 + 10.6)
    cuts("via1", max(gx0, x0 + 0.29), y0 + 9.75, min(gx1, x1 - 0.29), y0 + 10.435)


def straps(rows, bands):
    """met3 and met4 straps across a power array, alternating source and drain, with via4 up to met5
    where that net's band lies over the strap. rows holds (y, x0, x1) of each row's stripes."""
    x0, x1 = min(r[1] for r in rows), max(r[2] for r in rows)
    count = int((x1 - x0 + STRAP_SPACE) / (STRAP + STRAP_SPACE))
    left = x0 + ((x1 - x0) - count * STRAP - (count - 1) * STRAP_SPACE) / 2
    y0, y1 = rows[0][0] - 0.8, rows[-1][0] + 9.4
    for n in range(count):
        net = "s" if n % 2 == 0 else "d"
        sx0 = snap(left + n * (STRAP + STRAP_SPACE))
        sx1 = sx0 + STRAP
        box("met3", sx0, y0, sx1, y1)
        box("met4", sx0, y0, sx1, y1)
        for y, rx0, rx1 in rows:
            for name, sy0, sy1 in STRIPES:
                if name == net:
                    cuts("via2", max(sx0, rx0), y + sy0, min(sx1, rx1), y + sy1)
        y = y0 + 1.0
        while y + 0.5 < y1:
            cuts("via3", sx0, y, sx1, y + 0.38)
            y += 2.4
        band_y0, band_y1 = bands[net]
        y = max(y0, band_y0) + 0.2
        while y + 1.62 < min(y1, band_y1) - 0.2:
            cuts("via4", sx0, y, sx1, y + 1.42)
            y += 3.2


def guarded(x0, ys, counts, kind, reach):
    """Rows of one device in a guard ring of its own, a tap strip under each row. Returns the ring's inner box."""
    gap = 0.3 if kind == "p" else 0.4
    x1 = x0 + max(counts) * 0.79 + 0.29
    inner = (x0 - gap, ys[0] - 0.4, x1 + gap, ys[-1] + 10.785)
    for y, count in zip(ys, counts):
        power_row(x0, y, count, kind, (inner[0] - 0.41, inner[2] + 0.41), reach, (inner[0] + 0.3, inner[2] - 0.3))
    ring(*inner, "n" if kind == "p" else "p")
    return inner


def power_array(x0, key, kind, gate_reach, bands):
    """An output device: rows of fingers in their own guard ring, gate bars out to one side."""
    counts = ROWS[key]
    ys = [r * ROW_PITCH for r in range(len(counts))]
    inner = guarded(x0, ys, counts, kind, {"g": gate_reach})
    straps([(y, x0 - 0.1, x0 + count * 0.79 + 0.39) for y, count in zip(ys, counts)], bands)
    return inner


# NETLIST
def shifter(prefix, inp, out, outb):
    def n(name):
        return f"{prefix}.{name}"
    core = ([("invp", ["dvdd", inp, n("inb")]), ("invp", ["dvdd", n("inb"), n("ina")])],
            [("invn", ["gnd", inp, n("inb")]), ("invn", ["gnd", n("inb"), n("ina")])])
    up = ([("upp", ["pvdd", n("midb"), n("mid")]), ("upp", ["pvdd", n("mid"), n("midb")])],
          [("upn", ["gnd", n("ina"), n("midb")]), ("upn", ["gnd", n("inb"), n("mid")])])
    down = ([("dnp", ["pvdd", n("midb"), n("low")]), ("dnp", ["pvdd", n("mid"), n("lowb")]),
             ("outp", ["pvdd", n("low"), outb]), ("outp", ["pvdd", n("lowb"), out])],
            [("dnn", ["vneg", n("midb"), n("tail"), n("lowb"), n("low")]),
             ("dnn", ["vneg", n("mid"), n("tailb"), n("low"), n("lowb")]),
             ("outn", ["vneg", n("low"), outb]), ("outn", ["vneg", n("lowb"), out])])
    return core, up, down


SHIFT_IN = shifter("ls_in", "in", "drv_in", "ls_inb")
SHIFT_OFF = shifter("ls_off", "off", "ls_off", "ls_offb")

# Each stack is (P strips, N strips), and each strip (size, nets)
CORE = (SHIFT_IN[0][0] + SHIFT_OFF[0][0], SHIFT_IN[0][1] + SHIFT_OFF[0][1])
GROUNDED = (SHIFT_IN[1][0] + SHIFT_OFF[1][0] + [("detp", ["pvdd", "gnd", "det"]), ("detinvp", ["pvdd", "det", "detb"])],
            SHIFT_IN[1][1] + SHIFT_OFF[1][1] + [("detn", ["gnd", "dvdd", "det"]), ("detinvn", ["gnd", "det", "detb"])])
LATCHES = (
    SHIFT_IN[2][0] + SHIFT_OFF[2][0] + [
        ("holdp", ["pvdd", "detb", "hold"]), ("holdp", ["pvdd", "det", "holdb"]),
        ("orp", ["drv_off", "ls_offb", "pvdd", "holdb", "drv_off"])],
    SHIFT_IN[2][1] + SHIFT_OFF[2][1] + [
        ("holdn", ["vneg", "detb", "holdt", "holdb", "hold"]), ("holdn", ["vneg", "det", "holdtb", "hold", "holdb"]),
        ("orn", ["drv_off", "ls_offb", "ornet", "holdb", "vneg"])])
DRIVER = (
    [("offp", ["pvdd", "drv_off", "offb"]),
     fingers("senpp", "pvdd", "pg", "pgsense"), ("sennp", ["pvdd", "ng", "ngsense"]),
     ("nandp", ["pvdd", "drv_in", "preq", "offb", "pvdd", "ngsense", "preq"]),
     ("norp", ["pvdd", "drv_in", "nor1", "drv_off", "nor2", "pgsense", "nreq"]),
     ("pdrv1p", ["pvdd", "preq", "p1"]), fingers("pdrv2p", "pvdd", "p1", "p2"),
     fingers("pdrv3p", "pvdd", "p2", "p3"),
     ("ndrv1p", ["pvdd", "nreq", "n1"]), ("ndrv2p", ["pvdd", "n1", "n2"]), fingers("ndrv3p", "pvdd", "n2", "n3")],
    [("offn", ["vneg", "drv_off", "offb"]),
     ("senpn", ["vneg", "pg", "pgsense"]), ("sennn", ["vneg", "ng", "ngsense"]),
     ("nandn", ["preq", "drv_in", "nand1", "offb", "nand2", "ngsense", "vneg"]),
     ("norn", ["vneg", "drv_in", "nreq", "drv_off", "vneg", "pgsense", "nreq"]),
     ("pdrv1n", ["vneg", "preq", "p1"]), ("pdrv2n", ["vneg", "p1", "p2"]), fingers("pdrv3n", "vneg", "p2", "p3"),
     ("ndrv1n", ["vneg", "nreq", "n1"]), ("ndrv2n", ["vneg", "n1", "n2"]), fingers("ndrv3n", "vneg", "n2", "n3")])

# A net seen once in the strips (a series node) needs no track; the driver's outputs leave the stack.
NEEDS_TRACK = Counter(net for rows in (CORE, GROUNDED, LATCHES, DRIVER) for row in rows for _, nets in row for net in nets)
NEEDS_TRACK = defaultdict(bool, {net: count > 1 or net in ("p3", "n3") for net, count in NEEDS_TRACK.items()})


# CHANNEL
def build():
    # OUTPUT DEVICES AND THE DRIVER'S LAST STAGES
    # From west to east: PMOS array, pg trunk, pdrv4 column, supply trunk, ndrv4 column, ng trunk,
    # NMOS array, each device in its own guard ring
    top = (len(ROWS["power_p"]) - 1) * ROW_PITCH
    xa0 = 0.0
    xa1 = xa0 + max(ROWS["power_p"]) * 0.79 + 0.29
    pg = (xa1 + 1.91, xa1 + 3.91)
    west0 = pg[1] + 1.0
    west1 = west0 + max(ROWS["pdrv4p"]) * 0.79 + 0.29
    mid = (west1 + 1.0, west1 + 3.0)
    east0 = mid[1] + 1.25     # pdrv4p and ndrv4p wells 2 um apart
    east1 = east0 + max(ROWS["ndrv4p"]) * 0.79 + 0.29
    ng = (east1 + 1.0, east1 + 3.0)
    xc0 = ng[1] + 1.81
    bands = {"s": (BAND + 0.8, 1e3), "d": (-1e3, BAND - 0.8)}
    ring_a = power_array(xa0, "power_p", "p", (xa1 - 3.0, pg[1]), bands)    # sources pvdd, drains out
    ring_c = power_array(xc0, "power_n", "n", (ng[0], xc0 + 3.0), bands)    # sources vneg, drains out
    dn_top = ring_a[3] + 2.2
    box("nwell", ring_a[0] - 0.81, -1.6, ring_a[2] + 0.81, dn_top - 0.5)

    # pdrv4n and ndrv4n sit 1 um below the row grid, which leaves room for pdrv4n's ring under pdrv4p's well.
    bars = defaultdict(list)
    low = top - 2 * ROW_PITCH - 1.0
    rows_b = {"pdrv4p": [top - ROW_PITCH, top], "pdrv4n": [low], "ndrv4p": [top], "ndrv4n": [low]}
    rings = {}
    # drains to the pg or ng trunk, sources to the supply trunk, gates to the p3 or n3 lane
    for key, kind, gate, side in (("pdrv4p", "p", "p3", "west"), ("pdrv4n", "n", "p3", "west"),
                                  ("ndrv4p", "p", "n3", "east"), ("ndrv4n", "n", "n3", "east")):
        width = max(ROWS[key]) * 0.79 + 0.29
        x0 = west0 if side == "west" else east1 - width
        spread = {"d": (pg[0], x0 + width + 0.1), "s": (x0 - 0.1, mid[1])} if side == "west" else \
                 {"d": (x0 - 0.1, ng[1]), "s": (mid[0], x0 + width + 0.1)}
        inner = rings[key] = guarded(x0, rows_b[key], ROWS[key], kind, spread)
        bars[gate] += [y + 10.15 for y in rows_b[key]]
        if kind == "p":
            box("nwell", inner[0] - 0.81, inner[1] - 0.81, inner[2] + 0.81, inner[3] + 0.81)
    # pdrv4p sits in the output PMOS well
    well_b = rings["pdrv4p"]
    box("nwell", ring_a[2], well_b[1] - 0.81, well_b[0], well_b[3] + 0.81)
    box("met2", pg[0], -0.8, pg[1], top + 12.0)
    box("met2", ng[0], -0.8, ng[1], top + 12.0)
    box("met2", mid[0], top - ROW_PITCH - 0.8, mid[1], top + 9.4)
    box("met2", mid[0], low - 0.8, mid[1], low + 9.4)

    # VNEG TAPS BETWEEN THE ARRAYS
    # Along the PMOS well, 0.76 um from its ring, and along the south edge, into pdrv4n's ring and the NMOS ring
    pocket = rings["pdrv4n"]
    west_tap = ring_a[2] + 1.21
    tap(west_tap, -0.81, west_tap + 0.41, pocket[3] + 0.41, "p", (-0.1, pocket[3] - 0.3))
    tap(west_tap, -0.81, ring_c[0], -0.4, "p", (west_tap + 0.71, ring_c[0] - 0.71))
    tap(west_tap, pocket[3], pocket[0], pocket[3] + 0.41, "p", (west_tap + 0.71, pocket[0] - 0.71))
    label("pg", "met2", sum(pg) / 2, 40.0)
    label("ng", "met2", sum(ng) / 2, 40.0)

    # OUTPUT STRAPS
    # met5 carries out below the band across the whole width, pvdd to the west and vneg to the east above it
    west_edge, east_edge = ring_a[0] - 3.5, ring_c[2] + 3.65
    split_w, split_e = sum(pg) / 2, sum(ng) / 2
    north = ring_a[3] + 6.0
    south = -4.5
    box("met5", west_edge, south, east_edge, BAND - 0.8)
    box("met5", west_edge, BAND + 0.8, split_w - 0.8, north)
    box("met5", split_w - 0.8, top - ROW_PITCH - 0.2, split_e - 0.8, north)
    box("met5", split_e + 0.8, BAND + 0.8, east_edge, north)
    box("met5", split_w + 0.8, BAND + 0.8, split_e + 0.8, top - ROW_PITCH - 1.8)
    via_stack(mid[0], top - ROW_PITCH, mid[1], top + 9.0, "met2", "met5")
    via_stack(mid[0], low + 0.2, mid[1], low + 9.0, "met2", "met5")
    label("out", "met5", (west_edge + east_edge) / 2, south + 2.0)
    label("pvdd", "met5", west_edge + 2.0, (BAND + north) / 2)
    label("vneg", "met5", east_edge - 2.0, (BAND + north) / 2)

    # LOGIC
    # One band north of the arrays, from west to east: the 1.8 V inverters and the grounded stack in
    # the substrate, then the latches and the driver's first stages in the deep n-well's upper arm
    band_bottom = north + 1.0
    y_vneg = band_bottom + max(reach(LATCHES[1], "vneg", 1.21), reach(DRIVER[1], "vneg", 1.21))
    x_driver = pg[0] - 2.0
    x_latches = x_driver - 29.0
    arm_top = y_vneg + max(reach(LATCHES[0], "pvdd", 1.11), reach(DRIVER[0], "pvdd", 1.11)) + 1.5
    arm = (x_latches - 2.0, dn_top - 3.0, xc0 + 6.0, arm_top)
    nwell = (arm[0] + 0.5, y_vneg, arm[2] - 0.5, arm[3] - 0.5)
    latches = Stack(x_latches, y_vneg, *LATCHES, {"p": "pvdd", "n": "vneg"}, nwell=nwell, width=26.0)
    driver = Stack(x_driver, y_vneg, *DRIVER, {"p": "pvdd", "n": "vneg"}, nwell=nwell, width=arm[2] - 2.0 - x_driver)
    # The grounded stack's n-well stays 4.5 um from the deep n-well, the 1.8 V n-well 2 um from that one.
    x_grounded = arm[0] - 20.5
    grounded = Stack(x_grounded, band_bottom + reach(GROUNDED[1], "gnd", 1.21), *GROUNDED, {"p": "pvdd", "n": "gnd"},
                     width=15.0, ring=True)
    x_core = x_grounded - 12.5
    core = Stack(x_core, band_bottom + reach(CORE[1], "gnd", 1.21), *CORE, {"p": "dvdd", "n": "gnd"}, hv=False,
                 width=9.0, ring=True)
    stacks = [latches, driver, grounded, core]
    for west, east in ((core, grounded), (grounded, latches), (latches, driver)):
        if west.x1 + 2.0 > east.x0:
            raise ValueError("two logic stacks overlap")
    band_top = max(stack.top for stack in stacks)

    landing = north - 2.0
    fixed = {"pg": (1, sum(pg) / 2, [top + 11.5]), "ng": (1, sum(ng) / 2, [top + 11.5]),
             "p3": (1, west0 + 1.0, bars["p3"]), "n3": (1, east1 - 1.0, bars["n3"]),
             "pvdd": (0, x_driver - 5.0, [landing]), "vneg": (1, xc0 + 3.0, [landing])}
    wire(stacks, fixed, (band_bottom + 1.0, band_top - 1.0))
    for net, (_, x, ys) in fixed.items():
        for y in ys:
            if net in ("pvdd", "vneg"):
                via_stack(x - 1.0, y - 1.0, x + 1.0, y + 1.0, "met3", "met5")
            else:
                box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # WELLS
    # The arm's p-well is tapped along its south edge too, and joined to the NMOS ring.
    tap(arm[0] + 1.35, dn_top - 0.2, arm[2] - 1.35, dn_top + 0.21, "p")
    tap(xc0 + 1.0, ring_c[3], xc0 + 1.41, dn_top + 0.21, "p", (ring_c[3] + 0.71, dn_top - 0.5))
    planes = [(west_edge, BAND + 0.8, split_w - 0.8, north),
              (split_w - 0.8, top - ROW_PITCH - 0.2, split_e - 0.8, north)]    # pvdd met5
    crossing = [(arm[0] - 1.2, band_bottom + 0.2, arm[0] + 1.2, band_top - 0.2)]     # buses over the band
    edge = well_ring([(ring_a[0] - 1.6, -2.2, ring_c[2] + 2.11, dn_top), tuple(arm)], planes, crossing)
    ry0, ry1 = grounded.rail_y["n"]
    box("met1", grounded.rail_x["n"][1] - 0.5, ry0, arm[0] - 0.7, ry1)
    box("hvi", edge[0][0], edge[0][1], edge[1][0], band_bottom - 0.8)
    box("hvi", x_grounded - 2.0, band_bottom - 1.0, edge[1][0], edge[1][1])

    # PORTS
    for net in ("in", "off"):
        y, xs = core.tracks["p", net]
        label(net, "met2", min(xs), y)
    label("dvdd", "met1", core.rail_x["p"][0] + 0.5, sum(core.rail_y["p"]) / 2)
    label("gnd", "met1", grounded.rail_x["n"][0] + 0.5, sum(grounded.rail_y["n"]) / 2)


def main(path):
    build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
