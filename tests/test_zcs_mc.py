# ==============================================================================
# test_zcs_mc.py -- forward and reverse charge on known triangles
# ==============================================================================
import numpy as np
import pytest

from meas import MeasureError, positive_integral
from meas.zcs_mc import measure
from rawwriter import sample, write_raw

PERIOD = 2e-6
EDGE   = 5e-9
VDD    = 1.1


def cycles(count=20, peak=5e-3, on=1e-6, transfer=100e-9, late=0.0, back=10e-9, idd=1e-6, il_sign=1.0,
           early=0.0, decay=20e-9):
    """N on for `on`, il ramps to `peak`, falls to zero in `transfer`, then
    runs on negative for `late` until P opens and returns to zero in `back`.
    With `early` > 0, P opens that long before the zero crossing and il
    decays from there to zero without crossing it, as through the damper."""
    gate_t, gate_v = [0.0], [0.0]
    il_t, il_v = [0.0], [0.0]
    iout_t, iout_v = [0.0], [0.0]
    p2_t, p2_v = [0.0], [VDD]
    slope = peak / transfer
    for index in range(count):
        start = index * PERIOD + 50e-9
        turn_off = start + on + EDGE / 2
        gate_t += [start, start + EDGE, start + on, start + on + EDGE]
        gate_v += [0.0, VDD, VDD, 0.0]

        zero = turn_off + transfer
        opening = zero + late - early
        p2_t += [turn_off + EDGE, turn_off + 2 * EDGE, opening - EDGE / 4, opening + EDGE / 4]
        p2_v += [VDD, 0.0, 0.0, VDD]
        if early > 0:
            left = slope * early
            tail = opening + decay * np.arange(1, 9)
            il_t += [start + EDGE / 2, turn_off, opening] + list(tail)
            il_v += [0.0, peak, left] + list(left * np.exp(-np.arange(1, 9)) * (np.arange(1, 9) < 8))
            iout_t += [turn_off - 1e-12, turn_off, opening, opening + 1e-12]
            iout_v += [0.0, peak, left, 0.0]
            continue
        il_t += [start + EDGE / 2, turn_off, zero]
        il_v += [0.0, peak, 0.0]
        iout_t += [turn_off - 1e-12, turn_off, zero]
        iout_v += [0.0, peak, 0.0]
        if late > 0:
            il_t += [opening, opening + back]
            il_v += [-slope * late, 0.0]
            iout_t += [opening, opening + 1e-12]
            iout_v += [-slope * late, 0.0]
    stop = count * PERIOD + 50e-9
    for knot_times, knot_values in ((gate_t, gate_v), (il_t, il_v), (iout_t, iout_v)):
        knot_times.append(stop)
        knot_values.append(0.0)
    p2_t.append(stop)
    p2_v.append(VDD)
    vectors = sample({
        "v(ngate)": (gate_t, gate_v),
        "v(p2g)":   (p2_t, p2_v),
        "i(il)":    (il_t, il_sign * np.array(il_v)),
        "v(vdd)":   ([0, stop], [VDD, VDD]),
        "v(vout)":  ([0, stop], [VDD, VDD]),
        "i(iout)":  (iout_t, iout_v),
        "idd":      ([0, stop], [idd, idd]),
    })
    return vectors


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}


def figures(vectors, start=None):
    return dict(measure(bare(vectors), start))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_triangles_give_exact_forward_charge():
    result = figures(cycles())
    forward = 20 * 0.5 * 5e-3 * 100e-9
    duration = 20 * PERIOD + 50e-9
    step = 20 * 0.5 * 5e-3 * 1e-12           # iout's 1 ps leading edge
    assert result["cycles"] == 20
    assert result["fwd_nc"] == pytest.approx(forward * 1e9, rel=1e-9)
    assert result["rev_nc"] == 0
    assert result["rev_pct"] == 0
    assert result["net_nc"] == pytest.approx((forward + step - 1e-6 * duration) * 1e9, rel=1e-9)
    assert result["zcs_ok"] == 1


def reverse_cycles(fraction, back=10e-9):
    """Late opening whose reverse charge is `fraction` of the forward charge."""
    # reverse area 0.5*slope*late*(late+back) against forward 0.5*slope*transfer^2
    transfer = 100e-9
    target = fraction * transfer ** 2
    late = 0.5 * (-back + np.sqrt(back ** 2 + 4 * target))
    return cycles(transfer=transfer, late=late, back=back)


def test_ten_percent_reverse_fails():
    result = figures(reverse_cycles(0.10))
    assert result["rev_pct"] == pytest.approx(10.0, rel=1e-9)
    assert result["zcs_ok"] == 0


@pytest.mark.parametrize("fraction, verdict", [(0.04, 1), (0.06, 0)])
def test_reverse_limit_is_five_percent(fraction, verdict):
    result = figures(reverse_cycles(fraction))
    assert result["rev_pct"] == pytest.approx(100 * fraction, rel=1e-9)
    assert result["zcs_ok"] == verdict


def test_on_time_charge_is_not_forward_charge():
    # second review case: 5 mA peak, 1 us on, 143 ns transfer, P opens 60 ns late
    vectors = cycles(peak=5e-3, on=1e-6, transfer=143e-9, late=60e-9, back=10e-9)
    result = figures(vectors)
    transfer = 0.5 * 5e-3 * 143e-9
    reverse = 0.5 * (5e-3 * 60 / 143) * 70e-9
    assert result["fwd_nc"] == pytest.approx(20 * transfer * 1e9, rel=1e-9)
    assert result["rev_pct"] == pytest.approx(100 * reverse / transfer, rel=1e-9)
    assert result["zcs_ok"] == 0

    # counting every positive il would hide the late opening
    il = bare(vectors)["il"]
    everything = positive_integral(vectors["time"], il)
    assert 100 * reverse * 20 / everything < 5


def test_negative_net_charge_fails_the_check():
    result = figures(cycles(idd=2e-3))
    assert result["net_nc"] < 0
    assert result["rev_pct"] == 0
    assert result["zcs_ok"] == 0


def test_from_time_drops_earlier_cycles():
    result = figures(cycles(), start=5 * PERIOD)
    assert result["cycles"] == 15
    assert result["fwd_nc"] == pytest.approx(15 * 0.5 * 5e-3 * 100e-9 * 1e9, rel=1e-9)


def test_decaying_current_is_a_good_cycle():
    # design review F4: P opens 10 ns early and il decays to zero through the
    # damper without crossing it; the transfer ends at the opening
    transfer, early = 100e-9, 10e-9
    result = figures(cycles(transfer=transfer, early=early))
    slope = 5e-3 / transfer
    left = slope * early
    forward = 0.5 * (5e-3 + left) * (transfer - early)
    assert result["cycles"] == 20
    assert result["fwd_nc"] == pytest.approx(20 * forward * 1e9, rel=1e-9)
    assert result["rev_nc"] == 0
    assert result["zcs_ok"] == 1


def test_late_opening_ends_the_transfer_at_the_zero_crossing():
    # whichever comes first: il crosses zero 30 ns before P opens
    result = figures(cycles(transfer=100e-9, late=30e-9))
    assert result["fwd_nc"] == pytest.approx(20 * 0.5 * 5e-3 * 100e-9 * 1e9, rel=1e-9)
    assert result["rev_nc"] > 0


def test_cli(tmp_path, run_tool):
    write_raw(tmp_path / "zcs_mc.raw", reverse_cycles(0.10))
    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw")
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"zcs_ok", "rev_pct", "net_nc", "fwd_nc", "rev_nc", "cycles"}
    assert result.figures["rev_pct"] == pytest.approx(10.0, rel=1e-7)
    assert result.figures["zcs_ok"] == 0
    assert result.figures["cycles"] == 20

    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw", "--from-us", 10.05)
    assert result.returncode == 0, result.stderr
    assert result.figures["cycles"] == 15


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_swapped_il_sign_fails(tmp_path, run_tool):
    with pytest.raises(MeasureError, match="sign of il reversed"):
        figures(cycles(il_sign=-1.0))
    write_raw(tmp_path / "zcs_mc.raw", cycles(il_sign=-1.0))
    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw")
    assert result.returncode != 0
    assert "sign of il reversed" in result.stderr
    assert result.stdout == ""


def test_truncated_raw_fails(tmp_path, run_tool):
    vectors = cycles()
    points = len(vectors["time"])
    write_raw(tmp_path / "zcs_mc.raw", vectors, "ascii", declared=points, kept=points - 1)
    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw")
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_no_turn_off_fails():
    vectors = bare(cycles())
    vectors["ngate"] = np.zeros_like(vectors["ngate"])
    with pytest.raises(MeasureError, match="no N turn-off"):
        measure(vectors)


def test_il_that_never_returns_to_zero_fails():
    # P2 stays closed and il never falls through zero: no transfer end
    vectors = bare(cycles())
    vectors["il"] = np.maximum(vectors["il"], 1e-4)
    vectors["p2g"] = np.zeros_like(vectors["p2g"])
    with pytest.raises(MeasureError, match="neither does il fall through zero nor does P2 open"):
        measure(vectors)


def test_p2_gate_is_required(tmp_path, run_tool):
    vectors = cycles()
    del vectors["v(p2g)"]
    write_raw(tmp_path / "zcs_mc.raw", vectors)
    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw")
    assert result.returncode != 0
    assert "no vector 'p2g'" in result.stderr


def test_missing_vector_fails(tmp_path, run_tool):
    vectors = cycles()
    del vectors["i(iout)"]
    write_raw(tmp_path / "zcs_mc.raw", vectors)
    result = run_tool("zcs_mc.py", "--raw", "zcs_mc.raw")
    assert result.returncode != 0
    assert "no vector 'iout'" in result.stderr
