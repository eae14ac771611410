# Tests of the bench decks
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))
SOURCE = re.compile(r"(?im)^\s*(v\w*)\s+(\S+)\s+(\S+)\s+(.*)$")


def dvdd_sources(text):
    """Voltage sources that drive a node named dvdd, with their value."""
    found = []
    for name, plus, minus, value in SOURCE.findall(text):
        if "dvdd" in (plus.lower(), minus.lower()):
            found.append((name, value.strip()))
    return found


def uses_dvdd(text):
    return bool(re.search(r"(?im)^\s*x\S*\s.*\bdvdd\b", text))


def deck_text(path, seen=()):
    """The deck with its .include files read in."""
    text = path.read_text()
    for included in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", text):
        other = (path.parent / included).resolve()
        if other not in seen and other.exists():
            text += "\n" + deck_text(other, (*seen, path))
    return text


def check_deck(text):
    """The reasons that a deck's DVDD source is wrong, if any."""
    sources = dvdd_sources(text)
    if uses_dvdd(text) and not sources:
        return ["a cell takes DVDD but no source drives it"]
    return [f"{name} drives dvdd with '{value}', not {{dvdd}}" for name, value in sources if value.replace(" ", "").lower() not in ("{dvdd}", "dc{dvdd}")]


def test_every_deck_is_found():
    assert DECKS, "no decks under benches/"


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_dvdd_comes_from_the_corner(path):
    problems = check_deck(deck_text(path))
    print(f"{path.name}: {'ok' if not problems else problems}")
    assert not problems


def test_fixed_dvdd_is_caught():
    assert check_deck("vdvdd dvdd 0 1.2\nxdut a b dvdd 0 lvlup\n")
    assert check_deck("vdvdd dvdd 0 dc 1.08\nxdut a b dvdd 0 lvlup\n")
    assert check_deck("xdut a b dvdd 0 lvlup\n")
    assert not check_deck("vdvdd dvdd 0 {dvdd}\nxdut a b dvdd 0 lvlup\n")
