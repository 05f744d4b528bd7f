import pytest

from tclproc import call_proc


def tcl(call, text, tmp_path):
    """A proc of flow/flow.tcl on `text`."""
    return call_proc("set env(FLOW_STEP) procs\nsource flow/flow.tcl", call, text, tmp_path)


TIMING = """worst slack max 1.234
setup_slack_ns = 1.234
hold_slack_ns = -0.057
power_mw = 2.5e-01
"""


def test_figure_known(tmp_path):
    assert tcl("figure $text setup_slack_ns", TIMING, tmp_path) == "1.234"
    assert tcl("figure $text hold_slack_ns", TIMING, tmp_path) == "-0.057"
    assert tcl("figure $text power_mw", TIMING, tmp_path) == "2.5e-01"
    assert tcl("figure $text drc_errors", "drc_errors = 12\n", tmp_path) == "12"


@pytest.mark.parametrize("text", ["", "setup_slack_ns = \n", "setup_slack_ns = 0.1ns\n",
                                  "setup_slack_ns = 1\nsetup_slack_ns = 2\n", "setup_slack_ns: 0.1\n",
                                  "setup_slack_ns = INF\n", "setup_slack_ns = -\n"])
def test_figure_missing_or_garbled_fails(text, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("figure $text setup_slack_ns", text, tmp_path)


def test_worst_in_both_orders(tmp_path):
    assert tcl("worst {0.25 -0.5}", "", tmp_path) == "-0.5"
    assert tcl("worst {-0.5 0.25}", "", tmp_path) == "-0.5"
    assert tcl("worst {3.5 1.75}", "", tmp_path) == "1.75"
    assert tcl("worst {1.75 3.5}", "", tmp_path) == "1.75"


@pytest.mark.parametrize("slacks", ["{}", "{0.1 x}", "{0.1 {}}"])
def test_worst_missing_or_garbled_fails(slacks, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("worst %s" % slacks, "", tmp_path)


def lyrdb(items):
    body = "".join("  <item>\n   <category>'m1.2'</category>\n  </item>\n" for _ in range(items))
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories/>\n"
            " <items>\n%s </items>\n</report-database>\n" % body)


def test_drc_markers_known(tmp_path):
    assert tcl("drc_markers $text", lyrdb(0), tmp_path) == "0"
    assert tcl("drc_markers $text", lyrdb(3), tmp_path) == "3"


@pytest.mark.parametrize("text", ["", "drc_errors = 0\n", lyrdb(2)[:-20]])
def test_drc_markers_missing_or_cut_fails(text, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("drc_markers $text", text, tmp_path)


MATCH = """Subcircuit summary:
Circuit 1: ctrl                             |Circuit 2: ctrl
Number of devices: 2210                     |Number of devices: 2210
Number of nets: 1033                        |Number of nets: 1033
Netlists match uniquely.
Cells have no pins;  pin matching not needed.

Final result: Circuits match uniquely.
.
"""

MISMATCH = """Number of devices: 2210                     |Number of devices: 2209 **Mismatch**
Number of nets: 1033                        |Number of nets: 1034 **Mismatch**
Netlists do not match.

Final result: Netlists do not match.
"""


def test_lvs_known(tmp_path):
    assert tcl("lvs_mismatches $text", MATCH, tmp_path) == "0"
    assert tcl("lvs_mismatches $text", MISMATCH, tmp_path) == "2"
    properties = MATCH.replace("Final result:", "Property errors were found.\nFinal result:")
    assert tcl("lvs_mismatches $text", properties, tmp_path) == "1"
    bare = "Final result: Netlists do not match.\n"
    assert tcl("lvs_mismatches $text", bare, tmp_path) == "1"


@pytest.mark.parametrize("text", ["", "Netlists match uniquely.\n", "Circuits match uniquely.\n"])
def test_lvs_without_a_verdict_fails(text, tmp_path):
    with pytest.raises(RuntimeError):
        tcl("lvs_mismatches $text", text, tmp_path)
