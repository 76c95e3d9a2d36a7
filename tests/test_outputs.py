import numpy as np
import pytest

from meas import MeasurementError, outputs, read
from meas.wrdata import write

VDD = 1.8
VOLTAGE = np.linspace(0.5, VDD, 131)  # 10 mV steps
DROOP = np.clip((0.6 - VOLTAGE) / 0.1, 0, None)  # 1 at 0.5 V, none from 0.6 V

# 10 uA range: current at 0.9 V, compliance droop at 0.5 V, slope in 1/V
CURRENT = [10.2e-6, 9.9e-6, 10.0e-6, 10.1e-6]
DROOP10 = [0.03, 0, 0.005, 0.01]
SLOPE10 = [0.005, 0.01, 0.002, 0.025]
ERROR10 = [3.2, 0.9, 0.58, 2.25]  # worst at 0.5 V for outputs 0, 2 and at the supply for 1, 3

# 1 uA range: gain against a tenth of the same output's 10 uA current, and droop
GAIN1 = [0.005, -0.01, 0, 0.015]
DROOP1 = [0, 0.01, 0.02, 0]
ERROR1 = [0.5, 1.99, 2.0, 1.5]


def sweeps(tmp_path, order=(0, 1, 2, 3), voltage=VOLTAGE, droop=DROOP):
    ten, one = {}, {}
    for position, k in enumerate(order):
        ten[f"i(vam{position})"] = CURRENT[k] * (
            1 - DROOP10[k] * droop + SLOPE10[k] * (voltage - 0.9))
        one[f"i(vam{position})"] = CURRENT[k] / 10 * (1 + GAIN1[k]) * (1 - DROOP1[k] * droop)
    paths = [tmp_path / "out10.txt", tmp_path / "out1.txt"]
    write(paths[0], "v-sweep", voltage, ten)
    write(paths[1], "v-sweep", voltage, one)
    return [str(path) for path in paths]


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return [line.split(" = ")[0] for line in lines], [float(line.split(" = ")[1]) for line in lines]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)], ids=["worst first", "worst last"])
def test_known_sink_error(tmp_path, capsys, order):
    assert outputs.main(sweeps(tmp_path, order) + ["--vdd", str(VDD)]) == 0
    names, values = printed(capsys)
    assert names == ["iout_norm"] * 8 + ["sink_error_pct"] * 8 + ["iout_ua"] * 4

    norm10 = [CURRENT[k] / 10e-6 for k in order]
    norm1 = [CURRENT[k] / 10 * (1 + GAIN1[k]) / 1e-6 for k in order]
    errors = [ERROR10[k] for k in order] + [ERROR1[k] for k in order]
    microamps = [CURRENT[k] * 1e6 for k in order]
    assert values[:8] == pytest.approx(norm10 + norm1, rel=1e-5)
    assert values[8:16] == pytest.approx(errors, rel=1e-4)
    assert values[16:] == pytest.approx(microamps, rel=1e-5)


@pytest.mark.parametrize("voltage, vdd, message", [
    (np.linspace(0.5, 1.8, 51), 1.8, "no point at 0.9 V"),
    (np.linspace(0.5, 1.7, 121), 1.8, "does not reach"),
    (np.linspace(0.6, 1.8, 121), 1.8, "does not reach"),
    (np.linspace(0.5, 1.9, 141), 1.8, "outside 0.5 to 1.8 V"),
    (np.linspace(0.5, 1.8, 131), 0.8, "below the 0.9 V bias point"),
])
def test_bad_sweep_fails(tmp_path, voltage, vdd, message):
    droop = np.clip((0.6 - voltage) / 0.1, 0, None)
    file10, file1 = sweeps(tmp_path, voltage=voltage, droop=droop)
    with pytest.raises(MeasurementError, match=message):
        outputs.output_figures(read(file10), read(file1), vdd)


def test_output_count_must_agree(tmp_path):
    file10, file1 = sweeps(tmp_path)
    write(file1, "v-sweep", VOLTAGE, {"i(vam0)": np.full(len(VOLTAGE), 1e-6)})
    with pytest.raises(MeasurementError, match="has 4 outputs but .* has 1"):
        outputs.output_figures(read(file10), read(file1), VDD)


def test_reversed_ammeter_fails(tmp_path, capsys):
    file10, file1 = sweeps(tmp_path)
    record = read(file1)
    write(file1, "v-sweep", VOLTAGE, {name: -values for name, values in record.columns.items()})
    assert outputs.main([file10, file1, "--vdd", "1.8"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "ammeter's orientation" in captured.err
