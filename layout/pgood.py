"""Draws the power-good comparator into build/gds/pgood.gds (klayout -zz -r layout/pgood.py)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (Channel, Drawing, SPINE_PITCH, TRACK_PITCH, drop, gate_tap,  # noqa: E402
                 strip_tap, terminals, track)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pgood.gds")

GAP = 0.8           # between neighbouring PCells in a row
ROW_CLEARANCE = 0.6  # from a row's terminals to its nearest track
CHANNEL_GAP = 0.9   # between the channels of two rows

NTAP = ("ntap1", dict(w="1u", l="1u"), ["store"], [])
PTAP = ("ptap1", dict(w="1u", l="1u"), ["gnd"], [])


def cross_loads():
    """Strip and gate nets of the cross-coupled row, 19 units a side around a centre dummy.

    Units outward from the centre alternate between the a side (M3X, drain a, gate b) and the
    b side (M4X, drain b, gate a), and the left half is the right half with a and b exchanged.
    Each side's offsets from the centre then sum to zero, so both share the row's centre.
    """
    right = ["a", "b"] * 5             # pairs at offsets (1,2) to (17,18), then the lone 19
    left = [{"a": "b", "b": "a"}[side] for side in right]
    gate = {"a": "b", "b": "a"}

    # left end dummy, shorted on a, then the lone unit sharing its drain
    strips, gates = ["a"], ["a"]
    strips += [left[-1], "store"]
    gates += [gate[left[-1]]]

    # left pairs inward, each around its own drain strip
    for side in reversed(left[:-1]):
        gates += [gate[side], gate[side]]
        strips += [side, "store"]

    # centre dummy between two store strips
    gates += ["store"]
    strips += ["store"]

    # right pairs outward, then the lone unit and the end dummy shorted on its drain
    for side in right[:-1]:
        gates += [gate[side], gate[side]]
        strips += [side, "store"]
    gates += [gate[right[-1]], right[-1]]
    strips += [right[-1], right[-1]]
    return strips, gates


# Track orders, nearest the row first. A store or tail track keeps a and b apart. c and pg
# must stay low while store rises from zero, so each lies beside gnd and away from the nodes
# that rise with store (n, pg_n, q2, inp, and k, which the slope kick lifts to about 0.3 V).
# With pg beside a, n and pg_n, and c beside q2 and pg, the 0 dBm cold start lifted pg to half
# of store at 0.2 V.
ORDERS = {
    "nmos_small": (["n", "pg_n", "a", "q2", "k", "m", "pg", "gnd", "c"],
                   ["pg", "gnd", "c", "k", "b", "inp", "n"]),
    "pair": (["a", "nb", "b", "gnd"], ["inp", "nb", "inn"]),
    "loads": (["a", "store", "b"], ["a", "store", "b"]),
    "pmos_small": (["n", "store", "pg_n", "q2", "q1", "pg", "gnd", "c"],
                   ["a", "b", "n", "gnd", "pg"]),
}

# Spines outward from the rows: n first, for its shortest tracks, then store beside it, and
# c and pg on either side of gnd at the outer edge
SPINES = ["n", "store", "pg_n", "q2", "k", "a", "inp", "b", "nb", "c", "gnd", "pg"]


def rows():
    """Rows from the bottom up: (name, [(pcell, params, strip nets, gate nets), ...])."""
    cross_strips, cross_gates = cross_loads()
    return [
        # small NMOS: mirror, boost switch, slope kick and the two output stages
        ("nmos_small", [
            PTAP,
            ("nmos", dict(w="1u", l="0.13u"), ["c", "gnd"], ["c"]),               # M7
            ("nmos", dict(w="1u", l="0.13u"), ["n", "gnd"], ["c"]),               # M8
            ("nmos", dict(w="2u", l="0.13u"), ["c", "q2"], ["b"]),                # Mn
            ("nmos", dict(w="0.5u", l="0.13u"), ["k", "gnd"], ["k"]),             # Md
            ("nmos", dict(w="2u", l="0.13u"), ["gnd", "m"], ["k"]),               # Mk
            ("nmos", dict(w="1u", l="0.13u"), ["m", "a"], ["inp"]),               # Mi
            ("nmos", dict(w="0.5u", l="2u"), ["pg", "gnd"], ["n"]),               # M10
            ("nmos", dict(w="0.5u", l="0.13u"), ["pg_n", "gnd"], ["pg"]),         # M12
        ]),
        # input pair AABBBBAA in 2u/2u fingers on the tail, dummies shorted on nb
        ("pair", [
            PTAP,
            ("nmos", dict(w="20u", l="2u", ng=10),
             ["nb", "nb", "a", "nb", "b", "nb", "b", "nb", "a", "nb", "nb"],
             ["nb", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "nb"]),
            PTAP,
        ]),
        # cross-coupled and diode loads in 0.5u/0.5u units, one orientation
        ("loads", [
            NTAP,
            ("pmos", dict(w="20.5u", l="0.5u", ng=41), cross_strips, cross_gates),
            NTAP,
            ("pmos", dict(w="3u", l="0.5u", ng=6),
             ["a", "a", "store", "b", "store", "a", "a"], ["a", "a", "b", "b", "a", "a"]),
            NTAP,
        ]),
        # small PMOS: pull-down copy, pull-up, boost and the output stages
        ("pmos_small", [
            NTAP,
            ("pmos", dict(w="0.5u", l="0.5u"), ["c", "store"], ["a"]),            # M5
            ("pmos", dict(w="4u", l="0.5u", ng=2), ["n", "store", "n"], ["b", "b"]),  # M6
            ("pmos", dict(w="2.5u", l="0.25u"), ["store", "q1"], ["a"]),          # Mq
            ("pmos", dict(w="2u", l="0.13u"), ["q1", "q2"], ["pg"]),              # Mp
            ("pmos", dict(w="0.15u", l="0.13u"), ["store", "pg"], ["n"]),         # M9
            ("pmos", dict(w="1u", l="0.13u"), ["store", "pg_n"], ["pg"]),         # M11
        ]),
    ]


def place_row(drawing, devices, base):
    """Places one row with its bottom at base; returns its terminals, its top with and without
    the gate taps, and its right end."""
    strips, gates = [], []
    x = 0.0
    top = body = base
    for name, params, strip_nets, gate_nets in devices:
        probe = drawing.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        box = probe.dbbox()
        cell = drawing.pcell(name, x - box.left, base, **params)
        points, polys = terminals(drawing, cell, x - box.left, base)
        if len(points) != len(strip_nets) or len(polys) != len(gate_nets):
            sys.exit(f"{name} {params}: {len(points)} strips and {len(polys)} gates drawn, "
                     f"{len(strip_nets)} and {len(gate_nets)} named")
        strips += [(net, point) for net, point in zip(strip_nets, points)]
        for net, poly in zip(gate_nets, polys):
            gates.append((net, gate_tap(drawing, poly)))
            top = max(top, poly.top + 0.85)
        body = max(body, base + box.top)
        x += box.width() + GAP
    for net, (sx, sy) in strips:
        strip_tap(drawing, sx, sy)
    return strips, gates, max(top, body), body, x - GAP


def main():
    drawing = Drawing("pgood")

    # rows bottom up, each with its strip channel below and its gate channel above
    channels = []
    extents = {}
    cursor = 0.0
    for name, devices in rows():
        strip_nets = list(dict.fromkeys(net for _, _, nets, _ in devices for net in nets))
        strip_order, gate_order = ORDERS.get(name, (strip_nets, []))
        strip_order = list(dict.fromkeys(strip_order + strip_nets))
        lower_start = cursor + (len(strip_order) - 1) * TRACK_PITCH
        base = lower_start + ROW_CLEARANCE
        strips, gates, top, body, right = place_row(drawing, devices, base)
        gate_nets = list(dict.fromkeys(gate_order + [net for net, _ in gates]))
        lower = Channel(lower_start, -1)
        upper = Channel(top + ROW_CLEARANCE, +1)
        for net in strip_order:
            lower.add(net, strips[0][1][0])
        for net in gate_nets:
            upper.add(net, gates[0][1][0])
        for net, (x, y) in strips:
            lower.add(net, x)
            drop(drawing, x, y, lower.y(net))
        for net, (x, y) in gates:
            upper.add(net, x)
            drop(drawing, x, y, upper.y(net))

        # shield tracks, with no terminal in this row, run the whole channel
        for channel, terminals_here in ((lower, strips), (upper, gates)):
            used = {net for net, _ in terminals_here}
            span = (min(x for _, (x, _) in terminals_here), max(x for _, (x, _) in terminals_here))
            for net in channel.nets:
                if net not in used:
                    channel.reach[net] = span
        channels += [lower, upper]
        extents[name] = (base, top, right)

        # one n-well over each PMOS row, with its own taps
        if name in ("loads", "pmos_small"):
            drawing.rect("NWell", -0.6, base - 0.6, right + 0.6, body + 0.3)
        cursor = upper.end() + CHANNEL_GAP

    # Spines left of the rows, so that a short row's tracks stay short
    nets = [net for channel in channels for net in channel.nets]
    spine_nets = [net for net in SPINES if nets.count(net) > 1 or net in ("k", "n")]
    spine_nets += [net for net in dict.fromkeys(nets) if nets.count(net) > 1 and net not in SPINES]
    spine_x = {net: -1.8 - k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    joins = {net: [] for net in spine_nets}

    # Capacitors in the room right of the short rows: Cs below the loads, Cf beside the small
    # PMOS and Cc beside the small NMOS. Only their plates and tabs are on Metal5 and TopMetal1,
    # so they may lie over the channels.
    small_n, pair, loads, small_p = (extents[name] for name in
                                      ("nmos_small", "pair", "loads", "pmos_small"))
    caps = [("k", "store", 12.0, loads[2] - 12.0, loads[0] - 14.5),
            ("n", "store", 8.0, small_p[2] + 3.0, loads[1] + 1.0),
            ("c", "gnd", 3.7, small_n[2] + 6.0, small_n[0] - 2.0)]
    for top, bottom_net, side, x, bottom in caps:
        drawing.pcell("cmim", x, bottom, w=f"{side}u", l=f"{side}u")

        # top plate to its net's spine on TopMetal1
        tab = bottom + side / 2
        drawing.rect("TopMetal1", spine_x[top] - 1.0, tab - 1.0, x + 1.5, tab + 1.0)
        drawing.stack("Metal4", "TopMetal1", spine_x[top], tab)
        joins[top].append(tab)

        # bottom plate on Metal5 along its lower edge, clear of the tab's Metal5 pad
        low = bottom - 0.35
        drawing.rect("Metal5", spine_x[bottom_net] - 0.3, low - 0.25, x, low + 0.25)
        drawing.stack("Metal4", "Metal5", spine_x[bottom_net], low)
        joins[bottom_net].append(low)

    # tracks, out to the spine where their net has one
    for channel in channels:
        for net in channel.nets:
            low, high = channel.reach[net]
            y = channel.y(net)
            if net in spine_x:
                low = spine_x[net]
                drawing.stack("Metal2", "Metal4", low, y)
                joins[net].append(y)
            track(drawing, low, high, y)

    # spines, as wide as the via pads on them, so that two close joins leave no notch
    for net, ys in joins.items():
        drawing.rect("Metal4", spine_x[net] - 0.2, min(ys) - 0.2, spine_x[net] + 0.2, max(ys) + 0.2)

    # ports: on the spine's top where the net has one, else on its track's left end
    for port in ("store", "inp", "inn", "nb", "pg", "pg_n", "gnd"):
        if port in spine_x:
            x, y = spine_x[port], max(joins[port])
            drawing.label("Metal4", port, x - 0.2, y - 0.3, x + 0.2, y + 0.2)
        else:
            channel = next(channel for channel in channels if port in channel.nets)
            x, y = channel.reach[port][0], channel.y(port)
            drawing.label("Metal2", port, x - 0.16, y - 0.15, x + 0.5, y + 0.15)
    for name, (base, top, right) in extents.items():
        print(f"{name}: y {base:.2f} to {top:.2f}, right end {right:.2f}")

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
