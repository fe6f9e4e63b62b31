"""The decide bench's generator: its deck, codes and schedule."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("decide_gen", ROOT / "benches" / "decide_gen.py")
gen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen)


def search_path(ones):
    """Trials of a binary search for a count, as the logic runs them (16 first)."""
    trials, code = [16], 0
    if ones >= 16:
        return trials
    for bit in (8, 4, 2, 1):
        trials.append(code + bit)
        if ones >= code + bit:
            code += bit
    return trials


def test_deck_matches_its_generator():
    assert gen.deck() == (ROOT / "benches" / "decide.sp").read_text()


def test_group_lines_known_codes():
    assert gen.group_lines(0) == [1, 1, 1, 1, 1]
    assert gen.group_lines(16) == [0, 0, 0, 0, 0]
    assert gen.group_lines(8) == [0, 1, 1, 1, 1]
    assert gen.group_lines(6) == [1, 0, 0, 1, 1]
    assert gen.group_lines(1) == [1, 1, 1, 0, 1]


def test_trials_follow_the_search_up_to_the_critical_code():
    # setup A decides at 8 after a low decision, setup B at 6 after a high one
    for setup, previous in (("A", 0), ("B", 1)):
        ones = gen.SETUPS[setup]["ones"]
        codes = gen.SETUPS[setup]["codes"]
        assert codes == search_path(ones)[:len(codes)]
        assert int(ones >= codes[-2]) == previous
        assert codes[-1] == ones + 1


def test_judged_decisions_cover_both_signs_after_both_previous_decisions():
    seen = set()
    for setup, sign in gen.CONVERSIONS:
        if sign:
            ones = gen.SETUPS[setup]["ones"]
            seen.add((sign, int(ones >= gen.SETUPS[setup]["codes"][-2])))
    assert seen == {(1, 0), (1, 1), (-1, 0), (-1, 1)}


def test_row_lines_one_edge_apart_and_clock_inside_the_window():
    s, end, x, xb, rst_low, ofs, clkc_low, gn_low = gen.schedule()
    for setup in ("A", "B"):
        for (x0, x1), (k0, k1) in zip(x[setup], xb[setup]):
            assert x0 - k0 == 0.5 and k1 - x1 == 0.5
    for (r0, r1), (o0, o1) in zip(rst_low, ofs):
        firsts = [c0 for c0, _ in clkc_low if o0 < c0 < o1]
        assert firsts and min(firsts) - o0 == 2
        assert r0 < o0 and o1 < r1
