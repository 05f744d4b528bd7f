import os
import re

import pytest

import cosim
from conftest import ROOT
from cosim import CosimError, build
from spice import run, values

DECK = os.path.join(ROOT, "model", "cosim_check.sp")
T_REF = 10e-9
T_WRITE = 45e-9
DELAY = 100e-12          # d_cosim's output delay in the deck
BAND_BITS = ["d_band%d" % k for k in range(4, -1, -1)]
ICP_BITS = ["d_icp%d" % k for k in range(5, -1, -1)]
P_BITS = ["d_p%d" % k for k in range(2, -1, -1)]


# Cycles after the write edge, from rtl/seq.sv, rtl/band_search.sv and rtl/fcnt_window.sv. The
# sequencer sees enable one edge after the write and holds the bias for 50 cycles; the search asks
# for its first window one edge after it starts. From a request, a window takes one edge to start,
# 2 of clear, 16 of settling, its length with fcnt_en high, 2 of hold, and one edge for the search
# to take the count and ask for the next.
def window(length):
    return 1 + 2 + 16 + length + 2 + 1


FIRST_REQUEST = 1 + 50 + 1
LENGTHS = [32, 32, 32, 128, 128]
BIT0_DONE = FIRST_REQUEST + sum(window(n) for n in LENGTHS)     # 514

CASES = {
    # 10 counts a cycle against 12: no trial bit kept, the pair (0, 1) is counted and band 0 is
    # still too slow; the pair's request, its window, CHECK, FINISH, then the sequencer
    "slow": {"f2": 1.0e9, "bands": [16, 8, 4, 2, 1, 0], "lengths": LENGTHS + [128],
             "cal_err": BIT0_DONE + 1 + window(128) + 3},
    # 14 counts a cycle: every bit kept, band 31 has no slower side, so no pair count
    "fast": {"f2": 1.4e9, "bands": [16, 24, 28, 30, 31], "lengths": LENGTHS,
             "cal_err": BIT0_DONE + 3},
}


def test_expected_cycles():
    assert BIT0_DONE == 514
    assert CASES["slow"]["cal_err"] == 668
    assert CASES["fast"]["cal_err"] == 517


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return build(str(tmp_path_factory.mktemp("cosim")))


def deck_copy(f2, library):
    text = open(DECK).read()
    text, n_lib = re.subn(r'simulation="[^"]*"', 'simulation="%s"' % library, text)
    text, n_f2 = re.subn(r"^\.param f2 *= *\S+", ".param f2 = %r" % f2, text, flags=re.M)
    assert (n_lib, n_f2) == (1, 1)
    return text


def events(out):
    """The eprint table: a list of (time, {node: 0 or 1})."""
    lines = out.splitlines()
    start = lines.index("Time or Step")
    names, k = [], start + 1
    while lines[k].strip():
        names.append(lines[k].strip())
        k += 1
    rows = []
    for line in lines[k:]:
        fields = line.split()
        if not fields:
            if rows:
                break
            continue
        assert len(fields) == len(names) + 1, line
        assert all(f[0] in "01" for f in fields[1:]), line
        rows.append((float(fields[0]), {n: int(f[0]) for n, f in zip(names, fields[1:])}))
    return rows


def code(state, bits):
    return int("".join(str(state[b]) for b in bits), 2)


def cycle(t):
    """Rising ref edge of an output event, counted from the write edge."""
    c = (t - DELAY - T_WRITE) / T_REF
    assert abs(c - round(c)) < 1e-4, t
    return round(c)


def edges(rows, node):
    """(cycle, value) of each change of node after the reset row."""
    found = []
    for (t0, s0), (t1, s1) in zip(rows, rows[1:]):
        if s1[node] != s0[node] and t1 > 1e-9:
            found.append((cycle(t1), s1[node]))
    return found


@pytest.mark.parametrize("case", sorted(CASES))
def test_cold_start_ends_in_cal_err(case, library, tmp_path):
    want = CASES[case]
    out = run(deck_copy(want["f2"], library), "cosim_" + case, str(tmp_path))
    rows = events(out)

    # reset: every output at its reset value one output delay after t = 0
    t_reset, reset = rows[1]
    assert t_reset == pytest.approx(DELAY, abs=1e-15)
    assert (reset["d_pd"], reset["d_pfd_rst"], reset["d_cp_en"], reset["d_tap_en"]) == (1, 1, 0, 0)
    assert (code(reset, BAND_BITS), code(reset, ICP_BITS), code(reset, P_BITS)) == (16, 14, 4)

    # the band path and cal_err
    bands = [code(rows[1][1], BAND_BITS)]
    for _, s in rows[2:]:
        if code(s, BAND_BITS) != bands[-1]:
            bands.append(code(s, BAND_BITS))
    assert bands == want["bands"]
    assert edges(rows, "d_cal_err") == [(want["cal_err"], 1)]

    # pd, the taps, the pump and the 2/3 chain: on at the edge after the write; the error keeps the
    # 0.9 V tap and holds the chain; the loop never closes
    assert edges(rows, "d_pd") == [(1, 0)]
    assert edges(rows, "d_tap_en") == [(1, 1)]
    assert edges(rows, "d_cp_en") == [(1, 1)]
    assert edges(rows, "d_div_rstb") == [(1, 1), (want["cal_err"], 0)]
    for node in ("d_tap1", "d_tap0", "d_pfd_rst", "d_lock", "d_cal_done"):
        assert edges(rows, node) == [], node
    assert all(code(s, ICP_BITS) == 14 and code(s, P_BITS) == 4 for _, s in rows[1:])

    # fcnt_en: one window a count, each on one band, after its request's clear and settling
    fcnt = edges(rows, "d_fcnt_en")
    rises = [c for c, v in fcnt if v == 1]
    falls = [c for c, v in fcnt if v == 0]
    assert [c for c, _ in fcnt] == sorted(c for c, _ in fcnt)
    assert [b - a for a, b in zip(rises, falls)] == want["lengths"]
    requests = [FIRST_REQUEST]
    for n in LENGTHS[:-1]:
        requests.append(requests[-1] + window(n))
    requests.append(BIT0_DONE + 1)
    assert rises == [r + 1 + 2 + 16 for r in requests[:len(rises)]]
    timeline = [(-1, reset)] + [(cycle(t), s) for t, s in rows[2:]]
    for rise, fall, band in zip(rises, falls, want["bands"]):
        before = [s for c, s in timeline if c < rise][-1]
        inside = [s for c, s in timeline if rise <= c <= fall]
        assert code(before, BAND_BITS) == band and before["d_pd"] == 0
        assert all(code(s, BAND_BITS) == band and s["d_pd"] == 0 for s in inside)

    # the same through the dac bridges
    figures = values(out, ["cal_err_cycle", "band_end"])
    assert figures["cal_err_cycle"] == pytest.approx(want["cal_err"], abs=0.05)
    assert figures["band_end"] == want["bands"][-1]


def test_build_fails_on_bad_source(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ctrl_cosim (input logic [1:0] in_bits, output logic out_bits);\n"
                      "    assign out_bits = in_bits[0] &;\nendmodule\n")
    monkeypatch.setattr(cosim, "SOURCES", [str(broken)])
    with pytest.raises(CosimError, match="vlnggen failed"):
        build(str(tmp_path / "out"))
    assert not os.path.exists(tmp_path / "out" / "ctrl_cosim.so")
