# ----------------------------------------------------------------------------
# choose.py    Y choice and Iso-LCT search of the sizing study
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import temperature          # noqa: E402

ISO_LIMIT = 1.05                  # delay over the twin's, each edge, signed off
ISO_TARGET = 1.03                 # aim of the search, so a later redraw keeps margin
Y_TIE = 0.01                      # library Y scores this close count as equal
RULE_RANGE = (-40.0, 85.0)        # C at tt, where no Y may leak above its twin
RULE_TEMPERATURES = tuple(float(value) for value in temperature.TEMPERATURES
                          if RULE_RANGE[0] <= value <= RULE_RANGE[1])
FACTOR_STEP = 0.05                # factors are kept on this grid
FACTOR_MAX = 6.0
LCT_FACTORS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
SEARCH_RUNS = 8                   # evaluations of one factor search
ROUNDS = 3                        # turns of the pull-up and pull-down searches
SHRINKS = 3                       # halvings of a bracket top that cannot be drawn
BUMPS = 6                         # joint grid steps after the turns


class ChooseError(ValueError):
    def __init__(self, message, tried=None):
        super().__init__(message)
        self.tried = tried or []


# ---------------------------------------------------------------- figures ---

def worst_delay(record, corner="tt"):
    arcs = record[corner]["arcs"]
    if not arcs:
        raise ChooseError("record holds no arcs")
    return max(arc["delay"] for arc in arcs)


def edge_ratios(record, twin, corner="tt"):
    """Worst delay ratio over the twin's for each output edge, over every pin."""
    theirs = {(arc["pin"], arc["input_edge"]): arc["delay"] for arc in twin[corner]["arcs"]}
    ratios = {}
    for arc in record[corner]["arcs"]:
        key = (arc["pin"], arc["input_edge"])
        if key not in theirs:
            raise ChooseError(f"the twin has no arc {key}")
        ratio = arc["delay"] / theirs[key]
        ratios[arc["edge"]] = max(ratios.get(arc["edge"], 0.0), ratio)
    if set(ratios) != {"rise", "fall"}:
        raise ChooseError(f"record holds the output edges {sorted(ratios)}, not both")
    return ratios


def meets(ratios, limit=ISO_TARGET):
    return all(value <= limit for value in ratios.values())


def tt_means(record):
    """Mean-state leakage at tt by temperature, from a record's sweep."""
    try:
        points = record["temperature"]["tt"]
    except KeyError:
        raise ChooseError("record holds no leakage over temperature at tt") from None
    return {float(key): value["mean_leakage"] for key, value in points.items()}


def worst_ratio(record, twin, temperatures=RULE_TEMPERATURES):
    """Highest mean-state ratio over the twin at the given tt temperatures."""
    try:
        found = temperature.ratios(tt_means(record), tt_means(twin), temperatures)
    except temperature.TemperatureError as error:
        raise ChooseError(str(error)) from None
    return max(found.values())


# --------------------------------------------------------------- Y choice ---

def choose_y(candidates, twin, corner="tt"):
    """Y rows of one base cell, and its own Y of least leakage-delay product.

    candidates maps Y to the record of its variant. The product is the
    mean-state leakage times the worst delay of any pin and edge, both at
    tt and 25 C. Only a Y whose mean-state leakage stays at or below the
    twin's from -40 C to 85 C at tt counts. The own Y is None where no Y
    does, and ties go to the smaller Y.
    """
    limit = twin[corner]["mean_leakage"]
    rows = []
    for value, record in candidates.items():
        leakage = record[corner]["mean_leakage"]
        product = leakage * worst_delay(record, corner)
        worst = worst_ratio(record, twin)
        rows.append({"y": value, "leakage": leakage, "product": product,
                     "below_twin": leakage < limit, "worst_ratio": worst,
                     "in_range": worst <= 1.0})
    usable = [row for row in rows if row["in_range"]]
    best = min(usable, key=lambda row: (row["product"], row["y"]))["y"] if usable else None
    return best, sorted(rows, key=lambda row: row["y"])


def choose_library_y(rows_by_base, tie=Y_TIE):
    """One Y for every LECTOR cell, from the Y rows of each base cell.

    Each Y that stays at or below the twin from -40 C to 85 C at tt in every
    base is scored by the sum over the bases of its product over that base's
    least product among such Ys. Scores within the tie of the best count as
    equal, and the smallest such Y is taken, because it is the smallest cell
    and leaks least. Where no Y meets the range in every base, the Y with the
    lowest worst ratio over the range is returned, with met set False.
    """
    if not rows_by_base:
        raise ChooseError("no base cell")
    by_y = {}
    for rows in rows_by_base.values():
        for row in rows:
            by_y.setdefault(row["y"], []).append(row)
    count = len(rows_by_base)
    common = {y: rows for y, rows in by_y.items() if len(rows) == count}
    if not common:
        raise ChooseError("no Y was measured in every base cell")
    worst = {y: max(row["worst_ratio"] for row in rows) for y, rows in common.items()}

    eligible = [y for y, rows in common.items() if all(row["in_range"] for row in rows)]
    if not eligible:
        chosen = min(worst, key=lambda y: (worst[y], y))
        return {"y": chosen, "met": False, "scores": {}, "worst": worst}

    scores = {y: 0.0 for y in eligible}
    for rows in rows_by_base.values():
        kept = [row for row in rows if row["y"] in scores]
        least = min(row["product"] for row in kept)
        for row in kept:
            scores[row["y"]] += row["product"] / least
    best = min(scores.values())
    chosen = min(y for y, total in scores.items() if total <= best * (1 + tie))
    return {"y": chosen, "met": True, "scores": scores, "worst": worst}


# ------------------------------------------------------------- Iso search ---

def on_grid(value):
    return round(math.ceil(value / FACTOR_STEP - 1e-9) * FACTOR_STEP, 4)


def smallest_factor(ratio_of, limit=ISO_TARGET, low=1.0, high=FACTOR_MAX, runs=SEARCH_RUNS,
                    errors=()):
    """Smallest factor on the grid whose ratio meets the limit, by bracketed secant.

    ratio_of(factor) must fall as the factor grows. Returns the factor and
    its ratio, or None where even the largest factor misses the limit. A
    top of the bracket that fails with one of errors is halved towards the
    bottom, at most SHRINKS times.
    """
    ratio_low = ratio_of(low)
    if ratio_low <= limit:
        return low, ratio_low
    for attempt in range(SHRINKS + 1):
        try:
            ratio_high = ratio_of(high)
            break
        except errors:
            if attempt == SHRINKS:
                raise
            high = on_grid(low + (high - low) / 2)
    if ratio_high > limit:
        return None
    # secant steps, and a halving step after any that shrank the bracket less
    halve = False
    for _ in range(runs):
        width = high - low
        if width <= FACTOR_STEP + 1e-9:
            break
        if halve:
            guess = on_grid(low + width / 2)
        else:
            span = (ratio_low - limit) / (ratio_low - ratio_high)
            guess = on_grid(low + span * width)
        guess = round(min(max(guess, low + FACTOR_STEP), high - FACTOR_STEP), 4)
        ratio = ratio_of(guess)
        if ratio > limit:
            low, ratio_low = guess, ratio
        else:
            high, ratio_high = guess, ratio
        halve = (high - low) > width / 2
    return high, ratio_high


def iso_search(evaluate, twin, lct_factors=LCT_FACTORS, limit=ISO_TARGET, errors=()):
    """Pull-up, pull-down and LCT factors meeting the limit, least leakage first.

    evaluate(pull_up, pull_down, lct) returns the record of that variant at
    tt. For each LCT factor the pull-up factor is found for the rising edge
    and then the pull-down factor for the falling edge, in turns, because a
    larger pull-down loads the LCT gate node and slows the rising edge.
    Where the turns end with each edge just over the limit in turn, the
    edges over the limit are raised a grid step at a time.
    """
    tried = []
    for lct in lct_factors:
        try:
            tried.append(search_lct(evaluate, twin, lct, limit, errors))
        except errors as error:
            tried.append({"lct": lct, "result": f"a variant failed: {error}"})
    met = [row for row in tried if row["result"] == "met"]
    if not met:
        raise ChooseError("no Iso-LCT factors meet the delay limit", tried)
    best = min(met, key=lambda row: (row["leakage"], row["pull_up"] + row["pull_down"]
                                     + row["lct"]))
    return best, tried


def search_lct(evaluate, twin, lct, limit, errors=()):
    """Pull-up and pull-down factors of one LCT factor, in turns."""
    pull_down, result = 1.0, None
    for _ in range(ROUNDS):
        found = smallest_factor(
            lambda f: edge_ratios(evaluate(f, pull_down, lct), twin)["rise"], limit,
            errors=errors)
        if found is None:
            result = "pull-up cannot meet the rising edge"
            break
        pull_up = found[0]
        found = smallest_factor(
            lambda f: edge_ratios(evaluate(pull_up, f, lct), twin)["fall"], limit,
            errors=errors)
        if found is None:
            result = "pull-down cannot meet the falling edge"
            break
        pull_down = found[0]
        record = evaluate(pull_up, pull_down, lct)
        ratios = edge_ratios(record, twin)
        if meets(ratios, limit):
            result = "met"
            break
    if result is None:
        for _ in range(BUMPS):
            if ratios["rise"] > limit:
                pull_up = on_grid(pull_up + FACTOR_STEP)
            if ratios["fall"] > limit:
                pull_down = on_grid(pull_down + FACTOR_STEP)
            record = evaluate(pull_up, pull_down, lct)
            ratios = edge_ratios(record, twin)
            if meets(ratios, limit):
                result = "met"
                break
    if result != "met":
        return {"lct": lct, "result": result or "no pair met both edges"}
    return {"lct": lct, "pull_up": pull_up, "pull_down": pull_down, "ratios": ratios,
            "leakage": record["tt"]["mean_leakage"], "result": "met"}
