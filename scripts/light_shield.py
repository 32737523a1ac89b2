"""Find diffusion and poly that the metal5 light shield of a drawn cell leaves open."""

import argparse
import sys

import klayout.db as db

METAL5 = (72, 20)
EXPOSED = {"diffusion": (65, 20), "tap": (65, 44), "poly": (66, 20)}
WINDOW_LABEL = "light_window"
SHIELD_NET = "vss"

MIM_VIA = (70, 44)
MIM_TOP = (89, 44)

# metals from li up, each with the cut that lands on it from below; labels on datatypes 5 and 16
METALS = [(67, None), (68, (67, 44)), (69, (68, 44)), (70, (69, 44)), (71, (70, 44)), (72, (71, 44))]
OVERLAP_UM = 2.0


class ShieldError(Exception):
    pass


def merged(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def window_points(layout, cell):
    points = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == WINDOW_LABEL:
                text = shape.text.transformed(shapes.trans())
                points.append(db.Point(text.x, text.y))
            shapes.next()
    return points


def shield_nets(layout, cell):
    """Names of the nets that hold metal5, traced down the via stack to the labels."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    below = None
    for number, cut in METALS:
        metal = netlist.make_layer(layout.layer(number, 20), f"metal_{number}")
        netlist.connect(metal)
        for datatype in (5, 16):
            netlist.connect(metal, netlist.make_text_layer(layout.layer(number, datatype), f"text_{number}_{datatype}"))
        if below is not None:
            via = netlist.make_layer(layout.layer(*cut), f"via_{number}")
            if cut == MIM_VIA:
                # a via3 on a MIM's top plate lands on the plate, not on the metal3 of its bottom plate
                via = via - netlist.make_layer(layout.layer(*MIM_TOP), "mim_top")
                netlist.register(via, f"via_{number}_clear")
            netlist.connect(via)
            netlist.connect(below, via)
            netlist.connect(via, metal)
        below = metal
    netlist.extract_netlist()
    circuit = netlist.netlist().circuit_by_name(cell.name)
    names = []
    for net in circuit.each_net():
        if not netlist.shapes_of_net(net, below, True).is_empty():
            names.append(net.name or "")
    return names


def open_shapes(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ShieldError(f"{path}: unreadable GDS ({error})") from error
    if len(layout.top_cells()) != 1:
        raise ShieldError(f"{path}: expected one top cell, found {len(layout.top_cells())}")
    cell = layout.top_cell()
    dbu = layout.dbu
    halo = round(OVERLAP_UM / dbu)

    shield = merged(layout, cell, METAL5)
    if shield.is_empty():
        raise ShieldError(f"{path}: no metal5 shield in {cell.name}")
    regions = {name: merged(layout, cell, layer) for name, layer in EXPOSED.items()}
    if all(region.is_empty() for region in regions.values()):
        raise ShieldError(f"{path}: no diffusion or poly in {cell.name}")

    # a window is the metal5-free piece of the grown cell box that holds a window label
    gaps = (db.Region(cell.bbox().enlarged(halo, halo)) - shield)
    gaps.merge()
    windows = db.Region()
    for point in window_points(layout, cell):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        windows += gaps.interacting(probe)

    found = []
    for name, region in regions.items():
        for polygon in region.each():
            piece = db.Region(polygon)
            uncovered = piece.sized(halo) - shield - windows
            if not uncovered.is_empty():
                box = polygon.bbox()
                found.append((name, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
                               uncovered.area() * dbu * dbu))
    for name in shield_nets(layout, cell):
        if name.lower() != SHIELD_NET:
            found.append(("metal5 not tied to vss (net " + (name or "unnamed") + ")", 0, 0, 0, 0, 0))
    return cell.name, found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, found = open_shapes(path)
        except (ShieldError, OSError) as error:
            print(f"error: {error}")
            failed = True
            continue
        for layer, left, bottom, right, top, area in found:
            if layer.startswith("metal5"):
                print(f"{name}: {layer}")
                continue
            print(f"{name}: {layer} at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um "
                  f"has {area:.3f} um2 of its {OVERLAP_UM:g} um halo outside the shield")
        print(f"{name}: {len(found)} open shapes")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
