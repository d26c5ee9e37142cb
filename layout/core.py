"""Draw the ZINDA core cells zinda_ref and zinda_input into build/layout/CELL.gds."""
import argparse
import hashlib
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"
_LOADED = {}

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}


# DEVICES FROM THE KIT'S PCELLS
def device(pcell, **parameters):
    """One kit PCell as a gdstk cell, drawn by layout/pcells.py under the kit's KLayout Python.

    Devices are kept in build/layout/devices under a name made from their parameters, so a
    rebuild draws only the ones that changed.
    """
    words = [f"{name}={value}" for name, value in sorted(parameters.items())]
    key = hashlib.sha1(" ".join([pcell] + words).encode()).hexdigest()[:12]
    name = f"{pcell}_{key}"
    if name in _LOADED:
        return _LOADED[name]
    path = DEVICES / f"{name}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("core: PYTHON_EXE is not set (the kit's KLayout Python draws the PCells)")
        # Written under a temporary name and then renamed, so a parallel build never reads half a file.
        partial = path.with_name(f"{name}.{os.getpid()}.gds")
        command = [python, str(ROOT / "layout" / "pcells.py"), str(partial), pcell] + words
        subprocess.run(command, check=True)
        cell = gdstk.read_gds(str(partial)).cells[0]
        cell.name = name
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(str(path) + ".tmp")
        os.replace(str(path) + ".tmp", path)
        partial.unlink()
    cells = gdstk.read_gds(str(path)).cells
    _LOADED[name] = next(cell for cell in cells if cell.name == name)
    return _LOADED[name]


# SHAPES
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def pin(cell, layer, text, x0, y0, x1, y1):
    """A port: its metal, the pin shape over it and the label at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def place(cell, child, x, y, rotation=0.0, x_reflection=False):
    reference = gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection)
    cell.add(reference)
    return reference


def boxes(reference, layer):
    """Distinct bounding boxes of a placed cell's shapes on one layer, sorted left to right."""
    found = set()
    for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# VIAS
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]
CUT = 0.19
PAD = 0.29  # cut plus the 0.05 endcap on every side


def via(cell, x, y, bottom, top):
    """One cut on each via layer from metal bottom to metal top, centred on (x, y), with square pads."""
    for index in range(STACK.index(bottom), STACK.index(top) + 1):
        half = (CUT if index % 2 else PAD) / 2
        rect(cell, STACK[index], x - half, y - half, x + half, y + half)


# DRAWINGS BY CELL NAME
CELLS = {}


# ZINDA_REF
# Every transistor row has four source and drain tracks on Metal2 over its 2 um of strip, a poly
# gate bar above the fingers and its gate tracks from the bar upwards. The tracks run right to one
# Metal3 riser for each net.
TRACK = [0.225 + 0.52 * index for index in range(4)]
GATE = [2.34 + 0.52 * index for index in range(3)]
HALF = PAD / 2  # half width of tracks and risers
STRIP_TOP = 2.0
BAR = (2.18, 2.50)


class Wiring:
    """Metal2 tracks of a cell, each run right to the Metal3 riser of its net."""

    def __init__(self, cell, risers):
        self.cell = cell
        self.risers = risers
        self.starts = {}

    def reach(self, net, y, x):
        via(self.cell, x, y, METAL1, METAL2)
        key = (net, round(y, 3))
        self.starts[key] = min(self.starts.get(key, x), x)

    def finish(self, ports, top):
        stops = {net: [] for net in self.risers}
        for (net, y), start in sorted(self.starts.items()):
            x = self.risers[net]
            rect(self.cell, METAL2, start - 0.2, y - HALF, x + 0.2, y + HALF)
            via(self.cell, x, y, METAL2, METAL3)
            stops[net].append(y)
        for net, x in self.risers.items():
            high = top if net in ports else max(stops[net]) + HALF
            rect(self.cell, METAL3, x - HALF, min(stops[net]) - HALF, x + HALF, high)
            if net in ports:
                pin(self.cell, METAL3, net, x - HALF, top - 1.0, x + HALF, top)


def gate_bar(cell, reference, y):
    """Raise every finger of a placed transistor to the gate bar, contact it and cover it in Metal1."""
    centres = []
    for x0, _, x1, y1 in boxes(reference, GATPOLY):
        centre = (x0 + x1) / 2
        neck = min(x1 - x0, 1.0) / 2
        head = max(neck, 0.15)
        if y1 < y + BAR[0]:
            rect(cell, GATPOLY, centre - neck, y1, centre + neck, y + BAR[0])
        rect(cell, GATPOLY, centre - head, y + BAR[0], centre + head, y + BAR[1])
        rect(cell, CONT, centre - 0.08, y + 2.26, centre + 0.08, y + 2.42)
        centres.append(centre)
    return centres


def transistor(wiring, x, y, pcell, strips, gate, tracks, gates, **size):
    """A kit transistor at (x, y) with its strips on the row's tracks and its gate on a gate track.

    strips names the net of each source or drain strip from left to right. tracks and gates give the
    track index of each net in the row.
    """
    cell = wiring.cell
    reference = place(cell, device(pcell, **size), x, y)
    metal = boxes(reference, METAL1)
    if len(metal) != len(strips):
        raise SystemExit(f"core: {pcell} {size} has {len(metal)} strips, {len(strips)} nets given")
    for (x0, _, x1, _), net in zip(metal, strips):
        rect(cell, METAL1, x0, y, x1, y + STRIP_TOP)
        wiring.reach(net, y + TRACK[tracks[net]], (x0 + x1) / 2)

    centres = gate_bar(cell, reference, y)
    rect(cell, METAL1, centres[0] - 0.2, y + 2.22, centres[-1] + 0.2, y + 2.46)
    level = y + GATE[gates[gate]]
    if gates[gate]:
        rect(cell, METAL1, centres[0] - HALF, y + 2.22, centres[0] + HALF, level + HALF)
    wiring.reach(gate, level, centres[0])
    return reference


def dummy(cell, x, y, tie, pcell, **size):
    """A row-end dummy at (x, y), its gate and strips shorted on Metal1 to the tap at x = tie."""
    reference = place(cell, device(pcell, **size), x, y)
    metal = boxes(reference, METAL1)
    rect(cell, METAL1, min(tie, metal[0][0]), y + 0.9, max(tie, metal[-1][2]), y + 1.1)
    (centre,) = gate_bar(cell, reference, y)
    rect(cell, METAL1, min(tie, centre - 0.2), y + 2.22, max(tie, centre + 0.2), y + 2.46)
    return reference


def aligned(cell, child, layer, x, y, rotation=0.0):
    """Place child so that the lower left corner of its shapes on layer lands on (x, y)."""
    reference = gdstk.Reference(child, (0, 0), rotation=rotation)
    shapes = boxes(reference, layer)
    reference.origin = (x - min(box[0] for box in shapes), y - min(box[1] for box in shapes))
    cell.add(reference)
    return reference


def tap(cell, pcell, x, y, length, horizontal=False, width=0.78):
    """A tap strip of the kit with its diffusion from (x, y); returns the box of its Metal1."""
    strip = device(pcell, w=f"{width:g}u", l=f"{length:g}u")
    reference = aligned(cell, strip, ACTIV, x, y, rotation=math.pi / 2 if horizontal else 0.0)
    return max(boxes(reference, METAL1), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


def draw_ref():
    cell = gdstk.Cell("zinda_ref")
    nets = ["vss", "vdd", "vbn", "vbp", "mid1", "mid2", "foot1", "source", "foot2", "start", "pd", "pd_b"]
    wiring = Wiring(cell, {net: 46.5 + 0.6 * index for index, net in enumerate(nets)})
    unit = dict(pcell="nmos", w="8u", l="0.5u", ng="4")
    unit_end = dict(pcell="nmos", w="2u", l="0.5u", ng="1")
    mirror = dict(pcell="pmos", w="4u", l="2u", ng="2")
    mirror_end = dict(pcell="pmos", w="2u", l="2u", ng="1")

    # RS, EIGHT SEGMENTS IN SERIES
    # The heads alternate left and right, so both ends of the chain come out on the right.
    heads = []
    for index in range(8):
        segment = device("rppd", w="1u", l="30u", b="0")
        reference = aligned(cell, segment, POLYRES, 1.0, 0.4 + 2.0 * index, rotation=math.pi / 2)
        extent = boxes(reference, EXTBLOCK)
        rect(cell, EXTBLOCK, min(box[0] for box in extent), min(box[1] for box in extent),
             max(box[2] for box in extent), max(box[3] for box in extent))
        heads.append(boxes(reference, METAL1))
    for index in range(7):
        side = 0 if index % 2 == 0 else -1
        x0, y0, x1, _ = heads[index][side]
        rect(cell, METAL1, x0, y0, x1, heads[index + 1][side][3])
    for index, net in ((0, "foot2"), (7, "source")):
        x0, y0, x1, y1 = heads[index][-1]
        wiring.reach(net, (y0 + y1) / 2, (x0 + x1) / 2)

    # NMOS SUBSTRATE RING
    bottom, top = 16.6, 40.5
    left = tap(cell, "ptap1", 0.0, bottom, top + 0.78 - bottom)
    right = tap(cell, "ptap1", 44.54, bottom, top + 0.78 - bottom)
    for y in (bottom, top):
        strip = tap(cell, "ptap1", 1.28, y, 42.76, horizontal=True)
        rect(cell, METAL1, left[0], strip[1], right[2], strip[3])
    ring = [(left[0] + left[2]) / 2, (right[0] + right[2]) / 2]

    # FOOTERS AND KILL SWITCH
    y = bottom + 1.6
    tracks, gates = {"vss": 0, "foot1": 1, "foot2": 2, "vbn": 3}, {"pd_b": 0, "pd": 1}
    transistor(wiring, 3.2, y, "nmos", ["foot1", "vss"], "pd_b", tracks, gates, w="1u", l="0.13u")
    transistor(wiring, 4.6, y, "nmos", ["foot2", "vss"], "pd_b", tracks, gates, w="1u", l="0.13u")
    transistor(wiring, 6.0, y, "nmos", ["vbn", "vss"], "pd", tracks, gates, w="1u", l="0.13u")
    for x in ring:
        wiring.reach("vss", y + TRACK[0], x)

    # START-UP, NMOS SIDE
    y += 3.4
    tracks, gates = {"vss": 0, "vbp": 1, "start": 2}, {"start": 0, "vbn": 1, "pd": 2}
    transistor(wiring, 3.2, y, "nmos", ["vbp", "vss"], "start", tracks, gates, w="1u", l="0.13u")
    transistor(wiring, 4.6, y, "nmos", ["vss", "start", "vss"], "vbn", tracks, gates, w="4u", l="0.5u", ng="2")
    transistor(wiring, 7.3, y, "nmos", ["start", "vss"], "pd", tracks, gates, w="0.5u", l="0.13u")
    for x in ring:
        wiring.reach("vss", y + TRACK[0], x)

    # CORE, K = 8
    # Nine units of 4 fingers a row, the unit device in the middle column, so both pairs share one
    # centroid. The middle row holds XM1 with XM2 and the four others XM1C with XM2C.
    core = (("foot1", "mid1"), ("source", "mid2"))  # (source, drain) of XM1, XM2
    cascode = (("mid1", "vbn"), ("mid2", "vbp"))  # of XM1C, XM2C
    y += 3.9
    for pairs in (cascode, cascode, core, cascode, cascode):
        tracks = {net: index for index, net in enumerate(pairs[0] + pairs[1])}
        dummy(cell, 1.4, y, ring[0], **unit_end)
        dummy(cell, 42.76, y, ring[1], **unit_end)
        for column in range(9):
            source, drain = pairs[0] if column == 4 else pairs[1]
            transistor(wiring, 3.16 + 4.4 * column, y, strips=[source, drain, source, drain, source],
                       gate="vbn", tracks=tracks, gates={"vbn": 0}, **unit)
        y += 3.0

    # PMOS WELL AND TIES
    well = top + 2.2
    rect(cell, NWELL, -0.4, well, 32.6, well + 11.4)
    ties = [tap(cell, "ntap1", x, well + 0.4, 10.6, width=1.0) for x in (0.0, 31.2)]
    tie = [(box[0] + box[2]) / 2 for box in ties]

    # MIRROR XM3 AND XM4
    # Two rows of four units in ABBA order, crossed between the rows. One pSD over each row closes
    # the gaps between the devices' own implants, which are narrower than pSD.b.
    tracks = {"vdd": 0, "vbp": 1, "vbn": 2}
    y = well + 0.8
    for order in (("vbp", "vbn", "vbn", "vbp"), ("vbn", "vbp", "vbp", "vbn")):
        rect(cell, PSD, 1.62, y - 0.3, 30.58, y + 2.3)
        dummy(cell, 1.8, y, tie[0], **mirror_end)
        dummy(cell, 27.72, y, tie[1], **mirror_end)
        for column, drain in enumerate(order):
            transistor(wiring, 5.08 + 5.66 * column, y, strips=["vdd", drain, "vdd"], gate="vbp",
                       tracks=tracks, gates={"vbp": 0}, **mirror)
        for x in tie:
            wiring.reach("vdd", y + TRACK[0], x)
        y += 3.0

    # KILL SWITCH AND START-UP PULL-UP
    tracks, gates = {"vdd": 0, "vbp": 1, "start": 2}, {"pd_b": 0, "pd": 1}
    rect(cell, PSD, 1.62, y - 0.3, 24.52, y + 2.3)
    transistor(wiring, 1.8, y, "pmos", ["vbp", "vdd"], "pd_b", tracks, gates, w="1u", l="0.5u")
    transistor(wiring, 3.6, y, "pmos", ["vdd", "start"], "pd", tracks, gates, w="0.15u", l="20u")
    for x in tie:
        wiring.reach("vdd", y + TRACK[0], x)

    wiring.finish(ports=["vdd", "vss", "pd", "pd_b", "vbn", "vbp"], top=well + 12.0)
    return cell


CELLS["zinda_ref"] = draw_ref


# ZINDA_INPUT
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]


class Mos:
    """A placed transistor: its source and drain stripes, gate fingers and active extent."""

    def __init__(self, cell, pcell, x, y, **size):
        reference = place(cell, device(pcell, **size), x, y)
        self.stripes = boxes(reference, METAL1)
        self.gates = boxes(reference, GATPOLY)
        active = boxes(reference, ACTIV)
        self.x0, self.y0 = min(b[0] for b in active), min(b[1] for b in active)
        self.x1, self.y1 = max(b[2] for b in active), max(b[3] for b in active)

    def x(self, index):
        stripe = self.stripes[index]
        return (stripe[0] + stripe[2]) / 2


def stack(cell, x, y, bottom, top, pad=True):
    """Vias centred on (x, y) from metal level bottom to top (1 is Metal1, 6 is TopMetal1).

    Without pad the lowest metal is left as drawn, for a via landing on a narrow strap. The pads are
    0.4 um square, the least that meets the minimum area of Metal2 to Metal5.
    """
    for level in range(bottom, top):
        size, lower, upper = (0.42, 0.62, 1.64) if level == 5 else (0.19, 0.4, 0.4)
        rect(cell, CUTS[level - 1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if pad or level > bottom:
            rect(cell, METALS[level - 1], x - lower / 2, y - lower / 2, x + lower / 2, y + lower / 2)
        rect(cell, METALS[level], x - upper / 2, y - upper / 2, x + upper / 2, y + upper / 2)


def gate(cell, mos):
    """Poly strap over the gate ends above the active, a contact on each finger, and its Metal1."""
    fingers = mos.gates
    centres = [(g[0] + g[2]) / 2 for g in fingers]
    bottom = max(g[3] for g in fingers) - 0.03
    rect(cell, GATPOLY, min(fingers[0][0], centres[0] - 0.15), bottom,
         max(fingers[-1][2], centres[-1] + 0.15), bottom + 0.44)
    for centre in centres:
        rect(cell, CONT, centre - 0.08, bottom + 0.14, centre + 0.08, bottom + 0.30)
    box = (centres[0] - 0.25, bottom + 0.09, centres[-1] + 0.25, bottom + 0.35)
    rect(cell, METAL1, *box)
    return box


def rail(cell, mos, indices, y):
    """Join source and drain stripes on a Metal2 rail at height y, stretching them to it on Metal1."""
    xs = [mos.x(i) for i in indices]
    for index, x in zip(indices, xs):
        stripe = mos.stripes[index]
        rect(cell, METAL1, stripe[0], min(y - 0.2, stripe[1]), stripe[2], max(y + 0.2, stripe[3]))
        rect(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box = (min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
    rect(cell, METAL2, *box)
    return box


def stretch(cell, mos, index, y):
    """Extend one stripe on Metal1 to height y."""
    stripe = mos.stripes[index]
    rect(cell, METAL1, stripe[0], min(y, stripe[1]), stripe[2], max(y, stripe[3]))


def common_gate(cell, devices):
    """Gate straps on several transistors, joined on Metal1; returns the joined strap."""
    straps = [gate(cell, mos) for mos in devices]
    box = (straps[0][0], straps[0][1], straps[-1][2], straps[-1][3])
    rect(cell, METAL1, *box)
    return box


def dummy_tie(cell, mos):
    """Tie a dummy's stripes to its gate strap; returns the joined Metal1 strap."""
    strap = gate(cell, mos)
    box = (mos.stripes[0][0], strap[1], mos.stripes[-1][2], strap[3])
    rect(cell, METAL1, *box)
    for index in range(len(mos.stripes)):
        stretch(cell, mos, index, strap[1] + 0.1)
    return box


def riser(cell, x, y0, y1, bottom=2, top=3):
    """A vertical wire on metal level top between two via stacks from level bottom."""
    stack(cell, x, y0, bottom, top)
    stack(cell, x, y1, bottom, top)
    rect(cell, METALS[top - 1], x - 0.15, min(y0, y1), x + 0.15, max(y0, y1))


def row(cell, kind, x, y, sizes, space=0.4):
    """Transistors side by side from x, their actives' bottoms at y; sizes are (w, l, ng)."""
    devices = []
    for w, l, ng in sizes:
        mos = Mos(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        devices.append(mos)
        x = mos.x1 + space
    return devices


def implant(cell, layer, devices, margin):
    """One implant over a row of transistors, so the gaps between their own implants close."""
    rect(cell, layer, devices[0].x0 - margin, min(d.y0 for d in devices) - 0.3,
         devices[-1].x1 + margin, max(d.y1 for d in devices) + 0.3)


def draw_input():
    cell = gdstk.Cell("zinda_input")

    # PAIR ROW
    # M1 and M2 halves ABBA, each half of a device in a well on its input, dummies tied to the well
    pair_row = 13.5
    half, end = (30, 2, 5), (6, 2, 1)
    left = row(cell, "pmos", 0, pair_row, [end, half, end])
    middle = row(cell, "pmos", 21.36, pair_row, [end, half, half, end])
    right = row(cell, "pmos", 55.32, pair_row, [end, half, end])
    (mr,) = row(cell, "pmos", 76.68, pair_row, [(12, 2, 2)])
    for devices in (left, middle, right, [mr]):
        x0, x1 = devices[0].x0, devices[-1].x1
        rect(cell, NWELL, x0 - 0.5, pair_row - 0.5, x1 + 0.5, pair_row + 9.1)
        implant(cell, PSD, devices, 0.18)
        tie = tap(cell, "ntap1", x0 + 0.5, pair_row + 7.6, x1 - x0 - 1.0, horizontal=True, width=1.0)
        if devices == [mr]:
            continue
        for mos in (devices[0], devices[-1]):
            strap = dummy_tie(cell, mos)
            rect(cell, METAL1, strap[0], strap[1], strap[2], tie[3])
        inner = devices[1:-1]
        common_gate(cell, inner)
        drain = [rail(cell, mos, [1, 3, 5], pair_row + 2.2) for mos in inner]
        rect(cell, METAL2, drain[0][0], drain[0][1], drain[-1][2], drain[-1][3])
        for mos in inner:
            rail(cell, mos, [0, 2, 4], pair_row + 1.0)
    rail(cell, mr, [0, 2], pair_row + 1.0)
    stretch(cell, mr, 1, gate(cell, mr)[1] + 0.1)
    rect(cell, METAL2, 0, pair_row + 0.85, mr.x1, pair_row + 1.15)

    # GATE ROW
    # pseudo-resistors and ties in matched pairs with dummies, the replica MPSr, the pull-up MUp and
    # the limiters MLa1, MLa2 and MLd
    gate_row = 27.5
    (mnps,) = row(cell, "nmos", 0.5, gate_row, [(0.15, 20, 1)])
    bias = row(cell, "pmos", 23.24, gate_row, [(10, 1, 1)] + [(1.2, 4, 1)] * 4 + [(4, 1, 1)] * 4)
    mpsr, resistors, tie_p = bias[0], bias[1:5], bias[5:9]
    tie_n = row(cell, "nmos", 55.56, gate_row, [(4, 2, 1)] * 4)
    (mup,) = row(cell, "pmos", 69.5, gate_row, [(1, 0.13, 1)])
    limiters = row(cell, "nmos", 73.6, gate_row, [(4, 1, 1)] * 3)  # 1 um from the tap's nBuLay for NBL.e
    mla1, mla2, mld = limiters
    straps = {}
    rect(cell, NWELL, 22.74, gate_row - 0.5, 54.06, gate_row + 12.6)
    implant(cell, PSD, bias, 0.18)
    well_tap = tap(cell, "ntap1", 23.24, gate_row + 11.1, 30.32, horizontal=True, width=1.0)
    rect(cell, NWELL, 69.0, gate_row - 0.5, 72.5, gate_row + 4.7)
    supply = tap(cell, "ntap1", 69.5, gate_row + 2.0, 2.5, horizontal=True, width=1.0)
    tap(cell, "ptap1", -3.2, gate_row - 3.9, 71.2, horizontal=True)
    g1, ibias, g2 = gate_row - 0.8, gate_row - 1.6, gate_row - 2.4  # ibias between the gate rails
    xl1, xl2 = gate_row - 3.6, gate_row - 3.0  # under the gate rails, over the substrate tap

    for mos in (resistors[0], resistors[3], tie_p[0], tie_p[3]):
        dummy_tie(cell, mos)
        rail(cell, mos, [0, 1], ibias)
    for mos in (tie_n[0], tie_n[3]):
        dummy_tie(cell, mos)
        for index in (0, 1):
            stretch(cell, mos, index, gate_row - 3.6)
    stretch(cell, mnps, 0, gate_row - 3.6)
    for pairs in (tie_p[1:3], tie_n[1:3]):
        straps[pairs[0]] = common_gate(cell, pairs)
        rail(cell, pairs[0], [1], g1)
        rail(cell, pairs[1], [1], g2)
        for mos in pairs:
            rail(cell, mos, [0], ibias)
    rail(cell, mpsr, [0], ibias)
    rail(cell, mup, [1], ibias)
    rect(cell, METAL2, 23.24, ibias - 0.15, mld.x(1) + 0.145, ibias + 0.15)
    rect(cell, METAL2, 7.8, g1 - 0.15, mla1.x(1) + 0.145, g1 + 0.15)
    rect(cell, METAL2, 39.34, g2 - 0.15, mla2.x(1) + 0.145, g2 + 0.15)

    # gate resistors out to the limiters
    # The drains of MPS1 and MPS2 are their left stripes, clear of the g2 rail. Each steps down to
    # its own rail on Metal2, because Metal1 that low would touch the substrate tap.
    straps[resistors[1]] = common_gate(cell, resistors[1:3])
    for mos, limiter, level in ((resistors[1], mla1, xl1), (resistors[2], mla2, xl2)):
        rail(cell, mos, [1], ibias)
        rail(cell, mos, [0], g2)
        rect(cell, METAL2, mos.x(0) - 0.15, level - 0.15, mos.x(0) + 0.15, g2 + 0.15)
        rail(cell, limiter, [0], level)
        rect(cell, METAL2, mos.x(0) - 0.15, level - 0.15, limiter.x(0) + 0.145, level + 0.15)
    rail(cell, mla1, [1], g1)
    rail(cell, mla2, [1], g2)
    rail(cell, mld, [1], ibias)

    # limiter gate line
    # MLs sits in the pull-up's well, raised above the tie line, with its source on the well tap
    gnl = common_gate(cell, limiters)
    stretch(cell, mld, 0, gnl[1] + 0.1)
    mls = Mos(cell, "pmos", 70.0, gate_row + 5.5, w="0.3u", l="4u", ng="1")
    rect(cell, NWELL, 69.0, gate_row + 4.7, mls.x1 + 0.5, gate_row + 6.9)
    stretch(cell, mls, 0, supply[3] - 0.1)
    stretch(cell, mls, 1, gnl[1] + 0.1)
    mls_gate = gate(cell, mls)
    stretch(cell, mld, 1, mls_gate[3])
    rect(cell, METAL1, mls_gate[0], mls_gate[1], mld.stripes[1][2], mls_gate[3])

    # replica diode and its feed
    psg = gate(cell, mpsr)
    stretch(cell, mpsr, 1, psg[1] + 0.1)
    grid = straps[resistors[1]]
    rect(cell, METAL1, grid[0], grid[1], grid[0] + 0.3, psg[3])
    rect(cell, METAL1, psg[0], psg[1], grid[0] + 0.3, psg[3])
    level = (psg[1] + psg[3]) / 2
    rail(cell, mnps, [1], gate_row + 0.15)
    stack(cell, 24.08, level, 1, 2, pad=False)
    rect(cell, METAL2, mnps.x(1) - 0.15, gate_row + 0.15, mnps.x(1) + 0.15, level + 0.15)
    rect(cell, METAL2, mnps.x(1) - 0.15, level - 0.15, 24.08, level + 0.15)
    feed = gate(cell, mnps)

    # ibias well tie through the first tie_p dummy
    rect(cell, METAL1, 46.3, gate_row + 4.3, 46.7, gate_row + 11.3)

    # pull-up
    pull = gate(cell, mup)
    rect(cell, METAL1, pull[0], pull[1], 71.4, pull[3])
    rect(cell, METAL1, mup.x(0) - 0.145, gate_row + 0.355, mup.x(0) + 0.145, gate_row + 0.645)
    stack(cell, mup.x(0), gate_row + 0.5, 1, 2, pad=False)
    rect(cell, METAL2, mup.x(0) - 0.2, gate_row + 0.3, 70.05, supply[1] + 0.45)
    stack(cell, 69.85, supply[1] + 0.42, 1, 2, pad=False)

    # vcmc tie
    # MTp3 in the ties' well and MTn3 beside it, above the matched ties, their drains on Metal3
    mtp3 = Mos(cell, "pmos", 51.0, gate_row + 5.5, w="4u", l="1u", ng="1")
    mtn3 = Mos(cell, "nmos", 55.6, gate_row + 5.5, w="4u", l="2u", ng="1")
    vcmc = gate_row + 7.5
    for mos, index in ((mtp3, 0), (mtn3, 1)):
        x = mos.x(index)
        rect(cell, METAL1, x - 0.145, vcmc - 0.145, x + 0.145, vcmc + 0.145)
        stack(cell, x, vcmc, 1, 3, pad=False)
    rect(cell, METAL3, mtp3.x(0) - 0.15, vcmc - 0.15, 60.21, vcmc + 0.15)
    stretch(cell, mtp3, 1, well_tap[1] + 0.1)
    stretch(cell, mtn3, 0, well_tap[3])
    rect(cell, METAL1, well_tap[2] - 0.5, well_tap[3] - 0.3, mtn3.stripes[0][2], well_tap[3])
    tie_b_gate = gate(cell, mtp3)
    rect(cell, METAL1, 49.855, tie_b_gate[1], tie_b_gate[2], tie_b_gate[3])
    stack(cell, 50.0, (tie_b_gate[1] + tie_b_gate[3]) / 2, 1, 2, pad=False)
    tie_gate = gate(cell, mtn3)
    tie_x, tie_y = (tie_gate[0] + tie_gate[2]) / 2, (tie_gate[1] + tie_gate[3]) / 2
    stack(cell, tie_x, tie_y, 1, 2, pad=False)

    # LOAD ROW
    # M3/M4 ABBA with the sense M3s at their centre, between dummies, then footers and power-down clamps
    load_row = 4.0
    load = row(cell, "nmos", 4.0, load_row, [(4, 4, 1)] * 7)
    m3s = load[3]
    foot = row(cell, "nmos", load[-1].x1 + 1.42, load_row, [(4, 0.13, 1)] * 3)
    # MF3s is half as wide, so it is placed flush with the tops to share the footers' gate strap
    mf3s = Mos(cell, "nmos", foot[-1].x1 + 0.4, load_row + 2.0, w="2u", l="0.13u", ng="1")
    foot += [mf3s] + row(cell, "nmos", mf3s.x1 + 0.4, load_row, [(4, 0.13, 1)])
    clamps = row(cell, "nmos", foot[-1].x1 + 1.56, load_row, [(0.3, 0.13, 1)] * 3, space=1.19)
    tap(cell, "ptap1", -3.2, load_row - 2.0, 120.5, horizontal=True)
    s4, s3, o2, o1 = load_row + 0.6, load_row + 1.4, load_row + 2.2, load_row + 3.0
    isns, s3s = load_row - 0.2, load_row + 3.8
    o2_far = load_row  # o2 steps down past the clamps, away from o1
    pd_b, ncm = load_row + 5.0, load_row + 5.8
    for mos in (load[0], load[-1], foot[0], foot[-1]):
        dummy_tie(cell, mos)
        for index in (0, 1):
            stretch(cell, mos, index, load_row - 1.6)
    strap = common_gate(cell, load[1:-1])
    stack(cell, 20.0, (strap[1] + strap[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, 19.85, (strap[1] + strap[3]) / 2, 20.15, ncm)
    for mos, source, drain in zip(load[1:-1], (s3, s4, s3s, s4, s3), (o1, o2, isns, o2, o1)):
        rail(cell, mos, [0], source)
        rail(cell, mos, [1], drain)
    for mos, source in zip(foot[1:-1], (s3, s4, s3s)):
        rail(cell, mos, [0], source)
        stretch(cell, mos, 1, load_row - 1.6)
    for mos in clamps:
        stretch(cell, mos, 0, load_row - 1.6)
    strap = common_gate(cell, foot[1:-1])
    pd_b_x = (strap[0] + strap[2]) / 2
    stack(cell, pd_b_x, (strap[1] + strap[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, pd_b_x - 0.15, (strap[1] + strap[3]) / 2, pd_b_x + 0.15, pd_b + 0.15)
    strap = common_gate(cell, clamps)
    pd_x = clamps[0].x1 + 0.69
    stack(cell, pd_x, (strap[1] + strap[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, pd_x - 0.15, 0.85, pd_x + 0.15, (strap[1] + strap[3]) / 2)
    for mos, target in zip(clamps, (o1, o2, ncm)):
        rail(cell, mos, [1], load_row - 0.7)
        riser(cell, mos.x(1), load_row - 0.7, target)
    step = clamps[-1].x1 + 1.69
    rect(cell, METAL2, load[1].x(0) - 0.23, s3 - 0.15, foot[1].x(0) + 0.14, s3 + 0.15)
    rect(cell, METAL2, load[2].x(0) - 0.21, s4 - 0.15, foot[2].x(0) + 0.13, s4 + 0.15)
    rect(cell, METAL2, m3s.x(0) - 0.145, s3s - 0.15, mf3s.x(0) + 0.145, s3s + 0.15)
    rect(cell, METAL2, load[2].x(1) - 0.19, o2 - 0.15, step + 0.15, o2 + 0.15)
    rect(cell, METAL2, step - 0.15, o2_far - 0.15, step + 0.15, o2 + 0.15)
    rect(cell, METAL2, step - 0.15, o2_far - 0.15, 87.4, o2_far + 0.15)
    rect(cell, METAL2, 11.8, o1 - 0.15, 85.9, o1 + 0.15)
    rect(cell, METAL2, -1.65, ncm - 0.15, 113.65, ncm + 0.15)
    rect(cell, METAL2, pd_b_x - 0.15, pd_b - 0.15, 75.35, pd_b + 0.15)
    rect(cell, METAL2, -3.5, 0.85, pd_x + 0.15, 1.15)
    rect(cell, METAL2, 1.0, isns - 0.15, m3s.x(1) + 0.145, isns + 0.15)

    # RESISTORS
    # R1 (A) and R2 (B) as ten rhigh segments each, ABBA with a dummy at each end
    body, length, pitch = 5.5, 47.4, 1.5
    order = "D" + "ABBA" * 5 + "D"
    segment = device("rhigh", w="0.5u", l=f"{length:g}u", b="0")
    heads = []
    for index, name in enumerate(order):
        x = 84.0 + pitch * index
        place(cell, segment, x, body)
        # Magic writes rhigh without EXTBlock and nSD, so both are drawn again over the body
        rect(cell, EXTBLOCK, x - 0.2, body, x + 0.7, body + length)
        rect(cell, NSD, x - 0.18, body, x + 0.68, body + length)
        heads.append(((x + 0.02, body - 0.41, x + 0.48, body - 0.15),
                      (x + 0.02, body + length + 0.15, x + 0.48, body + length + 0.41)))
    chains = {name: [i for i, n in enumerate(order) if n == name] for name in "AB"}
    for name, strips in chains.items():
        for a, b in zip(strips, strips[1:]):
            upper = (b - a == 1) == (name == "B")
            ha, hb = heads[a][upper], heads[b][upper]
            if b - a == 1:
                rect(cell, METAL1, ha[0], ha[1], hb[2], hb[3])
            else:
                edge = body + length + 1.3 if upper else body - 1.3
                for h in (ha, hb):
                    rect(cell, METAL1, h[0], min(h[1], edge - 0.13), h[2], max(h[3], edge + 0.13))
                rect(cell, METAL1, ha[0], edge - 0.13, hb[2], edge + 0.13)
    ends = heads[19][0], heads[20][0]
    rect(cell, METAL1, ends[0][0], ends[0][1], ends[1][2], ends[1][3])
    for index, rail_x in ((0, 83.0), (21, 116.7)):
        low, high = heads[index]
        rect(cell, METAL1, rail_x, load_row - 1.6, rail_x + 0.3, high[3])
        for h in (low, high):
            rect(cell, METAL1, min(rail_x, h[0]), h[1], max(rail_x + 0.3, h[2]), h[3])
    stack(cell, 85.75, body - 0.28, 1, 3)
    rect(cell, METAL3, 85.6, body - 0.28, 85.9, o1)
    stack(cell, 85.75, o1, 2, 3)
    stack(cell, 87.25, body - 0.28, 1, 3)
    rect(cell, METAL3, 87.1, o2_far, 87.4, body - 0.28)
    stack(cell, 87.25, o2_far, 2, 3)
    stack(cell, 113.5, body - 0.28, 1, 3)
    rect(cell, METAL3, 113.35, body - 0.28, 113.65, ncm)
    stack(cell, 113.5, ncm, 2, 3)

    # SHUNT CAPACITOR CR2
    # Three units whose sides sit on the Vmim pitch, stacked, plates joined, the Cin-sized one below
    shunt = 57.3
    place(cell, device("cmim", w="13.74u", l="4.92u"), shunt, 0.0)
    place(cell, device("cmim", w="8.7u", l="3.66u"), shunt, 6.12)
    place(cell, device("cmim", w="17.52u", l="28.86u"), shunt, -30.06)
    rect(cell, TOPMETAL1, shunt - 0.06, 4.9, shunt + 8.76, 6.14)
    rect(cell, TOPMETAL1, shunt - 0.06, -1.26, shunt + 13.8, 0.06)
    rect(cell, METAL5, shunt - 0.6, -1.8, shunt + 14.34, 0.6)
    rect(cell, TOPMETAL1, shunt + 12.0, o2_far - 0.82, shunt + 16.9, 4.98)
    stack(cell, shunt + 16.0, o2_far, 2, 6)
    rect(cell, METAL5, shunt - 2.4, ncm - 0.6, shunt - 0.5, 10.38)
    stack(cell, shunt - 2.0, ncm, 2, 5)

    # COUPLING CAPACITORS
    # Cin1 (A), Cin2 (B), Ccm1 (C) and Ccm2 (D) in two bands of six columns, each column two stacked
    # units with both plates joined: D B D | C A C below and C A C | D B D above. Every capacitor is
    # point-symmetric about the centre of the array, and its halves are mirror images with g1 and g2
    # swapped. The floating gates are the top plates. Unit sides sit on the Vmim pitch (1.26 um steps
    # less 0.12 um), so the via array reaches 0.36 um from every edge of the MIM.
    caps, upper, pitch = 55.0, 118.96, 20.52
    unit = device("cmim", w="17.52u", l="28.86u")
    for band in (caps, upper):
        for column in range(6):
            x = pitch * column
            for y in (band, band + 30.06):
                place(cell, unit, x, y)
            rect(cell, TOPMETAL1, x - 0.06, band + 28.8, x + 17.58, band + 30.12)
            rect(cell, METAL5, x - 0.6, band + 28.2, x + 18.12, band + 30.7)

    # gate combs
    # Each half band has a comb on its lower edge, and the upper combs run down the sides. The combs
    # keep twice the TopMetal1 space from the other gate's plates, and g1 joins its halves on the
    # gate row's rail rather than alongside g2, to keep the coupling between the gates low.
    g1_line, g2_line = caps - 4.16, caps - 7.44
    for x0, x1 in ((-0.06, 58.62), (61.5, 120.18)):
        rect(cell, TOPMETAL1, x0, caps - 1.7, x1, caps)
    rect(cell, TOPMETAL1, -4.98, upper - 1.7, 58.62, upper)
    rect(cell, TOPMETAL1, 61.5, upper - 1.7, 125.1, upper)
    rect(cell, TOPMETAL1, -4.98, g1_line - 0.82, -3.34, upper - 1.7)
    rect(cell, TOPMETAL1, 123.46, g2_line - 0.82, 125.1, upper - 1.7)
    rect(cell, TOPMETAL1, -4.98, g1_line - 0.82, 8.82, g1_line + 0.82)
    rect(cell, TOPMETAL1, 61.18, g1_line - 0.82, 63.14, caps - 1.7)
    rect(cell, TOPMETAL1, 38.72, g2_line - 0.82, 125.1, g2_line + 0.82)

    # bottom plates
    # Cin through tabs into the channels. Each Ccm joins its lower half on a strip in the middle
    # channel and its upper half on a strip along the top, and the halves cross at the centre.
    inp, inn = caps - 9.5, caps - 10.5
    well_y = pair_row + 8.1
    rect(cell, METAL5, 2.7, inp - 0.3, 97.92, inp + 0.3)
    rect(cell, METAL5, 22.2, inn - 0.3, 101.4, inn + 0.3)
    for band in (caps, upper):
        for x in (22.5, 97.62):
            rect(cell, METAL5, x - 0.4, band - 1.8, x + 0.4, band - 0.5)
            stack(cell, x, band - 1.4, 4, 5)
    rect(cell, METAL4, 22.35, well_y, 22.65, caps - 1.4)
    stack(cell, 22.5, inn, 4, 5)
    rect(cell, METAL4, 97.47, inp, 97.77, caps - 1.4)
    stack(cell, 97.62, inp, 4, 5)
    # the upper ones down the column gaps next to the sides
    for x, gap, line in ((22.5, 19.02, inp), (97.62, 101.1, inn)):
        rect(cell, METAL4, min(x, gap) - 0.15, upper - 1.55, max(x, gap) + 0.15, upper - 1.25)
        rect(cell, METAL4, gap - 0.15, line, gap + 0.15, upper - 1.25)
        stack(cell, gap, line, 4, 5)
    # Ccm strips, cb2 on the D halves and cb1 on the C halves
    track = caps + 60.2  # clear of the lower plates by the wide-metal space
    for lower, upper_columns, x0, x1 in (((0, 2), (3, 5), 7.76, 59.51), ((3, 5), (0, 2), 60.61, 112.36)):
        rect(cell, METAL5, x0, track, x1, track + 0.9)
        for column in lower:
            x = pitch * column + 8.76
            rect(cell, METAL5, x - 1.0, caps + 59.4, x + 1.0, track)
        for column in upper_columns:
            x = pitch * column + 8.76
            rect(cell, METAL5, x - 1.0, upper + 59.4, x + 1.0, upper + 60.3)
        x0, x1 = pitch * upper_columns[0] + 7.76, pitch * upper_columns[1] + 9.76
        rect(cell, METAL5, x0, upper + 60.2, x1, upper + 61.2)

    # crossing, cb2 over on Metal5 and cb1 under on Metal4
    cross = upper - 1.76
    rect(cell, METAL5, 59.11, track + 0.42, 59.51, cross + 0.2)
    rect(cell, METAL5, 59.11, cross - 0.2, 62.46, cross + 0.2)
    rect(cell, METAL5, 61.66, cross - 0.2, 62.46, upper - 0.06)
    rect(cell, METAL4, 60.61, track + 0.42, 61.01, cross + 0.2)
    rect(cell, METAL4, 57.66, cross - 0.2, 61.01, cross + 0.2)
    stack(cell, 60.81, track + 0.42, 4, 5)
    stack(cell, 58.06, cross, 4, 5)
    rect(cell, METAL5, 57.66, cross - 0.2, 58.46, upper - 0.06)

    # LOOP RESISTORS
    # Rk1 (A) and Rk2 (B) as twenty rhigh segments each above the array, mirrored about the centre
    # gap with a dummy at each end. The cb heads drop onto the Ccm strips along the top, and the
    # vcmc heads meet in the middle and run down the centre gap to the ties.
    body, length = upper + 62.0, 29.5
    order = "D" + "A" * 20 + "B" * 20 + "D"
    segment = device("rhigh", w="0.5u", l=f"{length:g}u", b="0")
    heads = []
    for index in range(len(order)):
        x = 29.06 + 1.5 * index
        place(cell, segment, x, body)
        rect(cell, EXTBLOCK, x - 0.2, body, x + 0.7, body + length)
        rect(cell, NSD, x - 0.18, body, x + 0.68, body + length)
        heads.append(((x + 0.02, body - 0.41, x + 0.48, body - 0.15),
                      (x + 0.02, body + length + 0.15, x + 0.48, body + length + 0.41)))
    for index in range(1, len(order) - 2):
        ha, hb = heads[index][index % 2], heads[index + 1][index % 2]
        rect(cell, METAL1, ha[0], ha[1], hb[2], hb[3])
    strip = upper + 60.7
    for index in (1, len(order) - 2):
        x0, _, x1, y1 = heads[index][0]
        rect(cell, METAL1, x0, strip - 0.2, x1, y1)
        stack(cell, (x0 + x1) / 2, strip, 1, 5)
    stack(cell, 60.06, body - 0.28, 1, 3)
    rect(cell, METAL3, 59.91, vcmc - 0.15, 60.21, body - 0.28)
    # The dummies are tied to the substrate by taps of their own, because no vss metal reaches the top.
    for index, x in ((0, 27.06), (len(order) - 1, 92.28)):
        tie = tap(cell, "ptap1", x, body - 0.41, length + 0.82)
        for x0, y0, x1, y1 in heads[index]:
            rect(cell, METAL1, min(tie[0], x0), y0, max(tie[2], x1), y1)

    # GATE, WELL AND BIAS WIRING
    strap_y = pair_row + 6.37
    for x in (8.0, 62.0):
        stack(cell, x, g1_line, 3, 6)
        rect(cell, METAL3, x - 0.15, strap_y, x + 0.15, g1_line)
        stack(cell, x, strap_y, 1, 3, pad=False)
        stack(cell, x, g1, 2, 3)
    for y in (g2_line, caps - 0.85):
        stack(cell, 39.54, y, 3, 6)
    rect(cell, METAL3, 39.39, strap_y, 39.69, caps - 0.85)
    stack(cell, 39.54, strap_y, 1, 3, pad=False)
    stack(cell, 39.54, g2, 2, 3)
    for x in (3.0, 57.0, 79.0):
        stack(cell, x, inp, 4, 5)
        rect(cell, METAL4, x - 0.15, well_y, x + 0.15, inp)
        stack(cell, x, well_y, 1, 4)
    stack(cell, 22.5, well_y, 1, 4)

    # drains down to the load_row
    for x, target in ((12.0, o1), (65.0, o1), (40.0, o2)):
        riser(cell, x, pair_row + 2.2, target)

    # ncm up to the feed transistor
    riser(cell, -1.5, ncm, gate_row + 0.6)
    rect(cell, METAL2, -1.5, gate_row + 0.45, 10.87, gate_row + 0.75)
    stack(cell, 10.87, (feed[1] + feed[3]) / 2, 1, 2, pad=False)

    # supplies
    stack(cell, 71.5, supply[1] + 0.42, 1, 3)
    rect(cell, METAL3, 71.35, pair_row + 1.0, 71.65, supply[1] + 0.42)
    stack(cell, 71.5, pair_row + 1.0, 2, 3)
    for y in (load_row - 1.6, gate_row - 3.5):
        stack(cell, -3.0, y, 1, 3)
    rect(cell, METAL3, -3.15, load_row - 1.6, -2.85, gate_row - 3.5)

    # bias line from MR to the bias rail
    stack(cell, 78.2, strap_y, 1, 2, pad=False)
    rect(cell, METAL2, 78.05, strap_y, 78.35, ibias + 0.15)

    # pd_b from the pull-up gate to the footers
    stack(cell, 71.2, (pull[1] + pull[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, 71.0, (pull[1] + pull[3]) / 2 - 0.15, 75.35, (pull[1] + pull[3]) / 2 + 0.15)
    riser(cell, 75.2, pd_b, (pull[1] + pull[3]) / 2)

    # tie and tie_b out to the edges
    tie_strap = straps[tie_n[1]]
    stack(cell, 63.0, (tie_strap[1] + tie_strap[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, tie_x - 0.15, tie_strap[1] - 0.02, 118.0, tie_strap[3] + 0.02)
    rect(cell, METAL2, tie_x - 0.15, tie_strap[1] - 0.02, tie_x + 0.15, tie_y)
    tieb_strap = straps[tie_p[1]]
    stack(cell, 50.0, (tieb_strap[1] + tieb_strap[3]) / 2, 1, 2, pad=False)
    rect(cell, METAL2, 49.85, (tieb_strap[1] + tieb_strap[3]) / 2, 50.15, 41.15)
    rect(cell, METAL2, -3.5, 40.85, 50.15, 41.15)

    # PORTS
    pin(cell, METAL2, "vdd", 0.0, pair_row + 0.85, 1.0, pair_row + 1.15)
    pin(cell, METAL3, "vss", -3.15, 10.0, -2.85, 11.0)
    pin(cell, METAL4, "inp", 2.85, 38.0, 3.15, 39.0)
    pin(cell, METAL4, "inn", 22.35, 38.0, 22.65, 39.0)
    pin(cell, METAL2, "o1", 80.0, o1 - 0.15, 81.0, o1 + 0.15)
    pin(cell, METAL3, "ncm", -1.65, 20.0, -1.35, 21.0)
    pin(cell, METAL2, "ibias", 78.05, 22.0, 78.35, 23.0)
    pin(cell, METAL2, "pd", -3.5, 0.85, -2.5, 1.15)
    pin(cell, METAL3, "pd_b", 75.05, 20.0, 75.35, 21.0)
    pin(cell, METAL2, "tie", 117.0, tie_strap[1] - 0.02, 118.0, tie_strap[3] + 0.02)
    pin(cell, METAL2, "tie_b", -3.5, 40.85, -2.5, 41.15)
    pin(cell, METAL2, "isns", 1.0, isns - 0.15, 2.0, isns + 0.15)
    pin(cell, METAL3, "vcmc", 59.91, 40.0, 60.21, 41.0)
    return cell


CELLS["zinda_input"] = draw_input


# MAIN
PICTURE = [(NWELL, "#e8dcb0"), (ACTIV, "#4c9a4c"), (POLYRES, "#7a4a2a"), (GATPOLY, "#d04040"),
           (METAL1, "#3a5fcd"), (METAL2, "#b048b0"), (METAL3, "#e8a030"), (METAL4, "#30a0a0"),
           (METAL5, "#808080"), (MIM, "#c8c030"), (TOPMETAL1, "#603090")]


def render(cell, path, width=800):
    """A flat picture of the cell, a few layers drawn half transparent, width pixels wide."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    margin = 0.02 * (x1 - x0)
    x0, y0, x1, y1 = x0 - margin, y0 - margin, x1 + margin, y1 + margin
    figure = plt.figure(figsize=(8, 8 * (y1 - y0) / (x1 - x0)), dpi=width / 8)
    axes = figure.add_axes([0, 0, 1, 1])
    for layer, colour in PICTURE:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, ha="center", va="center", rotation=90, fontsize=7)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=None, help="cells to draw (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--png", type=Path, metavar="DIR", help="also render each cell into DIR/CELL_layout.png")
    args = parser.parse_args(argv)

    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"no drawing for {', '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = CELLS[name]()
        library.add(top, *top.dependencies(True))
        library.write_gds(str(args.out / f"{name}.gds"))
        print(f"core: wrote {args.out / f'{name}.gds'}")
        if args.png:
            render(top, args.png / f"{name}_layout.png")
            print(f"core: wrote {args.png / f'{name}_layout.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
