# Flat shapes of a drawn cell

from pathlib import Path

import gdstk

from layers import layer


class CannotRun(Exception):
    pass


def flat_shapes(path, cell_name=None):
    """{(layer, datatype): [Polygon]} of the cell, flattened; the only top cell unless named."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise CannotRun(f"{path} can't be read: {error}")
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise CannotRun(f"{path} has {len(tops)} top cells; name the one to check")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def on(shapes, name, required=True):
    """Merged polygons of a named kit layer; a required layer that is absent means the check can't run."""
    found = shapes.get(layer(name), [])
    if required and not found:
        raise CannotRun(f"the drawing has no {name} shapes")
    return gdstk.boolean(found, [], "or") if found else []
