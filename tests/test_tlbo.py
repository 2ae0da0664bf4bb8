import math

import numpy as np
import pytest

from goolip.sizing import tlbo


def sphere(x):
    return float(np.sum((x - 0.3) ** 2))


def test_known_function_reaches_its_optimum():
    result = tlbo.minimise(sphere, [-1] * 4, [1] * 4, population=10, evaluations=400, seed=3)
    assert result.evaluations <= 400
    assert result.cost < 1e-4
    assert result.best == pytest.approx([0.3] * 4, abs=0.01)


def test_optimum_on_a_bound_and_budget_is_kept():
    calls = []

    def cost(x):
        calls.append(1)
        return float(np.sum(x))

    result = tlbo.minimise(cost, [0, 0], [1, 1], population=6, evaluations=60, seed=1)
    assert len(calls) == result.evaluations <= 60
    assert result.best == pytest.approx([0, 0], abs=1e-3)


def test_fixed_seed_repeats():
    first = tlbo.minimise(sphere, [-1] * 3, [1] * 3, population=6, evaluations=60, seed=7)
    second = tlbo.minimise(sphere, [-1] * 3, [1] * 3, population=6, evaluations=60, seed=7)
    assert first.best.tolist() == second.best.tolist()


def test_better_in_both_orders():
    assert tlbo.better(1.0, 2.0)
    assert not tlbo.better(2.0, 1.0)
    assert not tlbo.better(1.0, 1.0)


def test_history_never_worsens():
    result = tlbo.minimise(sphere, [-1] * 2, [1] * 2, population=4, evaluations=40, seed=2)
    costs = [cost for _, cost in result.history]
    assert all(later <= earlier for earlier, later in zip(costs, costs[1:]))


@pytest.mark.parametrize("lower, upper", [
    ([0, 1], [1, 0]),
    ([0, 0], [0, 1]),
    ([0, math.nan], [1, 1]),
    ([0], [1, 1]),
    ([], []),
])
def test_garbled_bounds_fail(lower, upper):
    with pytest.raises(tlbo.SearchError):
        tlbo.minimise(sphere, lower, upper, population=4, evaluations=8)


@pytest.mark.parametrize("garbled", [math.nan, "1.0", None])
def test_garbled_cost_fails(garbled):
    with pytest.raises(tlbo.SearchError, match="cost"):
        tlbo.minimise(lambda x: garbled, [0, 0], [1, 1], population=4, evaluations=8)


def test_too_small_a_budget_fails():
    with pytest.raises(tlbo.SearchError, match="budget"):
        tlbo.minimise(sphere, [0, 0], [1, 1], population=8, evaluations=4)
