"""Yield estimate tests"""

import math
import pathlib
import re

import numpy as np
import pytest

from model import yield_estimate as estimate
from model.allocation import CHOSEN
from model.dac import CODES, Buffer, BufferCurve, linearity

CASES = pathlib.Path(__file__).resolve().parent / "cases"
KIT = CASES / "yield_kit_mismatch.lib"
BUFFER = CASES / "yield_buffer.spice"
VREF = 1.2
LSB = VREF / CODES
GRID = np.linspace(0.0, 1.25, 251)
BARS = {"inl": 0.5, "inl_stretch": 0.25, "dnl": 0.25, "monotonic": 0.0, "offset": 4.7, "offset_stretch": 2.3}

# pair at gm/ID 20, load at 12
OPERATING = {"xmp1": (60e-6, 3e-6), "xmp2": (60e-6, 3e-6), "xmn1": (36e-6, 3e-6), "xmn2": (36e-6, 3e-6)}


def follower(offset=0.0):
    return BufferCurve(GRID, GRID + offset)


def bowed_taps(peak_lsb):
    """Taps with a half-sine bow of the given height in LSB."""
    codes = np.arange(CODES)
    return codes * LSB + peak_lsb * LSB * np.sin(np.pi * codes / CODES)


# a string with no mismatch
def test_no_mismatch_gives_the_nominal_inl_and_full_yield():
    taps = bowed_taps(0.12)
    inl, dnl = linearity(taps)
    samples = 50
    results = estimate.figures(taps, VREF, follower(-0.2e-3), np.zeros((samples, CODES)), np.zeros(samples))
    print(f"nominal worst INL {np.abs(inl).max():.5f} LSB, samples {results['inl'][:3]}")
    assert results["inl"] == pytest.approx(np.full(samples, np.abs(inl).max()), abs=1e-9)
    assert results["dnl"] == pytest.approx(np.full(samples, np.abs(dnl[1:]).max()), abs=1e-9)
    assert results["offset"] == pytest.approx(np.full(samples, 0.2e-3), abs=1e-12)
    for label, passed, total in estimate.yields(results, BARS):
        print(f"{label}: {passed} of {total}")
        assert passed == total


def test_the_buffer_equations_carry_their_offset_and_gain_into_every_sample():
    taps = np.arange(CODES) * LSB
    samples = 3
    offsets = np.array([0.0, 1e-3, -2e-3])
    buffer = Buffer(offset=-0.2e-3, gain=1.001, knee=0.0, floor=1.3e-3)
    results = estimate.figures(taps, VREF, buffer, np.zeros((samples, CODES)), offsets)
    expected = np.abs(-0.2e-3 + 1.001 * offsets)
    print(f"offsets {results['offset'] * 1e3} mV, worst INL {results['inl']}")
    assert results["offset"] == pytest.approx(expected, abs=1e-12)
    # a gain error is taken out by the endpoint fit
    assert results["inl"] == pytest.approx(np.zeros(samples), abs=1e-9)


def test_a_tap_error_moves_inl_by_its_size_and_a_fall_is_not_monotonic():
    taps = np.arange(CODES) * LSB
    errors = np.zeros((2, CODES))
    errors[0, 128] = 0.3
    errors[1, 100] = 1.2
    results = estimate.figures(taps, VREF, follower(), errors, np.zeros(2))
    print(f"worst INL {results['inl']}, smallest step {results['step']}")
    assert results["inl"] == pytest.approx([0.3, 1.2], abs=1e-6)
    assert results["step"] == pytest.approx([0.7, -0.2], abs=1e-6)
    assert estimate.passing(results["step"], minimum=0.0) == 1


def test_string_draws_have_mean_zero_and_the_model_sigma():
    errors = estimate.string_errors(2000, 7)
    expected = CHOSEN.inl_sigma()[128]
    sigma = errors[:, 128].std(ddof=1)
    print(f"code 128: mean {errors[:, 128].mean():+.5f} LSB, sigma {sigma:.5f} against {expected:.5f} LSB")
    # standard error of the sigma is 1.6 % at 2000 samples, of the mean 2.2 % of a sigma
    assert sigma == pytest.approx(expected, rel=0.05)
    assert abs(errors[:, 128].mean()) < 0.1 * expected
    assert np.array_equal(errors, estimate.string_errors(2000, 7))


# buffer offset
def test_offset_sigma_is_the_hand_pelgrom_sum():
    devices = estimate.buffer_devices(BUFFER)
    kit = estimate.kit_mismatch(KIT)
    terms = estimate.offset_terms(devices, kit, OPERATING)

    # pair, 40 x 4 um: VT 4.5 mV um, current factor 0.4 % um with 3 nm of width and of length, ID/gm 1/20
    pair = (4.5e-3 / math.sqrt(160)) ** 2 + (((0.004 / math.sqrt(160)) ** 2 + (3e-9 / 40e-6) ** 2
                                              + (3e-9 / 4e-6) ** 2) ** 0.5 / 20) ** 2
    # load, 20 x 10 um: VT 7 mV um times gm ratio 0.6, current factor 0.5 % um, ID over the pair's gm 1/20
    load = (7e-3 / math.sqrt(200) * 0.6) ** 2 + (((0.005 / math.sqrt(200)) ** 2 + (3e-9 / 20e-6) ** 2
                                                  + (3e-9 / 10e-6) ** 2) ** 0.5 / 20) ** 2
    hand = math.sqrt(2 * pair + 2 * load)
    sigma = estimate.offset_sigma(terms)
    print(f"offset sigma {sigma * 1e3:.5f} mV, by hand {hand * 1e3:.5f} mV")
    assert sigma == pytest.approx(hand, rel=1e-9)
    assert sigma == pytest.approx(0.6588e-3, abs=1e-6)

    draws = estimate.offset_draws(terms, 20000, 3)
    print(f"drawn sigma {draws.std(ddof=1) * 1e3:.4f} mV over 20000 draws")
    assert draws.std(ddof=1) == pytest.approx(hand, rel=0.03)


def test_the_kit_gives_the_figures_of_the_case_file():
    kit = estimate.kit_mismatch()
    print(f"kit: {kit}")
    assert kit == estimate.kit_mismatch(KIT)


def test_offset_draws_are_apart_from_the_string_draws():
    terms = [("a", "threshold", 1.0)]
    draws = estimate.offset_draws(terms, 2000, 5)
    errors = estimate.string_errors(2000, 5)
    correlation = np.corrcoef(draws, errors[:, 128])[0, 1]
    print(f"correlation of offset and code-128 error {correlation:+.4f}")
    assert abs(correlation) < 0.1


# yield counts
@pytest.mark.parametrize("order", [1, -1])
def test_yield_count_on_known_samples_in_either_order(order):
    inl = np.array([0.10, 0.49, 0.50, 0.51, 0.26, 0.24, 0.90])[::order]
    steps = np.array([0.8, -0.01, 0.0, 1.2, 0.5, 0.9, 1.0])[::order]
    print(f"INL {inl}, steps {steps}")
    assert estimate.passing(inl, maximum=0.5) == 5
    assert estimate.passing(inl, maximum=0.25) == 2
    assert estimate.passing(steps, minimum=0.0) == 6


def test_full_yield_of_2000_bounds_the_miss_near_0_15_percent():
    bound = estimate.miss_bound(2000, 2000)
    print(f"2000 of 2000: at most {100 * bound:.4f} % missed at 95 % confidence")
    assert bound == pytest.approx(1 - 0.05 ** (1 / 2000), rel=1e-9)
    assert 0.0014 < bound < 0.0016
    assert estimate.miss_bound(1990, 2000) > 10 / 2000


def test_agreement_in_standard_errors():
    samples = np.arange(1.0, 13.0)
    model = np.array([6.5 + samples.std(ddof=1) / math.sqrt(12), 6.5 - samples.std(ddof=1) / math.sqrt(12)])
    found = estimate.agreement(model, samples)
    print(f"mean z {found['mean_z']:.4f}, transistor sigma {found['sigma']:.4f}")
    assert found["mean"] == pytest.approx(6.5)
    assert found["mean_z"] == pytest.approx(0.0, abs=1e-12)
    assert found["sigma_error"] == pytest.approx(samples.std(ddof=1) / math.sqrt(22))


# missing or garbled inputs
def test_missing_limits_and_a_missing_row_fail(tmp_path):
    with pytest.raises(estimate.YieldError, match="missing"):
        estimate.rows(tmp_path / "none.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "inl"\nmax = 0.5\n')
    with pytest.raises(estimate.YieldError, match="inl_stretch"):
        estimate.rows(garbled)
    print("limits: missing file and missing row refused")
    assert estimate.rows()["offset"] == 4.7


def test_missing_or_garbled_kit_figures_fail(tmp_path):
    with pytest.raises(estimate.YieldError, match="missing"):
        estimate.kit_mismatch(tmp_path / "none.lib")
    garbled = tmp_path / "kit.lib"
    garbled.write_text(KIT.read_text().replace("sg13g2_hv_pmos_delvto_mm  = 0.0045", "sg13g2_hv_pmos_delvto_mm"))
    with pytest.raises(estimate.YieldError, match="delvto"):
        estimate.kit_mismatch(garbled)
    print("kit: missing file and garbled threshold refused")


def test_missing_or_garbled_buffer_devices_fail(tmp_path):
    without_load = tmp_path / "buffer.spice"
    without_load.write_text("\n".join(line for line in BUFFER.read_text().splitlines() if "xmn2" not in line))
    with pytest.raises(estimate.YieldError, match="xmn2"):
        estimate.buffer_devices(without_load)
    no_length = tmp_path / "short.spice"
    no_length.write_text(BUFFER.read_text().replace("w=40u l=4u", "w=40u"))
    with pytest.raises(estimate.YieldError, match="width and length"):
        estimate.buffer_devices(no_length)
    print("buffer: missing device and missing length refused")


def test_operating_point_without_every_device_fails():
    log = "gm_xmp1 = 6.0e-05\nid_xmp1 = 3.0e-06\ngm_xmp2 = 6.0e-05\nid_xmp2 = 3.0e-06\ngm_xmn1 = 3.6e-05\n"
    with pytest.raises(estimate.YieldError, match="xmn1"):
        estimate.read_operating(log)
    whole = log + "id_xmn1 = 3.0e-06\ngm_xmn2 = 3.6e-05\nid_xmn2 = 3.0e-06\n"
    assert estimate.read_operating(whole)["xmn2"] == (3.6e-05, 3.0e-06)
    print("operating point: missing ID refused")


def test_a_zero_gm_fails():
    operating = dict(OPERATING, xmn1=(0.0, 3e-6))
    with pytest.raises(estimate.YieldError, match="xmn1"):
        estimate.offset_terms(estimate.buffer_devices(BUFFER), estimate.kit_mismatch(KIT), operating)
    print("offset terms: zero gm refused")


def test_samples_of_the_wrong_shape_fail():
    taps = np.arange(CODES) * LSB
    with pytest.raises(estimate.YieldError):
        estimate.figures(taps, VREF, follower(), np.zeros((3, CODES)), np.zeros(2))
    with pytest.raises(estimate.YieldError):
        estimate.figures(taps[:-1], VREF, follower(), np.zeros((2, CODES)), np.zeros(2))
    with pytest.raises(estimate.YieldError):
        estimate.passing([0.1, float("nan")], maximum=0.5)
    print("figures: mismatched shapes and a NaN refused")


def test_missing_or_garbled_transistor_logs_fail(tmp_path):
    with pytest.raises(estimate.YieldError, match="missing"):
        estimate.read_transistor_samples(tmp_path, "linearity", "tt", "inl_lsb")
    for sample in range(1, 13):
        folder = tmp_path / "spec" / "linearity" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"inl_lsb = {0.01 * sample:.5f}\ndnl_lsb = 0.01\n")
    values = estimate.read_transistor_samples(tmp_path, "linearity", "tt", "inl_lsb")
    assert values == pytest.approx(0.01 * np.arange(1, 13))
    seventh = tmp_path / "spec" / "linearity" / "tt_sample_7"
    (seventh / "post.log").write_text("inl_lsb = 0.2\n")
    with pytest.raises(estimate.YieldError, match="tt_sample_7"):
        estimate.read_transistor_samples(tmp_path, "linearity", "tt", "inl_lsb")
    (seventh / "post.log").unlink()
    (seventh / "run.log").write_text("inl_lsb = 0.0x7\n")
    with pytest.raises(estimate.YieldError, match="tt_sample_7"):
        estimate.read_transistor_samples(tmp_path, "linearity", "tt", "inl_lsb")
    print("transistor logs: missing folder and garbled figure refused")


def test_a_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(estimate, "EXTRACTED", dict(estimate.EXTRACTED, buffer=tmp_path / "buffer.spice"))
    with pytest.raises(estimate.YieldError, match="signoff extract"):
        estimate.netlist(tmp_path)
    print("netlist: missing extraction refused")


def test_main_fails_on_a_missing_limits_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(estimate, "LIMITS", tmp_path / "none.toml")
    assert estimate.main(["--samples", "10"]) == 1
    error = capsys.readouterr().err
    print(f"main: {error.strip()}")
    assert "none.toml is missing" in error


def test_missing_sweeps_of_the_transistor_runs_fail(tmp_path):
    with pytest.raises(estimate.MeasureError, match="missing"):
        estimate.transistor_inl(tmp_path, "tt")
    with pytest.raises(estimate.MeasureError, match="missing"):
        estimate.array_inl(tmp_path, "tt", 12)
    print("transistor sweeps and array taps: missing files refused")


# stacked devices
STACKED = CASES / "yield_buffer_stacked.spice"
# bottom segment in triode, top segment saturated: gm, gds, gmb
BOTTOM = (14e-6, 36e-6, 4e-6)
TOP = (26e-6, 60e-9, 6e-6)


def test_a_lone_device_takes_its_whole_error_and_a_stack_splits_it_by_hand():
    assert estimate.shares([TOP]) == pytest.approx([1.0])
    found = estimate.shares([BOTTOM, TOP])
    gm, gds, gmb = TOP
    source_side = gm + gmb + gds
    hand = [source_side / (BOTTOM[1] + source_side), BOTTOM[1] / (BOTTOM[1] + source_side)]
    print(f"shares of the bottom and top segments {found}, by hand {hand}")
    assert found == pytest.approx(hand, rel=1e-12)


def test_the_shares_of_a_longer_stack_add_up_to_one():
    found = estimate.shares([BOTTOM, BOTTOM, TOP])
    print(f"shares of a three-segment stack {found}")
    assert found.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.all(found > 0)


def test_stacks_are_read_in_series_order_from_the_source():
    devices = estimate.buffer_devices(STACKED)
    chains = estimate.stacks(devices)
    print(f"stacks {chains}")
    assert chains == {"xmp1": ["xmp1"], "xmp2": ["xmp2"], "xmn1": ["xmn1a", "xmn1b"], "xmn2": ["xmn2a", "xmn2b"]}


def test_offset_sigma_of_a_stacked_load_is_the_hand_sum_of_its_segments():
    devices = estimate.buffer_devices(STACKED)
    kit = estimate.kit_mismatch(KIT)
    operating = {"xmp1": (60e-6, 3e-6), "xmp2": (60e-6, 3e-6)}
    conductances = {}
    for side in ("1", "2"):
        operating[f"xmn{side}a"] = (BOTTOM[0], 3e-6)
        operating[f"xmn{side}b"] = (TOP[0], 3e-6)
        conductances[f"xmn{side}a"] = BOTTOM[1:]
        conductances[f"xmn{side}b"] = TOP[1:]
    terms = estimate.offset_terms(devices, kit, operating, conductances)

    bottom_share, top_share = estimate.shares([BOTTOM, TOP])
    pair = (4.5e-3 / math.sqrt(160)) ** 2 + (((0.004 / math.sqrt(160)) ** 2 + (3e-9 / 40e-6) ** 2
                                              + (3e-9 / 4e-6) ** 2) ** 0.5 / 20) ** 2
    # each 20 x 5 um segment: VT 7 mV um over 10 um, its current error scaled by its share
    factor = ((0.005 / 10) ** 2 + (3e-9 / 20e-6) ** 2 + (3e-9 / 5e-6) ** 2) ** 0.5
    load = sum((7e-3 / 10 * share * gm / 60e-6) ** 2 + (factor * share * 3e-6 / 60e-6) ** 2
               for share, gm in ((bottom_share, BOTTOM[0]), (top_share, TOP[0])))
    hand = math.sqrt(2 * pair + 2 * load)
    sigma = estimate.offset_sigma(terms)
    print(f"offset sigma {sigma * 1e3:.5f} mV, by hand {hand * 1e3:.5f} mV")
    assert sigma == pytest.approx(hand, rel=1e-9)

    with pytest.raises(estimate.YieldError, match="xmn1a"):
        estimate.offset_terms(devices, kit, operating, {name: value for name, value in conductances.items()
                                                        if name != "xmn1a"})


def test_a_broken_stack_and_a_multiplier_fail(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STACKED.read_text().replace("xmn2b out1 mirror out1_low", "xmn2b out1 mirror other"))
    with pytest.raises(estimate.YieldError, match="xmn2"):
        estimate.buffer_devices(broken)
    copied = tmp_path / "copied.spice"
    copied.write_text(BUFFER.read_text().replace("w=20u l=10u ng=2\nxmn2", "w=20u l=10u ng=2 m=2\nxmn2"))
    with pytest.raises(estimate.YieldError, match="m="):
        estimate.buffer_devices(copied)
    print("buffer: a stack out of series and a device with m= refused")


def test_operating_point_without_the_conductances_of_a_segment_fails():
    log = "gm_xmn1a = 1.4e-05\nid_xmn1a = 3.0e-06\ngds_xmn1a = 3.6e-05\n"
    with pytest.raises(estimate.YieldError, match="xmn1a"):
        estimate.read_conductances(log, ["xmn1a"])
    assert estimate.read_conductances(log + "gmb_xmn1a = 4e-06\n", ["xmn1a"])["xmn1a"] == (3.6e-05, 4e-06)
    print("operating point: missing gmb refused")


# Gaussian tail of the offset
def test_tail_yield_is_the_two_sided_normal_share():
    assert estimate.tail_yield(0.0, 1.0, 1.959963985) == pytest.approx(0.95, abs=1e-9)
    mean, sigma, bar = -0.2, 0.53, 2.3
    hand = 1 - 0.5 * math.erfc((bar - mean) / sigma / math.sqrt(2)) - 0.5 * math.erfc((bar + mean) / sigma / math.sqrt(2))
    found = estimate.tail_yield(mean, sigma, bar)
    print(f"tail yield at mean {mean} mV, sigma {sigma} mV: {100 * found:.5f} %, by hand {100 * hand:.5f} %")
    assert found == pytest.approx(hand, abs=1e-12)
    assert estimate.tail_yield(-mean, sigma, bar) == pytest.approx(found, abs=1e-15)
    with pytest.raises(estimate.YieldError):
        estimate.tail_yield(0.0, 0.0, bar)


def test_a_command_bench_figure_is_read_from_its_command_log(tmp_path):
    for sample in range(1, estimate.TRANSISTOR_SAMPLES + 1):
        folder = tmp_path / "spec" / "linearity" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Circuit: dac transfer curve\n")
        (folder / "command.log").write_text(f"inl_lsb = {0.01 * sample}\n")
    found = estimate.read_transistor_samples(tmp_path, "linearity", "tt", "inl_lsb")
    print(f"inl_lsb of the command bench's samples {found}")
    assert found == pytest.approx(0.01 * np.arange(1, estimate.TRANSISTOR_SAMPLES + 1))


# operating point from node voltages
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "buffer.spice"
INSTANCE = re.compile(r"^(x\w+)\s", re.IGNORECASE | re.MULTILINE)


def renamed(text):
    """The buffer with every instance renamed X0, X1 and so on, as an extraction names them."""
    names = iter(range(10_000))
    return INSTANCE.sub(lambda found: f"X{next(names)} ", text)


def test_operating_deck_names_no_device_instance():
    devices = estimate.buffer_devices()
    deck = estimate.operating_deck("header.spice", "cells.spice", devices, estimate.buffer_ports())
    instances = {name.lower() for name in INSTANCE.findall(SCHEMATIC.read_text())}
    named = [name for name in instances if re.search(rf"\b{name}\b", deck, re.IGNORECASE)]
    print(f"operating deck: {len(instances)} instances of the buffer, named in the deck: {named}")
    assert len(instances) > 10
    assert "@" not in deck
    assert named == []
    for net in ("tail", "mirror", "mirror_low", "out1", "out1_low"):
        assert f"v(xbuffer.{net})" in deck


def test_renamed_devices_give_the_same_operating_point(tmp_path):
    devices = estimate.buffer_devices()
    header = estimate.header("tt", tmp_path)
    found = {}
    for label, text in (("schematic", SCHEMATIC.read_text()), ("renamed", renamed(SCHEMATIC.read_text()))):
        cells = tmp_path / f"{label}.spice"
        cells.write_text((SCHEMATIC.parent / "bias.spice").read_text() + "\n" + text)
        found[label] = estimate.operating_point(header, cells, devices, tmp_path / label)
        print(f"{label}: xmp1 gm {found[label][0]['xmp1'][0] * 1e6:.3f} uS, "
              f"xmn1a gds {found[label][1]['xmn1a'][0] * 1e6:.3f} uS")
    assert all(re.fullmatch(r"X\d+", name) for name in INSTANCE.findall(renamed(SCHEMATIC.read_text())))
    for part in range(2):
        for name in devices:
            assert found["renamed"][part][name] == pytest.approx(found["schematic"][part][name], rel=1e-6)
    # the pair at its 3 uA and gm/ID near 14, the bottom load segment in triode
    assert found["schematic"][0]["xmp1"][1] == pytest.approx(3e-6, rel=0.1)
    assert found["schematic"][0]["xmp1"][0] / found["schematic"][0]["xmp1"][1] == pytest.approx(14, rel=0.1)
    assert found["schematic"][1]["xmn1a"][0] > found["schematic"][1]["xmn1b"][0] * 10


def test_missing_or_garbled_node_voltages_fail():
    ports = ["vdd", "vss", "inp", "inn", "vout", "vbp", "vbpc"]
    nets = ["tail", "vss", "vdd"]
    log = "v_tail = 1.88\nv_vdd = 3.3\n"
    assert estimate.read_voltages(log, nets, ports) == {"tail": 1.88, "vss": 0.0, "vdd": 3.3}
    with pytest.raises(estimate.YieldError, match="tail"):
        estimate.read_voltages("v_vdd = 3.3\n", nets, ports)
    with pytest.raises(estimate.YieldError, match="tail"):
        estimate.read_voltages("v_tail = nan\nv_vdd = 3.3\n", nets, ports)
    print("node voltages: missing and garbled voltage refused")


def test_unknown_buffer_ports_fail(tmp_path):
    assert estimate.buffer_ports(BUFFER) == ["vdd", "vss", "inp", "inn", "vout", "vbp", "vbpc"]
    odd = tmp_path / "buffer.spice"
    odd.write_text(BUFFER.read_text().replace("VBPC\n", "VBPC TRIM\n", 1))
    with pytest.raises(estimate.YieldError, match="trim"):
        estimate.buffer_ports(odd)
    odd.write_text(BUFFER.read_text().replace(".subckt buffer", ".subckt amplifier"))
    with pytest.raises(estimate.YieldError, match="subckt"):
        estimate.buffer_ports(odd)
    print("buffer ports: unknown port and missing subcircuit refused")


@pytest.mark.parametrize("side", ["1", "2"])
def test_a_branch_whose_currents_differ_fails(side):
    devices = estimate.buffer_devices(STACKED)
    operating = {name: (20e-6, 3e-6) for name in devices}
    estimate.check_branches(devices, operating)
    operating[f"xmn{side}b"] = (20e-6, 3e-6 * (1 + 2 * estimate.BRANCH_TOLERANCE))
    with pytest.raises(estimate.YieldError, match=f"xmn{side}b"):
        estimate.check_branches(devices, operating)
    print(f"branches: load side {side} off by twice the tolerance refused")
