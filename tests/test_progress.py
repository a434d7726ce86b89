import io
import re

import pytest

from netcorr.spice.progress import Progress


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


class Terminal(io.StringIO):
    def isatty(self):
        return True


def run(total, hits, finished=None):
    stream, clock = io.StringIO(), Clock()
    progress = Progress("nldm buf_8 tt", total, hits, stream, clock)
    for _ in range(total - hits if finished is None else finished):
        clock.now += 2.0
        progress.advance()
    progress.close()
    return stream.getvalue().splitlines()


def done_counts(lines):
    return [int(re.search(r": (\d+)/\d+ decks", line).group(1)) for line in lines]


def test_line_at_each_tenth():
    assert done_counts(run(20, 0)) == [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20]


def test_no_line_before_the_first_tenth():
    assert done_counts(run(20, 0, finished=1)) == [0]
    assert done_counts(run(20, 0, finished=2)) == [0, 2]


def test_tenths_of_an_uneven_total():
    assert done_counts(run(25, 0)) == [0, 3, 5, 8, 10, 13, 15, 18, 20, 23, 25]


def test_small_total_gives_a_line_a_deck():
    assert done_counts(run(3, 0)) == [0, 1, 2, 3]


def test_cache_hits_count_as_done():
    lines = run(20, 5)
    assert done_counts(lines) == [5, 6, 8, 10, 12, 14, 16, 18, 20]
    assert all("5 cache hits" in line for line in lines)


def test_line_names_stage_count_hits_and_elapsed_time():
    lines = run(4, 1)
    assert lines[0] == "netcorr: nldm buf_8 tt: 1/4 decks, 1 cache hits, 0 s"
    assert lines[-1] == "netcorr: nldm buf_8 tt: 4/4 decks, 1 cache hits, 6 s"


def test_terminal_gets_a_bar():
    stream = Terminal()
    progress = Progress("pin capacitance buf_8 tt", 12, 2, stream)
    for _ in range(10):
        progress.advance()
    progress.close()
    text = stream.getvalue()
    assert "\r" in text and "12/12" in text and "netcorr:" not in text


def test_more_decks_than_the_total_fail():
    progress = Progress("stage", 1, 0, io.StringIO())
    progress.advance()
    with pytest.raises(ValueError):
        progress.advance()


@pytest.mark.parametrize("total, hits", [(0, 0), (3, 4), (3, -1)])
def test_impossible_counts_fail(total, hits):
    with pytest.raises(ValueError):
        Progress("stage", total, hits, io.StringIO())
