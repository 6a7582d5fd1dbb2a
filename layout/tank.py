"""Layout of the tank in sky130, drawn with gdstk."""

import argparse
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# sizes as drawn
# transistors: total width, length and fingers (um); capacitors: width and length of the plate (um);
# resistors: width, length and the strips that it is folded into (um)
MOS = {
    "xmn1": (80, 0.15, 16), "xmn2": (80, 0.15, 16), "xmp1": (160, 0.15, 32), "xmp2": (160, 0.15, 32),
    "xmrn1": (1.6, 0.15, 1), "xmrn2": (1.6, 0.15, 1), "xmrp1": (3.2, 0.15, 1), "xmrp2": (3.2, 0.15, 1),
    "xmpb": (4, 1, 2), "xmps1": (2.6, 1, 1), "xmps2": (2.6, 1, 1), "xmps3": (4, 1, 2), "xmps4": (1, 2, 1),
    "xmnb": (2, 1, 1), "xmns1": (1.3, 1, 1), "xmns2": (1.3, 1, 1), "xmns3": (0.5, 2, 1),
    "xmrv": (10, 0.5, 2), "xmns5": (2.8, 8, 1), "xmpd": (8, 1, 2), "xmps5": (8, 1, 2), "xmpl": (12, 0.25, 2),
    "xmns6": (2.8, 8, 1), "xmf": (768, 0.25, 32), "xmns9": (4, 1, 8), "xmpr": (64, 1, 4), "xmpf": (512, 1, 20),
    "xmv1": (96, 0.5, 16), "xmv2": (96, 0.5, 16), "xmbf": (40, 0.15, 4), "xmns8": (16, 1, 8),
    "xmps6": (2, 1, 1), "xmml": (4, 0.15, 1), "xmns7": (0.5, 4, 1), "xmmf": (64, 0.15, 4), "xmpm": (32, 1, 4),
} | {f"{name}{bit}": size for bit in range(15)
     for name, size in (("xmbp", (1, 0.15, 1)), ("xmbn", (0.5, 0.15, 1)), ("xmsw", (20, 0.15, 1)))}
MIM = {
    "xccn1": (8, 8), "xccn2": (8, 8), "xccp1": (11, 11), "xccp2": (11, 11),
    "xch": (15, 15), "xcr": (20, 20), "xcs1": (25, 25), "xcs2": (25, 25), "xcpf1": (25, 25), "xcpf2": (25, 25),
    "xcv1": (17.5, 17.5), "xcv2": (17.5, 17.5), "xcbg": (10, 10), "xcb": (20, 20), "xcfp": (14, 14),
    "xcfn": (14, 14), "xcm": (15, 15), "xcml": (10, 10),
} | {f"xcbn{n}": (25, 25) for n in range(1, 5)} | {f"xcbp{n}": (25, 25) for n in range(1, 7)} \
  | {f"{name}{bit}": (4.8, 4.8) for bit in range(15) for name in ("xcba", "xcbb")}
RES = {
    "xrbn1": (0.35, 80, 4), "xrbn2": (0.35, 80, 4), "xrgn1": (0.35, 20, 1), "xrgn2": (0.35, 20, 1),
    "xrbp1": (0.35, 53, 2), "xrbp2": (0.35, 53, 2), "xrgp1": (0.35, 20, 1), "xrgp2": (0.35, 20, 1),
    "xrh1": (0.35, 61, 2), "xrh2": (0.35, 39, 2), "xrs": (0.35, 80, 4), "xrpf": (0.35, 80, 4),
    "xrv1": (0.69, 0.51, 1), "xrv2": (0.69, 0.51, 1), "xrb1": (0.35, 72, 4), "xrb2": (0.35, 128, 4),
    "xrf": (1.41, 1, 1), "xrm1": (0.35, 100, 4), "xrm2": (0.35, 100, 4),
} | {f"{name}{bit}": (0.35, 100, 3) for bit in range(15) for name in ("xrba", "xrbb")}

BANK_PITCH = 7.5
GAP = 2.0

# layers (number, datatype)
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, POLYRES, LICON, LI, MCON = (66, 20), (66, 13), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, RPM = (89, 44), (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

WIDE = {"vdd": 3.0, "vss": 3.0}
# the replica nodes of each pair are alike to LVS, so labels give the benches their names
NAMED = {"dn1", "dn2", "dp1", "dp2"}
# filtered nodes kept away from the nets that drive their filters and from their followers' outputs, so
# that a kick or noise on those does not couple past the filter
APART = {"vbg": ("vb",), "vsh": ("vr", "vsl"), "vpf": ("vr", "vpr"), "vml": ("vmid",), "fn": ("dn1", "dn2"),
         "fp": ("dp1", "dp2")}
TRACK, STUB, SPACE3 = 0.5, 0.4, 0.4


def snap(value):
    return round(value * 200) / 200


def netlist(path=ROOT / "spice" / "tank.sp"):
    """{instance: (nets, model)} of the tank's subcircuit."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x"):
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found[words[0].lower()] = (words[1:words.index(model)], model)
    return found


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # contacts: one cut with a pad on the layer below and on the layer above
    def contact(self, x, y, cut, pads):
        for layer, half in ((cut[0], cut[1]), *pads):
            self.rect(layer, x - half, y - half, x + half, y + half)

    def mcon(self, x, y):
        self.contact(x, y, (MCON, 0.085), ((LI, 0.165), (MET1, 0.165)))

    def via1(self, x, y):
        self.contact(x, y, (VIA1, 0.075), ((MET1, 0.165), (MET2, 0.2)))

    def via2(self, x, y):
        self.contact(x, y, (VIA2, 0.1), ((MET2, 0.2), (MET3, 0.25)))

    def via3(self, x, y):
        self.contact(x, y, (VIA3, 0.1), ((MET3, 0.25), (MET4, 0.25)))

    def cuts(self, layer, size, x0, y0, x1, y1, pitch):
        """An array of square cuts centred in a box."""
        nx, ny = max(1, int((x1 - x0 - size) // pitch) + 1), max(1, int((y1 - y0 - size) // pitch) + 1)
        left = (x0 + x1 - (nx - 1) * pitch) / 2
        bottom = (y0 + y1 - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def line2(self, x, y0, y1, width=STUB):
        self.rect(MET2, x - width / 2, y0, x + width / 2, y1)


class Placed:
    """A drawn item's terminals as (net, x, y, layer of the anchor)."""

    def __init__(self, terminals):
        self.terminals = terminals


def column(count, length, pitch, size):
    """Centres of count cuts of size at pitch, centred in length."""
    span = (count - 1) * pitch + size
    return [(length - span) / 2 + size / 2 + k * pitch for k in range(count)]


def fits(length, pitch, size, margin):
    return max(1, int((length - 2 * margin - size) // pitch) + 1)


def mos(cell, model, nets, size, x0, y0, flip=False, s_at=0.315, d_at=1.215, strap=None):
    """A transistor with vertical fingers: drains joined above the diffusion, sources below, gates by a
    poly bar under the diffusion that leaves on li to a pad on the left, and a tap on the right. strap, a
    span (x0, x1) from the diffusion's left edge, doubles the gate bar in met2 through islands between the
    sources, for a gate that carries RF current."""
    w, l, nf = size
    wf = w / nf
    sd = 0.34
    width = nf * l + (nf + 1) * sd
    pfet = "pfet" in model
    drain, gate, source, body = nets
    tied = body == source
    # long fingers get a tap row above them as well, for the latch-up distance
    crowned = tied and wf > 12
    bar = wf + (1.1 if crowned or strap else 0.5)

    def box(layer, ax, ay, bx, by):
        if flip:
            ay, by = -ay, -by
        cell.rect(layer, x0 + ax, y0 + ay, x0 + bx, y0 + by)

    def at(ax, ay):
        return x0 + ax, y0 + (-ay if flip else ay)

    box(DIFF, 0, 0, width, wf)
    box(PSDM if pfet else NSDM, -0.125, -0.125, width + 0.125, wf + 0.125)

    # gates, contacted at both ends where they carry RF current
    for k in range(nf):
        left = sd + k * (l + sd)
        box(POLY, left, -0.67, left + l, wf + (0.67 if strap else 0.13))
    bar0, bar1 = sd, width - sd
    if bar1 - bar0 < 0.37:
        middle = (bar0 + bar1) / 2
        bar0, bar1 = middle - 0.185, middle + 0.185
    box(POLY, bar0, -0.67, bar1, -0.3)
    box(NPC, bar0 - 0.1, -0.77, bar1 + 0.1, -0.2)
    for x in column(fits(bar1 - bar0, 0.34, 0.17, 0.1), bar1 - bar0, 0.34, 0.17):
        box(LICON, bar0 + x - 0.085, -0.57, bar0 + x + 0.085, -0.4)
    box(LI, -0.75, -0.67, bar1, -0.3)
    gx, gy = at(-0.585, -0.485)
    cell.mcon(gx, gy)

    if strap:
        box(POLY, bar0, wf + 0.3, bar1, wf + 0.67)
        box(NPC, bar0 - 0.1, wf + 0.2, bar1 + 0.1, wf + 0.77)
        for x in column(fits(bar1 - bar0, 0.34, 0.17, 0.1), bar1 - bar0, 0.34, 0.17):
            box(LICON, bar0 + x - 0.085, wf + 0.4, bar0 + x + 0.085, wf + 0.57)
        box(LI, bar0, wf + 0.3, bar1, wf + 0.67)
        for j in range(nf + 1):
            # islands between the sources under the diffusion and between the drains over it
            x, y = at(j * (l + sd) + sd / 2, -0.485 if j % 2 else wf + 0.485)
            if 0 < j < nf or j % 2:
                cell.mcon(x, y)
                cell.via1(x, y)
        box(MET2, strap[0], -0.685, strap[1], -0.285)
        box(MET2, strap[0], wf + 0.285, strap[1], wf + 0.685)

    # sources and drains
    licons = column(fits(wf, 0.34, 0.17, 0.1), wf, 0.34, 0.17)
    mcons = column(fits(wf, 0.36, 0.17, 0.1), wf, 0.36, 0.17)
    sources, drains = [], []
    for j in range(nf + 1):
        cx = j * (l + sd) + sd / 2
        for y in licons:
            box(LICON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        box(LI, cx - 0.085, 0, cx + 0.085, wf)
        for y in mcons:
            box(MCON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        if j % 2:
            box(MET1, cx - 0.13, 0, cx + 0.13, bar + 0.1)
            drains.append(cx)
        else:
            box(MET1, cx - 0.13, -1.3, cx + 0.13, wf)
            sources.append(cx)
    box(MET1, min(drains[0] - 0.13, d_at - 0.2), bar, max(drains[-1] + 0.13, d_at + 0.2), bar + 0.4)
    box(MET1, min(sources[0] - 0.13, s_at - 0.2), -1.6, max(sources[-1] + 0.13, s_at + 0.2), -1.2)

    # tap
    tap0 = width + 0.375 if tied else max(width + 0.375, d_at + 0.55)
    box(TAP, tap0, -0.67, tap0 + 0.5, wf)
    box(NSDM if pfet else PSDM, tap0 - 0.125, -0.795, tap0 + 0.625, wf + (0.895 if crowned else 0.125))
    tx = tap0 + 0.25
    for y in column(fits(wf + 0.67, 0.34, 0.17, 0.12), wf + 0.67, 0.34, 0.17):
        box(LICON, tx - 0.085, y - 0.67 - 0.085, tx + 0.085, y - 0.67 + 0.085)
    box(LI, tx - 0.085, -0.67, tx + 0.085, wf)
    for y in column(fits(wf + 0.67, 0.36, 0.17, 0.1), wf + 0.67, 0.36, 0.17):
        box(MCON, tx - 0.085, y - 0.67 - 0.085, tx + 0.085, y - 0.67 + 0.085)
    if tied:
        box(MET1, tx - 0.165, -1.6, tx + 0.165, wf)
        box(MET1, sources[-1], -1.6, tx, -1.2)
        # a second tap under the gate bar, joined to every source, keeps each finger near its tap
        box(TAP, 0, -1.3, width, -0.88)
        box(NSDM if pfet else PSDM, -0.125, -1.425, tap0 + 0.625, -0.755)
        box(LI, 0, -1.175, width, -1.005)
        for cx in sources:
            box(LICON, cx - 0.085, -1.175, cx + 0.085, -1.005)
            box(MCON, cx - 0.085, -1.175, cx + 0.085, -1.005)
        if crowned:
            box(TAP, 0, wf + 0.35, tap0 + 0.5, wf + 0.77)
            box(NSDM if pfet else PSDM, -0.125, wf + 0.225, tap0 + 0.625, wf + 0.895)
            box(LI, 0, wf + 0.475, tap0 + 0.5, wf + 0.645)
            box(LI, tx - 0.085, wf, tx + 0.085, wf + 0.645)
            for x in column(fits(tap0 + 0.5, 0.5, 0.17, 0.12), tap0 + 0.5, 0.5, 0.17):
                box(LICON, x - 0.085, wf + 0.475, x + 0.085, wf + 0.645)
    else:
        box(MET1, tx - 0.165, -0.67, tx + 0.165, wf)
    if pfet:
        box(NWELL, -1.0, -1.5, tap0 + 0.68, wf + (0.95 if crowned else 0.31))

    terminals = [(gate, gx, gy, MET1), (source, *at(s_at, -1.4), MET1), (drain, *at(d_at, bar + 0.2), MET1)]
    if not tied:
        terminals.append((body, *at(tx, -0.4), MET1))
    return Placed(terminals)


def strip(cell, cx, y0, length, w, contacts=(True, True)):
    """One body of res_high_po from y0 up, with its contact heads; contacts says which heads get met1.
    Returns the li boxes of the two heads."""
    half = w / 2
    y1 = y0 + length
    cell.rect(POLY, cx - half, y0 - 2.08, cx + half, y1 + 2.08)
    cell.rect(POLYRES, cx - half, y0, cx + half, y1)
    cell.rect(NPC, cx - half - 0.095, y0 - 2.175, cx + half + 0.095, y1 + 2.175)
    slots = [0.0] if w < 1 else [-0.355, 0.355]
    heads = []
    for (bottom, top), metal in zip(((y0 - 2.0, y0), (y1, y1 + 2.0)), contacts):
        for offset in slots:
            cell.rect(LICON, cx + offset - 0.095, bottom, cx + offset + 0.095, top)
        # on a short body the li keeps to the slot, so that the body keeps its length in Magic's eyes
        inner = 0.0 if length < 1 else 0.08
        low, high = (bottom - 0.08, top + inner) if top == y0 else (bottom - inner, top + 0.08)
        cell.rect(LI, cx - half, low, cx + half, high)
        heads.append((cx - half, low, cx + half, high))
        if metal:
            for k in range(6):
                y = bottom + 0.01 + k * 0.36
                cell.rect(MCON, cx - 0.085, y, cx + 0.085, y + 0.17)
            cell.rect(MET1, cx - max(half - 0.05, 0.165), bottom - 0.055, cx + max(half - 0.05, 0.165), top + 0.05)
    return heads


def implants(cell, x0, x1, y0, y1, length_extra=2.28, w=0.35):
    """rpm and psdm over a group of strips from x0 to x1 (poly edges) with bodies from y0 to y1."""
    rpm = max(0.46, (1.27 - (x1 - x0)) / 2)
    cell.rect(RPM, x0 - rpm, y0 - length_extra, x1 + rpm, y1 + length_extra)
    cell.rect(PSDM, x0 - 0.11, y0 - 2.19, x1 + 0.11, y1 + 2.19)


def resistor(cell, nets, size, x0, y0, pitch=0.83):
    """A resistor folded into vertical strips joined head to head on li; its two ends are the terminals."""
    w, length, count = size
    piece = snap(length / count)
    first, last = nets[0], nets[1]
    xs = [x0 + k * pitch for k in range(count)]
    heads = []
    for k, cx in enumerate(xs):
        ends = (k == 0, count == 1) if k == 0 else (False, False)
        if k == count - 1 and count > 1:
            ends = (count % 2 == 0, count % 2 == 1)
        heads.append(strip(cell, cx, y0, piece, w, ends))
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        cell.rect(LI, a[0], a[1], b[2], b[3])
    implants(cell, xs[0] - w / 2, xs[-1] + w / 2, y0, y0 + piece, w=w)
    bottom = y0 - 1.0
    terminals = [(first, xs[0], bottom, MET1)]
    if count % 2 == 0:
        terminals.append((last, xs[-1], bottom, MET1))
    else:
        # the far end is at the top, so its stub leaves from a met1 arm to the right
        top = y0 + piece + 1.0
        arm = xs[-1] + 1.1
        cell.rect(MET1, xs[-1], top - 0.165, arm + 0.165, top + 0.165)
        terminals.append((last, arm, top, MET1))
    return Placed(terminals)


def mim(cell, nets, size, x0, y0, pitch=2.0):
    """A cap_mim_m3_1 with its plate's lower left corner at (x0, y0). Both plates leave from the bottom
    edge: the met3 bottom plate on the left, the met4 top plate on the right through a met3 pad."""
    top, bottom = nets
    w, l = size
    cell.rect(CAPM, x0, y0, x0 + w, y0 + l)
    cell.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    cell.cuts(VIA3, 0.2, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, pitch)
    cell.rect(MET4, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    # bottom plate tab
    cell.rect(MET3, x0 - 0.2, y0 - 1.6, x0 + 0.8, y0)
    # top plate tab, kept 1.6 um clear of the bottom plate's met3
    tx = x0 + w - 0.5
    cell.rect(MET4, tx - 0.3, y0 - 2.5, x0 + w - 0.2, y0 + 0.5)
    cell.via3(tx, y0 - 2.2)
    return Placed([(bottom, x0 + 0.3, y0 - 1.2, MET3), (top, tx, y0 - 2.2, MET3)])


def apart(order):
    """The order with each filtered node at the far end from the nets it is kept away from."""
    quiet = [net for net in order if set(APART.get(net, ())) & set(order)]
    loud = {other for net in quiet for other in APART[net]}
    rest = [net for net in order if net not in quiet and net not in loud]
    return [net for net in order if net in loud and net not in quiet] + rest + quiet


class Router:
    """Channels of met3 tracks under each band, met2 stubs down to them, met4 risers on the right."""

    def __init__(self, cell):
        self.cell = cell
        self.levels = {}

    def width(self, net):
        return WIDE.get(net, TRACK)

    def channel(self, terminals, top):
        """Stubs from each terminal down to its net's track; returns the channel's bottom edge."""
        order = apart(list(dict.fromkeys(net for net, *_ in terminals)))
        y, tracks = top, {}
        for net in order:
            y -= self.width(net) / 2
            tracks[net] = y
            y -= self.width(net) / 2 + SPACE3
        spans = {}
        for net, x, anchor, layer in terminals:
            if layer == MET1:
                self.cell.via1(x, anchor)
            elif layer == MET3:
                self.cell.via2(x, anchor)
            # the lines from the tank region carry the core's supply current, so those are wide
            width = self.width(net) if layer == MET2 else STUB
            self.cell.line2(x, tracks[net] - 0.2, anchor + 0.2, width)
            self.cell.cuts(VIA2, 0.2, x - width / 2 + 0.1, tracks[net] - 0.1, x + width / 2 - 0.1, tracks[net] + 0.1, 0.5)
            self.cell.rect(MET3, x - width / 2, tracks[net] - 0.25, x + width / 2, tracks[net] + 0.25)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            self.level(net, tracks[net], low - 0.25, high + 0.25)
        return y

    def level(self, net, y, x0, x1):
        """A horizontal met3 run that the net's riser joins."""
        half = self.width(net) / 2
        self.cell.rect(MET3, x0, y - half, x1, y + half)
        self.levels.setdefault(net, []).append((y, x1))

    def risers(self, x, ports, bottom):
        """Join every net's runs with a met4 riser; ports get one too and are labelled at its foot."""
        for net in apart(sorted(self.levels, key=lambda net: (net not in WIDE, net))):
            runs = self.levels[net]
            if len(runs) < 2 and net not in ports:
                continue
            half = self.width(net) / 2
            x += half
            ys = [y for y, _ in runs]
            foot = bottom if net in ports else min(ys) - half - 0.3
            self.cell.rect(MET4, x - half, foot, x + half, max(ys) + half + 0.3)
            for y, end in runs:
                self.cell.rect(MET3, end - 0.25, y - half, x + half + 0.3, y + half)
                self.cell.cuts(VIA3, 0.2, x - half, y - half, x + half, y + half, 0.5)
            if net in ports:
                self.cell.label(net, MET4, x, foot + 0.5)
            x += half + 0.6
        return x


def mos_extent(size, tied):
    w, l, nf = size
    width = nf * l + (nf + 1) * 0.34
    tap0 = width + 0.375 if tied else max(width + 0.375, 1.765)
    return 1.0 + tap0 + 0.68, w / nf + (3.1 if tied and w / nf > 12 else 2.5)


def band(cell, router, items, x_start, top, limit, named):
    """Lay items left to right in rows under top, each row above its own channel. Returns the bottom."""
    rows, row, x = [], [], x_start
    for item in items:
        width = item["size"][0]
        if row and x + width > limit:
            rows.append(row)
            row, x = [], x_start
        row.append((item, x))
        x += width + GAP
    rows.append(row)
    for row in rows:
        height = max(item["size"][1] for item, _ in row)
        bottom = top - height
        terminals = []
        for item, x in row:
            terminals += item["draw"](x, bottom).terminals
        for net, x, y, layer in terminals:
            if net in named and layer == MET1:
                cell.label(net, MET1, x, y)
                named.discard(net)
        top = router.channel(terminals, bottom - 1.0) - 2.0
    return top


def items_of(cell, devices, names):
    found = []
    for name in names:
        nets, model = devices[name]
        if name in MOS:
            size = MOS[name]
            tied = nets[3] == nets[2]
            found.append({"size": mos_extent(size, tied),
                          "draw": lambda x, y, model=model, nets=nets, size=size: mos(cell, model, nets, size, x + 1.0, y + 1.6)})
        elif name in RES:
            w, length, count = RES[name]
            piece = snap(length / count)
            width = 1.0 + (count - 1) * 0.83 + (1.0 if count % 2 == 0 else 1.7)
            found.append({"size": (width, piece + 5.0),
                          "draw": lambda x, y, nets=nets, size=RES[name]: resistor(cell, nets, size, x + 1.0, y + 2.5)})
        else:
            w, l = MIM[name]
            found.append({"size": (w + 0.4, l + 2.7),
                          "draw": lambda x, y, nets=nets, size=MIM[name]: mim(cell, nets, size, x + 0.2, y + 2.5)})
    return found


# tank region
XP, XN, XV, XB = 26.0, 52.0, 74.0, 96.0  # pmos pair, nmos pair, varactors, first bank column
Y_CORE, BUS_IN, CAP_IN = 1.8, 13.0, 15.0  # device offset from the centre line, bus and plate edges
RAIL = 1.5  # half height of the vss rail on the centre line
FIELD = 24.0  # bank resistors start this far from the centre line


def bus_cap(cell, nets, size, x0, side, tab_x, vias=0.8):
    """A capacitor under a tank bus: its capm starts CAP_IN from the centre line on side (+1 up, -1 down),
    the bus is its top plate, and its bottom plate leaves on a met3 tab toward the centre at tab_x."""
    w, l = size
    near, far = side * CAP_IN, side * (CAP_IN + l)
    cell.rect(CAPM, x0, near, x0 + w, far)
    cell.rect(MET3, x0 - 0.2, near - side * 0.2, x0 + w + 0.2, far + side * 0.2)
    cell.cuts(VIA3, 0.2, x0 + 0.3, min(near, far) + 0.3, x0 + w - 0.3, max(near, far) - 0.3, vias)
    cell.rect(MET4, x0 - 0.3, side * BUS_IN, x0 + w + 0.3, far + side * 0.3)
    if tab_x is not None:
        cell.rect(MET3, tab_x - 0.5, near - side * 1.1, tab_x + 0.5, near)
        for dx in (-0.2, 0.2):
            cell.via2(tab_x + dx, near - side * 0.8)
    return near - side * 0.8


def drain_stack(cell, x0, x1, bar, side):
    """The drain bar of a core device up to its tank bus through met2 and met3."""
    top = side * (BUS_IN + 0.5)
    cell.cuts(VIA1, 0.15, x0 + 0.1, bar - 0.1, x1 - 0.1, bar + 0.1, 0.5)
    cell.rect(MET2, x0, bar - side * 0.2, x1, top)
    cell.cuts(VIA2, 0.2, x0 + 0.1, side * (BUS_IN - 2.5) - 0.15, x1 - 0.1, side * (BUS_IN - 2.5) + 0.15, 0.6)
    cell.rect(MET3, x0, side * (BUS_IN - 3.0), x1, top)
    cell.cuts(VIA3, 0.2, x0 + 0.1, side * (BUS_IN + 0.25) - 0.1, x1 - 0.1, side * (BUS_IN + 0.25) + 0.1, 0.6)


def core(cell, devices):
    """Both pairs mirrored about the centre line, sources on a shared strap there, drains to the buses.
    The upper device's gate leaves on the left and runs down to its capacitor under the outn bus, the
    lower one's on the right and up, each gate bar doubled in met2, and each gate's filter resistor
    beside its line, so that only the filter node runs to the bias network."""
    lines = []
    for x0, upper, lower, resistors, filtered in ((XP, "xmp1", "xmp2", ("xrgp1", "xrgp2"), "fp"),
                                                  (XN, "xmn1", "xmn2", ("xrgn1", "xrgn2"), "fn")):
        w, l, nf = MOS[upper]
        width = nf * l + (nf + 1) * 0.34
        left, right = x0 - 0.585, x0 + width + 2.2
        for name, flip in ((upper, False), (lower, True)):
            nets, model = devices[name]
            strap = (-0.585, width - 0.2) if not flip else (0.29, right - x0)
            mos(cell, model, nets, MOS[name], x0, -Y_CORE if flip else Y_CORE, flip=flip, strap=strap)
            side = -1 if flip else 1
            drain_stack(cell, x0 + 0.7, x0 + width - 0.7, side * (Y_CORE + w / nf + 1.3), side)
        cell.rect(MET1, x0 + 0.04, -0.6, x0 + width + 0.3, 0.6)
        gate = Y_CORE - 0.485
        cell.via1(left, gate)
        far = Y_CORE + w / nf + 0.7
        cell.line2(left, -(CAP_IN - 0.6), far, 0.6)
        cell.line2(right, -far, CAP_IN - 0.6, 0.6)
        cell.rect(MET2, right - 0.3, -gate - 0.2, right + 0.3, -gate + 0.2)

        # gate resistors, one beside each line, the filter node crossing under the lower drain stack
        length = RES[resistors[0]][1]
        head, foot = length / 2 + 1.0, -(length / 2 + 1.0)
        for x in (left - 2.4, right + 2.0):
            strip(cell, x, -length / 2, length, 0.35)
            implants(cell, x - 0.175, x + 0.175, -length / 2, length / 2)
        node = x0 - 4.5
        cell.rect(MET1, left - 2.4, foot - 0.165, left, foot + 0.165)
        cell.via1(left, foot)
        cell.rect(MET1, node - 0.165, head - 0.165, left - 2.4, head + 0.165)
        cell.via1(node, head)
        cell.rect(MET1, right, head - 0.165, right + 2.0, head + 0.165)
        cell.via1(right, head)
        cell.rect(MET1, right + 2.0 - 0.165, foot - 1.5, right + 2.0 + 0.165, foot)
        cell.rect(MET1, node - 0.165, foot - 1.665, right + 2.165, foot - 1.335)
        cell.via1(node, foot - 1.5)
        cell.line2(node, foot - 1.7, head + 0.2)
        lines.append((filtered, node, foot - 1.5))

        if upper == "xmp1":
            # one n-well over the pair; vdd leaves on a wide line to the left, under the vss rail that the
            # nmos pair joins
            cell.rect(NWELL, x0 - 1.0, -Y_CORE, x0 + width + 1.555, Y_CORE)
            supply = x0 - 7.0
            cell.rect(MET1, supply - 1.0, -0.6, x0 + 0.2, 0.6)
            cell.cuts(VIA1, 0.15, supply - 0.9, -0.5, supply + 0.9, 0.5, 0.4)
            lines.append(("vdd", supply, 0.4))
        else:
            cell.cuts(VIA1, 0.15, x0 + 0.3, -0.45, x0 + width, 0.45, 0.4)
            cell.rect(MET2, x0 + 0.2, -0.55, x0 + width + 0.1, 0.55)
            cell.cuts(VIA2, 0.2, x0 + 0.3, -0.35, x0 + width, 0.35, 0.5)
    return lines


def varactors(cell, devices):
    """Both varactors in one isolated p-well, mirrored about the vv strap, with their gate and vctrl
    resistors on the left and the well's hold capacitor over them."""
    w, l, nf = MOS["xmv1"]
    wf = w / nf
    width = nf * l + (nf + 1) * 0.34
    for name, flip in (("xmv1", False), ("xmv2", True)):
        nets, model = devices[name]
        mos(cell, model, nets, MOS[name], XV, -Y_CORE if flip else Y_CORE, flip=flip, strap=(-0.585, width - 0.2))
    cell.rect(MET1, XV + 0.04, -0.6, XV + width + 1.7, 0.6)
    bar = Y_CORE + wf + 1.3
    for sign in (1, -1):
        cell.rect(MET1, XV + width - 1.1, sign * bar - 0.2, XV + width + 1.7, sign * bar + 0.2)
    joint = XV + width + 1.5
    for y in (-bar, 0.0, bar):
        cell.via1(joint, y)
    cell.line2(joint, -bar - 0.2, bar + 0.2)
    tap = XV + width + 0.625
    for y in (Y_CORE + 2.0, -(Y_CORE + 2.0)):
        cell.via1(tap, y)

    # isolated p-well: deep n-well with an n-well ring tied to vdd, strapped in met1 where nothing crosses
    hole = (XV - 1.5, -9.0, XV + width + 2.5, 9.0)
    ring = 1.5
    outer = (hole[0] - ring, hole[1] - ring, hole[2] + ring, hole[3] + ring)
    cell.rect(DNWELL, outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
    for box in ((outer[0], outer[1], hole[0], outer[3]), (hole[2], outer[1], outer[2], outer[3]),
                (outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3])):
        cell.rect(NWELL, *box)
    middle = (hole[0] - 0.75, hole[1] - 0.75, hole[2] + 0.75, hole[3] + 0.75)
    for x0, y0, x1, y1 in ((middle[0] - 0.25, middle[1] - 0.25, middle[0] + 0.25, middle[3] + 0.25),
                           (middle[2] - 0.25, middle[1] - 0.25, middle[2] + 0.25, middle[3] + 0.25),
                           (middle[0] - 0.25, middle[1] - 0.25, middle[2] + 0.25, middle[1] + 0.25),
                           (middle[0] - 0.25, middle[3] - 0.25, middle[2] + 0.25, middle[3] + 0.25)):
        cell.rect(TAP, x0, y0, x1, y1)
        cell.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        cell.rect(LI, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
        if x1 - x0 > 1:
            cell.cuts(LICON, 0.17, x0 + 0.8, y0 + 0.08, x1 - 0.8, y1 - 0.08, 1.0)
        else:
            cell.cuts(LICON, 0.17, x0 + 0.08, y0 + 0.8, x1 - 0.08, y1 - 0.8, 1.0)
    for x0, y0, x1, y1 in ((middle[0], middle[1], middle[2], middle[1]), (middle[0] + 1.0, middle[3], middle[2], middle[3]),
                           (middle[2], middle[1], middle[2], middle[3])):
        cell.rect(MET1, x0 - 0.165, y0 - 0.165, x1 + 0.165, y1 + 0.165)
        cell.cuts(MCON, 0.17, x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085, 2.0)
    cell.mcon(middle[2], middle[1])
    cell.via1(middle[2], middle[1])

    # the well's hold capacitor over the varactors, its bottom plate on the vss rail and its top plate
    # down to the well's line just outside
    size = MIM["xcb"]
    cx0 = XV + width / 2 + 0.5 - size[0] / 2
    cell.rect(CAPM, cx0, -size[1] / 2, cx0 + size[0], size[1] / 2)
    cell.rect(MET3, cx0 - 0.2, -size[1] / 2 - 0.2, cx0 + size[0] + 0.2, size[1] / 2 + 0.2)
    cell.cuts(VIA3, 0.2, cx0 + 0.3, -size[1] / 2 + 0.3, cx0 + size[0] - 0.3, size[1] / 2 - 0.3, 1.0)
    cell.rect(MET4, cx0 + 0.2, -size[1] / 2 + 0.2, cx0 + size[0] - 0.2, size[1] / 2 - 0.2)
    drop = -size[1] / 2 - 2.15
    cell.rect(MET4, tap - 0.3, drop - 0.25, tap + 0.3, -size[1] / 2 + 0.5)
    cell.via3(tap, drop)
    cell.via2(tap, drop)
    cell.line2(tap, drop - 0.2, Y_CORE + 2.2)

    # gate resistors and the vctrl filter resistor
    rx = XV - 5.0
    strip(cell, rx, 6.0, 0.51, 0.69)
    implants(cell, rx - 0.345, rx + 0.345, 6.0, 6.51, w=0.69)
    strip(cell, rx, -6.51, 0.51, 0.69)
    implants(cell, rx - 0.345, rx + 0.345, -6.51, -6.0, w=0.69)
    strip(cell, rx, -0.5, 1.0, 1.41)
    implants(cell, rx - 0.705, rx + 0.705, -0.5, 0.5, w=1.41)
    gate = Y_CORE - 0.485
    for sign in (1, -1):
        cell.via1(XV - 0.585, sign * gate)
        cell.rect(MET1, rx, sign * 7.5 - 0.165, XV - 0.42, sign * 7.5 + 0.165)
        cell.via1(XV - 0.585, sign * 7.5)
        cell.rect(MET1, XV - 7.165, sign * 5.0 - 0.165, rx, sign * 5.0 + 0.165)
        cell.via1(XV - 7.0, sign * 5.0)
        cell.line2(XV - 0.585, min(sign * gate, sign * (CAP_IN - 0.6)), max(sign * gate, sign * (CAP_IN - 0.6)), 0.6)
    cell.rect(MET1, rx, 0.3, XV + 0.2, 0.6)
    cell.rect(MET1, rx, -1.665, XV - 3.635, -1.335)
    cell.via1(XV - 3.8, -1.5)
    return [("vr", XV - 7.0, 5.0), ("vctrl", XV - 3.8, -1.5), ("vdd", middle[2], middle[1]), ("vb", tap, drop)]


def bank(cell, devices, router, columns=15):
    """Switches on the centre line between their capacitor pairs; each element's two bias resistors
    mirrored about the centre line, the ba one above the outp bus and the bb one below the outn bus, so
    that the two plates see the same leads; drivers and control inputs at the top edge."""
    w, l, nf = MOS["xmsw0"]
    wf = w / nf
    strips, pitch = RES["xrba0"][2], 0.83
    s_at, d_at, tb_at = 0.315, 0.315 + 2 * pitch, 5.0
    piece = snap(RES["xrba0"][1] / strips)
    low = FIELD + piece + 4.5
    rows = {"vss": low + 9.4, "vmid": low + 11.6, "vdd": low + 13.85}
    top = low + 16.6
    for bit in range(columns):
        col = XB + bit * BANK_PITCH
        nets, model = devices[f"xmsw{bit}"]
        switch = mos(cell, model, nets, MOS[f"xmsw{bit}"], col, -wf / 2, s_at=s_at, d_at=d_at,
                     strap=(-0.585, nf * l + (nf + 1) * 0.34 - 0.2))
        (_, gx, gy, _), (_, sx, sy, _), (_, dx, dy, _), (_, bx, by, _) = switch.terminals
        cell.via1(gx, gy)
        for x, y in ((sx, sy), (dx, dy)):
            for offset in (-0.2, 0.2):
                cell.via1(x + offset, y)
        cell.via1(bx, 0.0)
        cell.via2(bx, 0.0)

        # capacitor pair, and the plates' leads to their resistors
        bus_cap(cell, devices[f"xcba{bit}"][0], MIM[f"xcba{bit}"], col - 0.3, 1, dx)
        bus_cap(cell, devices[f"xcbb{bit}"][0], MIM[f"xcbb{bit}"], col - 0.3, -1, sx)
        cell.line2(dx, dy - 0.2, FIELD - 0.8, 0.6)
        cell.line2(sx, -(FIELD - 0.8), sy + 0.2, 0.6)

        # bias resistors: ba up to tb over three strips above, bb down to tb over three below
        for side, lead, net in ((1, dx, "ba"), (-1, sx, "bb")):
            xs = [lead + k * pitch for k in range(strips)]
            base = FIELD if side > 0 else -(FIELD + piece)
            near, far = (0, 1) if side > 0 else (1, 0)
            heads = []
            for k, x in enumerate(xs):
                metal = [False, False]
                if k == 0:
                    metal[near] = True
                if k == strips - 1:
                    metal[far] = True
                heads.append(strip(cell, x, base, piece, 0.35, tuple(metal)))
            for k in range(strips - 1):
                end = far if k % 2 == 0 else near
                a, b = heads[k][end], heads[k + 1][end]
                cell.rect(LI, a[0], a[1], b[2], b[3])
            implants(cell, xs[0] - 0.175, xs[-1] + 0.175, base, base + piece)
            cell.via1(lead, side * (FIELD - 1.0))
            tip = side * (FIELD + piece + 1.0)
            cell.rect(MET1, xs[-1], tip - 0.165, col + tb_at, tip + 0.165)
            cell.via1(col + tb_at, tip)

        # driver: nfet below, pfet above, gates on the control line
        nets_n, model_n = devices[f"xmbn{bit}"]
        nets_p, model_p = devices[f"xmbp{bit}"]
        driver_n = mos(cell, model_n, nets_n, MOS[f"xmbn{bit}"], col, low, s_at=3.0, d_at=tb_at)
        driver_p = mos(cell, model_p, nets_p, MOS[f"xmbp{bit}"], col, low + 4.3, s_at=0.315, d_at=tb_at)
        cell.line2(col + tb_at, -(FIELD + piece + 1.2), driver_p.terminals[2][2] + 0.2)
        for device in (driver_n, driver_p):
            for net, x, y, _ in device.terminals:
                cell.via1(x, y)
                if net in rows:
                    cell.line2(x, y - 0.2, rows[net] + 0.2)
                    cell.via2(x, rows[net])
        cell.line2(gx, gy - 0.2, top)
        cell.label(f"t{bit}", MET2, gx, top - 0.3)
    end = XB + (columns - 1) * BANK_PITCH + 7.0
    # the drivers' pfets share one n-well at vdd along the row
    wf = MOS["xmbp0"][0] / MOS["xmbp0"][2]
    cell.rect(NWELL, XB - 1.0, low + 4.3 - 1.5, end - 1.0, low + 4.3 + wf + 0.31)
    for net, y in rows.items():
        router.level(net, y, XB - 1.0, end)
    return end


def draw():
    devices = netlist()
    missing = set(devices) - set(MOS) - set(MIM) - set(RES)
    if missing or set(MOS) | set(MIM) | set(RES) != set(devices):
        raise SystemExit(f"layout and schematic disagree on the devices: {sorted(missing ^ (set(MOS) | set(MIM) | set(RES)) - set(devices))}")
    library = gdstk.Library("aubclk", unit=1e-6, precision=1e-9)
    cell = Cell("tank")
    router = Router(cell)

    # tank region
    lines = core(cell, devices) + varactors(cell, devices)
    end = bank(cell, devices, router)
    pmos_width = MOS["xmp1"][2] * MOS["xmp1"][1] + (MOS["xmp1"][2] + 1) * 0.34
    nmos_width = MOS["xmn1"][2] * MOS["xmn1"][1] + (MOS["xmn1"][2] + 1) * 0.34
    side_caps = [("xcfp", 1.0, 1, None), ("xccp2", XP + pmos_width - 5.5, 1, XP + pmos_width + 2.2),
                 ("xccn2", XN + nmos_width - 3.5, 1, XN + nmos_width + 2.2), ("xcv1", XV - 2.0, 1, XV - 0.585),
                 ("xcfn", 1.0, -1, None), ("xccp1", XP - 1.0, -1, XP - 0.585), ("xccn1", XN - 1.0, -1, XN - 0.585),
                 ("xcv2", XV - 2.0, -1, XV - 0.585)]
    for name, x0, side, tab in side_caps:
        bus_cap(cell, devices[name][0], MIM[name], x0, side, tab)

    # each bus is a strip over the bank's plates, with a tongue over every larger plate, to keep its area
    # and so its capacitance to the substrate down
    strip_edge = CAP_IN + MIM["xcba0"][1] + 0.5
    for side, net in ((1, "outp"), (-1, "outn")):
        cell.rect(MET4, 0.0, side * BUS_IN, end, side * strip_edge)
        cell.label(net, MET4, 0.5, side * (BUS_IN + strip_edge) / 2)

    # vss: a rail on the centre line under the core and the bank, joined to the fixed capacitors' plates
    cell.rect(MET3, 1.0, -RAIL, end, RAIL)
    router.level("vss", 0.0, end - 1.0, end)
    cell.rect(MET3, 1.0, -CAP_IN, 3.0, CAP_IN)
    cell.line2(2.0, -(BUS_IN + 1.0), RAIL, 2.0)
    cell.cuts(VIA2, 0.2, 1.1, -RAIL + 0.1, 2.9, RAIL - 0.1, 0.5)
    lines.append(("vss", 2.0, -(BUS_IN + 1.0)))

    bottom = -(FIELD + snap(RES["xrba0"][1] / RES["xrba0"][2]) + 4.0)
    terminals = [(net, x, y, MET2) for net, x, y in lines]
    bottom = router.channel(terminals, bottom) - 2.0

    # bias network
    mos_names = [name for name in MOS if not re.match(r"xm(n|p|v)[12]$|xmsw|xmbp|xmbn", name)]
    res_names = [name for name in RES if not re.match(r"xrb[ab]\d|xrv|xrf$|xrg", name)]
    mim_names = [name for name in MIM if not re.match(r"xcb[ab]?\d*$|xcc|xcv|xcf", name)]
    named = set(NAMED)
    for names in (mos_names + res_names, mim_names):
        bottom = band(cell, router, items_of(cell, devices, names), 0.0, bottom, end, named)
    router.risers(end + 5.0, ("vdd", "vss", "vctrl", "ibias"), bottom)
    library.add(cell.cell)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "tank.gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
