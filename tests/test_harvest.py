# ==============================================================================
# test_harvest.py -- harvest efficiency on a synthetic limit cycle
# ==============================================================================
import numpy as np
import pytest

from logicrun import KINDS, seq_tran_record
from meas import MeasureError
from meas.harvest import measure
from meas.seq_energy import read_checked
from rawwriter import sample, write_raw

PERIOD   = 2e-6
EDGE     = 2e-9
VDD      = 1.1
VOC      = 0.2
RTH      = 100.0
STEP     = 3e-3             # vin rise per idle half period
PEAK     = 5e-3             # iout pulse peak
IDLE     = 1e-6             # idd between pulses
SPIKE    = 2e-4             # idd peak at each fired CLK rise
START_US = 30
PATTERN  = "FFS"            # fired, fired, skipped


def pulse_charge(period):
    """Charge of the iout pulse after fired `period`; varies so a shifted window shows."""
    return 2.0e-10 * (1 + 0.2 * np.sin(0.7 * period))


def limit_cycle(periods=125, offset=0.0, drift=0.0, iout_sign=1.0):
    """Knots of every vector over `periods` clock periods."""
    clk_t, clk_v, fire_t, fire_v = [], [], [0.0], [1.0]
    vin_t, vin_v = [], []
    iout_t, iout_v = [0.0], [0.0]
    idd_t, idd_v = [0.0], [IDLE]

    # vin is set so that its time mean over one pattern is Voc/2 + offset
    level = VOC / 2 + offset + 4.5e-3
    for period in range(periods):
        start = period * PERIOD
        fired = PATTERN[period % len(PATTERN)] == "F"
        clk_t += [start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE]
        clk_v += [0.0, VDD, VDD, 0.0]

        # FIRE changes at the CLK fall ahead of the high half it gates
        following = PATTERN[(period + 1) % len(PATTERN)] == "F"
        fire_t += [start + PERIOD / 2 + EDGE, start + PERIOD / 2 + 2 * EDGE]
        fire_v += [fire_v[-1], VDD if following else 0.0]

        vin_t += [start, start + PERIOD / 2]
        vin_v += [level, level - 2 * STEP if fired else level + STEP]
        level = vin_v[-1] + STEP

        if fired:
            charge = pulse_charge(period)
            width = 2 * charge / PEAK
            begin = start + PERIOD / 2 + 5e-9
            iout_t += [begin, begin + width / 2, begin + width]
            iout_v += [0.0, iout_sign * PEAK, 0.0]
            idd_t += [start, start + 5e-9, start + 10e-9]
            idd_v += [IDLE, IDLE + SPIKE, IDLE]
    stop = periods * PERIOD
    vin_t.append(stop)
    vin_v.append(level)
    fire_v[0] = VDD if PATTERN[0] == "F" else 0.0

    vin_v = np.array(vin_v) + drift * np.array(vin_t)
    for knot_times, knot_values in ((fire_t, fire_v), (iout_t, iout_v), (idd_t, idd_v)):
        knot_times.append(stop)
        knot_values.append(knot_values[-1])
    return sample({
        "v(vin)":  (vin_t, vin_v),
        "v(clk)":  (clk_t, clk_v),
        "v(fire)": (fire_t, fire_v),
        "v(vout)": ([0, stop], [VDD, VDD]),
        "v(vdd)":  ([0, stop], [VDD, VDD]),
        "i(iout)": (iout_t, iout_v),
        "idd":     (idd_t, idd_v),
    })


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}


def expected(first_event=17, last_event=119, iout_sign=1.0):
    """Figures worked out from the charges placed in the record."""
    periods = range(first_event + 1, last_event + 1)
    fired = [period for period in periods if PATTERN[period % len(PATTERN)] == "F"]
    duration = (last_event - first_event) * PERIOD
    p_out = iout_sign * VDD * sum(pulse_charge(period) for period in fired) / duration
    p_ctrl = VDD * (IDLE + len(fired) * 0.5 * SPIKE * 10e-9 / duration)
    return {
        "eff_pct":          100 * (p_out - p_ctrl) / (VOC ** 2 / (4 * RTH)),
        "pout_uw":          p_out * 1e6,
        "pctrl_uw":         p_ctrl * 1e6,
        "window_cycles":    last_event - first_event,
        "pulses_per_cycle": len(fired) / (last_event - first_event),
        "vin_mean_mv":      100.0,
        "track_err_pct":    0.0,
    }


def figures(vectors, start_us=START_US, min_cycles=100):
    return dict(measure(bare(vectors), VOC, start_us * 1e-6, min_cycles, RTH))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_limit_cycle_gives_hand_efficiency():
    result = figures(limit_cycle())
    hand = expected()
    assert result["window_cycles"] == 102
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-9, abs=1e-9), name
    assert 40 < result["eff_pct"] < 90


def test_window_moves_with_start_by_one_pattern():
    result = figures(limit_cycle(), start_us=36)
    hand = expected(first_event=20, last_event=122)
    assert result["eff_pct"] == pytest.approx(hand["eff_pct"], rel=1e-9)
    assert result["eff_pct"] != pytest.approx(expected()["eff_pct"], rel=1e-6)


def test_window_ends_on_first_event_at_min_cycles():
    # loop events every 3 periods: 99 periods on from the event at 17 is one
    result = figures(limit_cycle(), min_cycles=99)
    assert result["window_cycles"] == 99
    assert result["eff_pct"] == pytest.approx(expected(17, 116)["eff_pct"], rel=1e-9)


def test_fire_read_at_middle_of_high_half():
    # FIRE high only from 40 to 60 % of each fired high half
    vectors = limit_cycle()
    stop = vectors["time"][-1]
    fire_t, fire_v = [0.0], [0.0]
    for period in range(int(round(stop / PERIOD))):
        if PATTERN[period % len(PATTERN)] == "F":
            start = period * PERIOD
            fire_t += [start + 0.4e-6, start + 0.401e-6, start + 0.6e-6, start + 0.601e-6]
            fire_v += [0.0, VDD, VDD, 0.0]
    fire_t.append(stop)
    fire_v.append(0.0)
    knots = {name: (vectors["time"], values) for name, values in vectors.items() if name != "time"}
    knots["v(fire)"] = (fire_t, fire_v)
    result = figures(sample(knots))
    assert result["window_cycles"] == 102
    assert result["pulses_per_cycle"] == pytest.approx(2 / 3, rel=1e-12)


def test_cli_prints_hand_efficiency(tmp_path, run_tool):
    write_raw(tmp_path / "harvest.raw", limit_cycle())
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode == 0, result.stderr
    hand = expected()
    assert set(result.figures) == set(hand)
    for name, value in hand.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-7, abs=1e-7), name


def test_rth_option_scales_available_power(tmp_path, run_tool):
    write_raw(tmp_path / "harvest.raw", limit_cycle())
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US,
                      "--min-cycles", 100, "--rth", 200)
    assert result.returncode == 0, result.stderr
    assert result.figures["eff_pct"] == pytest.approx(2 * expected()["eff_pct"], rel=1e-7)


def test_swapped_iout_sign_turns_efficiency_negative():
    normal = figures(limit_cycle())
    swapped = figures(limit_cycle(iout_sign=-1.0))
    hand = expected(iout_sign=-1.0)
    assert swapped["eff_pct"] == pytest.approx(hand["eff_pct"], rel=1e-9)
    assert swapped["eff_pct"] < 0 < normal["eff_pct"]
    assert swapped["pout_uw"] == pytest.approx(-normal["pout_uw"], rel=1e-9)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_tracking_error_sign(offset):
    result = figures(limit_cycle(offset=offset))
    assert result["track_err_pct"] == pytest.approx(5.0, rel=1e-9)
    assert result["vin_mean_mv"] == pytest.approx(100.0 + offset * 1e3, rel=1e-9)


def test_small_drift_passes():
    result = figures(limit_cycle(drift=3e-3 / (102 * PERIOD)))
    assert result["window_cycles"] == 102


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_drifting_vin_fails(tmp_path, run_tool):
    vectors = limit_cycle(drift=5e-3 / (102 * PERIOD))
    with pytest.raises(MeasureError, match="vin drifting"):
        figures(vectors)
    write_raw(tmp_path / "harvest.raw", vectors)
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode != 0
    assert "vin drifting" in result.stderr
    assert result.stdout == ""


def test_truncated_raw_fails(tmp_path, run_tool):
    vectors = limit_cycle()
    points = len(vectors["time"])
    write_raw(tmp_path / "harvest.raw", vectors, declared=points, kept=points - 10)
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_missing_vector_fails(tmp_path, run_tool):
    vectors = limit_cycle()
    del vectors["idd"]
    write_raw(tmp_path / "harvest.raw", vectors)
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode != 0
    assert "no vector 'idd'" in result.stderr


def test_missing_file_fails(run_tool):
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_short_record_fails():
    with pytest.raises(MeasureError, match="record too short"):
        figures(limit_cycle(periods=110))


def test_start_after_record_fails():
    with pytest.raises(MeasureError, match="no loop event"):
        figures(limit_cycle(), start_us=260)


def test_no_skipped_cycle_fails():
    vectors = bare(limit_cycle())
    vectors["fire"] = np.full_like(vectors["fire"], VDD)
    with pytest.raises(MeasureError, match="no loop event"):
        measure(vectors, VOC, START_US * 1e-6, 100, RTH)


def test_too_few_periods_before_window_fails():
    with pytest.raises(MeasureError, match="fewer than 10 clock periods"):
        figures(limit_cycle(), start_us=0)


def test_unset_voc_fails(tmp_path, run_tool):
    write_raw(tmp_path / "harvest.raw", limit_cycle())
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100,
                      voc=None)
    assert result.returncode != 0
    assert "SIGNOFF_VOC is not set" in result.stderr


def test_nan_in_record_fails(tmp_path, run_tool):
    vectors = limit_cycle()
    vectors["v(vin)"][100] = np.nan
    write_raw(tmp_path / "harvest.raw", vectors)
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100)
    assert result.returncode != 0
    assert "not finite" in result.stderr


# ------------------------------------------------------------------------------
# Logic run added (--logic-raw, --pins-raw)
# ------------------------------------------------------------------------------
def pins_of(vectors, cmp_high=None):
    """The sequencer's pins of the limit cycle: a passed run, CMP as given."""
    time = vectors["time"]
    pins = {"time": time, "clk": vectors["v(clk)"], "vdd": vectors["v(vdd)"],
            "div_en": np.zeros_like(time), "men": np.full_like(time, VDD), "fire": vectors["v(fire)"],
            "cmp": np.zeros_like(time) if cmp_high is None else cmp_high}
    return pins


def logic_expected(first_event=17, last_event=119):
    """The window's periods: FIRE high in two of three, one rise and one fall per three."""
    periods = range(first_event + 1, last_event + 1)
    high = [period for period in periods if PATTERN[period % len(PATTERN)] == "F"]
    rises = [period for period in high if PATTERN[(period - 1) % len(PATTERN)] == "S"]
    falls = [period for period in periods if PATTERN[period % len(PATTERN)] == "S"
             and PATTERN[(period - 1) % len(PATTERN)] == "F"]
    charge = len(periods) * (KINDS["skip"] + KINDS["c0"]) + len(high) * KINDS["fire_high"] \
        + len(rises) * KINDS["fire_rise"] + len(falls) * KINDS["fire_fall"]
    duration = (last_event - first_event) * PERIOD
    p_logic = VDD * charge / duration
    hand = expected(first_event, last_event)
    hand["pctrl_uw"] += p_logic * 1e6
    hand["eff_pct"] -= 100 * p_logic / (VOC ** 2 / (4 * RTH))
    hand["plogic_uw"] = p_logic * 1e6
    hand["ilogic_ua"] = charge / duration * 1e6
    assert (len(high), len(rises), len(falls)) == (68, 34, 34)
    return hand


def charges(tmp_path, **options):
    write_raw(tmp_path / "seq.raw", seq_tran_record(vdd=VDD, **options))
    return read_checked(str(tmp_path / "seq.raw"))


def test_logic_power_added_over_same_window(tmp_path):
    cycle = limit_cycle()
    result = dict(measure(bare(cycle), VOC, START_US * 1e-6, 100, RTH, charges(tmp_path), pins_of(cycle)))
    hand = logic_expected()
    assert set(result) == set(hand)
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-9, abs=1e-9), name
    assert result["eff_pct"] < figures(limit_cycle())["eff_pct"]


def test_cmp_edges_add_their_charge(tmp_path):
    cycle = limit_cycle()
    # CMP high from a quarter into one window period to a quarter into the next
    time = cycle["time"]
    at = 40 * PERIOD + PERIOD / 4
    cmp = np.where((time > at) & (time < at + PERIOD), VDD, 0.0)
    base = dict(measure(bare(cycle), VOC, START_US * 1e-6, 100, RTH, charges(tmp_path), pins_of(cycle)))
    pins = pins_of(cycle, cmp)
    with_cmp = dict(measure(bare(cycle), VOC, START_US * 1e-6, 100, RTH, charges(tmp_path), pins))
    extra = (KINDS["cmp_rise"] + KINDS["cmp_fall"]) / (102 * PERIOD) * 1e6
    assert with_cmp["ilogic_ua"] - base["ilogic_ua"] == pytest.approx(extra, rel=1e-6)


def test_cli_with_logic(tmp_path, run_tool):
    cycle = limit_cycle()
    write_raw(tmp_path / "harvest.raw", cycle)
    write_raw(tmp_path / "seq.raw", seq_tran_record(vdd=VDD), kind="ascii")
    write_raw(tmp_path / "pins.raw", {("v(%s)" % name if name != "time" else name): values
                                      for name, values in pins_of(cycle).items()})
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100,
                      "--logic-raw", "seq.raw", "--pins-raw", "pins.raw")
    assert result.returncode == 0, result.stderr
    hand = logic_expected()
    assert set(result.figures) == set(hand)
    for name, value in hand.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-7, abs=1e-7), name
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:5] == ["eff_pct", "track_err_pct", "pctrl_uw", "plogic_uw", "ilogic_ua"]


def logic_fails(tmp_path, run_tool, message, logic=None, arguments=None, **options):
    cycle = limit_cycle()
    write_raw(tmp_path / "harvest.raw", cycle)
    write_raw(tmp_path / "seq.raw", seq_tran_record(vdd=VDD) if logic is None else logic, **options)
    write_raw(tmp_path / "pins.raw", {("v(%s)" % name if name != "time" else name): values
                                      for name, values in pins_of(cycle).items()})
    arguments = arguments or ("--logic-raw", "seq.raw", "--pins-raw", "pins.raw")
    result = run_tool("harvest.py", "--raw", "harvest.raw", "--start-us", START_US, "--min-cycles", 100,
                      *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_truncated_logic_fails(tmp_path, run_tool):
    logic = seq_tran_record(vdd=VDD)
    points = len(logic["time"])
    logic_fails(tmp_path, run_tool, "truncated", logic=logic, declared=points, kept=points - 5)


def test_missing_pins_file_fails(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "no such raw file", arguments=("--logic-raw", "seq.raw", "--pins-raw", "x.raw"))


def test_logic_without_pins_fails(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "go together", arguments=("--logic-raw", "seq.raw"))


def test_logic_sign_and_supply_checked(tmp_path):
    with pytest.raises(MeasureError, match="wrong sign"):
        charges(tmp_path, sign=-1.0)
    cycle = limit_cycle()
    write_raw(tmp_path / "other.raw", seq_tran_record(vdd=1.3))
    other = read_checked(str(tmp_path / "other.raw"))
    with pytest.raises(MeasureError, match="not the same corner"):
        measure(bare(cycle), VOC, START_US * 1e-6, 100, RTH, other, pins_of(cycle))
