import pathlib

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class Unusable(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unusable(f"no file {path}")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise Unusable(f"{path} is not GDS, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"{path} is not readable GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unusable(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Unusable(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, tops[0]
