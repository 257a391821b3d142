import pytest

from bakdet import margins, measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def case(corner="tt", lowest_one=56.0, highest_zero=-22.0, steps=3, step=7.0, offset=7.0, noise=4.0):
    return margins.Case(corner, "fast", steps, lowest_one, highest_zero, step, offset, noise)


def test_margins_at_the_run_threshold():
    one, zero = margins.margins(case(), 3)
    assert one == pytest.approx((56 - 7) / 4)
    assert zero == pytest.approx((22 - 7) / 4)


def test_one_more_step_moves_margin_from_ones_to_zeros():
    one, zero = margins.margins(case(), 4)
    assert one == pytest.approx((56 - 7 - 7) / 4)
    assert zero == pytest.approx((22 + 7 - 7) / 4)
    one, zero = margins.margins(case(steps=5), 4)
    assert zero == pytest.approx((22 - 7 - 7) / 4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_smaller_margin_in_either_order(order):
    cases = {"a": case("a", highest_zero=-20.0), "b": case("b", highest_zero=-30.0)}
    value, worst_case, side = margins.worst([cases[name] for name in order], 3)
    assert (worst_case.corner, side) == ("a", "zero")
    assert value == pytest.approx((20 - 7) / 4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_in_either_order(order):
    cases = [case("ones", lowest_one=20.0, highest_zero=-40.0), case("zeros", lowest_one=80.0, highest_zero=-12.0)]
    value, worst_case, side = margins.worst([cases[k] for k in order], 3)
    assert (worst_case.corner, side, value) == ("zeros", "zero", pytest.approx(5 / 4))


def test_fewest_steps_that_reach_the_target():
    cases = margins.read_cases(CASES / "margins_three_corners.csv")
    # zeros at ff_hot need 22 + 7 (n - 3) >= 7 + 4.75 * 4, so n = 4
    assert margins.choose_steps(cases, 4.75) == 4
    assert margins.choose_steps(cases, 6.0) == 5


def test_an_unreachable_target_fails():
    cases = margins.read_cases(CASES / "margins_three_corners.csv")
    with pytest.raises(measure.MeasurementError, match="no step count"):
        margins.choose_steps(cases, 9.0)


def test_ones_below_zeros_fail():
    with pytest.raises(measure.MeasurementError, match="not above"):
        case(lowest_one=-30.0, highest_zero=10.0)


@pytest.mark.parametrize("name", ["margins_garbled.csv", "margins_not_a_number.csv", "missing.csv"])
def test_garbled_tables_fail(name):
    with pytest.raises(measure.MeasurementError):
        margins.read_cases(CASES / name)
