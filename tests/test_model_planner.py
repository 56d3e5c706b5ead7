"""Tone planner: every family on bins of its own (checked by brute force here, independently of the
planner's own collision code), the refusal below M = 11, the tie-break, and garbled inputs."""
from __future__ import annotations

import math

import pytest

from orsum.model.planner import PlanError, TonePlan, collisions, family_lines, min_separation, plan_tone
from orsum.model.prbs import PrbsError


def brute_lines(n: int, m: int, b0: int) -> list[tuple[int, str]]:
    """Every line side as (bin, family), written out from the families' definitions."""
    big_l = n * m
    out = [(b0, "signal"), (big_l - b0, "signal")]
    out += [((k * m) % big_l, "offset") for k in range(n)]
    for k in range(1, n):
        out += [((b0 + k * m) % big_l, "gain_image"), ((-b0 + k * m) % big_l, "gain_image")]
    for h in (2, 3, 4, 5):
        for k in range(n):
            out += [((h * b0 + k * m) % big_l, f"hd{h}"), ((-h * b0 + k * m) % big_l, f"hd{h}")]
    return out


def brute_ok(n: int, m: int, b0: int) -> tuple[bool, bool]:
    """(no two families share a bin, every line on its own bin)."""
    lines = brute_lines(n, m, b0)
    owner: dict[int, set[str]] = {}
    for b, f in lines:
        owner.setdefault(b, set()).add(f)
    cross = all(len(v) == 1 for v in owner.values())
    return cross, cross and len({b for b, _ in lines}) == len(lines)


@pytest.mark.parametrize("n,m", [(7, 11), (7, 16), (7, 32), (15, 11), (15, 16), (15, 13), (3, 11), (31, 12)])
def test_plan_is_collision_free_by_brute_force(n, m):
    plan = plan_tone(n, m)
    big_l = n * m
    assert plan.record_length == big_l
    assert m < plan.tone_bin < big_l / 2                    # inside f_CLK/N .. f_CLK/2
    assert brute_ok(n, m, plan.tone_bin) == (True, True)
    lines = brute_lines(n, m, plan.tone_bin)
    for fam in ("signal", "offset", "gain_image", "hd2", "hd3", "hd4", "hd5"):
        assert set(plan.lines[fam]) == {b for b, f in lines if f == fam}
        for b in plan.lines[fam]:
            assert plan.family_of(b) == fam
            assert plan.family_of(b + big_l) == fam
    assert len({b for b, _ in lines}) == 11 * n             # 2 + N + 2(N-1) + 4 * 2N line sides
    # the reported spacing is the brute-force smallest distance between two families
    sep = min(min(abs(b1 - b2), big_l - abs(b1 - b2)) for b1, f1 in lines for b2, f2 in lines if f1 != f2)
    assert plan.min_separation == sep


@pytest.mark.parametrize("n", [3, 7, 15])
def test_refuses_below_eleven_frames_and_accepts_at_eleven(n):
    for m in (1, 5, 10):
        with pytest.raises(PlanError, match="at least 11"):
            plan_tone(n, m)
        # the refusal is right: no bin at all (in band or not) satisfies the rule
        assert not any(brute_ok(n, m, b0)[1] for b0 in range(1, (n * m + 1) // 2))
    assert isinstance(plan_tone(n, 11), TonePlan)


def test_cross_family_rule_alone_would_admit_m_ten_but_the_planner_keeps_lines_apart():
    # with M = 10 the families could be kept apart, but HD5 lands on its own mirror image (5 r = -5 r mod 10)
    assert brute_ok(7, 10, 11) == (True, False)
    assert collisions(family_lines(7, 10, 11))
    assert all(a == b == "hd5" for _, a, b in collisions(family_lines(7, 10, 11)))


def test_tie_break_by_brute_force():
    n, m = 7, 16
    big_l = n * m
    plan = plan_tone(n, m)
    cands = [b0 for b0 in range(m + 1, (big_l + 1) // 2) if brute_ok(n, m, b0)[1]]
    def key(b0):
        lines = brute_lines(n, m, b0)
        sep = min(min(abs(b1 - b2), big_l - abs(b1 - b2)) for b1, f1 in lines for b2, f2 in lines if f1 != f2)
        return (-sep, math.gcd(b0, big_l) != 1, abs(2 * b0 - (m + big_l / 2)), b0)
    assert plan.tone_bin == min(cands, key=key) == 37
    assert plan_tone(n, m) == plan                         # deterministic
    assert plan_tone(15, 16).tone_bin == plan_tone(15, 16).tone_bin == 67


def test_separation_prefers_the_wider_spacing():
    plan = plan_tone(7, 64)
    assert plan.min_separation == 6                        # 11 residues over 64: spacing 6 is reachable
    assert all(min_separation(family_lines(7, 64, b0), 448) <= 6
               for b0 in range(65, 224) if not collisions(family_lines(7, 64, b0)))


def test_min_separation_and_collisions_do_not_depend_on_family_order():
    a = {"x": [0, 10], "y": [3, 50], "z": [20]}
    b = dict(reversed(list(a.items())))
    assert min_separation(a, 60) == min_separation(b, 60) == 3
    c = {"x": [0, 10], "y": [10, 50]}
    d = dict(reversed(list(c.items())))
    assert [x[0] for x in collisions(c)] == [x[0] for x in collisions(d)] == [10]
    # wrap-around distance counts: 59 and 1 are 2 apart on a circle of 60
    assert min_separation({"x": [1], "y": [59]}, 60) == min_separation({"y": [59], "x": [1]}, 60) == 2


@pytest.mark.parametrize("n", [8, 0, 1, 2, 6, 16, -7, 7.0, True, "7", None])
def test_garbled_length_is_refused(n):
    with pytest.raises(PrbsError):
        plan_tone(n, 16)


@pytest.mark.parametrize("m", [0, -3, 2.5, True, "16", None])
def test_garbled_frames_are_refused(m):
    with pytest.raises(PrbsError):
        plan_tone(7, m)


@pytest.mark.parametrize("b0", [0, 56, 57, -3, 1.5])
def test_family_lines_refuses_a_tone_off_the_half_record(b0):
    with pytest.raises(PrbsError):
        family_lines(7, 16, b0)
