import math
import os

import pytest

from conftest import CASES
from beh import FIGURES, BehError, deck_params, deck_value, parse, rising_events

# a distinct value for each figure, in the lines that the deck echoes
KNOWN = {name: 0.5 + 1.25 * k for k, name in enumerate(FIGURES)}
LOG = ("Circuit: loop_beh\nNo. of Data Rows : 100001\n"
       + "".join("%s = %r\n" % (name, value) for name, value in KNOWN.items())
       + "Note: Simulation executed from .control section\n")
NAME = FIGURES[1]
LINE = "%s = %r\n" % (NAME, KNOWN[NAME])

DECK = """loop_beh
.param fref = 100e6  ; Hz
.param n=24
.param tstop = 2e-6
.param tdref  = {tdiv + 1e-9}  ; s
"""


# parse

def test_parse_known():
    assert len(FIGURES) >= 2
    assert parse(LOG) == KNOWN


@pytest.mark.parametrize("bad", [
    "",                                                    # missing
    LINE + LINE,                                           # twice
    NAME + " = nan\n",
    NAME + " = inf\n",
    NAME + " = 1.5V\n",
    NAME + " =\n",
])
def test_parse_missing_or_garbled_fails(bad):
    with pytest.raises(BehError, match=NAME):
        parse(LOG.replace(LINE, bad))


# deck_params and deck_value

def test_deck_values():
    assert deck_params(DECK) == ["fref", "n", "tstop", "tdref"]
    assert float(deck_value(DECK, "fref")) == 100e6
    assert float(deck_value(DECK, "n")) == 24
    assert deck_value(DECK, "tdref") == "{tdiv + 1e-9}"


def test_deck_value_missing_fails():
    with pytest.raises(BehError):
        deck_value(DECK, "settle_ppm")


# rising_events, on an eprint listing in ngspice's layout

def test_rising_events_rising_only():
    # rising at 3.1, 13.1, ... ns; falling 5 ns later; the first 1 comes out of U, not 0
    assert rising_events(os.path.join(CASES, "fdiv_events.txt")) == pytest.approx(
        [13.1e-9, 23.1e-9, 33.1e-9, 43.1e-9], rel=1e-12, abs=0)


def test_rising_events_missing_file_fails(tmp_path):
    with pytest.raises(BehError):
        rising_events(str(tmp_path / "none.txt"))


def test_rising_events_too_few_fails(tmp_path):
    path = os.path.join(CASES, "fdiv_events.txt")
    with pytest.raises(BehError, match="fewer than 5"):
        rising_events(path, least=5)
    text = open(path).read()
    (tmp_path / "short.txt").write_text(text.split("3.310000000e-08")[0])
    with pytest.raises(BehError, match="fewer than 3"):
        rising_events(str(tmp_path / "short.txt"))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(BehError):
        rising_events(str(tmp_path / "empty.txt"))


def test_rising_events_garbled_line_fails():
    with pytest.raises(BehError):
        rising_events(os.path.join(CASES, "fdiv_garbled.txt"))
