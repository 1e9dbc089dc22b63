# ==============================================================================
# test_spice.py    ngspice runner and raw reader
# ==============================================================================

import numpy as np
import pytest

from model import spice

RC_DECK = """* rc step
v1 a 0 pwl(0 0 10p 0 11p 1)
r1 a b 1k
c1 b 0 10f
.control
tran 0.1p 100p
linearize v(a) v(b)
write rc.raw v(a) v(b)
meas tran vb_end find v(b) at={stop}
.endc
.end
"""


def test_rc_step_known_answer(tmp_path):
    log = spice.run(RC_DECK.format(stop="90p"), tmp_path, "rc")
    vectors = spice.read_raw(tmp_path / "rc.raw")
    spice.check_finished(vectors, 100e-12)
    time, output = vectors["time"], vectors["v(b)"]
    # tau = 10 ps: one time constant after the step the output reaches 1 - 1/e
    at_tau = np.interp(21e-12, time, output)
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert spice.measures(log, ["vb_end"])["vb_end"] == pytest.approx(1 - np.exp(-7.95), abs=0.01)


def test_short_transient_fails(tmp_path):
    spice.run(RC_DECK.format(stop="90p"), tmp_path, "rc")
    vectors = spice.read_raw(tmp_path / "rc.raw")
    with pytest.raises(spice.SpiceError):
        spice.check_finished(vectors, 200e-12)


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError):
        spice.measures("gain = 3\n", ["loss"])
    with pytest.raises(spice.SpiceError):
        spice.measures("loss = failed\n", ["loss"])
    assert spice.measures("loss = 3\nloss = 4\n", ["loss"])["loss"] == 4


def test_garbled_raw_fails(tmp_path):
    spice.run(RC_DECK.format(stop="90p"), tmp_path, "rc")
    raw = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(raw[:-16])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "cut.raw")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "text.raw")


def test_signoff_corner_reads_the_bench_environment(monkeypatch, tmp_path):
    settings = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "0.665", "SIGNOFF_HEADER": "h.spice",
                "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path)}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    corner = spice.signoff_corner("lane")
    assert corner["name"] == "ss_hot" and corner["vdd"] == 0.665
    assert corner["folder"] == tmp_path and corner["netlist"] == "n.spice"
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        spice.signoff_corner("lane")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(ValueError):
        spice.signoff_corner("lane")


def test_spiceinit_is_written_once_and_whole(tmp_path):
    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert text.startswith("set num_threads=1\n") and "bsimcmg.osdi" in text
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode and path.read_text() == text
    # a stale file is replaced by a new one, never rewritten in place
    path.write_text("set num_threads=4\n")
    stale = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == text and path.stat().st_ino != stale
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_without_device_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError):
        spice.write_spiceinit(tmp_path)
