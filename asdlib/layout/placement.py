"""Where a one-strip cell's Activ starts inside its width: centred first, then shifted in
5 nm steps; the first start at which every pin reaches both routing grids wins. Input: the
strip's Activ span, the cell width in sites, and the generator's `lay(x_start)` and
`access(laid)` (which grows the pins, asdlib.layout.pins.grow_access, or raises)."""
from asdlib import template as T

SHIFT_STEP = 0.005


def accessible_start(cell_name: str, span: float, width_sites: int, lay, access):
    """(x_start, what lay returned there, the grown Metal1 nets)."""
    width = width_sites * T.SITE_W
    free = width - span - 2 * T.EDGE_ACTIV_MIN
    if free < -1e-9:
        raise ValueError(f"{cell_name}: the strip needs {span + 2 * T.EDGE_ACTIV_MIN:.3f} um, "
                         f"more than {width_sites} sites")
    steps = int(round(free / SHIFT_STEP))
    last = None
    for a in sorted(range(steps + 1), key=lambda k: abs(k - steps / 2)):
        x = round(T.EDGE_ACTIV_MIN + a * SHIFT_STEP, 3)
        laid = lay(x)
        try:
            return x, laid, access(laid)
        except RuntimeError as e:
            last = e
    raise RuntimeError(f"{cell_name}: no position in {width_sites} sites gives every pin "
                       f"router access: {last}")
