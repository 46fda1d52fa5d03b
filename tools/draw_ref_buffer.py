#!/usr/bin/env python3
"""Draws the reference buffer's leaf cells (ref_ota, booster_n, booster_p) as GDS for IHP SG13G2."""
import argparse
import math
import pathlib

import gdstk

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rules, in um
GRID = 0.005
CONT_SIZE = 0.16                # Cnt.a
CONT_SPACE = 0.18               # Cnt.b
ACTIV_OVER_CONT = 0.07          # Cnt.c
CONT_TO_GATE = 0.11             # Cnt.f
POLY_OVER_CONT = 0.07           # Cnt.d
POLY_ENDCAP = 0.18              # Gat.c
METAL1_ENDCAP = 0.05            # M1.c1
METAL1_AREA = 0.09              # M1.d
VIA_SIZE = 0.19                 # V1.a, Vn.a
VIA_ENDCAP = 0.05               # V1.c1, M2.c1
PSD_OVER_ACTIV = 0.18           # pSD.c
PSD_PAST_GATE = 0.40            # pSD.i1
NWELL_OVER_ACTIV = 0.62         # NW.c1, NW.e1, and the same outside to Activ (NW.d1, NW.f1)
NWELL_SPACE_OTHER_NET = 1.80    # NW.b1
THICKGATEOX_OVER = 0.50         # TGO.a and TGO.c ask 0.27 and 0.34

# drawn dimensions
STRIP = ACTIV_OVER_CONT + CONT_SIZE + ACTIV_OVER_CONT   # source or drain Activ, 0.30
STRIP_METAL1 = VIA_SIZE + 2 * 0.01                     # wide enough to take a Via1 (V1.c)
STRIP_TO_GATE = CONT_SIZE / 2 + CONT_TO_GATE            # strip centre to gate edge
ISLAND_GAP = 0.30                                       # Activ between islands (Act.b is 0.21)
TAP = 0.44                                              # tap and guard ring Activ width
WIRE = 0.30                                             # Metal2 and Metal3 jumpers

# The gate contact sits 0.30 past the Activ edge rather than Cnt.e's 0.14, so
# that its Metal1 bus clears the source and drain strips by M1.b.
GATE_CONT_OFFSET = 0.30
GATE_POLY_REACH = GATE_CONT_OFFSET + CONT_SIZE + POLY_OVER_CONT
GATE_BUS_INNER = GATE_CONT_OFFSET - METAL1_ENDCAP
GATE_BUS_OUTER = GATE_CONT_OFFSET + CONT_SIZE + 0.15
GATE_BUS_REACH = 0.25                                   # past the outer gate centres, for M1.d


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def square(cell, layer, x, y, size):
    half = size / 2
    return box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def centre(shape):
    return ((shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2)


def contact_count(length):
    room = length - 2 * ACTIV_OVER_CONT - CONT_SIZE
    return int(math.floor(room / (CONT_SIZE + CONT_SPACE) + 1e-9)) + 1


def contacts(cell, x0, y0, x1, y1):
    """Fills a region with contacts at the minimum pitch, centred; returns their bounding box."""
    pitch = CONT_SIZE + CONT_SPACE
    columns = contact_count(x1 - x0)
    rows = contact_count(y1 - y0)
    if min(columns, rows) < 1:
        raise ValueError(f"no room for a contact in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    if min(columns, rows) > 4:
        raise ValueError("a contact array over 4 x 4 needs the Cnt.b1 spacing")
    start_x = snap((x0 + x1 - (columns - 1) * pitch) / 2)
    start_y = snap((y0 + y1 - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            square(cell, CONT, start_x + column * pitch, start_y + row * pitch, CONT_SIZE)
    half = CONT_SIZE / 2
    return (start_x - half, start_y - half,
            start_x + (columns - 1) * pitch + half, start_y + (rows - 1) * pitch + half)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA_SIZE)


def wire(cell, layer, points, width=WIRE):
    """Manhattan wire through the points, square ends reaching half a width past them."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
            max(xa, xb) + half, max(ya, yb) + half)


def join(cell, layer, a, b):
    """Metal box spanning two boxes (their common bounding box)."""
    return box(cell, layer, min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def strap(cell, layer, a, b):
    """Straight metal from box a to box b, as wide as the span they share."""
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    if x1 > x0:
        return box(cell, layer, x0, min(a[1], b[1]), x1, max(a[3], b[3]))
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    if y1 <= y0:
        raise ValueError(f"boxes {a} and {b} share no span")
    return box(cell, layer, min(a[0], b[0]), y0, max(a[2], b[2]), y1)


def interleave(strips, gate):
    """Island pattern: the strips' nets with one gate net between each two."""
    pattern = [strips[0]]
    for net in strips[1:]:
        pattern += [gate, net]
    return pattern


class Row:
    """A row of gate fingers and what the wiring needs of it."""

    def __init__(self, y, width):
        self.y0 = y
        self.y1 = y + width
        self.strips = []          # (net, x, metal1 bottom, metal1 top)
        self.gates = []           # (net, x)
        self.buses = {}           # gate net: Metal1 box
        self.islands = []         # Activ boxes

    @property
    def x0(self):
        return self.islands[0][0]

    @property
    def x1(self):
        return self.islands[-1][2]

    def strip(self, index):
        """Metal1 box of a source or drain strip."""
        _, x, bottom, top = self.strips[index]
        return (x - STRIP_METAL1 / 2, bottom, x + STRIP_METAL1 / 2, top)

    def strips_of(self, net):
        return [self.strip(index) for index, strip in enumerate(self.strips) if strip[0] == net]

    def strip_x(self, net):
        return [x for strip_net, x, _, _ in self.strips if strip_net == net]

    def gate_x(self, net):
        return [x for gate_net, x in self.gates if gate_net == net]


def finger_row(cell, x, y, width, length, islands, gate_sides, pmos, spans=None):
    """Draws islands of fingers along x, each island a list [strip, gate, strip, ..., strip] of nets.

    Each gate net is contacted on one side ('top' or 'bottom'), where a Metal1 bus
    joins its fingers. x is the centre of the first strip, y the bottom of the Activ.
    A strip whose net is in spans is contacted only between the two heights given.
    """
    row = Row(y, width)
    pitch = length + 2 * STRIP_TO_GATE
    cursor = x
    for island in islands:
        strip_nets = island[0::2]
        gate_nets = island[1::2]
        if len(strip_nets) != len(gate_nets) + 1:
            raise ValueError(f"island {island} does not start and end on a strip")
        last = cursor + len(gate_nets) * pitch
        row.islands.append(box(cell, ACTIV, cursor - STRIP / 2, y, last + STRIP / 2, y + width))

        # source and drain strips
        for index, net in enumerate(strip_nets):
            xc = cursor + index * pitch
            low, high = (spans or {}).get(net, (y, y + width))
            _, bottom, _, top = contacts(cell, xc - STRIP / 2, low, xc + STRIP / 2, high)
            bottom -= METAL1_ENDCAP
            top += METAL1_ENDCAP
            shortfall = METAL1_AREA / STRIP_METAL1 + GRID - (top - bottom)
            if shortfall > 0:
                bottom -= shortfall / 2
                top += shortfall / 2
            box(cell, METAL1, xc - STRIP_METAL1 / 2, bottom, xc + STRIP_METAL1 / 2, top)
            row.strips.append((net, snap(xc), snap(bottom), snap(top)))

        # gates and their contacts
        for index, net in enumerate(gate_nets):
            xc = cursor + index * pitch + pitch / 2
            side = gate_sides[net]
            bottom = y - (GATE_POLY_REACH if side == "bottom" else POLY_ENDCAP)
            top = y + width + (GATE_POLY_REACH if side == "top" else POLY_ENDCAP)
            box(cell, GATPOLY, xc - length / 2, bottom, xc + length / 2, top)
            if side == "top":
                contact_y = y + width + GATE_CONT_OFFSET + CONT_SIZE / 2
            else:
                contact_y = y - GATE_CONT_OFFSET - CONT_SIZE / 2
            square(cell, CONT, xc, contact_y, CONT_SIZE)
            row.gates.append((net, snap(xc)))
        cursor = last + STRIP + ISLAND_GAP

    # one Metal1 bus for each gate net
    for net, side in gate_sides.items():
        xs = row.gate_x(net)
        if not xs:
            continue
        if side == "top":
            bus_y0, bus_y1 = y + width + GATE_BUS_INNER, y + width + GATE_BUS_OUTER
        else:
            bus_y0, bus_y1 = y - GATE_BUS_OUTER, y - GATE_BUS_INNER
        row.buses[net] = box(cell, METAL1, min(xs) - GATE_BUS_REACH, bus_y0,
                             max(xs) + GATE_BUS_REACH, bus_y1)

    if pmos:
        box(cell, PSD, row.x0 - PSD_OVER_ACTIV, y - PSD_PAST_GATE,
            row.x1 + PSD_OVER_ACTIV, y + width + PSD_PAST_GATE)
    return row


def tap(cell, x0, y0, x1, y1, ptype):
    """A contacted tap: p+ on the substrate or n+ in a well. Returns its Metal1 box."""
    box(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)
    if ptype:
        box(cell, PSD, x0 - PSD_OVER_ACTIV, y0 - PSD_OVER_ACTIV,
            x1 + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV)
    return box(cell, METAL1, x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, ptype, width=TAP):
    """A guard ring of four taps whose outer edge is the given box.

    Returns the Metal1 of its left, right, bottom and top sides.
    """
    return [
        tap(cell, x0, y0, x0 + width, y1, ptype),
        tap(cell, x1 - width, y0, x1, y1, ptype),
        tap(cell, x0 + width, y0, x1 - width, y0 + width, ptype),
        tap(cell, x0 + width, y1 - width, x1 - width, y1, ptype),
    ]


def well(cell, x0, y0, x1, y1):
    return box(cell, NWELL, x0, y0, x1, y1)


def line_over_strips(cell, layer, net, y, x0, x1, rows, width, connect):
    """A line along x that connects down to every strip of its net that it crosses."""
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    for row in rows:
        for strip_net, x, bottom, top in row.strips:
            if strip_net == net and x0 + reach <= x <= x1 - reach:
                if not bottom + reach <= y <= top - reach:
                    raise ValueError(f"line {net} at y {y} misses the strip at x {x}")
                connect(cell, x, y)


def rail(cell, net, y, x0, x1, rows, width=0.5):
    """A Metal2 rail along x, with a Via1 on every strip of its net that it crosses."""
    line_over_strips(cell, METAL2, net, y, x0, x1, rows, width, via1)
    return (net, y, x0, x1)


def trunk(cell, net, x, y0, y1, rails, width=WIRE):
    """A Metal3 line along y, with a Via2 on every rail of its net that it crosses."""
    wire(cell, METAL3, [(x, y0), (x, y1)], width)
    reach = VIA_SIZE / 2 + VIA_ENDCAP
    for rail_net, y, rail_x0, rail_x1 in rails:
        if rail_net == net and y0 <= y <= y1 and rail_x0 + reach <= x <= rail_x1 - reach:
            via2(cell, x, y)


def drop(cell, x, y):
    """Via1 and Via2 stacked on a Metal2 pad: Metal1 to Metal3 at one point."""
    via1(cell, x, y)
    square(cell, METAL2, x, y, 0.4)
    via2(cell, x, y)


def pickup(cell, net, y, x0, x1, rows):
    """A Metal3 line along x, dropping to every strip of its net that it crosses."""
    line_over_strips(cell, METAL3, net, y, x0, x1, rows, WIRE, drop)


def thick_oxide(cell):
    """Covers the whole cell with one ThickGateOx shape: every device is hv."""
    corners = [polygon.bounding_box() for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == ACTIV]
    x0 = min(low[0] for low, _ in corners)
    y0 = min(low[1] for low, _ in corners)
    x1 = max(high[0] for _, high in corners)
    y1 = max(high[1] for _, high in corners)
    box(cell, THICKGATEOX, x0 - THICKGATEOX_OVER, y0 - THICKGATEOX_OVER,
        x1 + THICKGATEOX_OVER, y1 + THICKGATEOX_OVER)


def booster_p():
    cell = gdstk.Cell("booster_p")

    # boost transistor in its vdda well
    boost = finger_row(cell, 0, 0, 10, 0.5, [["vdda", "sense", "out"]], {"sense": "bottom"},
                       pmos=True)
    boost_tap = tap(cell, -1.0, 0, -1.0 + TAP, 10, ptype=False)
    vdda = join(cell, METAL1, boost_tap, boost.strip(0))
    boost_well = well(cell, -1.0 - NWELL_OVER_ACTIV, -NWELL_OVER_ACTIV,
                      boost.x1 + NWELL_OVER_ACTIV, 10 + NWELL_OVER_ACTIV)

    # clamp diodes, each in its own well on its source
    # The wells stack upwards from sense to out, NW.b1 apart.
    clamp_x = boost_well[2] + NWELL_SPACE_OTHER_NET + NWELL_OVER_ACTIV + 0.9
    well_height = 0.5 + 2 * NWELL_OVER_ACTIV
    plates = []
    buses = []
    for index, (source, drain) in enumerate([("sense", "ca"), ("ca", "cb"), ("cb", "out")]):
        y = -0.7 + index * (well_height + NWELL_SPACE_OTHER_NET)
        clamp = finger_row(cell, clamp_x, y, 0.5, 1.0, [[source, drain, drain]], {drain: "top"},
                           pmos=True)
        clamp_tap = tap(cell, clamp_x - 0.9, y, clamp_x - 0.9 + TAP, y + 0.5, ptype=False)
        plates.append(join(cell, METAL1, clamp_tap, clamp.strip(0)))
        join(cell, METAL1, clamp.strip(1), clamp.buses[drain])
        buses.append(clamp.buses[drain])
        well(cell, clamp_x - 0.9 - NWELL_OVER_ACTIV, y - NWELL_OVER_ACTIV,
             clamp.x1 + NWELL_OVER_ACTIV, y + 0.5 + NWELL_OVER_ACTIV)

    # clamp chain
    sense = join(cell, METAL1, boost.buses["sense"], plates[0])
    jumper_x = clamp_x + 0.9
    for bus, plate in zip(buses, plates[1:]):
        start = (jumper_x, centre(bus)[1])
        end = (clamp_x - 0.4, centre(plate)[1])
        via1(cell, *start)
        wire(cell, METAL2, [start, (start[0], end[1]), end])
        via1(cell, *end)

    # nmos load and its substrate tap
    load = finger_row(cell, 4.0, 8.2, 2.5, 1.0, [["out", "bias", "vss"]], {"bias": "top"},
                      pmos=False)
    load_tap = tap(cell, load.x1 + 0.47, load.y0, load.x1 + 0.47 + TAP, load.y1, ptype=True)
    vss = join(cell, METAL1, load_tap, load.strip(1))

    # output
    out_x = boost.strip_x("out")[0]
    out_y = 9.0
    clamp_out = (jumper_x, centre(buses[2])[1])
    rail(cell, "out", out_y, out_x - 0.25, jumper_x + WIRE / 2, [boost, load], width=WIRE)
    wire(cell, METAL2, [(jumper_x, out_y), clamp_out])
    via1(cell, *clamp_out)

    # ports
    label(cell, METAL1, "sense", *centre(sense))
    label(cell, METAL2, "out", out_x, out_y)
    label(cell, METAL1, "bias", *centre(load.buses["bias"]))
    label(cell, METAL1, "vdda", *centre(vdda))
    label(cell, METAL1, "vss", *centre(vss))
    thick_oxide(cell)
    return cell


def booster_n():
    cell = gdstk.Cell("booster_n")

    # follower in its own well on sf
    follower = finger_row(cell, 0, 0, 10, 0.5, [interleave(["sf", "vss"] * 4, "sense")],
                          {"sense": "bottom"}, pmos=True)
    follower_tap = tap(cell, -1.0, 0, -1.0 + TAP, 10, ptype=False)
    strap(cell, METAL1, follower_tap, follower.strip(0))
    follower_well = well(cell, -1.0 - NWELL_OVER_ACTIV, -NWELL_OVER_ACTIV,
                         follower.x1 + NWELL_OVER_ACTIV, 10 + NWELL_OVER_ACTIV)

    # bias source and load, sharing vdda, in a vdda well
    # The load's drain sits right over the booster's drain, so that one Metal2
    # line joins them.
    nmos_x = follower_well[2] + NWELL_SPACE_OTHER_NET + NWELL_OVER_ACTIV + 0.15 + 0.88
    supply = finger_row(cell, nmos_x - 0.88, 5.0, 5, 1.0, [["sf", "bias", "vdda", "bias", "out"]],
                        {"bias": "bottom"}, pmos=True)
    supply_tap = tap(cell, supply.x0, supply.y1 + 0.5, supply.x1, supply.y1 + 0.5 + TAP,
                     ptype=False)
    strap(cell, METAL1, supply_tap, supply.strip(1))
    well(cell, supply.x0 - NWELL_OVER_ACTIV, supply.y0 - NWELL_OVER_ACTIV,
         supply.x1 + NWELL_OVER_ACTIV, supply_tap[3] + NWELL_OVER_ACTIV)

    # booster, clamps and the substrate tap
    boost = finger_row(cell, nmos_x, 1.5, 2.0, 1.5, [["vss", "sf", "out"]], {"sf": "top"},
                       pmos=False)
    clamps = finger_row(cell, nmos_x + 0.5, 0, 0.5, 1.0, [["sf", "out", "out", "sf", "sf"]],
                        {"out": "top", "sf": "bottom"}, pmos=False)
    substrate_tap = tap(cell, nmos_x - 1.4, 0, nmos_x - 1.4 + TAP, 3.5, ptype=True)
    strap(cell, METAL1, substrate_tap, boost.strip(0))

    # clamp wiring: out in the middle, sf on both sides
    strap(cell, METAL1, clamps.strip(1), boost.strip(1))
    join(cell, METAL1, clamps.buses["out"], clamps.strip(1))
    sf_x = nmos_x - 0.6
    sf_bus = clamps.buses["sf"]
    sf_bar = box(cell, METAL1, sf_x - WIRE / 2, sf_bus[1], clamps.strip(2)[2], sf_bus[3])
    strap(cell, METAL1, clamps.strip(0), sf_bar)
    strap(cell, METAL1, clamps.strip(2), sf_bar)
    boost_bus = boost.buses["sf"]
    boost_gate = box(cell, METAL1, sf_x - WIRE / 2, boost_bus[1], boost_bus[2], boost_bus[3])

    # sf
    sf_y = 7.5
    rail(cell, "sf", 3.5, follower.x0, follower.x1, [follower])
    rail(cell, "sf", sf_y, follower.x0, sf_x + WIRE / 2, [follower, supply])
    wire(cell, METAL2, [(sf_x, sf_y), (sf_x, centre(sf_bar)[1])])
    via1(cell, sf_x, centre(sf_bar)[1])
    via1(cell, sf_x, centre(boost_gate)[1])

    # vss
    vss_y = 1.5
    tap_x = centre(substrate_tap)[0]
    rail(cell, "vss", 5.5, follower.x0, follower.x1, [follower])
    rail(cell, "vss", vss_y, follower.x0, tap_x + WIRE / 2, [follower])
    via1(cell, tap_x, vss_y)

    # out
    out_x = boost.strip_x("out")[0]
    wire(cell, METAL2, [(out_x, 2.5), (out_x, supply.y0 + 0.5)])
    via1(cell, out_x, 2.5)
    via1(cell, out_x, supply.y0 + 0.5)

    # ports
    label(cell, METAL1, "sense", *centre(follower.buses["sense"]))
    label(cell, METAL2, "out", out_x, 4.0)
    label(cell, METAL1, "bias", *centre(supply.buses["bias"]))
    label(cell, METAL1, "vdda", *centre(supply_tap))
    label(cell, METAL1, "vss", *centre(substrate_tap))
    thick_oxide(cell)
    return cell


def abba_islands(source_a, drain_a, gate_a, source_b, drain_b, gate_b):
    """Two five-finger devices in finger order ABBAABBAAB, on islands of their own."""
    one_a = [source_a, gate_a, drain_a]
    two_a = [source_a, gate_a, drain_a, gate_a, source_a]
    one_b = [drain_b, gate_b, source_b]
    two_b = [source_b, gate_b, drain_b, gate_b, source_b]
    return [one_a, two_b, two_a, two_b, two_a, one_b]


def pair_half(pairs):
    """Fingers of the input pair in twos sharing a drain, sources on tail."""
    pattern = ["tail"]
    for device in pairs:
        gate, drain = ("vinp", "f1") if device == "A" else ("vinn", "f2")
        pattern += [gate, drain, gate, "tail"]
    return pattern


def ref_ota():
    cell = gdstk.Cell("ref_ota")
    rails = []

    # substrate ring, bar and the pair's n-tap ring
    # The left column holds, from the bottom: ring, sinks, bar, the pair's well
    # inside its own n-tap ring, ring. The pair and the sinks are centred on x = 0.
    ring_x = 25.82
    ring_top = 69.26
    ring(cell, -ring_x, 0, ring_x, ring_top, ptype=True)
    tap(cell, -ring_x + TAP, 23.0, ring_x - TAP, 23.0 + TAP, ptype=True)
    pair_ring_x = 24.14
    pair_ring_y0 = 24.7
    pair_y = 26.14
    pair_width = 40.0
    pair_ring_y1 = pair_y + pair_width + 1.44
    pair_ring = ring(cell, -pair_ring_x, pair_ring_y0, pair_ring_x, pair_ring_y1, ptype=False)
    well(cell, -pair_ring_x - NWELL_OVER_ACTIV, pair_ring_y0 - NWELL_OVER_ACTIV,
         pair_ring_x + NWELL_OVER_ACTIV, pair_ring_y1 + NWELL_OVER_ACTIV)

    # input pair
    # Fingers go in twos sharing a drain, ABBA three times on each side of a
    # central n-tap column. The column keeps every part of the pair within 20 um
    # of a well tie (LU.a), which the ring alone misses by a micron at the middle
    # of the 40 um fingers. Two shorted dummies close each end.
    # The drains are contacted only over the middle 5 um, which keeps most of
    # their Metal1 away from the tail strips beside them. The diffusion carries
    # the drain current the rest of the way, a small series resistance that the
    # capacitance-only extraction does not include.
    pmos_sides = {"vinp": "top", "vinn": "bottom", "vdda": "top"}
    pair_span = (pair_y + 17.5, pair_y + 22.5)
    drain_spans = {"f1": pair_span, "f2": pair_span}
    dummy = ["vdda"] * 5
    half = pair_half("ABBA" * 3)
    tap(cell, -TAP / 2, pair_y, TAP / 2, pair_y + pair_width, ptype=False)
    centre_gap = 0.35                       # pSD to the column's n+ (pSD.d1), with room
    half_start = TAP / 2 + centre_gap + STRIP / 2
    half_length = 24 * (0.45 + 2 * STRIP_TO_GATE) + STRIP
    dummy_length = 2 * (0.45 + 2 * STRIP_TO_GATE) + STRIP
    left_start = STRIP / 2 - (half_start - STRIP / 2 + half_length + ISLAND_GAP + dummy_length)
    pair_left = finger_row(cell, left_start, pair_y, pair_width, 0.45, [dummy, half], pmos_sides,
                           pmos=True, spans=drain_spans)
    pair_right = finger_row(cell, half_start, pair_y, pair_width, 0.45, [half, dummy], pmos_sides,
                            pmos=True, spans=drain_spans)
    vinp = join(cell, METAL1, pair_left.buses["vinp"], pair_right.buses["vinp"])
    vinn = join(cell, METAL1, pair_left.buses["vinn"], pair_right.buses["vinn"])

    # dummies tied to the ring
    for row, ring_side in ((pair_left, pair_ring[0]), (pair_right, pair_ring[1])):
        strips = row.strips_of("vdda")
        bus = row.buses["vdda"]
        comb = join(cell, METAL1, (ring_side[0], bus[1], ring_side[2], bus[3]),
                    (min(s[0] for s in strips), bus[1], max(s[2] for s in strips), bus[3]))
        for strip in strips:
            strap(cell, METAL1, strip, comb)

    # folding sinks
    # Two halves of ABBAABBA pairs sharing a drain, the reference between them
    # and level with their tops, so that one gate bus joins all three.
    sink_drains = ["f1", "f2", "f2", "f1"] * 2
    sink_half = interleave(["vss"] + [net for drain in sink_drains for net in (drain, "vss")],
                           "nsink")
    sink_y = 1.1
    sink_width = 21.0
    reference_width = 8.0
    reference_start = -(1.0 + 2 * STRIP_TO_GATE) / 2
    half_start = -reference_start + STRIP + ISLAND_GAP
    half_length = 16 * (1.0 + 2 * STRIP_TO_GATE)
    # Their drains are contacted only where the f1 and f2 lines cross, like the pair's.
    nmos_sides = {"nsink": "top"}
    sink_span = (5.0, 9.5)
    drain_spans = {"f1": sink_span, "f2": sink_span}
    sinks_left = finger_row(cell, -half_start - half_length, sink_y, sink_width, 1.0, [sink_half],
                            nmos_sides, pmos=False, spans=drain_spans)
    sinks_right = finger_row(cell, half_start, sink_y, sink_width, 1.0, [sink_half], nmos_sides,
                             pmos=False, spans=drain_spans)
    reference = finger_row(cell, reference_start, sink_y + sink_width - reference_width,
                           reference_width, 1.0, [["vss", "nsink", "nsink"]], nmos_sides,
                           pmos=False)
    nsink_bus = join(cell, METAL1, sinks_left.buses["nsink"], sinks_right.buses["nsink"])
    strap(cell, METAL1, reference.strips_of("nsink")[0], nsink_bus)
    sinks = [sinks_left, reference, sinks_right]

    # nmos cascodes and the booster reference
    # The right column holds the nmos over the ring's bottom row, then a vdda
    # well with the pmos cascodes, the tops, the tail and the bias devices.
    column_x = 28.0 + STRIP / 2
    ncasc = finger_row(cell, column_x, 2.5, 10.0, 0.5,
                       abba_islands("f1", "mirror", "gn1", "f2", "vout", "gn2"),
                       {"gn1": "top", "gn2": "bottom"}, pmos=False)
    bref_n = finger_row(cell, 41.0 + STRIP / 2, 5.0, 2.5, 1.0, [["nboost", "nboost", "vss"]],
                        {"nboost": "top"}, pmos=False)
    join(cell, METAL1, bref_n.strip(0), bref_n.buses["nboost"])
    right_edge = 43.54
    bottom_row = tap(cell, ring_x, 0, right_edge, TAP, ptype=True)
    bref_tap = tap(cell, right_edge - TAP, TAP, right_edge, 8.0, ptype=True)
    strap(cell, METAL1, bref_tap, bref_n.strip(1))

    # pmos well
    well_ring = ring(cell, 27.06, 13.82, 42.84, 64.24, ptype=False)
    well(cell, 27.06 - NWELL_OVER_ACTIV, 13.82 - NWELL_OVER_ACTIV,
         42.84 + NWELL_OVER_ACTIV, 64.24 + NWELL_OVER_ACTIV)
    pcasc = finger_row(cell, column_x, 15.2, 10.0, 0.5,
                       abba_islands("x1", "mirror", "gp1", "x2", "vout", "gp2"),
                       {"gp1": "top", "gp2": "bottom"}, pmos=True)
    # The tops share their vdda sources, which puts the fingers in the order ABBAABBAAB.
    top_strips = ["x1", "vdda", "x2", "vdda"] * 2 + ["x1", "vdda", "x2"]
    top = finger_row(cell, column_x, 26.5, 10.0, 1.0, [interleave(top_strips, "mirror")],
                     {"mirror": "top"}, pmos=True)
    tail = finger_row(cell, column_x, 38.2, 25.0, 1.0,
                      [interleave(["vdda", "tail"] * 3 + ["vdda"], "ibias")],
                      {"ibias": "bottom"}, pmos=True)

    # bias devices in two columns beside the tail, vdda strips facing
    small_a = tail.x1 + 0.9 + STRIP / 2
    small_b = small_a + 1.38 + STRIP + 1.2
    ibias = finger_row(cell, small_a, 38.2, 10.0, 1.0, [["ibias", "ibias", "vdda"]],
                       {"ibias": "bottom"}, pmos=True)
    sinkref = finger_row(cell, small_b, 38.2, 5.0, 1.0, [["vdda", "ibias", "nsink"]],
                         {"ibias": "bottom"}, pmos=True)
    iboost = finger_row(cell, small_a, 49.5, 5.0, 1.0, [["iboost", "iboost", "vdda"]],
                        {"iboost": "bottom"}, pmos=True)
    bref_p = finger_row(cell, small_b, 49.5, 5.0, 1.0, [["vdda", "iboost", "nboost"]],
                        {"iboost": "bottom"}, pmos=True)
    ibias_bus = join(cell, METAL1, tail.buses["ibias"], sinkref.buses["ibias"])
    join(cell, METAL1, ibias.strip(0), ibias.buses["ibias"])
    iboost_bus = join(cell, METAL1, iboost.buses["iboost"], bref_p.buses["iboost"])
    join(cell, METAL1, iboost.strip(0), iboost.buses["iboost"])

    # pair and tail
    # The drains are picked up on Metal3 across the middle of the pair, and each
    # line runs out to its own side between the pair's ring and the substrate
    # ring, then down to the sinks. The sources are picked up on Metal2 well
    # above the drains' Metal1 and run on to the tail transistor.
    pair_rows = [pair_left, pair_right]
    pair_x0 = pair_left.strips_of("tail")[0][0] - 0.05
    pair_x1 = pair_right.strips_of("tail")[-1][2] + 0.05
    tail_x1 = tail.x1 + 0.1
    margin_x = (pair_ring_x + NWELL_OVER_ACTIV + ring_x - TAP) / 2
    f_lines = {"f1": (pair_y + 18.5, -margin_x), "f2": (pair_y + 21.5, margin_x)}
    for net, (y, x) in f_lines.items():
        pickup(cell, net, y, min(pair_x0, x - WIRE / 2), max(pair_x1, x + WIRE / 2), pair_rows)
    for y in (53.0, 61.0):
        rail(cell, "tail", y, pair_x0, tail_x1, pair_rows + [tail], width=WIRE)

    # vdda of the tail transistor and the pair's well, from both well rings
    well_left = centre(well_ring[0])[0]
    for y in (41.0, 49.0, 57.0):
        rail(cell, "vdda", y, pair_ring_x - TAP - 0.05, tail_x1, [tail], width=WIRE)
        via1(cell, centre(pair_ring[1])[0], y)
        via1(cell, well_left, y)
    column_y = pair_y + pair_width - 0.25
    ring_top_y = centre(pair_ring[3])[1]
    via1(cell, 0, column_y)
    wire(cell, METAL2, [(0, column_y), (0, ring_top_y)])
    via1(cell, 0, ring_top_y)

    # sinks: vss to the ring, f1 and f2 on to the nmos cascodes
    for y in (2.0, 15.0, 20.0):
        at_reference = reference.y0 + 0.45 <= y <= reference.y1 - 0.45
        rail(cell, "vss", y, -ring_x, ring_x, sinks if at_reference else sinks[::2], width=WIRE)
        via1(cell, -ring_x + TAP / 2, y)
        via1(cell, ring_x - TAP / 2, y)
    sink_lines = {"f1": 9.0, "f2": 5.5}
    for net, y in sink_lines.items():
        rails.append(rail(cell, net, y, min(sinks_left.x0, -margin_x - WIRE / 2), ncasc.x1,
                          sinks[::2] + [ncasc], width=WIRE))
        x = f_lines[net][1]
        wire(cell, METAL3, [(x, y), (x, f_lines[net][0])])
        via2(cell, x, y)

    # cascodes and tops
    for net, y in (("mirror", 3.75), ("vout", 7.25), ("mirror", 10.75), ("vout", 12.1)):
        rails.append(rail(cell, net, y, ncasc.x0, ncasc.x1, [ncasc]))
    for index, net in enumerate(["x1", "mirror", "x2", "vout"] * 2):
        rails.append(rail(cell, net, 16.0 + 1.2 * index, pcasc.x0, pcasc.x1, [pcasc]))
    well_right = centre(well_ring[1])[0]
    for index, net in enumerate(["x1", "vdda", "x2", "vdda"] * 2):
        y = 27.2 + 1.2 * index
        if net == "vdda":
            rails.append(rail(cell, net, y, well_left - 0.25, well_right + 0.25, [top]))
            via1(cell, well_left, y)
            via1(cell, well_right, y)
        else:
            rails.append(rail(cell, net, y, top.x0, top.x1, [top]))
    mirror_top = centre(top.buses["mirror"])[1]
    drop(cell, 29.0, mirror_top)
    trunk(cell, "mirror", 29.0, 3.75, mirror_top, rails)
    trunk(cell, "vout", 30.0, 7.25, 24.4, rails)
    trunk(cell, "x1", 31.0, 16.0, 32.0, rails)
    trunk(cell, "x2", 32.0, 18.4, 34.4, rails)

    # bias devices' vdda, up to the well ring
    vdda_x = (ibias.x1 + sinkref.x0) / 2
    for y, rows in ((39.7, [ibias, sinkref]), (51.0, [iboost, bref_p])):
        rail(cell, "vdda", y, ibias.strip_x("vdda")[0] - 0.25, sinkref.strip_x("vdda")[0] + 0.25,
             rows)
    well_top_y = centre(well_ring[3])[1]
    wire(cell, METAL2, [(vdda_x, 39.7), (vdda_x, well_top_y)])
    via1(cell, vdda_x, well_top_y)

    # nsink, down to the sinks' gate bus
    # It crosses to the left column in the gap between the pmos cascodes and the
    # tops, then drops down beside the pmos well to the bus.
    nsink_x = sinkref.strip_x("nsink")[0]
    channel_x = 26.13
    crossing_y = 26.15
    bus_y = centre(nsink_bus)[1]
    drop(cell, nsink_x, 41.7)
    wire(cell, METAL3, [(nsink_x, 41.7), (nsink_x, crossing_y)])
    via2(cell, nsink_x, crossing_y)
    wire(cell, METAL2, [(nsink_x, crossing_y), (channel_x, crossing_y)])
    via2(cell, channel_x, crossing_y)
    wire(cell, METAL3, [(channel_x, crossing_y), (channel_x, bus_y)])
    via2(cell, channel_x, bus_y)
    wire(cell, METAL2, [(channel_x, bus_y), (nsink_bus[2] - 0.2, bus_y)])
    via1(cell, nsink_bus[2] - 0.2, bus_y)

    # nboost, down to bref_n
    drain_x = bref_p.strip_x("nboost")[0]
    nboost_x = drain_x + 0.6
    nboost_x0, nboost_y = centre(bref_n.buses["nboost"])
    via1(cell, drain_x, 53.0)
    wire(cell, METAL2, [(drain_x, 53.0), (nboost_x, 53.0)])
    via2(cell, nboost_x, 53.0)
    wire(cell, METAL3, [(nboost_x, 53.0), (nboost_x, nboost_y)])
    via2(cell, nboost_x, nboost_y)
    wire(cell, METAL2, [(nboost_x, nboost_y), (nboost_x0, nboost_y)])
    via1(cell, nboost_x0, nboost_y)

    # ports
    label(cell, METAL1, "vinp", *centre(vinp))
    label(cell, METAL1, "vinn", *centre(vinn))
    label(cell, METAL3, "vout", 30.0, 15.0)
    label(cell, METAL2, "f1", sinks_left.x0 + 1.0, sink_lines["f1"])
    label(cell, METAL2, "f2", sinks_left.x0 + 1.0, sink_lines["f2"])
    label(cell, METAL2, "x1", top.x0 + 1.0, 27.2)
    label(cell, METAL2, "x2", top.x0 + 1.0, 29.6)
    label(cell, METAL1, "gn1", *centre(ncasc.buses["gn1"]))
    label(cell, METAL1, "gn2", *centre(ncasc.buses["gn2"]))
    label(cell, METAL1, "gp1", *centre(pcasc.buses["gp1"]))
    label(cell, METAL1, "gp2", *centre(pcasc.buses["gp2"]))
    label(cell, METAL1, "nboost", nboost_x0, nboost_y)
    label(cell, METAL1, "ibias", *centre(ibias_bus))
    label(cell, METAL1, "iboost", *centre(iboost_bus))
    label(cell, METAL1, "vdda", *centre(well_ring[1]))
    label(cell, METAL1, "vss", *centre(bottom_row))
    thick_oxide(cell)
    return cell


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(folder / f"{cell.name}.gds")


def main():
    drawers = {"booster_p": booster_p, "booster_n": booster_n, "ref_ota": ref_ota}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", type=pathlib.Path)
    parser.add_argument("--cell", action="append", choices=list(drawers),
                        help="draw only this cell (repeatable)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cell or list(drawers):
        write(drawers[name](), arguments.out)


if __name__ == "__main__":
    main()
