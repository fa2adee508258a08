import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

from step_decks import double_step, doubled_deck, main  # noqa: E402


@pytest.mark.parametrize("line, doubled", [
    ("tran 50p 5.64u 0 50p", "tran 50p 5.64u 0 100p"),
    ("tran 33p 3.76u 0 33p", "tran 33p 3.76u 0 66p"),
    ("tran 2n 4u 0 2n", "tran 2n 4u 0 4n"),
    ("tran 1u 2m 0 1u", "tran 1u 2m 0 2u"),
    ("tran 200p 112.5n", "tran 200p 112.5n 0 400p"),
    ("tran 1n 10n", "tran 1n 10n 0 400p"),
])
def test_largest_step_is_doubled(line, doubled):
    assert double_step(line) == doubled


@pytest.mark.parametrize("line", ["meas tran eye max v(x) from=3u to=5u", "* tran 50p 1u 0 50p",
                                  "let idd = -i(vsup)"])
def test_other_lines_are_kept(line):
    assert double_step(line) == line


def test_start_without_a_largest_step_fails():
    with pytest.raises(ValueError, match="no largest step"):
        double_step("tran 50p 5.64u 1u")


def test_every_tran_line_of_a_deck():
    deck = "* startup\n.control\ntran 2n 4u 0 2n\nreset\ntran 2n 2u 0 2n\n.endc\n.end\n"
    assert doubled_deck(deck) == deck.replace("0 2n\n", "0 4n\n")
    with pytest.raises(ValueError, match="no tran line"):
        doubled_deck("* op only\n.control\nop\n.endc\n")


def test_decks_of_the_working_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--out", str(tmp_path)]) == 0
    today = (tmp_path / "today" / "ber.spice").read_text()
    assert today == (ROOT / "benches" / "ber.spice").read_text()
    doubled = (tmp_path / "doubled" / "ber.spice").read_text().splitlines()
    assert [line for line in doubled if line.startswith("tran")] == [
        next(double_step(line) for line in today.splitlines() if line.startswith("tran"))]
