"""Driver schematic with Hdl21"""

import sys

import ihp_hdl21

from budrf.driver_netlist import DESIGN, PORTS, elements, read_design
from budrf.generators.modules import module_of, parameter_class, schematic_text
from budrf.netlist import write_from_design


def device(model, names):
    """The ihp-hdl21 module of `model` with the parameters `names`, its parameter class and its port names."""
    params = parameter_class(model, names)
    if model == "npn13G2":
        external = ihp_hdl21.pdk_data.hbt_module(model, params, 4)
    elif model == "rppd":
        external = ihp_hdl21.pdk_data.res_module(model, 3, params)
    elif model == "cap_cmim":
        external = ihp_hdl21.cap_module(model, 2, params)
    else:
        raise ValueError(f"the driver holds no device {model}")
    return external, params, [port.name for port in external.port_list]


def driver_module(design):
    """The driver of `design` as an Hdl21 module."""
    return module_of("driver", PORTS, elements(design), device)


def driver_hdl21(design, source=DESIGN):
    """The driver's schematic as ngspice text from Hdl21's netlister, under a title line."""
    return schematic_text(driver_module(design),
                          f"driver schematic, written by budrf.generators.driver with Hdl21 from {source}; do not edit")


def main(argv=None):
    return write_from_design("generators.driver", driver_hdl21, argv, reader=read_design, design=DESIGN)


if __name__ == "__main__":
    sys.exit(main())
