"""Filter schematic with Hdl21"""

import sys

import hdl21 as h
import ihp_hdl21

from budrf.generators.modules import module_of, parameter_class, schematic_text
from budrf.netlist import DESIGN, PORTS, elements, write_from_design

# Ports of the project's own devices, in the order of their subcircuit lines
DEVICE_PORTS = {
    "inductor3": ("la", "lc", "lb", "sub"),
    "inductor2": ("la", "lb", "sub"),
}


def device(model, names):
    """An external module for `model` with the parameters `names`, its parameter class and its port names; the kit's
    MIM comes from ihp-hdl21."""
    params = parameter_class(model, names)
    if model == "cap_cmim":
        external = ihp_hdl21.cap_module(model, 2, params)
        return external, params, [port.name for port in external.port_list]
    ports = [h.Port(name=port) for port in DEVICE_PORTS[model]]
    return h.ExternalModule(name=model, port_list=ports, paramtype=params), params, DEVICE_PORTS[model]


def filter_module(design):
    """The filter of `design` as an Hdl21 module."""
    return module_of("filter", PORTS, elements(design), device)


def filter_hdl21(design, source=DESIGN):
    """The filter's schematic as ngspice text from Hdl21's netlister, under a title line."""
    return schematic_text(filter_module(design),
                          f"filter schematic, written by budrf.generators.filter with Hdl21 from {source}; do not edit")


def main(argv=None):
    return write_from_design("generators.filter", filter_hdl21, argv)


if __name__ == "__main__":
    sys.exit(main())
