import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import spice  # noqa: E402


class DeckError(ValueError):
    pass


def test_numbers():
    assert spice.number("66.4u") == pytest.approx(66.4e-6)
    assert spice.number("-2.5meg") == pytest.approx(-2.5e6)
    assert spice.number("1.07275e-14") == pytest.approx(1.07275e-14)
    assert spice.number("3m") == pytest.approx(3e-3)


@pytest.mark.parametrize("word", ["", "u12", "0.8nn", "{w}", "1.2.3"])
def test_numbers_refused_with_the_callers_error(word):
    with pytest.raises(DeckError):
        spice.number(word, DeckError)


def test_lines_join_and_drop_comments():
    text = "* title\nXR1 a b VSS rppd w=2u $ unit\n+ l=5.92u\n\nC1 a 0 1p ; estimate\n"
    assert spice.logical_lines(text) == ["XR1 a b VSS rppd w=2u l=5.92u", "C1 a 0 1p"]


def test_leading_continuation_refused():
    with pytest.raises(DeckError):
        spice.logical_lines("+ w=2u\nC1 a 0 1p\n", DeckError)
