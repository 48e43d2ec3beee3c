# =============================================================================
# test_model_bench.py  --  tests of the model bench and the model
# =============================================================================
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import model_bench  # noqa: E402

VREF = 0.7
LSB = 2 * VREF / 256
CENTRES = [2, 19, 30, 53, 70, 87, 104, 127, 128, 151, 168, 185, 202, 225, 236, 253]
TRIP_POINTS = len(model_bench.TRIP_CMS)

# Decision k of a code centre sees its residue at 0.35 V / 2**k common mode.
# Code 128 + 2**(7 - k) (128 for k = 0) is the lowest code above a threshold
# of decision k, so decision k is the only one that sees it 0.5 LSB above
# its trip point.
FIRST_ABOVE = [128] + [128 + 2 ** (7 - point) for point in range(1, TRIP_POINTS)]


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------
def block_figures(**changes):
    figures = {f"weight_{side}{bit}_v": VREF * 2 ** bit / 128 for side in "pn" for bit in range(7)}
    figures.update({f"offset_cm{point}_mv": 0.0 for point in range(TRIP_POINTS)})
    figures.update(noise_cm_high_mv=0.0, noise_cm_low_mv=0.0)
    figures.update({f"droop_{code}{side}_mv": 0.0
                    for code in model_bench.DROOP_CODES for side in "pn"})
    figures.update(changes)
    return figures


def test_figures_read_by_name():
    text = "level_before = 0.7\noffset_mv = -1.5\n offset_low_mv =  2.25e-1 \nnoise = 3\n"
    figures = model_bench.read_figures(text, ["offset_mv", "offset_low_mv"], "test")
    assert figures == {"offset_mv": -1.5, "offset_low_mv": 0.225}


@pytest.mark.parametrize("text", [
    "offset_mv = 1\n",
    "offset_mv = 1\noffset_low_mv = abc\n",
    "offset_mv = 1\noffset_low_mv = 2\noffset_mv = 1\n",
    "offset_mv = 1\noffset_low_mv = nan\n",
    "",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(text, ["offset_mv", "offset_low_mv"], "test")


def test_parameters_in_volts_with_droop_by_level():
    figures = block_figures(noise_cm_high_mv=0.5, noise_cm_low_mv=0.25, droop_255p_mv=1.0,
                            droop_255n_mv=-2.0, droop_128p_mv=4.0)
    parameters, tables = model_bench.model_parameters(figures, VREF)
    droop = tables["droop"]
    values = dict(parameters)
    assert values["noise_high"] == pytest.approx(0.5e-3)
    assert values["noise_low"] == pytest.approx(0.25e-3)
    assert values["weight_p6"] == pytest.approx(0.35)
    assert values["hold_time"] == pytest.approx(8 / 450e3 * 1e9)

    levels = [level for level, _ in droop]
    assert levels == sorted(levels)
    assert droop[-1] == pytest.approx((0.35 + 127.5 * LSB / 2, 1.0e-3))
    assert droop[0] == pytest.approx((0.35 - 127.5 * LSB / 2, -2.0e-3))
    assert droop[4] == pytest.approx((0.35 + 0.5 * LSB / 2, 4.0e-3))


def test_trip_points_by_common_mode_in_volts():
    offsets = {f"offset_cm{point}_mv": 1.0 + point for point in range(TRIP_POINTS)}
    _, tables = model_bench.model_parameters(block_figures(**offsets), VREF)
    common_modes, levels = zip(*tables["trip"])
    assert common_modes == pytest.approx(
        (0.0027, 0.00546875, 0.0109375, 0.021875, 0.04375, 0.0875, 0.175, 0.35))
    assert levels == pytest.approx((8.0e-3, 7.0e-3, 6.0e-3, 5.0e-3, 4.0e-3, 3.0e-3, 2.0e-3, 1.0e-3))


def test_parameters_refuse_a_weight_that_is_not_positive():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(block_figures(weight_n3_v=-0.01), VREF)


def test_sine_stimulus():
    values = dict(model_bench.sine_stimulus(VREF))
    assert values["amplitude"] == pytest.approx(0.66084, abs=1e-5)
    assert values["common_mode"] == pytest.approx(0.35)
    with pytest.raises(model_bench.BenchError):
        model_bench.sine_stimulus(VREF, samples=1024, cycles=128)
    with pytest.raises(model_bench.BenchError):
        model_bench.sine_stimulus(VREF, samples=1024, cycles=521)


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
def test_code_difference_by_magnitude_in_both_orders():
    assert model_bench.code_difference([10, 20, 30], [10, 22, 29]) == 2
    assert model_bench.code_difference([10, 22, 29], [10, 20, 30]) == 2
    assert model_bench.code_difference([10, 23, 30], [10, 20, 34]) == 4


def test_code_difference_needs_paired_codes():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([1, 2], [1, 2, 3])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([], [])


@pytest.mark.parametrize("text, expected", [
    ("1\n2\n", 3),
    ("1\n256\n3\n", 3),
    ("1\nx\n3\n", 3),
    ("1\n-2\n3\n", 3),
])
def test_codes_garbled_or_short_fail(tmp_path, text, expected):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_codes(str(path), expected)


def test_codes_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_codes(str(tmp_path / "none.txt"), 1)


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------
def convert(tmp_path, inputs, seed=1, common_mode=VREF / 2, **changes):
    parameters, tables = model_bench.model_parameters(block_figures(**changes), VREF)
    stimulus = [(name, common_mode if name == "common_mode" else value)
                for name, value in model_bench.dc_stimulus(VREF, inputs)]
    return model_bench.run_model(str(tmp_path), parameters, tables, stimulus, seed, len(inputs))


def centre_inputs(codes=CENTRES):
    return [(code - 127.5) * LSB for code in codes]


def trip_everywhere(lsb):
    return {f"offset_cm{point}_mv": lsb * LSB * 1e3 for point in range(TRIP_POINTS)}


def ideal_code(vin):
    return min(255, max(0, math.floor(vin / LSB + 128)))


def test_ideal_model_gives_ideal_codes(tmp_path):
    inputs = centre_inputs() + [-0.8, 0.8]
    assert convert(tmp_path, inputs) == [ideal_code(vin) for vin in inputs]


def test_trip_point_moves_codes_down(tmp_path):
    codes = convert(tmp_path, centre_inputs(), **trip_everywhere(1.0))
    assert codes == [code - 1 for code in CENTRES]


@pytest.mark.parametrize("point", range(TRIP_POINTS))
def test_each_trip_point_acts_at_its_own_decision(tmp_path, point):
    # 0.75 LSB lies between the residues of 0.5 and 1.5 LSB, so half or
    # twice the point, or a point moved to another decision, changes codes.
    inputs = centre_inputs(FIRST_ABOVE)
    codes = convert(tmp_path, inputs, **{f"offset_cm{point}_mv": 0.75 * LSB * 1e3})
    expected = [code - 1 if code == FIRST_ABOVE[point] else code for code in FIRST_ABOVE]
    assert codes == expected


def test_trip_point_interpolated_between_and_held_beyond(tmp_path):
    # At 0.4 V the MSB is decided above the highest point, where the trip
    # point is held (an extrapolated 1.61 LSB would move code 129 as well).
    # Decision 1 then sits at 0.225 V and decision 2 at 0.1375 V, where a
    # point of 1 LSB at 0.175 V alone gives 0.714 and 0.571 LSB.
    codes = convert(tmp_path / "held", centre_inputs([128, 129]), common_mode=0.4,
                    offset_cm0_mv=1.25 * LSB * 1e3)
    assert codes == [127, 129]
    codes = convert(tmp_path / "between", centre_inputs([192, 160, 128]), common_mode=0.4,
                    offset_cm1_mv=1.0 * LSB * 1e3)
    assert codes == [191, 159, 128]
    codes = convert(tmp_path / "half", centre_inputs([192, 160]), common_mode=0.4,
                    offset_cm1_mv=0.5 * LSB * 1e3)
    assert codes == [192, 160]


def test_droop_of_one_side_moves_codes_up(tmp_path):
    droops = {f"droop_{code}p_mv": 1.2 * LSB * 1e3 for code in model_bench.DROOP_CODES}
    droops.update({f"droop_{code}n_mv": 1.2 * LSB * 1e3 for code in model_bench.DROOP_CODES})
    same = convert(tmp_path / "both", centre_inputs(), **droops)
    assert same == CENTRES

    # P side only above the common mode
    droops = {f"droop_{code}p_mv": 1.2 * LSB * 1e3 for code in model_bench.DROOP_CODES}
    inputs = [(code - 127.5) * LSB for code in (185, 236, 253)]
    assert convert(tmp_path / "p", inputs, **droops) == [186, 237, 254]


def test_heavy_msb_weight_moves_upper_codes_down(tmp_path):
    inputs = [(code - 127.5) * LSB for code in (151, 104)]
    heavy = convert(tmp_path, inputs, weight_p6_v=0.35 + 2 * LSB)
    assert heavy == [149, 104]


def test_noise_is_seeded(tmp_path):
    inputs = [0.25 * LSB] * 64
    quiet = convert(tmp_path / "quiet", inputs)
    assert quiet == [128] * 64
    noisy = convert(tmp_path / "noisy", inputs, seed=5, noise_cm_high_mv=2 * LSB * 1e3,
                    noise_cm_low_mv=2 * LSB * 1e3)
    again = convert(tmp_path / "again", inputs, seed=5, noise_cm_high_mv=2 * LSB * 1e3,
                    noise_cm_low_mv=2 * LSB * 1e3)
    assert noisy == again
    assert len(set(noisy)) > 2


def test_missing_parameter_fails(tmp_path, monkeypatch):
    original = model_bench.write_parameters

    def without_noise(path, parameters, tables, stimulus, noise_seed):
        kept = [(name, value) for name, value in parameters if name != "noise_low"]
        original(path, kept, tables, stimulus, noise_seed)

    monkeypatch.setattr(model_bench, "write_parameters", without_noise)
    with pytest.raises(model_bench.BenchError):
        convert(tmp_path, centre_inputs())


@pytest.mark.parametrize("change", ["drop", "swap"])
def test_trip_table_short_or_out_of_order_fails(tmp_path, monkeypatch, change):
    original = model_bench.write_parameters

    def garbled(path, parameters, tables, stimulus, noise_seed):
        trip = list(tables["trip"])
        if change == "drop":
            trip.pop(3)
        else:
            trip[3], trip[4] = trip[4], trip[3]
        original(path, parameters, dict(tables, trip=trip), stimulus, noise_seed)

    monkeypatch.setattr(model_bench, "write_parameters", garbled)
    with pytest.raises(model_bench.BenchError):
        convert(tmp_path, centre_inputs())


# -----------------------------------------------------------------------------
# Ramp
# -----------------------------------------------------------------------------
def test_ramp_overdrives_both_ends_at_its_hits_a_code():
    inputs = model_bench.ramp_inputs(VREF)
    assert len(inputs) == 16 * (256 + 16)
    assert inputs[0] == pytest.approx(-VREF - 8 * LSB)
    assert inputs[-1] == pytest.approx(VREF + 8 * LSB)


def test_ideal_model_ramp_misses_no_code(tmp_path):
    inputs = model_bench.ramp_inputs(VREF)
    assert model_bench.missing_codes(convert(tmp_path, inputs)) == 0


def test_missing_codes_counted_from_the_ramp():
    codes = [code for code in range(256) for _ in range(16) if code not in (40, 41, 200)]
    assert model_bench.missing_codes(codes) == 3
    with pytest.raises(model_bench.BenchError):
        model_bench.missing_codes([code for code in range(255) for _ in range(16)])


def test_light_msb_weight_misses_codes(tmp_path):
    # A P-side MSB plate 2 LSB light leaves the sub-conversion above
    # mid-scale 2 LSB short, so codes 128 and 129 are never reached.
    inputs = model_bench.ramp_inputs(VREF)
    codes = convert(tmp_path, inputs, weight_p6_v=0.35 - 2 * LSB)
    assert model_bench.missing_codes(codes) == 2
    assert 128 not in codes and 129 not in codes


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
def test_bench_outside_signoff_fails(monkeypatch):
    for key in ("DIR", "HEADER", "NETLIST", "VREF", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert model_bench.main(["model_bench.py", "sine"]) == 1


# -----------------------------------------------------------------------------
# Figures file of a run
# -----------------------------------------------------------------------------
def test_block_figures_file(tmp_path):
    figures = block_figures(offset_cm5_mv=1.25)
    path = tmp_path / model_bench.FIGURES_FILE
    lines = [f"{name} = {value!r}" for name, value in figures.items()]
    path.write_text("vref = 0.7\n" + "\n".join(lines) + "\n")
    vref, read = model_bench.read_block_figures(str(path))
    assert vref == pytest.approx(0.7)
    assert read == pytest.approx(figures)

    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_block_figures(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_block_figures(str(tmp_path / "none.txt"))


# -----------------------------------------------------------------------------
# Simulation failures
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "Error: could not find a valid modelname",
    " Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; run simulation(s) aborted",
])
def test_error_lines_fail_a_deck(tmp_path, monkeypatch, line):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\necho 'weight = 1'\necho '{line}'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setattr(model_bench, "NGSPICE", str(script))
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("deck", "deck.sp", str(tmp_path / "run"), "header", "netlist")


def test_clean_deck_output_is_returned(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/part.spice\n.end\n")
    (tmp_path / "part.spice").write_text("r1 a 0 1k\n")
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\necho 'weight = 1'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setattr(model_bench, "NGSPICE", str(script))
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    output = model_bench.run_deck("deck", "deck.sp", str(tmp_path / "run"), "head.spice", "cells.spice")
    assert "weight = 1" in output
    assembled = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert assembled == ["title", ".include head.spice", ".include cells.spice", "r1 a 0 1k", ".end"]

    script.write_text("#!/bin/sh\nexit 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("deck", "deck.sp", str(tmp_path / "run"), "head.spice", "cells.spice")


def test_expected_measure_failure_is_passed_over_only_where_listed(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\necho 'offset_mv = 1'\n"
                      "echo 'Error: measure  t_rise  when(WHEN) : out of interval'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setattr(model_bench, "NGSPICE", str(script))
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    output = model_bench.run_deck("comp_offset", "deck.sp", str(tmp_path / "run"), "h", "n")
    assert "offset_mv = 1" in output
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("comp_noise", "deck.sp", str(tmp_path / "run"), "h", "n")

    script.write_text("#!/bin/sh\necho 'Error: measure  offset  when(WHEN) : out of interval'\nexit 0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("comp_offset", "deck.sp", str(tmp_path / "run"), "h", "n")


def test_may_fail_comes_from_the_configuration(tmp_path, monkeypatch):
    assert model_bench.may_fail("comp_offset") == ("t_rise", "t_fall")
    assert model_bench.may_fail("comp_noise") == ()
    monkeypatch.setattr(model_bench, "CONFIG", str(tmp_path / "none.toml"))
    model_bench.may_fail.cache_clear()
    try:
        with pytest.raises(model_bench.BenchError):
            model_bench.may_fail("comp_offset")
    finally:
        model_bench.may_fail.cache_clear()
