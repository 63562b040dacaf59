from laygo2.object.grid import Grid, OneDimGrid, PlacementGrid

from . import rules


def placement(table):
    site = rules.nm(table, "template", "site")
    height = rules.nm(table, "template", "height")
    return PlacementGrid(
        name="unithd",
        vgrid=OneDimGrid(name="site_x", scope=[0, site], elements=[0]),
        hgrid=OneDimGrid(name="row_y", scope=[0, height], elements=[0]),
    )


def _tracks(table, name, prefix):
    x0 = rules.nm(table, "tracks", f"{prefix}_x0")
    x_pitch = rules.nm(table, "tracks", f"{prefix}_x_pitch")
    y0 = rules.nm(table, "tracks", f"{prefix}_y0")
    y_pitch = rules.nm(table, "tracks", f"{prefix}_y_pitch")
    return Grid(
        name=name,
        vgrid=OneDimGrid(name=f"{prefix}_x", scope=[0, x_pitch], elements=[x0]),
        hgrid=OneDimGrid(name=f"{prefix}_y", scope=[0, y_pitch], elements=[y0]),
    )


def li1(table):
    return _tracks(table, "li1_tracks", "li1")


def met1(table):
    return _tracks(table, "met1_tracks", "met1")


def on_grid(grid, x, y):
    """True when the point (database units) is a crossing of the grid."""
    m, n = grid.mn([x, y])
    if m is None or n is None:
        return False
    return tuple(int(v) for v in grid[m, n]) == (x, y)
