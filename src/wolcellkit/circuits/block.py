"""Schematic of the 8x8 block: 64 sram8t cells, one word a row, with their periphery.

Instance rRcC is the cell of row R and column C. Flip-flops store SEL, WE and DIN on the rising edge
of CLK, and the row drivers, the control and the write drivers take only the stored values.
"""

from __future__ import annotations

from wolcellkit.circuits import bitcell, periphery
from wolcellkit.periphery import CELLS as TABLES

NAME = "sram8t_array8x8"
ROWS = COLUMNS = 8
PHASES = ("PCB", "WEN", "PWB", "PW", "PWL", "PR", "SAE")


def ports(rows: int = ROWS, cols: int = COLUMNS) -> tuple[str, ...]:
    return ("CLK", "WE", *(f"SEL{row}" for row in range(rows)), *(f"DIN{column}" for column in range(cols)),
            *(f"DOUT{column}" for column in range(cols)), "VDD", "VSS")


def sram8t_array8x8(rows: int = ROWS, cols: int = COLUMNS):
    import hdl21 as h

    module = h.Module(name=NAME)
    for port in ports(rows, cols):
        module.add(h.Port(name=port))

    def net(name: str):
        if not hasattr(module, name):
            module.add(h.Signal(name=name))
        return getattr(module, name)

    cell = bitcell.sram8t()
    dff, control, rowdrv, precharge, wdriver, readout = (
        periphery.module(TABLES[name]) for name in
        ("sram_dff", "sram_control", "sram_rowdrv", "sram_precharge", "sram_wdriver", "sram_readout"))
    supplies = dict(VDD=module.VDD, VSS=module.VSS)

    # input flip-flops, every one on CLK
    for row in range(rows):
        module.add(dff()(D=net(f"SEL{row}"), CLK=module.CLK, Q=net(f"select{row}"), QB=net(f"select_b{row}"),
                         **supplies), name=f"dff_sel{row}")
    module.add(dff()(D=module.WE, CLK=module.CLK, Q=net("write_enable"), QB=net("write_enable_b"), **supplies),
               name="dff_we")
    for column in range(cols):
        module.add(dff()(D=net(f"DIN{column}"), CLK=module.CLK, Q=net(f"data{column}"), QB=net(f"data_b{column}"),
                         **supplies), name=f"dff_din{column}")

    # control, its phases shared by every row and column
    module.add(control()(CLK=module.CLK, WE=net("write_enable"), **{phase: net(phase) for phase in PHASES},
                         **supplies), name="control")

    # row drivers
    for row in range(rows):
        module.add(rowdrv()(SEL=net(f"select{row}"), PWB=net("PWB"), PW=net("PW"), PWL=net("PWL"), PR=net("PR"),
                            W=net(f"W{row}"), WB=net(f"WB{row}"), WL=net(f"WL{row}"), R=net(f"R{row}"),
                            **supplies), name=f"rowdrv{row}")

    # column cells
    for column in range(cols):
        bl, blb = net(f"BL{column}"), net(f"BLB{column}")
        module.add(precharge()(BL=bl, BLB=blb, PCB=net("PCB"), VDD=module.VDD), name=f"precharge{column}")
        module.add(wdriver()(BL=bl, BLB=blb, D=net(f"data{column}"), DB=net(f"data_b{column}"), WEN=net("WEN"),
                             VSS=module.VSS), name=f"wdriver{column}")
        module.add(readout()(BLB=blb, SAE=net("SAE"), DOUT=net(f"DOUT{column}"), **supplies),
                   name=f"readout{column}")

    # cells, one instance each and never m=
    for row in range(rows):
        for column in range(cols):
            module.add(cell()(BL=net(f"BL{column}"), BLB=net(f"BLB{column}"), WL=net(f"WL{row}"), R=net(f"R{row}"),
                              W=net(f"W{row}"), WB=net(f"WB{row}"), **supplies), name=f"r{row}c{column}")
    return module


CELLS = {NAME: sram8t_array8x8}
