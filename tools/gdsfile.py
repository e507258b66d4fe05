"""A GDS file read with klayout, refused unless it is one."""

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, cell_name=None, error=RuntimeError):
    """(layout, top cell) of a GDS file; anything else raises error with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no file {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise error(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"cannot read {path}: {failure}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise error(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise error(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise error(f"{path} has {len(tops)} top cells ({names}), so one must be named with --cell")
    return layout, tops[0]
