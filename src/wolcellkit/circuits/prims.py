from __future__ import annotations

from wolcellkit.circuits.bitcell import _device
from wolcellkit.primitives import DEMOS, Demo, bulk, demo_devices


def module(demo: Demo):
    import hdl21 as h

    cell = h.Module(name=demo.name)
    for port in demo.ports:
        cell.add(h.Port(name=port))

    def net(name: str):
        if not hasattr(cell, name):
            cell.add(h.Signal(name=name))
        return getattr(cell, name)

    for name, kind, drain, gate, source, w, l in demo_devices(demo):
        instance = _device(kind, w, l)(d=net(drain), g=net(gate), s=net(source), b=net(bulk(kind)))
        cell.add(instance, name=name)
    return cell


CELLS = {demo.name: (lambda demo=demo: module(demo)) for demo in DEMOS}
