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

    def __init__(self, drawing, islands, pmos, buses, pad_side):
        self.d, self.islands, self.pmos = drawing, islands, pmos
        drawing.rows.append(self)
        self.buses = buses          # gate net: "top" or "bottom"
        self.pad_side = pad_side    # side of the dummies' gate ties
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

    def connect(self, tracks):
        """Each stripe to the met2 track of its net: tracks is {net: y centre}."""
        d = self.d
        for island in self.islands:
            for x, net in zip(island.stripe_x, island.stripes):
                y = tracks[net]
                top = max(y + 160, self.y + self.width // 2)
                bottom = min(y - 160, self.y + self.width // 2)
                d.box("met1", x - M1_STRIPE // 2, bottom, x + M1_STRIPE // 2, top)
                d.square("via", x, y, 150)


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


def draw(name):
    d = Drawing(name)
    wells, labels = [], []

    # NMOS: sinks in two rows, cascodes above, all in one p+ ring
    ring_y = 0
    y_a = ring_y + RING + RING_GAP + BUS_OUT
    sink_w, sink_l = 1000, 500
    # Row a holds 13 foldp and 12 foldn fingers, row b the reverse, so both sides share one centroid.
    # Each row reaches its own three tracks between them, and the met1 from the two rows stays 200 apart.
    y_b = y_a + sink_w + 2 * 400 + 4 * TRACK_PITCH + 2 * 160 + 200
    rows = []
    for y, drains in ((y_a, alternate(["foldp", "foldn"], 13)), (y_b, alternate(["foldn", "foldp"], 13))):
        stripes, gates = fingers(["vss"] + interdigitated(drains, "vss"), "vbn", dummy_left="vss")
        rows.append(centred([Island(0, y, sink_w, sink_l, stripes, gates), dummy(0, y, sink_w, sink_l, "vss")]))
    sink_a = Row(d, rows[0], False, {"vbn": "bottom"}, "top")
    sink_b = Row(d, rows[1], False, {"vbn": "top"}, "bottom")
    low = y_a + sink_w + 400
    high = y_b - 400
    tracks_a = {"foldp": low, "vss": low + TRACK_PITCH, "foldn": low + 2 * TRACK_PITCH}
    tracks_b = {"foldp": high, "vss": high - TRACK_PITCH, "foldn": high - 2 * TRACK_PITCH}

    y_c = y_b + sink_w + BUS_OUT + ROW_GAP + BUS_OUT
    cas_w, cas_l = 3750, 300
    stripes, gates = fingers(["outp", "foldp", "outp", "foldp", "outp"], "ncasp", dummy_left="outp", dummy_right="outp")
    left = Island(0, y_c, cas_w, cas_l, stripes, gates)
    left = Island(-left.right - 600, y_c, cas_w, cas_l, stripes, gates)
    right = left.mirrored({"ncasp": "ncasn", "outp": "outn", "foldp": "foldn"})
    ncas = Row(d, [left, right], False, {"ncasp": "top", "ncasn": "top"}, "bottom")
    ncas_tracks = {"foldp": y_c + 1000, "outp": y_c + cas_w - 1000, "foldn": y_c + 1000, "outn": y_c + cas_w - 1000}

    nmos_rows = [sink_a, sink_b, ncas]
    half_width = max(max(-row.left, row.right) for row in nmos_rows) + RING_GAP + RING
    ring_top = y_c + cas_w + BUS_OUT + ROW_GAP + RING
    p_ring = ring(d, -half_width, ring_y, half_width, ring_top, ntap=False)
    for row in nmos_rows:
        row.draw()
    sink_a.connect(tracks_a)
    sink_b.connect(tracks_b)
    ncas.connect(ncas_tracks)
    for tracks in (tracks_a, tracks_b):
        track(d, tracks["vss"], p_ring[0] - 160, p_ring[1] + 160)
        ring_vias(d, p_ring, tracks["vss"])
        for net in ("foldp", "foldn"):
            track(d, tracks[net], sink_a.left - 160, sink_a.right + 160)
    for net, island in (("foldp", left), ("outp", left), ("foldn", right), ("outn", right)):
        track(d, ncas_tracks[net], island.x - 160, island.right + 160)
    labels.append(("met1", "vss", p_ring[0], (ring_y + ring_top) // 2))

    # PMOS cascodes, each in its own well on its source
    well_y = ring_top + 400
    y_d = well_y + WELL_OVER + RING + RING_GAP + BUS_OUT
    pcas_w, pcas_l = 5000, 180
    stripes, gates = fingers(["srcp", "outp"] * 3 + ["srcp"], "pcasp", dummy_left="srcp", dummy_right="srcp")
    inset = WELL_OVER + RING + RING_GAP
    span = Island(0, y_d, pcas_w, pcas_l, stripes, gates).right
    pleft = Island(-WELL_GAP // 2 - inset - span, y_d, pcas_w, pcas_l, stripes, gates)
    pright = pleft.mirrored({"pcasp": "pcasn", "srcp": "srcn", "outp": "outn"})
    pcas_tracks = {"srcp": y_d + 1500, "outp": y_d + pcas_w - 1500, "srcn": y_d + 1500, "outn": y_d + pcas_w - 1500}
    pcas_rows = []
    well_top = y_d + pcas_w + BUS_OUT + RING_GAP + RING + WELL_OVER
    for island, gate, source in ((pleft, "pcasp", "srcp"), (pright, "pcasn", "srcn")):
        row = Row(d, [island], True, {gate: "bottom"}, "top")
        x1, x2 = island.x - inset, island.right + inset
        wells.append((x1, well_y, x2, well_top))
        tie = ring(d, x1 + WELL_OVER, well_y + WELL_OVER, x2 - WELL_OVER, well_top - WELL_OVER, ntap=True)
        row.draw()
        row.connect(pcas_tracks)
        track(d, pcas_tracks[source], tie[0] - 160, tie[1] + 160)
        ring_vias(d, tie, pcas_tracks[source])
        drain = "outp" if source == "srcp" else "outn"
        track(d, pcas_tracks[drain], island.x - 160, island.right + 160)
        pcas_rows.append(row)

    # input pair, ABBA in pairs of fingers, in its own well on tail
    well2_y = well_top + WELL_GAP
    y_e = well2_y + WELL_OVER + RING + RING_GAP + BUS_OUT
    pair_w, pair_l = 5000, 180
    order = "ABBA" * 4
    drains = {"A": "foldp", "B": "foldn"}
    stripes, gates = ["tail"], []
    for unit in order:
        stripes += [drains[unit], "tail"]
        gates += [{"A": "inp", "B": "inn"}[unit]] * 2
    stripes, gates = ["tail"] + stripes + ["tail"], ["tail"] + gates + ["tail"]
    pair_island = centred([Island(0, y_e, pair_w, pair_l, stripes, gates)])[0]
    # The dummies' pads sit at the bottom, where the inn bus starts two fingers in.
    pair = Row(d, [pair_island], True, {"inp": "top", "inn": "bottom"}, "bottom")
    pair_tracks = {"tail": y_e + 1500, "foldp": y_e + 2500, "foldn": y_e + 3500}
    x1, x2 = pair_island.x - inset, pair_island.right + inset
    well2_top = y_e + pair_w + BUS_OUT + RING_GAP + RING + WELL_OVER
    wells.append((x1, well2_y, x2, well2_top))
    tail_ring = ring(d, x1 + WELL_OVER, well2_y + WELL_OVER, x2 - WELL_OVER, well2_top - WELL_OVER, ntap=True)
    pair.draw()
    pair.connect(pair_tracks)
    track(d, pair_tracks["tail"], tail_ring[0] - 160, tail_ring[1] + 160)
    ring_vias(d, tail_ring, pair_tracks["tail"])
    for net in ("foldp", "foldn"):
        track(d, pair_tracks[net], pair.left - 160, pair.right + 160)

    # output sources and tail in one well on vdd
    well3_y = well2_top + WELL_GAP
    y_f = well3_y + WELL_OVER + RING + RING_GAP + BUS_OUT
    unit_w, unit_l = 3000, 500
    stripes = interdigitated(alternate(["srcp", "srcn"], 14), "vdd")
    gates = ["ctrl"] * (len(stripes) - 1)
    sources = centred([dummy(0, y_f, unit_w, unit_l, "vdd"), Island(0, y_f, unit_w, unit_l, stripes, gates),
                       dummy(0, y_f, unit_w, unit_l, "vdd")])
    source_row = Row(d, sources, True, {"ctrl": "bottom"}, "top")
    source_tracks = {"vdd": y_f + 700, "srcp": y_f + 1500, "srcn": y_f + 2300}
    y_g = y_f + unit_w + BUS_OUT + ROW_GAP + BUS_OUT
    stripes, gates = fingers(["vdd", "tail"] * 10 + ["vdd"], "vbp", dummy_left="vdd", dummy_right="vdd")
    tail_island = centred([Island(0, y_g, unit_w, unit_l, stripes, gates)])[0]
    tail_row = Row(d, [tail_island], True, {"vbp": "top"}, "bottom")
    tail_tracks = {"vdd": y_g + 1000, "tail": y_g + 2000}
    x1 = min(source_row.left, tail_row.left) - inset
    x2 = max(source_row.right, tail_row.right) + inset
    well3_top = y_g + unit_w + BUS_OUT + RING_GAP + RING + WELL_OVER
    wells.append((x1, well3_y, x2, well3_top))
    vdd_ring = ring(d, x1 + WELL_OVER, well3_y + WELL_OVER, x2 - WELL_OVER, well3_top - WELL_OVER, ntap=True)
    for row, tracks in ((source_row, source_tracks), (tail_row, tail_tracks)):
        row.draw()
        row.connect(tracks)
        track(d, tracks["vdd"], vdd_ring[0] - 160, vdd_ring[1] + 160)
        ring_vias(d, vdd_ring, tracks["vdd"])
        for net in tracks:
            if net != "vdd":
                track(d, tracks[net], row.left - 160, row.right + 160)
    labels.append(("met1", "vdd", vdd_ring[0], (well3_y + well3_top) // 2))

    for x1, y1, x2, y2 in wells:
        d.box("nwell", x1, y1, x2, y2)

    # met3 risers between the rows, mirrored about the centre line
    trunk(d, 0, [tail_tracks["tail"], pair_tracks["tail"]])
    for sign, side in ((-1, "p"), (1, "n")):
        trunk(d, sign * 1900, [pair_tracks["fold" + side], ncas_tracks["fold" + side], tracks_a["fold" + side], tracks_b["fold" + side]], "fold" + side)
        trunk(d, sign * 2600, [pcas_tracks["out" + side], ncas_tracks["out" + side]], "out" + side)
        trunk(d, sign * 3300, [source_tracks["src" + side], pcas_tracks["src" + side]], "src" + side)
    # both sink rows' vbn buses
    left_bus = sink_a.bus_metal["vbn"]
    trunk(d, left_bus[0] + 400, [left_bus[1], sink_b.bus_metal["vbn"][1]])

    # gate ports on their buses
    for row, net in ((sink_a, "vbn"), (ncas, "ncasp"), (ncas, "ncasn"), (pcas_rows[0], "pcasp"), (pcas_rows[1], "pcasn"),
                     (pair, "inp"), (pair, "inn"), (source_row, "ctrl"), (tail_row, "vbp")):
        x1, y, x2 = row.bus_metal[net]
        labels.append(("met2", net, (x1 + x2) // 2, y))
    for metal, text, x, y in labels:
        d.label(metal, text, x, y)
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
    view.save_image(str(png), 520, 820)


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
