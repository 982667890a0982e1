"""Draws the OTA core (cells/ota_core.sp) into build/layout/ota_core.gds, with a picture in doc/."""

import argparse
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# sky130 layers (purpose 20 drawing, 5 label, 44 cut)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Rules in nm, from the kit's Magic generators and DRC decks
CONT = 170            # licon and mcon
STRIPE = 290          # source or drain stripe: contact and 60 to the gate either side
LICON_PITCH = 340
MCON_PITCH = 360
M1_STRIPE = 260       # wide enough for a via1 with 55 each side
ENDCAP = 130
BUS_IN, BUS_OUT = 340, 700     # gate bus or dummy pad, measured off the diffusion edge
TRACK = 280           # met2, so a via2 keeps 40 either side
TRACK_PITCH = 420
TRUNK = 340           # met3
RING = 290            # tap ring
RING_GAP = 300        # diffusion to ring
WELL_OVER = 180       # nwell over its tap ring
IMPLANT_OVER = 125
ROW_GAP = 300
WELL_GAP = 1270
WELL_TAP = 400        # n-well to the p+ ring


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.rows = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((int(round(x1)), int(round(x2))))
        y1, y2 = sorted((int(round(y1)), int(round(y2))))
        assert x1 % 5 == 0 and y1 % 5 == 0 and x2 % 5 == 0 and y2 % 5 == 0, (layer, x1, y1, x2, y2)
        self.top.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.index[metal + ".label"]).insert(db.Text(text, int(x), int(y)))

    def merge(self):
        for index in self.index.values():
            shapes = self.top.shapes(index)
            region = db.Region(shapes)
            if not region.is_empty() and not any(shape.is_text() for shape in shapes.each()):
                shapes.clear()
                shapes.insert(region.merged())


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size as fit in [start, stop] at pitch, centred."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = start + (stop - start - (count - 1) * pitch) // 2
    first -= first % 5
    return [first + n * pitch for n in range(count)]


class Island:
    """One diffusion with alternate source/drain stripes and gates, bottom edge at y, left edge at x."""

    def __init__(self, x, y, width, length, stripes, gates):
        assert len(gates) == len(stripes) - 1
        self.x, self.y, self.width, self.length = x, y, width, length
        self.stripes, self.gates = stripes, gates
        pitch = STRIPE + length
        self.stripe_x = [x + STRIPE // 2 + n * pitch for n in range(len(stripes))]
        self.gate_x = [x + STRIPE + n * pitch for n in range(len(gates))]
        self.right = x + len(stripes) * STRIPE + len(gates) * length

    def mirrored(self, names):
        """The island reflected about x = 0, with its nets renamed for the other side."""
        return Island(-self.right, self.y, self.width, self.length, [names.get(net, net) for net in self.stripes[::-1]],
                      [names.get(net, net) for net in self.gates[::-1]])


class Row:
    """Islands side by side that share gate buses, dummy pads and met2 tracks."""

    def __init__(self, drawing, islands, pmos, buses, pad_side, tracks):
        self.d, self.islands, self.pmos = drawing, islands, pmos
        drawing.rows.append(self)
        self.buses = buses          # gate net: "top" or "bottom"
        self.pad_side = pad_side    # side of the dummies' gate ties
        self.tracks = tracks        # stripe net: y centre of its met2 track
        self.y, self.width = islands[0].y, islands[0].width
        self.bus_metal = {}         # gate net: (left, centre y, right) of its met2
        self.left = min(island.x for island in islands)
        self.right = max(island.right for island in islands)

    def level(self, side):
        """(bottom, top) of the bus zone on side."""
        if side == "top":
            return self.y + self.width + BUS_IN, self.y + self.width + BUS_OUT
        return self.y - BUS_OUT, self.y - BUS_IN

    def draw(self):
        d = self.d
        d.box("psdm" if self.pmos else "nsdm", self.left - IMPLANT_OVER, self.y - IMPLANT_OVER,
              self.right + IMPLANT_OVER, self.y + self.width + IMPLANT_OVER)
        for island in self.islands:
            d.box("diff", island.x, self.y, island.right, self.y + self.width)
            for x in island.stripe_x:
                self.stripe(x)
            for n, (x, net) in enumerate(zip(island.gate_x, island.gates)):
                self.gate(island, n, x, net)
        for net, side in self.buses.items():
            self.bus(net, side)
        for side in sorted({*self.buses.values(), self.pad_side}):
            low, high = self.level(side)
            d.box("npc", self.left - 100, low - 5, self.right + 100, high + 5)

    def stripe(self, x):
        d = self.d
        licons = spread(self.y + 120, self.y + self.width - 120, CONT, LICON_PITCH)
        for y in licons:
            d.square("licon", x, y, CONT)
        low, high = licons[0] - CONT // 2 - 80, licons[-1] + CONT // 2 + 80
        d.box("li", x - CONT // 2, low, x + CONT // 2, high)
        mcons = spread(low, high, CONT, MCON_PITCH)
        for y in mcons:
            d.square("mcon", x, y, CONT)
        d.box("met1", x - M1_STRIPE // 2, mcons[0] - CONT // 2 - 60, x + M1_STRIPE // 2, mcons[-1] + CONT // 2 + 60)

    def gate(self, island, n, x, net):
        d, length = self.d, island.length
        bottom, top = self.y - ENDCAP, self.y + self.width + ENDCAP
        if net in self.buses:
            low, high = self.level(self.buses[net])
            bottom, top = min(bottom, low), max(top, high)
        elif n in (0, len(island.gates) - 1) and island.stripes[n] == island.stripes[n + 1] == net:
            # A dummy: its gate goes to a pad on its own stripe's net, through li.
            low, high = self.level(self.pad_side)
            bottom, top = min(bottom, low), max(top, high)
            centre = x + length // 2
            half = max(length, 330) // 2
            d.box("poly", centre - half, low, centre + half, high)
            d.square("licon", centre, (low + high) // 2, CONT)
            outer = island.stripe_x[0 if n == 0 else n + 1]
            d.box("li", min(outer - CONT // 2, centre - 165), low + 15, max(outer + CONT // 2, centre + 165), high - 15)
            if self.pad_side == "top":
                d.box("li", outer - CONT // 2, self.y + self.width - 200, outer + CONT // 2, high - 15)
            else:
                d.box("li", outer - CONT // 2, low + 15, outer + CONT // 2, self.y + 200)
        else:
            raise ValueError(f"gate {net} has neither a bus nor a tie")
        d.box("poly", x, bottom, x + length, top)

    def bus(self, net, side):
        d = self.d
        low, high = self.level(side)
        spans = [(x, x + island.length) for island in self.islands for x, gate in zip(island.gate_x, island.gates) if gate == net]
        left, right = min(a for a, _ in spans), max(b for _, b in spans)
        middle = (low + high) // 2
        d.box("poly", left, low, right, high)
        licons = spread(left + 60, right - 60, CONT, LICON_PITCH)
        for x in licons:
            d.square("licon", x, middle, CONT)
        li_left, li_right = licons[0] - CONT // 2 - 80, licons[-1] + CONT // 2 + 80
        d.box("li", li_left, low + 15, li_right, high - 15)
        mcons = spread(li_left, li_right, CONT, MCON_PITCH)
        for x in mcons:
            d.square("mcon", x, middle, CONT)
        m1_left, m1_right = mcons[0] - CONT // 2 - 60, mcons[-1] + CONT // 2 + 60
        d.box("met1", m1_left, middle - 145, m1_right, middle + 145)
        vias = spread(m1_left + 85, m1_right - 85, 150, 340)
        for x in vias:
            d.square("via", x, middle, 150)
        d.box("met2", m1_left, middle - 155, m1_right, middle + 155)
        self.bus_metal[net] = (m1_left, middle, m1_right)

    def connect(self, reach):
        """Each stripe to the track of its net. A track runs from its first via to its last and on to the xs
        that reach gives for its net (a riser or the ring)."""
        d = self.d
        ends = {net: [x + side * 200 for x in reach.get(net, []) for side in (-1, 1)] for net in self.tracks}
        for island in self.islands:
            for x, net in zip(island.stripe_x, island.stripes):
                y = self.tracks[net]
                top = max(y + 160, self.y + self.width // 2)
                bottom = min(y - 160, self.y + self.width // 2)
                d.box("met1", x - M1_STRIPE // 2, bottom, x + M1_STRIPE // 2, top)
                d.square("via", x, y, 150)
                ends[net] += [x - 160, x + 160]
        for net, y in self.tracks.items():
            track(d, y, min(ends[net]), max(ends[net]))


def track(d, y, x1, x2):
    d.box("met2", x1, y - TRACK // 2, x2, y + TRACK // 2)


def trunk(d, x, ys, label=None):
    """A met3 riser at x joining met2 tracks at ys."""
    for y in ys:
        d.square("via2", x, y, 200)
    d.box("met3", x - TRUNK // 2, min(ys) - 200, x + TRUNK // 2, max(ys) + 200)
    if label:
        d.label("met3", label, x, (min(ys) + max(ys)) // 2)


def ring(d, x1, y1, x2, y2, ntap):
    """A tap ring with li and met1 over it, outer edges x1 y1 x2 y2. Returns the x of its left and right centre lines."""
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for a, b, c, e in sides:
        for layer in ("tap", "li", "met1"):
            d.box(layer, a, b, c, e)
        d.box("nsdm" if ntap else "psdm", a - IMPLANT_OVER, b - IMPLANT_OVER, c + IMPLANT_OVER, e + IMPLANT_OVER)
    half = RING // 2
    # Cuts stay 180 off the corners, as a tap contact needs 120 of tap in one direction.
    for cut, pitch in (("licon", LICON_PITCH), ("mcon", MCON_PITCH)):
        for x in spread(x1 + 180, x2 - 180, CONT, pitch):
            d.square(cut, x, y1 + half, CONT)
            d.square(cut, x, y2 - half, CONT)
        for y in spread(y1 + RING + 180, y2 - RING - 180, CONT, pitch):
            d.square(cut, x1 + half, y, CONT)
            d.square(cut, x2 - half, y, CONT)
    return x1 + half, x2 - half


def ring_vias(d, xs, y):
    for x in xs:
        d.square("via", x, y, 150)


def alternate(sides, count):
    return [sides[n % len(sides)] for n in range(count)]


def interdigitated(drains, supply):
    """Stripes drain, supply, drain ... drain, so each inner drain has a finger either side."""
    stripes = []
    for n, drain in enumerate(drains):
        stripes += [drain] + ([supply] if n < len(drains) - 1 else [])
    return stripes


def fingers(stripes, gate, dummy_left=None, dummy_right=None):
    """Gates for stripes, with a tied dummy gate at an end whose outer stripe is added here."""
    gates = [gate] * (len(stripes) - 1)
    if dummy_left:
        stripes, gates = [dummy_left] + stripes, [dummy_left] + gates
    if dummy_right:
        stripes, gates = stripes + [dummy_right], gates + [dummy_right]
    return stripes, gates


def dummy(x, y, width, length, net):
    return Island(x, y, width, length, [net, net], [net])


def centred(islands, gap=270):
    """Places islands (built at x = 0) side by side about x = 0."""
    total = sum(island.right - island.x for island in islands) + gap * (len(islands) - 1)
    x, placed = -(total // 2) // 5 * 5, []
    for island in islands:
        placed.append(Island(x, island.y, island.width, island.length, island.stripes, island.gates))
        x = placed[-1].right + gap
    return placed


def interleaved(sides, count, supply, gate, y, width, length):
    """count fingers whose drains alternate over sides, from a supply stripe at the left. An odd count gives the
    first side one finger more and ends on a drain, which a dummy island closes. An even count gives both sides
    the same and ends on a supply stripe, which takes a tied dummy gate of its own."""
    if count % 2 == 0:
        stripes = [supply] + interdigitated(alternate(sides, count // 2), supply) + [supply]
        stripes, gates = fingers(stripes, gate, dummy_left=supply, dummy_right=supply)
        return centred([Island(0, y, width, length, stripes, gates)])
    stripes, gates = fingers([supply] + interdigitated(alternate(sides, count // 2 + 1), supply), gate, dummy_left=supply)
    return centred([Island(0, y, width, length, stripes, gates), dummy(0, y, width, length, supply)])


def enclose(d, rows, wells=None):
    """A tap ring around rows, n+ in an n-well when wells is given, else p+. Returns its left and right centre lines."""
    x1 = min(row.left for row in rows) - RING_GAP - RING
    x2 = max(row.right for row in rows) + RING_GAP + RING
    # The ring keeps RING_GAP to the buses and 200 to the straps of tracks outside the rows.
    y1 = min([rows[0].y - BUS_OUT - RING_GAP] + [y - 360 for y in rows[0].tracks.values()]) - RING
    y2 = max([rows[-1].y + rows[-1].width + BUS_OUT + RING_GAP] + [y + 360 for y in rows[-1].tracks.values()]) + RING
    if wells is not None:
        wells.append((x1 - WELL_OVER, y1 - WELL_OVER, x2 + WELL_OVER, y2 + WELL_OVER))
    return ring(d, x1, y1, x2, y2, ntap=wells is not None)


def draw(name):
    d = Drawing(name)
    margin = BUS_OUT + RING_GAP + RING      # diffusion edge to the outer edge of its ring
    unit_w, unit_l = 3000, 500

    # tail at the bottom, in a well of its own on vdd
    y = WELL_OVER + margin
    stripes, gates = fingers(["vdd", "tail"] * 22 + ["vdd"], "vbp", dummy_left="vdd", dummy_right="vdd")
    tail = Row(d, centred([Island(0, y, unit_w, unit_l, stripes, gates)]), True, {"vbp": "bottom"}, "top",
               {"vdd": y + 800, "tail": y + 2200})

    # input pair, ABBA in pairs of fingers, in its own well on tail
    y += unit_w + 2 * (margin + WELL_OVER) + WELL_GAP
    pair_w, pair_l = 5000, 250
    drains, inputs = {"A": "foldp", "B": "foldn"}, {"A": "inp", "B": "inn"}
    stripes, gates = ["tail"], []
    for unit in "ABBA" * 9:
        stripes += [drains[unit], "tail"]
        gates += [inputs[unit]] * 2
    stripes, gates = ["tail"] + stripes + ["tail"], ["tail"] + gates + ["tail"]
    # The dummies' pads sit at the bottom, where the inn bus starts two fingers in.
    pair = Row(d, centred([Island(0, y, pair_w, pair_l, stripes, gates)]), True, {"inp": "top", "inn": "bottom"}, "bottom",
               {"foldp": y + 1000, "tail": y + 2500, "foldn": y + 4000})

    # sinks in two rows with the NMOS cascodes above, in one p+ ring
    sink_w, sink_l = 1000, 500
    strap = 400 + 2 * TRACK_PITCH + 160     # diffusion to the end of a strap on the far track
    y += pair_w + margin + WELL_OVER + WELL_TAP + RING + strap + 200
    # Each row holds 26 foldp and 26 foldn fingers, so both sides share one centroid.
    # The rows face each other across their vbn buses and keep their tracks outside, so no foldp track runs
    # beside a foldn track. In each row the nearer track is the side with more drain stripes, which gives each
    # side one near and one far track.
    y_b = y + sink_w + BUS_OUT + ROW_GAP + BUS_OUT
    sinks = [Row(d, interleaved(sides, 52, "vss", "vbn", row_y, sink_w, sink_l), False, {"vbn": bus}, pad,
                 {sides[0]: edge, "vss": edge + step, sides[1]: edge + 2 * step})
             for row_y, sides, bus, pad, edge, step in ((y, ["foldp", "foldn"], "top", "bottom", y - 400, -TRACK_PITCH),
                                                       (y_b, ["foldn", "foldp"], "bottom", "top", y_b + sink_w + 400, TRACK_PITCH))]

    y = y_b + sink_w + max(strap + 200, BUS_OUT + ROW_GAP + BUS_OUT)
    cas_w, cas_l = 4500, 300
    stripes, gates = fingers(["outp", "foldp"] * 4 + ["outp"], "ncasp", dummy_left="outp", dummy_right="outp")
    left = Island(0, y, cas_w, cas_l, stripes, gates)
    left = Island(-left.right - 600, y, cas_w, cas_l, stripes, gates)
    right = left.mirrored({"ncasp": "ncasn", "outp": "outn", "foldp": "foldn"})
    ncas = Row(d, [left, right], False, {"ncasp": "top", "ncasn": "top"}, "bottom",
               {"foldp": y + 800, "foldn": y + 800, "outp": y + cas_w - 800, "outn": y + cas_w - 800})

    # PMOS cascodes, each in its own well on its source
    y += cas_w + margin + WELL_TAP + WELL_OVER + margin
    pcas_w, pcas_l = 6250, 180
    stripes, gates = fingers(["srcp", "outp"] * 8 + ["srcp"], "pcasp", dummy_left="srcp", dummy_right="srcp")
    span = Island(0, y, pcas_w, pcas_l, stripes, gates).right
    left = Island(-WELL_GAP // 2 - WELL_OVER - RING - RING_GAP - span, y, pcas_w, pcas_l, stripes, gates)
    right = left.mirrored({"pcasp": "pcasn", "srcp": "srcn", "outp": "outn"})
    pcas = [Row(d, [island], True, {"pcas" + side: "bottom"}, "top", {"out" + side: y + 800, "src" + side: y + pcas_w - 800})
            for island, side in ((left, "p"), (right, "n"))]

    # output sources at the top, in two rows of 31 fingers in a well on vdd, sides swapped as in the sinks
    y += pcas_w + 2 * (margin + WELL_OVER) + WELL_GAP
    src_w = 4500
    y_b = y + src_w + BUS_OUT + ROW_GAP + BUS_OUT
    sources = [Row(d, interleaved(sides, 31, "vdd", "ctrl", row_y, src_w, unit_l), True, {"ctrl": bus}, pad,
                   {"srcp": row_y + 700, "vdd": row_y + 2250, "srcn": row_y + 3800})
               for row_y, sides, bus, pad in ((y, ["srcp", "srcn"], "bottom", "top"), (y_b, ["srcn", "srcp"], "top", "bottom"))]

    # rings and wells
    wells = []
    blocks = [([*sinks, ncas], "vss", enclose(d, [*sinks, ncas]))]
    for rows, net in (([tail], "vdd"), ([pair], "tail"), (pcas[:1], "srcp"), (pcas[1:], "srcn"), (sources, "vdd")):
        blocks.append((rows, net, enclose(d, rows, wells)))
    for x1, y1, x2, y2 in wells:
        d.box("nwell", x1, y1, x2, y2)

    # met3 risers between the rows, mirrored about the centre line
    # The vdd riser joins the two vdd wells over the left side of the p+ ring.
    risers = {"tail": 0, "vdd": blocks[0][2][0]}
    for sign, side in ((-1, "p"), (1, "n")):
        risers.update({"fold" + side: sign * 1900, "out" + side: sign * 2600, "src" + side: sign * 3300})
    stops = {}
    for rows, net, tie in blocks:
        for row in rows:
            row.draw()
            reach = {other: [x] for other, x in risers.items()}
            reach[net] = reach.get(net, []) + list(tie)
            row.connect(reach)
            if net in row.tracks:
                ring_vias(d, tie, row.tracks[net])
            for other, y in row.tracks.items():
                stops.setdefault(other, []).append(y)
    for net, x in risers.items():
        trunk(d, x, stops[net], None if net in ("tail", "vdd") else net)
    # gate buses of the two sink rows and of the two source rows
    for rows, net in ((sinks, "vbn"), (sources, "ctrl")):
        trunk(d, rows[0].bus_metal[net][0] + 400, [row.bus_metal[net][1] for row in rows])

    # ports: gates on their buses, supplies on their rings
    for net in ("vbn", "ncasp", "ncasn", "pcasp", "pcasn", "inp", "inn", "ctrl", "vbp"):
        x1, y, x2 = next(row.bus_metal[net] for row in d.rows if net in row.bus_metal)
        d.label("met2", net, (x1 + x2) // 2, y)
    for rows, net, tie in (blocks[0], blocks[-1]):
        d.label("met1", net, tie[0], (rows[0].y + rows[-1].y + rows[-1].width) // 2)
    d.merge()
    return d


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), 540, 600)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/ota_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/ota_core_layout.png"))
    parser.add_argument("--no-png", action="store_true")
    args = parser.parse_args()
    d = draw("ota_core")
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    d.layout.write(args.gds, options)
    box = d.top.dbbox()
    print(f"wrote {args.gds}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if not args.no_png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
