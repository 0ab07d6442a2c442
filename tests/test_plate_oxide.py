import math

import pytest

from benches import plate_oxide


def test_droop_matches_the_hand_value():
    # 2 fF charged by 20 pA through 150 mV takes 15 us
    assert plate_oxide.droop_us([0.0, 0.15], [2.0, 2.0], [20.0, 20.0]) == pytest.approx(15.0)


def test_droop_without_charging_current_is_endless():
    assert plate_oxide.droop_us([0.0, 0.15], [2.0, 2.0], [20.0, -1.0]) == math.inf


def test_droop_refuses_a_capacitance_that_is_not_positive():
    with pytest.raises(plate_oxide.BenchError):
        plate_oxide.droop_us([0.0, 0.15], [2.0, 0.0], [20.0, 20.0])


def test_falling_edge_finds_the_half_point():
    assert plate_oxide.falling_edge([0.0, 0.5, 1.0], [4.0, 3.0, 1.0]) == pytest.approx(0.75)
    assert plate_oxide.falling_edge([0.0, 0.5, 1.0], [4.0, 4.0, 3.0]) == math.inf


def test_interpolate_between_and_beyond():
    assert plate_oxide.interpolate([1.0, 2.0], [1.0, 3.0], 2.0) == pytest.approx(1.5)
    assert plate_oxide.interpolate([1.0, 2.0], [1.0, 3.0], 5.0) == pytest.approx(3.0)
    with pytest.raises(plate_oxide.BenchError):
        plate_oxide.interpolate([1.0, 2.0], [3.0, 1.0], 5.0)


def test_model_number_reads_or_fails():
    assert plate_oxide.model_number("+ toxo = '2.24e-9*factor'", "toxo") == 2.24e-9
    with pytest.raises(plate_oxide.BenchError):
        plate_oxide.model_number("+ tox = 2e-9", "toxo")

