import re

import pytest

from spice import BenchError, _ngspice, values
from test_block_benches import bench_lines

# div_tb_release: extra fdiv pulses after each of twelve releases, and the spread of the first edge

COUNT = bench_lines("div_tb_release.sp", "let fmin = 1e9", 'echo "first_spread_n$&nn')
TCK = 1 / 2.4e9
N = 16
VDD = 1.8


def pwl(name, points):
    return "V%s %s 0 pwl(%s)\n" % (name, name, " ".join("%.6e %.4g" % p for p in points))


def pulses(rises, high_from_start=False, t_low=None):
    """fdiv: a 10 ps edge up at each rise, high for two input periods; optionally high from the
    start until t_low, as the held chain leaves it."""
    pts = [(0, VDD if high_from_start else 0.0)]
    if high_from_start:
        pts += [(t_low, VDD), (t_low + 10e-12, 0.0)]
    for t in rises:
        pts += [(t - 5e-12, 0.0), (t + 5e-12, VDD), (t + 2 * TCK, VDD), (t + 2 * TCK + 10e-12, 0.0)]
    return pts


def release_deck(firsts, extra_at=None, drop_first=None, no_release=None, held_high=False):
    """Twelve releases tck/6 apart from 2 ns; divider k's first fdiv edge firsts[k] input periods
    after its release and the next N periods later."""
    lines = []
    for k in range(12):
        rel = 2e-9 + k * TCK / 6
        if k == no_release:
            lines.append(pwl("rstb%d" % k, [(0, 0.0), (30e-9, 0.0)]))
        else:
            lines.append(pwl("rstb%d" % k, [(0, 0.0), (rel - 5e-12, 0.0), (rel + 5e-12, VDD)]))
        rises = [rel + firsts[k] * TCK, rel + (firsts[k] + N) * TCK]
        if k == drop_first:
            rises = rises[1:]
        if k == extra_at:
            rises = [rel + 3 * TCK] + rises
        lines.append(pwl("fdiv%d" % k, pulses(rises, held_high, rel + 0.4e-9)))
    return """release known answer
%s
.control
set num_threads=1
tran 5p 22n 0 5p
let vth = %g
let tck = %g
let nn = %d
let extra = 0
let nrel = 12
%s
echo "rel_extra = $&extra"
.endc
.end
""" % ("".join(lines), VDD / 2, TCK, N, COUNT)


MAY_FAIL = ("rel", "f1", "f2")


def read(tmp_path, deck):
    """Run the deck as signoff runs the bench: a failed measurement of the bench's may_fail list
    is allowed, any other error line fails."""
    code, out = _ngspice(deck, "release", str(tmp_path))
    names = "|".join(MAY_FAIL)
    allowed = re.compile(r"meas tran (%s) when .* failed!|measure\s+(%s)\s+when" % (names, names))
    bad = [l for l in out.splitlines()
           if re.search(r"^\s*Error|error:|Fatal|failed", l, re.IGNORECASE)
           and not allowed.search(l)]
    if code != 0 or bad:
        raise BenchError("ngspice failed (exit %d): %s" % (code, "; ".join(bad[:3])))
    return values(out, ["rel_extra", "first_min_n16", "first_max_n16", "first_spread_n16"])


def test_clean_releases_count_no_extra(tmp_path):
    v = read(tmp_path, release_deck([N + 1] * 12))
    assert v["rel_extra"] == 0
    assert v["first_min_n16"] == pytest.approx(N + 1, abs=0.01)
    assert v["first_spread_n16"] == pytest.approx(0, abs=0.01)


def test_held_high_fdiv_is_not_an_edge(tmp_path):
    v = read(tmp_path, release_deck([N + 1] * 12, held_high=True))
    assert v["rel_extra"] == 0
    assert v["first_max_n16"] == pytest.approx(N + 1, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(tmp_path, order):
    firsts = [N + k / 6 for k in range(12)][::order]
    v = read(tmp_path, release_deck(firsts))
    assert v["rel_extra"] == 0
    assert v["first_min_n16"] == pytest.approx(N, abs=0.01)
    assert v["first_max_n16"] == pytest.approx(N + 11 / 6, abs=0.01)
    assert v["first_spread_n16"] == pytest.approx(11 / 6, abs=0.01)


def test_early_extra_pulse_counts(tmp_path):
    # one more edge in the window, and the first one early
    v = read(tmp_path, release_deck([N + 1] * 12, extra_at=5))
    assert v["rel_extra"] == 2


def test_missing_first_edge_counts(tmp_path):
    v = read(tmp_path, release_deck([N + 1] * 12, drop_first=2))
    assert v["rel_extra"] == 1


def test_early_first_edge_counts(tmp_path):
    firsts = [N + 1] * 12
    firsts[9] = N - 2
    v = read(tmp_path, release_deck(firsts))
    assert v["rel_extra"] == 1
    assert v["first_min_n16"] == pytest.approx(N - 2, abs=0.01)


def test_missing_release_counts(tmp_path):
    v = read(tmp_path, release_deck([N + 1] * 12, no_release=7))
    assert v["rel_extra"] >= 1


def test_missing_fdiv_node_counts(tmp_path):
    # its measurements fail as a divider with no edge does, so the row's 0 is missed
    deck = release_deck([N + 1] * 12).replace("Vfdiv3 fdiv3", "Vother3 other3")
    assert read(tmp_path, deck)["rel_extra"] == 2


def test_garbled_deck_fails(tmp_path):
    deck = release_deck([N + 1] * 12).replace("let nn = 16", "let nn = ")
    with pytest.raises(BenchError):
        read(tmp_path, deck)


def test_window_deck_counts_the_same_way():
    window = bench_lines("div_tb_window.sp", "let fmin = 1e9", 'echo "first_spread_n$&nn')
    assert window == COUNT
