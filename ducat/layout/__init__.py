from ducat.layout.stick import StickLayout


def build(cell):
    return StickLayout(cell.name, cell.stick, cell.devices(), cell.ports).build(cell.storage)


def write(cell, path):
    layout = build(cell)
    layout.write(str(path))
    return layout
