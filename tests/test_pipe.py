import pytest

from wirecode.char import measure
from wirecode.char.pipe import PipeError, Session, pwl

DECK = """* pipe test
vin in 0 pwl(0 0 1n 0)
r1 in out 10k
c1 out 0 100f
.end
"""


def test_transients_after_alters(tmp_path):
    with Session(tmp_path / "run", DECK) as session:
        session.command("set wr_singlescale", "set wr_vecnames")
        path = session.transient("step", 8e-9, 1e-11, ["v(in)", "v(out)"],
                                 [f"alter @vin[pwl] = {pwl([(0, 0), (1, 0), (1.01, 1.8), (20, 1.8)])}"])
        wave = measure.read_wrdata(path, ["v(in)", "v(out)"])
        # 7 ns after the step is 7 RC: the output is within 0.1% of the rail
        assert wave["v(out)"][-1] == pytest.approx(1.8, rel=2e-3)
        session.command("alter r1 = 20k")
        path = session.transient("slower", 3e-9, 1e-11, ["v(out)"],
                                 [f"alter @vin[pwl] = {pwl([(0, 0), (1, 0), (1.01, 1.8), (20, 1.8)])}"])
        wave = measure.read_wrdata(path, ["v(out)"])
        # 2 ns after the step is 1 RC of 20 kohm and 100 fF: 63% of the rail
        assert wave["v(out)"][-1] == pytest.approx(1.8 * (1 - 2.718281828 ** -1), rel=0.02)
        assert session.runs == 2


def test_command_error_fails(tmp_path):
    with Session(tmp_path / "run", DECK) as session:
        with pytest.raises(PipeError, match="ngspice"):
            session.command("alter nosuchelement = 1")


def test_stopped_process_fails(tmp_path):
    session = Session(tmp_path / "run", DECK)
    session.process.stdin.write("quit\n")
    session.process.stdin.flush()
    session.process.wait()
    with pytest.raises(PipeError, match="stopped"):
        session.command("tran 1p 1n")
    session.close()
