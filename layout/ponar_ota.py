#!/usr/bin/env python3
"""Layout of ponar_ota: the input pair, the loads and mirrors and the flip mirror as common-centroid arrays, with their bias beside them."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ponar_pass import (  # noqa: E402
    BAR_BAND,
    BAR_CUT,
    DIFF,
    LI,
    LICON,
    LICON_CUT,
    MCON,
    MCON_CUT,
    MET1,
    MET2,
    MET3,
    NPC,
    NPC_BAND,
    NSDM,
    NWELL,
    POLY,
    PSDM,
    STRIPE,
    TAP,
    VIA1,
    VIA1_CUT,
    VIA2,
    Drawing,
    save_png,
    snap,
)

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "ponar_ota.gds"

# input pair M1/M1', fingers as in ip/ponar_ota.spice
PAIR_W = 10.0
PAIR_L = 0.25
PAIR_FINGERS = 40
PAIR_ROWS = 2

# loads M2/M2' and output mirrors M3/M3', all of the 55/1 unit in 4 fingers
LOAD_W = 13.75
LOAD_L = 1.0
LOAD_FINGERS = 4
M2_UNITS = 2
M3_UNITS = 1
LOAD_ROWS = 2

# flip mirror M10/M10b
FLIP_W = 10.0
FLIP_L = 2.0
FLIP_FINGERS = 8
FLIP_ROWS = 2

# bias diode Mb0, tail Mb1 to Mb4 and cascode bias source Mb5
BIAS_W = 10.0
BIAS_L = 1.0
BIAS_FINGERS = 2
TAIL_UNITS = 4
MB5_W = 10.0
MB5_L = 1.0

# output cascodes M11/M11b and cascode bias diodes Mc0, Mc1
CASCODE_W = 13.75
CASCODE_L = 0.5
CASCODE_FINGERS = 2
MC0_W = 13.5
MC0_L = 0.5
MC0_FINGERS = 4
MC1_W = 10.0
MC1_L = 1.0
MC1_FINGERS = 10

# enable switches
EN_W = 1.0
EN_L = 1.0
EN1_W = 2.0
EN1_L = 0.5

# vertical grid: a tap strip sits in the gap between the diffusion of two bands.
# Poly contacts need 0.235 um to a p-tap, so the strip starts 0.66 um above the diffusion.
BAND_GAP = 1.64
STRIP = (0.66, 0.96)
WELL_OVER_TAP = 0.18
TAP_TO_WELL = 0.60
ENDCAP = 0.13
IMPLANT = 0.13

# horizontal grid: jog columns beside islands, rings, then the trunk channel on the left
X_START = 1.4
JOG = 0.55
ISLAND_STEP = 1.1
RING_INSET = 0.3
TAP_W = 0.30
TRACK_W = 0.4
TRACK_PITCH = 1.0
TRUNK_W = 0.4
TRUNK_PITCH = 0.8

PORTS = ["vin", "vss", "ref_half", "fb_amp", "gate", "tail", "ibias", "en"]

# trunks are taken in this order from the arrays outwards, inner nets first
TRUNK_ORDER = ["d1", "d1b", "dflip", "vcas", "sflip", "sgate", "cmid", "gate", "tail", "ref_half", "fb_amp", "vin",
               "ibias", "en", "vss"]

assert (PAIR_FINGERS // 2) % (2 * PAIR_ROWS) == 0
assert (M2_UNITS * LOAD_FINGERS // 2) % (2 * LOAD_ROWS) == 0 and (M3_UNITS * LOAD_FINGERS // 2) % LOAD_ROWS == 0
assert (FLIP_FINGERS // 2) % (2 * FLIP_ROWS) == 0
assert BIAS_FINGERS == 2 and TAIL_UNITS % 2 == 0
assert CASCODE_FINGERS == 2 and MC0_FINGERS % 2 == 0 and MC1_FINGERS % 2 == 0


@dataclass
class Gate:
    array: str
    device: str
    x: float
    y: float
    width: float
    length: float


@dataclass
class Island:
    array: str
    kind: str
    width: float
    length: float
    stripes: list
    gates: list
    side: dict
    jog: str = "left"

    def slots(self, where):
        return len(set(self.side.values())) if self.jog == where else 0


class Band:
    def __init__(self, tracks, islands, first_track=1.0):
        self.nets = tracks
        self.islands = islands
        self.first_track = first_track
        self.height = max(island.width for island in islands)
        self.base = 0.0
        self.used = {}

    @property
    def top(self):
        return self.base + self.height

    def track_y(self, net):
        return self.base + self.first_track + self.nets.index(net) * TRACK_PITCH

    def track(self, net, x):
        low, high = self.used.get(net, (x, x))
        self.used[net] = (min(low, x), max(high, x))
        return self.track_y(net)


# row patterns, one letter for each two-finger unit
def pair_rows():
    units = PAIR_FINGERS // 2 // PAIR_ROWS
    return ["ABBA" * (units // 2)] * PAIR_ROWS


def load_rows():
    half = M2_UNITS * LOAD_FINGERS // 2 // LOAD_ROWS // 2
    mirror = M3_UNITS * LOAD_FINGERS // 2 // LOAD_ROWS
    row = "A" * half + "B" * half + "C" * mirror + "D" * mirror + "B" * half + "A" * half
    return [row if index % 2 == 0 else row[::-1] for index in range(LOAD_ROWS)]


def flip_rows():
    units = FLIP_FINGERS // 2 // FLIP_ROWS
    return ["ABBA" * (units // 2)] * FLIP_ROWS


def bias_row():
    return "T" * (TAIL_UNITS // 2) + "B" + "T" * (TAIL_UNITS // 2)


def chain(pattern, devices, source, dummies=True):
    """Stripes and gates of two-finger units that share their source stripes."""
    stripes = [source]
    gates = []
    if dummies:
        stripes.append(source)
        gates.append(("dummy", source))
    for letter in pattern:
        device, gate, drain = devices[letter]
        gates += [(device, gate), (device, gate)]
        stripes += [drain, source]
    if dummies:
        stripes.append(source)
        gates.append(("dummy", source))
    return stripes, gates


def fingers(device, gate, drain, source, count):
    stripes = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return stripes, [(device, gate)] * count


def bar_band(side, base, top, band):
    if side == "top":
        return top + band[0], top + band[1]
    return base - band[1], base - band[0]


def draw_island(drawing, island, x0, band, gates_out):
    length = island.length
    pitch = length + STRIPE
    base = band.base
    top = base + island.width
    stripe_x = [x0 + index * pitch for index in range(len(island.stripes))]
    gate_x = [x0 + (index + 0.5) * pitch for index in range(len(island.gates))]
    left = stripe_x[0] - STRIPE / 2
    right = stripe_x[-1] + STRIPE / 2

    # diffusion and implant
    drawing.rect(DIFF, left, base, right, top)
    implant = PSDM if island.kind == "p" else NSDM
    drawing.rect(implant, left - IMPLANT, base - IMPLANT, right + IMPLANT, top + IMPLANT)

    # fingers
    for x, (device, net) in zip(gate_x, island.gates):
        side = "top" if device == "dummy" else island.side[net]
        low = base - (BAR_BAND[1] if side == "bottom" else ENDCAP)
        high = top + (BAR_BAND[1] if side == "top" else ENDCAP)
        drawing.rect(POLY, x - length / 2, low, x + length / 2, high)
        gates_out.append(Gate(island.array, device, snap(x), snap(base + island.width / 2), island.width, length))

    # Stripes of small devices reach up past their diffusion to the band's tracks.
    for x, net in zip(stripe_x, island.stripes):
        bottom, upper = drawing.stripe(x, base, island.width)
        y = band.track(net, x)
        assert y - 0.16 >= bottom, f"track {net} below the stripe at {x:.2f}"
        if y + 0.16 > upper:
            drawing.rect(MET1, x - 0.13, upper - 0.1, x + 0.13, y + 0.2)
        drawing.via1_at(x, y)

    # gate runs: neighbouring fingers of one net share a poly bar over the stripes between them
    lines = {}
    for side in ("top", "bottom"):
        runs = []
        for index, (device, net) in enumerate(island.gates):
            if device == "dummy" or island.side[net] != side:
                continue
            if runs and runs[-1][1] == index - 1 and runs[-1][2] == net:
                runs[-1][1] = index
            else:
                runs.append([index, index, net])
        bar = bar_band(side, base, top, BAR_BAND)
        cut = bar_band(side, base, top, BAR_CUT)
        for first, last, net in runs:
            drawing.rect(POLY, gate_x[first] - length / 2, bar[0], gate_x[last] + length / 2, bar[1])
            contacts = stripe_x[first + 1:last + 1] or [gate_x[first]]
            for x in contacts:
                drawing.rect(LICON, x - 0.085, cut[0], x + 0.085, cut[1])
                drawing.rect(MCON, x - 0.085, cut[0], x + 0.085, cut[1])
            middle = (contacts[0] + contacts[-1]) / 2
            drawing.rect(LI, min(contacts[0] - 0.165, middle - 0.2), cut[0], max(contacts[-1] + 0.165, middle + 0.2), cut[1])
            assert lines.get(side, (net,))[0] == net, "one gate net on each side of an island"
            lines.setdefault(side, (net, []))[1].extend(contacts)

    # dummy gates tied through li to the outer stripe
    for index, (device, net) in enumerate(island.gates):
        if device != "dummy":
            continue
        x = gate_x[index]
        target = stripe_x[0] if index == 0 else stripe_x[-1]
        head = max(length / 2, 0.165)
        drawing.rect(POLY, x - head, top + BAR_BAND[0], x + head, top + BAR_BAND[1])
        drawing.rect(LICON, x - 0.085, top + BAR_CUT[0], x + 0.085, top + BAR_CUT[1])
        drawing.rect(LI, min(x - 0.165, target - 0.085), top + BAR_CUT[0], max(x + 0.165, target + 0.085), top + BAR_CUT[1])
        drawing.rect(LI, target - 0.085, top - 0.5, target + 0.085, top + BAR_CUT[1])

    has_dummies = any(device == "dummy" for device, _ in island.gates)
    for side in ("top", "bottom"):
        if side in lines or (side == "top" and has_dummies):
            npc = bar_band(side, base, top, NPC_BAND)
            drawing.rect(NPC, left, npc[0], right, npc[1])

    # gate lines on met1, each with a jog down or up to its track
    direction = -1 if island.jog == "left" else 1
    edge = stripe_x[0] if island.jog == "left" else stripe_x[-1]
    for slot, side in enumerate([side for side in ("top", "bottom") if side in lines], start=1):
        net, contacts = lines[side]
        jog_x = edge + direction * slot * JOG
        line = bar_band(side, base, top, BAR_BAND)
        drawing.rect(MET1, min(contacts[0] - 0.165, jog_x - 0.13), line[0], max(contacts[-1] + 0.165, jog_x + 0.13), line[1])
        y = band.track(net, jog_x)
        drawing.rect(MET1, jog_x - 0.13, min(y - 0.2, line[0]), jog_x + 0.13, max(y + 0.2, line[1]))
        drawing.via1_at(jog_x, y)
    return stripe_x[-1]


def tap_strip(drawing, kind, x0, y0, x1, y1):
    """Horizontal tap with li, met1 and a met2 band over it."""
    drawing.rect(TAP, x0, y0, x1, y1)
    implant = NSDM if kind == "n" else PSDM
    drawing.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    drawing.cuts(LICON, LICON_CUT, x0 + 0.12, y0 + 0.065, x1 - 0.12, y1 - 0.065)
    drawing.rect(LI, x0 + 0.05, y0 + 0.065, x1 - 0.05, y1 - 0.065)
    drawing.cuts(MCON, MCON_CUT, x0 + 0.12, y0 + 0.065, x1 - 0.12, y1 - 0.065)
    drawing.rect(MET1, x0 + 0.07, y0 + 0.015, x1 - 0.07, y1 - 0.015)
    drawing.cuts(VIA1, VIA1_CUT, x0 + 0.155, y0 + 0.075, x1 - 0.155, y1 - 0.075)


def tap_side(drawing, kind, x, strips):
    """Vertical tap joining the strips through li, with licons only between them."""
    bottom, upper = strips[0][0], strips[-1][1]
    drawing.rect(TAP, x - TAP_W / 2, bottom, x + TAP_W / 2, upper)
    implant = NSDM if kind == "n" else PSDM
    drawing.rect(implant, x - TAP_W / 2 - IMPLANT, bottom - IMPLANT, x + TAP_W / 2 + IMPLANT, upper + IMPLANT)
    drawing.rect(LI, x - 0.085, bottom + 0.05, x + 0.085, upper - 0.05)
    for (_, low), (high, _) in zip(strips, strips[1:]):
        drawing.cuts(LICON, LICON_CUT, x - 0.085, low + 0.2, x + 0.085, high - 0.2)


def pair_band():
    devices = {"A": ("m1", "ref_half", "d1"), "B": ("m1b", "fb_amp", "d1b")}
    side = {"ref_half": "top", "fb_amp": "bottom"}
    rows = []
    for pattern in pair_rows():
        stripes, gates = chain(pattern, devices, "tail")
        island = Island("pair", "p", PAIR_W, PAIR_L, stripes, gates, side)
        rows.append(Band(["tail", "d1", "d1b", "ref_half", "fb_amp"], [island]))
    return rows


def load_bands():
    devices = {"A": ("m2", "d1", "d1"), "B": ("m2b", "d1b", "d1b"), "C": ("m3", "d1", "sflip"), "D": ("m3b", "d1b", "sgate")}
    side = {"d1": "top", "d1b": "bottom"}
    cascodes = [("m11", "sflip", "dflip"), ("m11b", "sgate", "gate")]
    rows = []
    for pattern, (device, source, drain) in zip(load_rows(), cascodes):
        stripes, gates = chain(pattern, devices, "vss")
        loads = Island("loads", "n", LOAD_W, LOAD_L, stripes, gates, side)
        stripes, gates = fingers(device, "vcas", drain, source, CASCODE_FINGERS)
        cascode = Island("cascode", "n", CASCODE_W, CASCODE_L, stripes, gates, {"vcas": "top"}, "right")
        rows.append(Band(["vss", "d1", "d1b", "sflip", "sgate", "vcas", drain], [loads, cascode]))
    return rows


def cascode_bias_band():
    stripes, gates = fingers("mc1", "cmid", "cmid", "vss", MC1_FINGERS)
    mc1 = Island("cascode_bias", "n", MC1_W, MC1_L, stripes, gates, {"cmid": "top"})
    stripes, gates = fingers("mc0", "vcas", "vcas", "cmid", MC0_FINGERS)
    mc0 = Island("cascode_bias", "n", MC0_W, MC0_L, stripes, gates, {"vcas": "top"}, "right")
    return Band(["vss", "cmid", "vcas"], [mc1, mc0])


def bias_band():
    devices = {"T": ("mb_tail", "ibias", "tail"), "B": ("mb0", "ibias", "ibias")}
    stripes, gates = chain(bias_row(), devices, "vin")
    bias = Island("bias", "p", BIAS_W, BIAS_L, stripes, gates, {"ibias": "top"})
    mb5 = Island("cascode_bias", "p", MB5_W, MB5_L, ["vin", "vcas"], [("mb5", "ibias")], {"ibias": "top"})
    enable = Island("enable", "p", EN_W, EN_L, ["gate", "vin", "dflip"], [("men0", "en"), ("men2", "en")],
                    {"en": "bottom"}, "right")
    enable_bias = Island("enable", "p", EN1_W, EN1_L, ["vin", "ibias"], [("men1", "en")], {"en": "bottom"}, "right")
    tracks = ["vin", "tail", "ibias", "vcas", "en", "gate", "dflip"]
    return Band(tracks, [bias, mb5, enable, enable_bias], first_track=EN1_W + 1.0)


def flip_bands():
    devices = {"A": ("m10", "dflip", "dflip"), "B": ("m10b", "dflip", "gate")}
    rows = []
    for pattern in flip_rows():
        stripes, gates = chain(pattern, devices, "vin")
        island = Island("flip", "p", FLIP_W, FLIP_L, stripes, gates, {"dflip": "top"})
        rows.append(Band(["vin", "dflip", "gate"], [island]))
    return rows


def place(regions):
    """Band bases from the bottom, and the tap strips of each region."""
    strips = []
    cursor = 0.0
    for kind, net, bands in regions:
        if kind == "n":
            cursor += TAP_TO_WELL + WELL_OVER_TAP
        strips.append((kind, net, cursor, cursor + TAP_W))
        for band in bands:
            band.base = strips[-1][3] + BAND_GAP - STRIP[1]
            strips.append((kind, net, band.top + STRIP[0], band.top + STRIP[1]))
        cursor = strips[-1][3]
        if kind == "n":
            cursor += WELL_OVER_TAP + TAP_TO_WELL
            strips.append(("p", "vss", cursor, cursor + TAP_W))
            cursor += TAP_W
    return strips


def draw():
    drawing = Drawing()
    drawing.cell.name = "ponar_ota"
    gates = []

    cascode_bias = cascode_bias_band()
    loads = load_bands()
    pair = pair_band()
    bias = bias_band()
    flip = flip_bands()
    regions = [("p", "vss", [cascode_bias] + loads), ("n", "tail", pair), ("n", "vin", [bias] + flip)]
    strips = place(regions)

    # islands left to right in each band
    content_right = 0.0
    for _, _, bands in regions:
        for band in bands:
            x0 = X_START
            previous = None
            for island in band.islands:
                if previous is not None:
                    x0 = last + (previous.slots("right") + island.slots("left")) * JOG + ISLAND_STEP
                last = draw_island(drawing, island, x0, band, gates)
                previous = island
                content_right = max(content_right, last + STRIPE / 2, last + island.slots("right") * JOG + 0.13)

    # wells, rings and the substrate frame
    n_left = -RING_INSET - TAP_W / 2
    n_right = content_right + RING_INSET + TAP_W / 2
    p_left = n_left - TAP_W / 2 - WELL_OVER_TAP - TAP_TO_WELL - TAP_W / 2
    p_right = n_right + TAP_W / 2 + WELL_OVER_TAP + TAP_TO_WELL + TAP_W / 2
    connections = []
    for kind, net, y0, y1 in strips:
        x0, x1 = (n_left - TAP_W / 2, n_right + TAP_W / 2) if kind == "n" else (p_left - TAP_W / 2, p_right + TAP_W / 2)
        tap_strip(drawing, kind, x0, y0, x1, y1)
        connections.append((net, (y0 + y1) / 2, x0 + 0.07, x1 - 0.07))
    for kind, net, _ in regions:
        if kind != "n":
            continue
        ring = [(y0, y1) for strip_kind, strip_net, y0, y1 in strips if strip_kind == "n" and strip_net == net]
        tap_side(drawing, "n", n_left, ring)
        tap_side(drawing, "n", n_right, ring)
        outer = WELL_OVER_TAP + TAP_W / 2
        drawing.rect(NWELL, n_left - outer, ring[0][0] - WELL_OVER_TAP, n_right + outer, ring[-1][1] + WELL_OVER_TAP)
    frame = [(y0, y1) for kind, _, y0, y1 in strips if kind == "p"]
    tap_side(drawing, "p", p_left, frame)
    tap_side(drawing, "p", p_right, frame)

    # met2 tracks of every band
    for _, _, bands in regions:
        for band in bands:
            for net, (low, high) in band.used.items():
                connections.append((net, band.track_y(net), low - 0.2, high + 0.2))
    draw_trunks(drawing, connections, p_left - TAP_W / 2)
    return drawing.layout, gates


def draw_trunks(drawing, connections, channel_edge):
    """Met3 trunks in the channel left of the frame, shared where their spans do not overlap."""
    spans = {}
    for net, y, _, _ in connections:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    local = {net for net, (low, high) in spans.items() if low == high and net not in PORTS}
    assert set(spans) - local <= set(TRUNK_ORDER), set(spans) - local - set(TRUNK_ORDER)

    tracks = []
    position = {}
    for net in [net for net in TRUNK_ORDER if net in spans and net not in local]:
        low, high = spans[net]
        for index, taken in enumerate(tracks):
            if all(high + 1.0 < other_low or low - 1.0 > other_high for other_low, other_high in taken):
                taken.append((low, high))
                position[net] = index
                break
        else:
            tracks.append([(low, high)])
            position[net] = len(tracks) - 1

    # Each port's line nearest the middle of its trunk runs on under the outer trunks to the pin.
    first = channel_edge - 0.6 - TRUNK_W / 2
    edge = first - (len(tracks) - 1) * TRUNK_PITCH - TRUNK_W / 2
    pins = {}
    for net in PORTS:
        middle = sum(spans[net]) / 2
        pins[net] = min((abs(y - middle), y) for other, y, _, _ in connections if other == net)[1]

    # a net in one band alone keeps to its track
    for net, y, left, right in connections:
        if net in local:
            drawing.rect(MET2, left, y - TRACK_W / 2, right, y + TRACK_W / 2)
            continue
        x = first - position[net] * TRUNK_PITCH
        start = edge if pins.get(net) == y else x - 0.25
        drawing.rect(MET2, start, y - TRACK_W / 2, right, y + TRACK_W / 2)
        drawing.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for net, index in position.items():
        x = first - index * TRUNK_PITCH
        low, high = spans[net]
        drawing.rect(MET3, x - TRUNK_W / 2, low - 0.3, x + TRUNK_W / 2, high + 0.3)
    for net, y in pins.items():
        drawing.pin(MET2, net, edge, y - TRACK_W / 2, edge + 1.0, y + TRACK_W / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS), help="where to write the layout")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    args = parser.parse_args()
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout, _ = draw()
    layout.write(str(gds))
    print(f"wrote {gds}")
    if args.png:
        save_png(gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
