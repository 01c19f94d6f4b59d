"""Contact check of drawn cells"""

from . import kit


class ContactError(RuntimeError):
    pass


def contact_columns(cell, layer):
    """Distinct x positions of the contacts drawn in a device cell."""
    xs = set()
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        xs.add(shapes.shape().bbox().transformed(shapes.trans()).center().x)
        shapes.next()
    columns = []
    for x in sorted(xs):
        if not columns or x - columns[-1] > 100:
            columns.append(x)
    return columns


# Check every drawn device, because the kit's PCells draw some sizes without contacts and report nothing
def check_contacts(layout, top):
    """Every transistor has a contact column on each source and drain strip; every MIM has Vmim."""
    cont = layout.layer(*kit.layer("Cont"))
    vmim = layout.layer(*kit.layer("Vmim"))
    checked = 0
    for inst in top.each_inst():
        cell = inst.cell
        name = cell.basic_name() if cell.is_pcell_variant() else cell.name
        params = cell.pcell_parameters_by_name() if cell.is_pcell_variant() else {}
        where = inst.trans.disp
        if name in ("nmos", "pmos"):
            want = int(params["ng"]) + 1
            got = len(contact_columns(cell, cont))
            if got < want:
                raise ContactError(f"{name} w={params['w']} l={params['l']} at ({where.x * 1e-3:g}, {where.y * 1e-3:g}) um "
                               f"has {got} contact columns, not {want}: the PCell drew it without contacts")
            checked += 1
        elif name == "cmim":
            if cell.begin_shapes_rec(vmim).at_end():
                raise ContactError(f"cmim at ({where.x * 1e-3:g}, {where.y * 1e-3:g}) um has no Vmim")
            checked += 1
    if not checked:
        raise ContactError("the cell holds no device")
    return checked
