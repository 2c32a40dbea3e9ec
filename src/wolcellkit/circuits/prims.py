from __future__ import annotations

from collections.abc import Iterable

from wolcellkit.circuits.bitcell import _device
from wolcellkit.primitives import DEMOS, Demo, bulk, demo_devices


def table_module(name: str, ports: Iterable[str], rows: Iterable[tuple]):
    """An Hdl21 module of one instance a row (name, kind, drain, gate, source, w, l), bulk on the kind's rail."""
    import hdl21 as h

    cell = h.Module(name=name)
    for port in ports:
        cell.add(h.Port(name=port))

    def net(label: str):
        if not hasattr(cell, label):
            cell.add(h.Signal(name=label))
        return getattr(cell, label)

    for device, kind, drain, gate, source, w, l in rows:
        instance = _device(kind, w, l)(d=net(drain), g=net(gate), s=net(source), b=net(bulk(kind)))
        cell.add(instance, name=device)
    return cell


def module(demo: Demo):
    return table_module(demo.name, demo.ports, demo_devices(demo))


CELLS = {demo.name: (lambda demo=demo: module(demo)) for demo in DEMOS}
