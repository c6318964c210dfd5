"""Every vertex of a drawn layout on the drawing grid, read back from its GDS."""

from pathlib import Path

from . import tech
from .gds import read


def points(shape):
    """The vertices of a shape in database units, text origins included."""
    if shape.is_text():
        yield shape.text.trans.disp
        return
    polygon = shape.polygon
    yield from polygon.each_point_hull()
    for k in range(polygon.holes()):
        yield from polygon.each_point_hole(k)


def offgrid(path):
    """Vertices off the grid, as (layer, datatype, x, y) in database units."""
    layout, top = read(path)
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU_UM} um")
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            for point in points(iterator.shape()):
                point = iterator.trans() * point
                if point.x % tech.GRID or point.y % tech.GRID:
                    found.append((info.layer, info.datatype, point.x, point.y))
            iterator.next()
    return found


def check(path):
    """Problems of one GDS file as messages; an empty list when every vertex is on the grid."""
    found = offgrid(path)
    messages = [f"{Path(path).name}: {layer}/{datatype} vertex at ({tech.um(x):.4f}, {tech.um(y):.4f}) um is off the {tech.GRID} nm grid"
                for layer, datatype, x, y in found[:20]]
    if len(found) > 20:
        messages.append(f"{Path(path).name}: {len(found) - 20} more vertices off the grid")
    return messages
