"""Hdl21 modules from element lists"""

import io
import re
from decimal import Decimal

import hdl21 as h

PREFIXES = {"f": h.Prefix.FEMTO, "p": h.Prefix.PICO, "n": h.Prefix.NANO, "u": h.Prefix.MICRO, "m": h.Prefix.MILLI}
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def quantity(text):
    """A parameter value of the plain writers as an Hdl21 number."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise ValueError(f"parameter value {text!r} is not a number")
    number, prefix = match.groups()
    return h.Prefixed(number=Decimal(number), prefix=PREFIXES.get(prefix, h.Prefix.UNIT))


def value(text):
    """A whole number as itself, any other parameter as an Hdl21 number."""
    return int(text) if text.isdigit() else quantity(text)


# Give each kit device a parameter class of its own, because ihp-hdl21's classes always write m=1, which the plain
# writers do not, and both writers must give the same circuit
def parameter_class(model, names):
    fields = {name: h.Param(dtype=h.Scalar, desc=name) for name in names}
    return h.paramclass(type(f"{model}_params", (), fields))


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


def schematic_text(module, title):
    """The module as ngspice text from Hdl21's netlister, under the comment line `title`."""
    text = io.StringIO()
    h.netlist(module, dest=text, fmt="ngspice")
    return f"* {title}\n" + text.getvalue()
