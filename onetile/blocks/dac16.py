# Whole dac16: array, element heads, drivers and bias

import klayout.db as kdb

from onetile import tech
from onetile.blocks.dac16_unit import _per_finger, _place, load_sizes
from onetile.primitives import Drawn, centroid_array, guard_ring, mos, opening
from onetile.primitives.mos import column_sizes
from onetile.primitives.guard_ring import N_RING_CLEARANCE, P_RING_CLEARANCE
from onetile.route import Pin, area_um2, label, rect, via1_at, via2_at
from onetile.tech import rule

ELEMENTS = 16
PORTS = [f"D{i}" for i in range(ELEMENTS)] + ["IREF", "OUTP", "OUTN", "VDD", "VSS"]
UNITS = [f"s{i}" for i in range(ELEMENTS)] + ["sref"]

# Least column pitch of the heads and drivers, in um
PITCH = 3.6

# Rows of sizes.json for the cascode bias
BIAS = {"sink": "bias_sink", "diode": "bias_diode_p", "mirror": "bias_mirror_p", "upper": "bias_upper_n",
        "lower": "bias_lower_n"}

STRIP = rule("via.1a") + 2 * rule("via.4a")
VIA_PAD = rule("via.1a") + 2 * rule("via.5a")
VIA2_PAD = rule("via2.1a") + 2 * rule("m3.4")
BUS = tech.nm(1.0)


def _device(layout, row, gate, name):
    return mos(layout, row["device"], _per_finger(row), row["l"], row["fingers"], gate, name=name)


def _head(layout, sizes, name, switches=True):
    """Cascode with the switch pair above it, sources facing, in one column."""
    cell = layout.create_cell(name)
    cascode = _device(layout, sizes["cascode"], "top", f"{name}_cascode")
    pins, diffs = _place(cell, cascode, 0, 0)
    head = {"S": pins["S"], "D": pins["D"], "VCAS": pins["G"]}
    if switches:
        switch = _device(layout, sizes["switch"], "top", f"{name}_switch")
        width = switch.diff[0][1].width()
        gap = tech.nm(0.6)
        x0 = tech.snap_down((cascode.diff[0][1].width() - 2 * width - gap) // 2)
        y = pins["G"].box.top + rule("m1.2") + (VIA_PAD - STRIP) // 2 - switch.pins["S"].box.bottom
        n_pins, d = _place(cell, switch, x0 + width, y, mirror=True)
        diffs += d
        p_pins, d = _place(cell, switch, x0 + width + gap, y)
        diffs += d

        # Join the switch sources and take the cascode drain up to them
        left, right = n_pins["S"].box, p_pins["S"].box
        joint = rect(cell, layout, "met1", left.left, left.bottom, right.right, left.top)
        x = pins["D"].box.center().x
        rect(cell, layout, "met2", x - STRIP // 2, pins["D"].box.bottom, x + STRIP // 2, joint.center().y)
        via1_at(cell, layout, x, joint.center().y)
        head.update(N=n_pins["G"], P=p_pins["G"], OUTN=n_pins["D"], OUTP=p_pins["D"])
    return Drawn(cell, head, area_um2(cell), diff=diffs)


def dac16(layout, sizes=None, name="dac16"):
    """16 elements steering 10 uA each to OUTP or OUTN, with their mirror, bias and drivers."""
    sizes = sizes or load_sizes()
    source = sizes["source"]
    top = layout.create_cell(name)
    pins = {}

    # Array of the 16 sources and the reference at the bottom
    array = centroid_array(layout, source["device"], _per_finger(source), source["l"], ELEMENTS,
                           segments=source["fingers"], columns=4, reference=True, names=UNITS,
                           gate="IREF", dummy="VSS", name=f"{name}_array")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    bars = {unit: array.pins[unit].box for unit in UNITS}
    spine = array.pins["IREF"].box
    array_box = array.cell.bbox()
    bar_top = max(box.top for box in bars.values())

    # Element heads in one row above the jogs, the reference on the left
    jog_half = rule("via2.1a") // 2 + rule("via2.4")
    jog_pitch = 2 * jog_half + rule("m2.2")
    jog_base = bar_top + rule("m2.2") + tech.nm(0.3) + jog_half
    heads_y = jog_base + len(UNITS) * jog_pitch + tech.nm(2.0)
    first_x = tech.snap_down(spine.right + tech.nm(1.5))
    pitch = _pitch(sizes)
    heads = {}
    reference = _head(layout, sizes, f"{name}_head_ref", switches=False)
    element = _head(layout, sizes, f"{name}_head")
    diffs = []
    for index, unit in enumerate(["sref"] + UNITS[:ELEMENTS]):
        drawn = reference if unit == "sref" else element
        x = first_x + index * pitch
        heads[unit], d = _place(top, drawn, x, heads_y)
        diffs += d

    # Join the cascode gates on one met1 line, out past the last head for the bias via
    gate_bars = [head["VCAS"].box for head in heads.values()]
    line_end = heads[UNITS[ELEMENTS - 1]]["S"].box.left + pitch - tech.nm(0.6)
    vcas_line = rect(top, layout, "met1", gate_bars[0].left, gate_bars[0].bottom, line_end, gate_bars[0].top)

    # Land each unit's drain on its cascode's source bus, under the left source strip
    landings = {}
    for unit, head in heads.items():
        box = head["S"].box
        x = box.left + STRIP // 2
        via2_at(top, layout, x, box.center().y)
        via1_at(top, layout, x, box.center().y)
        landings[unit] = (x, box.center().y)

    # Run each bar out to a riser beyond the array, up to its jog, and across to its landing
    riser_pitch = VIA2_PAD + rule("m3.2")
    riser_base = max(array_box.right, max(x for x, _ in landings.values())) + tech.nm(1.0)
    for rank, unit in enumerate(UNITS):
        bar = bars[unit]
        x_riser = riser_base + rank * riser_pitch
        y_bar = bar.center().y
        y_jog = jog_base + rank * jog_pitch
        x_land, y_land = landings[unit]
        end = rule("via2.1a") // 2 + rule("via2.4a")
        rect(top, layout, "met2", bar.left, bar.bottom, x_riser + end, bar.top)
        _via2(top, layout, x_riser, y_bar)
        rect(top, layout, "met3", x_riser - VIA2_PAD // 2, y_bar - VIA2_PAD // 2, x_riser + VIA2_PAD // 2,
             y_jog + VIA2_PAD // 2)
        _via2(top, layout, x_riser, y_jog)
        rect(top, layout, "met2", x_land - end, y_jog - jog_half, x_riser + end, y_jog + jog_half)
        _via2(top, layout, x_land, y_jog)
        rect(top, layout, "met3", x_land - VIA2_PAD // 2, y_jog - VIA2_PAD // 2, x_land + VIA2_PAD // 2,
             y_land + VIA2_PAD // 2)

    # Take the gate spine up to the reference cascode's drain, which IREF feeds
    drain = heads["sref"]["D"].box
    rect(top, layout, "met2", spine.left, spine.top - 1, spine.right, drain.top)
    rect(top, layout, "met2", spine.left, drain.bottom, drain.right, drain.top)
    iref = rect(top, layout, "met2", array_box.left, jog_base - jog_half, spine.right, jog_base + jog_half)
    pins["IREF"] = Pin("IREF", "met2", kdb.Box(iref.left, iref.bottom, iref.left + tech.nm(1.0), iref.top))

    # Put the implants, the marker and the p-tap ring round the heads
    n_boxes = kdb.Box()
    for _, box in diffs:
        n_boxes += box
    _implants(top, layout, n_boxes)
    ring = _ring(layout, top, n_boxes, "p", f"{name}_heads_ring", margin=tech.nm(3.0))

    # Run OUTN and OUTP as wide met3 buses above the heads' ring
    ring_top = ring.rings[0]["inner"][3]
    outn_y = tech.nm(ring_top + ring.rings[0]["width"]) + rule("m3.2") + BUS // 2
    outp_y = outn_y + BUS + rule("m3.2")
    columns = [heads[unit] for unit in UNITS[:ELEMENTS]]
    left = min(h["OUTN"].box.left for h in columns) - tech.nm(0.5)
    right = max(h["OUTP"].box.right for h in columns) + tech.nm(0.5)
    buses = {}
    for net, y in (("OUTN", outn_y), ("OUTP", outp_y)):
        buses[net] = rect(top, layout, "met3", left, y - BUS // 2, right, y + BUS // 2)
        for head in columns:
            # Keep the stub narrow and on the pad's outer edge, clear of the gate riser beside it
            pad = head[net].box
            edge = pad.left if net == "OUTN" else pad.right - rule("m2.1")
            rect(top, layout, "met2", edge, pad.bottom, edge + rule("m2.1"), y)
            via2_at(top, layout, edge + rule("m2.1") // 2, y)
        pins[net] = Pin(net, "met3", buses[net])

    # Drivers above the buses, one column over each head
    above = max(box.top for box in buses.values())
    driver_rings = _drivers(layout, top, sizes, name, columns, above, pins)

    # Cascode bias to the right of the heads, fed from IREF on met3 through the heads
    via2_at(top, layout, drain.center().x, drain.center().y)
    bias_x = max(ring.pins["tap"].box.right, _driver_box(driver_rings).right) + tech.nm(3.0)
    bias_rings, iref_x = _bias(layout, top, sizes, name, bias_x, heads_y, drain.center().y, vcas_line,
                               ring.rings[0], driver_rings)
    rect(top, layout, "met3", drain.center().x - VIA2_PAD // 2, drain.center().y - VIA2_PAD // 2,
         iref_x + VIA2_PAD // 2, drain.center().y + VIA2_PAD // 2)

    # Tie the rings on VSS together up the left side
    array_inner = kdb.Box(*[tech.nm(v) for v in array.rings[0]["inner"]])
    heads_inner = kdb.Box(*[tech.nm(v) for v in ring.rings[0]["inner"]])
    width = tech.nm(ring.rings[0]["width"])
    rect(top, layout, "met1", heads_inner.left - width, array_inner.top, heads_inner.left, heads_inner.bottom)
    driver_inner = kdb.Box(*[tech.nm(v) for v in driver_rings[0]["inner"]])
    rect(top, layout, "met1", driver_inner.left - width, heads_inner.top, driver_inner.left, driver_inner.bottom)

    pins["VSS"] = Pin("VSS", "met1", array.pins["VSS"].box)
    for pin in pins.values():
        label(top, layout, pin)
    rings = [dict(array.rings[0], net="VSS", encloses=["source", "reference", "dummy"]),
             dict(ring.rings[0], net="VSS", encloses=["cascode", "switch"])] + driver_rings + bias_rings
    devices = [dict(record) for record in array.devices]
    for role, count in (("cascode", ELEMENTS + 1), ("switch", 2 * ELEMENTS), ("inv1_p", ELEMENTS),
                        ("inv1_n", ELEMENTS), ("inv2_p", ELEMENTS), ("inv2_n", ELEMENTS)) + tuple(
                        (row, 1) for row in BIAS.values()):
        row = sizes[role]
        devices.append({"device": row["device"], "w": row["w"], "l": row["l"], "nf": row["fingers"],
                        "role": role, "count": count})
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, array=array.array)


def _diff_width(row):
    """Diffusion width of a mos() device in nm."""
    _, _, inner, outer = column_sizes()
    fingers = row["fingers"]
    return 2 * outer + fingers * tech.nm(row["l"]) + (fingers - 1) * inner


def _pitch(sizes):
    """Column pitch: the heads' or the two inverters' width, whichever is wider, on a 0.1 um step."""
    gap = tech.nm(0.6)
    drivers = max(_diff_width(sizes["inv1_n"]), _diff_width(sizes["inv1_p"])) + gap
    drivers += max(_diff_width(sizes["inv2_n"]), _diff_width(sizes["inv2_p"])) + gap
    step = tech.nm(0.1)
    return max(tech.nm(PITCH), -(-drivers // step) * step)


def _gate_via(cell, layout, bar, x):
    """via on a met1 gate bar at x, its met2 pad no taller than the bar."""
    half = rule("via.1a") // 2
    y = bar.center().y
    rect(cell, layout, "via", x - half, y - half, x + half, y + half)
    reach = half + rule("via.5a")
    rect(cell, layout, "met1", min(bar.left, x - reach), bar.bottom, max(bar.right, x + reach), bar.top)
    return rect(cell, layout, "met2", x - reach, bar.bottom, x + reach, bar.top)


def _vertical(cell, layout, x, y1, y2, width=STRIP):
    return rect(cell, layout, "met2", x - width // 2, min(y1, y2) - width // 2, x + width // 2,
                max(y1, y2) + width // 2)


def _horizontal(cell, layout, y, x1, x2, width=STRIP):
    return rect(cell, layout, "met2", min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2,
                y + width // 2)


def _drivers(layout, top, sizes, name, heads, above, pins):
    """Two inverters a column: INV1 from D to the OUTN switch gate, INV2 from there to the OUTP switch gate.

    The nfets sit in a p-tap ring and the pfets above them in an n-tap
    ring on n-well, the gates of each inverter joined across the gap.
    """
    n1 = _device(layout, sizes["inv1_n"], "top", f"{name}_inv1_n")
    n2 = _device(layout, sizes["inv2_n"], "top", f"{name}_inv2_n")
    p1 = _device(layout, sizes["inv1_p"], "bottom", f"{name}_inv1_p")
    p2 = _device(layout, sizes["inv2_p"], "bottom", f"{name}_inv2_p")
    width1 = max(n1.diff[0][1].width(), p1.diff[0][1].width())
    width2 = max(n2.diff[0][1].width(), p2.diff[0][1].width())
    gap = tech.nm(0.6)

    # Jogs from the switch gates to the driver outputs, then the nfet row. The
    # OUTP switch's jog runs lower, so that neither riser crosses the other's jog
    # however far the switch gates sit from the inverters' drains.
    jog_p = above + rule("m2.2") + tech.nm(0.3)
    jog_n = jog_p + STRIP + rule("m2.2") + tech.nm(0.1)
    n_base = jog_n + tech.nm(2.0) - min(n1.pins["S"].box.bottom, n2.pins["S"].box.bottom)
    n_top = max(max(d.pins["G"].box.top for d in (n1, n2)), 0)

    # Gap between the rings, then the pfet row
    gap_low = n_base + n_top + tech.nm(1.3)
    gap_high = gap_low + tech.nm(2.6)
    p_base = gap_high + tech.nm(1.3) - min(p1.pins["G"].box.bottom, p2.pins["G"].box.bottom)
    link_y = gap_low + tech.nm(0.7)
    join_y = gap_low + tech.nm(1.3)
    d_y = gap_low + tech.nm(1.9)

    n_boxes, p_boxes = kdb.Box(), kdb.Box()
    n_sources, p_sources = [], []
    for index, head in enumerate(heads):
        x = head["S"].box.left - tech.nm(0.1)
        placed = {}
        for key, drawn, dx, base in (("n1", n1, 0, n_base), ("n2", n2, width1 + gap, n_base),
                                     ("p1", p1, 0, p_base), ("p2", p2, width1 + gap, p_base)):
            placed[key], d = _place(top, drawn, x + dx, base)
            box = d[0][1]
            if key[0] == "n":
                n_boxes += box
                n_sources.append(placed[key]["S"].box)
            else:
                p_boxes += box
                p_sources.append(placed[key]["S"].box)

        # Join each inverter's gates across the gap, at its left source column
        for inverter in ("1", "2"):
            gate_n, gate_p = placed["n" + inverter]["G"].box, placed["p" + inverter]["G"].box
            gx = placed["n" + inverter]["S"].box.left + STRIP // 2
            _gate_via(top, layout, gate_n, gx)
            _gate_via(top, layout, gate_p, gx)
            _vertical(top, layout, gx, gate_n.center().y, gate_p.center().y)
            if inverter == "1":
                g1 = gx
            else:
                g2 = gx

        # Join each inverter's drains, and INV1's output to INV2's gates
        outputs = {}
        for inverter in ("1", "2"):
            dn, dp = placed["n" + inverter]["D"].box, placed["p" + inverter]["D"].box
            xn, xp = dn.center().x, dp.center().x
            _vertical(top, layout, xn, dn.center().y, join_y)
            _vertical(top, layout, xp, join_y, dp.center().y)
            _horizontal(top, layout, join_y, xn, xp)
            outputs[inverter] = xn, dn
        _horizontal(top, layout, link_y, outputs["1"][0], g2)

        # Bring D down from the top edge on met3
        pins[f"D{index}"] = g1

        # Take the outputs down to the switch gates
        for inverter, gate_pin, jog in (("1", "N", jog_n), ("2", "P", jog_p)):
            xn, dn = outputs[inverter]
            gate = head[gate_pin].box
            gx = gate.center().x
            _gate_via(top, layout, gate, gx)
            _vertical(top, layout, gx, gate.center().y, jog)
            _horizontal(top, layout, jog, gx, xn)
            _vertical(top, layout, xn, jog, dn.center().y)

    # Implants and markers over each row
    _implants(top, layout, n_boxes, p_boxes)

    # Ring the nfets and strap their sources down to it
    n_ring = _ring(layout, top, n_boxes, "p", f"{name}_driver_n_ring")
    floor = n_ring.pins["tap"].box
    for box in n_sources:
        rect(top, layout, "met1", box.left, floor.bottom, box.right, box.top)

    # Ring the pfets with n-tap on n-well and strap their sources up to it
    p_ring = _ring(layout, top, p_boxes, "n", f"{name}_driver_p_ring")
    inner = kdb.Box(*[tech.nm(v) for v in p_ring.rings[0]["inner"]])
    ceiling = inner.top + tech.nm(p_ring.rings[0]["width"])
    for box in p_sources:
        rect(top, layout, "met1", box.left, box.bottom, box.right, ceiling)

    # Run each D down from the top edge to its INV1 gates
    top_edge = ceiling + tech.nm(1.0)
    for index in range(len(heads)):
        x = pins[f"D{index}"]
        via2_at(top, layout, x, d_y)
        pin = rect(top, layout, "met3", x - VIA2_PAD // 2, d_y - VIA2_PAD // 2, x + VIA2_PAD // 2, top_edge)
        pins[f"D{index}"] = Pin(f"D{index}", "met3", kdb.Box(pin.left, top_edge - tech.nm(1.0), pin.right, top_edge))
    pins["VDD"] = Pin("VDD", "met1", kdb.Box(inner.left - tech.nm(p_ring.rings[0]["width"]), inner.top,
                                               inner.right + tech.nm(p_ring.rings[0]["width"]), ceiling))
    return [dict(n_ring.rings[0], net="VSS", encloses=["inverter nfet"]),
            dict(p_ring.rings[0], net="VDD", encloses=["inverter pfet"])]


def _driver_box(driver_rings):
    """Outer box of the driver rings, in nm."""
    box = kdb.Box()
    for record in driver_rings:
        inner = kdb.Box(*[tech.nm(v) for v in record["inner"]])
        box += inner.enlarged(tech.nm(record["width"]), tech.nm(record["width"]))
    return box


def _bias(layout, top, sizes, name, x0, y0, iref_y, vcas_bar, heads_ring, driver_rings):
    """Cascode bias: a source finger on IREF sinks from a pfet diode, whose
    mirror feeds two stacked nfet diodes, the upper one's gate giving VCAS.
    """
    sink = _device(layout, sizes[BIAS["sink"]], "top", f"{name}_bias_sink")
    upper = _device(layout, sizes[BIAS["upper"]], "top", f"{name}_bias_upper")
    lower = _device(layout, sizes[BIAS["lower"]], "top", f"{name}_bias_lower")
    diode = _device(layout, sizes[BIAS["diode"]], "bottom", f"{name}_bias_diode")
    mirror = _device(layout, sizes[BIAS["mirror"]], "bottom", f"{name}_bias_mirror")
    gap = tech.nm(1.2)

    # Place the nfets in a row at the heads' level, the pfets in a row above
    placed, boxes = {}, {"n": kdb.Box(), "p": kdb.Box()}
    x = x0
    for key, drawn in (("sink", sink), ("upper", upper), ("lower", lower)):
        placed[key], d = _place(top, drawn, x, y0)
        boxes["n"] += d[0][1]
        x += d[0][1].width() + gap
    n_top = max(placed[key]["G"].box.top for key in ("sink", "upper", "lower"))
    p_low = min(drawn.pins["G"].box.bottom for drawn in (diode, mirror))
    p_y = n_top + tech.nm(3.6) - p_low
    x = x0
    for key, drawn in (("diode", diode), ("mirror", mirror)):
        placed[key], d = _place(top, drawn, x, p_y)
        boxes["p"] += d[0][1]
        x += d[0][1].width() + gap

    # Tie each diode's drain strip to its gate bar
    for key in ("upper", "lower", "diode"):
        drain, bar = placed[key]["D"].box, placed[key]["G"].box
        cx = drain.center().x
        rect(top, layout, "met1", min(bar.left, cx - STRIP // 2), bar.bottom, max(bar.right, cx + STRIP // 2), bar.top)
        low, high = (y0, bar.bottom) if key != "diode" else (bar.top, p_y)
        rect(top, layout, "met1", cx - STRIP // 2, low, cx + STRIP // 2, high)

    # pbias: the pfet gates on one met1 bar, fed from the sink's drain
    diode_bar, mirror_bar = placed["diode"]["G"].box, placed["mirror"]["G"].box
    rect(top, layout, "met1", diode_bar.left, diode_bar.bottom, mirror_bar.right, diode_bar.top)
    sink_drain = placed["sink"]["D"].box
    px = sink_drain.center().x
    _vertical(top, layout, px, sink_drain.center().y, diode_bar.center().y)
    _gate_via(top, layout, kdb.Box(diode_bar.left, diode_bar.bottom, mirror_bar.right, diode_bar.top), px)

    # VCAS: the mirror's drain down to the upper diode's gate, and across to the heads on met3
    mirror_drain, upper_bar = placed["mirror"]["D"].box, placed["upper"]["G"].box
    vx = mirror_drain.center().x
    _vertical(top, layout, vx, mirror_drain.center().y, upper_bar.center().y)
    _gate_via(top, layout, upper_bar, vx)
    vy = upper_bar.center().y
    hx = vcas_bar.right - VIA_PAD // 2
    via1_at(top, layout, hx, vcas_bar.center().y)
    via2_at(top, layout, hx, vcas_bar.center().y)
    via2_at(top, layout, vx, vy)
    rect(top, layout, "met3", hx - VIA2_PAD // 2, vcas_bar.center().y - VIA2_PAD // 2, vx + VIA2_PAD // 2,
         vcas_bar.center().y + VIA2_PAD // 2)
    rect(top, layout, "met3", vx - VIA2_PAD // 2, min(vy, vcas_bar.center().y) - VIA2_PAD // 2, vx + VIA2_PAD // 2,
         max(vy, vcas_bar.center().y) + VIA2_PAD // 2)

    # vlow: the upper diode's source bus across to the lower diode's gate on met2
    upper_source, lower_bar = placed["upper"]["S"].box, placed["lower"]["G"].box
    lx = upper_source.center().x
    ly = upper_source.center().y
    via1_at(top, layout, lx, ly)
    gx = lower_bar.left + VIA_PAD // 2
    _horizontal(top, layout, ly, lx, gx)
    _vertical(top, layout, gx, ly, lower_bar.center().y)
    _gate_via(top, layout, lower_bar, gx)

    # IREF: down from the met3 line to the sink's gate bar
    sink_bar = placed["sink"]["G"].box
    ix = sink_bar.left + tech.nm(1.0)
    via2_at(top, layout, ix, iref_y)
    _vertical(top, layout, ix, iref_y, sink_bar.center().y)
    _gate_via(top, layout, sink_bar, ix)

    # Implants, markers and rings
    _implants(top, layout, boxes["n"], boxes["p"])
    n_ring = _ring(layout, top, boxes["n"], "p", f"{name}_bias_n_ring")
    p_ring = _ring(layout, top, boxes["p"], "n", f"{name}_bias_p_ring")

    # Strap the sources to their rings
    floor = n_ring.pins["tap"].box.bottom
    for key in ("sink", "lower"):
        box = placed[key]["S"].box
        rect(top, layout, "met1", box.left, floor, box.right, box.top)
    p_inner = kdb.Box(*[tech.nm(v) for v in p_ring.rings[0]["inner"]])
    ceiling = p_inner.top + tech.nm(p_ring.rings[0]["width"])
    for key in ("diode", "mirror"):
        box = placed[key]["S"].box
        rect(top, layout, "met1", box.left, box.bottom, box.right, ceiling)

    # Tie the rings to their supplies: the nfet ring to the heads' ring, the pfet ring to the drivers'
    n_inner = kdb.Box(*[tech.nm(v) for v in n_ring.rings[0]["inner"]])
    width = tech.nm(n_ring.rings[0]["width"])
    heads_inner = kdb.Box(*[tech.nm(v) for v in heads_ring["inner"]])
    y = max(n_inner.bottom, heads_inner.bottom) + width
    rect(top, layout, "met1", heads_inner.right, y, n_inner.left, y + width)
    drivers_inner = kdb.Box(*[tech.nm(v) for v in driver_rings[1]["inner"]])
    rect(top, layout, "met1", p_inner.left - width, p_inner.top, p_inner.left, drivers_inner.top + width)
    rect(top, layout, "met1", drivers_inner.right, drivers_inner.top, p_inner.left, drivers_inner.top + width)

    return [dict(n_ring.rings[0], net="VSS", encloses=["bias nfet"]),
            dict(p_ring.rings[0], net="VDD", encloses=["bias pfet"])], ix


def _implants(top, layout, n_box, p_box=None):
    """Source-drain implant, tip implant and thick-oxide marker over a row of nfets, and pfets."""
    rect(top, layout, "nsdm", *_grown(n_box, rule("psd.5a")))
    rect(top, layout, "hvntm", *_grown(n_box, rule("hvntm.3")))
    rect(top, layout, "hvi", *_grown(n_box, rule("hvdifftap.22")))
    if p_box is not None:
        rect(top, layout, "psdm", *_grown(p_box, rule("psd.5a")))


def _ring(layout, top, box, tap, name, margin=tech.nm(1.0)):
    """Tap ring round what `top` holds near the diffusion box `box`."""
    ring = guard_ring(layout, _ring_box(layout, top, box.enlarged(margin, margin), tap), tap, name=name)
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    return ring


def _ring_box(layout, top, box, tap):
    """Least ring box of `tap` round the shapes of `top` that lie within `box`."""
    probe = layout.create_cell(f"{top.name}_probe")
    table = P_RING_CLEARANCE if tap == "p" else N_RING_CLEARANCE
    for layer_name in table:
        index = tech.layer(layout, layer_name)
        shapes = kdb.Region(top.begin_shapes_rec_touching(index, box)) & kdb.Region(box)
        probe.shapes(index).insert(shapes)
    inner = opening(layout, probe, tap)
    probe.delete()
    return inner


def _via2(cell, layout, x, y):
    half = rule("via2.1a") // 2
    rect(cell, layout, "via2", x - half, y - half, x + half, y + half)


def _grown(box, d):
    return box.left - d, box.bottom - d, box.right + d, box.top + d
