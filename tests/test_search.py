"""naspole search: its seed, its budget, its bounds against the tables and its ranking."""

import multiprocessing
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from naspole import predict, search, size
from naspole.devices import lookup
from naspole.devices.tables import PMOS, Device, Tables
from naspole.predict import Figures, Point
from naspole.size import Choice, Outcome, SizeError

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "sizing/miller_ota.targets.toml"
LIMITS = ROOT / "signoff/miller_ota.limits.toml"
TABLES = ROOT / "build/tables"
TT = Point("tt", 27, "typ")
# The most predictions one candidate can take, which the budget counts against.
MOST = len(size.LEAST_GBW) + len(predict.grid())


@pytest.fixture(scope="module")
def settings():
    return size.prepare(TARGETS, LIMITS, TABLES)


@pytest.fixture(scope="module")
def pool():
    with multiprocessing.get_context("fork").Pool(2) as workers:
        yield workers


def test_a_seed_gives_the_same_candidates_twice(settings, pool):
    budget = 3 * MOST
    first = search.search(settings, pool, budget)
    second = search.search(settings, pool, budget)
    assert first.order == second.order and len(first.order) == 3
    other = search.search(replace(settings, seed=settings.seed + 1), pool, budget)
    assert other.order != first.order


def test_a_budget_one_short_of_a_candidate_stops_the_search(settings, pool):
    with pytest.raises(SizeError, match=f"budget of {MOST - 1} point predictions allows no candidate"):
        search.search(settings, pool, MOST - 1)
    found = search.search(settings, pool, MOST)
    assert len(found.order) == 1 and 0 < found.count <= MOST


def largest_pair_gm_id(settings) -> float:
    """The least, over the pair's searched lengths, of the largest gm/ID the tables hold at the pair's bias."""
    tables = Tables(TABLES, TT)
    low, high = settings.bounds["pair_length"]
    tops = []
    for length in (length for length in settings.lengths if low <= length <= high):
        table = tables.table(Device("pair", PMOS, size.PAIR_FINGER, length))
        tops.append(float(np.max(lookup.curve(table, length, size.PAIR_VDS, 0.0).gm_id)))
    return min(tops)


def test_a_bound_just_outside_the_tables_fails(settings):
    top = largest_pair_gm_id(settings)
    inside = replace(settings, bounds={**settings.bounds, "pair_gm_id": (10.0, top - 0.05)})
    search.check_bounds(inside, TABLES)
    outside = replace(settings, bounds={**settings.bounds, "pair_gm_id": (10.0, top + 0.05)})
    with pytest.raises(SizeError, match=r"search.bounds.pair_gm_id of [0-9.]+ at L = [0-9.]+ um lies outside"):
        search.check_bounds(outside, TABLES)


def outcome(gbw: float, current: float, failure=None) -> Outcome:
    values = {name: 1.0 for name in Figures.__dataclass_fields__}
    values.update(gbw_mhz=gbw, supply_current_ua=current)
    choice = Choice(*[float(gbw)] * len(size.CHOICES))
    return Outcome(choice, {}, {TT: Figures(**values), Point("ss", 125, "wcs"): Figures(**values)}, failure)


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_merit_ranks_first_in_both_orders(order):
    # 50 MHz at 200 uA is 500 MHz pF/mA, 60 MHz at 300 uA only 400.
    better, worse = outcome(50.0, 200.0), outcome(60.0, 300.0)
    assert search.ranked([better, worse][::order]) == [better, worse]
    assert search.merit(better.results[TT]) == pytest.approx(500.0)


def test_a_failed_candidate_is_never_ranked():
    failed, passing = outcome(90.0, 100.0, ("gbw", "tt 27 typ", 30.0)), outcome(50.0, 200.0)
    assert search.ranked([failed, passing]) == [passing]


def test_choices_round_to_what_is_drawn(settings):
    vector = [1.234, 15.55, 0.8, 1.3, 2.6, 1.555, 0.704, 6.04, 14.04, 46.04, 0.04]
    choice = search.choice_of(vector, settings)
    assert choice.compensation_pf == 1.23 and choice.pair_gm_id == 15.6 and choice.bias_ua == 6.0
    assert (choice.pair_length, choice.mirror_length, choice.source_length) == (0.75, 1.25, 2.5)
    assert choice.bypass_pf == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_a_candidate_just_past_a_target_scores_below_every_one_that_meets_all(order, monkeypatch):
    gbw = size.Target("gbw", size.PREDICTED["gbw"], 46.0, 1, "MHz", "every point")
    monkeypatch.setattr(size.Search, "targets", [gbw])
    monkeypatch.setattr(size.Search, "factor", 1.0)
    # 46.01 MHz at 200 uA meets the target with a merit of 460, 45.99 MHz at 50 uA misses it with 1840.
    meets, misses = outcome(46.01, 200.0), outcome(45.99, 50.0)
    scores = [search.score(item) for item in [meets, misses][::order]][::order]
    assert scores[0] == pytest.approx(-460.1) and scores[1] > search.MISSED - 2000 > scores[0]


def test_a_figure_that_is_not_a_number_leaves_the_candidate_unpredicted(monkeypatch):
    gbw = size.Target("gbw", size.PREDICTED["gbw"], 46.0, 1, "MHz", "every point")
    monkeypatch.setattr(size.Search, "targets", [gbw])
    monkeypatch.setattr(size.Search, "factor", 1.0)
    assert search.score(outcome(float("nan"), 200.0)) == search.UNPREDICTED


@pytest.mark.parametrize("order", [1, -1])
def test_a_listed_miss_ranks_after_every_candidate_that_meets_all_in_both_orders(order, monkeypatch):
    gbw = size.Target("gbw", size.PREDICTED["gbw"], 46.0, 1, "MHz", "every point", "naspole:size:gbw_margin")
    monkeypatch.setattr(size.Search, "targets", [gbw])
    monkeypatch.setattr(size.Search, "factor", 1.0)
    # 45.54 MHz misses 46 MHz by 1 percent at both points, and its merit of 1821.6 outweighs 460.2.
    listed, meets = outcome(45.54, 50.0), outcome(46.02, 200.0)
    assert search.score(listed) == pytest.approx(search.MISSED + search.PENALTY * 0.02 - 1821.6)
    assert search.ranked([listed, meets][::order]) == [meets, listed]
