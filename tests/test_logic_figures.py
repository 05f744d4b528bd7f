import pytest

from tclproc import call_proc


def tcl(call, text, tmp_path):
    """A proc of tb/figures.tcl on `text`."""
    return call_proc("source tb/figures.tcl", call, text, tmp_path)


LOG = """lock_cycles_fref_100 = 1872
FAIL manual: no lock
lock_cycles_n16 = 2022
lock_cycles_n30 = 1873
failures = 3
"""


def test_figure_known(tmp_path):
    assert tcl("figure $text failures", LOG, tmp_path) == "3"
    assert tcl("figure $text failures", "failures = 0\n", tmp_path) == "0"
    assert tcl("figure $text reset_failures", "x\nreset_failures = 12\n", tmp_path) == "12"


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 3x\n", "failures = 1\nfailures = 2\n",
                                  "failures: 0\n", "lock_cycles_a = 5\n"])
def test_figure_missing_or_garbled_fails(text, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("figure $text failures", text, tmp_path)


def test_worst_lock_in_both_orders(tmp_path):
    assert tcl("worst_lock $text", LOG, tmp_path) == "2022"
    reordered = "lock_cycles_n16 = 2022\nlock_cycles_fref_100 = 1872\nlock_cycles_n30 = 1873\n"
    assert tcl("worst_lock $text", reordered, tmp_path) == "2022"
    assert tcl("worst_lock $text", "lock_cycles_a = 15\nlock_cycles_b = 150\n", tmp_path) == "150"
    assert tcl("worst_lock $text", "lock_cycles_a = 150\nlock_cycles_b = 15\n", tmp_path) == "150"


@pytest.mark.parametrize("text", ["failures = 0\n", "lock_cycles_a = 10\nlock_cycles_b = 1o0\n",
                                  "lock_cycles_a = \n"])
def test_worst_lock_missing_or_garbled_fails(text, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("worst_lock $text", text, tmp_path)
