"""The fo16 cells as Hdl21 modules on the sky130-hdl21 transistors, read back into cell descriptions for the netlister."""

from decimal import Decimal
from importlib.metadata import version

import hdl21 as h
import sky130_hdl21
from vlsirtools import SpiceType

from .cells import NDIODE, PDIODE, Cell, Device, Junction

TOOL = f"Hdl21 {version('hdl21')}"
PRIMITIVES = {module.name: module for module in sky130_hdl21.xtors.values()}


# sky130-hdl21 gives its diodes as D elements with the parameters area and pj, which the kit's
# subcircuits do not take, so the two junctions are declared here as the kit names them.
@h.paramclass
class JunctionParams:
    area = h.Param(dtype=h.Prefixed, desc="junction area in um2")
    perim = h.Param(dtype=h.Prefixed, desc="junction perimeter in um")


JUNCTIONS = {
    name: h.ExternalModule(domain="sky130", name=name, port_list=[h.Inout(name="a"), h.Inout(name="c")],
                           paramtype=JunctionParams, spicetype=SpiceType.SUBCKT)
    for name in (PDIODE, NDIODE)
}
PORT_KINDS = {"input": h.Input, "output": h.Output, "inout": h.Inout}
DIRECTIONS = {h.PortDir.INPUT: "input", h.PortDir.OUTPUT: "output", h.PortDir.INOUT: "inout"}
WRITTEN_PARAMS = ("w", "l")


def micrometres(value):
    return h.Prefixed.new(Decimal(str(value)))


def build(cell):
    module = h.Module(name=cell.name)
    for port in cell.ports:
        module.add(PORT_KINDS[cell.direction(port)](name=port))
    for net in cell.internal_nets:
        module.add(h.Signal(name=net))

    for device in cell.devices:
        if isinstance(device, Junction):
            primitive = JUNCTIONS[device.model]
            params = JunctionParams(area=micrometres(device.area), perim=micrometres(device.perimeter))
        else:
            primitive = PRIMITIVES[device.model]
            params = sky130_hdl21.MosParams(w=micrometres(device.width), l=micrometres(device.length))
        terminals = [port.name for port in primitive.port_list]
        connections = {terminal: getattr(module, net) for terminal, net in zip(terminals, device.terminals)}
        module.add(primitive(params)(**connections), name=device.name)

    h.elaborate(module)
    return module


def size(params, name):
    value = getattr(params, name)
    if not isinstance(value, h.Prefixed):
        raise ValueError(f"{name}={value} is not a number")
    return float(value.number * Decimal(10) ** value.prefix.value)


def describe(module):
    """Walk the module's ports and instances back into a Cell."""
    directions = {name: DIRECTIONS[port.direction] for name, port in module.ports.items()}
    devices = []
    for name, instance in module.instances.items():
        primitive, params = instance.of.module, instance.of.params

        # The netlister writes X lines and w and l only, so anything else would be lost
        if primitive.spicetype != SpiceType.SUBCKT:
            raise ValueError(f"{module.name}.{name}: {primitive.name} is not a subcircuit")
        nets = [instance.conns[port.name].name for port in primitive.port_list]
        if isinstance(params, JunctionParams):
            devices.append(Junction(name, primitive.name, *nets, area=size(params, "area"), perimeter=size(params, "perim")))
            continue
        defaults = type(params)()
        for param in type(params).__params__:
            if param not in WRITTEN_PARAMS and getattr(params, param) != getattr(defaults, param):
                raise ValueError(f"{module.name}.{name}: parameter {param} would not be written")

        devices.append(Device(name, primitive.name, *nets, width=size(params, "w"), length=size(params, "l")))

    return Cell(
        module.name,
        tuple(directions),
        inputs=tuple(port for port, direction in directions.items() if direction == "input"),
        outputs=tuple(port for port, direction in directions.items() if direction == "output"),
        devices=tuple(devices),
    )


def described(cells):
    return [describe(build(cell)) for cell in cells]
