import subprocess
import sys

from coiquad.meter import Meter


def test_parts_count_the_simulators_they_wait_for(capsys):
    meter = Meter("bench", "tt")
    with meter.part("busy", "a child that spins"):
        subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    with meter.part("idle", "nothing"):
        pass
    assert meter.parts["busy"] > 0.02
    assert 0 <= meter.parts["idle"] < meter.parts["busy"]
    assert "bench tt: a child that spins" in capsys.readouterr().err


def test_a_part_that_fails_is_still_counted():
    meter = Meter("bench", "ss")
    try:
        with meter.part("broken", "a step that raises"):
            raise RuntimeError("simulation failed")
    except RuntimeError:
        pass
    assert "broken" in meter.parts
