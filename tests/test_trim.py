import pytest

from noovar import trim


def test_nearest_is_chosen():
    assert trim.select({14: 7.1, 15: 7.45, 16: 7.9}) == 15
    assert trim.select({16: 7.9, 15: 7.45, 14: 7.1}) == 15


def test_nearest_above_in_both_orders():
    assert trim.select({20: 7.2, 21: 7.6}) == 21
    assert trim.select({21: 7.6, 20: 7.2}) == 21


def test_tie_goes_to_lower_code():
    assert trim.select({9: 7.25, 10: 7.75}) == 9
    assert trim.select({10: 7.75, 9: 7.25}) == 9


def test_missing_measurement_fails():
    with pytest.raises(trim.TrimError):
        trim.select({})
    with pytest.raises(trim.TrimError):
        trim.select({3: None, 4: 7.5})
    with pytest.raises(trim.TrimError):
        trim.select({3: float("nan"), 4: 7.5})


def search(mean_code_of):
    codes = {}
    for _ in range(trim.MOST_RUNS):
        code = trim.next_code(codes)
        if code is None:
            break
        codes[code] = mean_code_of(code)
    return codes


@pytest.mark.parametrize("scale", [0.7, 0.85, 1.0, 1.15, 1.3])
def test_search_finds_the_nearest_code_within_six_runs(scale):
    def mean_code_of(code):
        return 7.5 * scale * (30 + code) / 46

    codes = search(mean_code_of)
    everything = {code: mean_code_of(code) for code in range(32)}
    assert len(codes) <= trim.MOST_RUNS
    assert trim.select(codes) == trim.select(everything)


def test_search_starts_at_mid_code():
    assert trim.next_code({}) == 16


def test_close_code_needs_no_neighbour():
    assert trim.settled({16: 8.23, 12: 7.51})
    assert trim.settled({12: 7.51, 16: 8.23})
    assert not trim.settled({16: 8.23, 12: 7.58})
    assert not trim.settled({16: 8.23})
    assert trim.next_code({16: 8.23, 12: 7.51}) is None


def test_far_code_still_gets_its_neighbour():
    assert trim.next_code({16: 8.23, 12: 7.56}) == 11
    assert trim.next_code({12: 7.44, 16: 8.23}) == 14
    assert trim.next_code({16: 8.23, 12: 7.44}) == 14


@pytest.mark.parametrize("scale, runs", [(1.0, 1), (8.2266 / 7.5, 2)])
def test_search_stops_early_on_a_close_code(scale, runs):
    def mean_code_of(code):
        return 7.5 * scale * (30 + code) / 46

    codes = search(mean_code_of)
    everything = {code: mean_code_of(code) for code in range(32)}
    assert len(codes) == runs
    assert trim.select(codes) == trim.select(everything)
