# ==============================================================================
# test_zcs_delay.py -- zero-crossing delay, trips and overlap cases
# ==============================================================================
import numpy as np
import pytest

from meas import MeasureError
from meas.zcs_delay import measure
from rawwriter import sample, write_raw

PERIOD   = 2e-6
ON       = 1e-6
FALL     = 10e-9            # ngate edge
P2_EDGE  = 2e-9
TRANSFER = 100e-9
PEAK     = 5e-3
VDD      = 1.1
MARGIN   = 0.35


def case(delays, leads=None, vh_bumps=(), fired=None):
    """One zcs_delay record, starting with N on.

    Cycle k opens P2 `delays[k]` ns after il falls through zero; P2 starts to
    close `leads[k]` ns after the N gate starts to fall (10 ns: after it is off).
    `vh_bumps` are (time, relative error) points of vh.
    """
    count = len(delays)
    leads = leads or [10.0] * count
    fired = fired or [True] * count
    gate_t, gate_v = [], []
    il_t, il_v = [0.0], [0.0]
    p2_t, p2_v = [0.0], [VDD]
    for index in range(count):
        start = index * PERIOD
        command = start + ON
        turn_off = command + FALL / 2
        zero = turn_off + TRANSFER
        gate_t += [start, command, command + FALL, start + PERIOD - FALL]
        gate_v += [VDD, VDD, 0.0, 0.0]
        il_t += [start, turn_off, zero, zero + 10e-9, zero + 30e-9]
        il_v += [0.0, PEAK, 0.0, -0.05 * PEAK, 0.0]
        if fired[index]:
            p2_on = command + leads[index] * 1e-9
            p2_off = zero + delays[index] * 1e-9
            p2_t += [p2_on, p2_on + P2_EDGE, p2_off - P2_EDGE / 2, p2_off + P2_EDGE / 2]
            p2_v += [VDD, 0.0, 0.0, VDD]
    stop = count * PERIOD - FALL
    vh_t = [0.0] + [when for when, _ in vh_bumps] + [stop]
    vh_v = [VDD / 2] + [VDD / 2 * (1 + error) for _, error in vh_bumps] + [VDD / 2]
    order = np.argsort(vh_t, kind="stable")
    p2_t.append(stop)
    p2_v.append(VDD)
    return sample({
        "i(il)":    (il_t, il_v),
        "v(ngate)": (gate_t + [stop], gate_v + [0.0]),
        "v(p2g)":   (p2_t, p2_v),
        "v(pon)":   (p2_t, VDD - np.array(p2_v)),
        "v(lx)":    ([0, stop], [0.0, 0.0]),
        "v(vout)":  ([0, stop], [VDD, VDD]),
        "v(vdd)":   ([0, stop], [VDD, VDD]),
        "v(vh)":    (np.array(vh_t)[order], np.array(vh_v)[order]),
    })


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}


def figures(*records):
    return dict(measure([("case%d" % index, bare(record)) for index, record in enumerate(records)]))


def expected_overlap(lead_ns):
    """N above 0.35 V until its linear fall reaches it; P2 on once p2g is below vdd - 0.35 V."""
    gate_below = FALL * (1 - MARGIN / VDD)
    p2_below = lead_ns * 1e-9 + P2_EDGE * MARGIN / VDD
    return max(gate_below - p2_below, 0.0) * 1e9


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_delay_measured_from_zero_crossing():
    result = figures(case([8.0, 8.0, 8.0]))
    assert result["delay_ns"] == pytest.approx(8.0, rel=1e-9)
    assert result["delay_min_ns"] == pytest.approx(8.0, rel=1e-9)
    assert result["unarmed_trips"] == 0
    assert result["overlap_ns"] == 0
    assert result["vh_err_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["cases"] == 1
    assert result["cycles"] == 3


@pytest.mark.parametrize("delays", [[5.0, 12.0, 7.0], [12.0, 7.0, 5.0]])
def test_worst_delay_in_either_order_within_a_case(delays):
    result = figures(case(delays))
    assert result["delay_ns"] == pytest.approx(12.0, rel=1e-9)
    assert result["delay_min_ns"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_delay_in_either_order_across_cases(order):
    records = [case([4.0, 6.0]), case([9.0, 3.0])]
    result = figures(*(records[index] for index in order))
    assert result["delay_ns"] == pytest.approx(9.0, rel=1e-9)
    assert result["delay_min_ns"] == pytest.approx(3.0, rel=1e-9)
    assert result["cases"] == 2
    assert result["cycles"] == 4


def test_early_trip_is_counted_and_negative():
    # P2 opens while il is still at half its peak
    result = figures(case([6.0, -50.0, 6.0]))
    assert result["unarmed_trips"] == 1
    assert result["delay_min_ns"] == pytest.approx(-50.0, rel=1e-9)
    assert result["delay_ns"] == pytest.approx(6.0, rel=1e-9)


def test_trip_at_turn_off_is_counted():
    # R1 case: P2 closes and opens at once, il near its peak
    result = figures(case([-90.0, -90.0]))
    assert result["unarmed_trips"] == 2


def test_slightly_early_opening_is_no_trip():
    # il at 10 % of its peak when P2 opens
    result = figures(case([-10.0, 5.0]))
    assert result["unarmed_trips"] == 0
    assert result["delay_min_ns"] == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("leads", [[2.0, 10.0, 5.0], [5.0, 2.0, 10.0]])
def test_overlap_worst_cycle(leads):
    result = figures(case([5.0, 5.0, 5.0], leads=leads))
    assert expected_overlap(2.0) > expected_overlap(5.0) > 0
    assert result["cycles"] == 3
    assert result["overlap_ns"] == pytest.approx(expected_overlap(2.0), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlap_worst_case_across_files(order):
    records = [case([5.0, 5.0], leads=[5.0, 5.0]), case([5.0, 5.0], leads=[3.0, 10.0])]
    result = figures(*(records[index] for index in order))
    assert result["overlap_ns"] == pytest.approx(expected_overlap(3.0), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_vh_error_worst_case_across_files(order):
    records = [case([5.0], vh_bumps=[(1.5e-6, 0.02)]), case([5.0], vh_bumps=[(1.5e-6, -0.07)])]
    result = figures(*(records[index] for index in order))
    assert result["vh_err_pct"] == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("bumps", [[(1.5e-6, 0.04), (2.5e-6, -0.06)], [(1.5e-6, -0.06), (2.5e-6, 0.04)]])
def test_vh_error_after_first_turn_off(bumps):
    # a start-up error before the first turn-off is not counted
    result = figures(case([5.0, 5.0], vh_bumps=[(0.3e-6, 0.3), (0.6e-6, 0.0)] + bumps))
    assert result["vh_err_pct"] == pytest.approx(6.0, rel=1e-9)


def test_unfired_cycles_are_skipped():
    result = figures(case([5.0, 7.0, 9.0], fired=[True, False, True]))
    assert result["cycles"] == 2
    assert result["delay_ns"] == pytest.approx(9.0, rel=1e-9)


def test_cli_reads_every_case(tmp_path, run_tool):
    write_raw(tmp_path / "zcs_delay_slow_v100.raw", case([5.0, 14.0]))
    write_raw(tmp_path / "zcs_delay_slow_v200.raw", case([3.0, 6.0], leads=[2.0, 10.0]), "ascii")
    write_raw(tmp_path / "other.raw", case([50.0]))
    result = run_tool("zcs_delay.py", "--glob", "zcs_delay_*.raw")
    assert result.returncode == 0, result.stderr
    assert result.figures["cases"] == 2
    assert result.figures["cycles"] == 4
    assert result.figures["delay_ns"] == pytest.approx(14.0, rel=1e-7)
    assert result.figures["delay_min_ns"] == pytest.approx(3.0, rel=1e-7)
    assert result.figures["overlap_ns"] == pytest.approx(expected_overlap(2.0), rel=1e-7)
    assert set(result.figures) == {"delay_ns", "delay_min_ns", "unarmed_trips", "overlap_ns",
                                   "vh_err_pct", "cases", "cycles"}


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_missing_files_fail(run_tool):
    result = run_tool("zcs_delay.py", "--glob", "zcs_delay_*.raw")
    assert result.returncode != 0
    assert "no raw file matches" in result.stderr
    assert result.stdout == ""


def test_case_without_fired_cycle_fails(tmp_path, run_tool):
    write_raw(tmp_path / "zcs_delay_a.raw", case([5.0]))
    write_raw(tmp_path / "zcs_delay_b.raw", case([5.0, 5.0], fired=[False, False]))
    result = run_tool("zcs_delay.py", "--glob", "zcs_delay_*.raw")
    assert result.returncode != 0
    assert "zcs_delay_b.raw: no fired cycle" in result.stderr


def test_truncated_case_fails(tmp_path, run_tool):
    vectors = case([5.0, 6.0])
    points = len(vectors["time"])
    write_raw(tmp_path / "zcs_delay_a.raw", case([5.0]))
    write_raw(tmp_path / "zcs_delay_b.raw", vectors, declared=points, kept=points // 2)
    result = run_tool("zcs_delay.py", "--glob", "zcs_delay_*.raw")
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_vector_fails(tmp_path, run_tool):
    vectors = case([5.0])
    del vectors["v(vh)"]
    write_raw(tmp_path / "zcs_delay_a.raw", vectors)
    result = run_tool("zcs_delay.py", "--glob", "zcs_delay_*.raw")
    assert result.returncode != 0
    assert "no vector 'vh'" in result.stderr


def test_p2_never_off_fails():
    vectors = bare(case([5.0]))
    vectors["p2g"] = np.where(vectors["time"] > ON + 20e-9, 0.0, vectors["p2g"])
    with pytest.raises(MeasureError, match="never off"):
        measure([("stuck", vectors)])
