"""Pending list and listed-miss tests"""

from pathlib import Path

import pytest

from eggtimer import pending

CASES = Path(__file__).parent / "cases" / "pending"
KEY = "project:cascode:headroom:"


def check(key, passes):
    return pending.Check(key, passes, f"{key}: {'holds' if passes else 'misses'}", f"{key} by name")


def judge(checks, listed, uncovered_fails, known=None):
    lines, failed = pending.verdict(checks, listed, KEY, "bench miss", "listed row of nothing checked", known,
                                    uncovered_fails)
    print(f"listed {sorted(listed)}, uncovered fails {uncovered_fails}: {lines}, failed {failed}")
    return lines, failed


# listed-miss rule

@pytest.mark.parametrize("uncovered_fails", [True, False])
def test_listed_miss_passes_and_unlisted_miss_fails(uncovered_fails):
    assert judge([check("a", True), check("b", False)], {"b"}, uncovered_fails) == (["listed bench miss: b: misses"],
                                                                                    False)
    assert judge([check("a", False), check("b", False)], {"b"}, uncovered_fails) == (
        ["bench miss: a: misses", "listed bench miss: b: misses"], True)
    assert judge([check("b", False), check("a", False)], {"b"}, uncovered_fails)[1] is True


@pytest.mark.parametrize("uncovered_fails", [True, False])
def test_listed_row_that_passes_fails(uncovered_fails):
    lines, failed = judge([check("a", True), check("b", True)], {"b"}, uncovered_fails)
    assert failed and lines == [f"listed miss passes: b by name, remove {KEY}b from signoff/pending"]

    # a check without a name gives its text
    lines, _ = judge([pending.Check("b", True, "b at 27 C")], {"b"}, uncovered_fails)
    assert lines == [f"listed miss passes: b at 27 C, remove {KEY}b from signoff/pending"]


def test_uncovered_row_fails_in_the_strict_mode_and_is_noted_in_the_other():
    checks = [check("a", True)]
    assert judge(checks, {"z", "c"}, True) == ([f"listed row of nothing checked: {KEY}c",
                                                f"listed row of nothing checked: {KEY}z"], True)
    assert judge(checks, {"z", "c"}, False) == ([f"listed row of nothing checked: {KEY}c",
                                                 f"listed row of nothing checked: {KEY}z"], False)

    # a noted row does not hide a miss
    assert judge([check("a", False)], {"c"}, False)[1] is True


def test_known_keys_cover_rows_that_were_not_run():
    assert judge([check("a", True)], {"b"}, True, known=["a", "b"]) == ([], False)
    assert judge([check("a", True)], {"c"}, True, known=["a", "b"]) == ([f"listed row of nothing checked: {KEY}c"],
                                                                        True)


def test_nothing_listed_and_nothing_missed_passes():
    assert judge([check("a", True)], set(), True) == ([], False)
    assert judge([], set(), True) == ([], False)


# pending list

def test_rows_of_a_prefix_are_read():
    found = pending.rows(CASES / "good", KEY)
    print(found)
    assert found == {"sf_hot:3", "typical"}
    assert pending.rows(CASES / "good", "project:cascode:leakage:") == {"ff_bcs_hot"}
    assert pending.rows(CASES / "good", "project:cascode:enable:") == set()


class ListError(RuntimeError):
    pass


@pytest.mark.parametrize("name, words", [
    ("absent", "no pending list"),
    ("bare_row", "bare_row:3: the row 'project:cascode:headroom:' names nothing after"),
    ("twice", f"twice:3: {KEY}sf_hot:3 is listed twice"),
    ("not_text", "can't decode"),
])
def test_missing_or_garbled_list_fails(name, words):
    with pytest.raises(ListError) as error:
        pending.rows(CASES / name, KEY, ListError)
    print(error.value)
    assert words in str(error.value)


def test_folder_in_place_of_the_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.rows(tmp_path, KEY)
