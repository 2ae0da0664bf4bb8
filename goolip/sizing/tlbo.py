"""Teaching-learning-based optimisation over bounded variables, minimising a cost."""

import math
from dataclasses import dataclass, field

import numpy as np


class SearchError(ValueError):
    pass


@dataclass
class Result:
    best: np.ndarray
    cost: float
    evaluations: int
    history: list = field(default_factory=list)  # (evaluation count, best cost) after each phase


def _bounds(lower, upper):
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if lower.ndim != 1 or lower.shape != upper.shape or lower.size == 0:
        raise SearchError("bounds must be two lists of the same length")
    if not (np.all(np.isfinite(lower)) and np.all(np.isfinite(upper))):
        raise SearchError("a bound is not finite")
    if np.any(lower >= upper):
        raise SearchError("every lower bound must lie below its upper bound")
    return lower, upper


def better(first, second):
    """True when cost `first` beats cost `second`; ties keep the incumbent."""
    return first < second


def _scores(cost, points, executor):
    mapper = executor.map if executor is not None else map
    scores = list(mapper(cost, [point.copy() for point in points]))
    for point, score in zip(points, scores):
        if not isinstance(score, (int, float, np.floating)) or math.isnan(score):
            raise SearchError(f"cost {score!r} at {point.tolist()}")
    return [float(score) for score in scores]


def minimise(cost, lower, upper, population=8, evaluations=100, seed=1, executor=None,
             start=(), progress=None):
    """Minimise cost(x) within [lower, upper] in at most `evaluations` calls.

    Each phase evaluates its candidates as one batch through `executor` (any
    concurrent.futures executor, or None for serial), then keeps each candidate
    only where it beats its learner. `start` seeds the first learners.
    """
    lower, upper = _bounds(lower, upper)
    if population < 2 or evaluations < population:
        raise SearchError("the search needs two learners and a budget of one class")
    rng = np.random.default_rng(seed)
    span = upper - lower
    learners = [np.clip(np.asarray(point, dtype=float), lower, upper) for point in start]
    if any(point.shape != lower.shape for point in learners):
        raise SearchError("a start point has the wrong length")
    while len(learners) < population:
        learners.append(lower + rng.random(lower.size) * span)
    learners = learners[:population]
    scores = _scores(cost, learners, executor)
    used = population
    history = [(used, min(scores))]

    def accept(candidates, new_scores):
        for index, (point, score) in enumerate(zip(candidates, new_scores)):
            if better(score, scores[index]):
                learners[index], scores[index] = point, score

    while used + population <= evaluations:
        # TEACHER PHASE
        teacher = learners[int(np.argmin(scores))]
        mean = np.mean(learners, axis=0)
        candidates = []
        for point in learners:
            factor = rng.integers(1, 3)
            step = rng.random(lower.size) * (teacher - factor * mean)
            candidates.append(np.clip(point + step, lower, upper))
        accept(candidates, _scores(cost, candidates, executor))
        used += population
        history.append((used, min(scores)))
        if progress:
            progress(used, min(scores))
        if used + population > evaluations:
            break

        # LEARNER PHASE
        candidates = []
        for index, point in enumerate(learners):
            partner = rng.choice([other for other in range(population) if other != index])
            if better(scores[index], scores[partner]):
                step = point - learners[partner]
            else:
                step = learners[partner] - point
            candidates.append(np.clip(point + rng.random(lower.size) * step, lower, upper))
        accept(candidates, _scores(cost, candidates, executor))
        used += population
        history.append((used, min(scores)))
        if progress:
            progress(used, min(scores))

    best = int(np.argmin(scores))
    return Result(best=learners[best], cost=scores[best], evaluations=used, history=history)
