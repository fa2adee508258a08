import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

from step_decks import (LONGER_STEP, double_step, doubled_deck, klu_deck,  # noqa: E402
                        main, one_period_deck, set_step, step_deck, stop_at)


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


@pytest.mark.parametrize("change, line, value, changed", [
    (stop_at, "tran 200p 112.5n", 62.5e-9, "tran 200p 62.5n 0 200p"),
    (stop_at, "tran 1n 200n", 62.5e-9, "tran 1n 62.5n 0 1n"),
    (stop_at, "tran 1n 10n", 62.5e-9, "tran 1n 62.5n 0 200p"),
    (stop_at, "tran 50p 5.64u 0 100p", 3e-6, "tran 50p 3u 0 100p"),
    (set_step, "tran 50p 5.64u 0 100p", 150e-12, "tran 50p 5.64u 0 150p"),
    (set_step, "tran 50p 6.54u 0 100p", 125e-12, "tran 50p 6.54u 0 125p"),
    (set_step, "tran 50p 5.64u 0 150p", 100e-12, "tran 50p 5.64u 0 100p"),
    (set_step, "tran 200p 112.5n", 300e-12, "tran 200p 112.5n 0 300p"),
    (set_step, "meas tran eye max v(x) from=3u", 150e-12, "meas tran eye max v(x) from=3u"),
])
def test_stop_or_largest_step_is_moved(change, line, value, changed):
    assert change(line, value) == changed


def test_one_period_of_the_offset_triangle():
    deck = "* offset\n.control\nsave v(dout)\ntran 200p 112.5n\n.endc\n.end\n"
    shortened = deck.replace("tran 200p 112.5n", "tran 200p 62.5n 0 200p")
    assert one_period_deck(deck) == shortened
    assert one_period_deck(shortened) == shortened
    with pytest.raises(ValueError, match="no tran line"):
        one_period_deck("* op only\n.control\nop\n.endc\n")


def test_klu_goes_ahead_of_the_control_block():
    deck = "* ber\nvsup vdd 0 1.8\n.control\ntran 50p 1u 0 100p\n.endc\n.end\n"
    assert klu_deck(deck) == deck.replace(".control", ".option klu\n.control")
    plain = "* ber\nvsup vdd 0 1.8\n.tran 50p 1u 0 100p\n.end\n"
    assert klu_deck(plain) == plain.replace(".end", ".option klu\n.end")


@pytest.mark.parametrize("deck, message", [
    ("* noise\n.control\nnoise v(out) vin dec 10 1k 1g\ntran 1n 1u\n.endc\n.end\n", "noise"),
    ("* noise\n.noise v(out) vin dec 10 1k 1g\n.control\ntran 1n 1u\n.endc\n.end\n", "noise"),
    ("* op only\n.control\nop\n.endc\n.end\n", "no tran line"),
    ("* no end\ntran 1n 1u\n", "no .control or .end"),
])
def test_klu_refused(deck, message):
    with pytest.raises(ValueError, match=message):
        klu_deck(deck)


def test_every_variant_of_the_working_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--out", str(tmp_path)]) == 0
    today = (tmp_path / "today" / "ber3.spice").read_text()
    both = (tmp_path / "doubled_klu" / "ber3.spice").read_text()
    assert both == klu_deck(doubled_deck(today))
    assert (tmp_path / "klu" / "ber3.spice").read_text() == klu_deck(today)
    offset = (tmp_path / "today" / "offset.spice").read_text()
    assert (tmp_path / "one_period_klu" / "offset.spice").read_text() == klu_deck(
        one_period_deck(offset))
    assert not (tmp_path / "one_period" / "ber.spice").exists()


def test_step_of_a_klu_deck():
    deck = ("* ber\nvsup vdd 0 1.8\n.option klu\n.control\nsave v(dout)\n"
            "tran 50p 5.64u 0 100p\nwrdata ber.dat v(dout)\n.endc\n.end\n")
    assert step_deck(150e-12)(deck) == deck.replace("0 100p", "0 150p")
    with pytest.raises(ValueError, match="no tran line"):
        step_deck(150e-12)("* op only\n.control\nop\n.endc\n")


def test_150ps_variant_of_the_working_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--out", str(tmp_path)]) == 0
    for bench in LONGER_STEP:
        today = (tmp_path / "today" / f"{bench}.spice").read_text().splitlines()
        longer = (tmp_path / "step150" / f"{bench}.spice").read_text().splitlines()
        assert len(longer) == len(today)
        changed = [(old, new) for old, new in zip(today, longer) if old != new]
        assert all(new.startswith("tran ") and new.endswith(" 0 150p") for old, new in changed)
        assert [new.split()[:3] for _, new in changed] == [old.split()[:3] for old, _ in changed]
        assert sum(line == ".option klu" for line in longer) == sum(
            line == ".option klu" for line in today)
        assert any(line.startswith("tran ") and line.endswith(" 0 150p") for line in longer)
        shorter = (tmp_path / "step125" / f"{bench}.spice").read_text().splitlines()
        assert [line for line in shorter if line.startswith("tran ")] == [
            set_step(line, 125e-12) for line in today if line.startswith("tran ")]
    assert sorted(path.stem for path in (tmp_path / "step150").iterdir()) == sorted(LONGER_STEP)
    assert not (tmp_path / "step125" / "ber150.spice").exists()
