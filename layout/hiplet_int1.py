"""hiplet_int1 layout: the first integrator and its bootstrapped switch, drawn on SKY130 layers.

Run: $PYTHON_EXE layout/hiplet_int1.py build/layout/hiplet_int1.gds (`make layout`; it also
writes hiplet_bootsw.gds and hiplet_bootph.gds beside it). Devices are rows of diffusion islands; each source/drain
strip drops a metal2 stub to a metal3 track in the channel under its row, each gate run raises
one to the channel above; metal4 spines on the right join a net's tracks. MIM rows are routed
the same way: a bottom plate drops a stub from a via2 tab, a top plate raises a metal4 strip.
Unit counts and sizes follow blocks/hiplet_int1.spice and blocks/hiplet_rstsw.spice (whose
devices are drawn in hiplet_int1).
"""
import os
import sys
from collections import defaultdict

import klayout.db as db

# ---- device list of blocks/hiplet_int1.spice (units repeated there, fingers here) ------------
MIRROR = {"pb": 1, "ts": 26, "ap": 17, "an": 17}   # PMOS W=2 L=2 units: diode, tail, top sources
MIRROR_W, MIRROR_L = 2.0, 2.0
SINKS = {"fp": 14, "fn": 14}                        # NMOS W=2 L=2 folding sinks, gate cmg
SINK_W, SINK_L = 2.0, 2.0
PAIR_W, PAIR_L, PAIR_FINGERS = 40.0, 0.5, 8         # input pair, per side
NCAS_W, NCAS_L, NCAS_FINGERS = 28.0, 1.0, 4         # NMOS cascodes
PCAS_W, PCAS_L, PCAS_FINGERS = 14.0, 1.0, 2         # PMOS cascodes
BIAS_W, BIAS_L = 0.5, 4.0                           # ib diode and its series copies
PCD_W, PCD_L = 0.42, 8.0                            # PMOS cascode bias diode
PREF_W, NREF_W, REF_L = 6.0, 2.0, 0.15              # reference switches
CMSW_W, CMSW_L = 0.84, 0.15                         # CMFB control-side switches
T1_W, T2_W, RS_W, SW_L = 1.0, 2.0, 0.42, 0.15       # top-plate and reset switches
CS_SIDE, CI_UNITS = 17.17, 4                        # Cs1 unit (0.6 pF); Ci1 = 4 units
CC_SIDE, CB_SIDE = 15.66, 7.0                       # Cc = Cr, boot capacitor (bootsw and bootph)
RB_W, RB_L = 0.35, 19.0                             # res_high_po between Cs1 and its reference switches

# ---- SKY130 layers (GDS number, datatype) -------------------------------------------------------
LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), psdm=(94, 20), nsdm=(93, 44), poly=(66, 20),
              licon=(66, 44), npc=(95, 20), li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44),
              m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44),
              rpm=(86, 20), polyres=(66, 13),
              m2label=(69, 5), m3label=(70, 5), m4label=(71, 5))

SD = 0.42          # source/drain strip width
GAP = 0.9          # between diffusion islands
WELL_GAP = 2.2     # between islands in n-wells of different nets
DNW_NW = 4.5       # deep n-well to an n-well of another net (nwell.7)
DNW_IN, DNW_OUT = 1.03, 0.4   # the n-well ring reaches this far inside and outside the deep n-well
HOLE_DIFF = 0.5    # diffusion inside the ring's hole to the ring (n+ diff to n-well: 0.34)
PITCH = 0.8        # metal3 track pitch in a channel
SPINE = 0.8        # metal4 spine pitch
BAR = 0.3          # gate bar starts this far above the diffusion; it is 0.35 tall
CON_Y = BAR + 0.175


def nm(v):
    return int(round(v * 200)) * 5     # um to nm on the 5 nm grid


class Block:
    def __init__(self, layout, name):
        self.ly, self.cell, self.name = layout, layout.create_cell(name), name
        self.tracks = defaultdict(list)      # net: [(layer, y, x1, x2)]
        self.y, self.xmax = 0.0, 0.0
        self.spines, self.risers = {}, {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.ly.layer(*LAYERS[layer])).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
        self.xmax = max(self.xmax, x1, x2)

    def sq(self, layer, x, y, half):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.ly.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # ---- devices ----
    def contacts(self, x, ya, yb):
        """Licon and mcon columns on a strip from ya to yb (the diffusion's extent), li and metal1
        over them, a via at the lowest: returns the via's height."""
        n = max(1, int((yb - ya - 0.29) / 0.36) + 1)
        y0 = (ya + yb) / 2 - (n - 1) * 0.18
        for k in range(n):
            self.sq("licon", x, y0 + k * 0.36, 0.085)
            self.sq("mcon", x, y0 + k * 0.36, 0.085)
        top = y0 + (n - 1) * 0.36
        self.box("li", x - 0.085, y0 - 0.185, x + 0.085, top + 0.185)
        self.box("m1", x - 0.16, y0 - 0.245, x + 0.16, top + 0.16)
        self.sq("via", x, y0, 0.075)
        return y0

    def gate_contact(self, x, y):
        self.sq("licon", x, y, 0.085)
        self.box("li", x - 0.165, y - 0.125, x + 0.165, y + 0.125)
        self.sq("mcon", x, y, 0.085)
        self.sq("m1", x, y, 0.16)
        self.sq("via", x, y, 0.075)

    def island(self, x0, y0, strips, gates, w, l, p):
        """Strips (nets) and gates between them; returns (x_end, strip terminals, gate terminals)."""
        x, sterms, gterms = x0, [], []
        for i, net in enumerate(strips):
            if not net.startswith("~"):    # "~": a series node inside the island, not contacted
                sterms.append((net, x + SD / 2, self.contacts(x + SD / 2, y0, y0 + w)))
            x += SD
            if i < len(gates):
                self.box("poly", x, y0 - 0.13, x + l, y0 + w + BAR + 0.35)
                x += l
        self.box("diff", x0, y0, x, y0 + w)
        self.box("psdm" if p else "nsdm", x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
        # gate bars: one for each run of fingers on the same net, a contact every 8 fingers
        starts = [x0 + SD + i * (SD + l) for i in range(len(gates))]
        i = 0
        while i < len(gates):
            j = i
            while j + 1 < len(gates) and gates[j + 1] == gates[i]:
                j += 1
            self.box("poly", starts[i], y0 + w + BAR, starts[j] + l, y0 + w + BAR + 0.35)
            for k in range(i + min(3, (j - i) // 2), j + 1, 8):
                xc = starts[k] + l / 2
                if l < 0.33:
                    self.box("poly", xc - 0.165, y0 + w + BAR, xc + 0.165, y0 + w + BAR + 0.35)
                self.gate_contact(xc, y0 + w + CON_Y)
                gterms.append((gates[i], xc, y0 + w + CON_Y))
            i = j + 1
        self.box("npc", x0, y0 + w + CON_Y - 0.185, x, y0 + w + CON_Y + 0.185)
        return x, sterms, gterms

    def tap(self, x0, y0, net, h, p_well, down=0.0):
        """A substrate tap (p_well false: ptap) or a well tap (ntap); down: it reaches the guard."""
        self.box("tap", x0, y0 - down, x0 + 0.5, y0 + h)
        self.box("nsdm" if p_well else "psdm", x0 - 0.125, y0 - down - 0.125, x0 + 0.625, y0 + h + 0.125)
        return x0 + 0.5, [(net, x0 + 0.25, self.contacts(x0 + 0.25, y0, y0 + h))]

    def resistor(self, x0, y0, l):
        """A res_high_po of width RB_W lying along x: 2.08 um heads with 0.19 x 2 um licon slots (as
        the kit's generator draws it), li, mcon and metal1 on each head. Returns (x_end, the two
        heads' terminals)."""
        head, w = 2.08, RB_W
        x1 = x0 + 2 * head + l
        self.box("poly", x0, y0, x1, y0 + w)
        self.box("polyres", x0 + head, y0, x1 - head, y0 + w)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + w + 0.11)
        self.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + w + 0.095)
        self.box("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y0 + w + 0.46)
        terms = []
        for a, lx in ((x0, x0 + 0.08), (x1 - head, x1 - head)):
            # each slot 0.08 inside its head's outer end (poly enclosure, licon.8a), so the npc,
            # 0.095 beyond the poly, encloses it by 0.175 (licon.15: 0.1)
            self.box("licon", lx, y0 + 0.08, lx + 2.0, y0 + 0.27)
            self.box("li", lx - 0.08, y0, lx + 2.08, y0 + w)
            for k in range(5):
                self.sq("mcon", a + 0.3 + k * 0.36, y0 + w / 2, 0.085)
            self.box("m1", a + 0.15, y0 + w / 2 - 0.16, a + head - 0.07, y0 + w / 2 + 0.16)
            self.sq("via", a + 1.0, y0 + w / 2, 0.075)
            terms.append((a + 1.0, y0 + w / 2))
        return x1, terms

    # ---- rows and channels ----
    def track_y(self, nets, base, step):
        return {net: base + k * step for k, net in enumerate(nets)}

    @staticmethod
    def ordered(nets, order):
        """Channel order: the nets of order first (a net of order that no terminal uses is a
        shield track along the row), the others after, as met."""
        return list(dict.fromkeys(list(order or []) + list(nets)))

    def shields(self, nets, used, tracks, a, b):
        for net in nets:
            if net not in used:
                self.tracks[net].append(("m3", tracks[net], a, b))

    def stub(self, layer, x, y1, y2):
        self.box(layer, x - 0.15, y1, x + 0.15, y2)

    def guard(self, a, b, y0, net, p_well, xv):
        """A tap strip under a row's islands from a to b (latch-up: every diffusion within a few um
        of a tap), contacted along its length; its via at xv. Returns the via's height."""
        yg = y0 - 0.64
        self.box("tap", a, y0 - 0.85, b, y0 - 0.43)
        self.box("nsdm" if p_well else "psdm", a - 0.125, y0 - 0.975, b + 0.125, y0 - 0.305)
        n = max(1, int((b - a - 0.6) / 1.0) + 1)
        for k in range(n):
            xc = a + 0.3 + (b - a - 0.6) * (k / (n - 1) if n > 1 else 0.5)
            self.sq("licon", xc, yg, 0.085)
            self.sq("mcon", xc, yg, 0.085)
        self.box("li", a + 0.13, yg - 0.085, b - 0.13, yg + 0.085)
        self.box("m1", a + 0.1, yg - 0.16, b - 0.1, yg + 0.16)
        self.sq("via", xv, yg, 0.075)
        return yg

    def row(self, items, p=False, x0=0.0, guard=False, low_order=None, high_order=None,
            high_extra=(), risers=False):
        """items: ("mos", strips, gates, w, l), ("tap", net, h) or ("res", net, net, l); ("well", net) opens
        an n-well for the PMOS islands and taps after it, ("sub",) closes it; ("iso", net) opens an
        isolated p-well for the NMOS islands and taps after it: a deep n-well whose n-well ring
        (net) goes on into the ("well", net) that must follow. guard: a tap strip under
        the islands. high_extra: more tracks at the top of the upper channel. risers: a net on both
        channels gets a metal2 riser between two islands (else the spines join them)."""
        strip_nets = list(dict.fromkeys(n for it in items if it[0] == "mos" for n in it[1] if n[0] != "~"))
        strip_nets += [n for it in items if it[0] in ("tap", "res") for n in it[1:2 + (it[0] == "res")]
                       if n not in strip_nets]
        gate_nets = list(dict.fromkeys(g for it in items if it[0] == "mos" for g in it[2]))
        wmax = max(it[3] if it[0] == "mos" else it[2] for it in items if it[0] in ("mos", "tap"))
        strip_nets = list(dict.fromkeys(strip_nets))
        if guard and not p:
            strip_nets.append("vss")
        gate_nets += [n for n in high_extra if n not in gate_nets]
        used_low, used_high = set(strip_nets), set(gate_nets)
        strip_nets, gate_nets = self.ordered(strip_nets, low_order), self.ordered(gate_nets, high_order)
        low = self.track_y(strip_nets, self.y + 0.5, PITCH)
        y0 = self.y + 0.5 + PITCH * (len(strip_nets) - 1) + 1.3
        x, sterms, gterms, wells, well, gaps = x0, [], [], [], None, []
        iso, hole = None, None
        for it in items:
            if it[0] == "iso":
                if well:
                    wells.append((well, wx, x - GAP))
                dnw_x1 = x - GAP + 0.4 + DNW_NW
                hole = [dnw_x1 + DNW_IN, None]
                x, well, p, iso = hole[0] + HOLE_DIFF, None, False, it[1]
                continue
            if it[0] == "well" and iso:
                assert it[1] == iso, "the well after an isolated p-well is its ring's net"
                hole[1] = x - GAP + HOLE_DIFF
                x = hole[1] + 0.5
                well, wx, p = None, x, True
                continue
            if it[0] in ("well", "sub"):
                if well or (it[0] == "well" and x > x0):
                    x += WELL_GAP - GAP
                if well:
                    wells.append((well, wx, x - WELL_GAP))
                well, wx, p = (it[1], x, True) if it[0] == "well" else (None, x, False)
                continue
            if it[0] == "mos":
                x, s, g = self.island(x, y0, it[1], it[2], it[3], it[4], p)
                sterms += s
                gterms += g
            elif it[0] == "res":
                x += 1.0                    # precision resistors keep 0.5 um from diffusion
                x, heads = self.resistor(x, y0 + 0.4, it[3])     # 0.48 um above the guard tap
                sterms += [(net, *head) for net, head in zip(it[1:3], heads)]
                x += 1.0
            else:
                x, s = self.tap(x, y0, it[1], it[2], p, 0.85 if guard else 0.0)
                sterms += s
            gaps.append(x + GAP / 2)
            x += GAP
        if well:
            wells.append((well, wx, x - GAP))
        for net, a, b in wells:
            self.box("nwell", a - 0.4, y0 - (1.1 if guard else 0.4), b + 0.4, y0 + wmax + 0.4)
        if iso:
            # deep n-well from the hole's left edge less DNW_IN to 0.4 um past the last island (no
            # p+ straddles it); the n-well covers it all, and DNW_OUT beyond, but the hole
            assert hole[1] and not guard, "an isolated p-well needs its ring's well after it"
            hy = (y0 - HOLE_DIFF, y0 + wmax + HOLE_DIFF)
            d = (hole[0] - DNW_IN, hy[0] - DNW_IN, x - GAP + 0.4, hy[1] + DNW_IN)
            self.box("dnwell", *d)
            o = (d[0] - DNW_OUT, d[1] - DNW_OUT, d[2] + DNW_OUT, d[3] + DNW_OUT)
            self.box("nwell", o[0], o[1], hole[0], o[3])
            self.box("nwell", hole[1], o[1], o[2], o[3])
            self.box("nwell", hole[0], o[1], hole[1], hy[0])
            self.box("nwell", hole[0], hy[1], hole[1], o[3])
        if guard:
            for net, a, b in wells if p else [("vss", x0, x - GAP)]:
                xv = next(g for g in gaps if g > a)
                gaps.remove(xv)
                sterms.append((net, xv, self.guard(a, b, y0, net, p, xv)))
        high = self.track_y(gate_nets, y0 + wmax + BAR + 0.35 + 1.1, PITCH)
        for net in [n for n in strip_nets if n in gate_nets] if risers else []:
            xs = [t[1] for t in sterms + gterms if t[0] == net] or [x0]
            xr = min(gaps[:-1], key=lambda g: abs(g - sum(xs) / len(xs)))
            gaps.remove(xr)
            self.stub("m2", xr, low[net] - 0.2, high[net] + 0.2)
            self.sq("via2", xr, low[net], 0.1)
            self.sq("via2", xr, high[net], 0.1)
            self.tracks[net] += [("m3", low[net], xr, xr), ("m3", high[net], xr, xr)]
            self.risers[net] = (xr, low[net], high[net])
        for net, xs, yv in sterms:
            self.stub("m2", xs, low[net] - 0.2, yv + 0.16)
            self.sq("via2", xs, low[net], 0.1)
            self.tracks[net].append(("m3", low[net], xs, xs))
        for net, xs, yc in gterms:
            self.stub("m2", xs, yc - 0.16, high[net] + 0.2)
            self.sq("via2", xs, high[net], 0.1)
            self.tracks[net].append(("m3", high[net], xs, xs))
        self.shields(strip_nets, used_low, low, x0, x - GAP)
        self.shields(gate_nets, used_high, high, x0, x - GAP)
        self.y = max(high.values(), default=y0 + wmax + 1) + 1.0
        self.low, self.high, self.free_gaps = low, high, gaps[:-1]
        return [n for n, *_ in wells]

    def inst_row(self, cells, x0=0.0, gap=2.0, drops=None):
        """cells: (Block of the child, {child port: net}). Child ports are metal4 spines reaching
        the child's bottom edge; metal4 stubs take them down to metal3 tracks. drops: {net: y} for
        nets whose stub goes on down, over this row's channel, to that net's track of the row below
        (its upper channel, at height y), so that the net stays off the spines."""
        drops = drops or {}
        nets = list(dict.fromkeys(n for _, m in cells for n in m.values() if n not in drops))
        low = self.track_y(nets, self.y + 0.5, PITCH)
        low.update(drops)
        yi = self.y + 0.5 + PITCH * (len(nets) - 1) + 1.0
        x, placed = x0, []
        for child, ports in cells:
            self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(nm(x), nm(yi))))
            placed.append((child, x, yi))
            for port, net in ports.items():
                xs = x + child.spines[port][0]
                self.box("m4", xs - 0.2, low[net] - 0.2, xs + 0.2, yi + 0.4)
                self.sq("via3", xs, low[net], 0.1)
                self.tracks[net].append(("m3", low[net], xs, xs))
            x += child.width + gap
        self.xmax = max(self.xmax, x)
        self.y = yi + max(c.height for c, _ in cells) + 1.5
        return placed

    def mim_row(self, units, x0=0.0, gap=2.5, low_order=None, high_order=None):
        """units: (side, top net, bottom net). Each bottom plate (metal3) has a tab with a via2
        under it and drops a metal2 stub to the channel below; each top plate has a metal4 strip
        with via3s down its middle that rises to the channel above. No wire crosses a plate."""
        bottoms = self.ordered([u[2] for u in units], low_order)
        tops = self.ordered([u[1] for u in units], high_order)
        low = self.track_y(bottoms, self.y + 0.5, PITCH)
        y0 = max(low.values()) + 0.2 + 1.6          # unrelated metal3 stays 1.34 um from capm
        big = max(u[0] for u in units)
        high = self.track_y(tops, y0 + big + 1.6 + 0.2, PITCH)
        x = x0
        for side, top, bottom in units:
            xc = x + side / 2
            self.box("capm", x, y0, x + side, y0 + side)
            self.box("m3", x - 0.14, y0 - 0.14, x + side + 0.14, y0 + side + 0.14)
            self.box("m3", xc - 0.3, y0 - 0.7, xc + 0.3, y0)
            self.sq("via2", xc, y0 - 0.5, 0.1)
            self.stub("m2", xc, low[bottom] - 0.2, y0 - 0.3)
            self.sq("via2", xc, low[bottom], 0.1)
            self.tracks[bottom].append(("m3", low[bottom], xc, xc))
            self.box("m4", xc - 0.5, y0 + 0.2, xc + 0.5, y0 + side - 0.2)
            n = int((side - 0.7) / 1.0) + 1
            for k in range(n):
                self.sq("via3", xc, y0 + side / 2 + (k - (n - 1) / 2) * 1.0, 0.1)
            self.box("m4", xc - 0.2, y0 + side - 0.3, xc + 0.2, high[top] + 0.2)
            self.sq("via3", xc, high[top], 0.1)
            self.tracks[top].append(("m3", high[top], xc, xc))
            x += side + gap
        used_low, used_high = {u[2] for u in units}, {u[1] for u in units}
        self.shields(bottoms, used_low, low, x0, x - gap)
        self.shields(tops, used_high, high, x0, x - gap)
        self.y = max(high.values()) + 1.0

    def finish(self, ports, bottom_ports=False, order=(), only_ports=False):
        """Spines for every net on more than one line and for every port (those of order first,
        left to right, then the ports, then the rest); tracks drawn to their spines."""
        x_sp = self.xmax + 2.0
        lines = {n: sorted({(t[0], t[1]) for t in pieces}) for n, pieces in self.tracks.items()}
        nets = [n for n in self.tracks if len(lines[n]) > 1 and not only_ports or n in ports]
        nets = list(dict.fromkeys([n for n in order if n in nets] +
                                  sorted(nets, key=lambda n: (n not in ports, n))))
        for k, net in enumerate(nets):
            self.spines[net] = x_sp + k * SPINE
        for net, pieces in self.tracks.items():
            xs = self.spines.get(net)
            for layer, y in lines[net]:
                ends = [e for t in pieces if (t[0], t[1]) == (layer, y) for e in t[2:]]
                right = xs + 0.25 if xs is not None else max(ends) + 0.2
                right = max(right, min(ends) + 0.45)        # metal3's least area
                self.box("m3", min(ends) - 0.2, y - 0.2, right, y + 0.2)
                if xs is not None:
                    self.sq("via3", xs, y, 0.1)
        for net in nets:
            xs, ys = self.spines[net], [t[1] for t in self.tracks[net]]
            y1 = 0.0 if bottom_ports and net in ports else min(ys) - 0.3
            self.box("m4", xs - 0.2, y1, xs + 0.2, max(ys) + 0.3)
            self.spines[net] = (xs, y1, max(ys) + 0.3)
        self.width = x_sp + len(nets) * SPINE + 0.5
        self.height = self.y
        for net in ports:
            xs, y1, y2 = self.spines[net]
            self.label("m4label", net, xs, y1 + 0.3 if bottom_ports else (y1 + y2) / 2)


def centroid(units):
    """Strip order for a row of 2-finger units sharing one source: from the ends inwards, each pair
    of positions symmetric about the centre goes to the net with the largest share of its units
    still to place (both to one net while it has two left); an odd total puts one at the centre."""
    left = dict(units)
    total = sum(left.values())
    order = [None] * total
    if total % 2:
        odd = max((n for n in left if left[n] % 2), key=lambda n: left[n])
        order[total // 2] = odd
        left[odd] -= 1
    for i in range(total // 2):
        pairs = [n for n in left if left[n] >= 2]
        net = max(pairs or [n for n in left if left[n]], key=lambda n: (left[n] / units[n], -list(units).index(n)))
        order[i] = net
        left[net] -= 1
        other = max([n for n in left if left[n]], key=lambda n: (n == net, left[n]))
        order[total - 1 - i] = other
        left[other] -= 1
    return order


def unit_islands(units, source, gate_of):
    """Diffusions of units (fingers) sharing source strips, drain strips of two units placed by
    centroid(); a net with an odd number of units has one at an end. With more than two such
    nets the row is split in two diffusions: two odd nets of one count meet at the centre, the
    others take the outer ends. Returns [(strips, gates)]."""
    odd = [n for n in units if units[n] % 2]
    order = centroid({n: units[n] // 2 for n in units if units[n] // 2})

    def diffusion(left, pairs, right):
        strips = [source]
        for d in pairs:
            strips += [d, source]
        strips = left + strips + right
        return strips, [gate_of[a if a != source else b] for a, b in zip(strips, strips[1:])]

    if len(odd) <= 2:
        return [diffusion(odd[:1], order, odd[1:2])]
    inner = next([a, b] for a in odd for b in odd if a != b and units[a] == units[b])
    outer = [n for n in odd if n not in inner]
    assert len(outer) <= 2, f"at most four nets with an odd unit count: {odd}"
    k = len(order) // 2
    return [diffusion(outer[:1], order[:k], inner[:1]), diffusion(inner[1:], order[k:], outer[1:2])]


def bootsw(layout, name="hiplet_bootsw"):
    """One row: the NMOS islands, Mtg and Mct in the ct well, the cascode Mgc in an isolated p-well
    (deep n-well, its ring on vdd), Mxu and Mgu in the ring's well; the boot capacitor above it.
    Wiring on g and ct divides the boost, so both stay next to the row: g on the nearest track of
    each channel, and the capacitor's plates straight down to the lower channel (cb by a metal2
    stub between two islands, ct by a metal4 stub over the row). name "hiplet_bootph" draws the
    bootstrapped phase: the same cell without the main switch Msw, its boosted node g being the
    port out, its input in the port ref and Mcb's gate on the port pc (blocks/hiplet_bootph.spice)."""
    phase = name == "hiplet_bootph"
    g, inp = ("out", "ref") if phase else ("g", "in")
    b = Block(layout, name)
    switch = [] if phase else [("mos", ["out", "in"], ["g"], 1.0, 0.18)]
    b.row([("tap", "vss", 0.84),
           *switch,
           ("mos", [inp, "cb", "vss"], [g, "pc" if phase else "ph_b"], 0.84, 0.15),
           ("mos", ["cb", "x", "cb"], ["ph", g], 0.42, 0.35),
           ("mos", ["vss", "gm"], ["ph_b"], 0.42, 0.15),
           ("well", "ct"),
           ("mos", [g, "ct"], ["x"], 1.0, 0.35),
           ("mos", ["ct", "vdd"], [g], 0.42, 0.35),
           ("tap", "ct", 0.84),
           ("iso", "vdd"),
           ("tap", "gm", 0.42),
           ("mos", ["gm", g], ["vdd"], 0.42, 0.15),
           ("well", "vdd"),
           ("mos", ["x", "vdd", "gm"], ["ph", "ph_b"], 0.42, 0.35),
           ("tap", "vdd", 0.84)], risers=True,
          low_order=(["ref", "vss", "vdd", "x", "cb", "ct", "out"] if phase else
                     ["out", "in", "vss", "vdd", "x", "cb", "ct", "g"]),
          high_order=[g, "x", "ph", "ph_b", "pc", "vdd"] if phase else [g, "x", "ph", "ph_b", "vdd"])
    cb = [t[2] for t in b.tracks["cb"]]
    xb = min(b.free_gaps, key=lambda x: abs(x - sum(cb) / len(cb)))
    ct = [t[2] for t in b.tracks["ct"]]
    x0 = min(max(xb - 1.0, sum(ct) / len(ct) - CB_SIDE / 2), xb - 0.6)
    y0 = max(b.high.values()) + 0.2 + 1.6
    xc = x0 + CB_SIDE / 2
    b.box("capm", x0, y0, x0 + CB_SIDE, y0 + CB_SIDE)
    b.box("m3", x0 - 0.14, y0 - 0.14, x0 + CB_SIDE + 0.14, y0 + CB_SIDE + 0.14)
    b.box("m3", xb - 0.3, y0 - 0.7, xb + 0.3, y0)
    b.sq("via2", xb, y0 - 0.5, 0.1)
    b.stub("m2", xb, b.low["cb"] - 0.2, y0 - 0.3)
    b.sq("via2", xb, b.low["cb"], 0.1)
    b.tracks["cb"].append(("m3", b.low["cb"], xb, xb))
    b.box("m4", xc - 0.5, y0 + 0.2, xc + 0.5, y0 + CB_SIDE - 0.2)
    for k in range(6):
        b.sq("via3", xc, y0 + CB_SIDE / 2 + (k - 2.5) * 1.0, 0.1)
    b.box("m4", xc - 0.2, b.low["ct"] - 0.2, xc + 0.2, y0 + 0.3)
    b.sq("via3", xc, b.low["ct"], 0.1)
    b.tracks["ct"].append(("m3", b.low["ct"], xc, xc))
    b.y = y0 + CB_SIDE + 1.0
    b.finish(["vdd", "vss", "ph", "ph_b", *(["pc"] if phase else []), inp, g if phase else "out"],
             bottom_ports=True, only_ports=True)
    for net in INNER if not phase else INNER[1:]:   # inner nets that the switch bench reads,
        layer, y, xa, *_ = b.tracks[net][0]           # labelled on a track
        b.label("m3label", net, xa, y)
    return b


INNER = ("g", "gm", "ct", "cb", "x")


def alternate(d, s, fingers):
    return [d if i % 2 == 0 else s for i in range(fingers + 1)]


INT1_PORTS = ("vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b "
              "dp dp_b dn dn_b rst rst_b outp outn sp sn gp gn cmc cmg").split()
# bootstrapped switches: schematic path, ph, ph_b, in, out (hiplet_rstsw's two are XRS's XS1, XS2)
BOOTSW = [("xsrpo", "p1", "p1_b", "outp", "crpo"), ("xsrno", "p1", "p1_b", "outn", "crno"),
          ("xsrpv", "p2", "p2_b", "vcmo", "crpo"), ("xsrnv", "p2", "p2_b", "vcmo", "crno"),
          ("xsip", "p1", "p1_b", "inp", "bp"), ("xsin", "p1", "p1_b", "inn", "bn"),
          ("xrs_xs1", "s1", "s1_b", "outp", "outn"), ("xrs_xs2", "s2", "s2_b", "outn", "outp")]


def int1(layout, sw, ph_cell):
    """Rows from the bottom: NMOS sinks, NMOS cascodes and bias, PMOS pair, PMOS mirror, PMOS
    cascodes and refp switches, NMOS switches, the Cs1/Ci1 array, Cc/Cr/Ck, the bootstrapped
    switches. Differential partners are kept apart by vss shield tracks."""
    t = Block(layout, "hiplet_int1")
    ptap, ntap = ("tap", "vss", 2.0), ("tap", "vdd", 2.0)
    # NMOS folding sinks, interdigitated around the shared vss strips, dummies at both ends
    sinks = [("mos", st, ga, SINK_W, SINK_L) for st, ga in unit_islands(SINKS, "vss", {"fp": "cmg", "fn": "cmg"})]
    dummy = ("mos", ["vss", "vss"], ["vss"], SINK_W, SINK_L)
    t.row([ptap, dummy, *sinks, dummy, ptap], guard=True,
          low_order=["fp", "vss", "fn"])
    # NMOS cascodes, bias stacks (ib copies in series) and the ib diode
    nf, wf = NCAS_FINGERS, NCAS_W / NCAS_FINGERS
    t.row([ptap, ("mos", alternate("outp", "fp", nf), ["ib"] * nf, wf, NCAS_L),
           ("mos", alternate("outn", "fn", nf), ["ib"] * nf, wf, NCAS_L), ptap,
           ("mos", ["pbc", "~m2", "vss", "~m1", "pb"], ["ib"] * 4, BIAS_W, BIAS_L),
           ("mos", ["ib", "vss"], ["ib"], BIAS_W, BIAS_L), ptap], guard=True,
          low_order=["fp", "outp", "vss", "outn", "fn"])
    # PMOS input pair in its own n-well on ts, interdigitated, dummies at both ends
    nf, wf = PAIR_FINGERS, PAIR_W / PAIR_FINGERS
    pair = [("mos", st, ga, wf, PAIR_L) for st, ga in unit_islands({"fp": nf, "fn": nf}, "ts", {"fp": "gp", "fn": "gn"})]
    dummy = ("mos", ["ts", "ts"], ["ts"], wf, PAIR_L)
    t.row([("well", "ts"), ("tap", "ts", 2.0), dummy, *pair, dummy,
           ("tap", "ts", 2.0)], p=True, guard=True, low_order=["fp", "ts", "fn"],
          high_order=["gp", "ts", "gn"])
    # PMOS mirror: reference diode, tail and top sources as units of one diffusion
    mirror = [("mos", st, ga, MIRROR_W, MIRROR_L) for st, ga in unit_islands(MIRROR, "vdd", {n: "pb" for n in MIRROR})]
    dummy = ("mos", ["vdd", "vdd"], ["vdd"], MIRROR_W, MIRROR_L)
    t.row([("well", "vdd"), ntap, dummy, *mirror, dummy, ntap],
          p=True, guard=True, low_order=["ap", "vdd", "an"])
    # PMOS cascodes, cascode bias diode, refp switches; hiplet_rstsw's static short, NAND and NOR
    nf, wf = PCAS_FINGERS, PCAS_W / PCAS_FINGERS
    t.row([("well", "vdd"), ntap, ("mos", alternate("outp", "ap", nf), ["pbc"] * nf, wf, PCAS_L),
           ("mos", alternate("outn", "an", nf), ["pbc"] * nf, wf, PCAS_L),
           ("mos", ["pbc", "vdd"], ["pbc"], PCD_W, PCD_L), ntap,
           ("mos", ["brp", "refp", "brn"], ["dp_b", "dn_b"], PREF_W, REF_L),
           ("mos", ["outp", "outn"], ["rst_b"], 0.42, 0.15),
           ("mos", ["s1_b", "vdd", "s1_b"], ["rst", "p1"], 0.42, 0.35),
           ("mos", ["vdd", "~xrs_o1m", "s1"], ["rst_b", "p1_b"], 0.84, 0.35),
           ("mos", ["s2_b", "vdd", "s2_b"], ["rst", "p2"], 0.42, 0.35),
           ("mos", ["vdd", "~xrs_o2m", "s2"], ["rst_b", "p2_b"], 0.84, 0.35), ntap],
          p=True, guard=True, low_order=["ap", "outp", "vdd", "outn", "an"])
    # NMOS switches: top plates, reset, refn; hiplet_rstsw's NAND and NOR; the kick resistors; the
    # CMFB control side (gates on the bootstrapped phases p1bt, p2bt) at the right end, under the
    # cells that drive them and near the spines
    t.row([ptap, ("mos", ["tp", "vcmi", "tn"], ["p1e", "p1e"], T1_W, SW_L),
           ("mos", ["sp", "tp"], ["p2e"], T2_W, SW_L), ("mos", ["tn", "sn"], ["p2e"], T2_W, SW_L),
           ("mos", ["sp", "vcmi", "sn"], ["rst", "rst"], RS_W, SW_L),
           ("mos", ["brp", "refn", "brn"], ["dn", "dp"], NREF_W, SW_L), ptap,
           ("mos", ["s1_b", "~xrs_a1m", "vss"], ["rst", "p1"], 0.42, 0.35),
           ("mos", ["s1", "vss", "s1"], ["rst_b", "p1_b"], 0.42, 0.35),
           ("mos", ["s2_b", "~xrs_a2m", "vss"], ["rst", "p2"], 0.42, 0.35),
           ("mos", ["s2", "vss", "s2"], ["rst_b", "p2_b"], 0.42, 0.35), ptap,
           ("res", "bp", "brp", RB_L), ("res", "bn", "brn", RB_L), ptap,
           ("mos", ["crpc", "cmc", "crnc"], ["p1bt", "p1bt"], CMSW_W, CMSW_L),
           ("mos", ["crpc", "vcmfb_ref", "crnc"], ["p2bt", "p2bt"], CMSW_W, CMSW_L), ptap], guard=True,
          low_order=["sp", "tp", "vss", "tn", "sn"],
          high_order=["p1", "p2", "p1e", "p2e", "rst", "dn", "dp", "rst_b", "p1_b", "p2_b", "p1bt", "p2bt"])
    # (the gate channel keeps the order it had before the boosted phases joined it, p1bt and p2bt
    # on top, next to the cells above: a new neighbour of p1 or p2 along the row loads it)
    # the bootstrapped phases of the CMFB's control-side switches (on the early phases), right
    # above their switches: each out stub drops straight to its gate track there (the boosted
    # node's wire divides its boost), and their phase inputs reach the spines in a few tens of um
    # (each um of track on p1 or p2 slows those phases against their complements, which widens the
    # turn-off shoot-through of every hiplet_bootsw on them)
    sw_high = dict(t.high)
    x_sw = min(e for piece in t.tracks["p1bt"] for e in piece[2:])
    x0 = x_sw - ph_cell.spines["out"][0] + 0.8
    assert x0 + 2 * ph_cell.width + 2.0 <= t.xmax, "the bootstrapped phases would widen the block"
    t.inst_row([(ph_cell, dict(vdd="vdd", vss="vss", ph=ph + "e", ph_b=ph + "e_b", pc=pc, ref="vcmo", out=ph + "bt"))
                for ph, pc in (("p1", "p2e"), ("p2", "p1e"))], x0=x0, drops={n: sw_high[n] for n in ("p1bt", "p2bt")})
    for net in ("p1bt", "p2bt"):     # labelled for benches that read the boosted phases
        t.label("m3label", net, min(e for piece in t.tracks[net] for e in piece[2:]), sw_high[net])
    # Cs1/Ci1 array: each row holds one Cs unit at the centre and half of each side's Ci units,
    # p and n alternating (row B mirrors row A), vss dummies at both ends of each row
    unit = {"cip": (CS_SIDE, "sp", "outp"), "cin": (CS_SIDE, "sn", "outn"), "csp": (CS_SIDE, "tp", "bp"),
            "csn": (CS_SIDE, "tn", "bn"), "d": (CS_SIDE, "vss", "vss")}
    for first, second, cs in (("cip", "cin", "csp"), ("cin", "cip", "csn")):
        names = [first if k % 2 == 0 else second for k in range(CI_UNITS)]
        names = ["d"] + names[:CI_UNITS // 2] + [cs] + names[CI_UNITS // 2:] + ["d"]
        t.mim_row([unit[n] for n in names], low_order=["outp", "bp", "vss", "bn", "outn"],
                  high_order=["sp", "tp", "vss", "tn", "sn"])
    # CMFB capacitors Cc and Cr
    t.mim_row([(CC_SIDE, "cmc", "outp"), (CC_SIDE, "cmc", "outn"), (CC_SIDE, "crpc", "crpo"),
               (CC_SIDE, "crnc", "crno")],
              low_order=["outp", "crpo", "vss", "crno", "outn"], high_order=["crpc", "cmc", "crnc"])
    # the eight bootstrapped switches, two rows of four
    placed = []
    for half in (BOOTSW[:4], BOOTSW[4:]):
        placed += t.inst_row([(sw, dict(vdd="vdd", vss="vss", ph=ph, ph_b=phb, **{"in": a}, out=b))
                              for _, ph, phb, a, b in half])
    for port in INT1_PORTS:          # a port that no device uses still gets its pin
        if port not in t.tracks:
            t.tracks[port].append(("m3", t.y, 0.0, 0.0))
            t.y += PITCH
    t.finish(INT1_PORTS, order=["vdd", "outp", "vss", "outn", "vcmi", "sp", "ts", "sn", "vcmo",
                                "fp", "ib", "fn", "refp", "gp", "refn", "gn", "vcmfb_ref", "tp", "pb",
                                "tn", "pbc", "bp", "cmg", "bn", "cmc"])
    # inner nets that benches probe: the bootstrapped switches' gates, named as flattened
    for (path, *_), (child, x, y) in zip(BOOTSW, placed):
        xr, y1, y2 = child.risers["g"]
        t.label("m2label", path + "_g", x + xr, y + (y1 + y2) / 2)
    return t


def main(out):
    layout = db.Layout()
    layout.dbu = 0.001
    folder = os.path.dirname(out) or "."
    os.makedirs(folder, exist_ok=True)
    sw, ph = bootsw(layout), bootsw(layout, "hiplet_bootph")
    top = int1(layout, sw, ph)
    for block, path in ((sw, os.path.join(folder, "hiplet_bootsw.gds")),
                        (ph, os.path.join(folder, "hiplet_bootph.gds")), (top, out)):
        opt = db.SaveLayoutOptions()
        opt.select_cell(block.cell.cell_index())     # the cell and what it holds, nothing else
        layout.write(path, opt)


if __name__ == "__main__":    # klayout -zz -r layout/hiplet_int1.py -rd out=OUT.gds also works
    main(globals().get("out") or (sys.argv[1:] + ["build/layout/hiplet_int1.gds"])[0])
