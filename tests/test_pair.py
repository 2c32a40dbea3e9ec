import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout.draw import Canvas, nm
from wolcellkit.layout.pair import cc_pair, centroid_offset, centroids, channels
from wolcellkit.primitives import Pair

ONE_DBU = kit.DBU_UM


def drawn(units: int, w: float = 0.5, l: float = 0.13, dummies: int = 1):
    cv = Canvas("pair")
    shape = cc_pair(cv, w, l, units, dummies)
    return cv, shape


def routes(cv: Canvas, shape) -> tuple[dict[str, list[int]], dict[str, int]]:
    """Drawn Metal2 stub lengths and Metal3 bus lengths by net, in database units. A stub takes the
    net of the bus its Via2 lands on."""
    boxes = {net: db.Box(*(nm(value) for value in box)) for net, box in shape.buses.items()}
    buses = {}
    for polygon in cv.region("Metal3.drawing").merged().each():
        net = [name for name, box in boxes.items() if polygon.bbox().contains(box.center())]
        assert len(net) == 1, f"Metal3 shape {polygon} is on no single bus"
        buses[net[0]] = polygon.bbox().width()
    vias = cv.region("Via2.drawing")
    stubs: dict[str, list[int]] = {}
    for polygon in cv.region("Metal2.drawing").merged().each():
        landed = vias & db.Region(polygon)
        assert landed.count() == 1, f"Metal2 shape {polygon} holds {landed.count()} Via2"
        centre = landed.bbox().center()
        net = [name for name, box in boxes.items() if box.contains(centre)]
        assert len(net) == 1, f"Via2 at {centre} lands on no single bus"
        stubs.setdefault(net[0], []).append(polygon.bbox().height())
    return stubs, buses


def move(found, net: str, offset: float, pick: int = 0):
    """found with the pick-th channel of net moved by offset."""
    moved = list(found)
    index = [k for k, (_, name) in enumerate(moved) if name == net][pick]
    x, name = moved[index]
    moved[index] = (x + offset, name)
    return moved


# centroids from the drawn gates

@pytest.mark.parametrize("units", [2, 4, 6])
def test_centroids_of_a_and_b_coincide(units):
    cv, shape = drawn(units)
    found = channels(cv, shape)
    assert centroid_offset(found) <= ONE_DBU
    middles = centroids(found)
    assert [net for _, net in found].count("GA") == 2 * units
    assert [net for _, net in found].count("GB") == 2 * units
    assert abs(middles["GA"] - middles["S"]) <= ONE_DBU


# a moved channel is caught

MOVES = (0.57, 0.005)


@pytest.mark.parametrize("net", ["GA", "GB"])
@pytest.mark.parametrize("offset", MOVES)
def test_one_moved_channel_shifts_its_centroid(net, offset):
    cv, shape = drawn(2)
    found = channels(cv, shape)
    each = [name for _, name in found].count(net)
    assert centroid_offset(move(found, net, offset)) == pytest.approx(offset / each, abs=1e-9)


@pytest.mark.parametrize("first, second", [MOVES, MOVES[::-1]])
def test_unequal_moves_of_a_and_b_do_not_cancel(first, second):
    cv, shape = drawn(4)
    found = channels(cv, shape)
    each = [name for _, name in found].count("GA")
    moved = move(move(found, "GA", first, pick=1), "GB", second, pick=2)
    offset = centroid_offset(moved)
    assert offset > ONE_DBU
    assert offset == pytest.approx(abs(first - second) / each, abs=1e-9)


# fingers and order

@pytest.mark.parametrize("units, dummies", [(2, 1), (4, 1), (4, 2)])
def test_finger_count(units, dummies):
    cv, shape = drawn(units, dummies=dummies)
    found = channels(cv, shape)
    assert len(found) == 4 * units + 2 * dummies
    assert [net for _, net in found].count("S") == 2 * dummies


@pytest.mark.parametrize("units, order", [(2, "ABBA"), (4, "ABBABAAB")])
def test_unit_order(units, order):
    assert Pair(0.5, 0.13, units).order() == order
    cv, shape = drawn(units)
    real = [net for _, net in channels(cv, shape) if net != "S"]
    assert "".join(net[1] for net in real[::2]) == order
    assert real[::2] == real[1::2]


# equal routing

@pytest.mark.parametrize("units", [2, 4])
def test_a_and_b_routing_lengths_match(units):
    cv, shape = drawn(units)
    stubs, buses = routes(cv, shape)
    for a, b in (("GA", "GB"), ("DA", "DB")):
        assert len(stubs[a]) == len(stubs[b]) == units
        assert sorted(stubs[a]) == sorted(stubs[b])
        assert len(set(stubs[a])) == 1
        assert buses[a] == buses[b]
        assert shape.buses[a][0] == shape.buses[b][0] and shape.buses[a][2] == shape.buses[b][2]


# refusals

@pytest.mark.parametrize("w, l, units, message", [
    (0.5, 0.13, 3, "must be even"),
    (0.5, 0.13, 0, "at least 2"),
    (0.502, 0.13, 2, "off the"),
    (0.1, 0.13, 2, "under the kit's minimum"),
    (0.5, 0.135, 2, "0.01 um steps"),
])
def test_bad_pair_is_refused(w, l, units, message):
    with pytest.raises(ValueError, match=message):
        cc_pair(Canvas("pair"), w, l, units)


def test_missing_device_fails():
    cv, shape = drawn(2)
    found = [(x, net) for x, net in channels(cv, shape) if net != "GB"]
    with pytest.raises(ValueError, match="no channel of GB"):
        centroid_offset(found)
    with pytest.raises(ValueError, match="no channel of GA GB"):
        centroid_offset([])


def test_stray_channel_fails():
    cv, shape = drawn(2)
    left, bottom, _, top = shape.row.active
    cv.box("GatPoly.drawing", left + 0.02, bottom - 0.2, left + 0.15, top + 0.2)
    with pytest.raises(ValueError, match="under no gate"):
        channels(cv, shape)
