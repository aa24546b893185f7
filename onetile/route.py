# Straps, cuts and via stacks

from dataclasses import dataclass

import klayout.db as kdb

from onetile import tech
from onetile.tech import rule


@dataclass
class Pin:
    name: str
    layer: str
    box: kdb.Box

    def record(self):
        b = self.box
        return {"name": self.name, "layer": self.layer,
                "box": [round(b.left * tech.DBU, 3), round(b.bottom * tech.DBU, 3),
                        round(b.right * tech.DBU, 3), round(b.top * tech.DBU, 3)]}

    def moved(self, trans, name=None):
        return Pin(name or self.name, self.layer, self.box.transformed(trans))


def rect(cell, layout, layer_name, x1, y1, x2, y2):
    box = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(tech.layer(layout, layer_name)).insert(box)
    return box


def cut_positions(start, stop, size, space, margin=0):
    """Centred cuts of `size` at pitch size + space inside [start + margin, stop - margin]."""
    span = stop - start - 2 * margin
    count = (span + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + margin + tech.snap_down((span - used) // 2)
    return [first + i * (size + space) for i in range(count)]


def cut_array(cell, layout, layer_name, box, size, space, margin_x=0, margin_y=0):
    xs = cut_positions(box.left, box.right, size, space, margin_x)
    ys = cut_positions(box.bottom, box.top, size, space, margin_y)
    for x in xs:
        for y in ys:
            rect(cell, layout, layer_name, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via1_at(cell, layout, x, y):
    """via with met1 and met2 pads centred on (x, y)."""
    half = rule("via.1a") // 2
    pad = half + rule("via.5a")
    rect(cell, layout, "via", x - half, y - half, x + half, y + half)
    rect(cell, layout, "met1", x - pad, y - pad, x + pad, y + pad)
    rect(cell, layout, "met2", x - pad, y - pad, x + pad, y + pad)


def via2_at(cell, layout, x, y):
    """via2 with met2 and met3 pads centred on (x, y)."""
    half = rule("via2.1a") // 2
    pad2 = half + rule("via2.4a")
    pad3 = max(half + rule("m3.4"), rule("m3.1") // 2)
    rect(cell, layout, "via2", x - half, y - half, x + half, y + half)
    rect(cell, layout, "met2", x - pad2, y - pad2, x + pad2, y + pad2)
    rect(cell, layout, "met3", x - pad3, y - pad3, x + pad3, y + pad3)


def strap(cell, layout, layer_name, a, b, width):
    """Straight strap from point a to point b, horizontal or vertical."""
    half = width // 2
    (x1, y1), (x2, y2) = a, b
    if y1 == y2:
        return rect(cell, layout, layer_name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if x1 == x2:
        return rect(cell, layout, layer_name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise tech.LayoutError(f"strap from {a} to {b} is not straight")


def label(cell, layout, pin):
    """Pin shape on purpose 16 and text on purpose 5 of the pin's metal."""
    cell.shapes(tech.layer(layout, pin.layer, tech.PIN_PURPOSE)).insert(pin.box)
    centre = pin.box.center()
    text = kdb.Text(pin.name, kdb.Trans(centre.x, centre.y))
    cell.shapes(tech.layer(layout, pin.layer, tech.LABEL_PURPOSE)).insert(text)


def area_um2(cell):
    box = cell.bbox()
    return round(box.width() * box.height() * tech.DBU * tech.DBU, 6)
