import pytest

import cal
import expect  # tb/expect.py


def synthetic(step_khz=20000, top_khz=2700000, slope_khz_per_50mv=-2500):
    """32 bands 20 MHz apart at 0.9 V, each falling 50 MHz/V: band b, vctrl mv -> kHz."""
    return {(b, mv): top_khz - b * step_khz + (mv - 900) // 50 * slope_khz_per_50mv
            for b in range(32) for mv in expect.GRID_MV}


def test_placed_known():
    table = synthetic()
    # band 10 at 2.5 GHz, band 9 at 2.52 GHz: 0.4 step up is 2.508 GHz
    scale = expect.placed(table, 10, 0.4)
    assert 2.5e9 * scale + 0.4 * 20e6 * scale == pytest.approx(2.4e9, rel=1e-12)
    scale = expect.placed(table, 10, -0.6)
    assert (2.5e9 - 0.6 * 20e6) * scale == pytest.approx(2.4e9, rel=1e-12)
    assert expect.placed(table, 10, 0.4, n=30) == pytest.approx(30 / 24 * expect.placed(table, 10, 0.4))


@pytest.mark.parametrize("steps, band", [(0.4, 10), (0.6, 9), (-0.4, 10), (-0.6, 11)])
def test_case_ends_on_nearest_band(steps, band):
    table = synthetic()
    found, got, code, ok, counts = expect.Case("x", table, scale=expect.placed(table, 10, steps)).expect()
    assert (found, got, ok, counts) == (1, band, 1, 6)
    # 50 MHz/V over one 0.2 V tap step, scaled by about 0.96: dcount = 10 MHz * 0.96 * 256 /
    # 100 MHz = 24.6, 24 between the floors here, code = TRIM_K * 24 / (2 * 24)
    assert code == (2 * cal.TRIM_K * 24 + 2 * 24) // (4 * 24)


def test_forced_dcount_and_dead_oscillator():
    table = synthetic()
    scale = expect.placed(table, 10, 0.3)
    assert expect.Case("d", table, scale=scale, force_dcount=0).expect()[2:4] == (63, 0)
    assert expect.Case("d", table, scale=scale, force_dcount=4000).expect()[2:4] == (1, 0)
    assert expect.Case("d", table, scale=scale, force_dcount=72).expect()[2:4] == (8, 1)       # 45 * 24 / 144 = 7.5
    assert expect.Case("dead", table, scale=scale, start=-1).expect() == (0, 0, 0, 0, 0)


def test_bump_is_applied_to_one_band_and_window():
    table = synthetic()
    case = expect.Case("b", table, scale=1.0, bump=(4, 32, 1))
    assert case.count_at(4, 32) == cal.count(table[(4, 900)] * 1000.0, 100e6, 32) + 1
    assert case.count_at(4, 128) == cal.count(table[(4, 900)] * 1000.0, 100e6, 128)
    assert case.count_at(5, 32) == cal.count(table[(5, 900)] * 1000.0, 100e6, 32)


def test_read_table_refuses_bad_input(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("# title\n0 450 2700000\n")
    with pytest.raises(ValueError):
        expect.read_table(str(path))                   # too few points
    path.write_text("0 450 27000o0\n")
    with pytest.raises(ValueError):
        expect.read_table(str(path))                   # garbled
    with pytest.raises(OSError):
        expect.read_table(str(tmp_path / "missing.txt"))
