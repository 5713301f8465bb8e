"""The pushing study's netlist edits, its hand model of pushing, and its refusals."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pushing_study  # noqa: E402
from aquit.measure import MeasureError  # noqa: E402

NETLIST = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
SMALL = "\n".join([".subckt top A B", "XMP1A A B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1", ".ends",
                   ".subckt other A B", "XMP1A A B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1", ".ends"])


# edits
def test_resized_doubles_both():
    line = pushing_study.resized("XMN1A XNA VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1", {"w": 2, "l": 2})
    assert line == "XMN1A XNA VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 m=1"


def test_resized_width_only():
    line = pushing_study.resized("XMP2A OUT IN XPA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1", {"w": 2, "l": 1})
    assert line == "XMP2A OUT IN XPA VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1"


@pytest.mark.parametrize("line", ["XM1 A B C D sg13_lv_nmos w=2u ng=1", "XM1 A B C D sg13_lv_nmos w=2u l=0.1x",
                                  "XM1 A B C D sg13_lv_nmos w=2u l=1u l=1u"], ids=["no l", "garbled", "two l"])
def test_resized_refuses(line):
    with pytest.raises(ValueError):
        pushing_study.resized(line, {"w": 2, "l": 2})


def test_scaled_touches_only_the_named_subcircuit():
    text = pushing_study.scaled(SMALL, ("other",), ("XMP1A",), 2, 2)
    assert text.split("\n")[1].endswith("w=4u l=0.13u ng=1 m=1")
    assert text.split("\n")[4].endswith("w=8u l=0.26u ng=1 m=1")


def test_scaled_refuses_a_name_missing_from_one_subcircuit():
    with pytest.raises(ValueError, match="XMNEA in aquit_lo_stage"):
        pushing_study.scaled(NETLIST, pushing_study.STAGES, ("XMNEA",), 2, 1)


def test_scaled_refuses_a_repeated_name():
    with pytest.raises(ValueError):
        pushing_study.scaled(SMALL.replace("other", "top"), ("top",), ("XMP1A",), 2, 2)


def test_sources_variant_changes_eight_lines():
    old, new = NETLIST.split("\n"), pushing_study.variant(NETLIST, "sources").split("\n")
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == 8
    assert all(b.split()[0] in pushing_study.SOURCES for _, b in changed)


def test_probed_places_the_stages_inside_aquit_lo():
    lines = pushing_study.probed(NETLIST).split("\n")
    start = lines.index(pushing_study.PROBE[0])
    assert lines[start + len(pushing_study.PROBE)] == ".ends"
    assert lines[:start][-1].startswith("XOUT ")


@pytest.mark.parametrize("text", [SMALL, ".subckt aquit_lo A B\nXM1 A B C D sg13_lv_nmos w=1u l=1u"],
                         ids=["no aquit_lo", "no ends"])
def test_probed_refuses(text):
    with pytest.raises(ValueError):
        pushing_study.probed(text)


# hand model
@pytest.mark.parametrize("pmos, nmos", [(165.2, 83.5), (83.5, 165.2)], ids=["pmos larger", "nmos larger"])
def test_ring_current_is_the_harmonic_mean(pmos, nmos):
    # 2 * 165.2 * 83.5 / 248.7 = 110.93 uA
    assert pushing_study.ring_current(pmos, nmos) == pytest.approx(110.93, abs=0.01)


def probes(currents):
    return {supply: {"pmos_ua": current, "nmos_ua": current} for supply, current in currents.items()}


def test_hand_pushing_of_a_constant_current():
    # f = k / V with a current that does not move: -1/1.2 V predicted, -ln(1.26/1.14)/0.12 measured
    found = {1.14: 2.4e9 / 1.14, 1.2: 2.4e9 / 1.2, 1.26: 2.4e9 / 1.26}
    current, predicted, measured = pushing_study.hand_pushing(found, probes({1.14: 100, 1.2: 100, 1.26: 100}))
    assert current == 0
    assert predicted == pytest.approx(-0.8333, abs=1e-4)
    assert measured == pytest.approx(-0.8340, abs=1e-4)


def test_hand_pushing_of_a_rising_current():
    # I up 20 % over 0.12 V: ln(1.2)/0.12 = 1.519 1/V, less 0.833
    found = {1.14: 2.2e9, 1.2: 2.36e9, 1.26: 2.5e9}
    current, predicted, measured = pushing_study.hand_pushing(found, probes({1.14: 100, 1.2: 110, 1.26: 120}))
    assert current == pytest.approx(1.5193, abs=1e-4)
    assert predicted == pytest.approx(0.6860, abs=1e-4)
    assert measured == pytest.approx(math.log(2.5 / 2.2) / 0.12)


def test_hand_pushing_refuses_other_supplies():
    found = {1.14: 2.2e9, 1.2: 2.36e9, 1.26: 2.5e9}
    with pytest.raises(MeasureError):
        pushing_study.hand_pushing(found, probes({1.14: 100, 1.2: 110, 1.25: 120}))


# refusals
@pytest.mark.parametrize("values, match", [([1.0] * 7, "7 values"), ([-1.0] + [1.0] * 7, "not both positive")],
                         ids=["short", "negative"])
def test_probe_refuses_bad_results(tmp_path, monkeypatch, values, match):
    monkeypatch.setattr(pushing_study.lo_deck, "simulate", lambda *arguments: values)
    with pytest.raises(MeasureError, match=match):
        pushing_study.probe(tmp_path, "header.spice", "netlist.spice", 36, 1.2, 10e-6, 1.2)


def test_a_missing_netlist_comes_back_as_an_error(tmp_path):
    corner = ("tt", "typ", 27, 1.2, 10e-6)
    key, result, _ = pushing_study.one(("code", ("code", "tt", "present", 0), tmp_path,
                                        (corner, "present", tmp_path / "missing.spice", 0)))
    assert isinstance(result, OSError)


def test_failed_rows_are_printed(capsys):
    pushing_study.variant_table({("push", "tt", "present"): MeasureError("out of reach"),
                                 ("code", "tt", "present", 0): 2.0e9,
                                 ("code", "tt", "present", 255): MeasureError("spread")}, ["present"])
    row = capsys.readouterr().out.splitlines()[-1]
    assert "failed: out of reach" in row and "2.0000 | failed" in row


@pytest.mark.parametrize("argv", [["bogus"], ["--variants", "present,longer"], ["--workers", "4"],
                                  ["--netlist", "/nonexistent.spice"]], ids=["part", "variant", "workers", "netlist"])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as stop:
        pushing_study.main(argv)
    assert stop.value.code == 2


def test_long_sources_variant_keeps_three_quarters_of_the_width():
    # the drawn sources are 4.4 and 2.2 um
    lines = pushing_study.variant(NETLIST, "long_sources_0.75").split("\n")
    assert "XMP1A XPA VBP VDD VDD sg13_lv_pmos w=3.3u l=0.26u ng=1 m=1" in lines
    assert "XMN1B XNB VBN VSS VSS sg13_lv_nmos w=1.65u l=0.26u ng=1 m=1" in lines
