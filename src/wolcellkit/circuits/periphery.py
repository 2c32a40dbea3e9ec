from __future__ import annotations

from wolcellkit.circuits.bitcell import _device
from wolcellkit.periphery import CELLS as TABLES, Cell, bulk_of


def module(cell: Cell):
    import hdl21 as h

    found = h.Module(name=cell.name)
    for port in cell.ports:
        found.add(h.Port(name=port))

    def net(name: str):
        if not hasattr(found, name):
            found.add(h.Signal(name=name))
        return getattr(found, name)

    # one instance a finger, never m=
    for device in cell.devices:
        for finger in range(device.fingers):
            name = device.name if device.fingers == 1 else f"{device.name}_{finger}"
            instance = _device(device.kind, device.w, device.l)(
                d=net(device.drain), g=net(device.gate), s=net(device.source), b=net(bulk_of(device.kind)))
            found.add(instance, name=name)
    return found


CELLS = {name: (lambda cell=cell: module(cell)) for name, cell in TABLES.items()}
