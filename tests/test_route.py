# ----------------------------------------------------------------------------
# test_route.py    grid router on small hand-made cells
# ----------------------------------------------------------------------------

import pytest

from layout import route
from layout.place import LayoutError

RULES = route.Rules(m1_width=160, m1_space=180, m1_wide_space=220, m1_wide=300,
                    m2_width=200, m2_space=210, via_size=190, via_pad=290, via_pad_m1=300,
                    poly_space=180, cont_space=180, side_m1=90, side_m2=105, pin_width=220)
WIDTH, HEIGHT = 2400, 5040


def router(metal2=False, walls=(), width=WIDTH, history=False):
    xs = route.fill([200, 400, 2000, width - 200], 120)
    ys = route.fill([480, HEIGHT - 480], 100)
    found = route.Router(RULES, width, HEIGHT, xs, ys, metal2, history)
    found.add(route.M1, "VSS", (0, -220, width, 220), routed=False)
    found.add(route.M1, "VDD", (0, HEIGHT - 220, width, HEIGHT + 220), routed=False)
    for net, layer, rect in walls:
        found.add(layer, net, rect, routed=False)
    return found


def straps(net, *xs):
    return [route.Strap(net, (x - 80, 1000, x + 80, 4000)) for x in xs]


def fix(found, strap_list):
    for strap in strap_list:
        found.add(route.M1, strap.net, strap.rect, routed=False)
    return strap_list


WALL = ("W", route.M1, (1120, 300, 1280, 4740))


# ------------------------------------------------------------------ grid ---

def test_fill_closes_every_gap():
    values = route.fill([0, 1000, 1005, 1600], 120)
    assert values[0] == 0 and values[-1] == 1600
    assert max(b - a for a, b in zip(values, values[1:])) <= 120
    assert all(value % route.GRID == 0 for value in values)


def test_fill_refuses_an_off_grid_value():
    with pytest.raises(LayoutError, match="1003 nm is off the 5 nm grid"):
        route.fill([0, 1003], 120)


@pytest.mark.parametrize("gap, kept", [(180, True), (175, False)])
def test_apart_at_the_space_in_both_orders(gap, kept):
    a = (0, 0, 160, 1000)
    b = (160 + gap, 0, 320 + gap, 1000)
    assert route.apart(a, b, 180) is kept
    assert route.apart(b, a, 180) is kept


@pytest.mark.parametrize("offset, blocked", [(340, False), (335, True)])
def test_mask_just_past_the_space(offset, blocked):
    """A wire centred 340 nm from a 160 nm wide neighbour keeps 180 nm."""
    found = router(walls=[("B", route.M1, (1120, 1000, 1280, 4000))])
    found.xs = sorted(set(found.xs) | {1200 - offset, 1200 + offset})
    mask = found.mask(route.M1, "A", 80, 80)
    j = found.ys.index(2500 if 2500 in found.ys else found.ys[len(found.ys) // 2])
    for x in (1200 - offset, 1200 + offset):
        assert bool(mask[found.xs.index(x), j]) is blocked


# ---------------------------------------------------------------- routing ---

def test_two_straps_join_on_metal1():
    found = router()
    parts = fix(found, straps("A", 400, 2000))
    found.route_net("A", parts, [], [])
    assert found.shapes[route.M2] == []
    routed = [s for s in found.shapes[route.M1] if s[3] and s[0] == "A"]
    assert routed


def test_a_net_walled_off_on_metal1_fails():
    found = router(walls=[WALL])
    parts = fix(found, straps("A", 400, 2000))
    with pytest.raises(LayoutError, match="net A cannot be routed"):
        found.route_net("A", parts, [], [])


def test_metal2_crosses_a_metal1_wall():
    found = router(metal2=True, walls=[WALL])
    parts = fix(found, straps("A", 400, 2000))
    found.route_net("A", parts, [], [])
    assert len(found.vias) == 2
    assert [s for s in found.shapes[route.M2] if s[0] == "A"]


def test_a_net_walled_off_on_both_layers_fails():
    walls = [WALL, ("W", route.M2, (1100, 0, 1300, 5040))]
    found = router(metal2=True, walls=walls)
    parts = fix(found, straps("A", 400, 2000))
    with pytest.raises(LayoutError, match="net A cannot be routed"):
        found.route_net("A", parts, [], [])


def test_soft_route_names_the_net_in_the_way():
    found = router()
    found.add(route.M1, "B", (1120, 700, 1280, 4700))
    parts = fix(found, straps("A", 400, 2000))
    with pytest.raises(LayoutError):
        found.route_net("A", parts, [], [])
    found.remove("A")
    assert found.route_net("A", parts, [], [], soft=True) == {"B"}
    assert not [s for s in found.shapes[route.M1] if s[3] and s[0] == "A"]
    found.remove("B")
    found.route_net("A", parts, [], [])


def test_a_pin_lands_on_a_metal2_track():
    found = router()
    parts = fix(found, straps("A", 400, 2000))
    bars = [route.PinBar("A", 240 + 480 * k, 695, 1825, 2, 4, 145) for k in range(5)]
    found.route_net("A", parts, [], bars)
    (bar, rect), = found.pins
    assert (bar.x - 240) % 480 == 0
    assert rect[2] - rect[0] == 220


def test_no_room_for_a_pin_fails():
    found = router(walls=[("B", route.M1, (200, 600, 2200, 1900))])
    parts = fix(found, straps("A", 400, 2000))
    bars = [route.PinBar("A", 240 + 480 * k, 695, 1825, 2, 4, 145) for k in range(5)]
    with pytest.raises(LayoutError, match="no room for the pin of A"):
        found.route_net("A", parts, [], bars)


def test_strap_off_the_grid_fails():
    found = router()
    parts = fix(found, straps("A", 1210, 2000))
    with pytest.raises(LayoutError, match="strap of A at x = 1.210 has no routing node"):
        found.route_net("A", parts, [], [])


def test_one_terminal_fails():
    found = router()
    parts = fix(found, straps("A", 400))
    with pytest.raises(LayoutError, match="net A has one terminal"):
        found.route_net("A", parts, [], [])


def test_search_is_repeatable():
    paths = []
    for _ in range(2):
        found = router(walls=[("B", route.M1, (1120, 1500, 1280, 4740))])
        parts = fix(found, straps("A", 400, 2000))
        found.route_net("A", parts, [], [])
        paths.append([s[1] for s in found.shapes[route.M1] if s[3]])
    assert paths[0] == paths[1]


# --------------------------------------------------------------- history ---

def routed_rects(found, net):
    return [s[1] for s in found.shapes[route.M1] if s[3] and s[0] == net]


def test_zero_history_keeps_the_path():
    paths = []
    for history in (False, True):
        found = router(walls=[("B", route.M1, (1120, 1500, 1280, 4740))], history=history)
        parts = fix(found, straps("A", 400, 2000))
        found.route_net("A", parts, [], [])
        paths.append(routed_rects(found, "A"))
    assert paths[0] == paths[1]


def test_soft_route_marks_where_the_nets_meet():
    found = router(history=True)
    found.add(route.M1, "B", (1120, 700, 1280, 4700))
    parts = fix(found, straps("A", 400, 2000))
    found.route_net("A", parts, [], [], soft=True)
    marked = [found.xs[i] for i in range(len(found.xs)) if found.history[route.M1][i].any()]
    assert marked
    assert min(marked) >= 1120 - 220 and max(marked) <= 1280 + 220
    assert not found.history[route.M2].any()


def test_history_cost_moves_the_path():
    found = router(history=True)
    parts = fix(found, straps("A", 400, 2000))
    found.route_net("A", parts, [], [])
    first = routed_rects(found, "A")
    found.remove("A")
    for rect in first:
        for i, x in enumerate(found.xs):
            for j, y in enumerate(found.ys):
                if 600 <= x <= 1800 and rect[1] <= y <= rect[3]:
                    found.history[route.M1][i, j] += 100 * route.HISTORY_COST
    found.route_net("A", parts, [], [])
    assert routed_rects(found, "A") != first
