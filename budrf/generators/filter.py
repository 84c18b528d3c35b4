"""Filter schematic with Hdl21"""

import io
import re
import sys
from decimal import Decimal

import hdl21 as h
import ihp_hdl21

from budrf.netlist import DESIGN, PORTS, elements, write_from_design

# Ports of the project's own devices, in the order of their subcircuit lines
DEVICE_PORTS = {
    "inductor3": ("la", "lc", "lb", "sub"),
    "inductor2": ("la", "lb", "sub"),
}

PREFIXES = {"f": h.Prefix.FEMTO, "p": h.Prefix.PICO, "n": h.Prefix.NANO, "u": h.Prefix.MICRO, "m": h.Prefix.MILLI}
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def quantity(text):
    """A parameter value of budrf.netlist as an Hdl21 number."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise ValueError(f"parameter value {text!r} is not a number")
    number, prefix = match.groups()
    return h.Prefixed(number=Decimal(number), prefix=PREFIXES.get(prefix, h.Prefix.UNIT))


def device(model, names):
    """An external module for `model` with the parameters `names`, its parameter class and its port names.

    The kit's MIM comes from ihp-hdl21 with a parameter class of its own, because ihp-hdl21's class always
    writes m=1, which the plain writer does not, and both writers must give the same circuit.
    """
    fields = {name: h.Param(dtype=h.Scalar, desc=name) for name in names}
    params = h.paramclass(type(f"{model}_params", (), fields))
    if model == "cap_cmim":
        external = ihp_hdl21.cap_module(model, 2, params)
        return external, params, [port.name for port in external.port_list]
    ports = [h.Port(name=port) for port in DEVICE_PORTS[model]]
    return h.ExternalModule(name=model, port_list=ports, paramtype=params), params, DEVICE_PORTS[model]


def module_of(name, ports, found, device):
    """An Hdl21 module of the devices `found` (instance, nodes, model, parameters), each declared by device(model,
    names) as (external module, parameter class, port names)."""
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ports}
    devices = {}
    for instance, nodes, model, parameters in found:

        # Declare each device once
        if model not in devices:
            devices[model] = device(model, parameters)
        external, params, device_ports = devices[model]

        # Add the inner nodes
        for node in nodes:
            if node not in nets:
                nets[node] = module.add(h.Signal(name=node))

        # Drop the leading X of the instance, since the netlister writes its own x before every name.
        # Without that the line would read xXC2_IN, which ngspice and the kit's LVS take for another instance.
        values = params(**{key: value(text) for key, text in parameters.items()})
        connections = {port: nets[node] for port, node in zip(device_ports, nodes)}
        label = instance[1:] if instance[:1] in ("x", "X") else instance
        module.add(external(values)(**connections), name=label)
    return module


def value(text):
    """A whole number as itself, any other parameter as an Hdl21 number."""
    return int(text) if text.isdigit() else quantity(text)


def filter_module(design):
    """The filter of `design` as an Hdl21 module."""
    return module_of("filter", PORTS, elements(design), device)


def filter_hdl21(design, source=DESIGN):
    """The filter's schematic as ngspice text from Hdl21's netlister, under a title line."""
    text = io.StringIO()
    h.netlist(filter_module(design), dest=text, fmt="ngspice")
    title = f"* filter schematic, written by budrf.generators.filter with Hdl21 from {source}; do not edit\n"
    return title + text.getvalue()


def main(argv=None):
    return write_from_design("generators.filter", filter_hdl21, argv)


if __name__ == "__main__":
    sys.exit(main())
