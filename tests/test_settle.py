import numpy as np
import pytest

from meas import MeasurementError, read, settle
from meas.wrdata import write

TIME = np.linspace(0, 40e-6, 4001)  # 10 ns steps, every corner below lies on the grid
OPTIONS = ["--band", "5", "--nominal", "1e-5", "--floor", "0.5"]


def corners(*points):
    """Piecewise-linear current through (time in us, current in uA) corners."""
    times, currents = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, np.array(currents) * 1e-6)


OVERSHOOT = corners((0, 0), (2, 0), (10, 11), (14, 10), (40, 10))  # in the band for good at 12 us
SLOW_FINAL = corners((0, 0), (2, 0), (12, 10.2), (40, 10.2))  # 9.5 uA at 2 + 10 x 9.5/10.2 us
PROMPT = corners((0, 0), (1, 0), (8, 10), (40, 10))  # in the band at 7.65 us


def records(tmp_path, transient, dc, time=TIME):
    tranfile, opfile = tmp_path / "tran.txt", tmp_path / "op.txt"
    write(tranfile, "time", time, {f"i(vam{k})": current for k, current in enumerate(transient)})
    write(opfile, "v(vdd)", [1.8], {f"i(vam{k})": [current] for k, current in enumerate(dc)})
    return [str(tranfile), str(opfile)]


def run(tmp_path, capsys, transient, dc, time=TIME):
    status = settle.main(records(tmp_path, transient, dc, time) + OPTIONS)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# KNOWN ANSWERS

@pytest.mark.parametrize("transient", [(OVERSHOOT, PROMPT), (PROMPT, OVERSHOOT)])
def test_slowest_output_sets_time(tmp_path, capsys, transient):
    status, out, _ = run(tmp_path, capsys, transient, (10e-6, 10e-6))
    assert status == 0
    assert out == "settle_us = 12\n"


def test_band_is_taken_from_dc_value(tmp_path, capsys):
    status, out, _ = run(tmp_path, capsys, (SLOW_FINAL, PROMPT), (10e-6, 10e-6))
    assert status == 0
    assert float(out.split(" = ")[1]) == pytest.approx(2 + 10 * 9.5 / 10.2, rel=1e-5)


# START-UP FAILURES

def test_settling_to_leakage_fails(tmp_path, capsys):
    collapse = corners((0, 0), (2, 0), (5, 10), (8, 10), (20, 0.001), (40, 0.001))
    status, out, err = run(tmp_path, capsys, (PROMPT, collapse), (10e-6, 10e-6))
    assert status == 2 and out == ""
    assert "last sample of 'i(vam1)'" in err and "did not reach the live state" in err


def test_stuck_at_sixty_percent_fails(tmp_path, capsys):
    stuck = corners((0, 0), (2, 0), (6, 6), (40, 6))
    status, out, err = run(tmp_path, capsys, (stuck, PROMPT), (10e-6, 10e-6))
    assert status == 2 and out == ""
    assert "'i(vam0)' never comes within 5 %" in err


def test_operating_point_at_leakage_fails(tmp_path, capsys):
    leakage = np.full(len(TIME), 2e-9)
    status, out, err = run(tmp_path, capsys, (PROMPT, leakage), (10e-6, 2e-9))
    assert status == 2 and out == ""
    assert "below 0.5 x 1e-05 A" in err and "not the live state" in err


# REJECTED RECORDS

def test_reversed_ammeter_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, (-PROMPT,), (-10e-6,))
    assert status == 2 and out == "" and "ammeter's orientation" in err


def test_columns_must_match(tmp_path):
    tranfile, opfile = records(tmp_path, (PROMPT, PROMPT), (10e-6,))
    with pytest.raises(MeasurementError, match=r"has columns i\(vam0\) but"):
        settle.settle_time(read(tranfile), read(opfile), 5, 1e-5, 0.5)


def test_record_must_start_at_zero(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, (PROMPT[100:],), (10e-6,), time=TIME[100:])
    assert status == 2 and "not at 0" in err


def test_operating_point_has_one_row(tmp_path):
    tranfile, opfile = records(tmp_path, (PROMPT,), (10e-6,))
    write(opfile, "v(vdd)", [1.8, 1.8], {"i(vam0)": [10e-6, 10e-6]})
    with pytest.raises(MeasurementError, match="2 rows"):
        settle.settle_time(read(tranfile), read(opfile), 5, 1e-5, 0.5)


# HOLD CHECK

HOLD = ["--hold", "12e-6", "15e-6", "--rise", "1.5"]
RELEASE = corners((0, 0), (2, 0), (8, 10), (10, 10), (11, 20), (15, 20), (18, 10), (40, 10))
EARLY = corners((0, 0), (2, 0), (8, 10), (10, 10), (11, 20), (11.5, 10), (40, 10))
LATE = corners((0, 0), (2, 0), (8, 10), (15.5, 10), (16, 20), (17, 10), (40, 10))


def run_hold(tmp_path, capsys, transient, hold=HOLD):
    status = settle.main(records(tmp_path, transient, (10e-6,) * len(transient)) + OPTIONS + hold)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_doubled_outputs_pass_and_settle_after_release(tmp_path, capsys):
    status, out, _ = run_hold(tmp_path, capsys, (RELEASE, RELEASE))
    assert status == 0
    assert float(out.split(" = ")[1]) == pytest.approx(15 + 3 * 9.5 / 10, rel=1e-5)  # 17.85 us


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flat_output_fails(tmp_path, capsys, order):
    transient = [(RELEASE, PROMPT)[index] for index in order]
    status, out, err = run_hold(tmp_path, capsys, transient)
    assert status == 2 and out == ""
    assert f"'i(vam{order.index(1)})' peaks at 1e-05 A between 1.2e-05 s and 1.5e-05 s" in err
    assert "below 1.5 x its DC value" in err


@pytest.mark.parametrize("transient", [EARLY, LATE])
def test_rise_outside_window_fails(tmp_path, capsys, transient):
    status, out, err = run_hold(tmp_path, capsys, (RELEASE, transient))
    assert status == 2 and out == ""
    assert "'i(vam1)' peaks at 1e-05 A" in err


@pytest.mark.parametrize("window, message", [
    (["45e-6", "50e-6"], "outside the record (0 s to 4e-05 s)"),
    (["35e-6", "45e-6"], "outside the record"),
    (["15e-6", "12e-6"], "is empty"),
])
def test_bad_window_fails(tmp_path, capsys, window, message):
    status, out, err = run_hold(tmp_path, capsys, (RELEASE,), ["--hold", *window, "--rise", "1.5"])
    assert status == 2 and out == "" and message in err and "tran.txt: hold window" in err


def test_window_without_samples_fails(tmp_path, capsys):
    time = np.linspace(0, 40e-6, 5)  # 10 us apart
    current = np.interp(time, TIME, RELEASE)
    status = settle.main(records(tmp_path, (current,), (10e-6,), time)
                         + OPTIONS + HOLD)
    assert status == 2 and "no sample between" in capsys.readouterr().err


@pytest.mark.parametrize("options", [["--hold", "12e-6", "15e-6"], ["--rise", "1.5"]])
def test_hold_and_rise_go_together(tmp_path, options):
    with pytest.raises(SystemExit) as stop:
        settle.main(records(tmp_path, (RELEASE,), (10e-6,)) + OPTIONS + options)
    assert stop.value.code == 2


# SECOND RAMP

AGAIN = ["--again", "20e-6", "--figure", "cycle_us"]
# live from the first ramp, off from 15 us, back in the 5 % band at 26 us or 29.5 us
CYCLE_FAST = corners((0, 0), (2, 0), (8, 10), (15, 10), (16, 0), (20, 0), (26, 9.5), (40, 10))
CYCLE_SLOW = corners((0, 0), (2, 0), (8, 10), (15, 10), (16, 0), (20, 0), (29.5, 9.5), (40, 10))


def run_again(tmp_path, capsys, transient, options=AGAIN):
    status = settle.main(records(tmp_path, transient, (10e-6,) * len(transient)) + OPTIONS
                         + options)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("transient", [(CYCLE_FAST, CYCLE_SLOW), (CYCLE_SLOW, CYCLE_FAST)])
def test_second_ramp_counts_from_its_start(tmp_path, capsys, transient):
    status, out, _ = run_again(tmp_path, capsys, transient)
    assert status == 0
    assert out.startswith("cycle_us = ")
    assert float(out.split(" = ")[1]) == pytest.approx(9.5, rel=1e-5)


def test_output_still_on_at_second_ramp_fails(tmp_path, capsys):
    status, out, err = run_again(tmp_path, capsys, (CYCLE_FAST, PROMPT))
    assert status == 2 and out == ""
    assert "'i(vam1)' reads 1e-05 A when the supply ramps up again" in err
    assert "the supply cycle did not turn it off" in err


def test_output_dead_after_second_ramp_fails(tmp_path, capsys):
    dead = corners((0, 0), (2, 0), (8, 10), (15, 10), (16, 0), (40, 0.001))
    status, out, err = run_again(tmp_path, capsys, (CYCLE_FAST, dead))
    assert status == 2 and out == "" and "did not wake" in err


def test_second_ramp_outside_record_fails(tmp_path, capsys):
    status, out, err = run_again(tmp_path, capsys, (CYCLE_FAST,), ["--again", "45e-6"])
    assert status == 2 and out == "" and "outside the record" in err


@pytest.mark.parametrize("name", ["9us", "cycle-us", ""])
def test_figure_needs_a_name(tmp_path, name):
    with pytest.raises(SystemExit) as stop:
        settle.main(records(tmp_path, (PROMPT,), (10e-6,)) + OPTIONS + ["--figure", name])
    assert stop.value.code == 2
