from ducat import lef, tech
from ducat.char import Failure


def width(name, gds):
    try:
        layout, cell = lef.load(gds, name)
    except lef.AbstractError as error:
        raise Failure(f"the area of {name} is unknown: {error}") from None
    layer = layout.find_layer(*tech.layers["prBoundary"])
    if layer is None or cell.bbox_per_layer(layer).empty():
        raise Failure(f"{gds} has no prBoundary for {name}")
    return cell.dbbox_per_layer(layer).width()


def area(name, gds):
    return round(width(name, gds) * tech.row["height"], 4)
