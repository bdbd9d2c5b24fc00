import klayout.db as db

from ducat import tech

# storage nodes further apart than this are not measured
SEARCH = 100.0


class LabelError(Exception):
    pass


def labelled_nets(drawing, names):
    """{name: count of diffusion shapes on the net that the Metal1 label of that name marks}."""
    return {name: shapes.count() for name, shapes in storage_diffusion(drawing, names).items()}


def storage_spacing(drawing, names):
    """(smallest distance in um between the diffusions of two different named nodes, the pair)."""
    found = storage_diffusion(drawing, names)
    closest = None
    for k, first in enumerate(names):
        for second in names[k + 1:]:
            near = found[first].separation_check(found[second], int(round(SEARCH / drawing.dbu)), False, db.Metrics.Euclidian)
            distances = [pair.distance() for pair in near.each()]
            if not distances:
                continue
            distance = min(distances) * drawing.dbu
            if closest is None or distance < closest[0]:
                closest = (distance, (first, second))
    if closest is None:
        raise LabelError(f"{drawing.top_cell().name}: no two storage nodes have diffusion within {SEARCH:g} um of each other")
    return closest


def storage_diffusion(drawing, names):
    """{name: Region of diffusion on the net that the Metal1 label of that name marks}.

    The net is traced through Activ, Cont, Metal1, Via1 and Metal2, so a node joined on Metal2 counts whole.
    A name without a label on Metal1, or a label on no Metal1, raises LabelError.
    """
    top = drawing.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing, top, []))
    layers = {}
    for key in ("Cont", "Metal1", "Via1", "Metal2"):
        index = drawing.find_layer(*tech.layers[key])
        layers[key] = extractor.make_layer(index, key) if index is not None else extractor.make_layer(key)

    def region(key):
        index = drawing.find_layer(*tech.layers[key])
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    # diffusion split by the gates, so that a net ends at each channel
    layers["Activ"] = region("Activ") - region("GatPoly")
    extractor.register(layers["Activ"], "diffusion")
    metal_index = drawing.find_layer(*tech.layers["Metal1"])
    texts = db.Texts(top.begin_shapes_rec(metal_index)) if metal_index is not None else db.Texts()
    labels = extractor.make_text_layer(metal_index, "labels") if metal_index is not None else None
    for lower, cut, upper in (("Activ", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2")):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["Metal2"])
    if labels is not None:
        extractor.connect(layers["Metal1"], labels)
    extractor.extract_netlist()

    found = {}
    for name in names:
        marks = [text for text in texts.each() if text.string == name]
        if not marks:
            raise LabelError(f"{top.name}: storage node {name} has no label on Metal1")
        point = marks[0].position()
        net = extractor.probe_net(layers["Metal1"], db.DPoint(point.x * drawing.dbu, point.y * drawing.dbu))
        if net is None:
            raise LabelError(f"{top.name}: the label of {name} lies on no Metal1")
        diffusion = extractor.shapes_of_net(net, layers["Activ"], True)
        if diffusion.is_empty():
            raise LabelError(f"{top.name}: the net labelled {name} reaches no diffusion")
        found[name] = diffusion
    return found
