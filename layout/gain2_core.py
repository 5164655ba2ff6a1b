"""gain2's core drawn with the kit's KLayout PCells, placement and wires written out by hand.

Usage (the project's root): $PYTHON_EXE layout/gain2_core.py build/layout
Writes one GDS a leaf (build/layout/CELL.gds, the cell of that name on top),
build/layout/gain2_core.gds with every leaf placed side by side, and build/layout/gain2.gds: the
leaves joined into gain2 with cells/gain2.sp's ports and wiring (its RST inverter is the kit's
sg13g2_inv_1 from the kit's GDS; the two wire-load stand-ins XWO_* for the outputs' wire to int1
are drawn as the cmim that gain2.sp has, so that LVS matches it).
Leaves: gain2_caps (cells/gain2_caps.sp), sw_boot, cmfb_g2, ota_g2 (cells/), and gain2's other
switches at the sizes gain2.sp uses (cells/gain2_tg13.sp ... gain2_ns1.sp). The
signoff/argent_delta_core.toml runs their DRC, LVS and extraction and gain2's, benches/caps_ratio.sp
on the extracted array and benches/gain_ab.sp on the extracted gain2.
Units: um. Rules quoted are the kit's (sg13g2_tech_default.json).
"""

import functools
import os
import sys

import pya

_P = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
for _s in (_P, _P + "/pycell4klayout-api/source/python"):
    if _s not in sys.path:
        sys.path.insert(0, _s)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

LIB = "SG13_dev"
# (layer, datatype) of the drawing and label purposes
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


class Drawer:
    """A cell and the few things drawn into it: boxes, PCell instances and labels."""

    def __init__(self, layout, name):
        self.ly, self.cell = layout, layout.create_cell(name)
        self._pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*L[layer])
        self.cell.shapes(li).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, w):
        """A straight wire of width w from (x1,y1) to (x2,y2), ends extended by w/2."""
        h = w / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        elif x1 == x2:
            self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)
        else:
            raise ValueError("wires are horizontal or vertical")

    def pcell(self, name, params, x, y, rot=0):
        """The kit's PCell, turned rot x 90 degrees, its origin at (x, y)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.ly.create_cell(name, LIB, params)
        cell = self._pcells[key]
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
        return cell

    def via(self, bottom, top, x, y, n=1):
        """The kit's via_stack PCell, centred at (x, y); n x n cuts between thin metals."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": n, "vn_rows": n}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.ly.layer(*LABEL[layer])).insert(pya.DText(text, x, y))


# ---------------------------------------------------------------------------------------------
# Leaf 1: gain2_caps, the four 6 pF capacitors as 16 units of 1.5 pF in a 4 x 4 common centroid.
# ---------------------------------------------------------------------------------------------
# Unit: cap_cmim 31.6 x 31.6 um (1.50 fF/um2: 1.498 pF), as cells/gain2.sp's gain2_cap6 has it.
# The PCell puts Metal5 (bottom plate) 0.6 beyond the MIM and TopMetal1 (top plate) 0.05 inside.
UNIT = 31.6
# A vertical channel: plate | 2.0 | shield | 2.0 | four top tracks | 2.0 | shield | 2.0 | plate, all
# TopMetal1 2.0 wide (TM1.a 1.64), tracks 2.5 apart (TM1.b 1.64; wider than the rule to cut the
# coupling between the tops, about 0.07 fF/um at 2.0 in the first draw), 2.0 from the plates'
# TopMetal1 and so 1.95 from the MIM (MIM.e 0.6). The grounded shields keep the tracks off the
# plates' edges, where a track met the bottom plates of other capacitors in the first draw.
TW, TG, SW = 2.0, 2.5, 2.0
VT0 = 0.05 + 2.0 + SW + 2.0                   # MIM edge to the first track's edge
GX = 2 * VT0 + 4 * TW + 3 * TG
# A horizontal channel holds the bottoms' Metal4 tracks (1.0 wide, 1.0 apart), 1.0 clear of the
# Metal5 plates, which reach 0.6 beyond the MIM: 0.6 + 1.0 + 4 + 3 + 1.0 + 0.6 = 10.2.
BW, BG = 1.0, 1.0
HT0 = 0.6 + BG
GY = 2 * HT0 + 4 * BW + 3 * BG
PX, PY = UNIT + GX, UNIT + GY
N = 6  # 4 x 4 units and a ring of dummies: a 6 x 6 grid, index 0 and 5 are dummies

# Common centroid (rows from the bottom, columns from the left, real units at 1..4): a Latin square,
# each capacitor once in every row and column, and each capacitor's four units symmetric about the
# centre (unit (i, j) and unit (5 - i, 5 - j) belong to the same capacitor).
# A = C1a, B = C1b, C = C2a, D = C2b.
PATTERN = ["DCBA",   # row 1 (bottom)
           "BADC",   # row 2
           "CDAB",   # row 3
           "ABCD"]   # row 4 (top)
NETS = {"A": ("T1A", "B1A"), "B": ("T1B", "B1B"), "C": ("T2A", "B2A"), "D": ("T2B", "B2B")}
# Each real column reaches its own vertical channel, each real row its own horizontal channel,
# placed point-symmetrically: columns 1 and 2 the channel on their left, 3 and 4 on their right;
# rows 1 and 2 the channel below, 3 and 4 above. Channel k lies between grid index k-1 and k;
# channel 3 (both ways) stays empty.
VCHAN = {1: 1, 2: 2, 3: 4, 4: 5}
HCHAN = {1: 1, 2: 2, 3: 4, 4: 5}
# Track t (t = 0 nearest the unit served) of each channel. Mirrored channels (1 and 5, 2 and 4) take
# reversed orders, so every net's stubs add up to the same length. Pair 1 (A, B) runs inside,
# each of its tracks between the other side of its pair and one of pair 2; pair 2 (C, D) outside,
# each next to a dummy column once.
ORDER = {1: "CABD", 5: "DBAC", 2: "CABD", 4: "DBAC"}
HEADERS = "CABD"  # headers' order, nearest the array first: again A and B between C and D


def mim_origin(i, j):
    """Lower left corner of the MIM of grid unit (i, j)."""
    return i * PX, j * PY


def serves(k):
    """+1: channel k serves the unit on its left (or below); -1: on its right (or above)."""
    return +1 if k >= 4 else -1


def vtrack_x(k, t):
    """Centre x of track t of vertical channel k, t counted from the unit it serves."""
    left = (k - 1) * PX + UNIT  # MIM edge left of the channel
    if serves(k) > 0:
        return left + VT0 + TW / 2 + t * (TW + TG)
    return left + GX - VT0 - TW / 2 - t * (TW + TG)


def htrack_y(k, t):
    """Centre y of track t of horizontal channel k, t counted from the unit it serves."""
    low = (k - 1) * PY + UNIT
    if serves(k) > 0:
        return low + HT0 + BW / 2 + t * (BW + BG)
    return low + GY - HT0 - BW / 2 - t * (BW + BG)


def tie(d, x, y):
    """A substrate tie: the kit's stack from Metal1 to TopMetal2 on a 1 um ptap1."""
    d.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2}, x, y)
    d.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)


def gain2_caps(ly):
    d = Drawer(ly, "gain2_caps")
    unit = {"w": "31.6u", "l": "31.6u"}
    width, height = (N - 1) * PX + UNIT, (N - 1) * PY + UNIT
    # Dummies' ties sit 3.0 outside their plate (TopMetal1 pad 2.05 from the MIM, MIM.e; 2.1 from the
    # plate's TopMetal1, TM1.b); the top headers (TopMetal2) start 2.0 above those pads (TM2.b).
    hdr_y = {net: height + 6.0 + TW / 2 + n * (TW + TG) for n, net in enumerate(HEADERS)}
    track_top = max(hdr_y.values()) + TW / 2
    # Bottom headers (Metal3, 1.0 wide, 1.0 apart) left of the dummies' ties (pads at -3.0 +- 0.35)
    bhdr_x = {net: -3.0 - 0.35 - 2.0 - BW / 2 - n * (BW + BG) for n, net in enumerate(HEADERS)}
    vlow = {}   # (channel, net): lowest stub y, where the top track ends
    hfar = {}   # (channel, net): stub x, where the bottom track ends

    for i in range(N):
        for j in range(N):
            x0, y0 = mim_origin(i, j)
            d.pcell("cmim", unit, x0, y0)
            cx, cy = x0 + UNIT / 2, y0 + UNIT / 2
            if 1 <= i <= 4 and 1 <= j <= 4:
                net = PATTERN[j - 1][i - 1]
                # top: TopVia2 on the plate 1.5 inside its edge, a TopMetal2 stub across the shield
                # to the net's TopMetal1 track
                k = VCHAN[i]
                tx = vtrack_x(k, ORDER[k].index(net))
                px = x0 + UNIT - 1.5 if serves(k) > 0 else x0 + 1.5
                d.via("TopMetal1", "TopMetal2", px, cy)
                d.via("TopMetal1", "TopMetal2", tx, cy)
                d.wire("TopMetal2", px, cy, tx, cy, TW)
                vlow[k, net] = cy
                # bottom: a Metal5 stub off the plate to the net's Metal4 track
                k = HCHAN[j]
                ty = htrack_y(k, ORDER[k].index(net))
                py = y0 + UNIT + 0.3 if serves(k) > 0 else y0 - 0.3
                d.wire("Metal5", cx, py, cx, ty, BW)
                d.via("Metal4", "Metal5", cx, ty, 2)
                hfar[k, net] = cx
            else:
                # dummy: top and bottom plates joined and tied to the substrate through a ptap1
                # (both plates on one net: LVS drops it as a shorted dummy)
                if i in (0, N - 1):
                    sx, sy = (x0 - 3.0 if i == 0 else x0 + UNIT + 3.0), cy
                    px, py = (x0 + 1.5 if i == 0 else x0 + UNIT - 1.5), cy
                    d.wire("Metal5", x0 - 0.3 if i == 0 else x0 + UNIT + 0.3, sy, sx, sy, BW)
                else:
                    sx, sy = cx, (y0 - 3.0 if j == 0 else y0 + UNIT + 3.0)
                    px, py = cx, (y0 + 1.5 if j == 0 else y0 + UNIT - 1.5)
                    d.wire("Metal5", sx, y0 - 0.3 if j == 0 else y0 + UNIT + 0.3, sx, sy, BW)
                d.via("TopMetal1", "TopMetal2", px, py)
                d.wire("TopMetal2", px, py, sx, sy, TW)
                tie(d, sx, sy)

    # Tops: TopMetal1 tracks from the top headers (TopMetal2, above the ring) down to the one unit
    # each serves; every track crosses all four headers. Mirrored units sit at mirrored heights,
    # so each net's tracks add up to the same length.
    for k, order in ORDER.items():
        for t, net in enumerate(order):
            tx = vtrack_x(k, t)
            d.box("TopMetal1", tx - TW / 2, vlow[k, net] - TW / 2, tx + TW / 2, track_top)
            d.via("TopMetal1", "TopMetal2", tx, hdr_y[net])
        # grounded shields along both sides of the channel, the array's full height, tied at the
        # bottom
        left = (k - 1) * PX + UNIT
        for sx in (left + 0.05 + 2.0 + SW / 2, left + GX - 0.05 - 2.0 - SW / 2):
            d.box("TopMetal1", sx - SW / 2, -3.0, sx + SW / 2, height)
            tie(d, sx, -3.0)
    x_first, x_last = vtrack_x(1, 3) - TW / 2, vtrack_x(5, 3) + TW / 2
    for net, y in hdr_y.items():
        d.wire("TopMetal2", x_first, y, x_last, y, TW)
        d.label("TopMetal2", NETS[net][0], x_first + 1.0, y)
    # Bottoms: Metal4 tracks from the bottom headers (Metal3, left of the ring) to the one unit each
    # serves; every track crosses all four headers.
    x_hdr = min(bhdr_x.values()) - BW / 2
    for k, order in ORDER.items():
        for t, net in enumerate(order):
            ty = htrack_y(k, t)
            d.box("Metal4", x_hdr, ty - BW / 2, hfar[k, net] + BW / 2, ty + BW / 2)
            d.via("Metal3", "Metal4", bhdr_x[net], ty, 2)
    y_first, y_last = htrack_y(1, 3) - BW / 2, htrack_y(5, 3) + BW / 2
    for net, x in bhdr_x.items():
        d.wire("Metal3", x, y_first, x, y_last, BW)
        d.label("Metal3", NETS[net][1], x, y_first + 1.0)
    return d.cell


# ---------------------------------------------------------------------------------------------
# MOS leaves: one row of the kit's MOS PCells, wired over two channels by hand-assigned tracks.
# ---------------------------------------------------------------------------------------------
# Every device stands with vertical gates on y = 0 (Activ from 0 to its finger width). Its
# source/drain strips (the PCell's Metal1, 0.16 wide) rise on Metal1 to their net's Metal2 track
# above the row; its gates join in a poly bar under the Activ, whose contact drops on Metal1 to the
# net's Metal2 track below the row. A net with pins on both sides climbs from its lower to its
# upper track on Metal3 past the row's end. Every track is assigned by hand in the leaf's table.
# Metal2 tracks 0.3 wide on a 0.8 pitch: a 2 x 2 via stack's 0.61 pad stays 0.35 from the next
# track (Mn.b 0.21).
MW, MP = 0.3, 0.8
class Row:
    """Devices placed left to right; pins collected for the tracks."""

    def __init__(self, d):
        self.d, self.x = d, 0.0
        self.up, self.down = {}, {}   # net: [x of each pin]
        self.bottom, self.rise = {}, {}  # the mirrored devices' strips and gates
        self.top = 0.0                # tallest Activ

    def gap(self, dx):
        self.x += dx

    def mos(self, kind, w, l, ng, strips, gate, flip=None, contact=0):
        # The PCell's geometry (read from it): strips 0.16 wide at x0 + 0.07, a finger pitch of
        # 0.51 + (L - 0.13), the first gate at x0 + 0.34, gates 0.18 past the Activ.
        """A MOS PCell at the cursor. w: total width (um), ng fingers; strips: the nets of its
        ng + 1 source/drain strips, left to right; gate: the net of its gates. flip = Y: mirrored
        under the gate channel with its Activ's top at Y (strips down to the bottom tracks, gates
        up). contact: the gate (index) whose poly carries the contact."""
        d, x0 = self.d, self.x
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        wf = w / ng
        pitch = 0.51 + l - 0.13
        xs = [x0 + 0.15 + n * pitch for n in range(ng + 1)]   # strip centres
        xg = [x0 + 0.34 + l / 2 + n * pitch for n in range(ng)]  # gate centres
        assert len(strips) == ng + 1
        xc, left, right = xg[contact], xg[0] - max(l, 0.3) / 2, xg[-1] + max(l, 0.3) / 2
        if flip is None:
            d.pcell(kind, params, x0, 0.0)
            for x, net in zip(xs, strips):
                self.up.setdefault(net, []).append((x, wf))
            # poly bar under the Activ joining the gates, its contact under one gate
            d.box("GatPoly", left, -0.58, right, -0.18)
            d.box("Cont", xc - 0.08, -0.51, xc + 0.08, -0.35)
            d.box("Metal1", xc - 0.13, -0.56, xc + 0.13, -0.30)
            self.down.setdefault(gate, []).append(xc)
            self.top = max(self.top, wf)
        else:
            Y = flip
            cell = self.d.ly.create_cell(kind, LIB, params)
            d.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, x0, Y)))
            for x, net in zip(xs, strips):
                self.bottom.setdefault(net, []).append((x, Y - wf))
            d.box("GatPoly", left, Y + 0.18, right, Y + 0.58)
            d.box("Cont", xc - 0.08, Y + 0.35, xc + 0.08, Y + 0.51)
            d.box("Metal1", xc - 0.13, Y + 0.30, xc + 0.13, Y + 0.56)
            self.rise.setdefault(gate, []).append((xc, Y + 0.4))
        self.x = x0 + 0.81 + (ng - 1) * pitch + (l - 0.13)
        return xs, xg

    def rppd(self, w, l, ends):
        """An rppd PCell (no bend) lying along the row at the cursor, its body on y 0..w; its end
        contacts rise to the nets ends = (left, right)."""
        self.d.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, self.x + 0.43, w, rot=3)
        self.up.setdefault(ends[0], []).append((self.x + 0.15, w - 0.02))
        self.up.setdefault(ends[1], []).append((self.x + 0.43 + l + 0.28, w - 0.02))
        self.x += l + 0.86

    def tap(self, kind, net, flip=None, h=1.0):
        """An ntap1 / ptap1 1 um wide at the cursor (Activ 0..h); its Metal1 rises to the net's track.
        flip = Y: in the mirrored row, Activ from Y - 1 to Y, its Metal1 down to the bottom track."""
        if flip is None:
            cell = self.d.pcell(kind, {"w": "1u", "l": f"{h:g}u"}, self.x, 0.0)
            # the rise starts 0.02 inside the PCell's Metal1 (its top 0.03 under the Activ's for a
            # 1 um tie, 0.14 under it for a 24 um one)
            m1 = cell.dbbox_per_layer(self.d.ly.layer(*L["Metal1"])).top
            self.up.setdefault(net, []).append((self.x + 0.5, m1 + 0.03))
            self.top = max(self.top, h)
        else:
            self.d.pcell(kind, {"w": "1u", "l": "1u"}, self.x, flip - 1.0)
            self.bottom.setdefault(net, []).append((self.x + 0.5, flip - 1.0))
        self.x += 1.0

    def wire_up(self, order_up, order_down, extra_up=None, label=(), bottom=None, trunks=None):
        """Draw the tracks: order_up / order_down list the nets of the tracks above / below, nearest
        the row first; a tuple (left net, right net) puts a mirrored pair on one track, each net on
        its own half. extra_up: {net: [x]} more places a net's upper track must reach (stacks).
        bottom = (y of the first bottom track, its nets in order, {net: x of its Metal3 climb}): the
        mirrored devices' channel. trunks: {net: x} where the net's vertical Metal3 trunk (drawn by
        the caller) passes: each of its tracks reaches it and drops a via there, and a net with
        tracks above and below climbs there instead of past the row's end. Returns {net: y} of the
        upper, lower and bottom tracks and {(net, side): (x min, x max)} of their spans."""
        d, trunks = self.d, trunks or {}

        def ys(order, y0, step):
            return {net: y0 + step * n for n, e in enumerate(order) for net in (e if isinstance(e, tuple) else (e,))}
        y_up = ys(order_up, self.top + 1.0, MP)
        y_dn = ys(order_down, -1.5, -MP)
        y_bt = ys(bottom[1], bottom[0], -MP) if bottom else {}
        both = [net for net in y_dn if net in y_up and net not in trunks]
        x_climb = {net: self.x + 1.0 + n * MP for n, net in enumerate(both)}
        x_climb.update({net: x for net, x in trunks.items() if net in y_up or net in y_dn})
        for net, pins in self.up.items():
            for x, top, *jog in pins:
                d.box("Metal1", x - 0.08, top - 0.05, x + 0.08, y_up[net] + (0.13 if jog else 0))
                if jog:   # a Metal1 jog along the track to a via beside the strip
                    d.box("Metal1", min(x, jog[0]) - 0.13, y_up[net] - 0.13, max(x, jog[0]) + 0.13, y_up[net] + 0.13)
                d.via("Metal1", "Metal2", jog[0] if jog else x, y_up[net])
        for net, xs in self.down.items():
            for x in xs:
                d.box("Metal1", x - 0.1, y_dn[net], x + 0.1, -0.4)
                d.via("Metal1", "Metal2", x, y_dn[net])
        for net, pins in self.rise.items():
            for x, y in pins:
                d.box("Metal1", x - 0.1, y, x + 0.1, y_dn[net])
                d.via("Metal1", "Metal2", x, y_dn[net])
        for net, pins in self.bottom.items():
            for x, y in pins:
                d.box("Metal1", x - 0.08, y_bt[net], x + 0.08, y + 0.05)
                d.via("Metal1", "Metal2", x, y_bt[net])
        span = {}
        pins = {"up": {net: [p[2] if len(p) > 2 else p[0] for p in v] for net, v in self.up.items()},
                "dn": {net: self.down.get(net, []) + [x for x, _ in self.rise.get(net, [])] for net in y_dn},
                "bt": {net: [x for x, _ in v] for net, v in self.bottom.items()}}
        for side, yd in (("up", y_up), ("dn", y_dn), ("bt", y_bt)):
            for net, y in yd.items():
                xs = pins[side].get(net, []) + ((extra_up or {}).get(net, []) if side == "up" else [])
                if side == "up" and bottom and net in bottom[2]:
                    xs.append(bottom[2][net])
                if net in x_climb:
                    xs.append(x_climb[net])
                    if net in trunks or side != "up":
                        d.via("Metal2", "Metal3", x_climb[net], y)
                if side == "bt" and net in bottom[2]:
                    xs.append(bottom[2][net])
                    d.via("Metal2", "Metal3", bottom[2][net], y)
                    d.via("Metal2", "Metal3", bottom[2][net], y_up[net])
                    d.box("Metal3", bottom[2][net] - 0.15, y - 0.1, bottom[2][net] + 0.15, y_up[net] + 0.1)
                span[net, side] = (min(xs), max(xs))
                d.box("Metal2", min(xs) - 0.3, y - MW / 2, max(xs) + 0.3, y + MW / 2)
        for net in both:
            x = x_climb[net]
            d.box("Metal3", x - 0.15, y_dn[net] - 0.1, x + 0.15, y_up[net] + 0.1)
            d.via("Metal2", "Metal3", x, y_up[net])
        for net in label:
            side = "up" if net in y_up else "dn"
            d.label("Metal2", net, span[net, side][0] - 0.2, (y_up if side == "up" else y_dn)[net])
        return y_up, y_dn, y_bt, span


def sw_boot(ly):
    """Locally bootstrapped NMOS switch (cells/sw_boot.sp), default sizes ws 18u, cbw 6.5u, cpw 3.8u."""
    d = Drawer(ly, "sw_boot")
    r = Row(d)
    r.tap("ptap1", "VSS")                       # the NMOS' body: substrate on VSS
    r.gap(1.0)
    # The main switch XMS, one finger of 18u as the netlist has it (the kit's model gives a narrow
    # finger less conductance per um: at ss, -40 C, 4.5u fingers 1.41 times the Ron of one 18u
    # finger, 9u fingers 1.18 times), lying under the gate channel (turned 270 degrees: its strips
    # run along the row, its gate contact at its left end), so that the row's other devices stay
    # short and the tracks of P and G low. A (the upper strip) runs on past the Activ's right end and
    # drops there, B drops under its strip; both to tracks under the device and up on Metal3.
    xms, yms, wms = 1.0, -4.5, 18.0
    d.pcell("nmos", {"w": f"{wms:g}u", "l": "0.13u", "ng": 1}, xms, yms, rot=3)
    d.box("GatPoly", xms - 0.58, yms - 0.555, xms - 0.18, yms - 0.255)
    d.box("Cont", xms - 0.51, yms - 0.485, xms - 0.35, yms - 0.325)
    d.box("Metal1", xms - 0.56, yms - 0.535, xms - 0.30, yms - 0.275)
    r.rise.setdefault("G", []).append((xms - 0.43, yms - 0.405))
    d.box("Metal1", xms + wms - 0.05, yms - 0.23, xms + wms + 0.9, yms - 0.07)
    r.bottom.setdefault("A", []).append((xms + wms + 0.8, yms - 0.23))
    r.bottom.setdefault("B", []).append((xms + wms - 1.0, yms - 0.74))
    r.mos("nmos", 1, 0.13, 1, ["CBOT", "A"], "G")        # XMB
    r.gap(1.0)
    r.mos("nmos", 2, 0.13, 1, ["CBOT", "VSS"], "CKB")    # XMG
    r.gap(1.0)
    r.mos("nmos", 0.5, 0.26, 1, ["G", "CBOT"], "CKB")    # XMD
    r.gap(1.0)
    r.mos("nmos", 1, 0.13, 1, ["P", "CBOT"], "G")        # XMPD
    # n-well on CT (XMC, XMT and their tap); NWell 0.31 around the PMOS (NW.c), 0.31 from NMOS Activ
    r.gap(1.5)
    w0 = r.x
    r.mos("pmos", 1, 0.13, 1, ["CT", "VDD"], "G")        # XMC
    r.gap(0.8)                                           # pSD 0.18 around each: 0.44 apart (pSD.b 0.31)
    r.mos("pmos", 3, 0.13, 2, ["G", "CT", "G"], "P")     # XMT, 2 fingers of 1.5u
    r.gap(0.6)
    r.tap("ntap1", "CT")
    # the well stays under 3.0 tall: a taller one gets a generated nBuLay (NBL.a against the tap's)
    d.box("NWell", w0 - 0.31, -0.31, r.x + 0.31, 2.31)
    # n-well on VDD (XMPU), 2.0 from the other (NW.b 0.62; different potentials)
    r.gap(2.0 + 0.62)
    w1 = r.x
    r.mos("pmos", 0.5, 0.5, 1, ["P", "VDD"], "CK")       # XMPU
    r.gap(0.6)
    r.tap("ntap1", "VDD")
    d.box("NWell", w1 - 0.31, -0.31, r.x + 0.31, 1.31)
    assert xms + wms + 0.8 < r.x + 1.0 + 3 * MP - 0.6, "XMS's A drop must stay left of the climbs"
    # A's and B's climbs right of the gate channel's three (G, P and CKB), then the boot capacitor
    # 6.5u x 6.5u, then P's 3.8u capacitor to CKB; each plate through a stub to a stack down to its
    # Metal2 track (cap_to_tracks). B's track nearest the row, beside A's only.
    climb = {"A": r.x + 1.0 + 3 * MP, "B": r.x + 1.0 + 4 * MP}
    order_up = ["B", "A", "CBOT", "G", "CT", "VDD", "P", "CKB", "VSS"]
    order_dn = ["G", "P", "CK", "CKB"]
    top = 2.0                                    # the row's tallest Activ (XMG)
    y_up = {net: top + 1.0 + n * MP for n, net in enumerate(order_up)}
    xcap = r.x + 1.0 + 5 * MP + 7.0
    reach = {"B": [climb["B"] - 2.0]}
    for net, x in cap_to_tracks(d, xcap, 6.5, "CT", "CBOT", y_up).items():
        reach.setdefault(net, []).append(x)
    # P's capacitor: its stacks 6.0 and 3.0 left of its MIM, clear of the boot capacitor's plates
    xcp = xcap + 6.5 + 0.6 + 2.1 + 6.0
    for net, x in cap_to_tracks(d, xcp, 3.8, "P", "CKB", y_up).items():
        reach.setdefault(net, []).append(x)
    r.wire_up(order_up, order_dn, reach, label=["A", "B", "CK", "CKB", "VDD", "VSS"],
              bottom=(yms - 1.71, ["A", "B"], climb))
    return d.cell


def cap_to_tracks(d, x, s, top, bot, y_up):
    """A square cap_cmim of side s at x, its plates over the two tracks: the top (PLUS) through
    TopVia2 and a TopMetal2 stub to a stack 6.0 left of the MIM, the bottom (MINUS, Metal5) through
    a tab to a stack 3.0 left (TopMetal1 pads 2.05 or more from the MIM, MIM.e). Returns the
    stacks' x for the tracks to reach."""
    yt, yb = y_up[top], y_up[bot]
    y0 = min(yt, yb) - 1.5
    assert max(yt, yb) <= y0 + s - 1.5, "the plate must cover both tracks"
    d.pcell("cmim", {"w": f"{s:g}u", "l": f"{s:g}u"}, x, y0)
    d.wire("Metal5", x - 0.3, yb, x - 3.0, yb, 0.6)
    d.via("Metal2", "Metal5", x - 3.0, yb, 2)
    d.via("TopMetal1", "TopMetal2", x + 1.5, yt)
    d.wire("TopMetal2", x + 1.5, yt, x - 6.0, yt, 2.0)
    d.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2}, x - 6.0, yt)
    return {top: x - 6.0, bot: x - 3.0}


def cmfb_g2(ly):
    """Switched-capacitor CMFB of ota_g2 (cells/cmfb_g2.sp): 19 MOS, CC 2 x 200 fF, CS 2 x 100 fF."""
    d = Drawer(ly, "cmfb_g2")
    r = Row(d)
    r.tap("ptap1", "VSS")
    r.gap(1.0)
    nmos = [(0.3, ["PDB", "VSS"], "PD"),                                   # XMNI
            (0.5, ["AP", "VCM"], "P2"), (0.5, ["AN", "VCM"], "P2"),       # XM1N XM2N
            (0.5, ["BP", "VBCM"], "P2"), (0.5, ["BN", "VBCM"], "P2"),     # XM3N XM4N
            (0.5, ["AP", "OUTP"], "P1"), (0.5, ["AN", "OUTN"], "P1"),     # XM5N XM6N
            (0.5, ["BP", "CMC"], "P1"), (0.5, ["BN", "CMC"], "P1")]       # XM7N XM8N
    for w, strips, gate in nmos:
        r.mos("nmos", w, 0.13, 1, strips, gate)
        r.gap(1.0)
    # one n-well on VDD for every PMOS and its tap
    r.gap(0.5)
    w0 = r.x
    pmos = [(0.5, ["PDB", "VDD"], "PD"), (0.5, ["CMC", "VDD"], "PDB"),     # XMPI XMK
            (1, ["AP", "VCM"], "P2B"), (1, ["AN", "VCM"], "P2B"),         # XM1P XM2P
            (1, ["BP", "VBCM"], "P2B"), (1, ["BN", "VBCM"], "P2B"),       # XM3P XM4P
            (1, ["AP", "OUTP"], "P1B"), (1, ["AN", "OUTN"], "P1B"),       # XM5P XM6P
            (1, ["BP", "CMC"], "P1B"), (1, ["BN", "CMC"], "P1B")]         # XM7P XM8P
    for w, strips, gate in pmos:
        r.mos("pmos", w, 0.13, 1, strips, gate)
        r.gap(0.8)                                       # pSD.b 0.31 between the PMOS
    r.tap("ntap1", "VDD")
    d.box("NWell", w0 - 0.31, -0.31, r.x + 0.31, 1.31)
    order_up = ["VSS", "VDD", "VCM", "VBCM", "PDB", "OUTP", "CMC", "OUTN", "AP", "BP", "AN", "BN"]
    order_dn = ["PDB", "PD", "P1", "P1B", "P2", "P2B"]
    y_up = {net: r.top + 1.0 + n * MP for n, net in enumerate(order_up)}
    # caps right of the Metal3 climb (one net climbs: PDB); 9.0 between a MIM and the next one's
    # stacks
    x = r.x + 1.0 + MP + 8.0
    extra = {}
    for s, top, bot in ((11.5, "OUTP", "CMC"), (11.5, "OUTN", "CMC"), (8.2, "AP", "BP"), (8.2, "AN", "BN")):
        for net, xs in cap_to_tracks(d, x, s, top, bot, y_up).items():
            extra.setdefault(net, []).append(xs)
        x += s + 9.0
    r.wire_up(order_up, order_dn, extra, label=["VDD", "VSS", "OUTP", "OUTN", "CMC", "VCM", "VBCM",
                                                 "PD", "P1", "P1B", "P2", "P2B"])
    return d.cell


def cap_jog(d, x, s, top, bot, y_up, side=-1):
    """A square cap_cmim of side s at x, centred between its two tracks; the top (PLUS) through
    TopVia2 at the plate's centre and a TopMetal2 stub and jog to a stack 6.0 beside the MIM, the
    bottom (MINUS, Metal5) through a tab and jog to a stack 3.0 beside it; side -1: the stacks left
    of the MIM, +1: right (the mirror image). Returns the stacks' x."""
    yt, yb = y_up[top], y_up[bot]
    yc = (yt + yb) / 2
    d.pcell("cmim", {"w": f"{s:g}u", "l": f"{s:g}u"}, x, yc - s / 2)
    edge = x if side < 0 else x + s
    xv, xb, xt = edge - side * min(1.5, s / 2), edge + 3.0 * side, edge + 6.0 * side
    d.wire("Metal5", edge + 0.3 * side, yc, xb, yc, 0.6)
    d.wire("Metal5", xb, yc, xb, yb, 0.6)
    d.via("Metal2", "Metal5", xb, yb, 2)
    d.via("TopMetal1", "TopMetal2", xv, yc)
    d.wire("TopMetal2", xv, yc, xt, yc, 2.0)
    d.wire("TopMetal2", xt, yc, xt, yt, 2.0)
    d.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2}, xt, yt)
    return {top: xt, bot: xb}


def alt(drain, source, ng):
    """The strips of an ng-finger device: drain, source, drain, ..."""
    return [drain if n % 2 == 0 else source for n in range(ng + 1)]


# Folded rows: each row of ota_g2 is a half (N side: FN, AN, PN, OUTP, ZP, INP) drawn from the
# row's outer end inwards, a centre, and the half's mirror image (P side), so every N-side track
# has a P-side twin of the same length on the same y with mirrored neighbours. Rows are subcells
# stacked on the pair's axis (x = 0); nets that join rows do so on vertical Metal3 trunks.
SWAP = dict(zip("FN AN PN OUTP ZP INP".split(), "FP AP PP OUTN ZN INN".split()))
SWAP.update({b: a for a, b in SWAP.items()})


def dev(kind, wf, l, ng, dn, g, sn, c=0):
    """A MOS entry: ng fingers of wf/l, strips drain, source, drain, ...; gate contact on finger c."""
    return ("mos", kind, wf, l, ng, alt(dn, sn, ng), g, c)


def width(e):
    """The cursor's advance for a row entry."""
    if isinstance(e, (int, float)):
        return e
    return {"mos": lambda: 0.3 + e[4] * (0.38 + e[3]), "tap": lambda: 1.0, "rppd": lambda: e[2] + 0.86}[e[0]]()


def mirror(half):
    """The mirror image of a half row: order and strips reversed, N and P nets exchanged."""
    out = []
    for e in reversed(half):
        if isinstance(e, tuple) and e[0] == "mos":
            out.append(e[:5] + ([SWAP.get(n, n) for n in reversed(e[5])], SWAP.get(e[6], e[6]), e[4] - 1 - e[7]))
        elif isinstance(e, tuple) and e[0] == "tap":
            out.append((e[0], e[1], SWAP.get(e[2], e[2])))
        elif isinstance(e, tuple) and e[0] == "rppd":
            out.append(e[:3] + (SWAP.get(e[4], e[4]), SWAP.get(e[3], e[3])))
        else:
            out.append(e)
    return out


def sym_row(ly, name, half, axis=(), cl=(), cr=()):
    """A row subcell: half + cl + axis + cr + mirror(half), the shorter of cl and cr padded so that
    the axis entries sit on the row's middle. axis entries may be functions drawing into the Row.
    Returns the Drawer, the Row and the row's middle (its x = 0 once placed)."""
    d = Drawer(ly, name)
    r = Row(d)
    pad = sum(map(width, cl)) - sum(map(width, cr))
    cl, cr = [max(-pad, 0.0)] + list(cl), list(cr) + [max(pad, 0.0)]
    for e in list(half) + cl + list(axis) + cr + mirror(half):
        if callable(e):
            e(r)
        elif isinstance(e, (int, float)):
            r.gap(e)
        elif e[0] == "mos":
            r.mos(e[1], e[2] * e[4], e[3], e[4], e[5], e[6], contact=e[7])
        elif e[0] == "tap":
            r.tap(e[1], e[2])
        else:
            r.rppd(e[1], e[2], e[3:])
    return d, r, r.x / 2


def track_ys(top, order):
    return {net: top + 1.0 + n * MP for n, e in enumerate(order) for net in (e if isinstance(e, tuple) else (e,))}


# ota_g2's Miller capacitors (square side) and zero resistors (rppd length), um, as cells/ota_g2.sp
CC, RZ = 54.8, 8


def ota_g2(ly):
    """Two-stage Miller OTA of gain2 (cells/ota_g2.sp): 31 MOS, 2 rppd and 2 Miller cmim,
    folded into seven rows symmetric about the input pair's axis. Every
    m-device is PCell fingers (a finger = the schematic's device); the shared devices XMIB, XMT,
    XMND and XMNCD are split into two halves, one each side of the axis (LVS merges them). The input
    pair is a cross-coupled quad (XM1 = A on INP, XM2 = B on INN, 15-finger pieces: A B over B A)."""
    top = Drawer(ly, "ota_g2")
    P, N = "pmos", "nmos"
    ptap, ntap = ("tap", "ptap1", "VSS"), ("tap", "ntap1", "VDD")
    rows = []   # (name, drawer, row, middle, up order, down order, bottom, extra up)

    # E1: the Miller capacitors XCC1/XCC2 (CC um square, OUTP to ZP), stacks on their outer sides;
    # 8.0 between the row's end and a capacitor holds its stacks (3.0 and 6.0 out) and the trunks,
    # 4.0 from each capacitor to the axis holds the shared nets' trunks between them
    d, r, mid = sym_row(ly, "ota_g2_e1", [CC + 11.0], cl=[1.0], cr=[1.0])
    up = [("OUTP", "OUTN"), ("ZP", "ZN")]
    y = track_ys(r.top, up)
    extra = {}
    for x, side in ((8.0, -1), (2 * mid - 8.0 - CC, 1)):
        t, b = ("OUTP", "ZP") if side < 0 else ("OUTN", "ZN")
        for net, xs in cap_jog(d, x, CC, t, b, y, side).items():
            extra.setdefault(net, []).append(xs)
    rows.append(("e1", d, r, mid, up, [], None, extra))

    # E2: the zero resistors XRZ1/XRZ2 (rppd 1u x RZ, ZP to AN) at the ends. The 28.0 between each
    # resistor and the axis held the wire-load estimates XWAN and XWFN (3.65 um cmim to VSS) while
    # ota_g2.sp had them; the extraction replaces them, so the space is left as it was (the AN and
    # FN trunks below pass through it).
    d, r, mid = sym_row(ly, "ota_g2_e2", [("rppd", 1, RZ, "ZP", "AN"), 28.0], cl=[1.0], cr=[1.0])
    up = ["VSS", ("AN", "AP"), ("ZP", "ZN"), ("FN", "FP")]
    y = track_ys(r.top, up)
    rows.append(("e2", d, r, mid, up, [], None, {}))

    # A: NMOS on the substrate. Outer end to the axis: driver XMD1 (2 x 6u/0.5u), AN's clamp XMKAN,
    # cascode XMC1 (10 x 8u/1u), sink XMN1 (20 x 9u/1.5u) as two pieces of 10 fingers, a substrate
    # tie at the end, between XMC1 and XMN1, between XMN1's pieces and on XMN1's inner side, so that
    # every part of the N+ Activ lies within LU.b's 20 um of a tie (within 14 um); centre: the
    # VN and VNC diodes' halves (5 of their 10 units each side), XMB3,
    # the PD inverter's and VNC clamp's NMOS; on the axis the Miller reset XMRS (4u/0.13u), whose
    # AN and AP strips jog 0.35 outwards to vias, so AN and AP share one track, between two ties
    # (the ties on XMN1's inner sides are 25 um from it).
    def xmrs(r):
        r.tap("ptap1", "VSS")
        r.gap(1.0)
        xs, _ = r.mos(N, 4, 0.13, 1, ["AN", "AP"], "RS")
        r.up["AN"][-1] += (xs[0] - 0.35,)
        r.up["AP"][-1] += (xs[1] + 0.35,)
        r.gap(1.0)
        r.tap("ptap1", "VSS")

    half = [ptap, 1.0, dev(N, 6, 0.5, 2, "OUTP", "AN", "VSS"), 1.0, dev(N, 0.5, 0.13, 1, "AN", "PD", "VSS"), 1.0,
            dev(N, 8, 1, 10, "AN", "VNC", "FN"), 1.0, ptap, 1.0, dev(N, 9, 1.5, 10, "FN", "VN", "VSS"), 1.0, ptap,
            1.0, dev(N, 9, 1.5, 10, "FN", "VN", "VSS"), 1.0, ptap, 1.0]
    cl = [dev(N, 9, 1.5, 5, "VN", "VN", "VSS"), 1.0, dev(N, 8, 1, 5, "VNC", "VNC", "VN"), 1.0,
          dev(N, 9, 1.5, 1, "VPC", "VN", "VSS"), 1.0]
    cr = [1.0, dev(N, 0.3, 0.13, 1, "PDB", "PD", "VSS"), 1.0, dev(N, 0.5, 0.13, 1, "VNC", "PD", "VSS"), 1.0,
          dev(N, 8, 1, 5, "VNC", "VNC", "VN"), 1.0, dev(N, 9, 1.5, 5, "VN", "VN", "VSS")]
    d, r, mid = sym_row(ly, "ota_g2_a", half, [xmrs], cl, cr)
    rows.append(("a", d, r, mid, ["VSS", ("OUTP", "OUTN"), ("AN", "AP"), ("FN", "FP"), "VN", "VNC", "VPC", "PDB"],
                 [("AN", "AP"), "VNC", "VN", "PD", "RS"], None, {}))

    # B: the input quad in its TAIL well on the axis, the tail XMT (20 x 8u/2u) and the IB diode XMIB
    # (2 x 8u/2u) split into halves on either side in VDD wells. Each of XM1/XM2's 30 units is one
    # finger of 8u/0.5u, in two pieces of NQ = 15; an odd piece ends on a TAIL strip, so the left
    # pieces run drain ... TAIL and the right ones TAIL ... drain, the quad's mirror image, TAIL's
    # strips facing across the axis; each gate contact on the finger nearest the axis (the lower
    # piece's on the next one, so the two drops to the gate channel stand apart). The gate channel
    # holds INP, IB, INN (INP and INN each one track from the channel's middle); the lower pieces'
    # strips drop to bottom tracks, where FN and FP cross the axis to their trunks with TAIL's track
    # between them (TAIL beside FN alone left FN 0.42 fF above FP).
    y_low = -1.5 - 2 * MP - 0.15 - 1.0   # the lower pieces' Activ top
    piece = {"A": ("FN", "INP"), "B": ("FP", "INN")}
    NQ = 15

    def strips(net, rev):
        return alt(net, "TAIL", NQ)[::-1] if rev else alt(net, "TAIL", NQ)

    def quad(r):
        q0 = r.x
        r.tap("ntap1", "TAIL", flip=y_low)
        r.x -= 1.0
        r.tap("ntap1", "TAIL")
        r.gap(0.8)
        for hi, lo, chi, clo, rev in (("A", "B", NQ - 1, NQ - 2, False), ("B", "A", 0, 1, True)):
            x = r.x
            r.mos(P, 8 * NQ, 0.5, NQ, strips(piece[lo][0], rev), piece[lo][1], flip=y_low, contact=clo)
            r.x = x
            r.mos(P, 8 * NQ, 0.5, NQ, strips(piece[hi][0], rev), piece[hi][1], contact=chi)
            r.gap(0.8)
        r.tap("ntap1", "TAIL", flip=y_low)
        r.x -= 1.0
        r.tap("ntap1", "TAIL")
        r.d.box("NWell", q0 - 2.0, y_low - 8.0 - 0.31, r.x + 2.0, 8.31)

    half = [ntap, 0.8, dev(P, 8, 2, 1, "IB", "IB", "VDD"), 0.8, dev(P, 8, 2, 10, "TAIL", "IB", "VDD"), 0.8, ntap]
    # 5.5 between the VDD well's tap and the TAIL well's: each well 2.0 past its taps (NBL.a, met in
    # the first draw), 1.5 between the wells
    d, r, mid = sym_row(ly, "ota_g2_b", half + [5.5], [quad], [], [])
    wh = sum(map(width, half))
    for x0 in (0.0, 2 * mid - wh):
        d.box("NWell", x0 - 2.0, -1.3, x0 + wh + 2.0, 8.31)
    rows.append(("b", d, r, mid, ["VDD", "TAIL", ("FN", "FP"), "IB"], ["INP", "IB", "INN"],
                 (y_low - 8.0 - 1.0, ["FN", "TAIL", "FP"], {}), {}))

    # C: PMOS in one VDD well. Outer end to the axis: stage-1 load XMPT1 (10 x 8u/2u), a tie,
    # cascode XMPC1 (5 x 8u/1u); centre: the VNC branch's XMBF (7 units) and XMBC (the 3 CMC units),
    # a tie on the axis, the VPC diode XMPCD and the power-down PMOS (XMPI and the clamps of IB, CMC,
    # VPC). The tie between load and cascode keeps XMBF's middle within LU.a's 20 um of a tie
    # (about 17 to it and to the axis's).
    half = [ntap, 0.8, dev(P, 8, 2, 10, "PN", "IB", "VDD"), 0.8, ntap, 0.8, dev(P, 8, 1, 5, "AN", "VPC", "PN"), 0.8]
    cl = [dev(P, 8, 2, 7, "VNC", "IB", "VDD"), 0.8, dev(P, 8, 2, 3, "VNC", "CMC", "VDD"), 0.8]
    cr = [0.8, dev(P, 1, 4, 1, "VPC", "VPC", "VDD")] + sum(
        ([0.8, dev(P, 0.5, 0.13, 1, dn, g, "VDD")] for dn, g in (("PDB", "PD"), ("IB", "PDB"), ("CMC", "PDB"), ("VPC", "PDB"))), [])
    d, r, mid = sym_row(ly, "ota_g2_c", half, [ntap], cl, cr)
    d.box("NWell", -2.0, -1.3, 2 * mid + 2.0, 8.31)
    rows.append(("c", d, r, mid, ["VDD", ("PN", "PP"), ("AN", "AP"), "VNC", "VPC", "IB", "CMC", "PDB"],
                 ["IB", "VPC", "PD", "PDB", "CMC"], None, {}))

    # D1, D2: the output loads XML1/XML2 (22 x 8u/2u), 11 fingers a side in each row, ties at both
    # ends of every half (LU.a: no Activ more than 20 um from a tie)
    for name in ("d1", "d2"):
        d, r, mid = sym_row(ly, "ota_g2_" + name, [ntap, 0.8, dev(P, 8, 2, 11, "OUTP", "IB", "VDD"), 0.8, ntap, 1.0])
        d.box("NWell", -2.0, -1.3, 2 * mid + 2.0, 8.31)
        rows.append((name, d, r, mid, ["VDD", ("OUTP", "OUTN")], ["IB"], None, {}))

    # Trunks (x from the axis): each N-side net's at -x, its P twin's at +x. AN and FN where the
    # places of XWAN's and XWFN's stacks were (row E2, now empty); OUTP and ZP 1.0 outside XCC1's
    # stacks (CC + 10.0 and CC + 7.0 out: a trunk's via on a stack's 2 x 2 cuts broke V2.b); the
    # shared nets 0.8 apart across the axis (Metal3 is free over every row: the rows use Metal1 and
    # Metal2).
    trunks = {"AN": -20.0, "FN": -15.35, "OUTP": -(CC + 11.0), "ZP": -(CC + 8.0)}
    trunks.update({SWAP[n]: -x for n, x in trunks.items()})
    trunks.update({n: 0.8 * k for k, n in zip(range(-5, 6), "IB VSS PDB VPC VN TAIL VNC PD CMC VDD".split())})
    ys, y = {}, 0.0
    for name, d, r, mid, up, dn, bt, extra in rows:
        tr = {n: x + mid for n, x in trunks.items()}
        tracks = r.wire_up(up, dn, extra, bottom=bt, trunks=tr)
        box = d.cell.dbbox()
        dy = y - box.bottom
        top.cell.insert(pya.DCellInstArray(d.cell.cell_index(), pya.DTrans(-mid, dy)))
        y = box.top + dy + 1.5
        for t in tracks[:3]:
            for n, yy in t.items():
                ys.setdefault(n, []).append(yy + dy)
        for n in ("INP", "INN", "RS"):
            if n in tracks[1]:
                top.label("Metal2", n, tracks[3][n, "dn"][0] - mid, tracks[1][n] + dy)
    for n, x in trunks.items():
        if n in ys:
            top.box("Metal3", x - 0.15, min(ys[n]) - 0.1, x + 0.15, max(ys[n]) + 0.1)
            if n in ("VDD", "VSS", "OUTP", "OUTN", "CMC", "IB", "PD"):
                top.label("Metal3", n, x, max(ys[n]))
    return top.cell


# ---------------------------------------------------------------------------------------------
# gain2's other switches, one leaf a size (cells/gain2_tgM.sp, gain2_nsW.sp: gain2.sp's gain2_tg and
# gain2_ns at the sizes it uses). A transmission gate: its NMOS (width wn * m, gate C) between
# substrate ties, its PMOS (wp * m, gate CB) between ties in a VDD well, each as nf fingers (the
# strips alternate A and B); nf is below m so that the extracted netlist, one MOS a finger, stays
# small enough for the stage's transient (CI's time), and a finger's width stays on the 10 nm grid.
# An NMOS switch: fingers of 24u (one of 1u) between ties, as wide as the netlist's single device
# (gain2_ns24) or half of it (gain2_ns48): the kit's model gives a narrow finger less conductance per
# um, so the 6u fingers drawn before had 1.4 (24u) and 1.6 (48u) times the netlist's Ron at ss,
# -40 C, and the R slot's reset path did not settle (docs/design-notes.md, Layout of gain2).
# ---------------------------------------------------------------------------------------------
def gain2_switch(ly, name, wn, wp=0, m=1, nf=None):
    d = Drawer(ly, name)
    r = Row(d)
    ng = (nf or m) if wp else max(1, round(wn / 24))
    # the NMOS switches' ties as tall as their 24u fingers: a finger's top is 23 um from a 1 um tie
    # at its foot (LU.b: every part of N+ Activ within 20 um of a substrate tie)
    h = 1.0 if wp else max(1.0, wn / ng)
    r.tap("ptap1", "VSS", h=h)
    r.gap(1.0)
    # the NMOS switches' B outside (gain2_ns48's VICM), so that A (the ground) takes the shared strip
    r.mos("nmos", wn * m, 0.13, ng, alt("A", "B", ng) if wp else alt("B", "A", ng), "C", contact=ng // 2)
    r.gap(1.0)
    r.tap("ptap1", "VSS", h=h)
    if wp:
        r.gap(3.0)
        w0 = r.x
        r.tap("ntap1", "VDD")
        r.gap(0.8)
        r.mos("pmos", wp * m, 0.13, ng, alt("A", "B", ng), "CB", contact=ng // 2)
        r.gap(0.8)
        r.tap("ntap1", "VDD")
        d.box("NWell", w0 - 2.0, -1.3, r.x + 2.0, wp * m / ng + 0.31)   # 2.0 past the ties (NBL.a, as in ota_g2)
    r.wire_up(["VSS", "VDD", "A", "B"] if wp else ["VSS", "A", "B"], ["C", "CB"] if wp else ["C"],
              label=["A", "B", "C", "VSS"] + (["CB", "VDD"] if wp else []))
    return d.cell


# (leaf, wn, wp, m, nf): input, feedback, flip, R-slot output and RST transmission gates (gain2.sp's
# sizes, drawn as nf fingers: 10 of 6.5u / 13u, 20 of 8.6u / 17.2u, 20 of 7.4u / 14.8u, 10 of
# 8.4u / 16.8u, 1 of 1u / 2u); the tops' and R slot's NMOS switches and the RST hold's
SWITCHES = [("gain2_tg13", 5, 10, 13, 10), ("gain2_tg43", 4, 8, 43, 20), ("gain2_tg37", 4, 8, 37, 20),
            ("gain2_tg21", 4, 8, 21, 10), ("gain2_tg1", 1, 2, 1, 1),
            ("gain2_ns24", 24, 0, 1, None), ("gain2_ns48", 48, 0, 1, None), ("gain2_ns1", 1, 0, 1, None)]
SWITCH_LEAVES = [functools.partial(gain2_switch, name=n, wn=wn, wp=wp, m=m, nf=nf)
                 for n, wn, wp, m, nf in SWITCHES]


LEAVES = [gain2_caps, sw_boot, cmfb_g2, ota_g2] + SWITCH_LEAVES


# ---------------------------------------------------------------------------------------------
# gain2: the leaves joined into one cell, wired as cells/gain2.sp wires them.
# ---------------------------------------------------------------------------------------------
# Floorplan (um, the array's origin): the capacitor array; left of it four rows of the bottoms'
# switches, one row a capacitor (input, feedback, flip and VCM switch), each row's channel holding
# its bottom's Metal4 track, which runs straight on to that bottom's Metal3 header; above the array
# the tops' row (the eight top switches beside the headers' stacks, the R slot's and RST's ground
# switches, the grounds' wire loads, RST's inverter on the axis), the shared channel, and the
# amplifier's row (ota_g2 on the array's axis, the output switches and wire loads beside it,
# cmfb_g2 at the right). Side b is side a mirrored about the array's vertical axis, so G2A's pins
# and G2B's are mirror images and their Metal4 tracks have the same length.
# Wiring: a leaf's pin (its Metal2 track, or an ota_g2 trunk on Metal3) reaches its net's Metal4
# track in the row's channel by a vertical Metal3 corridor (0.3 wide, corridors at least 0.8 apart);
# channels reach each other through a spine of vertical Metal3 lanes between the rows and the array,
# one lane a net, where every port is labelled. Metal4 and Metal3 are free outside the array: the
# leaves use Metal1 and Metal2 (ota_g2's trunks and the stacks' pads are Metal3 and are avoided).
# In the shared channel VSS tracks lie on both sides of each ground's and each output's track.
# gain2.sp's estimated ground wire loads XWG_A/XWG_B (20 fF cmim each) were drawn while gain2.sp had
# them (LVS); the grounds' wiring is extracted, so gain2.sp dropped them and so does the drawing
# (False). XWO_P/XWO_N stand for the outputs' wire to int1, outside this cell, and stay.
GROUND_LOADS = False
EXT = 1.6           # a Metal2 track may run on this far past its leaf to a corridor (leaves 4.0 apart)
CW, CP = 0.3, 0.8   # corridor, lane and track width; their pitch (spacing 0.5 against Mn.b 0.21)

# Every instance of gain2.sp: name, leaf, {leaf pin: net}. The switches' pin names are the leaves'
# (A B C CB VDD VSS); sw_boot's are its own; wire loads: TOP and VSS.
def _tg(a, b, c, cb):
    return {"A": a, "B": b, "C": c, "CB": cb, "VDD": "VDD", "VSS": "VSS"}


def _ns(a, b, c):
    return {"A": a, "B": b, "C": c, "VSS": "VSS"}


# the bottoms' rows: (bottom, input net, input phase, feedback output, feedback phase, flip output,
# flip phase, VCM phase), as gain2.sp's XS*_IN, _FB, _FL, _CM
BOTTOM_ROWS = [("B2A", "VINN", "S2", "OUTN", "S1", "OUTP", "F2", "V2"),   # j = 1 (lowest)
               ("B1A", "VINP", "S1", "OUTN", "S2", "OUTP", "F1", "V1"),
               ("B1B", "VINN", "S1", "OUTP", "S2", "OUTN", "F1", "V1"),
               ("B2B", "VINP", "S2", "OUTP", "S1", "OUTN", "F2", "V2")]
BOTTOM_OF = {"B1A": "A", "B1B": "B", "B2A": "C", "B2B": "D"}
# each top: its own-ground switch (T*) and its crossed switch (F*)
TOPS = {"T1A": ("G2A", "G2B", "T1", "F1"), "T1B": ("G2B", "G2A", "T1", "F1"),
        "T2A": ("G2A", "G2B", "T2", "F2"), "T2B": ("G2B", "G2A", "T2", "F2")}
TOP_OF = {"T1A": "A", "T1B": "B", "T2A": "C", "T2B": "D"}
PORTS = ("VDD VSS VINP VINN OUTP OUTN VCM VICM IB PD RST RE R RB S1 S1B S2 S2B F1 F1B F2 F2B V1 V1B "
         "V2 V2B T1 T2 Q1 Q1B Q2 Q2B").split()


def wire_load(ly, name, s):
    """A wire-load stand-in (gain2.sp's XWG_*, XWO_*): a square cap_cmim of side s, top plate TOP,
    bottom VSS, each on a Metal2 track (as ota_g2's XWAN)."""
    d = Drawer(ly, name)
    y = {"VSS": 0.0, "TOP": MP}
    xs = cap_jog(d, 7.0, s, "TOP", "VSS", y)
    for net in ("VSS", "TOP"):
        d.box("Metal2", 0.0, y[net] - MW / 2, xs[net] + 0.35, y[net] + MW / 2)
        d.label("Metal2", net, 0.2, y[net])
    return d.cell


def rst_inverter(ly):
    """RST's inverter: the kit's sg13g2_inv_1 as drawn in its GDS, with Metal2 stubs on its pins
    (vias on A's and Y's Metal1 and on the rails) for the corridors."""
    src = pya.Layout()
    src.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    inv = ly.create_cell("sg13g2_inv_1")
    inv.copy_tree(src.cell("sg13g2_inv_1"))
    d = Drawer(ly, "gain2_rsti")
    d.cell.insert(pya.DCellInstArray(inv.cell_index(), pya.DTrans()))
    # (net, via on the cell's Metal1, stub from x to x): A's pad, Y's bar, the rails' left ends
    for net, xv, yv, x1, x2 in (("VSS", 0.2, 0.0, -3.0, 4.5), ("A", 0.47, 1.685, -3.0, 0.47),
                                ("Y", 0.97, 2.6, 0.97, 4.5), ("VDD", 0.2, 3.78, -3.0, 4.5)):
        d.via("Metal1", "Metal2", xv, yv)
        d.box("Metal2", x1 - 0.15, yv - MW / 2, x2 + 0.15, yv + MW / 2)
        d.label("Metal2", net, x1, yv)
    return d.cell


class Inst:
    """A leaf placed in gain2: its pins in gain2's coordinates and its Metal3 as obstacles."""

    def __init__(self, top, cell, trans, nets, name):
        self.cell, self.t, self.nets, self.name = cell, trans, nets, name
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        ly = cell.layout()
        self.box = cell.dbbox().transformed(trans)
        self.obst = [p.bbox().to_dtype(ly.dbu).transformed(trans)
                     for p in pya.Region(cell.begin_shapes_rec(ly.layer(*L["Metal3"]))).merged().each()]
        self.obst2 = [p.bbox().to_dtype(ly.dbu).transformed(trans)
                      for p in pya.Region(cell.begin_shapes_rec(ly.layer(*L["Metal2"]))).merged().each()]
        self.pins = []   # (net, layer, x0, x1, y): a Metal2 track's span, or a trunk (x, x, its lowest y)
        for lname in ("Metal2", "Metal3"):
            reg = pya.Region(cell.begin_shapes_rec(ly.layer(*L[lname]))).merged()
            for s in cell.shapes(ly.layer(*LABEL[lname])).each():
                if not s.is_text() or s.text_string not in nets:
                    continue
                p = s.text.trans.disp
                hit = reg.interacting(pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                b = hit.bbox().to_dtype(ly.dbu).transformed(trans)
                pt = pya.DPoint(p.x * ly.dbu, p.y * ly.dbu)
                pt = trans * pt
                if lname == "Metal2":
                    self.pins.append((nets[s.text_string], lname, b.left, b.right, pt.y))
                else:
                    self.pins.append((nets[s.text_string], lname, pt.x, pt.x, b.bottom))


class Router:
    """Corridors, channels and lanes, drawn into gain2's top cell."""

    def __init__(self, d):
        self.d = d
        self.corr = []        # (x, y low, y high, net)
        self.tracks = {}      # channel: {track name: y}
        self.reach = {}       # (channel, net): [x of every corridor, lane or header on the track]
        self.m2 = []          # the Metal2 extensions drawn

    def channel(self, name, y0, order):
        self.tracks[name] = {t: y0 + n * CP for n, t in enumerate(order)}
        return y0 + (len(order) - 1) * CP

    def free(self, x, ylo, yhi, net, obst=()):
        for cx, a, b, n in self.corr:
            if abs(cx - x) < CP - 1e-6 and (n != net or abs(cx - x) > 1e-6) and a < yhi + 0.5 and ylo < b + 0.5:
                return False
        box = pya.DBox(x - CW / 2 - 0.3, ylo - 0.6, x + CW / 2 + 0.3, yhi + 0.6)   # the drawn ends + 0.3
        return not any(box.overlaps(o) for o in obst)

    def corridor(self, ch, net, x, y, via2=True):
        """A Metal3 corridor at x from y to the net's track in channel ch."""
        yt = self.tracks[ch][net]
        lo, hi = min(y, yt), max(y, yt)
        self.d.box("Metal3", x - CW / 2, lo - 0.3, x + CW / 2, hi + 0.3)
        if via2:
            self.d.via("Metal2", "Metal3", x, y)
        self.d.via("Metal3", "Metal4", x, yt)
        self.corr.append((x, lo, hi, net))
        self.reach.setdefault((ch, net), []).append(x)

    def connect(self, inst, ch, prefer=None, fixed=None):
        """Every pin of inst to channel ch. prefer: {pin index: x} tried first (the mirror twin's
        choice); fixed: {net: x} a Metal2 extension from the track's nearer end to x. Returns the
        chosen x of every pin."""
        yt_all = self.tracks[ch]
        chosen = {}
        # narrow spans (a gate's contact) choose first
        for k, (net, layer, x0, x1, y) in sorted(enumerate(inst.pins), key=lambda e: e[1][3] - e[1][2]):
            yt = yt_all[net]
            up = yt > y
            edge = inst.box.top if up else inst.box.bottom
            if layer == "Metal3":          # a trunk: extend it to the track
                self.corridor(ch, net, x0, y if not up else edge, via2=False)
                chosen[k] = x0
                continue
            if fixed and net in fixed:
                x = fixed[net]
                xe = x1 if x > x1 else x0
                self.d.box("Metal2", min(x, xe) - 0.15, y - MW / 2, max(x, xe) + 0.15, y + MW / 2)
                self.corridor(ch, net, x, y)
                chosen[k] = x
                continue
            # inside the span first, then along the track's extension up to EXT past the leaf
            cands = [x0 + 0.25 + 0.1 * i for i in range(int((x1 - x0 - 0.5) / 0.1) + 1)]
            out = [inst.box.left - EXT + 0.1 * i for i in range(int((inst.box.width() + 2 * EXT) / 0.1) + 1)]
            cands += sorted((x for x in out if not x0 + 0.2 <= x <= x1 - 0.2),
                            key=lambda x: min(abs(x - x0), abs(x - x1)))
            if prefer and k in prefer:
                cands.insert(0, prefer[k])
            lo, hi = (y, max(edge, yt)) if up else (min(edge, yt), y)
            for x in cands:
                ext = None
                if not x0 + 0.2 <= x <= x1 - 0.2:
                    xe = x1 if x > x1 else x0
                    ext = pya.DBox(min(x, xe) - 0.15, y - MW / 2, max(x, xe) + 0.15, y + MW / 2)
                    halo = ext.enlarged(0.3, 0.3)
                    own = pya.DPoint(xe, y)
                    if any(halo.overlaps(o) and not o.contains(own) for o in inst.obst2 + self.m2):
                        continue
                if self.free(x, lo, hi, net, inst.obst):
                    if ext:
                        self.d.box("Metal2", ext.left, ext.bottom, ext.right, ext.top)
                        self.m2.append(ext)
                    self.corridor(ch, net, x, y)
                    chosen[k] = x
                    break
            else:
                raise RuntimeError(f"{inst.name}: no corridor for {net}")
        return chosen

    def draw_tracks(self, lanes):
        """Each channel's Metal4 tracks between their ends, lanes included; the lanes themselves."""
        d = self.d
        lane_ys = {}
        for ch, tr in self.tracks.items():
            xmax = max((max(v) for (c, n), v in self.reach.items() if c == ch), default=0.0)
            for t, y in tr.items():
                net = t.split("#")[0]
                xs = list(self.reach.get((ch, t), []))
                if "#" in t:                   # a shield: the whole channel
                    xs += [xmax]
                if net in lanes and (xs or "#" in t):
                    xs.append(lanes[net])
                    d.via("Metal3", "Metal4", lanes[net], y)
                    lane_ys.setdefault(net, []).append(y)
                if len(xs) < 2:
                    continue
                d.box("Metal4", min(xs) - 0.3, y - CW / 2, max(xs) + 0.3, y + CW / 2)
        for net, x in lanes.items():
            ys = lane_ys.get(net, [])
            if not ys:
                continue
            lo, hi = min(ys), max(ys)
            if hi - lo < 2.0:
                lo -= 2.0
            d.box("Metal3", x - CW / 2, lo - 0.3, x + CW / 2, hi + 0.3)
            if net in PORTS:
                d.label("Metal3", net, x, (lo + hi) / 2)


def mirror_x(x0, b):
    return 2 * x0 - b


def gain2(ly):
    """gain2 as one cell: ports and wiring as cells/gain2.sp."""
    top = Drawer(ly, "gain2")
    leaf = {f.__name__ if hasattr(f, "__name__") else f.keywords["name"]: f(ly) for f in LEAVES}
    leaf["rsti"] = rst_inverter(ly)
    leaf["wg"] = wire_load(ly, "gain2_wg", 3.65)    # XWG_*: 3.65 um, about 20 fF
    leaf["wo"] = wire_load(ly, "gain2_wo", 4.83)    # XWO_*: 4.83 um, about 35 fF
    d = top
    r = Router(d)
    x0 = ((N - 1) * PX + UNIT) / 2                 # the array's vertical axis
    height = (N - 1) * PY + UNIT
    hdr_y = {NETS[n][0]: height + 6.0 + TW / 2 + k * (TW + TG) for k, n in enumerate(HEADERS)}
    bhdr_x = {NETS[n][1]: -3.0 - 0.35 - 2.0 - BW / 2 - k * (BW + BG) for k, n in enumerate(HEADERS)}
    top.cell.insert(pya.DCellInstArray(leaf["gain2_caps"].cell_index(), pya.DTrans()))

    # ---- the spine: one lane a net that crosses channels or is a port, 16 um left of the array
    # the outputs' lanes between full-height static lanes (VDD, VSS, VCM): equal neighbours
    lane_nets = ["VDD", "OUTP", "VSS", "OUTN", "VCM", "VINP", "VINN", "S1", "S1B", "S2", "S2B",
                 "F1", "F1B", "F2", "F2B", "V1", "V1B", "V2", "V2B", "T1", "T2", "VICM", "RE", "RST",
                 "R", "RB", "IB", "PD", "Q1", "Q1B", "Q2", "Q2B"]
    lanes = {n: -16.0 - k * CP for k, n in enumerate(lane_nets)}
    x_rows = min(lanes.values()) - 4.0              # the bottoms' rows end here

    # ---- the bottoms' rows, right to left: feedback, flip, input, VCM switch
    insts = {}
    for j, (bot, vin, s_in, o_fb, s_fb, o_fl, s_fl, v) in enumerate(BOTTOM_ROWS, start=1):
        y_b = j * PY + UNIT / 2                    # the bottom's track: mid-row of the array's units
        items = [("FB", "gain2_tg43", _tg(bot, o_fb, s_fb, s_fb + "B")),
                 ("FL", "gain2_tg37", _tg(bot, o_fl, s_fl, s_fl + "B")),
                 ("IN", "gain2_tg13", _tg(bot, vin, s_in, s_in + "B")),
                 ("CM", "sw_boot", {"A": "VCM", "B": bot, "CK": v, "CKB": v + "B", "VDD": "VDD", "VSS": "VSS"})]
        tall = max(leaf[c].dbbox().top for _, c, _ in items)
        y_row = y_b - 1.0 - tall                   # leaves' origins
        order = [bot, "VSS", "VDD", "VCM", vin, "OUTP", "OUTN", s_in, s_in + "B", s_fb, s_fb + "B",
                 s_fl, s_fl + "B", v, v + "B"]
        ch = "row" + bot
        r.channel(ch, y_b, order)
        x = x_rows
        for tag, c, nets in items:
            b = leaf[c].dbbox()
            x -= b.width()
            inst = Inst(top.cell, leaf[c], pya.DTrans(x - b.left, y_row), nets, tag + bot)
            r.connect(inst, ch)
            x -= 4.0
        # the bottom's track runs on to its header (Metal3, 1.0 wide)
        r.reach.setdefault((ch, bot), []).append(bhdr_x[bot])
        d.via("Metal3", "Metal4", bhdr_x[bot], y_b)

    # ---- the tops' row (side a left of the axis, side b its mirror image)
    y_t = max(hdr_y.values()) + TW / 2 + 4.0
    # the headers' stacks over unit columns, 3.6 or more from the tops' TopMetal1 tracks (TM1.b)
    x_hdr = {"T2A": PX + 6.0, "T1A": 2 * PX + UNIT / 2}
    x_hdr.update({"T1B": mirror_x(x0, x_hdr["T1A"]), "T2B": mirror_x(x0, x_hdr["T2A"])})
    row_t = []   # (name, leaf, x of its left edge, nets, mirror name, mirror nets)
    for t in ("T2A", "T1A"):
        g_own, g_x, ph_own, ph_x = TOPS[t]
        tb = "T2B" if t == "T2A" else "T1B"
        gb_own, gb_x, _, _ = TOPS[tb]
        w = leaf["gain2_ns24"].dbbox().width()
        row_t.append(("OW" + t, "gain2_ns24", x_hdr[t] - 2.0 - w, _ns(t, g_own, ph_own), "OW" + tb, _ns(tb, gb_own, ph_own)))
        row_t.append(("X" + t, "gain2_ns24", x_hdr[t] + 2.0, _ns(t, g_x, ph_x), "X" + tb, _ns(tb, gb_x, ph_x)))
    x = x_hdr["T2A"] + 2.0 + leaf["gain2_ns24"].dbbox().width() + 4.0
    beside = [("RE_A", "gain2_ns48", _ns("G2A", "VICM", "RE"), _ns("G2B", "VICM", "RE")),
              ("RST_A", "gain2_ns1", _ns("G2A", "VICM", "RST"), _ns("G2B", "VICM", "RST"))]
    if GROUND_LOADS:
        beside.append(("WG_A", "wg", {"TOP": "G2A", "VSS": "VSS"}, {"TOP": "G2B", "VSS": "VSS"}))
    for name, c, nets, nb in beside:
        row_t.append((name, c, x, nets, name[:-1] + "B", nb))
        x += leaf[c].dbbox().width() + 4.0
    assert x < x_hdr["T1A"] - 2.0 - leaf["gain2_ns24"].dbbox().width()

    # ---- the shared channel's tracks: the tops' nets low, the amplifier's high; VSS shields
    order = (["T2A", "T1A", "T1B", "T2B", "T1", "T2", "F1", "F2", "RE", "RST", "VICM", "VSS", "VSS#0",
              "G2A", "VSS#1", "G2B", "VSS#2", "OUTP", "VSS#3", "OUTN", "VSS#4", "RSTB", "VCM", "R",
              "RB", "CMC", "IB", "PD", "VDD", "Q1", "Q1B", "Q2", "Q2B"])
    tall_t = max(leaf[c].dbbox().height() for _, c, *_ in row_t + [(0, "rsti")])
    y_c = y_t + tall_t + 2.0
    y_c_top = r.channel("top", y_c, order)
    y_o = y_c_top + 2.0                          # the amplifier's row: bottoms here

    # T corridors: a stack from each header (TopMetal2) to Metal3, straight up to its track
    for t, x in x_hdr.items():
        d.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal2", "vn_columns": 1, "vn_rows": 1}, x, hdr_y[t])
        d.box("Metal4", x - 0.25, hdr_y[t] - 0.3, x + 0.25, hdr_y[t] + 0.3)   # M4.d: 0.144 um2
        r.corridor("top", t, x, hdr_y[t], via2=False)

    # ---- the amplifier's row: ota_g2 on the axis (its inputs leave row b's gate channel 9.5 um
    # either side of its own axis, past its trunks and stacks; RS 6 um right), the output switches
    # and wire loads mirrored beside it, cmfb_g2 at the right. They are lower than ota_g2's bottom
    # row (the Miller capacitors, E1), so they stand 4.0 from that row's ends, under the wider
    # rows above it (the 4.5 pF ota_g2's row A reaches 21 um further out than E1)
    b = leaf["ota_g2"].dbbox()
    ota = Inst(top.cell, leaf["ota_g2"], pya.DTrans(x0, y_o - b.bottom),
               {"INP": "G2A", "INN": "G2B", "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "IB": "IB",
                "PD": "PD", "RS": "R", "VDD": "VDD", "VSS": "VSS"}, "OTA")
    r.connect(ota, "top", fixed={"G2A": x0 - 9.5, "G2B": x0 + 9.5, "R": x0 + 6.0})
    tall_o = max(leaf[c].dbbox().height() for c in ("gain2_tg21", "gain2_tg1", "wo", "cmfb_g2"))
    low = [i.dbbox() for i in leaf["ota_g2"].each_inst() if i.dbbox().bottom < b.bottom + tall_o + 2.0]
    x = x0 + min(bb.left for bb in low) - 4.0
    for name, c, nets, nb in (("R_P", "gain2_tg21", _tg("OUTP", "VCM", "R", "RB"), _tg("OUTN", "VCM", "R", "RB")),
                              ("RST_P", "gain2_tg1", _tg("OUTP", "VCM", "RST", "RSTB"), _tg("OUTN", "VCM", "RST", "RSTB")),
                              ("WO_P", "wo", {"TOP": "OUTP", "VSS": "VSS"}, {"TOP": "OUTN", "VSS": "VSS"})):
        bb = leaf[c].dbbox()
        xl = x - bb.width()
        ia = Inst(top.cell, leaf[c], pya.DTrans(xl - bb.left, y_o - bb.bottom), nets, name)
        ch_a = r.connect(ia, "top")
        ib = Inst(top.cell, leaf[c], pya.DTrans(pya.DTrans.M90, mirror_x(x0, xl) + bb.left, y_o - bb.bottom), nb, name[:-1] + "N")
        r.connect(ib, "top", prefer={k: mirror_x(x0, v) for k, v in ch_a.items()})
        x = xl - 4.0
    bb = leaf["cmfb_g2"].dbbox()
    cm = Inst(top.cell, leaf["cmfb_g2"], pya.DTrans(mirror_x(x0, x) + 3.0 - bb.left, y_o - bb.bottom),
              {"VDD": "VDD", "VSS": "VSS", "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "VCM": "VCM",
               "VBCM": "IB", "PD": "PD", "P1": "Q1", "P1B": "Q1B", "P2": "Q2", "P2B": "Q2B"}, "CMFB")
    r.connect(cm, "top")

    for name, c, xl, nets, nb_name, nb in row_t:
        b = leaf[c].dbbox()
        ia = Inst(top.cell, leaf[c], pya.DTrans(xl - b.left, y_t - b.bottom), nets, name)
        ch_a = r.connect(ia, "top")
        xr = mirror_x(x0, xl)                    # the mirror image's right edge
        ib = Inst(top.cell, leaf[c], pya.DTrans(pya.DTrans.M90, xr + b.left, y_t - b.bottom), nb, nb_name)
        r.connect(ib, "top", prefer={k: mirror_x(x0, v) for k, v in ch_a.items()})
    b = leaf["rsti"].dbbox()
    inv = Inst(top.cell, leaf["rsti"], pya.DTrans(x0 - b.center().x, y_t - b.bottom),
               {"A": "RST", "Y": "RSTB", "VDD": "VDD", "VSS": "VSS"}, "RSTI")
    r.connect(inv, "top")

    r.draw_tracks(lanes)
    for net in ("G2A", "G2B"):
        xs = r.reach[("top", net)]
        d.label("Metal4", net, (min(xs) + max(xs)) / 2, r.tracks["top"][net])
    # the leaves' own labels are theirs (read above for their pins): gain2's nets are labelled in
    # its top cell only
    for c in ly.each_cell():
        if c.name != "gain2":
            for info in LABEL.values():
                c.shapes(ly.layer(*info)).clear()
    return top.cell


def main(out):
    os.makedirs(out, exist_ok=True)
    for leaf in LEAVES:
        ly = pya.Layout()
        ly.dbu = 0.001
        cell = leaf(ly)
        ly.write(os.path.join(out, cell.name + ".gds"))
        print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    # every leaf in one GDS, side by side with 20 um between them (not wired to each other yet)
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("gain2_core")
    x = 0.0
    for leaf in LEAVES:
        cell = leaf(ly)
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    ly.write(os.path.join(out, "gain2_core.gds"))
    # gain2 joined: one GDS with its leaves as subcells
    ly = pya.Layout()
    ly.dbu = 0.001
    cell = gain2(ly)
    ly.write(os.path.join(out, "gain2.gds"))
    print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
