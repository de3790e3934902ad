import pytest

from benches.session import ERROR, Session, SpiceError


@pytest.mark.parametrize("line", [
    "Error: no such vector inoise_total",
    "error on line 12 : xdut vddm vss clk",
    "ERRORS found in the netlist",
    "  fatal: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node xdut.q",
    "run simulation(s) aborted",
    "noise analysis aborted",
])
def test_error_lines_are_caught(line):
    assert ERROR.search(line)


@pytest.mark.parametrize("line", [
    "Warning: redefinition of .subckt trim_array, ignored",
    "inoise_total = 6.0630486046e-05",
    "Note: No compatibility mode selected!",
])
def test_ordinary_lines_pass(line):
    assert not ERROR.search(line)


def test_session_value_and_failure(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1.2\nr1 a b 3k\nr2 b 0 5k\n.end\n")
    session = Session(deck, tmp_path / "divider.log")
    try:
        session.run("op")
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-6)
        with pytest.raises(SpiceError):
            session.value("v(missing)")
    finally:
        session.close()
