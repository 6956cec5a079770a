"""Schematics of the fo16 cells, read by both netlisters."""

from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PDIODE = "sky130_fd_pr__diode_pd2nw_05v5"
NDIODE = "sky130_fd_pr__diode_pw2nd_05v5"
LENGTH = 0.15


@dataclass(frozen=True)
class Device:
    """One finger of a kit transistor, sized in um."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float = LENGTH

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Junction:
    """One kit diode, its anode first as in the kit's subcircuit, with area in um2 and perimeter in um."""

    name: str
    model: str
    anode: str
    cathode: str
    area: float
    perimeter: float

    @property
    def terminals(self):
        return (self.anode, self.cathode)


@dataclass(frozen=True)
class Cell:
    """Ports in subcircuit order. A port that is neither an input nor an output is bidirectional."""

    name: str
    ports: tuple
    inputs: tuple = ()
    outputs: tuple = ()
    devices: tuple = ()
    functions: tuple = ()  # (output, Liberty function)
    three_state: tuple = ()  # (output, Liberty expression that is true while it floats)

    def direction(self, port):
        if port in self.inputs:
            return "input"
        if port in self.outputs:
            return "output"
        return "inout"

    @property
    def internal_nets(self):
        nets = []
        for device in self.devices:
            for net in device.terminals:
                if net not in self.ports and net not in nets:
                    nets.append(net)
        return tuple(nets)


def fingers(prefix, model, count, drain, gate, source, bulk, width):
    return tuple(Device(f"{prefix}{index}", model, drain, gate, source, bulk, width) for index in range(count))


def cell(name, ports, inputs="", outputs="", devices=(), functions=None, three_state=None):
    return Cell(name, tuple(ports.split()), tuple(inputs.split()), tuple(outputs.split()), tuple(devices),
                tuple((functions or {}).items()), tuple((three_state or {}).items()))


CELLS = (
    cell(
        "fo16_inv_4",
        "A VGND VNB VPB VPWR Y",
        inputs="A",
        outputs="Y",
        functions={"Y": "!A"},
        devices=(
            *fingers("N", NFET, 2, "Y", "A", "VGND", "VNB", 1.30),
            *fingers("P", PFET, 2, "Y", "A", "VPWR", "VPB", 2.00),
        ),
    ),
    # One finger into mid, four fingers out
    cell(
        "fo16_buf_8",
        "A VGND VNB VPB VPWR X",
        inputs="A",
        outputs="X",
        functions={"X": "A"},
        devices=(
            Device("NM", NFET, "mid", "A", "VGND", "VNB", 1.28),
            Device("PM", PFET, "mid", "A", "VPWR", "VPB", 1.95),
            *fingers("NX", NFET, 4, "X", "mid", "VGND", "VNB", 1.28),
            *fingers("PX", PFET, 4, "X", "mid", "VPWR", "VPB", 1.95),
        ),
    ),
    # Two fingers into mid, eight fingers out
    cell(
        "fo16_buf_16",
        "A VGND VNB VPB VPWR X",
        inputs="A",
        outputs="X",
        functions={"X": "A"},
        devices=(
            *fingers("NM", NFET, 2, "mid", "A", "VGND", "VNB", 1.30),
            *fingers("PM", PFET, 2, "mid", "A", "VPWR", "VPB", 2.00),
            *fingers("NX", NFET, 8, "X", "mid", "VGND", "VNB", 1.30),
            *fingers("PX", PFET, 8, "X", "mid", "VPWR", "VPB", 2.00),
        ),
    ),
    # A NAND drives the output pfet and a NOR the output nfet, so neither output device is stacked
    cell(
        "fo16_ebufn_8",
        "A TE_B VGND VNB VPB VPWR Z",
        inputs="A TE_B",
        outputs="Z",
        functions={"Z": "A"},
        three_state={"Z": "TE_B"},
        devices=(
            *fingers("PZ", PFET, 2, "Z", "pg", "VPWR", "VPB", 2.00),
            *fingers("NZ", NFET, 2, "Z", "ng", "VGND", "VNB", 1.10),
            Device("PTE", PFET, "TE", "TE_B", "VPWR", "VPB", 2.00),
            Device("NTE", NFET, "TE", "TE_B", "VGND", "VNB", 0.65),
            Device("PNOR0", PFET, "nor_p", "TE_B", "VPWR", "VPB", 2.00),
            Device("PNOR1", PFET, "ng", "A", "nor_p", "VPB", 2.00),
            Device("NNOR0", NFET, "ng", "TE_B", "VGND", "VNB", 0.65),
            Device("NNOR1", NFET, "ng", "A", "VGND", "VNB", 0.65),
            Device("PNAND0", PFET, "pg", "A", "VPWR", "VPB", 1.00),
            Device("PNAND1", PFET, "pg", "TE", "VPWR", "VPB", 1.00),
            Device("NNAND0", NFET, "nand_n", "TE", "VGND", "VNB", 0.75),
            Device("NNAND1", NFET, "pg", "A", "nand_n", "VNB", 0.75),
        ),
    ),
    # Schmitt trigger into Y, then an inverter. The feedback devices are two fingers in series.
    cell(
        "fo16_schmitt_2",
        "A VGND VNB VPB VPWR X",
        inputs="A",
        outputs="X",
        functions={"X": "A"},
        devices=(
            Device("NFB0", NFET, "VPWR", "Y", "nfb", "VNB", 0.65),
            Device("NFB1", NFET, "nfb", "Y", "n1", "VNB", 0.65),
            *fingers("NA", NFET, 2, "n1", "A", "VGND", "VNB", 0.65),
            Device("NY", NFET, "Y", "A", "n1", "VNB", 0.65),
            Device("PY", PFET, "Y", "A", "p1", "VPB", 1.00),
            *fingers("PA", PFET, 2, "p1", "A", "VPWR", "VPB", 1.00),
            Device("PFB0", PFET, "p1", "Y", "pfb", "VPB", 1.00),
            Device("PFB1", PFET, "pfb", "Y", "VGND", "VPB", 1.00),
            *fingers("NX", NFET, 2, "X", "Y", "VGND", "VNB", 0.65),
            *fingers("PX", PFET, 2, "X", "Y", "VPWR", "VPB", 1.00),
        ),
    ),
    # HI drives the nfet gate and LO the pfet gate, so neither output ties a gate to a rail
    cell(
        "fo16_tie_1",
        "HI LO VGND VNB VPB VPWR",
        outputs="HI LO",
        functions={"HI": "1", "LO": "0"},
        devices=(
            Device("P0", PFET, "HI", "LO", "VPWR", "VPB", 1.00),
            Device("N0", NFET, "LO", "HI", "VGND", "VNB", 0.65),
        ),
    ),
    # Wells are tied to the rails in the layout only
    cell("fo16_tap_1", "VGND VPWR"),
    # Two junctions of 1.57 by 1.275 um
    cell(
        "fo16_esddiode_2",
        "DIODE VGND VNB VPB VPWR",
        inputs="DIODE",
        devices=(
            Junction("DP", PDIODE, "DIODE", "VPB", 2.00175, 5.69),
            Junction("DN", NDIODE, "VNB", "DIODE", 2.00175, 5.69),
        ),
    ),
    cell("fo16_fill_1", "VGND VNB VPB VPWR"),
    cell("fo16_fill_4", "VGND VNB VPB VPWR"),
)

BY_NAME = {item.name: item for item in CELLS}
