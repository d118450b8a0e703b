import pytest

from coiquad import ngspice
from coiquad.ngspice import SimulationError

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


RC = """* rc step
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran tdelay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
{extra}
set wr_singlescale
set wr_vecnames
wrdata {data} v(a) v(b)
.endc
.end
"""


def test_known_rc_delay(tmp_path):
    deck = write(tmp_path, "rc.sp", RC.format(extra="", data=tmp_path / "rc.txt"))
    text = ngspice.run(deck)
    delay = ngspice.measures(text, ["tdelay"])["tdelay"]
    assert delay == pytest.approx(0.693e-9, rel=0.02)
    table = ngspice.read_table(tmp_path / "rc.txt", ["time", "v(a)", "v(b)"])
    assert table["v(b)"][-1] == pytest.approx(1.0, abs=1e-3)


def test_failed_measure_fails_the_run(tmp_path):
    extra = "meas tran never when v(b)=5 rise=1"
    deck = write(tmp_path, "rc.sp", RC.format(extra=extra, data=tmp_path / "rc.txt"))
    with pytest.raises(SimulationError):
        ngspice.run(deck)


def test_expected_failure_can_be_allowed(tmp_path):
    extra = "meas tran never when v(b)=5 rise=1"
    deck = write(tmp_path, "rc.sp", RC.format(extra=extra, data=tmp_path / "rc.txt"))
    ngspice.run(deck, allow=[r"never"])


def test_missing_model_fails(tmp_path):
    deck = write(tmp_path, "bad.sp", "* bad\nm1 d g 0 0 nokit_nmos w=1u l=1u\nv1 d 0 1\nv2 g 0 1\n.op\n.end\n")
    with pytest.raises(SimulationError):
        ngspice.run(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(tmp_path / "none.sp")


def test_missing_measure_name_fails():
    with pytest.raises(SimulationError):
        ngspice.measures("tdelay = 1e-9\n", ["tdelay", "tperiod"])


def test_measure_parse_takes_the_number():
    assert ngspice.measures("tdelay               =  6.9e-10 targ= 1e-9\n", ["tdelay"]) == {"tdelay": 6.9e-10}


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path, "t.txt", "time v(a)\n0 1\n1 nan\n")
    with pytest.raises(SimulationError):
        ngspice.read_table(path, ["time", "v(a)"])
    path = write(tmp_path, "u.txt", "time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(SimulationError):
        ngspice.read_table(path, ["time", "v(a)"])
    with pytest.raises(SimulationError):
        ngspice.read_table(tmp_path / "none.txt", ["time"])


SWEEP = """ temp-sweep nbias xosc.p0 xbias.start m.xbias.xm1.msky130_fd_pr__nfet_01v8#dbody vsupply#branch vdd
 2.7e+01 7.0e-01 7.1e-01 3.0e-02 1.0e-01 -4.0e-03 1.89
-4.0e+01 7.6311100e-01 7.1439306e-01 3.5657300e-02 1.2e-01 -4.1e-03 1.89
"""


def test_nodesets_take_the_last_row_and_drop_branches_and_skipped(tmp_path):
    path = write(tmp_path, "sweep.txt", SWEEP)
    lines = ngspice.nodesets(path, skip={"xosc.p0", "vdd"}).splitlines()
    assert lines == [".nodeset v(nbias)=0.763111", ".nodeset v(xbias.start)=0.0356573"]


def test_nodesets_of_a_missing_or_garbled_file_fail(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.nodesets(tmp_path / "none.txt")
    garbled = write(tmp_path, "garbled.txt", " temp-sweep a b\n 1.0 2.0\n")
    with pytest.raises(SimulationError):
        ngspice.nodesets(garbled)
    text = write(tmp_path, "text.txt", " temp-sweep a\n 1.0 high\n")
    with pytest.raises(SimulationError):
        ngspice.nodesets(text)
    only_branches = write(tmp_path, "branches.txt", " temp-sweep v1#branch\n 1.0 2.0\n")
    with pytest.raises(SimulationError):
        ngspice.nodesets(only_branches)


STOPPED = """* a run that writes a line to stop on, then goes on
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
shell echo Note: Transient op started
shell sleep 8
shell echo finished
.endc
.end
"""


def test_stop_on_ends_the_run_and_fails(tmp_path):
    deck = write(tmp_path, "stop.sp", STOPPED)
    with pytest.raises(SimulationError, match="Transient op started"):
        ngspice.run(deck, stop_on=r"Transient op started", poll_s=0.5)
    assert "finished" not in (tmp_path / "stop.log").read_text()


def test_stop_on_lets_a_clean_run_pass(tmp_path):
    deck = write(tmp_path, "rc.sp", RC.format(extra="", data=tmp_path / "rc.txt"))
    text = ngspice.run(deck, stop_on=r"Transient op started", poll_s=0.5)
    assert "tdelay" in text
