from pathlib import Path

import pytest

DECK = Path("benches/wenergy.sp")
PORTS = {"sram8t": "BL BLB WL R W WB VDD VSS".split(), "sram6t": "BL BLB WL VDD VSS".split()}


def statements(text: str) -> list[list[str]]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split())
    return lines


def top_level(text: str) -> list[list[str]]:
    found, depth = [], 0
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            found.append(words)
    return found


def cell_lines(text: str) -> dict[str, set[str]]:
    """{node: cell ports it reaches} over every bitcell instance at the top level."""
    reached: dict[str, set[str]] = {}
    for words in top_level(text):
        if words[0][0].lower() == "x" and words[-1] in PORTS:
            for node, port in zip(words[1:-1], PORTS[words[-1]], strict=True):
                reached.setdefault(node.lower(), set()).add(port)
    return reached


def ideal_nodes(text: str) -> set[str]:
    return {words[1].lower() for words in top_level(text) if words[0][0].lower() == "v"}


def driven_by_ideal_source(text: str) -> list[str]:
    """Cell lines other than a supply or the ground that an ideal source drives directly."""
    reached, ideal = cell_lines(text), ideal_nodes(text)
    supplies = {node for node, ports in reached.items() if "VDD" in ports}
    return sorted(node for node, ports in reached.items()
                  if node in ideal and node not in supplies and node != "0" and ports - {"VDD", "VSS"})


def test_no_ideal_source_drives_a_cell_line():
    assert driven_by_ideal_source(DECK.read_text()) == []


def test_a_word_line_on_an_ideal_source_is_found():
    text = DECK.read_text() + "\nVbad wl8 0 {vdd}\n"
    assert driven_by_ideal_source(text) == ["wl8"]


def test_column_zero_carries_eight_rows_of_each_cell():
    reached: dict[tuple[str, str], int] = {}
    for words in top_level(DECK.read_text()):
        if words[0][0].lower() == "x" and words[-1] in PORTS:
            key = (words[-1], words[1].lower())
            reached[key] = reached.get(key, 0) + 1
    assert reached[("sram8t", "bl8")] == 8
    assert reached[("sram6t", "bl6")] == 8
    assert sum(count for (cell, _), count in reached.items() if cell == "sram8t") == 15


def test_the_selected_row_has_eight_cells_on_each_row_line():
    for node, count in (("wl8", 8), ("r8", 8), ("w8", 8), ("wb8", 8), ("wl6", 8)):
        cells = [words for words in top_level(DECK.read_text())
                 if words[0][0].lower() == "x" and words[-1] in PORTS and node in [w.lower() for w in words[1:-1]]]
        assert len(cells) == count, node


def test_no_multiplier_on_a_subcircuit():
    for words in statements(DECK.read_text()):
        if words[0][0].lower() == "x":
            assert not any(word.lower().startswith("m=") for word in words), words


@pytest.mark.parametrize("broken", ["", "* nothing\n"])
def test_a_deck_without_cells_reaches_no_line(broken):
    assert cell_lines(broken) == {}
