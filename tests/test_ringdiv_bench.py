from types import SimpleNamespace

import pytest

from benches import ringdiv
from pasquad.waves import MeasurementError


@pytest.mark.parametrize("temp, vdd, far, same", [
    (27, 1.8, [(-40, 1.89), (85, 1.71)], [(-40, 1.8), (85, 1.8)]),
    (85, 1.71, [(-40, 1.89)], [(-40, 1.71)]),
    (-40, 1.89, [(85, 1.71)], [(85, 1.89)]),
])
def test_hold_conditions_of_typical_hot_and_cold_corners(temp, vdd, far, same):
    corner = SimpleNamespace(temp=temp, vdd=vdd)
    assert ringdiv.far_conditions(corner) == far
    assert ringdiv.same_supply_conditions(corner) == same


def test_hold_conditions_refuse_a_corner_outside_the_ranges():
    for temp, vdd in ((125, 1.8), (27, 3.3), (27, 0.9)):
        with pytest.raises(MeasurementError):
            ringdiv.same_supply_conditions(SimpleNamespace(temp=temp, vdd=vdd))
        with pytest.raises(MeasurementError):
            ringdiv.far_conditions(SimpleNamespace(temp=temp, vdd=vdd))


def test_edge_guesses_from_the_corner_share():
    table = {"tt": (-0.1, 0.2)}
    low, high = ringdiv.edge_guesses(table, SimpleNamespace(name="tt"), 750e6)
    assert low == pytest.approx(2.7e9) and high == pytest.approx(3.6e9)
    low, high = ringdiv.edge_guesses(table, SimpleNamespace(name="fs"), 750e6)
    assert low < 3.0e9 < high
