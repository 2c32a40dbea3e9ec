"""The 6T reference cell and the 8T feedback-cut cell as Hdl21 modules.

The modules are built from the tables of wolcellkit.devices and the sizes of wolcellkit.sizing.
"""

from __future__ import annotations

from decimal import Decimal

from wolcellkit.devices import SRAM6T_DEVICES, SRAM8T_DEVICES
from wolcellkit.sizing import SRAM6T, SRAM8T, Sram6tSizing, Sram8tSizing


def _um(value: float):
    from hdl21.prefix import µ

    return Decimal(f"{value:.3f}") * µ


def _device(kind: str, w: float, l: float):
    import ihp_hdl21.primitives.primitives as ihp

    return (ihp.LV_PMOS if kind == "pmos" else ihp.LV_NMOS)(w=_um(w), l=_um(l))


def _connect(module, devices, widths, l):
    import hdl21 as h

    for name, kind, drain, gate, source in devices:
        net = {n: getattr(module, n) if hasattr(module, n) else None for n in (drain, gate, source)}
        for n, signal in net.items():
            if signal is None:
                module.add(h.Signal(name=n))
        bulk = module.VDD if kind == "pmos" else module.VSS
        instance = _device(kind, widths[name], l)(
            d=getattr(module, drain), g=getattr(module, gate), s=getattr(module, source), b=bulk)
        module.add(instance, name=name)
    return module


def sram6t(sizing: Sram6tSizing = SRAM6T):
    import hdl21 as h

    @h.module
    class sram6t:
        BL, BLB, WL, VDD, VSS = h.Ports(5)

    return _connect(sram6t, SRAM6T_DEVICES, sizing.widths(), sizing.l)


def sram8t(sizing: Sram8tSizing = SRAM8T):
    import hdl21 as h

    @h.module
    class sram8t:
        BL, BLB, WL, R, W, WB, VDD, VSS = h.Ports(8)

    return _connect(sram8t, SRAM8T_DEVICES, sizing.widths(), sizing.l)
