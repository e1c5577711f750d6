# OTA core layout
import argparse
import math
import pathlib

import gdstk

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES, MET3_LABEL = (86, 20), (66, 13), (70, 5)

PORTS = ["inp", "inn", "outp", "outn", "cmfb", "vcmi", "vocm", "vcbias", "vdd", "vss"]

# name stems of the two halves
MIRRORED = [("foldp", "foldn"), ("srcp", "srcn"), ("outp", "outn"), ("inp", "inn"), ("sap", "san"), ("sbp", "sbn"),
            ("xcnp.", "xcnn."), ("xcpp.", "xcpn.")]

# Run each output track between the supplies, at the bottom of the channel. Beside a bias line such as vcas_n,
# which has no decoupling, the common mode of the outputs would feed back into both mrgc_p.
SHIELDED = ["vdd", "outp", "outn", "vss"]

# Every stub of the row below the channel lies on a multiple of STEP, every stub of the row above on an odd
# multiple of STEP/2, so stubs of the two rows never meet in the channel.
STEP = 1.2
TRACK = 0.8
SD = 0.36
GAP = 2.0

# device sizes: total width, length, drawn fingers (MOS); w, l (MIM); w, l, count (poly resistor chains)
SIZE = {
    "ota_core/xmtail": (480, 1, 60),
    "ota_core/xminp": (216, 0.5, 16),
    "ota_core/xminn": (216, 0.5, 16),
    "ota_core/xm1ap": (96, 0.75, 16),
    "ota_core/xm1bp": (96, 0.75, 16),
    "ota_core/xm1an": (96, 0.75, 16),
    "ota_core/xm1bn": (96, 0.75, 16),
    "ota_core/xr1ap": (2.85, 3, 1),
    "ota_core/xr1bp": (2.85, 3, 1),
    "ota_core/xr1an": (2.85, 3, 1),
    "ota_core/xr1bn": (2.85, 3, 1),
    "ota_core/xm2p": (768, 2, 64),
    "ota_core/xm2n": (768, 2, 64),
    "mrgc_n/xm0": (24, 0.5, 8),
    "mrgc_n/xmbt": (32, 1, 4),
    "mrgc_n/xm2": (8, 1, 2),
    "mrgc_n/xm2r": (8, 1, 2),
    "mrgc_n/xmld": (6, 3, 4),
    "mrgc_n/xmlo": (6, 3, 4),
    "mrgc_n/xcc": (12, 12),
    "mrgc_n/xm3": (5, 0.35, 2),
    "mrgc_n/xmic": (16, 0.45, 4),
    "mrgc_n/xmib": (32, 1, 4),
    "mrgc_p/xm0": (48, 0.75, 8),
    "mrgc_p/xmbt": (8, 2, 4),
    "mrgc_p/xm2": (8, 1, 4),
    "mrgc_p/xm2r": (8, 1, 4),
    "mrgc_p/xmld": (32, 2, 8),
    "mrgc_p/xmlo": (32, 2, 8),
    "mrgc_p/xcc": (12, 12),
    "mrgc_p/xm3": (32, 0.5, 8),
    "mrgc_p/xmic": (4.5, 0.15, 1),
    "mrgc_p/xmib": (20, 2, 10),
    "bias_gen/xmpa": (64, 1, 8),
    "bias_gen/xmpb": (64, 1, 8),
    "bias_gen/xmn1": (40, 1, 8),
    "bias_gen/xmn2": (160, 1, 32),
    "bias_gen/xrdeg": (2.85, 21.7, 1),
    "bias_gen/xmsup": (0.42, 20, 1),
    "bias_gen/xmsun": (10, 1, 2),
    "bias_gen/xmsuk": (1, 1, 1),
    "bias_gen/xmncb": (160, 1, 32),
    "bias_gen/xrcb": (2.85, 21.7, 1),
    "bias_gen/xmpcb": (480, 1, 60),
    "bias_gen/xmpc": (426, 1, 60),
    "bias_gen/xmnc": (23.52, 0.75, 4),
    "bias_gen/xrnc": (2.85, 16.42, 1),
    "bias_gen/xmpd": (109.8, 1, 15),
    "bias_gen/xmnd": (8.2, 2, 4),
    "bias_gen/xmfn": (13, 2, 2),
    "bias_gen/xmfs": (2, 2, 1),
    "bias_gen/xmnsb": (40, 1, 8),
    "bias_gen/xmpsb": (192, 2, 16),
    "bias_gen/xmpcn": (16, 1, 2),
    "bias_gen/xrcn": (0.69, 97, 1),
    "bias_gen/xmncd": (4, 0.5, 1),
    "bias_gen/xmncp": (8, 2, 4),
    "bias_gen/xrcp": (0.69, 97, 1),
    "bias_gen/xmpcd": (9, 0.45, 2),
    "bias_gen/xmpt": (4, 1, 1),
    "bias_gen/xmpr": (3.7, 0.5, 1),
    "bias_gen/xmnr": (2, 2, 1),
    "bias_gen/xrt": (0.69, 28, 11),
    "bias_gen/xrl": (0.69, 84, 34),
    "bias_gen/xcvcmi": (30, 30),
    "bias_gen/xcvocm": (22, 22),
    "bias_gen/xcvcb": (15, 15),
    "bias_gen/xcvbp": (15, 15),
    "bias_gen/xcvrn": (10, 10),
    "bias_gen/xcvrp": (10, 10),
}


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


class Shapes:
    """Rectangles and stub pins of one device in its own coordinates."""

    def __init__(self):
        self.rects, self.pins = [], []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, net, x, y):
        self.pins.append((net, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with as many centred cuts as fit."""
        columns = max(1, math.floor((x1 - x0 + space) / (size + space)))
        rows = max(1, math.floor((y1 - y0 + space) / (size + space)))
        left = grid((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = grid((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space

    def via1(self, x, y):
        self.box(MET1, x, y, 0.32, 0.32)
        self.box(VIA1, x, y, 0.15, 0.15)

    def poly_contact(self, x, y):
        self.box(POLY, x, y, 0.5, 0.5)
        self.box(NPC, x, y, 0.6, 0.6)
        self.box(LICON, x, y, 0.17, 0.17)
        self.box(LI, x, y, 0.33, 0.33)
        self.box(MCON, x, y, 0.17, 0.17)
        self.via1(x, y)

    def bbox(self):
        return (min(r[1] for r in self.rects), min(r[2] for r in self.rects),
                max(r[3] for r in self.rects), max(r[4] for r in self.rects))


def tap_column(shapes, x, y0, y1, kind):
    """A vertical tap strip with its contacts and its implant."""
    shapes.rect(TAP, x - 0.2, y0, x + 0.2, y1)
    _, low, _, high = shapes.cuts(LICON, x - 0.085, y0 + 0.12, x + 0.085, y1 - 0.12, 0.17, 0.17)
    shapes.rect(LI, x - 0.1, low - 0.08, x + 0.1, high + 0.08)
    _, low, _, high = shapes.cuts(MCON, x - 0.085, low, x + 0.085, high, 0.17, 0.19)
    shapes.rect(MET1, x - 0.16, y0, x + 0.16, y1)
    shapes.rect(NSDM if kind == "n" else PSDM, x - 0.325, y0 - 0.125, x + 0.325, y1 + 0.125)


def tap_row(shapes, x0, x1, y, kind):
    """A horizontal tap strip, so that no diffusion of a long array is far from a tap."""
    shapes.rect(TAP, x0, y - 0.2, x1, y + 0.2)
    low, _, high, _ = shapes.cuts(LICON, x0 + 0.4, y - 0.085, x1 - 0.4, y + 0.085, 0.17, 0.17)
    shapes.rect(LI, low - 0.08, y - 0.1, high + 0.08, y + 0.1)
    low, _, high, _ = shapes.cuts(MCON, low, y - 0.085, high, y + 0.085, 0.17, 0.19)
    shapes.rect(MET1, x0, y - 0.16, x1, y + 0.16)
    shapes.rect(NSDM if kind == "n" else PSDM, x0 - 0.325, y - 0.325, x1 + 0.325, y + 0.325)


def tap_ring(shapes, x0, y0, x1, y1, kind, net, pin_x):
    """A closed tap ring centred on the box edges, pinned on its top side."""
    for a, b, c, d in ((x0, y0, x0, y1), (x1, y0, x1, y1)):
        tap_column(shapes, a, b - 0.2, d + 0.2, kind)
    for y in (y0, y1):
        tap_row(shapes, x0, x1, y, kind)
    shapes.via1(pin_x, y1)
    shapes.pin(net, pin_x, y1)


def mos(kind, lvt, length, width, fingers, devices, body, below, above, right=(), bare=(), enclosure="strip"):
    """MOS array of one or two devices on one diffusion.

    devices maps A and B to (drain, gate, source), and fingers holds one letter a gate: A or B for the devices,
    d for a dummy tied to the stripe beside it. below and above name the bars on each side of the diffusion,
    nearest first, from source, source A, source B, drain A, drain B, gate A and gate B; stripes of one net
    share one bar. Each bar ends in a pin beyond the array, on the left unless it is named in right, and the
    lowest bar of each end lies farthest out, so stubs rising from the pins never cross a bar. The stripes of
    the drains named in bare stay on li as far as their bar."""
    # A tap strip along the bottom must lie within 15 um of all the diffusion (LU.3), so strip-tapped fingers
    # stay at 12 um or less.
    assert enclosure != "strip" or width <= 12, width
    shapes = Shapes()
    pitch = length + SD
    total = len(fingers) * pitch + SD
    nets = {"source": devices["A"][2]}
    for letter, (drain, gate, source) in devices.items():
        nets.update({"drain " + letter: drain, "gate " + letter: gate, "source " + letter: source})

    # set the bars, stripe bars nearest, the nearer of two on met2 so that the farther one's stripes pass under it
    bars = {}
    for side, roles in ((-1, below), (1, above)):
        stripes = [role for role in roles if not role.startswith("gate")]
        for role in roles:
            if role.startswith("gate"):
                layer, offset = POLY, 0.65 + 0.5 * len(stripes)
            else:
                index = stripes.index(role)
                layer, offset = (MET2 if index == 0 and len(stripes) == 2 else MET1), 0.45 + 0.6 * index
            edge = width if side > 0 else 0
            bars[role] = (layer, side, edge + side * offset, edge + side * (offset + 0.3))
    stripe_bar = {nets[role]: role for role in bars if not role.startswith("gate")}
    bare = {nets[role] for role in bare}

    # order the stripe nets, each finger between its own source and drain
    stripes = None
    first = devices[fingers.strip("d")[0]]
    for start in (first[2], first[0]):
        stripes = [start]
        for finger in fingers:
            if finger == "d":
                stripes.append(stripes[-1])
                continue
            drain, _, source = devices[finger]
            if stripes[-1] not in (drain, source):
                stripes = None
                break
            stripes.append(source if stripes[-1] == drain else drain)
        if stripes:
            break
    assert stripes, fingers

    # draw diffusion and stripes
    shapes.rect(DIFF, 0, 0, total, width)
    for i, net in enumerate(stripes):
        x = i * pitch + SD / 2
        _, low, _, high = shapes.cuts(LICON, x - 0.085, 0.07, x + 0.085, width - 0.07, 0.17, 0.17)
        layer, side, near, far = bars[stripe_bar[net]]
        if net in bare:
            # Keep a high-impedance drain off met1 along the finger, where it would face the source stripes.
            assert layer == MET1, net
            y = (near + far) / 2
            shapes.rect(LI, x - 0.1, min(low - 0.08, y - 0.085), x + 0.1, max(high + 0.08, y + 0.085))
            shapes.box(MCON, x, y, 0.17, 0.17)
            continue
        shapes.rect(LI, x - 0.1, low - 0.08, x + 0.1, high + 0.08)
        _, low, _, high = shapes.cuts(MCON, x - 0.085, low, x + 0.085, high, 0.17, 0.19)
        end = far if layer == MET1 else near + side * 0.35
        shapes.rect(MET1, x - 0.13, min(low - 0.06, end), x + 0.13, max(high + 0.06, end))
        if layer == MET2:
            shapes.box(VIA1, x, near + side * 0.15, 0.15, 0.15)

    # draw the gates, each dummy with a contact head under the bar of its stripes
    for k, finger in enumerate(fingers):
        x0 = k * pitch + SD
        if finger == "d":
            layer, side, near, _ = bars[stripe_bar[stripes[k]]]
            assert abs(near - (width if side > 0 else 0)) < 0.5, "the bar of a dummy's stripes must be nearest"
            x, y = x0 + length / 2, near + side * 0.15
            shapes.rect(POLY, x0, y + side * 0.2, x0 + length, width + 0.13 if side < 0 else -0.13)
            shapes.box(POLY, x, y, max(length, 0.27), 0.4)
            shapes.box(NPC, x, y, max(length, 0.27) + 0.2, 0.5)
            shapes.box(LICON, x, y, 0.17, 0.17)
            shapes.box(LI, x, y, 0.2, 0.4)
            shapes.box(MCON, x, y, 0.17, 0.17)
            if layer == MET2:
                shapes.box(MET1, x, y, 0.26, 0.4)
                shapes.box(VIA1, x, y, 0.15, 0.15)
        else:
            _, side, _, far = bars["gate " + finger]
            shapes.rect(POLY, x0, far, x0 + length, width + 0.13 if side < 0 else -0.13)

    # run the bars out to their pins
    ends = {"left": [], "right": []}
    for role in sorted(bars, key=lambda role: min(bars[role][2:])):
        ends["right" if role in right else "left"].append(role)
    edge = STEP * math.ceil(total / STEP)
    for end, roles in ends.items():
        for j, role in enumerate(roles):
            layer, _, near, far = bars[role]
            y0, y1 = sorted((near, far))
            if end == "left":
                x = -STEP * (len(roles) - j)
                shapes.rect(layer, x, y0, total, y1)
            else:
                x = edge + STEP * (len(roles) - j)
                shapes.rect(layer, 0, y0, x, y1)
            if layer == POLY:
                shapes.poly_contact(x, (y0 + y1) / 2)
            elif layer == MET1:
                shapes.via1(x, (y0 + y1) / 2)
            shapes.pin(nets[role], x, (y0 + y1) / 2)

    # tie the body
    x_tap = -STEP * (len(ends["left"]) + 1)
    x_end = edge + STEP * (len(ends["right"]) + 1) if ends["right"] else total + 1.0
    bottom = min(min(bar[2:]) for bar in bars.values()) - 0.8
    top = max(max(bar[2:]) for bar in bars.values())
    tie = "n" if kind == "p" else "p"
    if enclosure == "strip":
        tap_column(shapes, x_tap, bottom - 0.2, top + 0.6, tie)
        tap_row(shapes, x_tap, total + 0.2, bottom, tie)
        shapes.via1(x_tap, top + 0.44)
        shapes.pin(body, x_tap, top + 0.44)
        outline = (x_tap - 0.2, bottom - 0.2, x_end - 0.8, top + 0.6)
    else:
        tap_ring(shapes, x_tap, bottom, x_end, top + 0.8, tie, body, x_tap)
        outline = (x_tap - 0.2, bottom - 0.2, x_end + 0.2, top + 1.0)

    # add implants and wells
    shapes.rect(PSDM if kind == "p" else NSDM, -0.125, -0.125, total + 0.125, width + 0.125)
    if lvt:
        shapes.rect(LVTN, -0.2, -0.2, total + 0.2, width + 0.2)
    if kind == "p":
        shapes.rect(NWELL, outline[0] - 0.3, outline[1] - 0.3, outline[2] + 0.3, outline[3] + 0.3)
    if enclosure == "isolated":
        # Put the well ring on the deep n-well edge: 0.4 out, 1.03 in.
        x0, y0, x1, y1 = outline[0] - 0.6, outline[1] - 0.6, outline[2] + 0.6, outline[3] + 0.6
        shapes.rect(DNWELL, x0 - 1.1, y0 - 1.1, x1 + 1.1, y1 + 1.1)
        for a, b, c, d in ((x0 - 1.55, y0 - 1.55, x0, y1 + 1.55), (x1, y0 - 1.55, x1 + 1.55, y1 + 1.55),
                           (x0, y0 - 1.55, x1, y0), (x0, y1, x1, y1 + 1.55)):
            shapes.rect(NWELL, a, b, c, d)
        middle = 0.775
        tap_ring(shapes, x0 - middle, y0 - middle, x1 + middle, y1 + middle, "n", "vdd", x_tap - STEP)
    return shapes


def pair_fingers(count):
    """Common-centroid order of two devices, dummies at the ends.

    Four fingers or more a device go in units of two fingers that share a stripe, two fingers as ABBA."""
    if count == 2:
        return "dABBAd"
    assert count % 4 == 0, count
    return "d" + "AABBBBAA" * (count // 4) + "d"


def device(name, kind, lvt, nets, body, enclosure="strip", below=("source", "gate A"), above=("drain A",)):
    """One device alone; nets are drain, gate, source."""
    width, length, count = SIZE[name]
    return mos(kind, lvt, length, width / count, "A" * count, {"A": nets}, body, below, above,
               enclosure=enclosure)


def pair(first, second, kind, lvt, source, body, enclosure="strip", dummies=True, below=("source", "gate A"),
         above=("drain B", "drain A", "gate B"), right=(), bare=()):
    """Two matched devices in common centroid; first and second are (name, drain, gate), and source is their
    shared net or a tuple of one net each."""
    width, length, count = SIZE[first[0]]
    assert SIZE[second[0]] == SIZE[first[0]], (first, second)
    fingers = pair_fingers(count)
    if not dummies:
        fingers = fingers[1:-1]
    sources = source if isinstance(source, tuple) else (source, source)
    devices = {"A": (*first[1:], sources[0]), "B": (*second[1:], sources[1])}
    return mos(kind, lvt, length, width / count, fingers, devices, body, below, above, right, bare, enclosure)


def mim(name, top, bottom):
    """cap_mim_m3_1 with its met3 plate on the bottom net and its capm on the top net."""
    width, length = SIZE[name]
    shapes = Shapes()
    shapes.rect(CAPM, 0, 0, width, length)
    shapes.rect(MET3, -0.2, -0.2, width + 0.2, length + 0.2)

    # pin the bottom plate
    shapes.rect(MET3, STEP - 0.3, length, STEP + 0.3, length + 3.0)
    shapes.box(VIA2, STEP, length + 2.7, 0.2, 0.2)
    shapes.pin(bottom, STEP, length + 2.7)

    # bring the top plate out through met4 to a met3 island
    x = STEP * max(2, math.floor((width - 0.6) / STEP))
    shapes.cuts(VIA3, 0.4, length - 0.6, width - 0.4, length - 0.4, 0.2, 0.2)
    shapes.rect(MET4, 0.3, length - 0.75, width - 0.3, length - 0.25)
    shapes.rect(MET4, x - 0.3, length - 0.75, x + 0.3, length + 3.2)
    shapes.rect(MET3, x - 0.35, length + 2.0, x + 0.35, length + 3.2)
    shapes.box(VIA3, x, length + 2.9, 0.2, 0.2)
    shapes.box(VIA2, x, length + 2.3, 0.2, 0.2)
    shapes.pin(top, x, length + 2.3)
    return shapes


def resistors(name, taps, fold=1):
    """A series chain of res_high_po, side by side and joined at alternate ends; taps maps node to net.

    fold draws each resistor of the chain as that many equal pieces in series, so a long one keeps to the
    height of the others; the nodes of taps count the pieces."""
    width, length, count = SIZE[name]
    count, length = count * fold, length / fold
    head = 2.2
    height = 2 * head + length
    shapes = Shapes()
    pitch = 2 * STEP * math.ceil((width + 0.9) / (2 * STEP))
    columns = [pitch * i for i in range(count)]
    for x in columns:
        shapes.rect(POLY, x - width / 2, 0, x + width / 2, height)
        shapes.rect(POLYRES, x - width / 2, head, x + width / 2, head + length)
        contacts = max(1, math.floor((width - 0.16 + 0.52) / 0.71))
        for y in (head / 2, height - head / 2):
            for i in range(contacts):
                shapes.box(LICON, x + 0.71 * (i - (contacts - 1) / 2), y, 0.19, 2.0)
            shapes.box(LI, x, y, 0.71 * (contacts - 1) + 0.35, 2.16)
    for layer, margin in ((RPM, 0.3), (PSDM, 0.3), (NPC, 0.1)):
        shapes.rect(layer, -width / 2 - margin, -margin, columns[-1] + width / 2 + margin, height + margin)

    # join and pin the nodes (node k lies between resistors k-1 and k, odd nodes at the top)
    for node in range(count + 1):
        at_top = node % 2 == 1
        y = height - head / 2 if at_top else head / 2
        if 0 < node < count:
            shapes.rect(LI, columns[node - 1], y - 1.08, columns[node], y + 1.08)
        if node not in taps:
            continue
        if at_top:
            x = columns[min(node, count - 1)]
        else:
            x = columns[max(node - 1, 0)] + STEP
            shapes.rect(LI, x - STEP, y - 1.08, x + 0.175, y + 1.08)
        shapes.box(MCON, x, y, 0.17, 0.17)
        shapes.via1(x, y)
        shapes.pin(taps[node], x, y)
    return shapes


def mrgc_n_parts(prefix, d, s, vref, vbias, vcas):
    """The parts of one mrgc_n by instance name."""
    u, c, t, m, y = (f"{prefix}.{net}" for net in "uctmy")
    return {
        "xm0": device("mrgc_n/xm0", "n", True, (d, u, s), "vss"),
        "xm3": device("mrgc_n/xm3", "p", True, (s, t, u), u),
        "xm2": pair(("mrgc_n/xm2", t, s), ("mrgc_n/xm2r", m, vref), "p", False, c, "vdd",
                    below=("drain A", "gate A"), above=("source", "drain B", "gate B")),
        "xmbt": device("mrgc_n/xmbt", "p", True, (c, vbias, "vdd"), "vdd"),
        "xmic": device("mrgc_n/xmic", "p", True, (u, vcas, y), "vdd"),
        "xmib": device("mrgc_n/xmib", "p", True, (y, vbias, "vdd"), "vdd"),
        "xmld": pair(("mrgc_n/xmld", m, m), ("mrgc_n/xmlo", t, m), "n", True, "vss", "vss"),
        "xcc": mim("mrgc_n/xcc", t, "vss"),
    }


def mrgc_p_parts(prefix, d, s, vref, vbias, vcas):
    """The parts of one mrgc_p by instance name."""
    u, c, t, m, y = (f"{prefix}.{net}" for net in "uctmy")
    return {
        "xm0": device("mrgc_p/xm0", "p", True, (d, u, s), "vdd"),
        "xm3": device("mrgc_p/xm3", "n", True, (s, t, u), u, enclosure="isolated"),
        "xm2": pair(("mrgc_p/xm2", t, s), ("mrgc_p/xm2r", m, vref), "n", False, c, "vss"),
        "xmbt": device("mrgc_p/xmbt", "n", False, (c, vbias, "vss"), "vss"),
        "xmic": device("mrgc_p/xmic", "n", False, (u, vcas, y), "vss"),
        "xmib": device("mrgc_p/xmib", "n", False, (y, vbias, "vss"), "vss"),
        "xmld": pair(("mrgc_p/xmld", m, m), ("mrgc_p/xmlo", t, m), "p", True, "vdd", "vdd"),
        "xcc": mim("mrgc_p/xcc", t, "vdd"),
    }


def half(side):
    """The groups of one half, each as (above, below) from the centre outwards: the fold node's parts, then the
    source node's."""
    fold, source, out = f"fold{side}", f"src{side}", f"out{side}"
    cascode = mrgc_n_parts(f"xcn{side}", out, fold, "vref_n", "vbp", "vcas_p")

    # Lead each sink's own source out at the far end of the array, where its resistor stands.
    sinks = pair((f"ota_core/xm1a{side}", fold, "vcbias"), (f"ota_core/xm1b{side}", fold, "cmfb"), "n", False,
                 (f"sa{side}", f"sb{side}"), "vss", below=("drain A", "gate A"),
                 above=("source A", "source B", "gate B"), right=("source A", "source B"), bare=("drain A",))
    degeneration = [resistors(f"ota_core/xr1{letter}{side}", {0: "vss", 1: f"s{letter}{side}"}) for letter in "ab"]
    follower = mrgc_p_parts(f"xcp{side}", out, source, "vref_p", "vbn", "vcas_n")
    current = device(f"ota_core/xm2{side}", "p", True, (source, "vbs", "vdd"), "vdd")
    fold_above = [cascode["xm0"], sinks, *degeneration, cascode["xmbt"], cascode["xcc"]]
    fold_below = [cascode[name] for name in ("xm3", "xm2", "xmic", "xmib", "xmld")]
    source_above = [current, follower["xcc"]]

    # Put the NMOS booster pair between the cascode and the follower, whose deep n-well must keep 4.5 um from
    # the cascode's n-well (nwell.7).
    source_below = [follower[name] for name in ("xm0", "xm2", "xm3", "xmbt", "xmic", "xmib", "xmld")]
    return [(fold_above, fold_below), (source_above, source_below)]


def floorplan():
    """The resistors that span both rows, then the centre items, the groups, the left end and the right end,
    each as (above, below).

    The drains of the input pair leave its array on opposite sides, so that each fold node stays in its own
    half; the groups of the two halves are mirror images."""
    core, deg, kick, tailr = "xbias.core", "xbias.deg", "xbias.kick", "xbias.tailr"
    diode_n, diode_p = "xbias.cnd", "xbias.cpd"
    feed, feed_deg, replica = "xbias.vbc", "xbias.degc", "xbias.scb"
    span = [
        resistors("bias_gen/xrl", {0: "vss", 17: "vocm", 29: "vref_p", 34: "vdd"}),
        resistors("bias_gen/xrcn", {0: "vcas_n", 2: diode_n}, fold=2),
        resistors("bias_gen/xrcp", {0: "vcas_p", 2: diode_p}, fold=2),
    ]
    bias_above = [
        device("bias_gen/xmn1", "n", True, (core, core, "vss"), "vss"),
        device("bias_gen/xmn2", "n", True, ("vbp", core, deg), "vss"),
        device("bias_gen/xmsun", "n", True, (kick, core, "vss"), "vss"),
        device("bias_gen/xmsuk", "n", False, ("vbp", kick, "vss"), "vss"),
        device("bias_gen/xmncb", "n", True, (feed, core, feed_deg), "vss"),
        device("bias_gen/xmnc", "n", False, ("vcbias", "vcbias", replica), "vss"),
        device("bias_gen/xmnd", "n", False, ("vbn", "vbn", "vss"), "vss"),
        device("bias_gen/xmfn", "n", True, ("vdd", "vcbias", "vref_n"), "vss"),
        device("bias_gen/xmfs", "n", False, ("vref_n", "vbn", "vss"), "vss"),
        device("bias_gen/xmnr", "n", False, ("vcmi", "vbn", "vss"), "vss"),
        device("bias_gen/xmncd", "n", False, (diode_n, diode_n, "vss"), "vss"),
        device("bias_gen/xmncp", "n", False, ("vcas_p", "vbn", "vss"), "vss"),
        device("bias_gen/xmnsb", "n", True, ("vbs", core, "vss"), "vss"),
        device("bias_gen/xmsup", "p", True, (kick, "vss", "vdd"), "vdd"),
        resistors("bias_gen/xrdeg", {0: deg, 1: "vss"}),
        resistors("bias_gen/xrcb", {0: feed_deg, 1: "vss"}),
        resistors("bias_gen/xrnc", {0: replica, 1: "vss"}),
    ]
    bias_below = [
        resistors("bias_gen/xrt", {0: "vdd", 5: tailr, 11: "vss"}),
        mim("bias_gen/xcvcmi", "vcmi", "vss"),
        device("bias_gen/xmpa", "p", True, ("vbp", "vbp", "vdd"), "vdd"),
        device("bias_gen/xmpb", "p", True, (core, "vbp", "vdd"), "vdd"),
        device("bias_gen/xmpcb", "p", True, (feed, feed, "vdd"), "vdd"),
        device("bias_gen/xmpc", "p", True, ("vcbias", feed, "vdd"), "vdd"),
        device("bias_gen/xmpd", "p", True, ("vbn", feed, "vdd"), "vdd"),
        device("bias_gen/xmpt", "p", True, (tailr, "vbp", "vdd"), "vdd"),
        device("bias_gen/xmpr", "p", True, ("vcmi", "vcmi", tailr), tailr),
        device("bias_gen/xmpcn", "p", True, ("vcas_n", "vbp", "vdd"), "vdd"),
        device("bias_gen/xmpcd", "p", True, (diode_p, diode_p, "vdd"), "vdd"),
        device("bias_gen/xmpsb", "p", True, ("vbs", "vbs", "vdd"), "vdd"),
    ]
    decoupling_above = [
        mim("bias_gen/xcvcb", "vcbias", "vss"),
        mim("bias_gen/xcvrn", "vref_n", "vss"),
        mim("bias_gen/xcvrp", "vdd", "vref_p"),
    ]
    decoupling_below = [
        mim("bias_gen/xcvbp", "vdd", "vbp"),
        mim("bias_gen/xcvocm", "vocm", "vss"),
    ]
    tail = device("ota_core/xmtail", "p", True, ("tail", "vbp", "vdd"), "vdd")
    inputs = pair(("ota_core/xminp", "foldn", "inp"), ("ota_core/xminn", "foldp", "inn"), "p", True, "tail", "tail",
                  enclosure="ring", below=("drain B", "gate A"), above=("source", "drain A", "gate B"),
                  right=("drain A", "gate A"), bare=("drain A", "drain B"))
    groups = [(list(zip(left[0], right[0])), list(zip(left[1], right[1]))) for left, right in zip(half("p"), half("n"))]
    return span, ([tail], [inputs]), groups, (bias_above, bias_below), (decoupling_above, decoupling_below)


def snap(value, offset, up):
    steps = (value - offset) / STEP
    return grid((math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)) * STEP + offset)


def place_rows(centre, groups, left_end, right_end):
    """Positions (shapes, x origin, x sign) of the row above and the row below the channel.

    Each row has its centre items, then the groups, whose left items face the centre (pins on their right) and
    whose right items are their mirror images; a group starts in both rows at once, beyond the wider end of
    the one before. The left end and the right end follow in each row."""
    rows, extent = ([], []), [0, 0]
    for row, offset in enumerate((STEP / 2, 0)):
        width = sum(s.bbox()[2] - s.bbox()[0] for s in centre[row]) + GAP * (len(centre[row]) - 1)
        cursor = -width / 2
        for shapes in centre[row]:
            origin = snap(cursor - shapes.bbox()[0], offset, True)
            rows[row].append((shapes, origin, 1))
            cursor = origin + shapes.bbox()[2] + GAP
        extent[row] = max(width / 2, cursor - GAP)
    for group in groups:
        start = max(extent) + GAP
        for row, offset in enumerate((STEP / 2, 0)):
            cursor = start
            for left, right in group[row]:
                x0, _, x1, _ = left.bbox()
                origin = snap(x0 - cursor, offset, False)
                rows[row].extend([(left, origin, -1), (right, -origin, 1)])
                cursor = x1 - origin + GAP
            extent[row] = max(extent[row], cursor - GAP)
    for row, offset in enumerate((STEP / 2, 0)):
        cursor = extent[row] + GAP
        for shapes in left_end[row]:
            x0, _, x1, _ = shapes.bbox()
            origin = snap(x0 - cursor, offset, False)
            rows[row].append((shapes, origin, -1))
            cursor = x1 - origin + GAP
        cursor = extent[row] + GAP
        for shapes in right_end[row]:
            x0, _, x1, _ = shapes.bbox()
            origin = snap(cursor - x0, offset, True)
            rows[row].append((shapes, origin, 1))
            cursor = origin + x1 + GAP
    return rows


def mirror(net):
    """The net of the other half that mirrors net, or net itself."""
    for left, right in MIRRORED:
        if net.startswith(left) or net.startswith(right):
            return (right + net[len(left):]) if net.startswith(left) else (left + net[len(right):])
    return net


def emit(cell, shapes, ox, oy, sx, sy):
    for layer, x0, y0, x1, y1 in shapes.rects:
        cell.add(gdstk.rectangle((grid(ox + sx * x0), grid(oy + sy * y0)), (grid(ox + sx * x1), grid(oy + sy * y1)),
                                 layer=layer[0], datatype=layer[1]))
    return [(net, grid(ox + sx * x), grid(oy + sy * y)) for net, x, y in shapes.pins]


def pack(pins):
    """Track heights of a channel whose pins are (net, x, side), side -1 above, 1 below and 0 both.

    Returns each net's reach, its track level from the lowest and the number of levels. The nets of SHIELDED
    take the lowest levels in their order. Other nets with no more pins below than above are packed from the
    top and the rest from the bottom, each on the first level that is free over its distance from the centre
    line, so that a net and its mirror image share a level."""
    reach, distance, lean = {}, {}, {}
    for net, x, side in pins:
        x0, x1 = reach.get(net, (math.inf, -math.inf))
        reach[net] = (min(x0, x), max(x1, x))
        lean[net] = lean.get(net, 0) + side
    for net, (x0, x1) in reach.items():
        reach[net] = (x0 - 0.3, max(x1 + 0.3, x0 + 2.0))
        distance[mirror(net)] = distance[net] = (0 if x0 < 0 < x1 else min(abs(x0), abs(x1)), max(abs(x0), abs(x1)))
    levels = []
    for upper in (False, True):
        free, level = [], {}
        nets = sorted((net for net in reach if (lean[net] <= 0) == upper and net not in SHIELDED),
                      key=lambda net: distance[net])
        if not upper:
            nets = [net for net in SHIELDED if net in reach] + nets
        for net in nets:
            if mirror(net) in level:
                level[net] = level[mirror(net)]
                continue
            x0, x1 = distance[net]
            level[net] = next((i for i, end in enumerate(free) if end + 1.0 < x0), len(free))
            free[level[net]:level[net] + 1] = [x1 + 0.3]
        levels.append((level, len(free)))
    (low, low_count), (high, high_count) = levels
    count = low_count + high_count
    return reach, {**low, **{net: count - 1 - i for net, i in high.items()}}, count


def assemble(name, span, rows, ports):
    """A cell of two rows of devices facing one channel of met3 tracks, with the ports labelled.

    Items of span stand left of both rows, centred on their height, and each of their pins rises or falls to
    the channel. Every net has one track, which reaches only across its own pins."""
    cell = gdstk.Cell(name)
    above, below = rows

    # stand the spanning items left of both rows
    left = min(min(ox + sx * s.bbox()[0], ox + sx * s.bbox()[2]) for s, ox, sx in above + below)
    cursor, spanning = left - GAP, []
    for shapes in span:
        x0, _, x1, _ = shapes.bbox()
        origin = snap(cursor - x1, 0, False)
        spanning.append((shapes, origin, 1))
        cursor = origin + x0 - GAP

    # pack the tracks
    pins = [(net, ox + sx * x, side) for row, side in ((above, -1), (below, 1), (spanning, 0))
            for shapes, ox, sx in row for net, x, _ in shapes.pins]
    reach, level, count = pack(pins)
    channel = 2.0
    track = {net: channel + 0.2 + TRACK * i for net, i in level.items()}
    bottom_above = channel + TRACK * count + 2.0

    # place the row below the channel, tops at y = 0, and the row above mirrored in y so that its pins face it
    pins, bottom, top = [], 0, bottom_above
    for shapes, ox, sx in below:
        pins += [(net, x, y, 1) for net, x, y in emit(cell, shapes, ox, -shapes.bbox()[3], sx, 1)]
        bottom = min(bottom, shapes.bbox()[1] - shapes.bbox()[3])
    for shapes, ox, sx in above:
        pins += [(net, x, y, -1) for net, x, y in emit(cell, shapes, ox, bottom_above + shapes.bbox()[3], sx, -1)]
        top = max(top, bottom_above + shapes.bbox()[3] - shapes.bbox()[1])
    for shapes, ox, sx in spanning:
        _, y0, _, y1 = shapes.bbox()
        for net, x, y in emit(cell, shapes, ox, grid((bottom + top - y0 - y1) / 2), sx, 1):
            assert not channel - 1.0 < y < bottom_above + 1.0, (net, y)
            pins.append((net, x, y, 1 if y < channel else -1))

    # draw stubs and tracks
    seen = {}
    for net, x, y, side in pins:
        assert (x, side) not in seen, (net, x, seen.get((x, side)))
        seen[x, side] = net
        y0, y1 = sorted((y, track[net]))
        cell.add(gdstk.rectangle((x - 0.16, grid(y0 - 0.2)), (x + 0.16, grid(y1 + 0.2)), layer=MET2[0], datatype=MET2[1]))
        cell.add(gdstk.rectangle((x - 0.1, track[net] - 0.1), (x + 0.1, track[net] + 0.1), layer=VIA2[0], datatype=VIA2[1]))
    for net, y in track.items():
        x0, x1 = reach[net]
        cell.add(gdstk.rectangle((grid(x0), grid(y - 0.2)), (grid(x1), grid(y + 0.2)), layer=MET3[0], datatype=MET3[1]))
        if net in ports:
            cell.add(gdstk.Label(net, (grid(x0 + 0.2), grid(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Write the OTA core layout.")
    parser.add_argument("--out", default="build/gds/ota_core.gds")
    out = pathlib.Path(parser.parse_args().out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lodsah", unit=1e-6, precision=1e-9)
    span, *rows = floorplan()
    cell = assemble("ota_core", span, place_rows(*rows), PORTS)
    library.add(cell)
    library.write_gds(out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"wrote {out}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
