# Whole dac16: array, element heads, drivers, bias and driver rail

import klayout.db as kdb

from onetile import tech
from onetile.blocks.dac16_unit import _per_finger, _place, load_sizes
from onetile.primitives import Drawn, centroid_array, guard_ring, mos, opening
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

# Rows of the switch driver, with their devices a slice
DRIVER = {"drive_inv_p": 1, "drive_inv_n": 1, "pull_up_p": 1, "pull_up_n": 1, "enable_n": 2, "cross_n": 2,
          "tail_n": 1}

# Rows of the driver rail and the tail bias in the top cell
RAIL = {"clamp": "rail_clamp_p", "capacitor": "rail_cap_n", "feed": "tail_feed_p", "diode": "tail_diode_n"}

STRIP = rule("via.1a") + 2 * rule("via.4a")
VIA_PAD = rule("via.1a") + 2 * rule("via.5a")
VIA2_PAD = rule("via2.1a") + 2 * rule("m3.4")
BUS = tech.nm(1.0)

# Driver wiring: narrow lines for the toggling nets, gaps between the devices of a row
LINE = rule("m2.1")
GAP = tech.nm(0.5)
P_GAP = tech.nm(0.4)
COLUMN_GAP = tech.nm(0.45)

# n-tap to p-tap between rings, and the HV n-well spacing between wells on different nets (nwell.8)
TAP_GAP = tech.nm(0.8)
NWELL_GAP = tech.nm(2.0)

# Extra room between p, which runs under the first driver nfet row, and the ring's bottom side
P_CLEARANCE = tech.nm(0.3)

# From the driver rings to the first bias device, which keeps the two pfet wells NWELL_GAP apart
BIAS_GAP = tech.nm(3.5)

# Least height of the drvlow rail over the driver columns
DRVLOW = tech.nm(2.0)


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
    """16 elements steering 10 uA each to OUTP or OUTN, with their mirror, bias, drivers and driver rail."""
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
    heads = {}
    reference = _head(layout, sizes, f"{name}_head_ref", switches=False)
    element = _head(layout, sizes, f"{name}_head")
    column = _column(layout, sizes, name, element.pins["P"].box.center().x - element.pins["N"].box.center().x)
    pitch = column["pitch"]
    diffs = []
    for index, unit in enumerate(["sref"] + UNITS[:ELEMENTS]):
        drawn = reference if unit == "sref" else element
        x = first_x + index * pitch
        heads[unit], d = _place(top, drawn, x, heads_y)
        diffs += d

    # Join the cascode gates on one met1 line, out past the last head for the bias via
    gate_bars = [head["VCAS"].box for head in heads.values()]
    line_end = heads[UNITS[ELEMENTS - 1]]["S"].box.right + tech.nm(0.7)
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

    # Lines up from the switch gates to the drivers
    columns = [heads[unit] for unit in UNITS[:ELEMENTS]]
    starts = [_gate_lines(layout, top, head) for head in columns]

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
    left = min(h["OUTN"].box.left for h in columns) - tech.nm(0.5)
    right = max(h["OUTP"].box.right for h in columns) + tech.nm(0.5)
    buses = {}
    for net, y in (("OUTN", outn_y), ("OUTP", outp_y)):
        buses[net] = rect(top, layout, "met3", left, y - BUS // 2, right, y + BUS // 2)
        for head in columns:
            # Keep the stub narrow and on the pad's outer edge, clear of the gate line beside it
            pad = head[net].box
            edge = pad.left if net == "OUTN" else pad.right - rule("m2.1")
            rect(top, layout, "met2", edge, pad.bottom, edge + rule("m2.1"), y)
            via2_at(top, layout, edge + rule("m2.1") // 2, y)
        pins[net] = Pin(net, "met3", buses[net])

    # Drivers over the heads, their pfets partly under the buses
    stub_top = outp_y + rule("via2.1a") // 2 + rule("via2.4a")
    drivers = _drivers(layout, top, column, name, starts, stub_top, pins)

    # Cascode bias and tail feed to the right of the heads, fed from IREF on met3 through the heads
    via2_at(top, layout, drain.center().x, drain.center().y)
    bias_x = max(ring.pins["tap"].box.right + tech.nm(3.0), _outer_box(drivers["rings"]).right + BIAS_GAP)
    bias = _bias(layout, top, sizes, name, bias_x, heads_y, drain.center().y, vcas_line, ring.rings[0],
                 drivers["rings"][0])
    rect(top, layout, "met3", drain.center().x - VIA2_PAD // 2, drain.center().y - VIA2_PAD // 2,
         bias["iref_x"] + VIA2_PAD // 2, drain.center().y + VIA2_PAD // 2)

    # Rail capacitor, tail diode and clamp above the bias
    rail = _rail(layout, top, sizes, name, drivers, bias)

    # Merge the thick-oxide markers of the heads' ring and the rings above it
    rings_above = drivers["rings"] + bias["rings"] + rail["rings"]
    grow = rule("hvdifftap.19") + rule("hvdifftap.22")
    marker = _outer_box(rings_above + [ring.rings[0]]).enlarged(grow, grow)
    rect(top, layout, "hvi", marker.left, marker.bottom, marker.right, marker.top)

    # Bring D in from the top edge, above drvlow
    top_edge = max(top.bbox().top, drivers["drvlow_bottom"] + DRVLOW + rule("m3.3d") + tech.nm(1.0))
    _data_inputs(layout, top, drivers, rail, top_edge, pins)

    # Tie the rings on VSS together up the left side, passing the driver pfet ring
    array_inner = kdb.Box(*[tech.nm(v) for v in array.rings[0]["inner"]])
    heads_inner = kdb.Box(*[tech.nm(v) for v in ring.rings[0]["inner"]])
    width = tech.nm(ring.rings[0]["width"])
    rect(top, layout, "met1", heads_inner.left - width, array_inner.top, heads_inner.left, heads_inner.bottom)
    driver_inner = kdb.Box(*[tech.nm(v) for v in drivers["rings"][1]["inner"]])
    rect(top, layout, "met1", driver_inner.left - width, heads_inner.top, driver_inner.left, driver_inner.bottom)

    pins["VSS"] = Pin("VSS", "met1", array.pins["VSS"].box)
    for pin in pins.values():
        label(top, layout, pin)
    rings = [dict(array.rings[0], net="VSS", encloses=["source", "reference", "dummy"]),
             dict(ring.rings[0], net="VSS", encloses=["cascode", "switch"])] + rings_above
    devices = [dict(record) for record in array.devices]
    counts = [("cascode", ELEMENTS + 1), ("switch", 2 * ELEMENTS)] + [
        (role, count * ELEMENTS) for role, count in DRIVER.items()] + [(role, 1) for role in BIAS.values()] + [
        (role, 1) for role in RAIL.values()]
    for role, count in counts:
        row = sizes[role]
        devices.append({"device": row["device"], "w": row["w"], "l": row["l"], "nf": row["fingers"],
                        "role": role, "count": count})
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, array=array.array)


def _width(drawn):
    """Diffusion width of a one-finger device, in nm."""
    return drawn.diff[0][1].width()


def _height(drawn):
    """Diffusion height (W) of a device, in nm."""
    return drawn.diff[0][1].height()


def _flipped(drawn):
    return drawn.pins["G"].box.top < 0


def _trans(x, y, mirror):
    return kdb.Trans(kdb.Trans.M90, x, y) if mirror else kdb.Trans(x, y)


def _put(top, drawn, left, base, mirror=False):
    """Place a device by its diffusion's lower left corner; returns its pins and its bounding box."""
    x = left + (_width(drawn) if mirror else 0)
    y = base + (_height(drawn) if _flipped(drawn) else 0)
    pins, _ = _place(top, drawn, x, y, mirror=mirror)
    return pins, drawn.cell.bbox().transformed(_trans(x, y, mirror))


def _column(layout, sizes, name, spread):
    """Driver cells of one element and their x offsets from its n line, in nm.

    The n and p lines rise straight from the switch gates, `spread` apart.
    Each line has a pull-up pfet and a stack of an enable and a cross nfet,
    whose gate is the other line. The first nfet row holds n's cross nfet and
    enable, then p's enable and cross nfet, so that each enable's drain sits
    on its line and neighbouring columns meet at their tails. The pull-ups sit
    on the lines in the pfet row with the data inverter pfet to the right, and
    the second nfet row holds the inverter nfet and the tail.
    """
    cells = {}
    for key, role, gate in (("pull_up_n", "pull_up_n", "top"), ("inverter_p", "drive_inv_p", "top"),
                            ("pull_up_p", "pull_up_p", "top"), ("enable", "enable_n", "top"),
                            ("cross_top", "cross_n", "top"), ("cross_bottom", "cross_n", "bottom"),
                            ("inverter_n", "drive_inv_n", "bottom"), ("tail", "tail_n", "bottom")):
        cells[key] = _device(layout, sizes[role], gate, f"{name}_{role}_{gate}")
    width = {key: _width(drawn) for key, drawn in cells.items()}

    def drain(key):
        return cells[key].pins["D"].box.center().x

    def source(key):
        return cells[key].pins["S"].box.center().x

    # First nfet row: each enable's drain on its line, its series cross nfet across a gap
    x = {"enable_n": -drain("enable")}
    x["cross_n"] = x["enable_n"] - GAP - width["cross_bottom"]
    x["enable_p"] = spread - (width["enable"] - drain("enable"))
    x["cross_p"] = x["enable_p"] + width["enable"] + GAP
    if x["enable_p"] - (x["enable_n"] + width["enable"]) < GAP:
        raise tech.LayoutError("the switch gates sit too close for both enables between them")
    data = x["enable_n"] - GAP // 2
    inverted = x["enable_p"] + width["enable"] + GAP // 2
    tails = (x["cross_n"] + source("cross_bottom"), x["cross_p"] + width["cross_top"] - source("cross_top"))

    # pfet row: the pull-ups' drains on the lines, the data inverter right of the OUTP pull-up
    x["pull_up_n"] = -drain("pull_up_n")
    x["pull_up_p"] = spread - (width["pull_up_p"] - drain("pull_up_p"))
    x["inverter_p"] = x["pull_up_p"] + width["pull_up_p"] + P_GAP

    # Second nfet row: the inverter nfet's gate under D, the tail to its right
    x["inverter_n"] = data - cells["inverter_n"].pins["G"].box.center().x
    x["tail"] = x["inverter_n"] + width["inverter_n"] + GAP

    # Columns meet row by row, so the widest row sets the pitch
    extents = [(x["cross_n"], x["cross_p"] + width["cross_top"]),
               (x["pull_up_n"], x["inverter_p"] + width["inverter_p"]),
               (x["inverter_n"], x["tail"] + width["tail"])]
    span = max(right - left for left, right in extents)
    step = tech.nm(0.1)
    pitch = max(tech.nm(PITCH), -(-(span + COLUMN_GAP) // step) * step)
    return {"cells": cells, "x": x, "pitch": pitch, "p": spread, "data": data, "db": inverted, "tails": tails}


def _via(cell, layout, x, y):
    """via with met1 and met2 pads as tall as a gate bar and long along x; returns the pad."""
    half = rule("via.1a") // 2
    rect(cell, layout, "via", x - half, y - half, x + half, y + half)
    rect(cell, layout, "met1", x - VIA_PAD // 2, y - STRIP // 2, x + VIA_PAD // 2, y + STRIP // 2)
    return rect(cell, layout, "met2", x - VIA_PAD // 2, y - STRIP // 2, x + VIA_PAD // 2, y + STRIP // 2)


def _line(cell, layout, layer_name, a, b, width=LINE):
    """Narrow straight line from point a to point b, square ends past both points."""
    (x1, y1), (x2, y2) = a, b
    half = width // 2
    if y1 == y2:
        return rect(cell, layout, layer_name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if x1 != x2:
        raise tech.LayoutError(f"line from {a} to {b} is not straight")
    return rect(cell, layout, layer_name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def _gate_lines(layout, top, head):
    """via on each switch gate bar for the line up to its driver; returns the n line's x and the bars' y."""
    n_bar, p_bar = head["N"].box, head["P"].box
    for bar in (n_bar, p_bar):
        _via(top, layout, bar.center().x, bar.center().y)
    return n_bar.center().x, n_bar.center().y


def _drivers(layout, top, column, name, starts, stub_top, pins):
    """Switch drivers, one column over each head, and the tail's vtail and drvlow rails above them.

    D sets db through the inverter. Each switch gate has a pull-up pfet and a
    stack of an enable and a cross nfet down to the shared tail, whose nfet
    hangs from drvlow with its gate on vtail. `starts` holds the n line's x
    and the switch gates' y of each column.
    """
    cells, x = column["cells"], column["x"]
    placed = [{} for _ in starts]
    content = {"p": kdb.Box(), "n": kdb.Box()}
    diffusion = {"p": kdb.Box(), "n": kdb.Box()}
    pfets = (("pull_up_n", False), ("pull_up_p", True), ("inverter_p", True))

    # Place the pfets just clear of the bus stubs, so that their ring lies under the buses
    lowest = min(cells[key].pins["D"].box.bottom for key, _ in pfets)
    p_base = stub_top + rule("m2.2") - lowest
    for devices, (n_x, _) in zip(placed, starts):
        for key, mirror in pfets:
            left = n_x + x[key]
            devices[key], box = _put(top, cells[key], left, p_base, mirror=mirror)
            content["p"] += box
            diffusion["p"] += kdb.Box(left, p_base, left + _width(cells[key]), p_base + _height(cells[key]))

    # D on a track over the pfet gates, db onto the OUTP pull-up's gate and across to the inverter's drain
    bars_top = max(cells[key].pins["G"].box.top for key, _ in pfets)
    d_track = p_base + bars_top + rule("m1.2") + STRIP // 2
    for devices, (n_x, _) in zip(placed, starts):
        data_x, db_x = n_x + column["data"], n_x + column["db"]
        pad = _via(top, layout, data_x, d_track)
        content["p"] += pad

        # Fill from the D via over to the OUTN pull-up's bar, which lies too close for a gap
        bar = devices["pull_up_n"]["G"].box
        rect(top, layout, "met1", min(bar.left, pad.left), bar.top, max(bar.right, pad.right), d_track + LINE // 2)
        bar = devices["inverter_p"]["G"].box
        rect(top, layout, "met1", bar.left, bar.top, bar.right, d_track + LINE // 2)
        _line(top, layout, "met1", (data_x, d_track), (bar.right - LINE // 2, d_track))
        _gate_via(top, layout, devices["pull_up_p"]["G"].box, db_x)
        drain = devices["inverter_p"]["D"].box.center()
        _line(top, layout, "met2", (db_x, drain.y), (drain.x, drain.y), width=STRIP)

    _implants(top, layout, kdb.Box(), diffusion["p"])
    p_ring = _ring(layout, top, content["p"], "n", f"{name}_driver_p_ring", margin=0)
    p_inner = kdb.Box(*[tech.nm(v) for v in p_ring.rings[0]["inner"]])
    ring_width = tech.nm(p_ring.rings[0]["width"])
    p_outer = p_inner.enlarged(ring_width, ring_width)

    # Strap the pfet sources down to the ring's bottom side
    for devices in placed:
        for key, _ in pfets:
            box = devices[key]["S"].box
            rect(top, layout, "met1", box.left, p_outer.bottom, box.right, box.top)

    # Heights from the first nfet row's diffusion: p runs under the row, n, db and tail over it
    enable, upper = cells["enable"], cells["inverter_n"]
    p_track = enable.pins["S"].box.bottom - rule("m1.2") - LINE // 2
    n_track = enable.pins["G"].box.top + rule("m1.2") + STRIP // 2
    db_track = n_track + STRIP + rule("m1.2")
    tail_track = db_track + STRIP + rule("m1.2")
    row_gap = tail_track + STRIP // 2 + rule("m1.2") - (upper.pins["G"].box.bottom + _height(upper))

    # Keep the nfet ring's p-tap TAP_GAP from the pfet ring's n-tap, and its bottom side clear of p
    depth = STRIP // 2 - p_track + rule("m1.2") + P_CLEARANCE
    n_base = p_outer.top + TAP_GAP + ring_width + depth
    upper_base = n_base + row_gap
    rows = (("cross_n", "cross_bottom", False, n_base), ("enable_n", "enable", False, n_base),
            ("enable_p", "enable", True, n_base), ("cross_p", "cross_top", True, n_base),
            ("inverter_n", "inverter_n", False, upper_base), ("tail", "tail", False, upper_base))
    for devices, (n_x, _) in zip(placed, starts):
        for key, cell_key, mirror, base in rows:
            drawn = cells[cell_key]
            left = n_x + x[key]
            devices[key], box = _put(top, drawn, left, base, mirror=mirror)
            content["n"] += box
            diffusion["n"] += kdb.Box(left, base, left + _width(drawn), base + _height(drawn))

    # Route inside the nfet ring
    lines = []
    mid = n_base + _height(enable) // 2
    y_p, y_n, y_db, y_tail = (n_base + track for track in (p_track, n_track, db_track, tail_track))
    for devices, (n_x, gate_y) in zip(placed, starts):
        line = {"n": n_x, "p": n_x + column["p"], "data": n_x + column["data"], "db": n_x + column["db"],
                "gate_y": gate_y, "devices": devices}

        # Join each enable to its cross nfet across the gap
        for a, b in (("cross_n", "enable_n"), ("enable_p", "cross_p")):
            right = max(devices[a]["S"].box.center().x, devices[a]["D"].box.center().x)
            left = min(devices[b]["S"].box.center().x, devices[b]["D"].box.center().x)
            rect(top, layout, "met1", right - STRIP // 2, mid - STRIP // 2, left + STRIP // 2, mid + STRIP // 2)

        # p under the row to n's cross gate, the drop as wide as the bar to leave no notch
        gate = devices["cross_n"]["G"].box
        content["n"] += _via(top, layout, line["p"], y_p)
        _line(top, layout, "met1", (gate.right, y_p), (line["p"], y_p))
        rect(top, layout, "met1", gate.left, y_p - LINE // 2, gate.right, gate.bottom)

        # n over the row to p's cross gate
        gate = devices["cross_p"]["G"].box
        _via(top, layout, n_x, y_n)
        _line(top, layout, "met1", (n_x, y_n), (gate.left, y_n))
        rect(top, layout, "met1", gate.left, gate.top, gate.right, y_n + LINE // 2)

        # D onto the OUTN enable and the inverter nfet, db from the inverter nfet's drain to the OUTP enable
        _gate_via(top, layout, devices["enable_n"]["G"].box, line["data"])
        _gate_via(top, layout, devices["inverter_n"]["G"].box, line["data"])
        _gate_via(top, layout, devices["enable_p"]["G"].box, line["db"])
        inverter = devices["inverter_n"]["D"].box.center()
        _via(top, layout, inverter.x, y_db)
        _via(top, layout, line["db"], y_db)
        _line(top, layout, "met1", (inverter.x, y_db), (line["db"], y_db))
        _line(top, layout, "met2", (inverter.x, y_db), (inverter.x, inverter.y))

        # tail: both cross sources and the tail nfet's drain on one track
        left, right = (line_x + n_x for line_x in column["tails"])
        _line(top, layout, "met1", (left, y_tail), (right, y_tail))
        source = devices["cross_n"]["S"].box
        rect(top, layout, "met1", source.left, source.top, source.right, y_tail + LINE // 2)
        _via(top, layout, right, mid)
        _via(top, layout, right, y_tail)
        tail = devices["tail"]["D"].box.center()
        _via(top, layout, tail.x, y_tail)
        line["risers"] = [(right, mid, y_tail), (tail.x, y_tail, tail.y)]

        # Pads for the tail nfet's source and gate, which leave through the ring's top side
        source = devices["tail"]["S"].box.center()
        via1_at(top, layout, source.x, source.y)
        content["n"] += kdb.Box(source.x - VIA_PAD // 2, source.y - VIA_PAD // 2, source.x + VIA_PAD // 2,
                                source.y + VIA_PAD // 2)
        gate = devices["tail"]["G"].box
        _gate_via(top, layout, gate, gate.center().x)
        line.update(y_n=y_n, y_db=y_db, source=source, vtail_x=gate.center().x, vtail_y=gate.center().y,
                    data_y=d_track)
        lines.append(line)

    _implants(top, layout, diffusion["n"])
    n_ring = _ring(layout, top, content["n"], "p", f"{name}_driver_n_ring", margin=0, below=P_CLEARANCE)
    n_inner = kdb.Box(*[tech.nm(v) for v in n_ring.rings[0]["inner"]])
    n_outer = n_inner.enlarged(ring_width, ring_width)
    if n_outer.bottom - p_outer.top < TAP_GAP:
        raise tech.LayoutError("the driver nfet ring sits too close to the pfet ring")

    # Strap the inverter nfet sources up to the ring's top side
    for line in lines:
        box = line["devices"]["inverter_n"]["S"].box
        rect(top, layout, "met1", box.left, box.bottom, box.right, n_outer.top)

    # vtail on met1 just above the ring, drvlow on met3 over it
    vtail_y = n_outer.top + rule("m1.2") + STRIP // 2
    vtail = rect(top, layout, "met1", n_outer.left, vtail_y - STRIP // 2, n_outer.right, vtail_y + STRIP // 2)
    drvlow_bottom = n_outer.top + rule("m3.2")
    drvlow_via = vtail_y + STRIP // 2 + rule("m2.2") + rule("via2.1a") // 2 + rule("via2.4a")

    # Vertical lines on met2: n and p from the switch gates, db down to the pfets, the tail risers and stubs
    for line in lines:
        devices = line["devices"]
        _line(top, layout, "met2", (line["n"], line["gate_y"]), (line["n"], line["y_n"]))
        _line(top, layout, "met2", (line["p"], line["gate_y"]), (line["p"], devices["enable_p"]["D"].box.center().y))
        _line(top, layout, "met2", (line["db"], devices["inverter_p"]["D"].box.center().y), (line["db"], line["y_db"]))
        for riser_x, low, high in line["risers"]:
            _line(top, layout, "met2", (riser_x, low), (riser_x, high))
        _line(top, layout, "met2", (line["vtail_x"], line["vtail_y"]), (line["vtail_x"], vtail_y))
        _via(top, layout, line["vtail_x"], vtail_y)
        source = line["source"]
        _line(top, layout, "met2", (source.x, source.y), (source.x, drvlow_via))
        via2_at(top, layout, source.x, drvlow_via)

    pins["VDD"] = Pin("VDD", "met1", kdb.Box(p_outer.left, p_inner.top, p_outer.right, p_outer.top))
    return {"rings": [dict(p_ring.rings[0], net="VDD", encloses=["pull_up_n", "drive_inv_p", "pull_up_p"]),
                      dict(n_ring.rings[0], net="VSS", encloses=["drive_inv_n", "enable_n", "cross_n", "tail_n"])],
            "lines": lines, "vtail": vtail, "drvlow_bottom": drvlow_bottom, "n_outer": n_outer,
            "p_outer": p_outer}


def _outer_box(records):
    """Outer box of some ring records, in nm."""
    box = kdb.Box()
    for record in records:
        inner = kdb.Box(*[tech.nm(v) for v in record["inner"]])
        box += inner.enlarged(tech.nm(record["width"]), tech.nm(record["width"]))
    return box


def _bias(layout, top, sizes, name, x0, y0, iref_y, vcas_bar, heads_ring, driver_p_ring):
    """Cascode bias: a source finger on IREF sinks from a pfet diode, whose
    mirror feeds two stacked nfet diodes, the upper one's gate giving VCAS.
    A third pfet on pbias feeds vtail.
    """
    sink = _device(layout, sizes[BIAS["sink"]], "top", f"{name}_bias_sink")
    upper = _device(layout, sizes[BIAS["upper"]], "top", f"{name}_bias_upper")
    lower = _device(layout, sizes[BIAS["lower"]], "top", f"{name}_bias_lower")
    diode = _device(layout, sizes[BIAS["diode"]], "bottom", f"{name}_bias_diode")
    mirror = _device(layout, sizes[BIAS["mirror"]], "bottom", f"{name}_bias_mirror")
    feed = _device(layout, sizes[RAIL["feed"]], "bottom", f"{name}_tail_feed")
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
    for key, drawn in (("diode", diode), ("mirror", mirror), ("feed", feed)):
        # Line the feed's gate bar up with the others, on one pbias bar
        y = p_y + diode.pins["G"].box.center().y - drawn.pins["G"].box.center().y
        placed[key], d = _place(top, drawn, x, y)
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
    diode_bar, feed_bar = placed["diode"]["G"].box, placed["feed"]["G"].box
    pbias = rect(top, layout, "met1", diode_bar.left, diode_bar.bottom, feed_bar.right, diode_bar.top)
    sink_drain = placed["sink"]["D"].box
    px = sink_drain.center().x
    _vertical(top, layout, px, sink_drain.center().y, diode_bar.center().y)
    _gate_via(top, layout, pbias, px)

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
    width = tech.nm(p_ring.rings[0]["width"])
    ceiling = p_inner.top + width
    for key in ("diode", "mirror", "feed"):
        box = placed[key]["S"].box
        rect(top, layout, "met1", box.left, box.bottom, box.right, ceiling)

    # Tie the rings to their supplies: the nfet ring to the heads' ring, the pfet ring to the drivers'
    n_inner = kdb.Box(*[tech.nm(v) for v in n_ring.rings[0]["inner"]])
    heads_inner = kdb.Box(*[tech.nm(v) for v in heads_ring["inner"]])
    y = max(n_inner.bottom, heads_inner.bottom) + width
    rect(top, layout, "met1", heads_inner.right, y, n_inner.left, y + width)
    drivers_inner = kdb.Box(*[tech.nm(v) for v in driver_p_ring["inner"]])
    y = max(p_inner.bottom, drivers_inner.bottom)
    if y >= min(p_inner.top, drivers_inner.top):
        raise tech.LayoutError("the bias pfet ring and the driver pfet ring do not overlap in height")
    rect(top, layout, "met1", drivers_inner.right, y - width, p_inner.left, y)

    # vtail leaves the feed's drain upwards, through the ring's top side
    feed_drain = placed["feed"]["D"].box.center()
    return {"rings": [dict(n_ring.rings[0], net="VSS", encloses=["bias nfet"]),
                      dict(p_ring.rings[0], net="VDD", encloses=["bias pfet", "tail_feed_p"])],
            "iref_x": ix, "feed_drain": feed_drain, "p_outer": p_inner.enlarged(width, width)}


def _rail(layout, top, sizes, name, drivers, bias):
    """Rail capacitor and tail diode in a p-tap ring above the bias, and the clamp in an n-tap ring on drvlow."""
    capacitor = _device(layout, sizes[RAIL["capacitor"]], "bottom", f"{name}_rail_cap")
    diode = _device(layout, sizes[RAIL["diode"]], "bottom", f"{name}_tail_diode")
    clamp = _device(layout, sizes[RAIL["clamp"]], "top", f"{name}_rail_clamp")
    bias_outer = bias["p_outer"]
    x0 = bias_outer.left
    width = tech.nm(drivers["rings"][1]["width"])

    # Capacitor at the bottom, clear of the bias pfet ring by a vtail track, the tail diode above its left end
    depth = -opening(layout, capacitor.cell, "p").bottom - _height(capacitor)
    gap_track = rule("m1.2") + STRIP + rule("m1.2")
    base = bias_outer.top + max(TAP_GAP, gap_track) + width + depth
    box = kdb.Box()
    capacitor_pins, cell_box = _put(top, capacitor, x0, base)
    box += cell_box
    source_bus = capacitor_pins["S"].box
    diode_base = source_bus.top + rule("m1.2") + VIA_PAD // 2 - STRIP // 2 - (diode.pins["G"].box.bottom +
                                                                           _height(diode))
    diode_pins, cell_box = _put(top, diode, x0, diode_base, mirror=True)
    box += cell_box
    diffs = kdb.Box(x0, base, x0 + _width(capacitor), base + _height(capacitor))
    diffs += kdb.Box(x0, diode_base, x0 + _width(diode), diode_base + _height(diode))

    # Tie the diode's drain strip to its gate bar
    drain, bar = diode_pins["D"].box, diode_pins["G"].box
    cx = drain.center().x
    rect(top, layout, "met1", min(bar.left, cx - STRIP // 2), bar.bottom, max(bar.right, cx + STRIP // 2), bar.top)
    rect(top, layout, "met1", cx - STRIP // 2, bar.top, cx + STRIP // 2, diode_base)

    # Capacitor drain up to its source bus, right of the diode, and via stacks to drvlow along the bus
    drain = capacitor_pins["D"].box.center()
    _line(top, layout, "met2", (drain.x, drain.y), (drain.x, source_bus.center().y), width=STRIP)
    stacks = [drain.x] + [x for x in range(drain.x + tech.nm(2.0), source_bus.right - VIA_PAD, tech.nm(2.0))]
    for x in stacks:
        _via(top, layout, x, source_bus.center().y)
        via2_at(top, layout, x, source_bus.center().y)
    diode_source = diode_pins["S"].box.center()
    via1_at(top, layout, diode_source.x, diode_source.y)
    via2_at(top, layout, diode_source.x, diode_source.y)
    box += kdb.Box(x0, diode_base, diode_source.x + VIA_PAD // 2, diode_source.y + VIA_PAD // 2)
    gate = capacitor_pins["G"].box
    vdd_x = gate.left + tech.nm(1.0)
    _gate_via(top, layout, gate, vdd_x)

    _implants(top, layout, diffs)
    ring = _ring(layout, top, box, "p", f"{name}_rail_ring", margin=0)
    inner = kdb.Box(*[tech.nm(v) for v in ring.rings[0]["inner"]])
    outer = inner.enlarged(width, width)

    # Strap the capacitor's gate down to the bias pfet ring, which is on VDD
    _line(top, layout, "met2", (vdd_x, gate.center().y), (vdd_x, bias_outer.top - width // 2))
    via1_at(top, layout, vdd_x, bias_outer.top - width // 2)

    # Clamp in its own n-tap ring on drvlow to the right, its well kept 2 um from the VDD wells
    well = rule("hvdifftap.19")
    clamp_left = outer.right + TAP_GAP + width + (-opening(layout, clamp.cell, "n").left)
    clamp_base = max(outer.top - width - (opening(layout, clamp.cell, "n").top),
                     bias_outer.top + well + NWELL_GAP + well + width - opening(layout, clamp.cell, "n").bottom)
    clamp_pins, cell_box = _put(top, clamp, clamp_left, clamp_base)
    clamp_ring = _ring(layout, top, cell_box, "n", f"{name}_rail_clamp_ring", margin=0)
    clamp_inner = kdb.Box(*[tech.nm(v) for v in clamp_ring.rings[0]["inner"]])
    clamp_outer = clamp_inner.enlarged(width, width)

    # Clamp source to its ring, drain and gate out on met2 to the capacitor's ring, which is on VSS
    box_s = clamp_pins["S"].box
    rect(top, layout, "met1", box_s.left, clamp_outer.bottom, box_s.right, box_s.top)
    side = outer.right - width // 2
    clamp_drain = clamp_pins["D"].box.center()
    _line(top, layout, "met2", (side, clamp_drain.y), (clamp_drain.x, clamp_drain.y), width=STRIP)
    via1_at(top, layout, side, clamp_drain.y)
    clamp_gate = clamp_pins["G"].box
    gate_x = clamp_gate.center().x
    _gate_via(top, layout, clamp_gate, gate_x)
    _line(top, layout, "met2", (side, clamp_gate.center().y), (gate_x, clamp_gate.center().y), width=STRIP)
    via1_at(top, layout, side, clamp_gate.center().y)

    # drvlow: one met3 plate over both rings, reached from the clamp ring's met1
    plate = kdb.Box(outer.left, outer.bottom, clamp_outer.right, outer.top)
    rect(top, layout, "met3", plate.left, plate.bottom, plate.right, plate.top)
    tap_y = clamp_outer.top - width // 2
    for x in (clamp_outer.left + VIA_PAD // 2, clamp_outer.right - VIA_PAD // 2):
        via1_at(top, layout, x, tap_y)
        via2_at(top, layout, x, tap_y)

    # vtail: the feed's drain, the tail diode and the rail above the driver nfets, on a met2 line left of the rings
    vtail = drivers["vtail"]
    x_v = x0 - tech.nm(1.5)
    feed = bias["feed_drain"]
    y_gap = bias_outer.top + (outer.bottom - bias_outer.top) // 2
    _line(top, layout, "met2", (feed.x, feed.y), (feed.x, y_gap))
    _via(top, layout, feed.x, y_gap)
    _line(top, layout, "met1", (x_v, y_gap), (feed.x, y_gap))
    _via(top, layout, x_v, y_gap)
    diode_drain = diode_pins["D"].box.center()
    _line(top, layout, "met2", (x_v, y_gap), (x_v, diode_drain.y))
    _line(top, layout, "met2", (x_v, diode_drain.y), (diode_drain.x, diode_drain.y))
    rect(top, layout, "met1", vtail.right, vtail.bottom, x_v, vtail.top)
    _via(top, layout, x_v, vtail.center().y)

    # Tie the capacitor's ring to the driver nfet ring on VSS, above the vtail track
    n_outer = drivers["n_outer"]
    y = max(outer.bottom, n_outer.bottom) + 2 * width
    rect(top, layout, "met1", n_outer.right, y, outer.left, y + width)
    return {"rings": [dict(ring.rings[0], net="VSS", encloses=[RAIL["capacitor"], RAIL["diode"]]),
                      dict(clamp_ring.rings[0], net="drvlow", encloses=[RAIL["clamp"]])],
            "plate": plate}


def _data_inputs(layout, top, drivers, rail, top_edge, pins):
    """drvlow across the driver columns, and each D down from the top edge."""
    pin_bottom = top_edge - tech.nm(1.0)
    n_outer, plate = drivers["n_outer"], rail["plate"]
    rect(top, layout, "met3", n_outer.left, drivers["drvlow_bottom"], plate.right, pin_bottom - rule("m3.3d"))
    for index, line in enumerate(drivers["lines"]):
        x = line["data"]
        y = pin_bottom + tech.nm(0.5)
        _line(top, layout, "met2", (x, line["data_y"]), (x, y))
        via2_at(top, layout, x, y)
        pins[f"D{index}"] = Pin(f"D{index}", "met3", rect(top, layout, "met3", x - VIA2_PAD // 2, pin_bottom,
                                                          x + VIA2_PAD // 2, top_edge))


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


def _implants(top, layout, n_box, p_box=None):
    """Source-drain implant, tip implant and thick-oxide marker over a row of nfets, and pfets."""
    if not n_box.empty():
        rect(top, layout, "nsdm", *_grown(n_box, rule("psd.5a")))
        rect(top, layout, "hvntm", *_grown(n_box, rule("hvntm.3")))
        rect(top, layout, "hvi", *_grown(n_box, rule("hvdifftap.22")))
    if p_box is not None:
        rect(top, layout, "psdm", *_grown(p_box, rule("psd.5a")))


def _ring(layout, top, box, tap, name, margin=tech.nm(1.0), below=0):
    """Tap ring round what `top` holds near the diffusion box `box`, `below` nm lower than it need be."""
    inner = _ring_box(layout, top, box.enlarged(margin, margin), tap)
    inner.bottom -= below
    ring = guard_ring(layout, inner, tap, name=name)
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
