# ----------------------------------------------------------------------------
# wl_driver_column.py : wordline drivers stacked on the row pitch
# ----------------------------------------------------------------------------

from yertime.cells import wl_driver
from yertime.layout import Box, Cell, LayoutError

# the rows of demo_array
ROWS = 16

# ports of the driver that each row numbers
ROW_PORTS = ("ROW", "WL")


def port_order(rows):
    return (tuple(f"ROW{row}" for row in range(rows)) + ("WL_EN",)
            + tuple(f"WL{row}" for row in range(rows)) + ("VDD", "VSS"))


PORTS = port_order(ROWS)


def net(port, row):
    return f"{port}{row}" if port in ROW_PORTS else port


def column(name, driver, rows):
    """Stack rows of driver, odd rows mirrored in y as the array's rows are, all as instances."""
    if rows < 1:
        raise LayoutError(f"{name}: a column needs at least one row, not {rows}")
    height = driver.outline.height
    cell = Cell(name, grid=driver.grid, order=port_order(rows))
    for row in range(rows):
        moved = cell.instance(driver, 0, row * height, flip_y=row % 2 == 1, name=f"row{row}")
        for port in driver.ports:
            cell.port(net(port.name, row), port.layer, moved(port.box), port.use)
    cell.outline = Box(0, 0, driver.outline.width, rows * height)
    return cell


def layout(kit, sizes):
    return column("wl_driver_column", wl_driver.layout(kit, sizes), ROWS)
