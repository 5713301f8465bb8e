"""With EN low the ring stops with LO low and LOB high, as the plan's port table has it."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402
from aquit import lo_deck  # noqa: E402

TRAN = "tran 2p 1n 0 10p"


def held(folder, process, res, temp, iref, code):
    """(v(lo), v(lob)) at the operating point, where EN's source is still at 0 V."""
    text = lo_deck.deck(process, temp, iref, code, "1n", [], res)
    if text.count(TRAN) != 1:
        raise ValueError(f"the deck has no single line {TRAN!r}")
    return lo_deck.simulate(folder, "held.sp", text.replace(TRAN, "op\necho RESULT $&v(lo) $&v(lob)"))


@pytest.mark.parametrize("corner", sorted(powerup.corners()))
@pytest.mark.parametrize("code", [0, 255])
def test_en_low_holds_lo_low_and_lob_high(tmp_path, corner, code):
    process, res, temp, _, iref = powerup.corners()[corner]
    lo, lob = held(tmp_path, process, res, temp, iref, code)
    assert lo < 0.1 * 1.2
    assert lob > 0.9 * 1.2


def test_a_deck_without_the_transient_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lo_deck, "deck", lambda *arguments: "* no transient\n.end\n")
    with pytest.raises(ValueError, match="no single line"):
        held(tmp_path, "tt", "typ", 27, 10e-6, 0)
