from gougeline.cells import mode_decoder
from gougeline.layout import rows


def groups(cell):
    """Stage by stage: the enable's complement gate, its driver, then the select and its inverter."""
    found = dict(cell.flat_groups())
    order = []
    for i in range(1, mode_decoder.STAGES + 1):
        for name in (f"xc{i}", f"xd{i}", f"xs{i}", f"xt{i}"):
            order.append((name, found.pop(name)))
    if found:
        raise ValueError(f"mode_decoder: instances {sorted(found)} have no place")
    return order


# Metal3 columns kept free for the outputs to leave downwards, in tdc_comparator
COLUMNS = tuple(("n", port, "down") for port, direction in mode_decoder.ports().items()
                if direction == "output")


def parts(layout, sizing, kit):
    """The decoder without pins, its body and its two rings."""
    cell = mode_decoder.build(sizing)
    top = layout.create_cell(cell.name)
    body = rows.body(top, kit, cell.name, groups(cell), columns=COLUMNS)
    n_ring, p_ring = rows.rings(top, kit, body)
    return top, body, n_ring, p_ring


def draw(layout, sizing, kit):
    top, body, n_ring, p_ring = parts(layout, sizing, kit)
    rows.pins(top, kit, top.name, mode_decoder.ports(), body, n_ring, p_ring)
    return top
