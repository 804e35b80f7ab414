from dataclasses import dataclass, field


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str               # input, output, inout
    use: str = "signal"          # signal, power, ground


@dataclass(frozen=True)
class Kit:
    cell: str                    # counterpart in sky130_fd_sc_hd, compared in the kit bench
    pins: dict                   # our signal pin to the kit's
    short: str                   # prefix of the kit bench's figures


@dataclass(frozen=True)
class Cell:
    name: str
    role: str
    pins: tuple
    functions: dict = field(default_factory=dict)
    kind: str = "logic"          # logic, physical, block
    source: str = "lclayout"     # lclayout, drawn, generated
    sites: int = 0               # width of a drawn cell in sites
    drawer: str = None           # function of wirecode/layout.py that draws a physical cell
    lef_class: str = "CORE"      # CORE, CORE WELLTAP, CORE SPACER
    latch: dict = None           # enable, data_in, preset and clear over the inputs; the storage net
                                 # whose level, or inverse (!), IQ is; open_setup where the data must
                                 # settle before the enable opens; constraint_points 2 for 2x2 tables
    complements: dict = None     # input driven as the inverse of another (legal = "Z ^ ZN")
    rules: tuple = ()            # design rules the cell must keep once it is built
    kit: Kit = None
    built: bool = False

    @property
    def signal_pins(self):
        return [p for p in self.pins if p.use == "signal"]

    @property
    def inputs(self):
        return [p.name for p in self.signal_pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p.name for p in self.signal_pins if p.direction == "output"]

    @property
    def port_order(self):
        return [p.name for p in self.pins]


RAILS = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


def _pins(inputs, outputs, inouts=()):
    return tuple([Pin(n, "input") for n in inputs.split()]
                 + [Pin(n, "inout") for n in inouts]
                 + [Pin(n, "output") for n in outputs.split()]) + RAILS


# CATALOGUE
CELLS = [
    Cell("wc_inv_1", "inverter", _pins("A", "Y"), {"Y": "!A"}, built=True,
         kit=Kit("sky130_fd_sc_hd__inv_1", {"A": "A", "Y": "Y"}, "inv")),
    Cell("wc_buf_1", "buffer", _pins("A", "X"), {"X": "A"}),
    Cell("wc_buf_4", "buffer", _pins("A", "X"), {"X": "A"}),
    Cell("wc_dlat_1", "transparent latch bit", _pins("D G", "Q"),
         {"Q": "IQ"}, latch={"enable": "G", "data_in": "D", "storage": "!M"}, source="drawn", built=True,
         kit=Kit("sky130_fd_sc_hd__dlxtp_1", {"D": "D", "G": "GATE", "Q": "Q"}, "dlat")),
    Cell("wc_dlatr_1", "latch bit with clear", _pins("D G RN", "Q"),
         {"Q": "IQ"}, latch={"enable": "G", "data_in": "D", "clear": "!RN"}),
    Cell("wc_pre_1", "pre-encoder", _pins("A B C G RN", "Z ZN GE"),
         {"Z": "IQ", "ZN": "!IQ", "GE": "G&!((A&B&C)|(!A&!B&!C))&RN"},
         latch={"enable": "G", "data_in": "(A&B&C)|(!A&!B&!C)", "preset": "(A&B&C)|(!A&!B&!C)|!RN",
                "storage": "!ZI", "open_setup": True, "constraint_points": 2}, source="drawn", sites=26, built=True,
         rules=("The least G-high time in the datasheet runs from G rising at the row's pin to the last "
                "valid PP, at a stated PP load, from both Z levels, so it includes G to Z (S1).",
                "GE is taken from EQ, not from ZN, so that a waking row opens its latches as Z falls (V2).")),
    Cell("wc_genc_1", "gated encoder", _pins("A B C Z ZN", "NEG OT OTN COR"),
         {"NEG": "A", "OT": "B^C", "OT.three_state": "Z", "OTN": "!(B^C)", "OTN.three_state": "Z",
          "COR": "A&!Z"},
         complements={"ZN": "Z"}, source="drawn", built=True,
         rules=("OT and OTN float while Z = 1, so in the row they may reach only transmission-gate "
                "terminals, selects and pull-downs (R3).",)),
    Cell("wc_gdec_1", "gated decoder, one bit",
         _pins("X NXP NEG OT OTN Z ZN", "NX PP", ("VVDD", "VVSS")),
         {"NX": "NEG^X", "NX.three_state": "Z", "PP": "!Z&(OT?NX:NXP)"}, complements={"ZN": "Z", "OTN": "OT"},
         source="drawn", sites=13,
         rules=("Characterised and signed off in a fixture whose wc_gsw_1 also carries four more XORs with "
                "their loads, switching the same way as the cell under test (S2).",
                "PP has no two-inverter buffer (E1). It is either restored by a stage of its own or left "
                "unbuffered with the stated PP load in NXP's capacitance, and has a max_capacitance either "
                "way, so that STA is never optimistic on a 2X path (V1).",
                "OT and OTN come from wc_genc_1 and reach only transmission-gate selects (R3).",
                "The least G-high time in the datasheet includes G to Z (S1).")),
    Cell("wc_gsw_1", "header/footer pair of a group", _pins("Z ZN", "", ("VVDD", "VVSS")),
         {"VVDD": "1", "VVDD.three_state": "Z", "VVSS": "0", "VVSS.three_state": "!ZN"},
         complements={"ZN": "Z"}, source="drawn", sites=17, built=True,
         rules=("The least G-high time in the datasheet includes G to Z (S1).",)),
    Cell("wc_cdec_1", "compact decoder, XOR only", _pins("X NEG", "NX", ("VVDD", "VVSS")),
         {"NX": "NEG^X"}),
    Cell("wc_nenc_1", "neg/two/one-nf encoder (baseline)", _pins("A B C", "NEG ONEN TWON COR"),
         {"NEG": "A", "ONEN": "!(B^C)", "TWON": "!((A^B)&!(B^C))", "COR": "A&!(B&C)"}),
    Cell("wc_ndec_1", "OAI decoder (baseline)", _pins("X NEG ONEN TWON XNP", "XN PP"),
         {"XN": "!(NEG^X)", "PP": "!((ONEN|XN)&(TWON|XNP))"}),
    Cell("wc_conb_1", "tie", _pins("", "HI LO"), {"HI": "1", "LO": "0"}),
    Cell("wc_tap_1", "well tap", RAILS, kind="physical", source="drawn", sites=3, built=True,
         drawer="draw_tap", lef_class="CORE WELLTAP"),
    Cell("wc_fill_1", "fill, one site", RAILS, kind="physical", source="drawn", sites=1, built=True,
         drawer="draw_fill", lef_class="CORE SPACER"),
]

BLOCKS = [
    Cell("wc_pprow8", "gated 8-bit partial-product row beside its ungated baseline", (),
         kind="block", source="generated",
         rules=("golden runs at the least G-high time that the datasheets print (S1).",
                "The energy bench binds the gated-to-baseline energy per multiply below 1.00 at the 25% "
                "share of 0X triplets, and the kit bench binds energy per transition below the kit "
                "counterpart of each compared cell (S4).")),
]

BY_NAME = {c.name: c for c in CELLS + BLOCKS}


class CatalogueError(Exception):
    pass


def cell(name):
    try:
        return BY_NAME[name]
    except KeyError:
        raise CatalogueError(f"cell '{name}' is not in wirecode/cells.py") from None


def built(kind=None):
    return [c for c in CELLS if c.built and (kind is None or c.kind == kind)]

