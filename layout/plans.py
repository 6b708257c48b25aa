# ----------------------------------------------------------------------------
# plans.py    column orders, tap and fillers of the drawn cells
# ----------------------------------------------------------------------------
#
# A cell without a plan is placed and routed from its CDL alone. A plan may
# fix the column order, named by one device of each column, left to right.
# A filler draws the frame layers alone.

import dataclasses


@dataclasses.dataclass
class Plan:
    order: list = None        # one device name per gate column
    sites: int = None         # tie cells and foreign drawings only
    tie_column: int = None    # tap cells only
    frame_only: bool = False  # fillers


PLANS = {
    "nelo_tap":    Plan(sites=3, tie_column=0),
    "nelo_fill_1": Plan(sites=1, frame_only=True),
    "nelo_fill_2": Plan(sites=2, frame_only=True),
    "nelo_fill_4": Plan(sites=4, frame_only=True),
}


def plan_of(cell):
    return PLANS.get(cell, Plan())
