# Shared layout helpers for the tests

import shutil
from pathlib import Path

import klayout.db as kdb

from onetile import tech


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(layout, cell, name, purpose=None):
    return kdb.Region(cell.begin_shapes_rec(tech.layer(layout, name, purpose))).merged()


def mos_devices(layout, cell):
    """Flat MOS fingers with the nets that the cell's met1 and met2 labels name, x and y in um."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(tech.layer(layout, key), key)
              for key in ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2")}
    texts = {key: l2n.make_text_layer(tech.layer(layout, key, tech.LABEL_PURPOSE), f"{key}_label")
             for key in ("met1", "met2")}
    gate = layers["poly"] & layers["diff"]
    sd = layers["diff"] - gate
    bulk = l2n.make_layer("bulk")
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NFET"),
                        {"SD": sd, "G": gate, "P": layers["poly"], "W": bulk})

    # Connect the stack and name the nets
    stack = [sd, layers["licon"], layers["li1"], layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"], layers["licon"])
    for key, text in texts.items():
        l2n.connect(layers[key], text)
    for layer in stack + [layers["poly"], bulk]:
        l2n.connect(layer)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    devices = []
    for device in netlist.circuit_by_name(cell.name).each_device():
        nets = [device.net_for_terminal(i).expanded_name() for i in range(3)]
        devices.append({"source": nets[0], "gate": nets[1], "drain": nets[2], "w": device.parameter("W"),
                        "x": device.trans.disp.x, "y": device.trans.disp.y})
    return devices


def copy_project(tmp_path):
    """Copy of the package and the design files, for patching with a planted fault."""
    root = Path(__file__).resolve().parents[1]
    target = tmp_path / "copy"
    for name in ("onetile", "design"):
        shutil.copytree(root / name, target / name, ignore=shutil.ignore_patterns("__pycache__"))
    return target
