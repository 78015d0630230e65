#!/usr/bin/env python3
"""Layout of ponar_abl: M6/M7/M9 and M8/M8' as common-centroid unit rows, the enable switch and replica bias beside them."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ponar_pass import (BAR_BAND, BAR_CUT, DIFF, LI, LICON, LICON_CUT, MCON, MCON_CUT, MET1, MET2, MET3, NPC,
                        NPC_BAND, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2, Drawing, save_png, snap)

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "ponar_abl.gds"

# NMOS unit and counts, as in ip/ponar_abl.spice
NMOS_W = 2.5
NMOS_L = 0.5
M6_UNITS = 20
M7_UNITS = 2
M7C_UNITS = 2
M9_UNITS = 1

# PMOS unit and counts
PMOS_W = 1.25
PMOS_L = 1.0
M8_UNITS = 2
M8A_UNITS = 18

DUMMIES = 1

# single devices, width and length
MEN3 = (4.0, 0.5)
MR0 = (2.0, 1.0)
MR12 = (0.5, 0.5)

# gate, source and drain of each device
DEVICES = {
    "m6": ("sense", "vss", "sense"),
    "m7": ("sense", "vss", "n7"),
    "m7c": ("nb", "n7", "pdiode"),
    "m9": ("sense", "vss", "i9"),
    "m8": ("pdiode", "vin", "pdiode"),
    "m8a": ("pdiode", "vin", "tail"),
    "men3": ("en", "vin", "pdiode"),
    "mr0": ("ibias", "vin", "nb"),
    "mr1": ("nb", "nx", "nb"),
    "mr2": ("nx", "vss", "nx"),
}

# row grid
STRIPE = 0.30
GAP = 0.40
ENDCAP = 0.13
SIDE_GAP = 1.2

# tap rings
RING_W = 0.30
RING_CLEAR = 0.53
RING_SIDE = 1.2
WELL_GAP = 1.13
WELL_MARGIN = 0.18
IMPLANT_MARGIN = 0.125

# vertical plan, from the tallest device of each row
NMOS_BASE = 0.0
NMOS_TOP = NMOS_BASE + max(NMOS_W, MR12[0])
P_RING_TOP = NMOS_TOP + BAR_BAND[1] + RING_CLEAR
N_RING_BOTTOM = P_RING_TOP + WELL_GAP
PMOS_BASE = N_RING_BOTTOM + BAR_BAND[1] + RING_CLEAR
PMOS_TOP = PMOS_BASE + max(PMOS_W, MEN3[0], MR0[0])

# met2 tracks and vias inside the rows
TRACK = 0.30
EDGE_VIA = 0.45
I9_VIA = EDGE_VIA
N7_TRACK = (NMOS_W - TRACK) / 2
PDIODE_TRACK = NMOS_W - EDGE_VIA - TRACK / 2
TAIL_TRACK = (PMOS_W - TRACK) / 2
NB_VIA = MR0[0] / 2

VIA2_SIZE = 0.20


def terminals(device, rail):
    if device == "dummy":
        return rail, rail
    return DEVICES[device][1:]


def gate_net(device, rail):
    return rail if device == "dummy" else DEVICES[device][0]


def chain(run, rail):
    """Stripe nets of one diffusion run, or None where neighbours share no net."""
    for start in terminals(run[0], rail):
        nets = [start]
        for device in run:
            source, drain = terminals(device, rail)
            if nets[-1] == source:
                nets.append(drain)
            elif nets[-1] == drain:
                nets.append(source)
            else:
                break
        else:
            return nets
    return None


# A unit whose drain stripe no neighbour can share, such as M9 or a single M8, stands on diffusion of its
# own. Each break is mirrored so that the row stays symmetric about its centre.
def split(order, rail):
    """Diffusion runs of a row, broken where the chain of shared stripes fails."""
    breaks = set()
    for _ in range(len(order)):
        bounds = [0] + sorted(breaks) + [len(order)]
        failed = [(a, b) for a, b in zip(bounds, bounds[1:]) if chain(order[a:b], rail) is None]
        if not failed:
            return [order[a:b] for a, b in zip(bounds, bounds[1:])]
        a, b = failed[0]
        cut = max(k for k in range(a + 1, b) if chain(order[a:k], rail) is not None)
        breaks |= {cut, len(order) - cut}
    raise ValueError(f"no diffusion runs found for {order}")


def centred(groups):
    """Gate order of a row from its groups, innermost first, each split evenly about the centre."""
    half, centre = [], []
    for index, (device, count) in enumerate(groups):
        if count % 2:
            assert index == 0, f"only the innermost group may have an odd count, not {device}"
            centre = [device]
        half += [device] * (count // 2)
    return half[::-1] + centre + half


def nmos_order():
    return centred([("m9", M9_UNITS), ("m7c", M7C_UNITS), ("m7", M7_UNITS), ("m6", M6_UNITS), ("dummy", 2 * DUMMIES)])


def pmos_order():
    return centred([("m8", M8_UNITS), ("m8a", M8A_UNITS), ("dummy", 2 * DUMMIES)])


def place(order, length, rail):
    """Gates and stripes of a row, centred on x = 0."""
    pitch = length + STRIPE
    gates, stripes, spans = [], [], []
    x = 0.0
    for run in split(order, rail):
        first = len(stripes)
        stripes += [[x + index * pitch, net] for index, net in enumerate(chain(run, rail))]
        gates += [[x + (index + 0.5) * pitch, device, first + index] for index, device in enumerate(run)]
        spans.append([x - STRIPE / 2, x + len(run) * pitch + STRIPE / 2])
        x += len(run) * pitch + STRIPE + GAP
    shift = (spans[0][0] + spans[-1][1]) / 2
    for item in gates + stripes:
        item[0] = snap(item[0] - shift)
    spans = [(snap(left - shift), snap(right - shift)) for left, right in spans]
    return gates, stripes, spans


def band(base, width, side, offsets):
    if side > 0:
        return base + width + offsets[0], base + width + offsets[1]
    return base - offsets[1], base - offsets[0]


def same_run(gates, x0, left, right, main, rail):
    """True when no gate of another net lies between two gates of the main net."""
    return all(gate_net(device, rail) == main for x, device, _ in gates if left < x + x0 < right)


class Block(Drawing):
    def __init__(self):
        super().__init__()
        self.cell.name = "ponar_abl"
        self.units = []

    def contacts(self, x, y0, y1):
        self.cuts(LICON, LICON_CUT, x - 0.085, y0 + 0.12, x + 0.085, y1 - 0.12)
        self.rect(LI, x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
        self.cuts(MCON, MCON_CUT, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
        self.rect(MET1, x - 0.13, y0 + 0.02, x + 0.13, y1 - 0.02)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        half = VIA2_SIZE / 2
        self.rect(VIA2, x - half, y - half, x + half, y + half)

    def row(self, order, x0, base, width, length, bar, rail, main, rail_end, implant, reach=()):
        """One row of gates on shared diffusion. Returns its stripes, the pads that the caller routes, and its span."""
        gates, stripes, spans = place(order, length, rail)
        far = -bar
        top = base + width
        bar_band = band(base, width, bar, BAR_BAND)
        far_band = band(base, width, far, BAR_BAND)
        bar_cut = band(base, width, bar, BAR_CUT)
        far_cut = band(base, width, far, BAR_CUT)
        row_left = x0 + spans[0][0]
        row_right = x0 + spans[-1][1]

        # diffusion and implant
        for left, right in spans:
            self.rect(DIFF, x0 + left, base, x0 + right, top)
        margin = IMPLANT_MARGIN
        self.rect(implant, row_left - margin, base - margin, row_right + margin, top + margin)

        # source and drain stripes
        stripes = [(x0 + x, net) for x, net in stripes]
        for x, net in stripes:
            self.contacts(x, base, top)
            if net == rail:
                self.rect(MET1, x - 0.13, base + 0.5 * width, x + 0.13, rail_end)
            elif net == main:
                self.rect(MET1, x - 0.13, base + 0.5 * width, x + 0.13, sum(bar_band) / 2)

        # gates
        pads = []
        bar_gates = []
        for x, device, left_stripe in gates:
            x += x0
            net = gate_net(device, rail)
            self.units.append((device, x, base + width / 2, width, length))
            extent = bar_band if net == main else far_band
            self.rect(POLY, x - length / 2, min(base - ENDCAP, extent[0]), x + length / 2, max(top + ENDCAP, extent[1]))
            if net == main:
                bar_gates.append(x)
                continue
            self.rect(LICON, x - 0.085, far_cut[0], x + 0.085, far_cut[1])
            neighbours = [stripes[left_stripe], stripes[left_stripe + 1]]
            tied = [sx for sx, stripe_net in neighbours if stripe_net == net]
            if tied:
                target = tied[0]
                self.rect(LI, min(x - 0.165, target - 0.085), far_cut[0], max(x + 0.165, target + 0.085), far_cut[1])
                self.rect(LI, target - 0.085, min(far_cut[0], base + 0.1), target + 0.085, max(far_cut[1], top - 0.1))
                continue
            # The rail's met1 runs through the far band, so a pad moves off the gate onto a stripe that is not a rail.
            free = [sx for sx, stripe_net in neighbours if stripe_net != rail]
            pad = x if len(free) == 2 else free[0]
            self.rect(LI, min(x, pad) - 0.185, far_cut[0], max(x, pad) + 0.185, far_cut[1])
            self.rect(MCON, pad - 0.085, far_cut[0], pad + 0.085, far_cut[1])
            self.rect(MET1, pad - 0.17, far_band[0], pad + 0.17, far_band[1])
            pads.append((device, pad, sum(far_band) / 2))
        far_npc = band(base, width, far, NPC_BAND)
        self.rect(NPC, row_left, far_npc[0], row_right, far_npc[1])

        # gate bar and gate line
        ends = [x for x, net in stripes if net == main] + bar_gates + list(reach)
        if ends:
            bar_npc = band(base, width, bar, NPC_BAND)
            self.rect(NPC, row_left, bar_npc[0], row_right, bar_npc[1])
            self.rect(MET1, min(ends) - 0.17, bar_band[0], max(ends) + 0.17, bar_band[1])
        runs = []
        for x in bar_gates:
            if runs and same_run(gates, x0, runs[-1][-1], x, main, rail):
                runs[-1].append(x)
            else:
                runs.append([x])
        for run in runs:
            self.rect(POLY, run[0] - length / 2, bar_band[0], run[-1] + length / 2, bar_band[1])
            self.rect(LI, run[0] - 0.185, bar_cut[0], run[-1] + 0.185, bar_cut[1])
            for x in run:
                self.rect(LICON, x - 0.085, bar_cut[0], x + 0.085, bar_cut[1])
                self.rect(MCON, x - 0.085, bar_cut[0], x + 0.085, bar_cut[1])
        return stripes, pads, (row_left, row_right)

    def ring(self, x0, y0, x1, y1, implant):
        """Tap ring whose inner edge is the given box, tied through li to met1 all round."""
        w = RING_W
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for left, bottom, right, upper in sides:
            self.rect(TAP, left, bottom, right, upper)
            self.rect(MET1, left, bottom, right, upper)
        for left, bottom, right, upper in sides[:2]:
            self.rect(LI, left + 0.03, bottom + 0.03, right - 0.03, upper - 0.03)
            self.cuts(LICON, LICON_CUT, left + 0.065, bottom + 0.065, right - 0.065, upper - 0.065)
            self.cuts(MCON, MCON_CUT, left + 0.065, bottom + 0.065, right - 0.065, upper - 0.065)
        for left, bottom, right, upper in sides[2:]:
            self.rect(LI, left + 0.03, bottom - w + 0.03, right - 0.03, upper + w - 0.03)
            self.cuts(LICON, LICON_CUT, left + 0.065, bottom + 0.2, right - 0.065, upper - 0.2)
            self.cuts(MCON, MCON_CUT, left + 0.065, bottom + 0.2, right - 0.065, upper - 0.2)
        m = IMPLANT_MARGIN
        self.rect(implant, x0 - w - m, y0 - w - m, x1 + w + m, y0 + m)
        self.rect(implant, x0 - w - m, y1 - m, x1 + w + m, y1 + w + m)
        self.rect(implant, x0 - w - m, y0 + m, x0 + m, y1 - m)
        self.rect(implant, x1 - m, y0 + m, x1 + w + m, y1 - m)


def draw():
    block = Block()
    p_ring_bottom = NMOS_BASE - BAR_BAND[1] - RING_CLEAR
    n_ring_top = PMOS_TOP + BAR_BAND[1] + RING_CLEAR
    vss_end = p_ring_bottom - RING_W / 2
    vin_end = n_ring_top + RING_W / 2

    # NMOS mirror row, sense bar on top, vss stripes down to the ring
    nmos_span = place(nmos_order(), NMOS_L, "vss")[2]
    sense_x = nmos_span[0][0] - 0.6
    nmos, nmos_pads, _ = block.row(nmos_order(), 0.0, NMOS_BASE, NMOS_W, NMOS_L, +1, "vss", "sense", vss_end, NSDM,
                                   reach=[sense_x])

    # PMOS mirror row and the enable switch, pdiode bar below, vin stripes up to the ring
    pmos_span = place(pmos_order(), PMOS_L, "vin")[2]
    _, men3_stripes, men3_span = place(["men3"], MEN3[1], "vin")
    men3_x0 = pmos_span[-1][1] + SIDE_GAP - men3_span[0][0]
    men3_drain = men3_x0 + next(x for x, net in men3_stripes if net == "pdiode")
    pmos, _, _ = block.row(pmos_order(), 0.0, PMOS_BASE, PMOS_W, PMOS_L, -1, "vin", "pdiode", vin_end, PSDM,
                           reach=[men3_drain])
    _, men3_pads, men3_right = block.row(["men3"], men3_x0, PMOS_BASE, MEN3[0], MEN3[1], -1, "vin", "pdiode",
                                         vin_end, PSDM)
    line = band(PMOS_BASE, PMOS_W, -1, BAR_BAND)

    # replica stack beside the NMOS row and the replica PMOS above it, nb stripes in line
    _, mr0_stripes, mr0_span = place(["mr0"], MR0[1], "vin")
    _, replica_stripes, replica_span = place(["mr1", "mr2"], MR12[1], "vss")
    mr0_nb = next(x for x, net in mr0_stripes if net == "nb")
    replica_nb = next(x for x, net in replica_stripes if net == "nb")
    nb_x = max(nmos_span[-1][1] + SIDE_GAP - replica_span[0][0] + replica_nb,
               men3_right[1] + SIDE_GAP - mr0_span[0][0] + mr0_nb)
    replica, _, replica_right = block.row(["mr1", "mr2"], nb_x - replica_nb, NMOS_BASE, MR12[0], MR12[1], +1,
                                          "vss", "nb", vss_end, NSDM)
    _, mr0_pads, _ = block.row(["mr0"], nb_x - mr0_nb, PMOS_BASE, MR0[0], MR0[1], -1, "vin", None, vin_end, PSDM)

    # rings and well
    left = min(nmos_span[0][0], pmos_span[0][0]) - RING_SIDE
    right = replica_right[1] + RING_SIDE
    block.ring(left, p_ring_bottom, right, P_RING_TOP, PSDM)
    block.ring(left, N_RING_BOTTOM, right, n_ring_top, NSDM)
    edge_left = left - RING_W - WELL_MARGIN
    edge_top = n_ring_top + RING_W + WELL_MARGIN
    edge_bottom = p_ring_bottom - RING_W - IMPLANT_MARGIN
    block.rect(NWELL, edge_left, N_RING_BOTTOM - RING_W - WELL_MARGIN, right + RING_W + WELL_MARGIN, edge_top)

    # n7 and pdiode tracks over the NMOS row
    for net, y in (("n7", N7_TRACK), ("pdiode", PDIODE_TRACK)):
        xs = [x for x, stripe_net in nmos if stripe_net == net]
        block.rect(MET2, min(xs) - 0.2, NMOS_BASE + y, max(xs) + 0.2, NMOS_BASE + y + TRACK)
        for x in xs:
            block.via1(x, NMOS_BASE + y + TRACK / 2)

    # pdiode up to the PMOS gate line
    block.rect(MET2, -0.16, NMOS_BASE + PDIODE_TRACK, 0.16, sum(line) / 2 + 0.16)
    block.via1(0.0, sum(line) / 2)

    # i9 down to the bottom edge on met3
    i9_x = next(x for x, net in nmos if net == "i9")
    i9_y = NMOS_BASE + I9_VIA
    block.via1(i9_x, i9_y)
    block.rect(MET2, i9_x - 0.2, i9_y - 0.15, i9_x + 0.2, i9_y + 0.15)
    block.via2(i9_x, i9_y)
    block.rect(MET3, i9_x - 0.2, edge_bottom, i9_x + 0.2, i9_y + 0.2)
    block.pin(MET3, "i9", i9_x - 0.2, edge_bottom, i9_x + 0.2, edge_bottom + 0.6)

    # nb from the cascode gates to the replica stack and the replica PMOS
    nb_band = band(NMOS_BASE, NMOS_W, -1, BAR_BAND)
    pad_xs = [x for _, x, _ in nmos_pads]
    for x in pad_xs:
        block.via1(x, sum(nb_band) / 2)
    block.rect(MET2, min(pad_xs) - 0.2, nb_band[0], nb_x + 0.16, nb_band[1])
    block.rect(MET2, nb_x - 0.16, nb_band[0], nb_x + 0.16, PMOS_BASE + NB_VIA + 0.16)
    block.via1(nb_x, NMOS_BASE + MR12[0] / 2)
    block.via1(nb_x, PMOS_BASE + NB_VIA)

    # tail to the left edge
    tail_y = PMOS_BASE + TAIL_TRACK
    tail_xs = [x for x, net in pmos if net == "tail"]
    block.rect(MET2, edge_left, tail_y, max(tail_xs) + 0.2, tail_y + TRACK)
    for x in tail_xs:
        block.via1(x, tail_y + TRACK / 2)
    block.pin(MET2, "tail", edge_left, tail_y, edge_left + 0.6, tail_y + TRACK)

    # sense to the left edge
    sense_band = band(NMOS_BASE, NMOS_W, +1, BAR_BAND)
    block.via1(sense_x, sum(sense_band) / 2)
    block.rect(MET2, edge_left, sense_band[0], sense_x + 0.17, sense_band[1])
    block.pin(MET2, "sense", edge_left, sense_band[0], edge_left + 0.6, sense_band[1])

    # en and ibias to the top edge
    for device, x, y in men3_pads + mr0_pads:
        block.via1(x, y)
        block.rect(MET2, x - 0.16, y - 0.16, x + 0.16, edge_top)
        block.pin(MET2, gate_net(device, "vin"), x - 0.16, edge_top - 0.6, x + 0.16, edge_top)

    # supplies on the rings, out to the edge
    block.rect(MET1, -1.0, n_ring_top, 1.0, edge_top)
    block.pin(MET1, "vin", -1.0, edge_top - 0.4, 1.0, edge_top)
    block.rect(MET1, -3.0, edge_bottom, -1.0, p_ring_bottom)
    block.pin(MET1, "vss", -3.0, edge_bottom, -1.0, edge_bottom + 0.4)
    return block


def write(path):
    """Draws the block into path and returns the record of which device each drawn gate belongs to."""
    block = draw()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(path))
    return block.units


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS), help="where to write the layout")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    args = parser.parse_args()
    write(args.gds)
    print(f"wrote {args.gds}")
    if args.png:
        save_png(args.gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
