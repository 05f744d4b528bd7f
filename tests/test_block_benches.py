import os

import pytest

from conftest import ROOT
from spice import BenchError, run, values


def bench_lines(deck, first, last):
    """The lines of a bench deck from the one that starts with `first` to the one that starts
    with `last`, both kept."""
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    stripped = [l.strip() for l in lines]
    start = next(i for i, l in enumerate(stripped) if l.startswith(first))
    end = next(i for i, l in enumerate(stripped) if i > start and l.startswith(last))
    return "\n".join(stripped[start:end + 1])


# buf_tb: cml_buf's input capacitance from the fundamentals of v(inp) and i(vmp)

CIN = bench_lines("buf_tb.sp", "* input capacitance per side", "let cin_ff")


def cin_deck(load, phase_deg=0.0, probe="vmp", offset=0.9):
    return """cin known answer
Vs s 0 sin(%g 0.4 2.4e9 0 0 %g)
%s s inp 0
%s
.control
set num_threads=1
set fin = 2.4e9
tran 1p 6n 0 1p
let t0 = 2/2.4e9
let t1 = t0 + 10/2.4e9
%s
echo "cin_ff = $&cin_ff"
.endc
.end
""" % (offset, phase_deg, probe, load, CIN)


@pytest.mark.parametrize("phase", [0.0, 37.0])
def test_cin_reads_a_capacitor(tmp_path, phase):
    out = run(cin_deck("C1 inp 0 12f\nR1 inp 0 20k", phase), "cin", str(tmp_path))
    assert values(out, ["cin_ff"])["cin_ff"] == pytest.approx(12.0, rel=0.01)


def test_cin_twice_the_capacitor(tmp_path):
    out = run(cin_deck("C1 inp 0 24f\nR1 inp 0 20k"), "cin", str(tmp_path))
    assert values(out, ["cin_ff"])["cin_ff"] == pytest.approx(24.0, rel=0.01)


def test_cin_inductive_load_is_negative(tmp_path):
    # 100 nH at 2.4 GHz is -1/(w^2 L) = -44 fF; no dc across the coil
    out = run(cin_deck("L1 inp 0 100n\nR1 inp 0 20k", offset=0.0), "cin", str(tmp_path))
    assert values(out, ["cin_ff"])["cin_ff"] == pytest.approx(-43.98, rel=0.01)


def test_cin_missing_probe_fails(tmp_path):
    with pytest.raises(BenchError):
        out = run(cin_deck("C1 inp 0 12f", probe="vother"), "cin", str(tmp_path))
        values(out, ["cin_ff"])


# pfd_tb_pe: the reset widths at equal phase, less the phase that case 6 has at the pins

RESET = bench_lines("pfd_tb_pe.sp", "* reset width at equal phase", "let pin_phase_ps")


def reset_deck(t_ref, t_fb, w_up, w_dn):
    """Case 6's pins as ideal pulses after 40 ns (ns): ref and f6 rise at t_ref and t_fb, up6
    with ref and dn6 with fb, lasting w_up and w_dn."""

    def pulse(node, t0, w):
        return "V%s %s 0 pwl(0 0 %gn 0 %gn 1.8 %gn 1.8 %gn 0)" % (
            node, node, t0 - 0.01, t0 + 0.01, t0 + w - 0.01, t0 + w + 0.01)
    return """reset known answer
%s
%s
%s
%s
.control
set num_threads=1
tran 1p 45n 0 5p
let vh = 0.9
meas tran tr6 WHEN v(ref6)=$&vh RISE=1 TD=36n
meas tran tf6 WHEN v(f6)=$&vh RISE=1 TD=36n
%s
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "pin_phase_ps = $&pin_phase_ps"
.endc
.end
""" % (pulse("ref6", t_ref, 3), pulse("f6", t_fb, 3), pulse("up6", t_ref, w_up),
       pulse("dn6", t_fb, w_dn), RESET)


def test_reset_fb_early_goes_to_dn(tmp_path):
    # fb 0.038 ns early: dn carries the phase on top of its 0.340 ns reset width
    out = run(reset_deck(40.0, 39.962, 0.345, 0.378), "reset", str(tmp_path))
    v = values(out, ["reset_ps", "reset_dn_ps", "pin_phase_ps"])
    assert v["pin_phase_ps"] == pytest.approx(-38.0, abs=0.5)
    assert v["reset_ps"] == pytest.approx(345.0, abs=0.5)
    assert v["reset_dn_ps"] == pytest.approx(340.0, abs=0.5)


def test_reset_fb_late_goes_to_up(tmp_path):
    out = run(reset_deck(40.0, 40.038, 0.383, 0.340), "reset", str(tmp_path))
    v = values(out, ["reset_ps", "reset_dn_ps", "pin_phase_ps"])
    assert v["pin_phase_ps"] == pytest.approx(38.0, abs=0.5)
    assert v["reset_ps"] == pytest.approx(345.0, abs=0.5)
    assert v["reset_dn_ps"] == pytest.approx(340.0, abs=0.5)


# fcnt_tb: the count from the 14 bits, read at half the supply 5 ns and 25 ns after en falls

COUNT = bench_lines("fcnt_tb.sp", "let count = 0", 'echo "held_err')


def count_deck(early, late, high=1.8, low=0.0, bits=14):
    """Bit k of `early` until 10 ns and of `late` after it, as levels `high` and `low`; the
    count is read at 6 ns and 20 ns."""
    sources = []
    for k in range(bits):
        v1 = high if early >> k & 1 else low
        v2 = high if late >> k & 1 else low
        sources.append("V%d cnt%d 0 pwl(0 %g 10n %g 10.1n %g)" % (k, k, v1, v1, v2))
    return """count known answer
.param vdd=1.8
.csparam ncyc=1536
.csparam tcount=6n
.csparam theld=20n
.csparam vth={vdd/2}
%s
.control
set num_threads=1
tran 0.1n 25n
%s
.endc
.end
""" % ("\n".join(sources), COUNT)


def test_count_reads_the_window(tmp_path):
    out = run(count_deck(1536, 1536), "count", str(tmp_path))
    v = values(out, ["count_err", "held_err"])
    assert (v["count_err"], v["held_err"]) == (0, 0)


def test_count_weights_every_bit(tmp_path):
    # 1535 sets bits 0-8 and 10, 8193 bits 0 and 13: a wrong weight or order moves both
    out = run(count_deck(1535, 8193), "count", str(tmp_path))
    v = values(out, ["count_err", "held_err"])
    assert v["count_err"] == -1
    assert v["held_err"] == 8193 - 1535


def test_count_held_reads_a_later_change(tmp_path):
    out = run(count_deck(1537, 1536), "count", str(tmp_path))
    v = values(out, ["count_err", "held_err"])
    assert (v["count_err"], v["held_err"]) == (1, -1)


@pytest.mark.parametrize("high, low, expect", [(1.0, 0.0, 0), (0.8, 0.0, -1536), (1.8, 0.95, 16383 - 1536)])
def test_count_threshold_is_half_the_supply(tmp_path, high, low, expect):
    out = run(count_deck(1536, 1536, high=high, low=low), "count", str(tmp_path))
    assert values(out, ["count_err"])["count_err"] == expect


def test_count_missing_bit_fails(tmp_path):
    with pytest.raises(BenchError):
        out = run(count_deck(1536, 1536, bits=13), "count", str(tmp_path))
        values(out, ["count_err", "held_err"])
