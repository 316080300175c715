"""LayoutToNetlist extraction of one cell as the kit's LVS derives it, and its names from the schematic."""

import klayout.db as db

from epiguard.kit import LAYERS, METALS, TEXT, VIAS
from epiguard.gdsio import read_cell

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# layers the kit's LVS excludes devices under, besides nSD
THICK_OXIDE = (44, 0)
PWELL_BLOCK = (46, 21)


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


def read_schematic(path, cell):
    """The schematic as KLayout's SPICE reader names it (upper case, no X or element letter), flattened to `cell`."""
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Schematic()))
    except RuntimeError as err:
        raise DeckError(f"cannot read schematic {path}: {str(err).splitlines()[0]}") from None
    top = netlist.circuit_by_name(cell.upper())
    if top is None:
        raise DeckError(f"schematic {path} has no subcircuit {cell}")
    for circuit in list(netlist.each_circuit()):
        if circuit.name != top.name and not _is_below(circuit, top):
            netlist.remove(circuit)
    netlist.flatten()
    netlist.combine_devices()
    return netlist


def _is_below(circuit, top):
    for child in top.each_child():
        if child.name == circuit.name or _is_below(circuit, child):
            return True
    return False


class Extraction:
    """The extracted cell: the L2N object, its S/D diffusion layers, and the schematic's names for its nets and devices."""

    def __init__(self, layout, cell, lvs, diffusion):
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


def _layer(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        index = layout.layer(*spec)
    return index


def extract(gds, topcell):
    """LayoutToNetlist on one cell of a GDS, flattened, with devices and connectivity as the kit's LVS."""
    layout, cell = read_cell(gds, topcell, DeckError)
    chip = layout.layer()
    cell.shapes(chip).insert(cell.bbox().enlarged(1000))

    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    lvs.threads = 1
    lvs.name = topcell

    def drawn(name, spec):
        return lvs.make_layer(_layer(layout, spec), name)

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

    # derivations, after the kit's general and MOS derivations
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

    # connectivity; Python's connect(a, b) does not join the shapes of one layer, so each is declared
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
    lvs.extract_netlist()
    extracted = lvs.netlist()
    extracted.combine_devices()
    extracted.make_top_level_pins()
    extracted.purge()
    return Extraction(layout, cell, lvs, (nsd_fet, psd_fet))


def cross_reference(extraction, schematic_path):
    """Pair every schematic net and device with its layout twin; DeckError names what stays unpaired."""
    top = extraction.cell.name
    lvs = extraction.lvs
    lvs.reference = read_schematic(schematic_path, top)
    lvs.compare(db.NetlistComparer())
    xref = lvs.xref()

    circuits = [pair for pair in xref.each_circuit_pair()
                if pair.first() is not None and pair.first().name == top]
    if not circuits or circuits[0].second() is None:
        raise DeckError(f"the schematic's {top} could not be paired with the layout's")
    circuit = circuits[0]

    unpaired, ambiguous = [], []
    for pair in xref.each_net_pair(circuit):
        layout_net, schematic_net = pair.first(), pair.second()
        if schematic_net is None:
            continue
        if layout_net is None or pair.status() in (db.NetlistCrossReference.NoMatch,
                                                    db.NetlistCrossReference.Mismatch):
            unpaired.append(schematic_net.name or schematic_net.expanded_name())
            continue
        if pair.status() == db.NetlistCrossReference.MatchWithWarning:
            ambiguous.append(schematic_net.name)
        extraction.nets[schematic_net.name] = layout_net
    if unpaired:
        raise DeckError(f"the cross-reference with {schematic_path} is incomplete; "
                        f"schematic nets without a layout net: {', '.join(sorted(unpaired))}")
    # A symmetric layout is paired by a guess, and nets paired after the guess inherit it.
    if ambiguous:
        raise DeckError(f"the cross-reference with {schematic_path} paired {', '.join(sorted(ambiguous))} "
                        f"by symmetry only; label the nets that tell the halves apart")
    for pair in xref.each_device_pair(circuit):
        if pair.first() is not None and pair.second() is not None:
            extraction.devices[pair.second().name] = pair.first()
    return extraction
