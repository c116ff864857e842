# Bench deck habits
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def first_control(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc", text, re.M | re.S)
    return match.group(1) if match else None


def test_every_deck_runs_one_thread():
    assert DECKS, "no bench decks found"
    for deck in DECKS:
        print(f"checking {deck.name}")
        control = first_control(deck.read_text())
        assert control is not None, f"{deck.name} has no control block"
        commands = [line.strip() for line in control.splitlines() if line.strip() and not line.strip().startswith("*")]
        assert "set num_threads=1" in commands, f"{deck.name} does not set num_threads=1"
        analyses = [i for i, line in enumerate(commands) if re.match(r"(tran|op|dc|ac|noise)\b", line)]
        if analyses:
            assert commands.index("set num_threads=1") < analyses[0], f"{deck.name} sets num_threads after its first analysis"


def test_first_control_finds_the_block():
    print("a deck without a control block is reported")
    assert first_control("* title\nv1 a 0 1\n.end\n") is None
    assert "tran" in first_control("* title\n.control\nset num_threads=1\ntran 1n 2n\n.endc\n")
