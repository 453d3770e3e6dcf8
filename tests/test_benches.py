# ------------------------------------------------------------------------------
# test_benches.py  saved vectors of the bench decks
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import channel_bench  # noqa: E402

DECKS = sorted((ROOT / "benches").rglob("*.sp"))


def saves_before_control(text: str) -> bool:
    lines = [line.strip().lower() for line in text.splitlines()]
    control = lines.index(".control")
    return any(line.startswith(".save ") for line in lines[:control])


def unsaved(deck: str) -> list[str]:
    """Vectors that a deck writes with wrdata but neither saves nor makes with let."""
    saved, made, written = set(), set(), []
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".save":
            saved.update(words[1:])
        elif words[0] == "let":
            made.add(words[1])
        elif words[0] == "wrdata":
            written += words[2:]
    return [vector for vector in written if vector not in saved | made]


# ------------------------------------------------------------------------------
# Hand-written decks
# ------------------------------------------------------------------------------
def test_every_bench_deck_saves_before_its_control_section():
    assert DECKS, "no bench deck found"
    missing = [str(path.relative_to(ROOT)) for path in DECKS
               if not saves_before_control(path.read_text())]
    assert missing == []


def test_save_check_reads_only_the_netlist_part():
    assert saves_before_control("t\n.save i(vout)\n.control\nac dec 10 1 10\n.endc\n")
    assert not saves_before_control("t\nr1 a 0 1\n.control\nsave i(vout)\n.endc\n")
    assert not saves_before_control("t\n* .save i(vout)\n.control\n.endc\n")


def test_deck_without_control_section_fails():
    with pytest.raises(ValueError):
        saves_before_control("t\n.save i(vout)\nr1 a 0 1\n.end\n")


# ------------------------------------------------------------------------------
# Generated model decks
# ------------------------------------------------------------------------------
def test_unsaved_names_the_missing_vector():
    deck = ".save i(vout)\n.control\nop\nwrdata x v(a) i(vout)\nlet m = 1\nwrdata y m\n.endc\n"
    assert unsaved(deck) == ["v(a)"]


def test_block_deck_saves_what_it_writes():
    cases = bench.block_cases(bench.Mirrors.from_cells())
    deck = bench.block_deck("/corner/header.spice", "/corner/cells.spice", cases, 1.8, 27)
    assert "wrdata code0_op v(a) v(b) i(vout) v(nbias)" in deck
    assert unsaved(deck) == []


def test_fixture_decks_save_what_they_write():
    filter_deck = bench.filter_deck("/corner/header.spice", "/corner/cells.spice")
    channel_deck = channel_bench.channel_deck("/corner/header.spice", "/corner/cells.spice")
    assert unsaved(filter_deck) == []
    assert unsaved(channel_deck) == []
