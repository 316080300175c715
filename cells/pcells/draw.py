"""Drawing primitives of the epiguard PCells, in dbu."""

try:
    import klayout.db as db
except ImportError:  # inside `klayout -zz`
    import pya as db

from . import tech


class Drawer:
    """Draws into one flat cell; the calling cell decides where each shape goes."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*num) for name, num in tech.LAYERS.items()}

    # plain shapes
    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box ({x0}, {y0}; {x1}, {y1})")
        for edge in (x0, y0, x1, y1):
            if edge % tech.GRID:
                raise ValueError(f"{layer} box ({x0}, {y0}; {x1}, {y1}) is off the {tech.GRID} nm grid")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    # contacts
    def cont(self, xc, y0):
        """One Cont whose centre is at xc and bottom at y0, with a Metal1 landing that
        passes it by M1.c1 on the left and right and is flush above and below."""
        half = tech.CONT // 2
        self.box("Cont", xc - half, y0, xc + half, y0 + tech.CONT)
        self.box("Metal1", xc - half - tech.METAL1_END, y0, xc + half + tech.METAL1_END, y0 + tech.CONT)

    def diff_contacts(self, xc, bottoms):
        """A column of Cont on a diffusion and the Metal1 bar that joins them."""
        for y0 in bottoms:
            self.cont(xc, y0)
        half = tech.LANDING_HALF_WIDTH
        self.box("Metal1", xc - half, min(bottoms), xc + half, max(bottoms) + tech.CONT)
        return (xc - half, min(bottoms), xc + half, max(bottoms) + tech.CONT)

    # devices
    def gate(self, xc, y0, y1):
        """A GatPoly column of the channel length, centred on xc."""
        half = tech.GATE_LENGTH // 2
        self.box("GatPoly", xc - half, y0, xc + half, y1)

    def gate_tab(self, xc, y0):
        """A contacted GatPoly tab on a gate column, the Cont's bottom at y0."""
        half = tech.CONT // 2 + tech.POLY_ENCLOSES_CONT
        self.box("GatPoly", xc - half, y0 - tech.POLY_ENCLOSES_CONT, xc + half, y0 + tech.CONT + tech.POLY_ENCLOSES_CONT)
        self.cont(xc, y0)

    def activ(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)

    # row template
    def row_frame(self, width):
        """Rails with their pins and labels, taps under both rails, NWell, pSD and the
        boundary of a row cell `width` wide, as every kit cell ties its own wells."""
        if width % tech.SITE_WIDTH:
            raise ValueError(f"width {width} nm is no whole number of {tech.SITE_WIDTH} nm sites")
        height = tech.ROW_HEIGHT

        # rails and taps
        for yc, net in ((0, "VSS"), (height, "VDD")):
            for layer in ("Metal1", "Metal1.pin"):
                self.box(layer, 0, yc - tech.RAIL_WIDTH // 2, width, yc + tech.RAIL_WIDTH // 2)
            self.text("Metal1.text", net, width // 2, yc)
            self.activ(0, yc - tech.TAP_HALF_HEIGHT, width, yc + tech.TAP_HALF_HEIGHT)
            for k in range(width // tech.SITE_WIDTH):
                x = tech.SITE_WIDTH // 2 + k * tech.SITE_WIDTH
                self.box("Cont", x - tech.CONT // 2, yc - tech.CONT // 2, x + tech.CONT // 2, yc + tech.CONT // 2)

        # wells, implant and boundary
        self.box("NWell", -tech.NWELL_PAST_SIDE, tech.NWELL_BOTTOM, width + tech.NWELL_PAST_SIDE, tech.NWELL_TOP)
        self.box("pSD", -tech.PSD_PAST_SIDE, -tech.PSD_TAP_HALF_HEIGHT, width + tech.PSD_PAST_SIDE, tech.PSD_TAP_HALF_HEIGHT)
        self.box("pSD", -tech.PSD_PAST_SIDE, tech.PSD_PMOS_BOTTOM, width + tech.PSD_PAST_SIDE, tech.PSD_PMOS_TOP)
        self.box("prBoundary", 0, 0, width, height)

    def pin(self, name, boxes, label_at):
        """Metal1 pin shapes over the net's Metal1 and the port's label."""
        for box in boxes:
            self.box("Metal1.pin", *box)
        self.text("Metal1.text", name, *label_at)


def flat_cell(layout, name):
    cell = layout.create_cell(name)
    return cell, Drawer(layout, cell)


def columns(start, plan):
    """Centres (dbu) of the columns of a device strip, left to right.

    `plan` names the columns in order: a gate or a contacted diffusion by its own name,
    "." for an uncontacted diffusion between two gates, and "+N" for N dbu more before
    the next column (room for a Metal1 pad beside a contact). Gates and contacts are
    placed at the least pitch of the rules: tech.GATE_TO_CONT between a gate and a
    contacted diffusion, tech.OPEN_GATE_PITCH across an uncontacted one. `start` is the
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
            x += (tech.OPEN_GATE_PITCH if open_ else tech.GATE_TO_CONT) + extra
        if token in centres:
            raise ValueError(f"column {token} twice in {plan!r}")
        centres[token] = x
        last, extra, open_ = token, 0, False
    return centres
