# Cascoded current mirror

import klayout.db as kdb

from onetile import tech
from onetile.primitives.guard_ring import guard_ring, opening
from onetile.primitives.mos import Drawn, _check, _check_drains, mos
from onetile.route import Pin, area_um2, label, rect, strap, via1_at
from onetile.tech import LayoutError, rule, whole

REFERENCE = "nref"
OUTPUT = "nout"
DUMMY = "VSS"


def interleave(fingers, ratio, dummies):
    """Drain column nets of the shared source diffusion, left to right.

    The reference (nref) and output (nout) columns form a palindrome, so both
    centroids lie on the diffusion's centre (nref nout nout nref for ratio 1).
    """
    whole("fingers", fingers, 1)
    whole("ratio", ratio, 1)
    whole("dummies", dummies, 0)
    if fingers % 2:
        raise LayoutError(f"unit fingers must be even, since each drain column serves two fingers, got {fingers}")
    if dummies % 2:
        raise LayoutError(f"dummies at each end must be even, since each drain column serves two fingers, got {dummies}")
    reference = fingers // 2
    output = ratio * reference
    if reference % 2 and output % 2:
        raise LayoutError(f"{reference} reference and {output} output drain columns cannot be placed symmetrically"
                          f" about one centre; use a multiple of 4 unit fingers or an even ratio")

    # Spread the reference columns evenly over one half, then mirror it
    half = (reference + output) // 2
    in_half = reference // 2
    places = {((2 * k + 1) * half - in_half) // (2 * in_half) for k in range(in_half)}
    left = [REFERENCE if i in places else OUTPUT for i in range(half)]
    centre = []
    if (reference + output) % 2:
        centre = [REFERENCE if reference % 2 else OUTPUT]
    ends = [DUMMY] * (dummies // 2)
    return ends + left + centre + left[::-1] + ends


def _place(top, drawn, x, y, mirror=False):
    trans = kdb.Trans(kdb.Trans.M90, x, y) if mirror else kdb.Trans(x, y)
    top.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
    pins = {key: pin.moved(trans) for key, pin in drawn.pins.items()}
    diffs = [(p, box.transformed(trans)) for p, box in drawn.diff]
    sign = -1 if mirror else 1
    columns = sorted((x + sign * cx, net) for cx, net in drawn.columns)
    return pins, diffs, columns


def cascode_mirror(layout, device, w, l, fingers, cascode_w, cascode_l, cascode_fingers,
                   ratio=1, dummies=2, name="cascode_mirror"):
    """Wide-swing cascoded mirror, OUT sinking ratio x IREF, in a p-tap ring.

    The reference and output sources share one diffusion, interleaved about
    its centre with `dummies` dummy fingers at each end. Their gates tie to
    IREF, the reference cascode's drain, and both cascode gates to VCAS.
    `w` and `cascode_w` are per finger, the output devices have `ratio`
    times the unit's fingers.
    """
    spec = _check(device, w, l, 2, "top")
    _check(device, cascode_w, cascode_l, 1, "top")
    whole("cascode_fingers", cascode_fingers, 1)
    if spec.polarity != "n":
        raise LayoutError(f"the mirror sits in a p-tap ring and needs an nfet, got {device}")
    drains = interleave(fingers, ratio, dummies)
    _check_drains(w, len(drains) * 2, drains, DUMMY)

    top = layout.create_cell(name)
    sources = mos(layout, device, w, l, 2 * len(drains), "top", name=f"{name}_sources",
                  drains=drains, source=DUMMY)
    cascode_ref = mos(layout, device, cascode_w, cascode_l, cascode_fingers, "top", name=f"{name}_cascode")
    cascode_out = cascode_ref
    if ratio > 1:
        cascode_out = mos(layout, device, cascode_w, cascode_l, ratio * cascode_fingers, "top",
                          name=f"{name}_cascode_out")

    # Place the sources
    src_pins, diffs, src_columns = _place(top, sources, 0, 0)

    # Find where each source net leaves its bus: the outer net at its
    # leftmost column, clear of the inner net's bus, which lies above it
    used = [(x, net) for x, net in src_columns if net in (REFERENCE, OUTPUT)]
    outer = used[0][1]
    inner = OUTPUT if outer == REFERENCE else REFERENCE
    x_outer = used[0][0]
    x_inner = next(x for x, net in used if net == inner)

    # Place the cascode row above the gate bar
    strip = rule("via.1a") + 2 * rule("via.4a")
    row_y = src_pins["G"].box.top + 2 * rule("m1.2") + strip + tech.nm(0.2)
    left = cascode_ref if outer == REFERENCE else cascode_out
    right = cascode_out if outer == REFERENCE else cascode_ref

    # Turn an odd-fingered left cascode round so its outer column is a source
    flip = left.columns[-1][1] != "S"
    probe = [(-x if flip else x, net) for x, net in left.columns]
    last_source = max(x for x, net in probe if net == "S")
    left_pins, d, left_columns = _place(top, left, x_outer - last_source, row_y, mirror=flip)
    diffs += d
    left_right = d[0][1].right

    first_source = min(x for x, net in right.columns if net == "S")
    land = max(x_inner, left_right + tech.nm(1.0) + first_source)
    right_pins, d, right_columns = _place(top, right, land - first_source, row_y)
    diffs += d

    # Join the outer net straight up to the left cascode's source strap
    y_bus = src_pins[outer].box.center().y
    y_left = left_pins["S"].box.center().y
    strap(top, layout, "met2", (x_outer, y_bus), (x_outer, y_left), strip)
    via1_at(top, layout, x_outer, y_left)

    # Join the inner net up and across to the right cascode's source strap
    y_bus = src_pins[inner].box.center().y
    y_right = right_pins["S"].box.center().y
    strap(top, layout, "met2", (x_inner, y_bus), (x_inner, y_right), strip)
    if land != x_inner:
        strap(top, layout, "met2", (x_inner, y_right), (land, y_right), strip)
    via1_at(top, layout, land, y_right)

    # Tie the source gates to IREF, down from a drain of the reference cascode
    # next to the middle of the cell, so the descent crosses no other riser
    if outer == REFERENCE:
        ref_pins, x_iref = left_pins, max(x for x, net in left_columns if net == "D")
    else:
        ref_pins, x_iref = right_pins, min(x for x, net in right_columns if net == "D")
    gate_bar = src_pins["G"].box
    y_gate = gate_bar.center().y
    strap(top, layout, "met2", (x_iref, ref_pins["D"].box.center().y), (x_iref, y_gate), strip)
    via1_at(top, layout, x_iref, y_gate)
    pad = rule("via.1a") // 2 + rule("via.5a")
    if x_iref - pad < gate_bar.left or x_iref + pad > gate_bar.right:
        rect(top, layout, "met1", min(gate_bar.left, x_iref - pad), gate_bar.bottom,
             max(gate_bar.right, x_iref + pad), gate_bar.top)

    # Join the cascode gates on met1
    vcas = left_pins["G"].box + right_pins["G"].box
    rect(top, layout, "met1", vcas.left, vcas.bottom, vcas.right, vcas.top)

    # Merge implant and tip implant over every device
    n_boxes = kdb.Box()
    for _, box in diffs:
        n_boxes += box
    rect(top, layout, "nsdm", *_grown(n_boxes, rule("psd.5a")))
    rect(top, layout, "hvntm", *_grown(n_boxes, rule("hvntm.3")))

    # Put a p-tap ring round it and strap the sources down to it
    ring = guard_ring(layout, opening(layout, top, "p"), "p", name=f"{name}_ring")
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    ring_bottom = ring.pins["tap"].box
    strap_top = src_pins[DUMMY].box.top
    for x, net in src_columns:
        if net == DUMMY:
            rect(top, layout, "met1", x - strip // 2, ring_bottom.bottom, x + strip // 2, strap_top)

    pins = {
        "IREF": Pin("IREF", "met2", ref_pins["D"].box),
        "OUT": Pin("OUT", "met2", (right_pins if outer == REFERENCE else left_pins)["D"].box),
        "VCAS": Pin("VCAS", "met1", left_pins["G"].box),
        "VSS": Pin("VSS", "met1", ring_bottom),
    }
    for pin in pins.values():
        label(top, layout, pin)

    devices = []
    for record in sources.devices:
        net = record["drain"]
        role = "dummy" if record.get("dummy") else "source"
        side = {REFERENCE: "reference", OUTPUT: "output"}.get(net, "dummy")
        devices.append(dict(record, role=role, side=side, gate="IREF"))
    devices.append(dict(cascode_ref.devices[0], role="cascode", side="reference", gate="VCAS"))
    devices.append(dict(cascode_out.devices[0], role="cascode", side="output", gate="VCAS"))
    rings = [dict(ring.rings[0], net="VSS", encloses=["source", "cascode", "dummy"])]
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, diff=diffs)


def _grown(box, d):
    return box.left - d, box.bottom - d, box.right + d, box.top + d
