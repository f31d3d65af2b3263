# ==============================================================================
# test_idle.py -- frame-mean drawn current, logic included
# ==============================================================================
import numpy as np
import pytest

from logicrun import KINDS, PERIOD as LOGIC_PERIOD, bare, pins_record, seq_tran_record
from meas import MeasureError
from meas.idle import measure
from meas.seq_energy import read_checked
from rawwriter import sample, write_raw

VDD      = 1.3
STOP     = 220e-6
PAUSE    = (8e-6, 128e-6)
RUN      = (140e-6, 212e-6)
CHARGE   = 10e-12           # main idd triangle: 20 ns, 1 mA
ARGS     = ("--raw", "idle.raw", "--logic-raw", "seq.raw", "--pins-raw", "pins.raw",
            "--pause-us", 8, 128, "--run-us", 140, 212)

# the pause to 130 us, then the guard edge and a skipped run
STATES   = [(1, 1, 0)] * 65 + [(0, 0, 0)] * 46


def main_record(pause_idd=3e-6, run_idd=0.5e-6, iout=-0.25e-6, iout_sign=1.0):
    """idd steps down after the pause; 10 pC triangles in the run, one cut in
    half by the run window's start."""
    idd_t, idd_v = [0.0, 130e-6, 135e-6], [pause_idd, pause_idd, run_idd]
    for start in (140e-6 - 10e-9, 150e-6, 170e-6, 190e-6):
        idd_t += [start, start + 10e-9, start + 20e-9]
        idd_v += [run_idd, run_idd + 1e-3, run_idd]
    idd_t.append(STOP)
    idd_v.append(run_idd)
    return sample({
        "v(vout)": ([0, STOP], [VDD, VDD]),
        "v(vdd)":  ([0, STOP], [VDD, VDD]),
        "i(iout)": ([0, STOP], [iout_sign * iout] * 2),
        "idd":     (idd_t, idd_v),
    })


def pins(states=STATES, stop=STOP, vdd=VDD):
    return pins_record(states, stop=stop, vdd=vdd)


def logic(tmp_path, **options):
    write_raw(tmp_path / "seq.raw", seq_tran_record(**options))
    return read_checked(str(tmp_path / "seq.raw"))


def expected(iout_sign=1.0):
    run_time    = RUN[1] - RUN[0]
    logic_pause = KINDS["pause"] / LOGIC_PERIOD
    logic_run   = KINDS["skip"] / LOGIC_PERIOD
    i_pause = 3e-6 + iout_sign * 0.25e-6 + logic_pause
    i_run   = 0.5e-6 + iout_sign * 0.25e-6 + 3.5 * CHARGE / run_time + logic_run
    i_vout  = (64 * i_pause + 4032 * i_run) / 4096
    i_logic = (64 * logic_pause + 4032 * logic_run) / 4096
    return {"ipause_ua": i_pause * 1e6, "irun_ua": i_run * 1e6, "ivout_ua": i_vout * 1e6,
            "ilogic_ua": i_logic * 1e6, "ianalog_ua": (i_vout - i_logic) * 1e6}


def figures(tmp_path, main=None, states=STATES, pause=PAUSE, running=RUN, **options):
    main = main_record() if main is None else main
    return dict(measure(bare(main), logic(tmp_path), bare(pins(states)), pause, running, **options))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_currents(tmp_path):
    result = figures(tmp_path)
    hand = expected()
    assert set(result) == set(hand)
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name
    # hand figures, as a guard on the guard
    assert result["ipause_ua"] == pytest.approx(3.25 + 0.55, rel=1e-9)
    assert result["irun_ua"] == pytest.approx(0.75 + 35 / 72 + 0.5, rel=1e-9)


def test_frame_weights(tmp_path):
    result = figures(tmp_path, pause_periods=128, frame_periods=1024)
    hand = expected()
    logic_pause, logic_run = 0.55, 0.5
    assert result["ivout_ua"] == pytest.approx((128 * hand["ipause_ua"] + 896 * hand["irun_ua"]) / 1024, rel=1e-9)
    assert result["ilogic_ua"] == pytest.approx((128 * logic_pause + 896 * logic_run) / 1024, rel=1e-9)
    assert result["ivout_ua"] != pytest.approx(hand["ivout_ua"], rel=1e-3)


def test_logic_alone(tmp_path):
    quiet = sample({name: ([0, STOP], [value, value]) for name, value in
                    (("v(vout)", VDD), ("v(vdd)", VDD), ("i(iout)", 0.0), ("idd", 0.0))})
    result = figures(tmp_path, main=quiet)
    assert result["ivout_ua"] == pytest.approx(result["ilogic_ua"], rel=1e-12)
    assert result["ianalog_ua"] == pytest.approx(0.0, abs=1e-12)


def test_swapped_iout_sign_shows(tmp_path):
    normal = figures(tmp_path)
    swapped = figures(tmp_path, main=main_record(iout_sign=-1.0))
    hand = expected(iout_sign=-1.0)
    for name, value in hand.items():
        assert swapped[name] == pytest.approx(value, rel=1e-9), name
    assert swapped["ipause_ua"] == pytest.approx(normal["ipause_ua"] - 0.5, rel=1e-9)
    assert swapped["ilogic_ua"] == pytest.approx(normal["ilogic_ua"], rel=1e-12)


def test_swapped_windows_fail(tmp_path):
    # weighted the wrong way round the frame mean would be far off
    hand = expected()
    wrong = (4032 * hand["ipause_ua"] + 64 * hand["irun_ua"]) / 4096
    assert wrong != pytest.approx(hand["ivout_ua"], rel=0.5)
    with pytest.raises(MeasureError, match="the pause comes first"):
        figures(tmp_path, pause=RUN, running=PAUSE)


def test_cli(tmp_path, run_tool):
    write_raw(tmp_path / "idle.raw", main_record())
    write_raw(tmp_path / "seq.raw", seq_tran_record(), kind="ascii")
    write_raw(tmp_path / "pins.raw", pins())
    result = run_tool("idle.py", *ARGS, vdd=VDD, voc=0.0)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(expected(), rel=1e-7)
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ipause_ua", "irun_ua", "ivout_ua", "ilogic_ua", "ianalog_ua"]


def test_cli_frame_options(tmp_path, run_tool):
    write_raw(tmp_path / "idle.raw", main_record())
    write_raw(tmp_path / "seq.raw", seq_tran_record())
    write_raw(tmp_path / "pins.raw", pins())
    result = run_tool("idle.py", *ARGS, "--pause-periods", 128, "--frame-periods", 1024)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(figures(tmp_path, pause_periods=128, frame_periods=1024), rel=1e-7)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def cli_fails(tmp_path, run_tool, main, logic, message, arguments=ARGS, pin_record=None, **options):
    if main is not None:
        write_raw(tmp_path / "idle.raw", main)
    if logic is not None:
        write_raw(tmp_path / "seq.raw", logic, **options)
    write_raw(tmp_path / "pins.raw", pins() if pin_record is None else pin_record)
    result = run_tool("idle.py", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_pins_ending_before_window_fail(tmp_path, run_tool):
    cli_fails(tmp_path, run_tool, main_record(), seq_tran_record(), "do not cover the window",
              pin_record=pins(stop=200e-6))


def test_window_over_a_frame_edge_fails(tmp_path, run_tool):
    # MEN rising inside the pause window: a frame edge of no measured kind
    states = STATES[:20] + [(1, 0, 0)] * 5 + STATES[25:]
    cli_fails(tmp_path, run_tool, main_record(), seq_tran_record(), "frame edge", pin_record=pins(states))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_logic_fails(tmp_path, run_tool, kind):
    logic = seq_tran_record()
    points = len(logic["time"])
    cli_fails(tmp_path, run_tool, main_record(), logic, "truncated", kind=kind, declared=points, kept=points - 5)


def test_truncated_main_fails(tmp_path, run_tool):
    main = main_record()
    points = len(main["time"])
    write_raw(tmp_path / "idle.raw", main, declared=points + 3)
    cli_fails(tmp_path, run_tool, None, seq_tran_record(), "truncated")


def test_missing_logic_file_fails(tmp_path, run_tool):
    cli_fails(tmp_path, run_tool, main_record(), None, "no such raw file")


def test_logic_without_pins_fails(tmp_path, run_tool):
    cli_fails(tmp_path, run_tool, main_record(), seq_tran_record(), "go together",
              arguments=("--raw", "idle.raw", "--logic-raw", "seq.raw", "--pause-us", 8, 128, "--run-us", 140, 212))


def test_without_logic_counts_the_circuit_alone(tmp_path):
    with_logic = figures(tmp_path)
    alone = dict(measure(bare(main_record()), None, None, PAUSE, RUN))
    assert "ilogic_ua" not in alone
    assert alone["ivout_ua"] == pytest.approx(with_logic["ianalog_ua"], rel=1e-9)
    assert alone["ivout_ua"] < with_logic["ivout_ua"]


def test_missing_logic_vector_fails(tmp_path, run_tool):
    logic = seq_tran_record()
    del logic["q_fail"]
    cli_fails(tmp_path, run_tool, main_record(), logic, "no vector 'q_fail'")


def test_missing_main_vector_fails(tmp_path, run_tool):
    main = main_record()
    del main["i(iout)"]
    cli_fails(tmp_path, run_tool, main, seq_tran_record(), "no vector 'iout'")


def test_nan_in_logic_fails(tmp_path, run_tool):
    logic = seq_tran_record()
    logic["q_pass"][50] = np.nan
    cli_fails(tmp_path, run_tool, main_record(), logic, "not finite")


def test_logic_at_other_supply_fails(tmp_path):
    charges = logic(tmp_path, vdd=0.8)
    with pytest.raises(MeasureError, match="not the same corner"):
        measure(bare(main_record()), charges, bare(pins()), PAUSE, RUN)


def test_swapped_logic_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrong sign"):
        logic(tmp_path, sign=-1.0)


@pytest.mark.parametrize("pause, running", [
    ((8e-6, 128e-6), (140e-6, 230e-6)),     # run past the record
    ((-1e-6, 128e-6), (140e-6, 212e-6)),    # pause before it
    ((128e-6, 8e-6), (140e-6, 212e-6)),     # empty pause
    ((8e-6, 128e-6), (212e-6, 140e-6)),     # empty run
    ((8e-6, 150e-6), (140e-6, 212e-6)),     # overlapping
])
def test_bad_windows_fail(tmp_path, pause, running):
    with pytest.raises(MeasureError):
        figures(tmp_path, pause=pause, running=running)


@pytest.mark.parametrize("pause_periods, frame_periods", [(0, 4096), (4096, 4096), (64, 32)])
def test_bad_frame_fails(tmp_path, pause_periods, frame_periods):
    with pytest.raises(MeasureError, match="need 0 < pause < frame"):
        figures(tmp_path, pause_periods=pause_periods, frame_periods=frame_periods)
