"""LayoutToNetlist extraction of one cell as the kit's LVS derives it, and its names from the schematic."""

from pathlib import Path

import klayout.db as db

from epiguard.kit import LAYERS, METALS, TEXT, VIAS
from epiguard.gdsio import read_cell, reason

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# device exclusion layers besides nSD
THICK_OXIDE = (44, 0)
PWELL_BLOCK = (46, 21)
_FAILED = (db.NetlistCrossReference.NoMatch, db.NetlistCrossReference.Mismatch)
# well below 1 dbu, so only float noise between the two netlists passes
SIZE_TOLERANCE_UM = 1e-6


class DeckError(Exception):
    """The deck cannot run on this input; the command exits 2."""


class _Schematic(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS as devices whether written as M or X elements, as the kit's CDL and our SPICE do."""

    def wants_subcircuit(self, name):
        return name.lower() in KIT_MOS

    def element(self, circuit, element, name, model, value, nets, params):
        if element not in ("M", "X") or model.lower() not in KIT_MOS:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != 4:
            self.error(f"{element}{name} has {len(nets)} nodes; a MOS has four (d g s b)")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        multiplier = params.get("M", 1.0)
        device.set_parameter("W", params.get("W", 0.0) * 1e6 * multiplier)
        device.set_parameter("L", params.get("L", 0.0) * 1e6)
        return True


def check_schematic_text(path):
    """DeckError naming the cause when a schematic is not SPICE text or leaves a .subckt without
    its .ends, which KLayout's reader would accept or report only by its own method's name."""
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise DeckError(f"cannot read schematic {path}: {err.strerror}") from None
    nul = data.find(bytes(1))
    if nul >= 0:
        raise DeckError(f"schematic {path} is a binary file, not SPICE text: byte {nul} is NUL")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as err:
        raise DeckError(f"schematic {path} is not text: byte {err.start} (0x{data[err.start]:02x}) "
                        f"is not UTF-8") from None
    opened = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if opened is not None:
                raise DeckError(f"schematic {path}: .subckt {opened[0]} of line {opened[1]} has no .ends "
                                f"before the .subckt of line {number}")
            opened = (words[1] if len(words) > 1 else "without a name", number)
        elif head == ".ends":
            if opened is None:
                raise DeckError(f"schematic {path}: the .ends of line {number} closes no .subckt")
            opened = None
    if opened is not None:
        raise DeckError(f"schematic {path}: .subckt {opened[0]} of line {opened[1]} has no .ends")


def _read_top(path, cell):
    """(netlist, the circuit of `cell`) as KLayout's SPICE reader names them, not flattened."""
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Schematic()))
    except RuntimeError as err:
        raise DeckError(f"cannot read schematic {path}: {reason(err)}") from None
    top = netlist.circuit_by_name(cell.upper())
    if top is None:
        raise DeckError(f"schematic {path} has no subcircuit {cell}")
    return netlist, top


def read_schematic(path, cell):
    """The schematic as KLayout's SPICE reader names it (upper case, no X or element letter), flattened to `cell`."""
    check_schematic_text(path)
    netlist, top = _read_top(path, cell)
    for circuit in list(netlist.each_circuit()):
        if circuit.name != top.name and not _is_below(circuit, top):
            netlist.remove(circuit)
    netlist.flatten()
    netlist.combine_devices()
    return netlist


def port_aliases(path, cell):
    """{INSTANCE.PORT: outer net} for each port of each subcircuit instance in `cell`, as the reader
    spells them (xa.C on net CA is A.C: CA). Flattening keeps only the outer name of such a net, so
    a group file that names a copy's node by the copy's prefix and its port finds it through this."""
    _, top = _read_top(path, cell)
    aliases = {}
    for instance in top.each_subcircuit():
        for pin in instance.circuit_ref().each_pin():
            net = instance.net_for_pin(pin.id())
            if net is not None and net.name:
                aliases[f"{instance.name}.{pin.name()}"] = net.name
    return aliases


def _is_below(circuit, top):
    for child in top.each_child():
        if child.name == circuit.name or _is_below(circuit, child):
            return True
    return False


class Extraction:
    """The extracted cell: the L2N object, its S/D diffusion layers, and the schematic's names for its nets and devices."""

    def __init__(self, gds, layout, cell, lvs, diffusion):
        self.gds = gds
        self.layout = layout
        self.cell = cell
        self.lvs = lvs
        self.diffusion = diffusion
        self.nets = {}
        self.devices = {}

    def diffusion_of(self, net):
        """The S/D diffusion of a layout net, NMOS and PMOS pieces merged, as a flat Region in dbu."""
        pieces = db.Region()
        for layer in self.diffusion:
            pieces += self.lvs.shapes_of_net(net, layer, True)
        return pieces


def seeds(region):
    """One point strictly inside each merged piece: the vertex mean of its largest convex part."""
    found = []
    for polygon in region.merged().each():
        parts = db.Region(polygon).decompose_convex_to_region()
        largest = max(parts.each(), key=lambda part: part.area())
        points = [(p.x, p.y) for p in largest.each_point_hull()]
        found.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return found


def _layer(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        index = layout.layer(*spec)
    return index


def extract(gds, topcell):
    """LayoutToNetlist on one cell of a GDS, flattened, with devices and connectivity as the kit's LVS."""
    layout, cell = read_cell(gds, topcell, DeckError)
    # chip extent, for pwell
    chip = layout.layer()
    cell.shapes(chip).insert(cell.bbox().enlarged(1000))

    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    lvs.threads = 1
    lvs.name = topcell

    def drawn(name, spec):
        return lvs.make_layer(_layer(layout, spec), name)

    # drawn layers
    activ = drawn("activ", LAYERS["Activ"])
    gatpoly = drawn("gatpoly", LAYERS["GatPoly"])
    cont = drawn("cont", LAYERS["Cont"])
    nsd = drawn("nsd", LAYERS["nSD"])
    psd = drawn("psd", LAYERS["pSD"])
    nwell = drawn("nwell", LAYERS["NWell"])
    thick = drawn("thickgateox", THICK_OXIDE)
    block = drawn("pwell_block", PWELL_BLOCK)
    area = lvs.make_layer(chip, "chip")
    metals = [drawn(name.lower(), (layer, 0)) for name, layer in METALS]
    vias = [drawn(name.lower(), (layer, 0)) for name, layer in VIAS]
    texts = [lvs.make_text_layer(_layer(layout, (layer, TEXT)), f"{name.lower()}_text") for name, layer in METALS]

    # derivations as in the kit's LVS
    nactiv = activ - (psd + nsd)
    pactiv = activ & psd
    pwell = area - block - nwell
    gate = gatpoly & activ
    ngate = (nactiv & gate) - thick - nwell - psd - nsd - block
    pgate = ((pactiv & gate) & nwell) - thick - nsd - block
    nsd_fet = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - gatpoly
    ptap = (pactiv & pwell) - gatpoly
    # butted taps join the S/D they touch through the silicide
    nsd_abutt = (nsd_fet.edges() & ptap.edges()).extended(1, 1, 1, 1, False)
    psd_abutt = (psd_fet.edges() & ntap.edges()).extended(1, 1, 1, 1, False)
    for region, name in ((pwell, "pwell"), (ngate, "ngate"), (pgate, "pgate"), (nsd_fet, "nsd_fet"),
                         (psd_fet, "psd_fet"), (ntap, "ntap"), (ptap, "ptap"), (nsd_abutt, "nsd_abutt"),
                         (psd_abutt, "psd_abutt")):
        lvs.register(region, name)

    # devices
    for model, sd, gates, well in (("sg13_lv_nmos", nsd_fet, ngate, pwell), ("sg13_lv_pmos", psd_fet, pgate, nwell)):
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": sd, "G": gates, "P": gatpoly, "W": well})

    # We connect each layer to itself first, because connect(a, b) does not join the shapes of one layer.
    conductors = [pwell, nwell, ntap, ptap, gatpoly, nsd_fet, psd_fet, cont, nsd_abutt, psd_abutt] + metals + vias
    for region in conductors:
        lvs.connect(region)
    lvs.connect(pwell, ptap)
    lvs.connect(nwell, ntap)
    for region in (ntap, ptap, gatpoly, nsd_fet, psd_fet, metals[0]):
        lvs.connect(region, cont)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        lvs.connect(lower, via)
        lvs.connect(via, upper)
    lvs.connect(nsd_fet, nsd_abutt)
    lvs.connect(nsd_abutt, ptap)
    lvs.connect(psd_fet, psd_abutt)
    lvs.connect(psd_abutt, ntap)
    for metal, text in zip(metals, texts):
        lvs.connect(metal, text)

    # netlist
    lvs.extract_netlist()
    extracted = lvs.netlist()
    extracted.combine_devices()
    extracted.make_top_level_pins()
    return Extraction(gds, layout, cell, lvs, (nsd_fet, psd_fet))


def cross_reference(extraction, schematic_path):
    """Pair every schematic net and device with its layout twin; DeckError names what stays unpaired."""
    top = extraction.cell.name
    lvs = extraction.lvs
    # Purging drops nets without devices, which the template deck still needs before this.
    lvs.netlist().purge()
    lvs.reference = read_schematic(schematic_path, top)
    lvs.compare(db.NetlistComparer())
    xref = lvs.xref()
    circuit = _top_pair(xref, top)

    # nets, then devices
    unpaired, ambiguous = [], []
    for pair in xref.each_net_pair(circuit):
        layout_net, schematic_net = pair.first(), pair.second()
        if schematic_net is None:
            continue
        if layout_net is None or pair.status() in _FAILED:
            unpaired.append(schematic_net.name or schematic_net.expanded_name())
            continue
        if pair.status() == db.NetlistCrossReference.MatchWithWarning:
            ambiguous.append(schematic_net.name)
        extraction.nets[schematic_net.name] = layout_net
    lone = [pair for pair in xref.each_device_pair(circuit)
            if pair.first() is None or pair.second() is None or pair.status() in _FAILED]
    if unpaired or lone:
        problems = _size_differences(lvs, top)
        if unpaired:
            problems.append(f"schematic nets without a layout net: {', '.join(sorted(unpaired))}")
        elif not problems:
            problems.append(f"devices without a twin: {', '.join(sorted(_device_text(pair) for pair in lone))}")
        raise DeckError(f"the cross-reference with {schematic_path} is incomplete; {'; '.join(problems)}")

    # We refuse pairs made by symmetry: the comparer guessed them, and later pairs inherit the guess.
    if ambiguous:
        raise DeckError(f"the cross-reference with {schematic_path} paired {', '.join(sorted(ambiguous))} "
                        f"by symmetry only; label the nets that tell the halves apart")
    for pair in xref.each_device_pair(circuit):
        extraction.devices[pair.second().name] = pair.first()
    for alias, net in port_aliases(schematic_path, top).items():
        if net in extraction.nets:
            extraction.nets.setdefault(alias, extraction.nets[net])
    return extraction


def _top_pair(xref, top):
    circuits = [pair for pair in xref.each_circuit_pair()
                if pair.first() is not None and pair.first().name == top]
    if not circuits or circuits[0].second() is None:
        raise DeckError(f"the schematic's {top} could not be paired with the layout's")
    return circuits[0]


def _where(device):
    spot = device.trans.disp
    return f"({spot.x:.3f}, {spot.y:.3f}) um"


def _size(device):
    return f"W {device.parameter('W'):.4g} L {device.parameter('L'):.4g} um"


def _device_text(pair):
    layout, schematic = pair.first(), pair.second()
    if layout is None:
        return f"{schematic.name} (schematic)"
    return f"{layout.expanded_name()} at {_where(layout)} (layout)"


def _size_differences(lvs, top):
    """Each device whose W or L alone keeps the cross-reference from completing, with both sizes.

    The comparer leaves a device of the wrong size unpaired, and its nets with it, so we
    compare once more with W and L ignored. Only where that pairs every net and device
    without a guess are the pairs of unequal size named."""
    for netlist in (lvs.netlist(), lvs.reference):
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = (db.EqualDeviceParameters.ignore(device_class.parameter_id("W"))
                                             + db.EqualDeviceParameters.ignore(device_class.parameter_id("L")))
    lvs.compare(db.NetlistComparer())
    xref = lvs.xref()
    circuit = _top_pair(xref, top)
    pairs = list(xref.each_net_pair(circuit)) + list(xref.each_device_pair(circuit))
    if any(pair.status() != db.NetlistCrossReference.Match for pair in pairs):
        return []
    found = []
    for pair in xref.each_device_pair(circuit):
        layout, schematic = pair.first(), pair.second()
        if any(abs(layout.parameter(name) - schematic.parameter(name)) > SIZE_TOLERANCE_UM for name in ("W", "L")):
            found.append(f"device {schematic.name} is {_size(layout)} in the layout at {_where(layout)} "
                         f"and {_size(schematic)} in the schematic")
    return sorted(found)
