# ==============================================================================
# test_seq_energy.py -- sequencer cells' function and charge per period
# ==============================================================================
import numpy as np
import pytest

from logicrun import FAIL, KINDS, PASS, PERIOD, VDD, bare, pins_record, seq_tran_record
from meas import MeasureError
from meas.seq_energy import EXPECTED, charge_window, logic_means, read_checked, read_logic, run_periods
from rawwriter import write_raw

FRAME_CHARGE = 64 * KINDS["pause"] + KINDS["edge_skip"] + 4031 * KINDS["skip"]
HAND = {
    "errors":        0,
    "idle_ua":       FRAME_CHARGE / (4096 * PERIOD) * 1e6,
    "iskip_ua":      0.5,
    "ipause_ua":     0.55,
    "ipass_ua":      0.525,
    "qfire_rise_fc": 20.0,
    "qfire_fall_fc": 12.0,
    "ifire_high_na": 5.0,
    "qcmp_rise_fc":  30.0,
    "qcmp_fall_fc":  15.0,
    "qedge_skip_fc": 1385.0,
    "qedge_pass_fc": 1370.0,
}


def logic(tmp_path, **options):
    write_raw(tmp_path / "seq.raw", seq_tran_record(**options))
    return read_logic(str(tmp_path / "seq.raw"))


# ------------------------------------------------------------------------------
# Logic run: known answers
# ------------------------------------------------------------------------------
def test_kinds_from_hand_charges(tmp_path):
    charges = logic(tmp_path)
    assert charges.errors == 0
    for kind, value in KINDS.items():
        assert charges[kind] == pytest.approx(value, rel=1e-6, abs=1e-19), kind
    assert charges.period == pytest.approx(PERIOD, rel=1e-9)
    assert charges.vdd == pytest.approx(VDD)


def test_cli_figures(tmp_path, run_tool):
    write_raw(tmp_path / "seq.raw", seq_tran_record(), kind="ascii")
    result = run_tool("seq_energy.py", "--raw", "seq.raw", vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == set(HAND)
    for name, value in HAND.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_counter_phase_cancels_in_differences(tmp_path):
    # the same extra charge in both copies in 68 moves skip, not the FIRE terms
    fail = {**FAIL, 68: FAIL[68] + 0.2e-12}
    passed = {**PASS, 68: PASS[68] + 0.2e-12}
    charges = logic(tmp_path, fail=fail, passed=passed)
    assert charges["skip"] == pytest.approx(KINDS["skip"] + 0.05e-12, rel=1e-6)
    for kind in ("c0", "cmp_rise", "fire_rise", "fire_high", "cmp_fall", "fire_fall"):
        assert charges[kind] == pytest.approx(KINDS[kind], rel=1e-6, abs=1e-19), kind


def test_copies_swapped_show(tmp_path):
    # xpass below xfail turns every FIRE term negative: the two must not be mixed up
    charges = logic(tmp_path, fail=PASS, passed=FAIL)
    assert charges["c0"] == pytest.approx(-KINDS["c0"], rel=1e-6)
    assert charges["fire_rise"] == pytest.approx(-KINDS["fire_rise"], rel=1e-6)


# ------------------------------------------------------------------------------
# Logic run: function and faults
# ------------------------------------------------------------------------------
def test_wrong_output_counts_as_error(tmp_path, run_tool):
    levels = {copy: dict(table) for copy, table in EXPECTED.items()}
    levels["pass"][66] = (0, 0, 0, 0, 1)          # MEN low in a passed run
    write_raw(tmp_path / "seq.raw", seq_tran_record(levels=levels))
    result = run_tool("seq_energy.py", "--raw", "seq.raw", vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures["errors"] == 1
    assert "xpass period 66" in result.stderr
    with pytest.raises(MeasureError, match="wrong in 1 places"):
        read_checked(str(tmp_path / "seq.raw"))


def test_mid_rail_output_counts_as_error(tmp_path):
    vectors = seq_tran_record()
    vectors["v(men_fail)"][(vectors["time"] > 2e-6) & (vectors["time"] < 4e-6)] = 0.5 * VDD
    write_raw(tmp_path / "seq.raw", vectors)
    charges = read_logic(str(tmp_path / "seq.raw"))
    assert charges.errors == 1
    assert "men at mid-rail" in charges.messages[0]


def test_swapped_meter_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrong sign"):
        logic(tmp_path, sign=-1.0)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_logic_fails(tmp_path, run_tool, kind):
    vectors = seq_tran_record()
    points = len(vectors["time"])
    write_raw(tmp_path / "seq.raw", vectors, kind=kind, declared=points, kept=points - 7)
    result = run_tool("seq_energy.py", "--raw", "seq.raw")
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_short_logic_fails(tmp_path):
    with pytest.raises(MeasureError, match="short|before the last period"):
        logic(tmp_path, stop=21.5e-6)


def test_garbled_clock_fails(tmp_path):
    write_raw(tmp_path / "seq.raw", seq_tran_record(glitch=6.2e-6))
    with pytest.raises(MeasureError, match="garbled"):
        read_logic(str(tmp_path / "seq.raw"))


def test_missing_vector_fails(tmp_path, run_tool):
    vectors = seq_tran_record()
    del vectors["q_pass"]
    write_raw(tmp_path / "seq.raw", vectors)
    result = run_tool("seq_energy.py", "--raw", "seq.raw")
    assert result.returncode != 0
    assert "no vector 'q_pass'" in result.stderr


def test_missing_file_fails(run_tool):
    result = run_tool("seq_energy.py", "--raw", "seq.raw")
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


# ------------------------------------------------------------------------------
# Whole-circuit run's periods
# ------------------------------------------------------------------------------
PAUSE_ON = (1, 1, 0)
PASS_LOW, PASS_HIGH = (0, 1, 0), (0, 1, 1)
SKIP = (0, 0, 0)


def test_periods_of_a_passed_run(tmp_path):
    charges = logic(tmp_path)
    # pause, pause, guard edge, run: low, high (rise), high, low (fall), low
    states = [PAUSE_ON, PAUSE_ON, PAUSE_ON, PASS_LOW, PASS_LOW, PASS_HIGH, PASS_HIGH, PASS_LOW, PASS_LOW]
    cmp_edges = (8.5e-6, 12.5e-6)     # rises in the period from 8 us, falls in the one from 12 us
    starts, stops, values = run_periods(bare(pins_record(states, cmp_edges)), charges)
    skip, c0 = KINDS["skip"], KINDS["c0"]
    hand = [np.nan, KINDS["pause"], KINDS["pause"], KINDS["edge_pass"],
            skip + c0 + KINDS["cmp_rise"],
            skip + c0 + KINDS["fire_rise"] + KINDS["fire_high"],
            skip + c0 + KINDS["fire_high"] + KINDS["cmp_fall"],
            skip + c0 + KINDS["fire_fall"],
            skip + c0]                     # cut by the record's end, after its CLK rise
    assert starts == pytest.approx(2e-6 * np.arange(1, 10), abs=2e-9)
    assert np.isnan(values[0])
    assert values[1:] == pytest.approx(hand[1:], rel=1e-6)


def test_window_counts_cut_periods_pro_rata(tmp_path):
    charges = logic(tmp_path)
    states = [PAUSE_ON] + [SKIP] * 8
    periods = run_periods(bare(pins_record(states[:1] + [PAUSE_ON] + states[1:])), charges)
    # from the middle of one skipped period to the middle of the fourth after it
    whole = charge_window(periods, 6e-6, 14e-6)
    cut = charge_window(periods, 7e-6, 15e-6)
    assert whole == pytest.approx(KINDS["edge_skip"] + 3 * KINDS["skip"], rel=1e-6)
    assert cut == pytest.approx(0.5 * KINDS["edge_skip"] + 3.5 * KINDS["skip"], rel=1e-6)
    power, current = logic_means(charges, bare(pins_record(states[:1] + [PAUSE_ON] + states[1:])),
                                 8e-6, 16e-6)
    assert current == pytest.approx(4 * KINDS["skip"] / 8e-6, rel=1e-6)
    assert power == pytest.approx(VDD * current, rel=1e-6)


def test_unmeasured_frame_edge_fails(tmp_path):
    charges = logic(tmp_path)
    # MEN rising inside the pause, as in period 1: no measured kind
    states = [PAUSE_ON, (1, 0, 0), (1, 0, 0), PAUSE_ON, PAUSE_ON, PAUSE_ON]
    periods = run_periods(bare(pins_record(states)), charges)
    assert charge_window(periods, 8.5e-6, 10.5e-6) == pytest.approx(KINDS["pause"], rel=1e-6)
    with pytest.raises(MeasureError, match="frame edge"):
        charge_window(periods, 4.5e-6, 10.5e-6)


def test_fire_in_skipped_run_fails(tmp_path):
    charges = logic(tmp_path)
    with pytest.raises(MeasureError, match="FIRE high in the skipped"):
        run_periods(bare(pins_record([SKIP, SKIP, (0, 0, 1), SKIP])), charges)


def test_other_corner_fails(tmp_path):
    charges = logic(tmp_path)
    with pytest.raises(MeasureError, match="not the same corner"):
        run_periods(bare(pins_record([SKIP] * 4, vdd=0.8)), charges)


def test_other_clock_fails(tmp_path):
    charges = logic(tmp_path)
    with pytest.raises(MeasureError, match="clock period"):
        run_periods(bare(pins_record([SKIP] * 4, period=2.1e-6)), charges)


@pytest.mark.parametrize("start, stop", [(1e-6, 8e-6), (4e-6, 30e-6), (8e-6, 8e-6)])
def test_window_outside_periods_fails(tmp_path, start, stop):
    charges = logic(tmp_path)
    periods = run_periods(bare(pins_record([SKIP] * 8)), charges)
    with pytest.raises(MeasureError):
        charge_window(periods, start, stop)


def test_window_to_the_record_end_counts_the_cut_period(tmp_path):
    charges = logic(tmp_path)
    # the record ends 0.6 period after the last fall, past that period's CLK rise
    record = bare(pins_record([SKIP] * 9))
    end = record["time"][-1]
    periods = run_periods(record, charges)
    fall = 16e-6 + 1e-9
    assert charge_window(periods, fall - PERIOD, end) == pytest.approx(
        KINDS["skip"] * (1 + (end - fall) / PERIOD), rel=1e-6)
