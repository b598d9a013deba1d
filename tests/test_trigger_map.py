# ==============================================================================
# test_trigger_map.py : trigger map's card note and choice of points
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import trigger_map  # noqa: E402


def row(n, ra_kohm, slow=None, typical=None):
    found = {"n": n, "ra_kohm": ra_kohm}
    if slow is not None:
        found["dc_slow_100ua_v"] = slow
    if typical is not None:
        found["dc_typ_100ua_v"] = typical
    return found


# choice of the pulse points

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_slow_triggers_are_chosen(order):
    rows = [row(6, 15000.0, 9.5), row(4, 0.0, 3.1), row(2, 30.0, 5.0), row(3, 0.0, 2.9)][::order]
    assert trigger_map.best_triggers(rows) == [(3, 0.0), (4, 0.0)]


def test_a_point_without_a_slow_figure_is_not_ranked():
    rows = [row(6, 15000.0, 9.5), row(4, 0.0, typical=2.0), row(3, 0.0, 2.9)]
    assert trigger_map.best_triggers(rows) == [(3, 0.0), (6, 15000.0)]


def test_too_few_trigger_figures_are_refused():
    with pytest.raises(trigger_map.TriggerMapError):
        trigger_map.best_triggers([row(4, 0.0, 3.1), row(6, 15000.0)])
