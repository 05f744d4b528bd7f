import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = os.path.join(ROOT, "crossings", "run.tcl")
BENCHES = ["bias_tb_startup", "vtap_tb", "pfd_tb_pe", "cp_tb_match", "polarity", "div_tb_speed",
           "fcnt_tb", "buf_tb", "vco_tb", "osc", "startup"]
CORNERS = {"cold": -40, "hot": 125}
MET = "row bias_start, met on the schematic: 134.5 ns (at most 300) at {corner}"
MISSED = "row bias_start, missed on the schematic: 412.0 ns (at most 300) at {corner}"
TYPICAL_MISSED = "row bias_power, missed on the schematic: 0.41 mW (at most 0.3) at {corner}"


@pytest.fixture
def setup(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "bias_power"\nfigure = "b.p"\nmax = 0.3\n'
                      'corners = ["tt"]\nreason = "typical"\n\n'
                      '[[spec]]\nname = "bias_start"\nfigure = "b.t"\nmax = 300\n\n'
                      '[[spec]]\nname = "overlap_designed"\nfigure = "o.p"\nmin = 100\n'
                      'stretch = true\n')
    config = tmp_path / "cross.toml"
    config.write_text(f'include = "{limits}"\n' + "".join(
        f'\n[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 1.71\ntemp = {temp}\n'
        for name, temp in CORNERS.items()))
    logs = tmp_path / "logs"
    logs.mkdir()
    for corner in CORNERS:
        for bench in BENCHES:
            (logs / f"{bench}.{corner}.txt").write_text(MET.format(corner=corner) + "\ncpu_s = 1 0\n")
    return config, logs


def summary(config, logs):
    env = dict(os.environ, CROSSINGS_CONFIG=str(config), CROSSINGS_LOGS=str(logs))
    done = subprocess.run(["tclsh", SCRIPT, "summary"], env=env, capture_output=True, text=True)
    return done.returncode, done.stdout


def counts(out):
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line and
                 line.split(" = ")[0] in ("missed", "gaps"))
    return int(lines["missed"]), int(lines["gaps"])


def test_all_met(setup):
    rc, out = summary(*setup)
    assert rc == 0
    assert counts(out) == (0, 0)
    assert out.count(", met on") == 2 * len(BENCHES)


@pytest.mark.parametrize("where", [("bias_tb_startup", "cold"), ("startup", "hot")])
def test_one_missed(setup, where):
    config, logs = setup
    bench, corner = where
    (logs / f"{bench}.{corner}.txt").write_text(MISSED.format(corner=corner) + "\n")
    rc, out = summary(config, logs)
    assert rc == 1
    assert counts(out) == (1, 0)
    assert f"{bench} {corner}: row bias_start, missed" in out


def test_typical_row_not_counted(setup):
    config, logs = setup
    (logs / "osc.hot.txt").write_text(MET.format(corner="hot") + "\n"
                                      + TYPICAL_MISSED.format(corner="hot") + "\n")
    rc, out = summary(config, logs)
    assert rc == 0
    assert counts(out) == (0, 0)
    assert "(held at tt alone)" in out


def test_stretch_row_not_counted(setup):
    config, logs = setup
    (logs / "osc.cold.txt").write_text(
        MET.format(corner="cold") + "\n"
        + "row overlap_designed, missed on the schematic: 98.6 % (at least 100) at cold\n")
    rc, out = summary(config, logs)
    assert rc == 0
    assert counts(out) == (0, 0)
    assert "(stretch)" in out


def test_missing_log(setup):
    config, logs = setup
    (logs / "vco_tb.cold.txt").unlink()
    rc, out = summary(config, logs)
    assert rc == 1
    assert counts(out) == (0, 1)
    assert "vco_tb cold: no run" in out


def test_failed_run(setup):
    config, logs = setup
    (logs / "fcnt_tb.hot.txt").unlink()
    (logs / "fcnt_tb.hot.failed").write_text("ngspice: timestep too small\n")
    rc, out = summary(config, logs)
    assert rc == 1
    assert counts(out) == (0, 1)
    assert "fcnt_tb hot: failed" in out


def test_log_without_rows(setup):
    config, logs = setup
    (logs / "cp_tb_match.cold.txt").write_text("cp_tb_match cold: iup_ua=224\n")
    rc, out = summary(config, logs)
    assert rc == 1
    assert counts(out) == (0, 1)


def test_corner_without_temperature(setup, tmp_path):
    config, logs = setup
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.71\n')
    rc, _ = summary(garbled, logs)
    assert rc == 1


def test_unknown_corner(setup):
    config, logs = setup
    env = dict(os.environ, CROSSINGS_CONFIG=str(config), CROSSINGS_LOGS=str(logs))
    done = subprocess.run(["tclsh", SCRIPT, "bias_tb_startup", "warm"], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "not a corner" in done.stderr


def test_row_not_judged(setup):
    config, logs = setup
    (logs / "div_tb_speed.hot.txt").write_text("row divider_fmax, failed: no figure fmax_ok\n")
    rc, out = summary(config, logs)
    assert rc == 1
    assert counts(out) == (0, 1)
    assert "(not judged)" in out


def fake_run(setup, tmp_path, text, status):
    config, logs = setup
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "signoff").write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    (fake / "signoff").chmod(0o755)
    env = dict(os.environ, CROSSINGS_CONFIG=str(config), CROSSINGS_LOGS=str(logs),
               PATH=f"{fake}:{os.environ['PATH']}")
    done = subprocess.run(["tclsh", SCRIPT, "vco_tb", "cold"], env=env, capture_output=True,
                          text=True)
    return done.returncode, logs / "vco_tb.cold.txt", logs / "vco_tb.cold.failed"


@pytest.mark.parametrize("text, status, kept", [
    (MET.format(corner="cold"), 0, True),
    (MISSED.format(corner="cold"), 1, True),
    ("ngspice: timestep too small", 1, False),
    (MET.format(corner="cold"), 1, False),
    ("row bias_start, failed: no figure t_start_ns", 0, False),
    ("", 0, False),
])
def test_run_keeps_judged_logs(setup, tmp_path, text, status, kept):
    rc, log, failed = fake_run(setup, tmp_path, text, status)
    assert log.exists() == kept
    assert failed.exists() != kept
    assert (rc == 0) == kept
    if kept:
        body = log.read_text()
        assert "command = signoff sim" in body and "--at temp=-40" in body
        assert "commit = " in body
