# Common-centroid array with dummies

import klayout.db as kdb

from onetile import tech
from onetile.primitives.guard_ring import guard_ring, opening, tap_strip
from onetile.primitives.mos import Drawn, _check, column_sizes, contact_column, poly_contacts
from onetile.route import Pin, area_um2, label, rect, via1_at
from onetile.tech import LayoutError, rule, whole

DUMMY = None


def placement(units, segments, columns):
    """Unit index of each active position, rows from the bottom, columns from the left.

    Positions pair up under a half turn about the array centre, and the
    pairs are dealt to the units in turn, so every unit holds segments / 2
    pairs and its centroid is the centre.
    """
    whole("units", units, 1)
    whole("segments", segments, 1)
    whole("columns", columns, 2)
    if columns % 2:
        raise LayoutError(f"columns must be even, since the segments sit in islands of two, got {columns}")
    if segments % 2:
        raise LayoutError(f"{segments} segments a unit have no common-centroid placement: an odd count needs"
                          f" the centre position, which a grid of {columns} columns lacks")
    total = units * segments
    if total % columns:
        raise LayoutError(f"{units} units of {segments} segments ({total}) do not fill rows of {columns} columns")
    rows = total // columns
    order = [None] * total
    for k in range(total // 2):
        order[k] = order[total - 1 - k] = k % units
    return [order[r * columns:(r + 1) * columns] for r in range(rows)]


class _Geometry:
    """Coordinates of the segment grid, in nm, dummy rings included."""

    def __init__(self, w, l, rows, columns, rings):
        self.width = tech.nm(w)
        self.length = tech.nm(l)
        self.rows = rows + 2 * rings
        self.columns = columns + 2 * rings
        self.contact, self.to_gate, self.inner, self.outer = column_sizes()
        self.island = 2 * self.outer + 2 * self.length + self.inner
        self.island_pitch = self.island + rule("hvdifftap.15a")

        # Gate contacts above the diffusion and dummy gate contacts below it
        self.head_gap = rule("licon.14")
        self.head = self.head_gap + self.contact + rule("licon.8")
        self.strip = rule("via.1a") + 2 * rule("via.4a")
        self.bus_top = -rule("m1.2")
        self.bus_bottom = self.bus_top - self.strip
        below = max(self.head, -self.bus_bottom)
        self.row_pitch = self.width + self.head + rule("poly.2") + below

        # Tap strips between groups of rows keep every diffusion near a p-tap (LU.2)
        contact_top = self.head_gap + self.contact
        self.strip_width = self.contact + 2 * rule("licon.7")
        self.strip_above = max(self.head + rule("poly.4"), contact_top + rule("licon.9") + rule("psd.5a"),
                               contact_top + rule("li.3"),
                               self.head_gap + self.contact // 2 + self.strip // 2 + rule("m1.2"))
        self.strip_below = max(below + rule("poly.4"), contact_top + rule("licon.9") + rule("psd.5a"),
                               contact_top + rule("li.3"), -self.bus_bottom + rule("m1.2"))
        step = self.width + self.strip_above + self.strip_width + self.strip_below
        self.strip_extra = step - self.row_pitch
        reach = rule("lu.2") - tech.nm(1.0) - self.strip_below
        self.groups = _groups(self.rows, max(1, 2 * reach // self.row_pitch))
        self.strips = [sum(self.groups[:i + 1]) for i in range(len(self.groups) - 1)]

    def gate_x(self, column):
        island, side = divmod(column, 2)
        return island * self.island_pitch + self.outer + side * (self.length + self.inner)

    def drain_x(self, column):
        """Left edge of the drain contacts of a segment."""
        island, side = divmod(column, 2)
        left = island * self.island_pitch
        if side == 0:
            return left + rule("licon.5c")
        return left + self.island - rule("licon.5c") - self.contact

    def source_x(self, column):
        return self.gate_x(column - column % 2) + self.length + self.to_gate

    def row_y(self, row):
        return row * self.row_pitch + sum(1 for b in self.strips if b <= row) * self.strip_extra

    def strip_box(self, boundary):
        bottom = self.row_y(boundary - 1) + self.width + self.strip_above
        right = (self.columns // 2 - 1) * self.island_pitch + self.island
        return kdb.Box(0, bottom, right, bottom + self.strip_width)

    def group_rows(self):
        first = 0
        for size in self.groups:
            yield first, first + size - 1
            first += size


    def centre(self, row, column):
        """Channel centre, doubled so that it stays whole in nm."""
        return (2 * self.gate_x(column) + self.length, 2 * self.row_y(row) + self.width)


def _groups(rows, most):
    """Split `rows` into the fewest groups of at most `most`, sizes symmetric about the middle."""
    count = -(-rows // most)
    while True:
        base, extra = divmod(rows, count)
        if extra % 2 == 0 or count % 2 == 1:
            sizes = [base] * count
            for i in range(extra // 2):
                sizes[i] += 1
                sizes[count - 1 - i] += 1
            if extra % 2:
                sizes[count // 2] += 1
            if max(sizes) <= most:
                return sizes
        count += 1


def centroid_array(layout, device, w, l, units, segments=4, columns=4, reference=False,
                   dummy_rings=1, names=None, gate="G", dummy="VSS", name="centroid_array"):
    """`units` unit devices, each of `segments` one-finger segments of w x l um, common centroid.

    Segments sit in islands of two fingers that share a source on `dummy`
    (VSS). The active grid holds `columns` segments a row and is surrounded
    by `dummy_rings` rings of dummy segments whose gates, sources and drains
    are all on VSS, inside a p-tap guard ring. With `reference` one more unit
    is placed for the mirror's reference. Each unit's drains join on a met3
    track over each column it uses and a met2 bar above the ring, which is
    its pin. The gates join on a met2 spine over the left dummy column, which
    runs up to the same edge.
    """
    spec = _check(device, w, l, 1, "top")
    if spec.polarity != "n":
        raise LayoutError(f"the array sits in a p-tap ring and needs an nfet, got {device}")
    whole("dummy_rings", dummy_rings, 1)
    count = units + (1 if reference else 0)
    grid = placement(count, segments, columns)
    names = list(names) if names is not None else [f"U{i}" for i in range(units)]
    if reference:
        names = names + ["REF"] if len(names) == units else names
    if len(names) != count or len(set(names)) != count:
        raise LayoutError(f"the array needs {count} distinct unit names, got {names}")
    if gate in names or dummy in names or gate == dummy:
        raise LayoutError(f"gate net {gate!r}, dummy net {dummy!r} and unit names must all differ")

    g = _Geometry(w, l, len(grid), columns, dummy_rings)
    cells = [[DUMMY] * g.columns for _ in range(g.rows)]
    for r, row in enumerate(grid):
        for c, unit in enumerate(row):
            cells[r + dummy_rings][c + dummy_rings] = unit

    # Find each unit's tracks: one a column it uses, spread over the gate
    track_half = rule("via2.1a") // 2 + rule("m3.4")
    track_pitch = 2 * track_half + rule("m3.2")
    tracks = {}
    for column in range(g.columns):
        used = sorted({cells[r][column] for r in range(g.rows)} - {DUMMY})
        if not used:
            continue
        span = (len(used) - 1) * track_pitch
        need = span + 2 * track_half + rule("m3.2")
        if need > g.length:
            raise LayoutError(f"{len(used)} unit tracks over one column need l of at least"
                              f" {need * tech.DBU:.2f} um, got {l} um")
        first = tech.snap_down(g.gate_x(column) + g.length // 2 - span // 2)
        for i, unit in enumerate(used):
            tracks[(unit, column)] = first + i * track_pitch

    # Draw the islands row by row
    top = layout.create_cell(name)
    heads = {}
    stubs = {}
    for row in range(g.rows):
        y = g.row_y(row)
        for island in range(g.columns // 2):
            _island(top, layout, g, y, [cells[row][2 * island], cells[row][2 * island + 1]], 2 * island, heads, row)
        for column in range(g.columns):
            unit = cells[row][column]
            if unit is not DUMMY:
                stubs.setdefault(unit, []).append((row, column))

    # Join the gate contacts of each active row on met1
    spine_x = tech.snap_down(g.gate_x(0) + g.length // 2)
    gate_rows = sorted(heads)
    for row in gate_rows:
        left, right, y = heads[row]
        rect(top, layout, "met1", spine_x - g.strip // 2, y - g.strip // 2, right, y + g.strip // 2)
        via1_at(top, layout, spine_x, y)

    # Drop a met2 stub from each drain to its unit's track
    half_via2 = rule("via2.1a") // 2
    stub_half = rule("via.1a") // 2 + rule("via.5a")
    mid = tech.snap_down(g.width // 2)
    spans = {}
    for unit, places in stubs.items():
        for row, column in places:
            x_drain = g.drain_x(column) + g.contact // 2
            x_track = tracks[(unit, column)]
            y = g.row_y(row) + mid
            via1_at(top, layout, x_drain, y)
            end = rule("via2.4a") + half_via2
            rect(top, layout, "met2", min(x_drain, x_track - end), y - stub_half,
                 max(x_drain, x_track + end), y + stub_half)
            rect(top, layout, "via2", x_track - half_via2, y - half_via2, x_track + half_via2, y + half_via2)
            low = spans.get((unit, column), y)
            spans[(unit, column)] = min(low, y)

    # Implants over each group of rows, the thick-oxide marker over all
    diffusion = kdb.Region(top.shapes(tech.layer(layout, "diff")))
    for low, high in g.group_rows():
        band = kdb.Box(diffusion.bbox().left, g.row_y(low), diffusion.bbox().right, g.row_y(high) + g.width)
        for layer_name, grow in (("nsdm", rule("psd.5a")), ("hvntm", rule("hvntm.3"))):
            rect(top, layout, layer_name, *_grown(band, grow))
    for boundary in g.strips:
        tap_strip(top, layout, g.strip_box(boundary), "p")
    rect(top, layout, "hvi", *_grown(diffusion.bbox(), rule("hvdifftap.22")))

    # Close the gaps between poly contact implants of neighbouring rows
    close = rule("npc.2") // 2 + 1
    npc = tech.layer(layout, "npc")
    merged = kdb.Region(top.shapes(npc)).merged().sized(close).sized(-close)
    top.shapes(npc).clear()
    top.shapes(npc).insert(merged)

    # Put the p-tap ring round the array
    ring = guard_ring(layout, opening(layout, top, "p"), "p", name=f"{name}_ring")
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    ring_inner = kdb.Box(*[tech.nm(v) for v in ring.rings[0]["inner"]])
    ring_width = tech.nm(ring.rings[0]["width"])

    # Strap every row's source bus and every tap strip to both sides of the ring
    straps = [(g.row_y(row) + g.bus_bottom, g.row_y(row) + g.bus_top) for row in range(g.rows)]
    straps += [(g.strip_box(b).bottom, g.strip_box(b).top) for b in g.strips]
    for low, high in straps:
        rect(top, layout, "met1", ring_inner.left - ring_width // 2, low, ring_inner.right + ring_width // 2, high)

    # Join each strip's implant to the ring's, which lies closer than psdm.1 allows
    for boundary in g.strips:
        box = g.strip_box(boundary).enlarged(0, rule("psd.5b"))
        rect(top, layout, "psdm", ring_inner.left, box.bottom, ring_inner.right, box.top)

    # Stack the unit bars above the ring and run the tracks up to them
    bar_half = half_via2 + rule("via2.4")
    bar_pitch = 2 * bar_half + rule("m2.2")
    bar_base = ring_inner.top + ring_width + rule("m2.2") + bar_half
    pins = {}
    order = sorted({unit for unit, _ in tracks})
    for rank, unit in enumerate(order):
        y = bar_base + rank * bar_pitch
        xs = sorted(x for (u, _), x in tracks.items() if u == unit)
        end = half_via2 + rule("via2.4a")
        box = rect(top, layout, "met2", xs[0] - end, y - bar_half, xs[-1] + end, y + bar_half)
        pins[names[unit]] = Pin(names[unit], "met2", box)
        for (u, column), x in tracks.items():
            if u != unit:
                continue
            rect(top, layout, "via2", x - half_via2, y - half_via2, x + half_via2, y + half_via2)
            low = spans[(unit, column)]
            rect(top, layout, "met3", x - track_half, low - half_via2 - rule("m3.4"),
                 x + track_half, y + half_via2 + rule("m3.4"))

    # Run the gate spine from the lowest gate row up beside the bars
    spine_top = bar_base + (len(order) - 1) * bar_pitch + bar_half
    low = heads[gate_rows[0]][2]
    spine = rect(top, layout, "met2", spine_x - stub_half, low - stub_half, spine_x + stub_half, spine_top)
    gate_pin = kdb.Box(spine.left, spine_top - 2 * bar_half, spine.right, spine_top)
    pins = {**pins, gate: Pin(gate, "met2", gate_pin), dummy: Pin(dummy, "met1", ring.pins["tap"].box)}
    pins = {key: pins[key] for key in names + [gate, dummy]}
    for pin in pins.values():
        label(top, layout, pin)

    # Segment centres in um, relative to the array centre
    first, last = g.centre(0, 0), g.centre(g.rows - 1, g.columns - 1)
    centre = ((first[0] + last[0]) / 4, (first[1] + last[1]) / 4)
    positions = {names[u]: [] for u in range(count)}
    dummies = 0
    for row in range(g.rows):
        for column in range(g.columns):
            unit = cells[row][column]
            if unit is DUMMY:
                dummies += 1
                continue
            cx, cy = g.centre(row, column)
            positions[names[unit]].append([round(cx / 2 * tech.DBU, 4), round(cy / 2 * tech.DBU, 4)])

    devices = []
    for u in range(count):
        role = "reference" if reference and u == units else "source"
        devices.append({"device": spec.name, "w": round(w * segments, 6), "l": l, "nf": segments,
                        "drain": names[u], "gate": gate, "role": role})
    devices.append({"device": spec.name, "w": round(w * dummies, 6), "l": l, "nf": dummies,
                    "drain": dummy, "gate": dummy, "role": "dummy", "dummy": True})
    rings = [dict(ring.rings[0], net=dummy, encloses=["source", "dummy"] + (["reference"] if reference else []))]
    array = {
        "segments": segments,
        "gate": gate,
        "source": dummy,
        "dummies": dummies,
        "dummy_rings": dummy_rings,
        "grid": [g.rows, g.columns],
        "centre": [round(centre[0] * tech.DBU, 4), round(centre[1] * tech.DBU, 4)],
        "units": positions,
    }
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, array=array)

def _island(cell, layout, g, y, nets, column, heads, row):
    """Two one-finger segments sharing their source, drains at the outer ends."""
    x = (column // 2) * g.island_pitch
    rect(cell, layout, "diff", x, y, x + g.island, y + g.width)

    # Contact columns: left drain, source, right drain
    for c in (g.drain_x(column), g.source_x(column), g.drain_x(column + 1)):
        contact_column(cell, layout, c, y, y + g.width)

    # Source strap down to the row's bus, and dummy drains with it
    bus = y + g.bus_bottom
    for c, on_bus in ((g.source_x(column), True),
                      (g.drain_x(column), nets[0] is DUMMY),
                      (g.drain_x(column + 1), nets[1] is DUMMY)):
        centre = c + g.contact // 2
        rect(cell, layout, "met1", centre - g.strip // 2, bus if on_bus else y, centre + g.strip // 2, y + g.width)

    # Gates: active ones contacted above, dummies below on the bus
    top_y = y + g.width + g.head_gap
    bottom_y = y - g.head_gap - g.contact
    gates = [g.gate_x(column), g.gate_x(column + 1)]
    for gx, net in zip(gates, nets):
        low = bottom_y - rule("licon.8") if net is DUMMY else y - rule("poly.8")
        high = y + g.width + rule("poly.8") if net is DUMMY else top_y + g.contact + rule("licon.8")
        rect(cell, layout, "poly", gx, low, gx + g.length, high)
    for dummy_side, contact_y in ((False, top_y), (True, bottom_y)):
        spans = [gx for gx, net in zip(gates, nets) if (net is DUMMY) == dummy_side]
        if not spans:
            continue
        left, right = spans[0], spans[-1] + g.length
        if len(spans) == 2:
            rect(cell, layout, "poly", left, contact_y - rule("licon.8"), right,
                 contact_y + g.contact + rule("licon.8"))
        _head(cell, layout, g, left, right, contact_y)
        if not dummy_side:
            low, high, _ = heads.get(row, (left, right, 0))
            heads[row] = (min(low, left), max(high, right), contact_y + g.contact // 2)


def _head(cell, layout, g, left, right, contact_y):
    """Poly contacts along [left, right] with their npc and met1."""
    xs, (m1_left, m1_right) = poly_contacts(cell, layout, left, right, contact_y)
    grow = rule("licon.15")
    rect(cell, layout, "npc", xs[0] - grow, contact_y - grow, xs[-1] + g.contact + grow, contact_y + g.contact + grow)
    centre = contact_y + g.contact // 2
    rect(cell, layout, "met1", m1_left, centre - g.strip // 2, m1_right, centre + g.strip // 2)


def _grown(box, d):
    return box.left - d, box.bottom - d, box.right + d, box.top + d
