# ==============================================================================
# test_net_power.py -- storage node power balance
# ==============================================================================
import pytest

from logicrun import KINDS, PERIOD as LOGIC_PERIOD, pins_record, seq_tran_record
from meas import MeasureError
from meas.net_power import measure
from meas.seq_energy import EXPECTED, read_checked, read_pins
from rawwriter import sample, write_raw

VDD  = 1.3
STOP = 100e-6


def record(iout=0.0, idd=0.4e-6, pulses=(), sign=1.0):
    """Constant currents, plus idd triangles (start, width, peak)."""
    idd_t, idd_v = [0.0], [idd]
    for start, width, peak in pulses:
        idd_t += [start, start + width / 2, start + width]
        idd_v += [idd, idd + peak, idd]
    idd_t.append(STOP)
    idd_v.append(idd)
    return sample({
        "v(vout)": ([0, STOP], [VDD, VDD]),
        "v(vdd)":  ([0, STOP], [VDD, VDD]),
        "i(iout)": ([0, STOP], [sign * iout, sign * iout]),
        "idd":     (idd_t, idd_v),
    })


def bare(vectors):
    return {name.split("(")[-1].rstrip(")"): values for name, values in vectors.items()}


def figures(vectors, start, stop=None):
    return dict(measure(bare(vectors), start, stop))


def test_constant_currents():
    result = figures(record(iout=2e-6, idd=0.5e-6), 10e-6)
    assert result["pout_uw"] == pytest.approx(VDD * 2.0, rel=1e-12)
    assert result["pctrl_uw"] == pytest.approx(VDD * 0.5, rel=1e-12)
    assert result["net_uw"] == pytest.approx(VDD * 1.5, rel=1e-12)
    assert result["drain_ua"] == pytest.approx(-1.5, rel=1e-12)


def test_pulses_in_window_only():
    # 10 pC each; one pulse before the window is left out
    pulses = [(5e-6, 20e-9, 1e-3)] + [(20e-6 + 10e-6 * index, 20e-9, 1e-3) for index in range(4)]
    result = figures(record(idd=0.4e-6, pulses=pulses), 10e-6, 90e-6)
    drain = 0.4e-6 + 4 * 0.5 * 1e-3 * 20e-9 / 80e-6
    assert result["drain_ua"] == pytest.approx(drain * 1e6, rel=1e-12)
    assert result["pctrl_uw"] == pytest.approx(VDD * drain * 1e6, rel=1e-12)
    assert result["pout_uw"] == 0
    assert result["net_uw"] == pytest.approx(-VDD * drain * 1e6, rel=1e-12)


def test_window_edge_cuts_pulse_by_interpolation():
    # window ends at the pulse's peak: half its charge counts
    result = figures(record(idd=0.0, pulses=[(50e-6, 20e-9, 1e-3)]), 40e-6, 50.01e-6)
    assert result["drain_ua"] == pytest.approx(0.5 * 0.5 * 1e-3 * 20e-9 / 10.01e-6 * 1e6, rel=1e-9)


def test_swapped_sign_shows():
    normal = figures(record(iout=2e-6, idd=0.5e-6), 10e-6)
    swapped = figures(record(iout=2e-6, idd=0.5e-6, sign=-1.0), 10e-6)
    assert swapped["pout_uw"] == pytest.approx(-normal["pout_uw"], rel=1e-12)
    assert swapped["drain_ua"] == pytest.approx(2.5, rel=1e-12)
    assert swapped["net_uw"] < 0 < normal["net_uw"]


def test_cli(tmp_path, run_tool):
    write_raw(tmp_path / "idle.raw", record(iout=0.0, idd=0.84e-6))
    result = run_tool("net_power.py", "--raw", "idle.raw", "--from-us", 20, "--to-us", 80, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({"pout_uw": 0.0, "pctrl_uw": VDD * 0.84,
                                            "net_uw": -VDD * 0.84, "drain_ua": 0.84}, rel=1e-7)


def test_truncated_file_fails(tmp_path, run_tool):
    vectors = record(pulses=[(20e-6, 20e-9, 1e-3)])
    points = len(vectors["time"])
    write_raw(tmp_path / "idle.raw", vectors, declared=points + 1)
    result = run_tool("net_power.py", "--raw", "idle.raw", "--from-us", 20)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(run_tool):
    result = run_tool("net_power.py", "--raw", "low_voc.raw", "--from-us", 20)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


@pytest.mark.parametrize("start, stop", [(120e-6, None), (50e-6, 40e-6), (10e-6, 150e-6), (-1e-6, None)])
def test_window_outside_record_fails(start, stop):
    with pytest.raises(MeasureError):
        figures(record(), start, stop)


def test_missing_vector_fails(tmp_path, run_tool):
    vectors = record()
    del vectors["v(vdd)"]
    write_raw(tmp_path / "idle.raw", vectors)
    result = run_tool("net_power.py", "--raw", "idle.raw", "--from-us", 20)
    assert result.returncode != 0
    assert "no vector 'vdd'" in result.stderr


# ------------------------------------------------------------------------------
# Logic run added (--logic-raw, --pins-raw)
# ------------------------------------------------------------------------------
SKIP = (0, 0, 0)


def logic_files(tmp_path, logic=None, pins=None, **options):
    write_raw(tmp_path / "seq.raw", seq_tran_record() if logic is None else logic, **options)
    write_raw(tmp_path / "pins.raw", pins_record([SKIP] * 50, stop=STOP) if pins is None else pins)


def logic_expected(iout=2e-6, idd=0.5e-6):
    # a skipped run: every period of the window holds the skip charge
    i_logic = KINDS["skip"] / LOGIC_PERIOD
    return {
        "pout_uw":   VDD * iout * 1e6,
        "pctrl_uw":  VDD * (idd + i_logic) * 1e6,
        "net_uw":    VDD * (iout - idd - i_logic) * 1e6,
        "drain_ua":  (idd + i_logic - iout) * 1e6,
        "plogic_uw": VDD * i_logic * 1e6,
        "ilogic_ua": i_logic * 1e6,
    }


def logic_figures(tmp_path, vectors, start, stop):
    logic_files(tmp_path)
    logic = read_checked(str(tmp_path / "seq.raw"))
    pins = read_pins(str(tmp_path / "pins.raw"))
    return dict(measure(bare(vectors), start, stop, logic, pins))


def test_logic_added(tmp_path):
    result = logic_figures(tmp_path, record(iout=2e-6, idd=0.5e-6), 10e-6, 90e-6)
    hand = logic_expected()
    assert set(result) == set(hand)
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name
    assert result["ilogic_ua"] == pytest.approx(0.5, rel=1e-9)


def test_logic_with_swapped_iout_sign(tmp_path):
    result = logic_figures(tmp_path, record(iout=2e-6, idd=0.5e-6, sign=-1.0), 10e-6, 90e-6)
    hand = logic_expected(iout=-2e-6)
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-9), name


def test_cli_with_logic(tmp_path, run_tool):
    write_raw(tmp_path / "idle.raw", record(iout=2e-6, idd=0.5e-6))
    logic_files(tmp_path, kind="ascii")
    result = run_tool("net_power.py", "--raw", "idle.raw", "--from-us", 10, "--to-us", 90,
                      "--logic-raw", "seq.raw", "--pins-raw", "pins.raw", vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx(logic_expected(), rel=1e-7)


def logic_fails(tmp_path, run_tool, message, arguments=("--logic-raw", "seq.raw", "--pins-raw", "pins.raw"),
                **options):
    write_raw(tmp_path / "idle.raw", record(iout=2e-6, idd=0.5e-6))
    logic_files(tmp_path, **options)
    result = run_tool("net_power.py", "--raw", "idle.raw", "--from-us", 10, "--to-us", 90, *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_logic_without_pins_fails(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "go together", arguments=("--logic-raw", "seq.raw"))


def test_truncated_logic_fails(tmp_path, run_tool):
    logic = seq_tran_record()
    points = len(logic["time"])
    logic_fails(tmp_path, run_tool, "truncated", logic=logic, declared=points, kept=points - 5)


def test_missing_pins_file_fails(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "no such raw file",
                arguments=("--logic-raw", "seq.raw", "--pins-raw", "other.raw"))


def test_wrong_logic_run_fails(tmp_path, run_tool):
    levels = {copy: dict(table) for copy, table in EXPECTED.items()}
    levels["fail"][66] = (0, 0, 0, 1, 0)          # MEN high in a skipped run
    logic_fails(tmp_path, run_tool, "outputs are wrong", logic=seq_tran_record(levels=levels))


def test_logic_at_other_corner_fails(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "not the same corner", logic=seq_tran_record(vdd=1.1))


def test_pins_shorter_than_window_fail(tmp_path, run_tool):
    logic_fails(tmp_path, run_tool, "do not cover the window",
                pins=pins_record([SKIP] * 30, stop=70e-6))
