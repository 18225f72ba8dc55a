# ----------------------------------------------------------------------------
# wells.py  drawn n-wells of a cell, by net
# ----------------------------------------------------------------------------

NWELL = (31, 0)
NWELL_LABEL = (31, 25)


class WellError(Exception):
    pass


def wells_of(path, cell_name):
    """Each drawn n-well of the cell as (net, area in um2, perimeter in um), left to right.

    The net is the text on the well's label layer, as the kit's LVS deck
    reads it, so every well needs exactly one net name.
    """
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"{path}: no cell {cell_name}")
    unit = layout.dbu
    region = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    texts = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
             for shape in cell.shapes(layout.layer(*NWELL_LABEL)).each() if shape.is_text()]

    wells = []
    for polygon in region.each():
        nets = {name for name, point in texts if polygon.inside(point)}
        if len(nets) != 1:
            box = polygon.bbox().to_dtype(unit)
            raise WellError(f"{path}: the well at {box.left:.2f}, {box.bottom:.2f} um "
                            f"has {len(nets)} net names ({', '.join(sorted(nets)) or 'none'})")
        wells.append((nets.pop(), polygon.area() * unit * unit, polygon.perimeter() * unit,
                      polygon.bbox().left, polygon.bbox().bottom))
    if not wells:
        raise WellError(f"{path}: {cell_name} has no n-well")
    return [well[:3] for well in sorted(wells, key=lambda well: (well[3], well[4]))]


# The kit's ddnwpsub, the outer junction of its isolation box, is its nearest
# model of an n-well's junction to the substrate. Its capacitance at 2.7 V of
# reverse bias, the least that a detector well sees in the steady state, and
# at 27 C, where a detector well is largest at that bias (an .ac run of the
# kit's model).
AREA_F_PER_UM2 = 0.0299e-15
EDGE_F_PER_UM = 0.2944e-15
CORNER_F = 3.22e-15


def junction_lines(wells, substrate):
    """One capacitor to the substrate for each drawn well.

    The junction is written as its capacitance, because signoff matches the
    extracted netlist against the schematic and refuses a diode that the
    schematic does not hold. The wells never forward-bias against the
    substrate, so the capacitance is all that the junction adds.
    """
    lines = []
    for index, (net, area, perimeter) in enumerate(wells):
        capacitance = area * AREA_F_PER_UM2 + perimeter * EDGE_F_PER_UM + CORNER_F
        lines.append(f"Cwell{index} {net} {substrate} {capacitance:.6g}")
    return lines
