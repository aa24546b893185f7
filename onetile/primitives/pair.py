# Matched differential pair

import klayout.db as kdb

from onetile import tech
from onetile.primitives.guard_ring import guard_ring, opening
from onetile.primitives.mos import Drawn, _check, column_sizes, contact_column, poly_contacts
from onetile.route import Pin, area_um2, label, rect
from onetile.tech import LayoutError, rule, whole

# Drain columns of one repeat of each pattern
PATTERNS = {"ABBA": ["DA", "DB", "DB", "DA"], "ABAB": ["DA", "DB"]}
GATES = {"DA": "GA", "DB": "GB"}
SOURCE = "S"
BODY = "B"


def interleave(fingers, pattern="ABBA", dummies=1):
    """Drain column nets of the shared diffusion, left to right.

    Each drain column serves the two fingers beside it. Dummy columns
    at the ends are on the body net.
    """
    if pattern not in PATTERNS:
        raise LayoutError(f"pattern must be one of {', '.join(PATTERNS)}, got {pattern!r}")
    whole("fingers", fingers, 1)
    whole("dummies", dummies, 0)
    repeat = PATTERNS[pattern]
    step = len(repeat)
    if fingers % 2:
        raise LayoutError(f"fingers per device must be even, since each drain column serves two fingers, got {fingers}")
    if fingers % step:
        raise LayoutError(f"{pattern} needs fingers per device in multiples of {step}, got {fingers}")
    ends = [BODY] * dummies
    return ends + repeat * (fingers // step) + ends


def _bus_need():
    """Least finger width that holds the three met2 buses with their vias enclosed by met1."""
    via = rule("via.1a")
    pitch = via + 2 * rule("m2.4") + rule("m2.2")
    return 2 * pitch + via + 2 * rule("via.5a")


def _check_pair(device, w, l, fingers, pattern, dummies):
    spec = _check(device, w, l, 1, "top")
    nets = interleave(fingers, pattern, dummies)
    need = _bus_need()
    if tech.nm(w) < need:
        raise LayoutError(f"the S, DA and DB buses need w of at least {need * tech.DBU:.3f} um per finger,"
                          f" got {w} um")
    return spec, nets


def pair(layout, device, w, l, fingers, pattern="ABBA", dummies=1, name=None):
    """Differential pair of A and B on one source diffusion, in a tap ring.

    `fingers` is per device and `w` per finger. A's gate contacts lie above
    the diffusion and B's below it. `dummies` drain columns at each end
    have their gates and drains on the body net B.
    """
    spec, nets = _check_pair(device, w, l, fingers, pattern, dummies)
    p_type = spec.polarity == "p"
    default_name = f"pair_{spec.polarity}_w{w:g}_l{l:g}_f{fingers}_{pattern}_d{dummies}".replace(".", "p")
    top = layout.create_cell(name or default_name)

    width = tech.nm(w)
    length = tech.nm(l)
    contact, to_gate, inner, outer = column_sizes()
    strip = rule("via.1a") + 2 * rule("via.4a")

    # Assign each finger its drain net and head side
    count = 2 * len(nets)
    finger_nets = [nets[i // 2] for i in range(count)]
    sides = {"DA": "top", "DB": "bottom"}
    dummy_sides = {}
    if dummies:
        # Turn each end's dummy heads away from its active neighbour's, so that
        # the dummy gate bar and the GA or GB bar never meet across one column
        dummy_sides["left"] = "bottom" if nets[dummies] == "DA" else "top"
        dummy_sides["right"] = "bottom" if nets[-dummies - 1] == "DA" else "top"

    def head(i):
        if finger_nets[i] != BODY:
            return GATES[finger_nets[i]], sides[finger_nets[i]]
        end = "left" if i < count // 2 else "right"
        return end, dummy_sides[end]

    # Draw the diffusion
    gates_x = [outer + i * (length + inner) for i in range(count)]
    diff = rect(top, layout, "diff", 0, 0, gates_x[-1] + length + outer, width)

    # Contact the source and drain columns
    columns = [rule("licon.5c")] + [gx + length + to_gate for gx in gates_x]
    centres = [x + contact // 2 for x in columns]
    column_nets = [SOURCE if i % 2 == 0 else nets[i // 2] for i in range(len(columns))]
    for x in columns:
        contact_column(top, layout, x, 0, width)

    # Draw a contact head on each finger
    gap = rule("licon.14")
    if p_type:
        gap = max(gap, rule("licon.9") + rule("psd.5a"))
    head_y = {"top": width + gap, "bottom": -gap - contact}
    bars = {}
    contact_edges = {"top": [], "bottom": []}
    for i, gx in enumerate(gates_x):
        key, side = head(i)
        y = head_y[side]
        if side == "top":
            rect(top, layout, "poly", gx, -rule("poly.8"), gx + length, y + contact + rule("licon.8"))
        else:
            rect(top, layout, "poly", gx, y - rule("licon.8"), gx + length, width + rule("poly.8"))
        xs, (left, right) = poly_contacts(top, layout, gx, gx + length, y)
        contact_edges[side] += [xs[0], xs[-1] + contact]
        if key in bars:
            left, right = min(left, bars[key][0]), max(right, bars[key][1])
        bars[key] = (left, right, side)

    # Cover the poly contacts of each side with npc
    grow = rule("licon.15")
    for side, edges in contact_edges.items():
        if edges:
            y = head_y[side]
            rect(top, layout, "npc", min(edges) - grow, y - grow, max(edges) + grow, y + contact + grow)

    # Join the heads on met1
    bar_boxes = {}
    for key, (left, right, side) in bars.items():
        centre = head_y[side] + contact // 2
        bar_boxes[key] = rect(top, layout, "met1", left, centre - strip // 2, right, centre + strip // 2)

    # Strap each column on met1, the dummy drains on to their gate bar
    for i, (cx, net) in enumerate(zip(centres, column_nets)):
        bottom, top_edge = 0, width
        if net == BODY:
            bar = bar_boxes["left" if i < len(columns) // 2 else "right"]
            bottom, top_edge = min(bottom, bar.bottom), max(top_edge, bar.top)
        rect(top, layout, "met1", cx - strip // 2, bottom, cx + strip // 2, top_edge)

    # Run the buses on met2, DA nearest GA and DB nearest GB
    half_via = rule("via.1a") // 2
    pitch = rule("via.1a") + 2 * rule("m2.4") + rule("m2.2")
    mid = tech.snap_down(width // 2)
    bus_y = {"DA": mid + pitch, SOURCE: mid, "DB": mid - pitch}
    buses = {}
    for net, y in bus_y.items():
        xs = [cx for cx, n in zip(centres, column_nets) if n == net]
        for cx in xs:
            rect(top, layout, "via", cx - half_via, y - half_via, cx + half_via, y + half_via)
        buses[net] = rect(top, layout, "met2", xs[0] - half_via - rule("m2.5"), y - half_via - rule("m2.4"),
                          xs[-1] + half_via + rule("m2.5"), y + half_via + rule("m2.4"))

    # Add the implants, thick-oxide marker and well
    rect(top, layout, "psdm" if p_type else "nsdm", *_grown(diff, rule("psd.5a")))
    marker = diff.enlarged(rule("hvdifftap.22"), rule("hvdifftap.22"))
    if p_type:
        well = diff.enlarged(rule("hvdifftap.17"), rule("hvdifftap.17"))
        top.shapes(tech.layer(layout, "nwell")).insert(well)
        marker = marker + well
    else:
        rect(top, layout, "hvntm", *_grown(diff, rule("hvntm.3")))
    top.shapes(tech.layer(layout, "hvi")).insert(marker)

    # Put the tap ring round it and strap the dummy bars out to it
    tap = "n" if p_type else "p"
    inside = opening(layout, top, tap)
    ring = guard_ring(layout, inside, tap, name=f"{top.name}_ring")
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    ring_width = tech.nm(ring.rings[0]["width"])
    if dummies:
        bar = bar_boxes["left"]
        rect(top, layout, "met1", inside.left - ring_width, bar.bottom, bar.left, bar.top)
        bar = bar_boxes["right"]
        rect(top, layout, "met1", bar.right, bar.bottom, inside.right + ring_width, bar.top)

    pins = {
        "DA": Pin("DA", "met2", buses["DA"]),
        "DB": Pin("DB", "met2", buses["DB"]),
        "GA": Pin("GA", "met1", bar_boxes["GA"]),
        "GB": Pin("GB", "met1", bar_boxes["GB"]),
        "S": Pin("S", "met2", buses[SOURCE]),
        "B": Pin("B", "met1", ring.pins["tap"].box),
    }
    for pin in pins.values():
        label(top, layout, pin)

    devices = []
    for role, net in (("A", "DA"), ("B", "DB"), ("dummy", BODY)):
        nf = 2 * nets.count(net)
        if nf:
            devices.append({"device": spec.name, "w": round(w * nf, 6), "l": l, "nf": nf, "drain": net,
                            "gate": GATES.get(net, BODY), "source": SOURCE, "role": role})
    rings = [dict(ring.rings[0], net=BODY, encloses=[record["role"] for record in devices])]
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, diff=[(spec.polarity, diff)],
                 columns=list(zip(centres, column_nets)))


def _grown(box, d):
    return box.left - d, box.bottom - d, box.right + d, box.top + d
