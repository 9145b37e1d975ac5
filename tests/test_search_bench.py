import pytest

from gistel import search_bench, trim, trim_bench

PRODUCT = 0.35


def rises_for(bandwidths):
    return {code: PRODUCT / bandwidth for code, bandwidth in enumerate(bandwidths)}


@pytest.fixture
def stepped(monkeypatch):
    """rise_times from a table, with the codes that the bench asked for."""
    asked = []

    def install(bandwidths):
        table = rises_for(bandwidths)

        def rise_times(includes, codes, folder, gain=None):
            asked.append(list(codes))
            return [(code, table[code]) for code in codes]

        monkeypatch.setattr(trim_bench, "rise_times", rise_times)
        return asked

    return install


def full_choice(bandwidths, gain=0):
    return trim.choose_code_from_rise(sorted(rises_for(bandwidths).items()), PRODUCT, trim_bench.target_hz(gain))


def test_window_round_the_searched_code_gives_the_full_choice(stepped):
    bandwidths = [0.70e6 * 1.028 ** code for code in trim.CODES]
    asked = stepped(bandwidths)
    assert search_bench.production_code([], None, 0, 13, PRODUCT) == full_choice(bandwidths) == 13
    assert asked == [list(range(11, 16))]


def test_window_widens_when_the_best_code_is_at_its_edge(stepped):
    bandwidths = [0.70e6 * 1.028 ** code for code in trim.CODES]
    asked = stepped(bandwidths)
    # a search that ended four codes low still yields the procedure's code
    assert search_bench.production_code([], None, 0, 9, PRODUCT) == 13
    assert asked[0] == list(range(7, 12))
    assert all(code not in asked[0] for codes in asked[1:] for code in codes)


def test_window_stops_at_the_ends_of_the_range(stepped):
    bandwidths = [1.2e6 * 1.02 ** code for code in trim.CODES]
    stepped(bandwidths)
    assert search_bench.production_code([], None, 0, 3, PRODUCT) == full_choice(bandwidths) == 0
    slow = [0.5e6 * 1.02 ** code for code in trim.CODES]
    stepped(slow)
    assert search_bench.production_code([], None, 0, 29, PRODUCT) == full_choice(slow) == 31


def test_window_keeps_the_lower_code_of_a_tie(stepped):
    bandwidths = [0.80e6 + 0.02e6 * code for code in trim.CODES]
    # 0.98 and 1.02 MHz lie equally far from the target
    bandwidths[10] = 1.02e6
    bandwidths[9] = 0.98e6
    stepped(bandwidths)
    assert search_bench.production_code([], None, 0, 10, PRODUCT) == full_choice(bandwidths) == 9


def test_a_window_that_is_not_monotonic_takes_every_code(stepped):
    bandwidths = [0.70e6 * 1.028 ** code for code in trim.CODES]
    # a dip inside the window, and the true best code far from the searched one
    bandwidths[12] = bandwidths[14] * 1.01
    bandwidths[25] = 1.0e6
    asked = stepped(bandwidths)
    assert search_bench.production_code([], None, 0, 13, PRODUCT) == full_choice(bandwidths)
    assert sorted(code for codes in asked for code in codes) == list(trim.CODES)
