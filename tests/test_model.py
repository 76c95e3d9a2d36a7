import numpy as np
import pytest

from meas.wrdata import MeasurementError, read
from model import bench, fit

DEVICE = fit.DeviceFit(vgsf=0.8, alpha=-1.0e-3, idf=3.0e-6, m=1.7, residual=0.0)
RESISTOR = fit.ResistorFit(r0=104e3, tc1=500e-6, tc2=1.2e-6, residual=0.0)
TEMPS = np.array([-40.0, 0.0, 27.0, 60.0, 90.0, 125.0])
CURRENTS = np.arange(4e-6, 18.5e-6, 1e-6)


def device_grid(device=DEVICE):
    temps, currents = np.meshgrid(TEMPS, CURRENTS, indexing="ij")
    return currents.ravel(), temps.ravel(), device.vgs(currents.ravel(), temps.ravel())


# DEVICE FIT

def test_device_fit_recovers_known_parameters():
    current, temp, vgs = device_grid()
    result = fit.fit_device(current, temp, vgs)
    assert result.vgsf == pytest.approx(0.8, abs=1e-6)
    assert result.alpha == pytest.approx(-1.0e-3, rel=1e-4)
    assert result.idf == pytest.approx(3.0e-6, rel=1e-3)
    assert result.m == pytest.approx(1.7, abs=1e-3)
    assert result.residual < 1e-6


def test_device_fit_tells_mobility_exponents_apart():
    other = fit.DeviceFit(vgsf=0.8, alpha=-1.0e-3, idf=3.0e-6, m=1.2, residual=0.0)
    assert fit.fit_device(*device_grid(other)).m == pytest.approx(1.2, abs=1e-3)


def test_device_fit_rejects_a_threshold_that_rises():
    current, temp, vgs = device_grid()
    # mirrored about its mean, V_GS falls with current and its slope in temperature flips
    with pytest.raises(MeasurementError):
        fit.fit_device(current, temp, 2 * vgs.mean() - vgs)


def test_device_fit_rejects_garbled_input():
    current, temp, vgs = device_grid()
    with pytest.raises(MeasurementError, match="NaN"):
        fit.fit_device(current, temp, np.where(np.arange(len(vgs)) == 5, np.nan, vgs))
    with pytest.raises(MeasurementError, match="temperatures"):
        fit.fit_device(current[temp < 10], temp[temp < 10], vgs[temp < 10])
    with pytest.raises(MeasurementError, match="length"):
        fit.fit_device(current, temp, vgs[:-1])
    noisy = vgs + np.random.default_rng(1).normal(0, 0.03, len(vgs))
    with pytest.raises(MeasurementError, match="misses"):
        fit.fit_device(current, temp, noisy)


# RESISTOR AND GAIN

def test_resistor_fit_recovers_known_quadratic():
    temps = np.arange(-40.0, 126.0, 5.0)
    result = fit.fit_resistor(temps, RESISTOR.resistance(temps))
    assert result.r0 == pytest.approx(104e3, rel=1e-9)
    assert result.tc1 == pytest.approx(500e-6, rel=1e-6)
    assert result.tc2 == pytest.approx(1.2e-6, rel=1e-6)


def test_resistor_fit_rejects_garbled_input():
    with pytest.raises(MeasurementError, match="temperatures"):
        fit.fit_resistor([27.0, 27.0, 60.0], [1e5, 1e5, 1.02e5])
    with pytest.raises(MeasurementError, match="not positive"):
        fit.fit_resistor([-40.0, 0.0, 27.0, 125.0], [1e5, -1e5, 1e5, 1e5])


def test_ratio_at_interpolates_in_either_sweep_direction():
    leg = np.linspace(5e-6, 15e-6, 11)
    output = leg * (0.98 + 1e3 * leg)   # ratio 0.99 at 10 uA
    assert fit.ratio_at(leg, output, 10e-6) == pytest.approx(0.99, rel=1e-9)
    assert fit.ratio_at(leg[::-1], output[::-1], 10e-6) == pytest.approx(0.99, rel=1e-9)


def test_ratio_at_rejects_a_target_outside_the_sweep():
    leg = np.linspace(5e-6, 15e-6, 11)
    with pytest.raises(MeasurementError, match="does not reach"):
        fit.ratio_at(leg, leg, 20e-6)
    with pytest.raises(MeasurementError, match="monotonic"):
        fit.ratio_at(np.array([5e-6, 5e-6, 6e-6]), np.ones(3), 5.5e-6)


# CORE CURRENT AND COMPARISON

def test_core_current_solves_the_loop():
    temps = np.array([-40.0, 27.0, 125.0])
    current = fit.core_current(DEVICE, RESISTOR, temps)
    assert np.allclose(current * RESISTOR.resistance(temps), DEVICE.vgs(current, temps),
                       rtol=0, atol=1e-12)
    # the device runs above its ZTC current, where V_GS rises with temperature
    assert np.all(current > 2 * DEVICE.idf) and np.all(current < 20e-6)


def test_largest_error_picks_the_worst_point_in_either_order():
    circuit = np.array([10e-6, 20e-6])
    assert fit.largest_error(circuit, [10.1e-6, 20e-6]) == pytest.approx(1.0)
    assert fit.largest_error(circuit, [10e-6, 20.4e-6]) == pytest.approx(2.0)
    assert fit.largest_error(circuit[::-1], [20e-6, 9.7e-6]) == pytest.approx(3.0)


def test_largest_error_rejects_garbled_records():
    with pytest.raises(MeasurementError, match="shape"):
        fit.largest_error([1e-5, 1e-5], [1e-5])
    with pytest.raises(MeasurementError, match="not positive"):
        fit.largest_error([1e-5, 0.0], [1e-5, 1e-5])


# VERILOG-A MODEL

def test_verilog_a_model_solves_the_same_loop(tmp_path):
    gain = fit.GainFit(g0=0.998, g1=-20e-6, g2=1e-8, residual=0.0)
    osdi = bench.build_model(tmp_path)
    models = [f".model zm ztc_ref vgsf={DEVICE.vgsf} alpha={DEVICE.alpha} idf={DEVICE.idf}"
              f" m={DEVICE.m} r0={RESISTOR.r0} tc1={RESISTOR.tc1} tc2={RESISTOR.tc2}"
              f" g0={gain.g0} g1={gain.g1} g2={gain.g2}"]
    text = bench.template("model_va.sp", models="\n".join(models),
                          instances="Vamx HOLD OUTX 0\nNx OUTX 0 zm", osdi=str(osdi),
                          currents="i(vamx)")
    bench.simulate(tmp_path, "model_va", text, ["model_va.txt"])
    record = read(tmp_path / "model_va.txt", required=["i(vamx)"])
    expected = gain.gain(record.scale) * fit.core_current(DEVICE, RESISTOR, record.scale)
    assert record.scale[0] == -40 and record.scale[-1] == 125
    assert np.allclose(record.column("i(vamx)"), expected, rtol=1e-6, atol=0)


def test_verilog_a_model_scales_the_resistor_by_the_trim_code(tmp_path):
    osdi = bench.build_model(tmp_path)
    common = (f"vgsf={DEVICE.vgsf} alpha={DEVICE.alpha} idf={DEVICE.idf} m={DEVICE.m}"
              f" r0={RESISTOR.r0} tc1={RESISTOR.tc1} tc2={RESISTOR.tc2}")
    models = [f".model zreset ztc_ref {common}",
              f".model zlow ztc_ref {common} code=127",
              f".model zhigh ztc_ref {common} code=0"]
    instances = "\n".join(f"Vam{name} HOLD OUT{name} 0\nN{name} OUT{name} 0 z{name}"
                          for name in ("reset", "low", "high"))
    text = bench.template("model_va.sp", models="\n".join(models), instances=instances,
                          osdi=str(osdi), currents="i(vamreset) i(vamlow) i(vamhigh)")
    bench.simulate(tmp_path, "model_va", text, ["model_va.txt"])
    record = read(tmp_path / "model_va.txt", required=["i(vamreset)"])
    for name, ratio in (("reset", 1.0), ("low", 1 - 56 * 3.535e-3), ("high", 1 + 71 * 3.535e-3)):
        scaled = fit.ResistorFit(r0=RESISTOR.r0 * ratio, tc1=RESISTOR.tc1, tc2=RESISTOR.tc2, residual=0.0)
        expected = fit.core_current(DEVICE, scaled, record.scale)
        assert np.allclose(record.column(f"i(vam{name})"), expected, rtol=1e-6, atol=0)
    assert record.column("i(vamlow)")[0] > 1.2 * record.column("i(vamreset)")[0]


def test_simulate_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(MeasurementError):
        bench.simulate(tmp_path, "broken", "broken\nR1 a 0 nomodel_r\n.op\n.end\n", ["x.txt"])


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_openvaf_rejects_a_garbled_model(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.va"
    garbled.write_text(bench.MODEL_SOURCE.read_text().replace("endmodule", ""))
    monkeypatch.setattr(bench, "MODEL_SOURCE", garbled)
    with pytest.raises(MeasurementError, match="openvaf failed"):
        bench.build_model(tmp_path)
