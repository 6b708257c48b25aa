# ----------------------------------------------------------------------------
# test_sizing_choose.py    Y choice and Iso-LCT search of the sizing study
# ----------------------------------------------------------------------------

import pytest

from study.sizing import choose


def record(delays, leakage, corner="tt"):
    """A study record from (pin, input edge, output edge, delay) tuples."""
    arcs = [{"pin": pin, "input_edge": edge_in, "edge": edge_out, "delay": delay}
            for pin, edge_in, edge_out, delay in delays]
    return {corner: {"arcs": arcs, "mean_leakage": leakage}}


def inverter(rise, fall, leakage):
    return record([("A", "fall", "rise", rise), ("A", "rise", "fall", fall)], leakage)


TWIN = inverter(100e-12, 80e-12, 1.0e-12)


# --------------------------------------------------------------- Y choice ---

@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_y_choice_takes_the_least_product_in_both_orders(order):
    candidates = {1.0: inverter(400e-12, 200e-12, 0.5e-12),     # product 2.0e-22
                  2.0: inverter(300e-12, 150e-12, 0.6e-12),     # product 1.8e-22
                  3.0: inverter(250e-12, 140e-12, 0.9e-12)}     # product 2.25e-22
    chosen, rows = choose.choose_y({y: candidates[y] for y in order}, TWIN)
    assert chosen == 2.0
    assert [row["y"] for row in rows] == [1.0, 2.0, 3.0]


def test_y_choice_skips_a_variant_that_leaks_more_than_the_twin():
    candidates = {1.0: inverter(400e-12, 200e-12, 0.9e-12),
                  4.0: inverter(110e-12, 90e-12, 1.01e-12)}
    chosen, rows = choose.choose_y(candidates, TWIN)
    assert chosen == 1.0
    assert [row["below_twin"] for row in rows] == [True, False]


def test_y_choice_without_a_saving_fails():
    with pytest.raises(choose.ChooseError, match="no Y leaks less than the twin"):
        choose.choose_y({1.0: inverter(400e-12, 200e-12, 1.2e-12)}, TWIN)


# ----------------------------------------------------------- edge ratios ---

def test_edge_ratios_take_the_worst_pin():
    twin = record([("A", "rise", "fall", 100e-12), ("B", "rise", "fall", 100e-12),
                   ("A", "fall", "rise", 100e-12), ("B", "fall", "rise", 100e-12)], 1e-12)
    cell = record([("A", "rise", "fall", 103e-12), ("B", "rise", "fall", 108e-12),
                   ("A", "fall", "rise", 99e-12), ("B", "fall", "rise", 97e-12)], 1e-12)
    assert choose.edge_ratios(cell, twin) == pytest.approx({"fall": 1.08, "rise": 0.99})


@pytest.mark.parametrize("slow, kept", [(1.049, True), (1.051, False)])
def test_limit_just_past_five_percent(slow, kept):
    cell = inverter(100e-12 * slow, 80e-12, 1e-12)
    assert choose.meets(choose.edge_ratios(cell, TWIN)) is kept


def test_record_with_one_edge_fails():
    cell = record([("A", "rise", "fall", 90e-12)], 1e-12)
    with pytest.raises(choose.ChooseError, match="not both"):
        choose.edge_ratios(cell, TWIN)


def test_record_without_the_twin_arc_fails():
    cell = record([("B", "rise", "fall", 90e-12), ("B", "fall", "rise", 90e-12)], 1e-12)
    with pytest.raises(choose.ChooseError, match="the twin has no arc"):
        choose.edge_ratios(cell, TWIN)


# -------------------------------------------------------------- searches ---

def test_smallest_factor_meets_the_limit_on_the_grid():
    calls = []

    def ratio(factor):
        calls.append(factor)
        return 2.2 / factor            # meets 1.05 from 2.0952 up

    factor, value = choose.smallest_factor(ratio)
    assert factor == pytest.approx(2.1)
    assert value <= choose.ISO_LIMIT
    assert len(calls) <= 2 + choose.SEARCH_RUNS


def test_smallest_factor_returns_none_when_out_of_reach():
    assert choose.smallest_factor(lambda factor: 20.0 / factor) is None


def test_smallest_factor_keeps_one_when_it_meets():
    assert choose.smallest_factor(lambda factor: 1.0 / factor) == (1.0, 1.0)


def model(pull_up, pull_down, lct):
    """Delays that fall with each factor and leakage that grows with them."""
    rise = 300e-12 / (0.6 * pull_up + 0.4 * lct)
    fall = 160e-12 / (0.6 * pull_down + 0.4 * lct)
    return inverter(rise, fall, 0.3e-12 * (pull_up + pull_down + lct))


@pytest.mark.parametrize("lct_factors", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0)])
def test_iso_search_keeps_the_least_leakage_in_both_orders(lct_factors):
    best, tried = choose.iso_search(model, TWIN, lct_factors)
    assert choose.meets(best["ratios"])
    leakages = [row["leakage"] for row in tried if row["result"] == "met"]
    assert best["leakage"] == min(leakages)
    assert len(leakages) == 3


def test_iso_search_refuses_a_candidate_just_slow():
    """A variant 5.1 % slow is refused, one 4.9 % slow is kept."""
    def stepped(pull_up, pull_down, lct):
        rise = 105.1e-12 if pull_up < 2.0 else 104.9e-12
        return inverter(rise, 80e-12, 0.1e-12 * pull_up)
    best, _ = choose.iso_search(stepped, TWIN, (1.0,))
    assert best["pull_up"] >= 2.0
    assert best["ratios"]["rise"] == pytest.approx(1.049)


def test_iso_search_without_any_solution_fails():
    def hopeless(pull_up, pull_down, lct):
        return inverter(1e-9, 1e-9, 1e-12)
    with pytest.raises(choose.ChooseError, match="no Iso-LCT factors meet the delay limit"):
        choose.iso_search(hopeless, TWIN, (1.0,))


def coupled(pull_up, pull_down, lct):
    """A larger pull-down slows the rising edge, as on the drawn inverter."""
    rise = 300e-12 * (1 + 0.05 * (pull_down - 1)) / (0.6 * pull_up + 0.4 * lct)
    fall = 160e-12 / (0.6 * pull_down + 0.4 * lct)
    return inverter(rise, fall, 0.3e-12 * (pull_up + pull_down + lct))


def test_iso_search_takes_turns_when_the_edges_interact():
    best, tried = choose.iso_search(coupled, TWIN, (3.0,))
    assert choose.meets(best["ratios"])
    assert best["pull_down"] > 1.0
    first_pull_up = choose.smallest_factor(
        lambda f: choose.edge_ratios(coupled(f, 1.0, 3.0), TWIN)["rise"])[0]
    assert best["pull_up"] > first_pull_up


def test_a_variant_that_fails_is_listed_and_the_search_goes_on():
    def fragile(pull_up, pull_down, lct):
        if lct == 1.0:
            raise RuntimeError("cannot be drawn")
        return model(pull_up, pull_down, lct)
    best, tried = choose.iso_search(fragile, TWIN, (1.0, 2.0), errors=(RuntimeError,))
    assert tried[0] == {"lct": 1.0, "result": "a variant failed: cannot be drawn"}
    assert best["lct"] == 2.0


# ------------------------------------------------------------- library Y ---

def rows(products, below=None):
    below = below or {}
    return [{"y": y, "product": value, "below_twin": below.get(y, True)}
            for y, value in products.items()]


@pytest.mark.parametrize("order", [("inv", "nand2"), ("nand2", "inv")])
def test_library_y_takes_the_smaller_of_a_tie_in_both_orders(order):
    """Each cell prefers another Y by 0.4 %, inside the tie."""
    found = {"inv": rows({1.0: 1.485, 3.0: 1.1156, 4.0: 1.1195}),
             "nand2": rows({1.0: 2.117, 3.0: 1.5675, 4.0: 1.5609})}
    chosen, totals = choose.choose_library_y({base: found[base] for base in order})
    assert chosen == 3.0
    assert totals[4.0] < totals[3.0]


def test_library_y_outside_the_tie_takes_the_least_score():
    found = {"inv": rows({3.0: 1.20, 4.0: 1.10}), "nand2": rows({3.0: 1.60, 4.0: 1.50})}
    assert choose.choose_library_y(found)[0] == 4.0


def test_library_y_needs_a_saving_in_every_cell():
    found = {"inv": rows({3.0: 1.10, 4.0: 1.00}),
             "nand2": rows({3.0: 1.60, 4.0: 1.50}, below={4.0: False})}
    assert choose.choose_library_y(found)[0] == 3.0


def test_library_y_without_a_common_saving_fails():
    found = {"inv": rows({3.0: 1.10}, below={3.0: False}), "nand2": rows({3.0: 1.60})}
    with pytest.raises(choose.ChooseError, match="no Y that leaks less"):
        choose.choose_library_y(found)


def test_a_bracket_top_that_cannot_be_drawn_is_halved():
    def ratio(factor):
        if factor > 4.0:
            raise RuntimeError("cannot be drawn")
        return 2.2 / factor
    factor, value = choose.smallest_factor(ratio, errors=(RuntimeError,))
    assert factor == pytest.approx(2.1)
    assert value <= choose.ISO_LIMIT


def test_a_bracket_that_never_draws_fails():
    def ratio(factor):
        if factor > 1.0:
            raise RuntimeError("cannot be drawn")
        return 2.0
    with pytest.raises(RuntimeError):
        choose.smallest_factor(ratio, errors=(RuntimeError,))
