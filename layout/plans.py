# ----------------------------------------------------------------------------
# plans.py    column orders and tie cells of the drawn cells
# ----------------------------------------------------------------------------
#
# A cell without a plan is placed and routed from its CDL alone. A plan may
# fix the column order, named by one device of each column, left to right.

import dataclasses


@dataclasses.dataclass
class Plan:
    order: list = None        # one device name per gate column
    sites: int = None         # tie cells and foreign drawings only
    tie_column: int = None    # tap cells only


PLANS = {
    "nelo_tap": Plan(sites=3, tie_column=0),
}


def plan_of(cell):
    return PLANS.get(cell, Plan())
