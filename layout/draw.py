"""Draws the layout of the drawn column blocks (pixel, VSD amplifier, mirror, CDS memory) as GDS.

Usage: python3 layout/draw.py FOLDER, which writes FOLDER/<block>.gds for every block in BLOCKS.
Each cell's devices match its subcircuit in cells/, which LVS in the block's sign-off checks.
"""
import math
import pathlib
import sys
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

# LAYERS

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "poly_resistor": (66, 13),
}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES
# Cut size and spacing, and the enclosure by the layer below and above it: (all sides, one direction).

CUT = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
ENCLOSURE = {
    ("mcon", "li1"): (0.0, 0.0),
    ("mcon", "met1"): (0.03, 0.06),
    ("via", "met1"): (0.055, 0.085),
    ("via", "met2"): (0.055, 0.085),
    ("via2", "met2"): (0.04, 0.085),
    ("via2", "met3"): (0.065, 0.065),
    ("via3", "met3"): (0.06, 0.09),
    ("via3", "met4"): (0.065, 0.065),
}
METAL_ORDER = ["li1", "met1", "met2", "met3", "met4"]

SOURCE_DRAIN = 0.29  # diffusion between gates and beyond the end gates, one contact wide
ENDCAP = 0.13
GATE_BAR = 0.33  # poly strap height: contact plus 0.08 each side
BAR_GAP = 0.16  # diffusion to strap; keeps the poly contact 0.235 from p diffusion
BAR_GAP_PASSING = 0.34  # strap passing over another gate's endcap
IMPLANT = 0.125
THRESHOLD_IMPLANT = 0.18
WELL = 0.18
TAP = 0.29


def snap(value):
    return round(value * 200) / 200


def snap_down(value):
    return math.floor(value * 200 + 1e-6) / 200


# PRIMITIVES

def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred, and return the extent of the array."""
    size, space = CUT[layer]
    extent = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int((high - low + space + 1e-6) // (size + space))
        if count < 1:
            raise ValueError(f"no room for {layer} in {x0, y0, x1, y1}")
        used = count * size + (count - 1) * space
        start = snap_down(low + (high - low - used) / 2)
        extent.append((start, count))
    (xs, nx), (ys, ny) = extent
    for i in range(nx):
        for j in range(ny):
            x = xs + i * (size + space)
            y = ys + j * (size + space)
            rectangle(cell, layer, x, y, x + size, y + size)
    pitch = size + space
    return (xs, ys, snap(xs + nx * pitch - space), snap(ys + ny * pitch - space))


def inset(box, dx, dy):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 - dx, y1 - dy)


def via_stack(cell, x0, y0, x1, y1, bottom="li1", top="met2"):
    """Metal on every layer from bottom to top over the box, with cuts between them."""
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    levels = METAL_ORDER[METAL_ORDER.index(bottom):METAL_ORDER.index(top) + 1]
    for metal in levels:
        rectangle(cell, metal, *box)
    wide_x = box[2] - box[0] >= box[3] - box[1]
    for below, cut, above in STACK:
        if below in levels and above in levels:
            side = max(ENCLOSURE[(cut, below)][0], ENCLOSURE[(cut, above)][0])
            end = max(ENCLOSURE[(cut, below)][1], ENCLOSURE[(cut, above)][1])
            cuts(cell, cut, *inset(box, end, side) if wide_x else inset(box, side, end))
    return box


def pin(cell, name, layer, x0, y0, x1, y1):
    """Drawn metal with a pin shape and the net's label over it."""
    box = rectangle(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle(box[:2], box[2:], *PIN[layer]))
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    cell.add(gdstk.Label(name, (snap(centre[0]), snap(centre[1])), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return box


def tap(cell, x0, y0, x1, y1, kind="p", metal=True, ends=0.0):
    """Substrate (p) or n-well (n) tap with contacts, li1 and met1 over its whole box.

    ends keeps the contacts further from the ends of a long tap, where it butts another one.
    """
    box = rectangle(cell, "tap", x0, y0, x1, y1)
    rectangle(cell, "psdm" if kind == "p" else "nsdm", *inset(box, -IMPLANT, -IMPLANT))
    wide_x = box[2] - box[0] >= box[3] - box[1]
    cuts(cell, "licon", *inset(box, 0.12 + ends, 0.06) if wide_x else inset(box, 0.06, 0.12 + ends))
    rectangle(cell, "li1", *box)
    if metal:
        rectangle(cell, "met1", *box)
        cuts(cell, "mcon", *inset(box, 0.06 + ends, 0.03) if wide_x else inset(box, 0.03, 0.06 + ends))
    return box


def guard_ring(cell, x0, y0, x1, y1, kind="p", width=TAP, metal=True, rungs=()):
    """Tap ring whose outer edge is the box, with rungs across it at the given heights.

    Returns the inner opening.
    """
    tap(cell, x0, y0, x1, y0 + width, kind, metal)
    tap(cell, x0, y1 - width, x1, y1, kind, metal)
    tap(cell, x0, y0 + width, x0 + width, y1 - width, kind, metal, ends=0.2)
    tap(cell, x1 - width, y0 + width, x1, y1 - width, kind, metal, ends=0.2)
    for y in rungs:
        tap(cell, x0 + width, y, x1 - width, y + width, kind, metal, ends=0.2)
    return (x0 + width, y0 + width, x1 - width, y1 - width)


@dataclass
class Device:
    """Where a drawn MOS device can be wired."""
    source_drain: list  # x centre of each source/drain stripe, left to right
    gates: list  # (x0, x1) of each finger's poly
    diffusion: tuple
    stripe: tuple  # (y0, y1) of the met1 source/drain stripes
    top: tuple = None  # li1 of the top gate strap
    bottom: tuple = None  # li1 of the bottom gate strap
    heads: dict = field(default_factory=dict)  # finger: li1 of its own gate contact
    outline: tuple = None  # every drawn layer but implants and wells


def gate_contact(cell, x0, x1, y0):
    """Poly strap from x0 to x1 above y0, contacted along its length; returns its li1."""
    width = max(x1 - x0, 0.27)
    centre = (x0 + x1) / 2
    x0, x1 = snap_down(centre - width / 2), snap_down(centre - width / 2) + snap(width)
    rectangle(cell, "poly", x0, y0, x1, y0 + GATE_BAR)
    array = cuts(cell, "licon", x0 + 0.05, y0 + 0.08, x1 - 0.05, y0 + GATE_BAR - 0.08)
    rectangle(cell, "npc", *inset(array, -0.1, -0.1))
    left, right = array[0] - 0.08, array[2] + 0.08
    if right - left < 0.36:
        middle = (left + right) / 2
        left, right = snap_down(middle - 0.18), snap_down(middle - 0.18) + 0.36
    return rectangle(cell, "li1", left, array[1], right, array[3])


def mos(cell, x, y, w, l, fingers=1, kind="nfet_01v8", gates="t", implant=True):
    """MOS device with its diffusion's lower left corner at (x, y), fingers side by side in x.

    gates gives each finger's gate contact: t or b joins it to the strap above or below the
    diffusion, T or B gives it a contact of its own there (a dummy's), and a single letter
    applies to every finger.
    """
    if len(gates) == 1:
        gates = gates * fingers
    if len(gates) != fingers:
        raise ValueError("one gate contact letter per finger")
    pitch = l + SOURCE_DRAIN
    diffusion = rectangle(cell, "diff", x, y, x + fingers * pitch + SOURCE_DRAIN, y + w)
    centres = [snap(x + SOURCE_DRAIN / 2 + i * pitch) for i in range(fingers + 1)]
    spans = [(snap(x + SOURCE_DRAIN + i * pitch), snap(x + SOURCE_DRAIN + i * pitch + l)) for i in range(fingers)]

    # straps
    straps = {}
    for side in "tb":
        joined = [i for i in range(fingers) if gates[i] == side]
        if not joined:
            continue
        first, last = joined[0], joined[-1]
        inside = gates[first:last + 1]
        if any(letter == side.upper() for letter in inside):
            raise ValueError("a gate with its own contact sits under a strap")
        passing = any(letter != side for letter in inside)
        straps[side] = (spans[first][0], spans[last][1], BAR_GAP_PASSING if passing else BAR_GAP)

    # gates
    top = bottom = None
    heads = {}
    low_edge, high_edge = y, y + w
    for i, (x0, x1) in enumerate(spans):
        letter = gates[i]
        gap = straps[letter.lower()][2] if letter.lower() in straps and letter.islower() else BAR_GAP
        upper = y + w + (gap if letter in "tT" else ENDCAP)
        lower = y - (gap if letter in "bB" else ENDCAP)
        rectangle(cell, "poly", x0, lower, x1, upper)
        if letter == "T":
            heads[i] = gate_contact(cell, x0, x1, upper)
        elif letter == "B":
            heads[i] = gate_contact(cell, x0, x1, lower - GATE_BAR)
    if "t" in straps:
        x0, x1, gap = straps["t"]
        top = gate_contact(cell, x0, x1, y + w + gap)
    if "b" in straps:
        x0, x1, gap = straps["b"]
        bottom = gate_contact(cell, x0, x1, y - gap - GATE_BAR)
    if any(letter in "tT" for letter in gates):
        high_edge = y + w + max([straps["t"][2]] if "t" in straps else [BAR_GAP]) + GATE_BAR
    if any(letter in "bB" for letter in gates):
        low_edge = y - max([straps["b"][2]] if "b" in straps else [BAR_GAP]) - GATE_BAR

    # source and drain stripes
    stripe = None
    for centre in centres:
        array = cuts(cell, "licon", centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06)
        li0, li1 = min(y, array[1] - 0.08), max(y + w, array[3] + 0.08)
        rectangle(cell, "li1", centre - 0.085, li0, centre + 0.085, li1)
        array = cuts(cell, "mcon", centre - 0.085, y, centre + 0.085, y + w)
        stripe = (min(y, array[1] - 0.06), max(y + w, array[3] + 0.06))
        if (stripe[1] - stripe[0]) * 0.26 < 0.083:
            middle = (stripe[0] + stripe[1]) / 2
            stripe = (snap_down(middle - 0.165), snap_down(middle - 0.165) + 0.33)
        rectangle(cell, "met1", centre - 0.13, stripe[0], centre + 0.13, stripe[1])

    # implants
    if implant:
        rectangle(cell, "psdm" if kind.startswith("p") else "nsdm", *inset(diffusion, -IMPLANT, -IMPLANT))
    if kind.endswith("lvt"):
        rectangle(cell, "lvtn", *inset(diffusion, -THRESHOLD_IMPLANT, -THRESHOLD_IMPLANT))
    outline = (diffusion[0], snap(low_edge), diffusion[2], snap(high_edge))
    return Device(centres, spans, diffusion, stripe, top, bottom, heads, outline)


def mim_capacitor(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l with its capm's lower left corner at (x, y).

    The met3 bottom plate grows 0.2 beyond the capm and the met4 top plate sits 0.1 inside it.
    Returns (bottom plate box, top plate box).
    """
    plate = rectangle(cell, "capm", x, y, x + w, y + l)
    bottom = rectangle(cell, "met3", *inset(plate, -0.2, -0.2))
    top = rectangle(cell, "met4", *inset(plate, 0.1, 0.1))
    cuts(cell, "via3", *inset(plate, 0.26, 0.26))
    return bottom, top


def poly_resistor(cell, x, y, l, w=0.35):
    """res_high_po bar along x, its body from x to x + l and centred on y.

    Each end has a 2.16 um contact head. Returns the met1 of the two heads (left, right).
    """
    head = 2.16
    bar = (x - head, y - w / 2, x + l + head, y + w / 2)
    rectangle(cell, "poly", *bar)
    rectangle(cell, "poly_resistor", x, bar[1], x + l, bar[3])
    across = max(1.27, w + 0.4) / 2
    marker = (bar[0] - 0.2, y - across, bar[2] + 0.2, y + across)
    for layer in ("rpm", "psdm", "npc"):
        rectangle(cell, layer, *marker)
    terminals = []
    for start in (bar[0], x + l):
        rectangle(cell, "licon", start + 0.08, y - 0.095, start + head - 0.08, y + 0.095)
        rectangle(cell, "li1", start, y - 0.175, start + head, y + 0.175)
        terminals.append(via_stack(cell, start + 0.08, y - 0.175, start + head - 0.08, y + 0.175, "li1", "met1"))
    return terminals


def stripe_via(cell, device, index, y0, y1):
    """Via1 from a source/drain stripe up to met2 between y0 and y1 (met1 and met2 over it)."""
    centre = device.source_drain[index]
    return via_stack(cell, centre - 0.13, y0, centre + 0.13, y1, "met1", "met2")


def via1(cell, x, y):
    return via_stack(cell, x - 0.13, y - 0.17, x + 0.13, y + 0.17, "met1", "met2")


def via2(cell, x, y):
    return via_stack(cell, x - 0.2, y - 0.17, x + 0.2, y + 0.17, "met2", "met3")


def bus(cell, x0, x1, y, layer="met2"):
    """Horizontal wire centred on y, tall enough to land a via on."""
    return rectangle(cell, layer, x0, y - 0.17, x1, y + 0.17)


def strap_via(cell, strap, x, top="met1", above=False):
    """Contacts from a gate strap's li1 at x up to top, growing away from the diffusion.

    above is True for a strap above its device. Returns the box.
    """
    height = 0.34 if top != "met1" else 0.26
    if above:
        y0, y1 = strap[1], strap[1] + height
    else:
        y0, y1 = strap[3] - height, strap[3]
    return via_stack(cell, x - 0.18, y0, x + 0.18, y1, "li1", top)


def dummy_tie(cell, device, finger, stripe):
    """Join a dummy's own gate contact to one of its source/drain stripes in li1."""
    head = device.heads[finger]
    centre = device.source_drain[stripe]
    diffusion = device.diffusion
    y0, y1 = (head[1], diffusion[1] + 0.1) if head[1] < diffusion[1] else (diffusion[3] - 0.1, head[3])
    x0, x1 = sorted((centre, (head[0] + head[2]) / 2))
    rectangle(cell, "li1", x0 - 0.085, y0, x1 + 0.085, y1)


# BLOCKS

def draw_pixel():
    cell = gdstk.Cell("pixel")

    # devices
    # Mrst sits below Msel with its gate strap facing the n-well, its poly contact 0.24 um from
    # the p diffusion above, and far enough left of Mtr's gate strap at the same height.
    select = mos(cell, 0, 0, 2, 0.5, 4, "pfet_01v8_lvt", "t", implant=False)
    transconductor = mos(cell, 3.8, 0, 0.5, 0.5, 1, "pfet_01v8_lvt", "b", implant=False)
    rectangle(cell, "psdm", *inset(select.diffusion, -IMPLANT, -IMPLANT))
    rectangle(cell, "psdm", select.diffusion[2], -IMPLANT, transconductor.diffusion[2] + IMPLANT, transconductor.diffusion[3] + IMPLANT)
    reset_x = transconductor.gates[0][0] - 0.21 - 0.5 - SOURCE_DRAIN
    reset = mos(cell, reset_x, -1.07, 0.42, 0.5, 1, "nfet_01v8", "t")

    # wells and taps
    well_tap = tap(cell, select.diffusion[2] + 0.27, transconductor.diffusion[3] + 0.27, transconductor.diffusion[2], 2, "n")
    rectangle(cell, "nwell", -WELL, -WELL, well_tap[2] + WELL, 2 + WELL)
    substrate_tap = tap(cell, reset.diffusion[0] - 0.27 - TAP, -1.07, reset.diffusion[0] - 0.27, -0.65, "p")

    # sense and col
    for index in (0, 2, 4):
        stripe_via(cell, select, index, 0.09, 0.41)
    stripe_via(cell, transconductor, 0, 0.09, 0.41)
    pin(cell, "sense", "met2", select.source_drain[0] - 0.13, 0.09, transconductor.source_drain[0] + 0.13, 0.41)
    for index in (1, 3):
        stripe_via(cell, select, index, 1.59, 1.91)
    pin(cell, "col", "met2", select.source_drain[1] - 0.13, 1.59, select.source_drain[3] + 0.13, 1.91)

    # vref2
    right = transconductor.source_drain[1]
    rectangle(cell, "met1", right - 0.13, transconductor.stripe[0], right + 0.13, well_tap[1] + 0.1)
    pin(cell, "vref2", "met1", *well_tap)

    # pd
    strap = transconductor.bottom
    middle = (strap[1] + strap[3]) / 2
    box = via_stack(cell, strap[0], middle - 0.13, strap[2], middle + 0.13, "li1", "met1")
    drain = reset.source_drain[1]
    rectangle(cell, "met1", drain - 0.13, reset.stripe[1] - 0.1, box[2], box[3])
    pin(cell, "pd", "met1", drain - 0.13, reset.stripe[0], drain + 0.13, reset.stripe[1])

    # gate
    strap = select.top
    middle = (strap[1] + strap[3]) / 2
    pin(cell, "gate", "met1", *via_stack(cell, strap[0], middle - 0.13, strap[2], middle + 0.13, "li1", "met1"))

    # rst
    # The contact moves left along the strap, clear of the pd wire beside it.
    strap = reset.top
    middle = (strap[1] + strap[3]) / 2
    rectangle(cell, "li1", reset.diffusion[0] - 0.11, strap[1], strap[2], strap[3])
    box = via_stack(cell, reset.diffusion[0] - 0.11, middle - 0.13, reset.diffusion[0] + 0.25, middle + 0.13, "li1", "met1")
    pin(cell, "rst", "met1", *box)

    # vrst and vss
    source = reset.source_drain[0]
    pin(cell, "vrst", "met1", source - 0.13, reset.stripe[0], source + 0.13, reset.stripe[1])
    pin(cell, "vss", "met1", *substrate_tap)
    return cell


def draw_mirror():
    cell = gdstk.Cell("mirror")
    pitch = 0.48  # bus pitch

    # bottom devices
    # Two rows of 1 um fingers, A and B the input and x1 devices and C the x2 device, in
    # A A B B C C over C C B B A A, so all three share one centroid. Each pair of fingers shares
    # its drain and every other stripe is vss; the end fingers are dummies on vss.
    lower = mos(cell, 0, 0.8, 1, 8, 8, "nfet_01v8", "BttttbbB")
    middle = [snap(lower.diffusion[3] + 0.05 + 0.17 + i * pitch) for i in range(5)]
    upper_y = snap(middle[-1] + 0.17 + 0.04)
    upper = mos(cell, 0, upper_y, 1, 8, 8, "nfet_01v8", "TttbbbbT")
    for row in (lower, upper):
        dummy_tie(cell, row, 0, 0)
        dummy_tie(cell, row, 7, 8)

    # cascodes
    # Three islands of 3 um fingers: B and C interleaved in two mirrored islands about the input
    # cascode, each island with a dummy at both ends tied to its outer stripes.
    cascode_y = 7.0
    island = 6 * (2 + SOURCE_DRAIN) + SOURCE_DRAIN
    spacing = 1.0
    start = snap_down((lower.diffusion[2] - 3 * island - 2 * spacing) / 2)
    left = mos(cell, start, cascode_y, 3, 2, 6, "nfet_01v8", "BttbbB")
    centre = mos(cell, start + island + spacing, cascode_y, 3, 2, 6, "nfet_01v8", "tttttt")
    right = mos(cell, start + 2 * (island + spacing), cascode_y, 3, 2, 6, "nfet_01v8", "BbbttB")
    for device in (left, right):
        dummy_tie(cell, device, 0, 0)
        dummy_tie(cell, device, 5, 6)

    # guard ring
    ring_left = lower.diffusion[0] - 0.3 - TAP
    ring_right = lower.diffusion[2] + 0.3 + TAP
    rung = snap(upper.outline[3] + 0.09 + 0.17)
    top_strap = max(device.top[1] for device in (left, centre, right))
    ring_top = snap(top_strap + 0.26 + 0.17 + TAP)
    guard_ring(cell, ring_left, -TAP, ring_right, ring_top, "p", rungs=[rung])
    pin(cell, "vss", "met1", ring_left, 1.0, ring_left + TAP, 4.0)

    # vss
    for row, reach in ((lower, -0.1), (upper, rung + 0.1)):
        for index in (0, 1, 3, 5, 7, 8):
            x = row.source_drain[index]
            y0, y1 = sorted((reach, (row.stripe[0] + row.stripe[1]) / 2))
            rectangle(cell, "met1", x - 0.13, y0, x + 0.13, y1)

    # bottom drains
    # Row 1 drains rise to the lower buses and row 2 drains fall to the upper ones, so the
    # stripes at one x never meet; m0 and m2 each take two buses, joined on met3.
    buses = {"m0a": middle[0], "m2a": middle[1], "m1": middle[2], "m2b": middle[3], "m0b": middle[4]}
    for row, drains in ((lower, ("m0a", "m1", "m2a")), (upper, ("m2b", "m1", "m0b"))):
        for index, name in zip((2, 4, 6), drains):
            x = row.source_drain[index]
            y = buses[name]
            y0, y1 = sorted((y, (row.stripe[0] + row.stripe[1]) / 2))
            rectangle(cell, "met1", x - 0.13, y0 - 0.17, x + 0.13, y1 + 0.17)
            via1(cell, x, y)
    for y in middle:
        bus(cell, lower.source_drain[0] - 0.13, lower.source_drain[-1] + 0.13, y)

    # cascode buses
    rows = [snap(cascode_y + 0.3 + i * 0.6) for i in range(5)]
    cascode_bus = dict(zip(("m0", "m1", "m2", "out", "col"), rows))
    stripes = [
        (left, ("out", "out", "m1", "out", "m2", "out", "out")),
        (centre, ("col", "col", "m0", "col", "m0", "col", "col")),
        (right, ("out", "out", "m2", "out", "m1", "out", "out")),
    ]
    for device, nets in stripes:
        for index, name in enumerate(nets):
            via1(cell, device.source_drain[index], cascode_bus[name])
    cascode_left, cascode_right = left.source_drain[0] - 0.13, right.source_drain[-1] + 0.13
    for name, y in cascode_bus.items():
        if name == "out":
            pin(cell, "out", "met2", cascode_left, y - 0.17, cascode_right, y + 0.17)
        elif name != "col":
            bus(cell, cascode_left, cascode_right, y)

    # col
    # The input gates of both rows join on met1 over finger 3, which rises on met3 from the
    # gate area of row 2 to the cascode col bus.
    column = snap((lower.gates[3][0] + lower.gates[3][1]) / 2)
    low = strap_via(cell, lower.top, column, "met1", above=True)
    strap_via(cell, upper.bottom, column, "met1", above=False)
    landing = snap(upper.diffusion[1] + 0.5)
    rectangle(cell, "met1", column - 0.13, low[1], column + 0.13, landing + 0.17)
    via1(cell, column, landing)
    col_y = cascode_bus["col"]
    for y in (landing, col_y):
        via2(cell, column, y)
    rectangle(cell, "met3", column - 0.2, landing - 0.17, column + 0.2, col_y + 0.17)
    for device, fingers in ((left, (1, 2)), (centre, (1, 3)), (right, (3, 4))):
        for finger in fingers:
            x = snap((device.gates[finger][0] + device.gates[finger][1]) / 2)
            box = strap_via(cell, device.top, x, "met1", above=True)
            rectangle(cell, "met1", x - 0.13, col_y - 0.17, x + 0.13, box[3])
            via1(cell, x, col_y)

    # m0, m1 and m2 to the cascodes
    # Risers on met3 at fixed x under the input cascode island, clear of every via1 below them.
    risers = {"m0": ((middle[0], middle[4]), 22.0), "m1": ((middle[2],), 23.5), "m2": ((middle[1], middle[3]), 25.0)}
    for name, (levels, x) in risers.items():
        for y in levels + (cascode_bus[name],):
            via2(cell, x, y)
        rectangle(cell, "met3", x - 0.2, min(levels) - 0.17, x + 0.2, cascode_bus[name] + 0.17)

    # g2
    riser = 18.0
    lower_gate = strap_via(cell, lower.bottom, lower.source_drain[6], "met2", above=False)
    upper_gate = strap_via(cell, upper.top, upper.source_drain[2], "met2", above=True)
    cascode_gates = [strap_via(cell, left.bottom, left.source_drain[4], "met2", above=False),
                     strap_via(cell, right.bottom, right.source_drain[2], "met2", above=False)]
    levels = [(lower_gate[1] + lower_gate[3]) / 2, (upper_gate[1] + upper_gate[3]) / 2, (cascode_gates[0][1] + cascode_gates[0][3]) / 2]
    bus(cell, upper_gate[0], riser + 0.2, levels[1])
    bus(cell, riser - 0.2, cascode_gates[1][2], levels[2])
    for y in levels:
        via2(cell, riser, y)
    rectangle(cell, "met3", riser - 0.2, levels[0] - 0.17, riser + 0.2, levels[2] + 0.17)

    # gate select
    # Transmission gate, pull-down and inverter beside the ring: the nfets share one diffusion,
    # col, g2, vss and gselb, under the two pfets in their n-well. The lvt switch keeps 0.7 um
    # of diffusion gap to the regular inverter, as the threshold implant asks.
    origin = snap(ring_right + 1.0)
    nfets = mos(cell, origin - SOURCE_DRAIN / 2, 1.5, 0.42, 0.15, 3, "nfet_01v8", "tBt")
    switch = mos(cell, origin - SOURCE_DRAIN / 2, 3.0, 0.84, 0.5, 1, "pfet_01v8_lvt", "t", implant=False)
    inverter = mos(cell, switch.diffusion[2] + 0.7, 3.0, 0.84, 0.15, 1, "pfet_01v8", "b", implant=False)
    rectangle(cell, "psdm", switch.diffusion[0] - IMPLANT, 3.0 - IMPLANT, inverter.diffusion[2] + IMPLANT, 3.84 + IMPLANT)
    well_tap = tap(cell, inverter.diffusion[2] + 0.27, 3.0, inverter.diffusion[2] + 0.27 + TAP, 3.84, "n")
    rectangle(cell, "nwell", switch.diffusion[0] - WELL, 3.0 - WELL, well_tap[2] + WELL, 3.84 + WELL)

    # col and g2 columns
    col_x, g2_x, gselb_x = nfets.source_drain[0], nfets.source_drain[1], nfets.source_drain[3]
    rectangle(cell, "met1", col_x - 0.13, nfets.stripe[0], col_x + 0.13, col_y + 0.17)
    via1(cell, col_x, col_y)
    pin(cell, "col", "met2", cascode_left, col_y - 0.17, col_x + 0.13, col_y + 0.17)
    rectangle(cell, "met1", g2_x - 0.13, levels[0] - 0.17, g2_x + 0.13, switch.stripe[1])
    rectangle(cell, "met1", g2_x - 0.13, switch.stripe[0], switch.source_drain[1] + 0.13, switch.stripe[1])
    via1(cell, g2_x, levels[0])
    bus(cell, riser - 0.2, g2_x + 0.13, levels[0])

    # vss
    vss_y = (nfets.stripe[0] + nfets.stripe[1]) / 2
    via1(cell, nfets.source_drain[2], vss_y)
    via1(cell, ring_right - TAP / 2, vss_y)
    bus(cell, ring_right - TAP / 2 - 0.13, nfets.source_drain[2] + 0.13, vss_y)

    # gselb
    head = nfets.heads[1]
    rectangle(cell, "li1", head[0], head[1], origin + 1.13, head[3])
    box = strap_via(cell, head, origin + 0.95, "met1", above=False)
    rectangle(cell, "met1", box[0], box[1], gselb_x + 0.13, box[3])
    rectangle(cell, "met1", gselb_x - 0.13, box[1], gselb_x + 0.13, inverter.stripe[1])
    drain = inverter.source_drain[0]
    rectangle(cell, "met1", gselb_x - 0.13, inverter.stripe[0], drain + 0.13, inverter.stripe[1])
    rectangle(cell, "li1", switch.top[0], switch.top[1], drain + 0.085, switch.top[3])
    rectangle(cell, "li1", drain - 0.085, inverter.diffusion[3], drain + 0.085, switch.top[3])

    # gsel
    rectangle(cell, "li1", origin + 1.0, nfets.top[1], inverter.bottom[2], inverter.bottom[3])
    rectangle(cell, "npc", origin + 1.0, nfets.top[1] - 0.1, inverter.bottom[0] + 0.1, inverter.bottom[3] + 0.1)
    box = strap_via(cell, inverter.bottom, snap(sum(inverter.gates[0]) / 2), "met1", above=False)
    pin(cell, "gsel", "met1", *box)

    # vdd
    rectangle(cell, "met1", inverter.source_drain[1] - 0.13, inverter.stripe[0], well_tap[2], inverter.stripe[1])
    pin(cell, "vdd", "met1", *well_tap)
    return cell


# VSD AMPLIFIER
# The amplifier is drawn on its own grid: everything in this section is in nm, on the 5 nm grid.
# Transistors sit in rows of islands, and nets run on met2 tracks to met3 spines.

LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
END = 285  # diffusion beyond an end gate: contact space, contact, enclosure
COLUMN = 280  # diffusion between gates, one contact wide
AMP_ENDCAP = 130
PAD_GAP = 300  # diffusion top to the gate contact
PAD_HALF = 135  # half the poly pad of a short gate
ISLAND_GAP = 270
THRESHOLD_GAP = 700  # lvt island beside a regular one: lvtn 180 plus 415 to the other gate
AMP_TRACK, AMP_TRACK_PITCH = 300, 500
SHIELD = 420  # met2 over a 0.3 um met1 track, 0.14 from the met2 tracks on either side
SPINE, AMP_SPINE_PITCH = 400, 700
RAIL = 400
AMP_IMPLANT = 125
AMP_WELL = 180
THRESHOLD = 180
CHANNEL_RIGHT = -600  # right edge of the spine channel

POWER = {"n": "vss", "p": "vdd"}
HELD = {"nbiash", "pbiash"}  # sampled lines that float on their gate capacitance
SHIELDED = {"nbiash"}  # held line under the zero plate: met1 track under a vss met2 strip
SIGNAL = {"tail", "diode", "first", "gate", "sense", "vref1t"}
LABELLED = ["vdd", "vss", "en", "shs", "ib_amp", "vref1t", "sense", "gate", "nbias", "nbiash", "pbias", "pbiash", "hold"]


def um(value):
    return value / 1000


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{layer} box {x0, y0, x1, y1} is off the 5 nm grid")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer_number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, name, layer, box):
        self.cell.add(gdstk.rectangle((um(box[0]), um(box[1])), (um(box[2]), um(box[3])), layer=PIN[layer][0], datatype=PIN[layer][1]))
        centre = (um((box[0] + box[2]) // 10 * 5), um((box[1] + box[3]) // 10 * 5))
        self.cell.add(gdstk.Label(name, centre, layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cut_positions(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {low}..{high}")
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 10 * 5
    return [start + i * (size + space) for i in range(count)]


# PRIMITIVES

def amp_via1(canvas, x, y):
    canvas.box("via", x - 75, y - 75, x + 75, y + 75)


def amp_via2(canvas, x, y):
    canvas.box("via2", x - 100, y - 100, x + 100, y + 100)


def via3(canvas, x, y):
    canvas.box("via3", x - 100, y - 100, x + 100, y + 100)


def amp_tap(canvas, x0, x1, y, kind):
    """Substrate (p) or n-well (n) tap strip under a met1 rail centred on y."""
    canvas.box("tap", x0, y - 205, x1, y + 205)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - AMP_IMPLANT, y - 205 - AMP_IMPLANT, x1 + AMP_IMPLANT, y + 205 + AMP_IMPLANT)
    for x in cut_positions(x0 + 120, x1 - 120, LICON, LICON_SPACE):
        canvas.box("licon", x, y - 85, x + LICON, y + 85)
    canvas.box("li1", x0, y - 165, x1, y + 165)
    for x in cut_positions(x0 + 60, x1 - 60, MCON, MCON_SPACE):
        canvas.box("mcon", x, y - 85, x + MCON, y + 85)


@dataclass
class Island:
    """One diffusion of fingers side by side; columns[i] and columns[i + 1] flank gates[i]."""
    flavour: str  # nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt
    w: int
    l: int
    columns: list
    gates: list
    x: int = 0

    @property
    def width(self):
        fingers = len(self.gates)
        return 2 * END + fingers * self.l + (fingers - 1) * COLUMN

    def gate_left(self, i):
        return self.x + END + i * (self.l + COLUMN)

    def gate_centre(self, i):
        return self.gate_left(i) + self.l // 2

    def column_centre(self, j):
        return self.x + END - 140 if j == 0 else self.gate_left(j - 1) + self.l + 140

    def dummy(self, i):
        return self.gates[i] == self.columns[i] == self.columns[i + 1]


@dataclass
class AmpRow:
    kind: str  # n or p
    islands: list
    y: int = 0  # diffusion bottom
    rail: int = 0
    below: dict = field(default_factory=dict)  # net: met2 track centre under the row
    above: dict = field(default_factory=dict)  # net: met2 track centre over the row
    vias: dict = field(default_factory=lambda: defaultdict(list))  # track centre: via1 x
    power_stubs: list = field(default_factory=list)  # x of the stubs that cross the tracks below

    @property
    def tallest(self):
        return max(island.w for island in self.islands)

    @property
    def right(self):
        return self.islands[-1].x + self.islands[-1].width

    @property
    def top(self):
        highest = max(self.above.values()) if self.above else self.y + self.tallest + 550
        return highest + 160


def place(row, x):
    """Set each island's x, with the threshold-implant gap where the flavour changes."""
    previous = None
    for island in row.islands:
        if previous is not None:
            lvt_change = previous.flavour.endswith("lvt") != island.flavour.endswith("lvt")
            x += THRESHOLD_GAP if lvt_change else ISLAND_GAP
        island.x = x
        x += island.width
        previous = island


def connected_points(rows):
    """How many places each net is wired to, to leave single-place nets without tracks."""
    count = defaultdict(int)
    for row in rows:
        for island in row.islands:
            for net in island.columns:
                count[net] += 1
            for i, net in enumerate(island.gates):
                if not island.dummy(i):
                    count[net] += 1
    return count


def quietness(net):
    return 0 if net in HELD else 2 if net in SIGNAL else 1


def plan(row, rail, points):
    """Assign the row's tracks and heights above its rail centre."""
    power = POWER[row.kind]
    below = []
    for island in row.islands:
        for net in island.columns:
            if net != power and (points[net] > 1 or net in LABELLED) and net not in below:
                below.append(net)
    above = []
    for island in row.islands:
        for i, net in enumerate(island.gates):
            if not island.dummy(i) and net not in above:
                above.append(net)
    # held lines next to the devices and then quiet nets, signals furthest out
    # A shielded line goes outermost instead, so that no other stub crosses its met1 track.
    below.sort(key=lambda net: (net in SHIELDED, quietness(net)))
    above.sort(key=lambda net: (net in SHIELDED, quietness(net)))
    row.rail = rail
    row.y = rail + 850 + max(len(below) - 1, 0) * AMP_TRACK_PITCH
    row.below = {net: row.y - 300 - k * AMP_TRACK_PITCH for k, net in enumerate(below)}
    first = row.y + row.tallest + 450
    row.above = {net: first + k * AMP_TRACK_PITCH for k, net in enumerate(above)}


def draw_island(canvas, row, island):
    """Diffusion, gates and contacts of one island, and its met1 down or up to the row's tracks."""
    y0, y1 = row.y, row.y + island.w
    power = POWER[row.kind]
    canvas.box("diff", island.x, y0, island.x + island.width, y1)

    # source and drain columns
    for j, net in enumerate(island.columns):
        centre = island.column_centre(j)
        for y in cut_positions(y0 + 60, y1 - 60, LICON, LICON_SPACE):
            canvas.box("licon", centre - 85, y, centre + 85, y + LICON)
        canvas.box("li1", centre - 85, y0 - 20, centre + 85, y1 + 20)
        if net != power and net not in row.below:
            continue
        mcons = cut_positions(y0 - 20, y1 + 20, MCON, MCON_SPACE)
        for y in mcons:
            canvas.box("mcon", centre - 85, y, centre + 85, y + MCON)
        bottom = row.rail if net == power else row.below[net] - 160
        if net == power:
            row.power_stubs.append(centre)
        canvas.box("met1", centre - 130, bottom, centre + 130, mcons[-1] + MCON + 60)
        if net != power:
            if net not in SHIELDED:
                amp_via1(canvas, centre, row.below[net])
            row.vias[row.below[net]].append(centre)

    # gates
    # A run of neighbouring fingers on one net shares its poly pad, so short gates may sit
    # closer than the pad spacing.
    half = max(PAD_HALF, island.l // 2)
    runs = []
    for i, net in enumerate(island.gates):
        if runs and runs[-1][2] == net and not island.dummy(i) and not island.dummy(i - 1):
            runs[-1][1] = i
        else:
            runs.append([i, i, net])
    for i in range(len(island.gates)):
        left = island.gate_left(i)
        canvas.box("poly", left, y0 - AMP_ENDCAP, left + island.l, y1 + PAD_GAP - 80)
    previous_right = None
    for first, last, net in runs:
        left, right = island.gate_centre(first) - half, island.gate_centre(last) + half
        if previous_right is not None and left - previous_right < 210:
            raise ValueError(f"gate pads {previous_right}..{left} too close in an island of {island.columns}")
        previous_right = right
        canvas.box("poly", left, y1 + PAD_GAP - 80, right, y1 + PAD_GAP + LICON + 80)
    centres = [island.gate_centre(i) for i in range(len(island.gates))]
    canvas.box("npc", centres[0] - 185, y1 + PAD_GAP - 100, centres[-1] + 185, y1 + PAD_GAP + LICON + 100)
    for i, net in enumerate(island.gates):
        centre = centres[i]
        canvas.box("licon", centre - 85, y1 + PAD_GAP, centre + 85, y1 + PAD_GAP + LICON)
        canvas.box("li1", centre - 85, y1 + PAD_GAP - 80, centre + 85, y1 + PAD_GAP + LICON + 80)
        if island.dummy(i):
            # the dummy's gate joins its outer column in li1
            column = island.column_centre(0 if i == 0 else i + 1)
            canvas.box("li1", column - 85, y1 + 20, column + 85, y1 + PAD_GAP + LICON + 80)
            canvas.box("li1", min(column, centre) - 85, y1 + PAD_GAP - 80, max(column, centre) + 85, y1 + PAD_GAP + LICON + 80)
            continue
        canvas.box("mcon", centre - 85, y1 + PAD_GAP, centre + 85, y1 + PAD_GAP + MCON)
        track = row.above[net]
        canvas.box("met1", centre - 130, y1 + PAD_GAP - 60, centre + 130, track + 160)
        if net not in SHIELDED:
            amp_via1(canvas, centre, track)
        row.vias[track].append(centre)


def draw_amp_row(canvas, row):
    for island in row.islands:
        draw_island(canvas, row, island)
    left, right = row.islands[0].x, row.right

    # implants
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.box(implant, left - AMP_IMPLANT, row.y - AMP_IMPLANT, right + AMP_IMPLANT, row.y + row.tallest + AMP_IMPLANT)
    start = None
    for island in row.islands + [None]:
        lvt = island is not None and island.flavour.endswith("lvt")
        if lvt and start is None:
            start = island
        if not lvt and start is not None:
            canvas.box("lvtn", start.x - THRESHOLD, row.y - THRESHOLD, end.x + end.width + THRESHOLD, row.y + max(i.w for i in row.islands if start.x <= i.x <= end.x) + THRESHOLD)
            start = None
        end = island

    # tap
    amp_tap(canvas, left, right, row.rail, "p" if row.kind == "n" else "n")


def draw_resistor(canvas, x, y, length):
    """res_high_po of w 0.35 along x from x, centred on y; returns the met1 of its two heads.

    Magic's extraction reads l as the length between the contact slots.
    """
    head = 2160  # contact slot 2.0 um and 0.08 each side
    x1 = x + 2 * head + length - 160
    canvas.box("poly", x, y - 175, x1, y + 175)
    canvas.box("poly_resistor", x + head - 80, y - 175, x1 - head + 80, y + 175)
    canvas.box("psdm", x - 110, y - 285, x1 + 110, y + 285)
    canvas.box("npc", x - 95, y - 270, x1 + 95, y + 270)
    canvas.box("rpm", x - 200, y - 635, x1 + 200, y + 635)
    heads = []
    for start in (x, x1 - head):
        canvas.box("licon", start + 80, y - 95, start + head - 80, y + 95)
        canvas.box("li1", start, y - 175, start + head, y + 175)
        for mx in cut_positions(start, start + head, MCON, MCON_SPACE):
            canvas.box("mcon", mx, y - 85, mx + MCON, y + 85)
        heads.append(canvas.box("met1", start, y - 145, start + head, y + 145))
    return heads


def draw_capacitor(canvas, x, y, side):
    """cap_mim_m3_1 of side x side with its lower left capm corner at (x, y); met4 over the top plate."""
    canvas.box("capm", x, y, x + side, y + side)
    canvas.box("met3", x - 140, y - 140, x + side + 140, y + side + 140)
    canvas.box("met4", x, y, x + side, y + side)
    for vx in range(x + 500, x + side - 500 - 200 + 1, 2000):
        for vy in range(y + 500, y + side - 500 - 200 + 1, 2000):
            canvas.box("via3", vx, vy, vx + 200, vy + 200)


def draw_shielded_track(canvas, spine, y, right, rails):
    """met1 track from its spine to the last stub at right, under a met2 strip tied to the nearest vss rail."""
    canvas.box("met1", spine - 200, y - AMP_TRACK // 2, right + 160, y + AMP_TRACK // 2)
    amp_via1(canvas, spine, y)
    canvas.box("met2", spine - 200, y - 150, spine + 200, y + 150)
    amp_via2(canvas, spine, y)
    shield = canvas.box("met2", spine + 350, y - SHIELD // 2, right + 300, y + SHIELD // 2)

    # The tie drops at x 0.5 um, inside the rows' span, where every rail has met1 and the band
    # between strip and rail holds no met2.
    rail = min((rail for rail, (net, _) in rails.items() if net == "vss"), key=lambda rail: abs(rail - y))
    tie = 500
    low, high = sorted((rail, y))
    canvas.box("met2", tie - 150, min(low - 160, shield[1]), tie + 150, max(high + 160, shield[3]))
    amp_via1(canvas, tie, rail)


# DEVICES

def single(flavour, w, l, left, gate, right):
    return Island(flavour, w, l, [left, right], [gate])


def rows_of_vsd_amp():
    n, p, lvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

    # Tail, sink, keep-alive sink and reference share nbiash and L 4 over two rows: the tail
    # pairs sit at opposite ends and the sink pairs cross, about the reference and keep-alive
    # sink in the middle, so all four have one centroid.
    tail = Island(n, 750, 4000, ["vss", "tail", "vss"], ["nbiash"] * 2)
    sink = Island(n, 500, 4000, ["vss", "gate", "vss"], ["nbiash"] * 2)
    mirror_lower = AmpRow("n", [tail, single(n, 420, 4000, "vss", "nbias", "nbias"), sink])
    mirror_upper = AmpRow("n", [Island(n, 500, 4000, ["vss", "gate", "vss"], ["nbiash"] * 2),
                             single(n, 420, 4000, "vss", "nbiash", "pbias"),
                             Island(n, 750, 4000, ["vss", "tail", "vss"], ["nbiash"] * 2)])

    # Input pair: A (xmin1, drain diode) and B (xmin2, drain first) in pairs of 6.75 um fingers
    # about a shared tail stripe, A B B A A B B A, and a dummy at each end.
    pattern = "ABBAABBA"
    columns, gates = ["tail"], ["tail"]
    for side in pattern:
        drain, gate = ("diode", "sense") if side == "A" else ("first", "vref1t")
        columns += ["tail", drain]
        gates += [gate, gate]
    columns += ["tail", "tail"]
    gates += ["tail"]
    pair = Island(n, 6750, 500, columns, gates)

    # enable, latch, sample and bias switches
    # The two nbiash drains come first, so that no vss stub crosses the shielded nbiash track.
    logic_n = [
        single("nfet_01v8_lvt", 840, 150, "nbias", "samp", "nbiash"),
        Island(n, 420, 2000, ["nbiash", "vss", "hold"], ["enb", "holdb"]),
        single(n, 420, 150, "enb", "en", "vss"),
        single(n, 420, 150, "vss", "shs", "shsb"),
        single(n, 420, 150, "hold", "enb", "vss"),
        single(n, 420, 150, "vss", "hold", "holdb"),
        single(n, 420, 150, "samp", "hold", "vss"),
        single(n, 420, 150, "vss", "enb", "samp"),
        single(n, 420, 150, "sampb", "samp", "vss"),
        single(n, 420, 150, "vss", "enb", "nbias"),
        single(n, 1000, 150, "ib_amp", "en", "nbias"),
    ]
    inputs = AmpRow("n", [pair] + logic_n)

    # Keep-alive mirror: diode pairs at both ends about the two keep pairs, dummies outside.
    keep_alive = [
        Island(lvt, 4000, 2000, ["vdd", "vdd", "pbias", "vdd"], ["vdd", "pbias", "pbias"]),
        Island(lvt, 4500, 2000, ["vdd", "sense", "vdd", "sense", "vdd"], ["pbiash"] * 4),
        Island(lvt, 4000, 2000, ["vdd", "pbias", "vdd", "vdd"], ["pbias", "pbias", "vdd"]),
    ]
    logic_p = [
        single(p, 840, 150, "enb", "en", "vdd"),
        single(p, 840, 150, "vdd", "shs", "shsb"),
        single(p, 840, 150, "hold", "shsb", "vdd"),
        single(p, 840, 150, "vdd", "hold", "holdb"),
        single(p, 840, 150, "samp0", "hold", "vdd"),
        single(p, 840, 150, "samp", "enb", "samp0"),
        single(p, 840, 150, "vdd", "samp", "sampb"),
        single(lvt, 840, 350, "pbias", "sampb", "pbiash"),
        Island(p, 420, 150, ["first", "vdd", "gate"], ["en", "en"]),
        single(p, 420, 150, "vdd", "en", "pbias"),
        Island(p, 420, 2000, ["hold", "vdd", "pbiash"], ["holdb", "en"]),
    ]
    switches = AmpRow("p", keep_alive + logic_p)

    # Loads A (xmload1, diode) and B (xmload2, first) as A B B A pairs of 7 um, the drive beside
    # them in six fingers of 6.165 um (37 um has no common finger with 28 um), dummies outside.
    loads = Island(lvt, 7000, 2000, ["vdd", "vdd", "diode", "vdd", "first", "vdd", "first", "vdd", "diode", "vdd"],
                   ["vdd"] + ["diode"] * 8)
    drive = Island(lvt, 6165, 2000, ["vdd", "gate", "vdd", "gate", "vdd", "gate", "vdd", "vdd"], ["first"] * 6 + ["vdd"])
    output = AmpRow("p", [loads, drive])
    return [mirror_lower, mirror_upper, inputs, output, switches]


# BLOCK

def draw_vsd_amp():
    canvas = Canvas("vsd_amp")
    rows = rows_of_vsd_amp()
    points = connected_points(rows)

    # rows
    rail = 0
    for row in rows:
        place(row, 0)
        plan(row, rail, points)
        draw_amp_row(canvas, row)
        rail = row.top + 140 + RAIL // 2 + 260
    p_rows = [row for row in rows if row.kind == "p"]
    well_left = min(row.islands[0].x for row in p_rows) - AMP_WELL
    well_right = max(row.right for row in p_rows) + AMP_WELL
    canvas.box("nwell", well_left, p_rows[0].rail - 205 - AMP_WELL, well_right, p_rows[-1].y + p_rows[-1].tallest + AMP_WELL)

    # resistor and capacitor
    # The capacitor lies over the rows, which use no met3, and the resistor runs under them,
    # its zero head under a met3 tab of the bottom plate. The switch row with the held pbiash
    # line stays clear of the bottom plate: a few fF from zero onto it turn the loop.
    side = 33000
    cap_x = 1000
    resistor_y = rows[0].rail - 205 - AMP_IMPLANT - 1500
    resistor_length = 20000
    resistor_x = cap_x + side - (2 * 2160 + resistor_length - 160) - 300
    gate_head, zero_head = draw_resistor(canvas, resistor_x, resistor_y, resistor_length)
    cap_y = resistor_y + 1300
    if cap_y + side + 140 + 1000 > rows[-1].rail - 205:
        raise ValueError("the capacitor reaches the switch row")
    draw_capacitor(canvas, cap_x, cap_y, side)
    canvas.box("met2", zero_head[0], resistor_y - 150, zero_head[2], resistor_y + 150)
    for x in cut_positions(zero_head[0] + 85, zero_head[2] - 85, 150, 170):
        canvas.box("via", x, resistor_y - 75, x + 150, resistor_y + 75)
    for x in cut_positions(zero_head[0] + 85, zero_head[2] - 85, 200, 200):
        canvas.box("via2", x, resistor_y - 100, x + 200, resistor_y + 100)
    canvas.box("met3", zero_head[0], resistor_y - 200, zero_head[2], cap_y)
    for x in cut_positions(gate_head[0] + 85, gate_head[2] - 85, 150, 170):
        canvas.box("via", x, resistor_y - 75, x + 150, resistor_y + 75)

    # nets on tracks and rails
    tracks = defaultdict(list)  # net: (y, leftmost via, rightmost via)
    crossings = {}  # track centre: x of the power stubs across it
    for row in rows:
        for net, y in list(row.below.items()) + list(row.above.items()):
            xs = row.vias[y]
            tracks[net].append((y, min(xs), max(xs)))
            crossings[y] = row.power_stubs if y in row.below.values() else []
    rails = {row.rail: (POWER[row.kind], row.right) for row in rows}
    tracks["gate"].append((resistor_y, gate_head[0] + 160, gate_head[2] - 160))
    reach = defaultdict(list, {net: [y for y, _, _ in spans] for net, spans in tracks.items()})
    for y, (net, _) in rails.items():
        reach[net].append(y)
    plate_y = sum(reach["first"]) // len(reach["first"]) // 5 * 5
    plate_y = min(max(plate_y, cap_y + 1000), cap_y + side - 1000)
    reach["first"].append(plate_y)

    # spines
    # Each net on more than one track, or labelled, rises on a met3 spine in the channel at the
    # left; spines whose spans do not overlap share a slot. The held bias lines take the outer
    # slots, behind the supplies, since any coupling from the amplifier's nodes onto them closes
    # a second loop through the keep-alive source or the tail.
    spined = sorted((net for net in reach if len(reach[net]) > 1 or net in LABELLED), key=lambda net: min(reach[net]))
    spine_x, first_slot = {}, 0
    for group in ([net for net in spined if net not in HELD and net not in POWER.values()],
                  [net for net in spined if net in POWER.values()],
                  [net for net in spined if net in HELD]):
        slots = []
        for net in group:
            low, high = min(reach[net]), max(reach[net])
            for s, last in enumerate(slots):
                if last + 350 + 300 + 350 <= low:
                    slots[s] = high
                    break
            else:
                s = len(slots)
                slots.append(high)
            spine_x[net] = CHANNEL_RIGHT - SPINE // 2 - (first_slot + s) * AMP_SPINE_PITCH
        first_slot += len(slots)
    for net in spined:
        x = spine_x[net]
        low, high = min(reach[net]) - 200, max(reach[net]) + 200
        if high - low < 700:
            low, high = low - 150, high + 150  # met3 area
        box = canvas.box("met3", x - SPINE // 2, low, x + SPINE // 2, high)
        if net in LABELLED:
            canvas.label(net, "met3", box)

    # tracks to the spines
    for net, spans in tracks.items():
        for y, left, right in spans:
            if net in SHIELDED:
                if any(x < right + 430 for x in crossings[y]):
                    raise ValueError(f"a power stub crosses the shielded {net} track at {y}")
                draw_shielded_track(canvas, spine_x[net], y, right, rails)
                continue
            if net in spine_x:
                amp_via2(canvas, spine_x[net], y)
                left = spine_x[net] - 200
            elif left == right:
                raise ValueError(f"{net} has one via on its track and no spine")
            else:
                left -= 160
            canvas.box("met2", left, y - AMP_TRACK // 2, right + 160, y + AMP_TRACK // 2)
    for y, (net, right) in rails.items():
        x = spine_x[net]
        canvas.box("met1", x - 200, y - RAIL // 2, right, y + RAIL // 2)
        amp_via1(canvas, x, y)
        canvas.box("met2", x - 200, y - 150, x + 200, y + 150)
        amp_via2(canvas, x, y)

    # first to the top plate
    x = spine_x["first"]
    via3(canvas, x, plate_y)
    canvas.box("met4", x - 250, plate_y - 250, cap_x + 500, plate_y + 250)
    return canvas.cell


# CDS MEMORY
# Everything in this section is in um.

# ROW GEOMETRY
# Every terminal of a row leaves upwards on a met1 stub to a met2 track in the channel above the
# row, and nets that reach more than one channel run on met1 spines beside the rows. Stubs sit at
# least STUB_PITCH apart, so a gate contact fits between the contacts of its source and drain.

STUB_PITCH = 0.4
STUB = 0.26
MEMORY_TRACK_PITCH = 0.5
MEMORY_TRACK = 0.32
MEMORY_SPINE_PITCH = 0.5
POWER_SPINE = 1.0
END_SPACE = 0.06  # diffusion beyond the last contact
CONTACT_GATE = 0.055
SERIES_NODE = 0.3  # uncontacted diffusion between series gates
PAD_RISE = 0.26  # diffusion top to the gate contact, 0.235 from p diffusion
TAP_GAP = 0.3
TAP_HEIGHT = 0.41


@dataclass
class Stack:
    """One diffusion with its gates side by side; strips[i] lies left of gates[i]."""
    kind: str  # n or p
    width: float
    strips: list  # net of each source/drain strip, None for an uncontacted series node
    gates: list  # (net, length) of each gate
    lvt: bool = False
    space: float = 0.0  # beyond the least diffusion spacing to the stack on its left


def fingers(kind, width, strips, gates, lvt=False, space=0.0):
    gates = [(gate, 0.15) if isinstance(gate, str) else gate for gate in gates]
    return Stack(kind, width, strips, gates, lvt, space)


@dataclass
class MemoryRow:
    kind: str
    stacks: list
    centre: int = None  # index of the stack centred on the block's axis


def pad_width(length):
    return max(length, 0.27)


def stack_layout(stack):
    """x of each strip centre and gate span from the diffusion's left edge, and its width."""
    strips, gates = [], []
    x = 0.0
    for i, net in enumerate(stack.strips):
        left = stack.gates[i - 1][1] if i > 0 else None
        right = stack.gates[i][1] if i < len(stack.gates) else None
        if net is None:
            centre_distance = max(STUB_PITCH, (pad_width(left) + pad_width(right)) / 2 + 0.21)
            x += max(SERIES_NODE, centre_distance - (left + right) / 2)
            strips.append(None)
        else:
            before = END_SPACE if left is None else max(CONTACT_GATE, STUB_PITCH - 0.085 - left / 2)
            after = END_SPACE if right is None else max(CONTACT_GATE, STUB_PITCH - 0.085 - right / 2)
            strips.append(snap(x + before + 0.085))
            x += before + 0.17 + after
        if right is not None:
            gates.append((snap(x), snap(x + right)))
            x += right
    return strips, gates, snap(x)


# DEVICES

def draw_stack(cell, stack, x0, bottom, rail):
    """Draw a stack with its diffusion's lower left corner at (x0, bottom).

    Returns the stubs (x, net, y) that still need a track, and the stack's top. Strips on the
    rail net run down to the row's rail; gates on it are dummies, tied to both neighbours in li1.
    """
    strips, gates, width = stack_layout(stack)
    top = bottom + stack.width
    rail_top = bottom - TAP_GAP
    rectangle(cell, "diff", x0, bottom, x0 + width, top)
    if stack.lvt:
        rectangle(cell, "lvtn", x0 - THRESHOLD_IMPLANT, bottom - THRESHOLD_IMPLANT,
                  x0 + width + THRESHOLD_IMPLANT, top + PAD_RISE + 0.17 + 0.1)
    stubs = []

    # source and drain strips
    for net, centre in zip(stack.strips, strips):
        if net is None:
            continue
        x = x0 + centre
        contacts = cuts(cell, "licon", x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
        li_box = (x - 0.085, contacts[1] - 0.085, x + 0.085, contacts[3] + 0.085)
        metal = cuts(cell, "mcon", *li_box)
        metal_box = (x - STUB / 2, metal[1] - 0.06, x + STUB / 2, metal[3] + 0.06)
        if net == rail:
            li_box = (li_box[0], rail_top - 0.1, li_box[2], li_box[3])
            metal_box = (metal_box[0], rail_top - 0.1, metal_box[2], metal_box[3])
        else:
            stubs.append((snap(x), net, snap(metal_box[1])))
        rectangle(cell, "li1", *li_box)
        rectangle(cell, "met1", *metal_box)

    # gates
    pad = (top + PAD_RISE - 0.08, top + PAD_RISE + 0.17 + 0.08)
    contacts_x = []
    for index, ((net, length), (g0, g1)) in enumerate(zip(stack.gates, gates)):
        x = x0 + (g0 + g1) / 2
        rectangle(cell, "poly", x0 + g0, bottom - 0.13, x0 + g1, pad[0])
        rectangle(cell, "poly", x - pad_width(length) / 2, pad[0], x + pad_width(length) / 2, pad[1])
        contact = (x - 0.085, top + PAD_RISE, x + 0.085, top + PAD_RISE + 0.17)
        rectangle(cell, "licon", *contact)
        contacts_x.append(x)
        rectangle(cell, "li1", x - 0.085, contact[1] - 0.085, x + 0.085, contact[3] + 0.085)
        if net == rail:
            left = x0 + strips[index]
            right = x0 + strips[index + 1]
            rectangle(cell, "li1", left - 0.085, top - 0.2, right + 0.085, contact[3] + 0.085)
            continue
        rectangle(cell, "mcon", *contact)
        stubs.append((snap(x), net, snap(contact[1] - 0.06)))

    # one nitride cut over all gate contacts, as series gates sit closer than its spacing
    rectangle(cell, "npc", min(contacts_x) - 0.185, top + PAD_RISE - 0.1,
              max(contacts_x) + 0.185, top + PAD_RISE + 0.27)
    return stubs, pad[1]


def draw_memory_row(cell, row, x0, bottom, rail, left_spine, right_spine):
    """Place a row's stacks from x0, with its tap and rail; returns stubs and extent."""
    stubs, diffusions = [], []
    x = x0
    top = bottom
    for stack in row.stacks:
        if x > x0:
            x += stack.space
        width = stack_layout(stack)[2]
        found, stack_top = draw_stack(cell, stack, x, bottom, rail)
        stubs += found
        diffusions.append((x, x + width, stack.width))
        top = max(top, stack_top)
        x += width + 0.27
    x1 = x - 0.27

    # tap and rail
    tap_box = (x0 - 0.1, bottom - TAP_GAP - TAP_HEIGHT, x1 + 0.1, bottom - TAP_GAP)
    rectangle(cell, "tap", *tap_box)
    cuts(cell, "licon", tap_box[0] + 0.12, tap_box[1] + 0.06, tap_box[2] - 0.12, tap_box[3] - 0.06)
    rectangle(cell, "li1", *tap_box)
    cuts(cell, "mcon", tap_box[0] + 0.06, tap_box[1] + 0.03, tap_box[2] - 0.06, tap_box[3] - 0.03)
    if row.kind == "n":
        rectangle(cell, "met1", left_spine, tap_box[1], tap_box[2], tap_box[3])
    else:
        rectangle(cell, "met1", tap_box[0], tap_box[1], right_spine, tap_box[3])

    # implants and well
    highest = max(d[2] for d in diffusions)
    device_implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    rectangle(cell, device_implant, x0 - IMPLANT, bottom - IMPLANT, x1 + IMPLANT, bottom + highest + IMPLANT)
    rectangle(cell, tap_implant, tap_box[0] - IMPLANT, tap_box[1] - IMPLANT, tap_box[2] + IMPLANT, bottom - IMPLANT)
    if row.kind == "p":
        rectangle(cell, "nwell", x0 - 0.3, tap_box[1] - WELL, x1 + 0.3, bottom + highest + WELL)
    return stubs, (x0, x1, tap_box[1], top)


def row_extent(row):
    widths = [stack_layout(stack)[2] + (stack.space if i else 0) for i, stack in enumerate(row.stacks)]
    total = sum(widths) + 0.27 * (len(widths) - 1)
    if row.centre is None:
        return -total / 2, widths
    before = sum(widths[:row.centre]) + 0.27 * row.centre
    return -(before + widths[row.centre] / 2), widths


# TRACKS

def pack_tracks(intervals, quiet=(), lowest=(), held=(), order=()):
    """Left-edge packing of (x0, x1, net) on tracks; returns net -> track index.

    Lowest nets take the bottom tracks, so their stubs stay short beside the held gates' ones.
    Quiet nets go above the others on tracks of their own, with an empty track below each, in the
    given order (others after it, left to right), and held nets last with three below each.
    """
    rank = {net: index for index, net in enumerate(order)}
    track_of = {}
    base = 0
    for x0, x1, net in sorted(i for i in intervals if i[2] in lowest):
        track_of[net] = base
        base += 2
    ends = []
    for x0, x1, net in sorted(i for i in intervals if i[2] not in quiet and i[2] not in lowest):
        for index, end in enumerate(ends):
            if end + 0.3 <= x0:
                ends[index] = x1
                track_of[net] = base + index
                break
        else:
            track_of[net] = base + len(ends)
            ends.append(x1)
    count = base + len(ends)
    for x0, x1, net in sorted((i for i in intervals if i[2] in quiet or i[2] in held),
                              key=lambda i: (i[2] in held, rank.get(i[2], len(rank)), i)):
        gap = 3 if net in held else 1
        track_of[net] = count + gap
        count += gap + 1
    return track_of, count


# MIM CAPACITORS

MIM = 22.0
MIM_GAP = 1.2
GROUP_GAP = 2.4


def mim_group(cell, units):
    """Units of one bottom plate, given as net -> lower left corners of their capm.

    Neighbours share met3 across the gap, and met4 as well where they hold the same net.
    """
    corners = [(corner, net) for net, places in units.items() for corner in places]
    for corner, _ in corners:
        mim_capacitor(cell, *corner, MIM, MIM)
    for (a, net_a), (b, net_b) in ((i, j) for i in corners for j in corners if i[0] < j[0]):
        (ax, ay), (bx, by) = a, b
        if ay == by and abs(bx - ax - MIM - MIM_GAP) < 0.01:
            rectangle(cell, "met3", ax + MIM, ay - 0.2, bx, ay + MIM + 0.2)
            if net_a == net_b:
                rectangle(cell, "met4", ax + MIM - 0.1, ay + 0.1, bx + 0.1, ay + MIM - 0.1)
        elif ax == bx and abs(by - ay - MIM - MIM_GAP) < 0.01:
            rectangle(cell, "met3", ax - 0.2, ay + MIM, ax + MIM + 0.2, by)
            if net_a == net_b:
                rectangle(cell, "met4", ax + 0.1, ay + MIM - 0.1, ax + MIM - 0.1, by + 0.1)


# BLOCK

def memory_rows():
    n, p = "n", "p"

    analog_n = MemoryRow(n, [
        fingers(n, 0.6, ["repd", "vss"], [("repd", 12)]),
        fingers(n, 1, ["vcn", "vss"], [("vcn", 8)]),
        fingers(n, 5, ["outcd", "outdrain", "outcd"], [("outcasgate", 1), ("outcasgate", 1)]),
        fingers(n, 0.9, ["vss", "vss", "outdrain", "vss", "outdrain", "vss", "vss"],
            [("vss", 4), ("outgate", 4), ("outgateb", 4), ("outgateb", 4), ("outgate", 4), ("vss", 4)], lvt=True),
        fingers(n, 5, ["outcd", "outdrain", "outcd"], [("outcasgate", 1), ("outcasgate", 1)]),
        fingers(n, 5, ["vss", "outcasgate", "vss", "outcasgate", "vss", "outcasgate", "vss"], [("outdrain", 0.5)] * 6,
            lvt=True),
        fingers(n, 2.4, ["parknode", "vss"], [("parknode", 4)]),
        fingers(n, 0.6, ["sigcasgate", "vss", "sigcasgate"], [("repd", 12), "en_b"]),
    ], centre=3)

    logic_n = MemoryRow(n, [
        fingers(n, 0.42, ["siggate", "cds"], ["shs_t"]),
        fingers(n, 0.42, ["cds", "outgate"], ["shr_t"]),
        fingers(n, 0.42, ["en_b", "vss"], ["en"], space=1.0),
        fingers(n, 0.42, ["en_t", "vss"], ["en_b"]),
        fingers(n, 0.42, ["ib_ped", "vcn", "vss"], ["en_t", "en_b"]),
        fingers(n, 0.42, ["outcasgate", "vss"], ["en_b"]),
        fingers(n, 0.42, ["outgate", "outcd", "outgateb"], [("shs_t", 0.5), ("shs2_t", 0.5)]),
        fingers(n, 0.42, ["peddrain", "outcd"], ["shs_l"]),
        fingers(n, 0.42, ["shs_b", "vss"], ["shs"]),
        fingers(n, 0.42, ["shs_t", "vss"], ["shs_b"]),
        fingers(n, 0.84, ["shs2_b", None, "vss"], ["shs", "gsel"]),
        fingers(n, 0.42, ["shs2_t", "vss"], ["shs2_b"]),
        fingers(n, 0.42, ["gsel_b", "vss"], ["gsel"]),
        fingers(n, 0.42, ["shr2_t", "vss"], ["shr2_b"]),
        fingers(n, 0.84, ["shr2_b", None, "vss"], ["shr", "gsel"]),
        fingers(n, 0.42, ["shr_t", "vss"], ["shr_b"]),
        fingers(n, 0.42, ["shr_b", "vss"], ["shr"]),
        fingers(n, 0.42, ["shs_lb", "vss"], [("shs_t", 1)]),
        fingers(n, 0.42, ["shs_l", "vss"], [("shs_lb", 1)]),
        fingers(n, 0.42, ["shr_lb", "vss"], [("shr_t", 1)]),
        fingers(n, 0.42, ["shr_l", "vss"], [("shr_lb", 1)]),
        fingers(n, 0.42, ["vss", "park_t", "vss", "park_t"], ["en_b", "shs_l", "shr_l"]),
        fingers(n, 0.42, ["park_b", "vss"], ["park_t"]),
        fingers(n, 0.42, ["cds", "parknode"], ["park_t"]),
        fingers(n, 0.42, ["peddrain", "cds"], ["shr_l"]),
        fingers(n, 0.84, ["outcd", "cds"], ["shr_l"]),
        fingers(n, 0.84, ["iout", "outcd"], ["rd_t"]),
        fingers(n, 0.42, ["rd_b", "vss"], ["rd"]),
        fingers(n, 0.42, ["rd_t", "vss"], ["rd_b"]),
        fingers(n, 0.6, ["vcp", "vss", "vcq"], [("vcn", 8), ("vcn", 12)]),
        fingers(n, 0.42, ["vss", "outgateb"], [("gsel_b", 1)]),
        fingers(n, 0.42, ["outgateb", "cds"], ["shr2_t"]),
        fingers(n, 0.42, ["cds", "siggateb"], ["shs2_t"]),
    ])

    logic_p = MemoryRow(p, [
        fingers(p, 1.26, ["siggate", "cds"], [("shs_b", 1)], lvt=True),
        fingers(p, 0.42, ["cds", "outgate"], [("shr_b", 1)], lvt=True),
        fingers(p, 0.84, ["en_b", "vdd"], ["en"], space=1.0),
        fingers(p, 0.84, ["en_t", "vdd", "repsrc"], ["en_b", "en_b"]),
        fingers(p, 0.42, ["ib_ped", "vcn"], [("en_b", 1)], lvt=True),
        fingers(p, 0.42, ["vcp", "vdd"], ["en_t"]),
        fingers(p, 0.42, ["vcq", "vdd"], ["en_t"]),
        fingers(p, 0.84, ["shs_b", "vdd"], ["shs"]),
        fingers(p, 0.84, ["shs_t", "vdd"], ["shs_b"]),
        fingers(p, 0.84, ["vdd", "shs2_b", "vdd"], ["shs", "gsel"]),
        fingers(p, 0.84, ["shs2_t", "vdd"], ["shs2_b"]),
        fingers(p, 0.84, ["gsel_b", "vdd"], ["gsel"]),
        fingers(p, 0.84, ["shr2_t", "vdd"], ["shr2_b"]),
        fingers(p, 0.84, ["vdd", "shr2_b", "vdd"], ["shr", "gsel"]),
        fingers(p, 0.84, ["shr_t", "vdd"], ["shr_b"]),
        fingers(p, 0.84, ["shr_b", "vdd"], ["shr"]),
        fingers(p, 0.42, ["shs_lb", "vdd"], [("shs_t", 1)]),
        fingers(p, 0.42, ["shs_l", "vdd"], [("shs_lb", 1)]),
        fingers(p, 0.42, ["shr_lb", "vdd"], [("shr_t", 1)]),
        fingers(p, 0.42, ["shr_l", "vdd"], [("shr_lb", 1)]),
        fingers(p, 0.84, ["vdd", None, None, "park_t"], ["en_b", "shs_l", "shr_l"]),
        fingers(p, 0.84, ["park_b", "vdd"], ["park_t"]),
        fingers(p, 0.42, ["cds", "parknode"], [("park_b", 1)], lvt=True),
        fingers(p, 0.42, ["peddrain", "cds"], [("shr_lb", 1)], lvt=True),
        fingers(p, 0.84, ["outcd", "cds"], [("shr_lb", 1)], lvt=True),
        fingers(p, 0.84, ["iout", "outcd"], [("rd_b", 1)], lvt=True),
        fingers(p, 0.84, ["rd_b", "vdd"], ["rd"]),
        fingers(p, 0.84, ["rd_t", "vdd"], ["rd_b"]),
        fingers(p, 0.42, ["outgateb", "cds"], [("shr2_b", 1)], lvt=True, space=1.0),
        fingers(p, 1.26, ["cds", "siggateb"], [("shs2_b", 1)], lvt=True),
        fingers(p, 0.42, ["siggateb", "vdd"], [("gsel", 1)]),
    ])

    cascode = ["sigdrain", "cds", "sigdrain", "cds", "sigdrain"]
    analog_p = MemoryRow(p, [
        fingers(p, 1.68, ["peddrain", "vdd"], [("vcp", 16)], lvt=True),
        fingers(p, 1, ["repd", "repsrc"], [("siggate", 4)], lvt=True),
        fingers(p, 5, ["vdd", "sigcasgate"], [("sigdrain", 1)], lvt=True),
        fingers(p, 5, cascode, [("sigcasgate", 0.5)] * 4, lvt=True),
        fingers(p, 7, ["vdd", "vdd", "sigdrain", "vdd", "sigdrain", "vdd", "vdd"],
            [("vdd", 4), ("siggate", 4), ("siggateb", 4), ("siggateb", 4), ("siggate", 4), ("vdd", 4)], lvt=True),
        fingers(p, 5, cascode, [("sigcasgate", 0.5)] * 4, lvt=True),
        fingers(p, 0.42, ["vcp", "vdd"], [("vcp", 8)], lvt=True),
        fingers(p, 0.42, ["vcq", "vdd", "outcasgate"], [("vcq", 4), ("vcq", 4)], lvt=True),
    ], centre=4)
    return [analog_n, logic_n, logic_p, analog_p]


PORTS = ["vdd", "vss", "en", "shs", "shr", "rd", "gsel", "ib_ped", "cds", "iout"]
PROBED = ["siggate", "siggateb", "outgate", "outgateb"]
# Analog nets in the order of their spines and tracks: those that move with cds while iout is
# read (cds, the park and the pedestal) at one end, then the signal memory's, then the output's,
# and last two quiet references, which keep the output's nets off the held gates' tracks.
# Side by side, parknode and cds coupled 12 fF onto outcd and iout, and cds's drift into the
# park in rd left iout 0.11% of full scale (lowest gain) off its window average 0.2 us into rd.
ANALOG = ["cds", "parknode", "peddrain", "ib_ped", "vcp", "sigdrain", "sigcasgate", "repsrc", "repd",
          "outcasgate", "outdrain", "outcd", "iout", "vcn", "vcq"]
CAP_SIDE = {"siggate": "left", "outgate": "left", "siggateb": "right", "outgateb": "right"}


def draw_cds_memory():
    cell = gdstk.Cell("cds_memory")
    rows = memory_rows()
    rails = {"n": "vss", "p": "vdd"}

    # x of each row, and the capacitor columns about the same axis
    starts = []
    for row in rows:
        start, widths = row_extent(row)
        starts.append((snap(start), snap(start + sum(widths) + 0.27 * (len(widths) - 1))))
    columns = [-MIM_GAP / 2 - 2 * MIM - MIM_GAP, -MIM_GAP / 2 - MIM, MIM_GAP / 2, MIM_GAP / 2 + MIM + MIM_GAP]
    left_edge = min(s for s, _ in starts) - 0.6
    right_edge = max(e for _, e in starts) + 0.6
    vss_spine = (snap(left_edge - POWER_SPINE), left_edge)
    vdd_spine = (right_edge, snap(right_edge + POWER_SPINE))

    # stubs of each row, drawn at y 0 and moved once the channels are known
    probe = gdstk.Cell("probe")
    row_stubs = []
    for row, (start, _) in zip(rows, starts):
        stubs, _ = draw_memory_row(probe, row, start, 0, rails[row.kind], vss_spine[0], vdd_spine[1])
        row_stubs.append(stubs)

    # spines: nets reaching two channels, ports and capacitor plates
    channels_of = {}
    for index, stubs in enumerate(row_stubs):
        for x, net, _ in stubs:
            channels_of.setdefault(net, set()).add(index)
    spined = [net for net in channels_of
              if len(channels_of[net]) > 1 or net in PORTS or net in CAP_SIDE]

    # Sides balanced by count, analog nets weighing double for their wider pitch
    def mean_x(net):
        xs = [x for stubs in row_stubs for x, name, _ in stubs if name == net]
        return sum(xs) / len(xs)

    free = sorted((net for net in spined if net not in CAP_SIDE), key=mean_x)
    weight = {net: 2 if net in ANALOG else 1 for net in free}
    side_of = dict(CAP_SIDE)
    taken = 0
    for net in free:
        side_of[net] = "left" if taken + weight[net] / 2 <= sum(weight.values()) / 2 else "right"
        taken += weight[net]

    # Analog nets run next to the supply spines at double pitch, clocks outside them, and the
    # held gates outside the capacitors, well apart from every switching net.
    spine_x = {}
    shield_x = {}  # a supply spine between a side's two held gates
    for side, sign, inner, plate_edge in (("left", -1, vss_spine[0], columns[0]),
                                          ("right", 1, vdd_spine[1], columns[3] + MIM)):
        nets = sorted((net for net in free if side_of[net] == side),
                      key=lambda n: (n not in ANALOG, ANALOG.index(n) if n in ANALOG else 0, n))
        x = inner + sign * 0.5
        for i, net in enumerate(nets):
            if i:
                wide = net in ANALOG or nets[i - 1] in ANALOG
                x += sign * (2 * MEMORY_SPINE_PITCH if wide else MEMORY_SPINE_PITCH)
            spine_x[net] = snap(x)
        held = [net for net in ("outgate", "siggate", "outgateb", "siggateb") if CAP_SIDE[net] == side]
        first = min(x - 2.0, plate_edge - 1.8) if side == "left" else max(x + 2.0, plate_edge + 1.8)
        for i, net in enumerate(held):
            spine_x[net] = snap(first + sign * i * 1.5)
        shield_x[side] = snap(first + sign * 0.75)

    # tracks of each channel
    tracks = []
    for stubs in row_stubs:
        spans = {}
        for x, net, _ in stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        intervals = []
        for net, (low, high) in spans.items():
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
            intervals.append((snap(low - 0.16), snap(high + 0.16), net))
        track_of, count = pack_tracks(intervals, quiet=set(ANALOG) - {"cds"}, lowest={"cds"}, held=CAP_SIDE,
                                      order=ANALOG)
        tracks.append((track_of, count, {net: (x0, x1) for x0, x1, net in intervals}))

    # heights: rows 0 and 1 under the output capacitors, 2 and 3 under the signal capacitors
    heights = []
    for row in rows:
        highest = max(stack.width for stack in row.stacks)
        heights.append(highest + 0.51)
    bottoms = [0.0] * 4
    track_y = [None] * 4
    for index in range(4):
        if index > 0:
            _, count, _ = tracks[index - 1]
            last = track_y[index - 1][-1] if count else bottoms[index - 1] + heights[index - 1]
            bottoms[index] = snap(last + 0.16 + 0.3 + TAP_GAP + TAP_HEIGHT)
        first = bottoms[index] + heights[index] + 0.5
        track_y[index] = [snap(first + k * MEMORY_TRACK_PITCH) for k in range(tracks[index][1])]
    output_base = -TAP_GAP - TAP_HEIGHT - 1.0
    signal_base = output_base + 2 * MIM + MIM_GAP + GROUP_GAP
    lift = max(0.0, signal_base + 1.5 - (bottoms[3] - TAP_GAP - TAP_HEIGHT))
    for index in (2, 3):
        bottoms[index] = snap(bottoms[index] + lift)
        track_y[index] = [snap(y + lift) for y in track_y[index]]

    # ROWS
    extents = []
    for index, row in enumerate(rows):
        stubs, extent = draw_memory_row(cell, row, starts[index][0], bottoms[index], rails[row.kind],
                                 vss_spine[0], vdd_spine[1])
        extents.append(extent)
        track_of, count, spans = tracks[index]
        for x, net, y in stubs:
            yt = track_y[index][track_of[net]]
            rectangle(cell, "met1", x - STUB / 2, y, x + STUB / 2, yt + 0.16)
            rectangle(cell, "via", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
        for net, (x0, x1) in spans.items():
            yt = track_y[index][track_of[net]]
            rectangle(cell, "met2", x0, yt - MEMORY_TRACK / 2, x1, yt + MEMORY_TRACK / 2)
            if net in spine_x:
                x = spine_x[net]
                rectangle(cell, "via", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)

    # SPINES
    reach = {}
    for index, (track_of, count, spans) in enumerate(tracks):
        for net in track_of:
            if net in spine_x:
                yt = track_y[index][track_of[net]]
                low, high = reach.get(net, (yt, yt))
                reach[net] = (min(low, yt), max(high, yt))

    # capacitor plates drop onto their spines beside the storage rows
    output_row, signal_row = extents[0], extents[3]
    landing = {
        "outgate": output_row[2] + 1.6,
        "outgateb": output_row[2] + 1.6,
        "siggate": signal_row[3] - 1.6,
        "siggateb": signal_row[3] - 1.6,
    }
    for net, y in landing.items():
        low, high = reach[net]
        reach[net] = (min(low, y - 0.6), max(high, y + 0.6))

    for net, x in spine_x.items():
        low, high = reach[net]
        rectangle(cell, "met1", x - STUB / 2, low - 0.16, x + STUB / 2, high + 0.16)
    bottom_edge = extents[0][2] - 1.2
    top_edge = track_y[3][-1] + 1.0
    rectangle(cell, "met1", vss_spine[0], bottom_edge, vss_spine[1], top_edge)
    rectangle(cell, "met1", vdd_spine[0], bottom_edge, vdd_spine[1], top_edge)

    # SHIELDS
    # The output gate is sampled while the signal gate holds, and moves by the last line's signal,
    # so every length where their wires run side by side has a supply between them: a met1 spine
    # between the spines, and a met2 track on the middle free track between their tracks, which
    # also ties the spine to the side's supply spine. Without them 4 fF joined each pair, and a
    # dark line after a full-scale one read 0.25% of full scale high.
    for side, pair, supply in (("left", ("outgate", "siggate"), vss_spine),
                               ("right", ("outgateb", "siggateb"), vdd_spine)):
        x = shield_x[side]
        supply_x = (supply[0] + supply[1]) / 2
        ties = []
        for index, (track_of, count, spans) in enumerate(tracks):
            if not all(net in track_of for net in pair):
                continue
            low, high = sorted(track_of[net] for net in pair)
            middle = (low + high) // 2
            if high - low < 2 or (high - low) % 2 or middle in track_of.values():
                raise ValueError(f"no free middle track between {pair} in channel {index}")
            y = track_y[index][middle]
            ends = [x, supply_x] + [end for net in pair for end in spans[net]]
            rectangle(cell, "met2", min(ends) if side == "right" else x - 0.16, y - MEMORY_TRACK / 2,
                      max(ends) if side == "left" else x + 0.16, y + MEMORY_TRACK / 2)
            for via_x in (x, supply_x):
                rectangle(cell, "via", via_x - 0.075, y - 0.075, via_x + 0.075, y + 0.075)
            ties.append(y)
        if not ties:
            raise ValueError(f"the {side} shield reaches no channel")
        low = max(reach[net][0] for net in pair)
        high = min(reach[net][1] for net in pair)
        low, high = min(low, *ties) - 0.5, max(high, *ties) + 0.5
        rectangle(cell, "met1", x - STUB / 2, low, x + STUB / 2, high)

    # CAPACITORS
    # Output plates on the lower two rows, three a side with the outer lower corners empty; signal
    # plates on the upper two, four a side. Each half's units sit mirrored about the axis.
    output_units = {
        "outgate": [(columns[1], output_base), (columns[0], output_base + MIM + MIM_GAP),
                    (columns[1], output_base + MIM + MIM_GAP)],
        "outgateb": [(columns[2], output_base), (columns[2], output_base + MIM + MIM_GAP),
                     (columns[3], output_base + MIM + MIM_GAP)],
    }
    signal_units = {
        "siggate": [(columns[c], signal_base + r * (MIM + MIM_GAP)) for c in (0, 1) for r in (0, 1)],
        "siggateb": [(columns[c], signal_base + r * (MIM + MIM_GAP)) for c in (2, 3) for r in (0, 1)],
    }
    mim_group(cell, output_units)
    mim_group(cell, signal_units)
    # A vss strip on met4 between the groups' top plates, on vias to the output group's bottom
    # plate grown into the gap, shields each signal plate from the output plate below it.
    top = output_base + 2 * MIM + MIM_GAP
    left, right = columns[0] - 0.2, columns[3] + MIM + 0.2
    # The grown plate keeps 1.4 from the signal capm (capm.11).
    rectangle(cell, "met3", left, top + 0.2, right, top + 1.0)
    rectangle(cell, "met4", left, top + 0.5, right, top + 1.6)
    cuts(cell, "via3", left + 0.2, top + 0.6, right - 0.2, top + 1.0)

    # top plates to their spines
    for net, y in landing.items():
        x = spine_x[net]
        via_stack(cell, x - 0.2, y - 0.5, x + 0.2, y + 0.5, "met1", "met4")
        units = output_units.get(net) or signal_units[net]
        if CAP_SIDE[net] == "left":
            edge = min(ux for ux, uy in units if uy <= y <= uy + MIM)
            rectangle(cell, "met4", x - 0.2, y - 0.5, edge + 1.0, y + 0.5)
        else:
            edge = max(ux for ux, uy in units if uy <= y <= uy + MIM) + MIM
            rectangle(cell, "met4", edge - 1.0, y - 0.5, x + 0.2, y + 0.5)

    # bottom plates to the supply spines
    tab = output_row[2] + 4.0
    rectangle(cell, "met3", vss_spine[0], tab - 0.5, columns[1] - 0.1, tab + 0.5)
    via_stack(cell, vss_spine[0], tab - 0.5, vss_spine[1], tab + 0.5, "met1", "met3")
    # The vdd spine runs under the capacitors, where via2 may not sit: the plate comes out
    # beyond its capacitors and returns on met2.
    tab = signal_row[3] - 5.0
    capm_edge = columns[3] + MIM
    rectangle(cell, "met3", capm_edge, tab - 0.5, capm_edge + 1.2, tab + 0.5)
    via_stack(cell, capm_edge + 0.5, tab - 0.5, capm_edge + 1.2, tab + 0.5, "met2", "met3")
    rectangle(cell, "met2", vdd_spine[0], tab - 0.5, capm_edge + 1.2, tab + 0.5)
    via_stack(cell, vdd_spine[0], tab - 0.5, vdd_spine[1], tab + 0.5, "met1", "met2")

    # LABELS
    for net in PORTS + PROBED:
        if net == "vss":
            pin(cell, net, "met1", vss_spine[0], bottom_edge, vss_spine[1], bottom_edge + 1.0)
        elif net == "vdd":
            pin(cell, net, "met1", vdd_spine[0], bottom_edge, vdd_spine[1], bottom_edge + 1.0)
        else:
            x = spine_x[net]
            low, _ = reach[net]
            pin(cell, net, "met1", x - STUB / 2, low - 0.16, x + STUB / 2, low + 0.16)
    return cell


BLOCKS = {"pixel": draw_pixel, "vsd_amp": draw_vsd_amp, "mirror": draw_mirror, "cds_memory": draw_cds_memory}


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in BLOCKS.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw())
        library.write_gds(folder / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
