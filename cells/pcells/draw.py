"""Drawing primitives shared by the epiguard PCells: boxes on kit layers, contacts with
their Metal1 landings, gate columns with contact tabs, device strips with shared
diffusion, the rails with their taps, the wells and implants, pins and the boundary.

Every coordinate is in database units (1 nm). The primitives draw only; where a shape
goes is decided by the cell that calls them.
"""

try:
    import klayout.db as db
except ImportError:  # inside `klayout -zz`
    import pya as db

from . import tech as T


class Drawer:
    """Draws into one flat cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*num) for name, num in T.LAYERS.items()}

    # plain shapes -----------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box ({x0}, {y0}; {x1}, {y1})")
        for v in (x0, y0, x1, y1):
            if v % T.GRID:
                raise ValueError(f"{layer} box ({x0}, {y0}; {x1}, {y1}) is off the {T.GRID} nm grid")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    # contacts ---------------------------------------------------------------
    def cont(self, xc, y0):
        """One Cont whose centre is at xc and bottom at y0, with a Metal1 landing that
        passes it by M1.c1 on the left and right and is flush above and below."""
        h = T.CONT // 2
        self.box("Cont", xc - h, y0, xc + h, y0 + T.CONT)
        self.box("Metal1", xc - h - T.M1_END, y0, xc + h + T.M1_END, y0 + T.CONT)

    def diff_contacts(self, xc, bottoms):
        """A column of Cont on a diffusion and the Metal1 bar that joins them."""
        for y0 in bottoms:
            self.cont(xc, y0)
        h = T.LANDING_HW
        self.box("Metal1", xc - h, min(bottoms), xc + h, max(bottoms) + T.CONT)
        return (xc - h, min(bottoms), xc + h, max(bottoms) + T.CONT)

    # devices ----------------------------------------------------------------
    def gate(self, xc, y0, y1):
        """A GatPoly column of the channel length, centred on xc."""
        h = T.GATE_L // 2
        self.box("GatPoly", xc - h, y0, xc + h, y1)

    def gate_tab(self, xc, y0):
        """A contacted GatPoly tab on a gate column, the Cont's bottom at y0."""
        h = T.CONT // 2 + T.POLY_ENC_CONT
        self.box("GatPoly", xc - h, y0 - T.POLY_ENC_CONT, xc + h, y0 + T.CONT + T.POLY_ENC_CONT)
        self.cont(xc, y0)

    def activ(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)

    # row template -----------------------------------------------------------
    def row_frame(self, width):
        """Rails with their pins and labels, taps under both rails, NWell, pSD and the
        boundary of a row cell `width` wide, as every kit cell ties its own wells."""
        if width % T.SITE_W:
            raise ValueError(f"width {width} nm is no whole number of {T.SITE_W} nm sites")
        H = T.ROW_H
        for yc, net in ((0, "VSS"), (H, "VDD")):
            for layer in ("Metal1", "Metal1.pin"):
                self.box(layer, 0, yc - T.RAIL_HW, width, yc + T.RAIL_HW)
            self.text("Metal1.text", net, width // 2, yc)
            self.activ(0, yc - T.TAP_HW, width, yc + T.TAP_HW)
            for k in range(width // T.SITE_W):
                x = T.SITE_W // 2 + k * T.SITE_W
                self.box("Cont", x - T.CONT // 2, yc - T.CONT // 2, x + T.CONT // 2, yc + T.CONT // 2)
        self.box("NWell", -T.NWELL_OUT, T.NWELL_Y0, width + T.NWELL_OUT, T.NWELL_Y1)
        self.box("pSD", -T.PSD_OUT, -T.PSD_TAP_HW, width + T.PSD_OUT, T.PSD_TAP_HW)
        self.box("pSD", -T.PSD_OUT, T.PSD_P_Y0, width + T.PSD_OUT, T.PSD_P_Y1)
        self.box("prBoundary", 0, 0, width, H)

    def pin(self, name, boxes, label_at):
        """Metal1 pin shapes over the net's Metal1 and the port's label."""
        for b in boxes:
            self.box("Metal1.pin", *b)
        self.text("Metal1.text", name, *label_at)


def flat_cell(layout, name):
    cell = layout.create_cell(name)
    return cell, Drawer(layout, cell)


def columns(start, plan):
    """Centres (dbu) of the columns of a device strip, left to right.

    `plan` names the columns in order: a gate or a contacted diffusion by its own name,
    "." for an uncontacted diffusion between two gates, and "+N" for N dbu more before
    the next column (room for a Metal1 pad beside a contact). Gates and contacts are
    placed at the least pitch of the rules: T.GATE_TO_CONT between a gate and a
    contacted diffusion, T.OPEN_GATE_PITCH across an uncontacted one. `start` is the
    first column's centre; the names must say which are gates: they start with "c"."""
    tokens = plan.split()
    centres, x, last, extra, open_ = {}, start, None, 0, False
    for token in tokens:
        if token.startswith("+"):
            extra += int(token[1:])
            continue
        if token == ".":
            if last is None or not last.startswith("c"):
                raise ValueError(f"'.' must follow a gate in {plan!r}")
            open_ = True
            continue
        if last is not None:
            gate_now, gate_before = token.startswith("c"), last.startswith("c")
            if gate_now and gate_before and not open_:
                raise ValueError(f"gates {last} and {token} need '.' or a diffusion between them in {plan!r}")
            if not gate_now and not gate_before:
                raise ValueError(f"diffusions {last} and {token} need a gate between them in {plan!r}")
            x += (T.OPEN_GATE_PITCH if open_ else T.GATE_TO_CONT) + extra
        if token in centres:
            raise ValueError(f"column {token} twice in {plan!r}")
        centres[token] = x
        last, extra, open_ = token, 0, False
    return centres
