"""The jitter bench against a doubled-power run and a hand estimate, and its measurement code on made-up waveforms."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from aquit.lo_deck import NETLIST
from aquit.measure import MeasureError
from conftest import write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift_study  # noqa: E402
import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PERIOD = 423.7e-12


def edge_train(periods, rng, spread=0.5e-12, edge=20e-12, start=0.0):
    """1.2 V square whose rising crossings of 0.6 V fall at start + the running sum of the periods,
    sampled at every corner and between them; returns (t, v, periods)."""
    lengths = PERIOD + spread * rng.standard_normal(periods)
    rises = start + np.concatenate([[0.0], np.cumsum(lengths)])
    corners, levels = [], []
    for rise, length in zip(rises, np.append(lengths, PERIOD)):
        fall = rise + length / 2
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, 1.2, 1.2, 0.0]
    corners = np.array(corners)
    between = rng.uniform(corners[0], corners[-1], 20 * periods)
    t = np.unique(np.concatenate([corners, between]))
    return t, np.interp(t, corners, levels), lengths


# period measurement
def test_known_period_spread():
    t, v, lengths = edge_train(400, np.random.default_rng(3))
    found, mean = jitter.period_jitter(t, v, 0.6, -1e-12, 400)
    assert found == pytest.approx(np.std(lengths, ddof=1), rel=1e-6)
    assert mean == pytest.approx(lengths.mean(), rel=1e-9)

    # 400 draws of 0.5 ps know their RMS to 3.5 %
    assert found == pytest.approx(0.5e-12, rel=3 * jitter.rms_error(400))


def test_periods_from_start_only():
    # a 10 ps step in the first period must not count once the count starts after it
    rng = np.random.default_rng(4)
    t, v, lengths = edge_train(50, rng, spread=0)
    late = t > PERIOD / 2
    t = np.concatenate([t[~late], t[late] + 10e-12])
    found, _ = jitter.period_jitter(t, v, 0.6, PERIOD / 2, 40)
    assert found < 1e-15
    assert jitter.period_jitter(t, v, 0.6, -1e-12, 40)[0] > 1e-12


def test_exactly_enough_periods():
    t, v, _ = edge_train(30, np.random.default_rng(5))
    jitter.period_jitter(t, v, 0.6, -1e-12, 30)
    with pytest.raises(MeasureError, match="31 rising crossings"):
        jitter.period_jitter(t, v, 0.6, -1e-12, 31)


@pytest.mark.parametrize("periods", [1, 0, 2.5, True])
def test_too_few_periods_asked(periods):
    t, v, _ = edge_train(10, np.random.default_rng(6))
    with pytest.raises(MeasureError, match="at least 2"):
        jitter.period_jitter(t, v, 0.6, -1e-12, periods)


def test_output_that_never_reaches_half_supply_fails():
    # an output that tops out at 0.594 V
    t = np.linspace(0, 20e-9, 20001)
    v = 0.297 + 0.297 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        jitter.period_jitter(t, v, 0.6, 6e-9, 100)


def test_rms_error_by_hand():
    # 1 / sqrt(2 * 99) = 0.0710669
    assert jitter.rms_error(100) == pytest.approx(0.0710669, rel=1e-6)


# waveform files
def test_repeated_breakpoint_samples_keep_the_last(tmp_path):
    path = write_wrdata(tmp_path / "jitter.txt", [0, 1e-12, 1e-12, 2e-12], [0, 0.1, 0.3, 0.4])
    t, v = jitter.waveforms(path, 1)
    assert list(t) == [0, 1e-12, 2e-12]
    assert list(v) == [0, 0.3, 0.4]


@pytest.mark.parametrize("text, match", [
    ("", "no data"),
    (" 0.0 0.1 0.2\n 1e-12 0.2 nan\n", "not finite"),
    (" 0.0 0.1 0.2\n 1e-12 0.2\n", "2 columns"),
    (" 0.0 0.1 0.2\n 1e-12 0.2 v(lo)\n", "not numbers"),
])
def test_garbled_waveform_fails(tmp_path, text, match):
    path = tmp_path / "jitter.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        jitter.waveforms(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        jitter.waveforms(tmp_path / "jitter.txt", 7)


# noise sizing and hand estimate
def test_noise_amplitude_by_hand():
    # sqrt(8e-24 / (2 * 1e-12)) = 2 uA; sqrt(6.4e-24 / (2 * 2e-12)) = 1.2649 uA
    assert jitter.noise_amplitude(8e-24, 1e-12) == pytest.approx(2e-6, rel=1e-12)
    assert jitter.noise_amplitude(6.4e-24, 2e-12) == pytest.approx(1.264911e-6, rel=1e-6)
    assert jitter.noise_amplitude(0, 2e-12) == 0


@pytest.mark.parametrize("density, step", [(-1e-24, 1e-12), (1e-24, 0), (float("nan"), 1e-12)])
def test_noise_amplitude_refuses(density, step):
    with pytest.raises(MeasureError):
        jitter.noise_amplitude(density, step)


def test_hand_estimate_by_hand():
    # sqrt(4e-24 * 50e-12 / 2) / 100e-6 = 0.1 ps an edge, sqrt(6) * 0.1 = 0.244949 ps a period
    edge = (50e-12, 100e-6)
    assert jitter.hand_estimate(4e-24, [edge]) == pytest.approx(0.1e-12, rel=1e-9)
    assert jitter.hand_estimate(4e-24, [edge] * 6) == pytest.approx(0.244949e-12, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_hand_estimate_unequal_edges(order):
    # 0.1 ps and 0.2 ps edges: sqrt(0.01 + 0.04) = 0.223607 ps
    edges = [(50e-12, 100e-6), (200e-12, 100e-6)][::order]
    assert jitter.hand_estimate(4e-24, edges) == pytest.approx(0.223607e-12, rel=1e-5)


@pytest.mark.parametrize("density, edge", [(4e-24, (50e-12, 0)), (4e-24, (0, 1e-4)), (0, (50e-12, 1e-4)),
                                           (4e-24, (50e-12, -1e-4))])
def test_hand_estimate_refuses(density, edge):
    with pytest.raises(MeasureError):
        jitter.hand_estimate(density, [edge])


def test_edges_of_known_ramps():
    # 0 to 1.2 V in 100 ps and back in 150 ps: 10-90 % in 80 and 120 ps; +100 uA rising, -80 uA falling
    corners, levels, current = [], [], []
    for n in range(8):
        rise = n * PERIOD
        corners += [rise, rise + 100e-12, rise + 200e-12, rise + 350e-12]
        levels += [0.0, 1.2, 1.2, 0.0]
        current += [100e-6, 100e-6, -80e-6, -80e-6]
    t = np.linspace(0, corners[-1], 200001)
    v = np.interp(t, corners, levels)
    i = np.interp(t, corners, current)
    (rise_time, rise_current), (fall_time, fall_current) = jitter.edges(t, v, i, 1.2, 1e-9)
    assert rise_time == pytest.approx(80e-12, rel=1e-4)
    assert fall_time == pytest.approx(120e-12, rel=1e-4)
    assert rise_current == pytest.approx(100e-6, rel=1e-6)
    assert fall_current == pytest.approx(80e-6, rel=1e-6)


def test_edges_of_a_node_short_of_the_rails_fail():
    t = np.linspace(0, 10e-9, 100001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(MeasureError, match="10 % and 90 %"):
        jitter.edges(t, v, np.ones_like(t), 1.2, 1e-9)


# white band
def spectrum(white=4e-24, corner=0.0, bump=1.0, at=3e9):
    f = np.logspace(6, 11, 51)
    psd = white * (1 + corner / f)
    psd[np.argmin(abs(f - at))] *= bump
    return f, np.sqrt(psd)


def test_white_spectrum():
    density, spread, flicker = jitter.white_density(*spectrum())
    assert density == pytest.approx(4e-24, rel=1e-12)
    assert spread == pytest.approx(1, rel=1e-12)
    assert flicker == 0


def test_flicker_share_by_hand():
    # A 10 MHz corner adds 10 % at 100 MHz. Over the 11 band points from 1 to 10 GHz the mean of
    # 1e7 / f is 0.01 * (1 - 10^-1.1) / (1 - 10^-0.1) / 11 = 0.0040691, and the share at 1 GHz is
    # (1.1 / 1.0040691 - 1) / 10 = 0.0095542.
    density, _, flicker = jitter.white_density(*spectrum(corner=1e7))
    assert density == pytest.approx(4e-24 * 1.0040691, rel=1e-6)
    assert flicker == pytest.approx(0.0095542, rel=1e-4)


@pytest.mark.parametrize("bump, passes", [(1.099, True), (1.101, False), (1 / 1.099, True), (1 / 1.101, False)])
def test_band_flatness_limit(bump, passes):
    if passes:
        assert jitter.white_density(*spectrum(bump=bump))[1] == pytest.approx(max(bump, 1 / bump), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="not white"):
            jitter.white_density(*spectrum(bump=bump))


def test_band_without_points_fails():
    f, amplitude = spectrum()
    outside = (f < 0.9e9) | (f > 1.1e10)
    with pytest.raises(MeasureError, match="at least 3"):
        jitter.white_density(f[outside], amplitude[outside])


def test_static_stage_case():
    # ngspice's .noise of the static stage at the tt trim code 88, 10 points a decade
    f, amplitude = np.loadtxt(CASES / "static_noise.txt").T
    density, spread, flicker = jitter.white_density(f, amplitude)
    assert density == pytest.approx(6.177e-24, rel=1e-3)
    assert spread < 1.02
    assert flicker < 0.02


# netlist
def test_ring_of_the_schematic():
    (cell, ports, nodes), drivers = jitter.ring(NETLIST)
    assert cell == "aquit_lo_stage"
    assert dict(zip(ports, nodes))["IN"] == "N1"
    assert dict(zip(ports, nodes))["OUT"] == "N2"
    assert sorted(drivers) == ["N1", "N2", "N3"]
    assert {len(probes) for node, probes in drivers.items() if node != "N1"} == {4}
    assert "@n.xdut.x2.xmn2a.nsg13_lv_nmos[ids]" in dict(drivers["N2"])
    assert dict(drivers["N2"])["@n.xdut.x2.xmn2a.nsg13_lv_nmos[ids]"] == -1
    assert dict(drivers["N2"])["@n.xdut.x2.xmp2a.nsg13_lv_pmos[ids]"] == 1


@pytest.mark.parametrize("old, new, match", [
    ("\nX2 N1 N2 ", "\nX9 N1 N2 ", "0 instances X2"),
    ("\nX3 N2 N3 ", "\nX3 N2 N4 ", "not a ring node"),
    (".subckt aquit_lo VDD", ".subckt aquit_lo_old VDD", "no .subckt aquit_lo"),
])
def test_broken_ring_fails(tmp_path, old, new, match):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "aquit_lo.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(jitter.BenchError, match=match):
        jitter.ring(path)


def test_node_must_be_a_voltage(tmp_path):
    with pytest.raises(jitter.BenchError, match="v\\(name\\)"):
        jitter.transient(tmp_path, "header.spice", NETLIST, 88, 2.36e9, 1.2, 1e-5, 6e-24, node="i(vsup)")


# command line
def bench(tmp_path, **changes):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "AQUIT_LO_NETLIST"}
    env |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_IREF": "1e-05"}
    for key, value in changes.items():
        if value is None:
            env.pop(key)
        else:
            env[key] = value
    return subprocess.run([sys.executable, str(ROOT / "benches" / "jitter.py"), "--node", "v(xdut.a1)"],
                          capture_output=True, text=True, env=env, timeout=60)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_IREF"])
def test_missing_environment_fails(tmp_path, missing):
    done = bench(tmp_path, **{missing: None})
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert missing in done.stderr


@pytest.mark.parametrize("changes, match", [
    (dict(SIGNOFF_VDD="1.2 V"), "could not convert"),
    (dict(SIGNOFF_NETLIST=str(NETLIST), AQUIT_LO_NETLIST="/tmp/other.spice"), "differ"),
    (dict(AQUIT_LO_NETLIST="build/netlist/missing.spice"), "is missing; run make netlist"),
])
def test_bad_environment_fails(tmp_path, changes, match):
    done = bench(tmp_path, **changes)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert match in done.stderr


def test_printed_figure(monkeypatch, capsys, tmp_path):
    # the figure line that signoff reads for jitter.period_rms_ps, with the simulations replaced
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IREF", "1e-05")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("AQUIT_LO_NETLIST", raising=False)
    monkeypatch.setattr(jitter, "trim", lambda *args: (88, 2.3581e9))
    monkeypatch.setattr(jitter, "static_noise", lambda *args: (6.18e-24, 1.01, 0.013, 0.625))
    monkeypatch.setattr(jitter, "transient", lambda *args: {
        "jitter": 0.4321e-12, "period": 424e-12, "amplitude": 1.243e-6, "periods": 100,
        "edges": [(100e-12, 1e-4)] * 6, "estimate": 0.5e-12})
    assert jitter.main(["--node", "v(xdut.a1)"]) == 0
    out, err = capsys.readouterr()
    assert out.splitlines()[-1] == "period_rms_ps = 0.4321"
    assert "code 88" in err and "6.18e-24 A^2/Hz" in err

    rows = tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())["spec"]
    figure, = [row["figure"] for row in rows if row["name"] == "jitter"]
    assert figure == "jitter." + re.match(r"(\w+) = ", out.splitlines()[-1]).group(1)


# simulations
@pytest.mark.parametrize("rail", [
    pytest.param("VSS", marks=pytest.mark.xfail(
        strict=True,
        reason="the charging PMOS pair carries about 165 uA at a rising edge's crossing against 17 uA through "
               "the stage at the switching point, and its noise is 3.0 times the figure's density")),
    "VDD"])
def test_switching_point_noise_against_an_edge(tmp_path, rail):
    # the stage at the tt trim code 88, output at VDD/2 and input on a rail, as at the crossing of an edge
    header = drift_study.header(tmp_path, "tt", "typ", 27, 10e-6, 1.2, 0)
    static, *_ = jitter.static_noise(tmp_path, header, NETLIST, 88, 1.2, 10e-6)
    edge, *_ = jitter.static_noise(tmp_path, header, NETLIST, 88, 1.2, 10e-6, rail)
    assert 0.5 < edge / static < 2


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The trim, the static stage, and three transients of 15 periods: as the bench runs it, with each source's
    power doubled, and without noise."""
    root = tmp_path_factory.mktemp("jitter")
    header = drift_study.header(root, "tt", "typ", 27, 10e-6, 1.2, 0)
    code, f = jitter.trim(root, header, NETLIST, 1.2, 10e-6)
    density, *_ = jitter.static_noise(root, header, NETLIST, code, 1.2, 10e-6)

    def one(name, power):
        folder = root / name
        folder.mkdir()
        return jitter.transient(folder, header, NETLIST, code, f, 1.2, 10e-6, density * power, "v(lo)", periods=15)

    with ThreadPoolExecutor(3) as pool:
        found = dict(zip(("bench", "doubled", "quiet"),
                         pool.map(lambda job: one(*job), [("bench", 1), ("doubled", 2), ("quiet", 0)])))
    return code, f, density, found


def test_doubled_power_gives_root_two(runs):
    # Both runs draw the same seeded sequence, scaled by root 2, so only a nonlinear ring or a
    # numerical floor moves the ratio; a factor 2 in power or amplitude gives 1 or 2.
    *_, found = runs
    ratio = found["doubled"]["jitter"] / found["bench"]["jitter"]
    assert ratio == pytest.approx(math.sqrt(2), rel=0.05)


def test_hand_estimate_within_two(runs):
    *_, found = runs
    assert 0.5 < found["bench"]["jitter"] / found["bench"]["estimate"] < 2


def test_quiet_ring_is_far_below(runs):
    # the numerical floor and the settling drift add under 0.5 % in quadrature
    *_, found = runs
    assert found["quiet"]["jitter"] < 0.1 * found["bench"]["jitter"]


def test_period_matches_the_trim(runs):
    # The trim's 10-period deck at a 10 ps step reads the period 0.16 % longer than the noisy run's
    # mean at a 2 ps step.
    _, f, _, found = runs
    assert found["bench"]["period"] * f == pytest.approx(1, abs=3e-3)


def test_source_sized_from_the_stage(runs):
    _, _, density, found = runs
    assert found["bench"]["amplitude"] == pytest.approx(math.sqrt(density / (2 * jitter.STEP)), rel=1e-9)
    assert found["doubled"]["amplitude"] == pytest.approx(math.sqrt(2) * found["bench"]["amplitude"], rel=1e-9)
