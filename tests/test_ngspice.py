"""ngspice run checks"""

import pytest

from budrf import ngspice


def deck(*lines):
    return "\n".join(["ngspice run check", "r1 a 0 1k", "v1 a 0 dc 1", ".control", "op", *lines, ".endc", ".end", ""])


def test_figure_with_error_inside_its_name_passes(tmp_path):
    output = ngspice.run(tmp_path, "deck.sp", deck("let phase_error_deg = 1.5", "print phase_error_deg"))
    assert "phase_error_deg = 1.5" in output


@pytest.mark.parametrize("line", ["echo Error: planted", "echo 3 errors found", "echo ERROR planted"])
def test_error_word_fails(tmp_path, line):
    with pytest.raises(RuntimeError, match="reported an error"):
        ngspice.run(tmp_path, "deck.sp", deck(line))


def test_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path, "deck.sp", deck("print v(a)"), outputs=("absent.txt",))


def test_spiceinit_holds_the_lines(tmp_path):
    ngspice.run(tmp_path, "deck.sp", deck("print v(a)"), init=("set num_threads=1", "set ng_nomodcheck"))
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset ng_nomodcheck\n"
