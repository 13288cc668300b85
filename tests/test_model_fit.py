import numpy as np
import pytest

from meas import model_fit

TONES = (919.5e6, 920.5e6)
PRODUCTS = (918.5e6, 921.5e6)
RECORD = 2e-6
SETTLE = 0.1e-6
STEP = 10e-12


def sweep(span=0.12, step=0.002):
    return np.arange(-span, span + step / 2, step)


@pytest.mark.parametrize("gm3", [-0.107, -0.05, 0.2])
@pytest.mark.parametrize("gm2", [0.0195, -0.0104])
def test_cubic_recovers_gm2_and_gm3(gm2, gm3):
    v = sweep()
    current = 3e-3 + 0.0206 * v + gm2 * v ** 2 + gm3 * v ** 3 + 0.4 * v ** 4 - 2.0 * v ** 5
    gm1, found_gm2, found_gm3 = model_fit.cubic(v, current)
    assert gm1 == pytest.approx(0.0206, rel=1e-3)
    assert found_gm2 == pytest.approx(gm2, rel=1e-3)
    assert found_gm3 == pytest.approx(gm3, rel=0.02)


def test_cubic_refuses_a_garbled_sweep():
    v = sweep()
    current = 0.02 * v
    current[40] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        model_fit.cubic(v, current)
    with pytest.raises(ValueError):
        model_fit.cubic(v, current[:-3])


def drain_grid():
    v, x = np.meshgrid(sweep(0.12, 0.004), np.arange(-0.3, 0.3001, 0.025))
    return v.ravel(), x.ravel()


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drain_surface_recovers_the_cross_terms(sign):
    terms = {"gvx": 0.77e-3, "gvvx": 3.4e-3, "gvxx": -0.095e-3, "gxx": -12e-6, "gxxx": 8e-6}
    terms = {name: sign * value for name, value in terms.items()}
    v, x = drain_grid()
    current = (3.1e-3 + 0.0206 * v + 0.0195 * v ** 2 - 0.107 * v ** 3 + 0.4 * v ** 4 + 98e-6 * x
               + terms["gvx"] * v * x + terms["gvvx"] * v ** 2 * x + terms["gvxx"] * v * x ** 2
               + terms["gxx"] * x ** 2 + terms["gxxx"] * x ** 3 - 0.02 * v ** 3 * x)
    found = model_fit.drain_surface(v, x, current)
    assert set(found) == set(terms)
    for name, value in terms.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_drain_surface_refuses_a_garbled_sweep():
    v, x = drain_grid()
    current = 0.02 * v + 1e-4 * x
    with pytest.raises(ValueError, match="points in v, x and i"):
        model_fit.drain_surface(v, x[1:], current)
    garbled = current.copy()
    garbled[7] = np.inf
    with pytest.raises(ValueError, match="not numbers"):
        model_fit.drain_surface(v, x, garbled)
    narrow = np.abs(x) <= 0.1
    with pytest.raises(ValueError, match="not \\+-0.25"):
        model_fit.drain_surface(v[narrow], x[narrow], current[narrow])


def test_passive_reports_what_it_clamps():
    parameters = {"gg": -14.5e-6, "cgp": 0.19e-12, "cpo": -2e-16, "ct": 1.28e-12}
    clamped = model_fit.passive(parameters, {"gg": 1e-6, "cgp": 0.0, "cpo": 0.0})
    assert clamped == {"gg": (-14.5e-6, 1e-6), "cpo": (-2e-16, 0.0)}
    assert parameters == {"gg": 1e-6, "cgp": 0.19e-12, "cpo": 0.0, "ct": 1.28e-12}
    assert model_fit.passive(parameters, {"gg": 1e-6}) == {}


def test_passive_refuses_a_value_that_is_not_a_number():
    with pytest.raises(ValueError, match="gg"):
        model_fit.passive({"gg": float("nan")}, {"gg": 1e-6})


def test_worst_gain_error_over_the_codes():
    transistors = {code: 21.0 + 0.1 * code for code in range(16)}
    model = dict(transistors)
    model[3] += 0.05
    model[12] -= 0.21
    forward = model_fit.worst_gain_error(transistors, model)
    backward = model_fit.worst_gain_error(dict(reversed(list(transistors.items()))),
                                          dict(reversed(list(model.items()))))
    assert forward == backward
    assert forward[0] == pytest.approx(0.21)
    assert forward[1] == 12


def test_worst_gain_error_refuses_a_missing_code():
    transistors = {code: 22.0 for code in range(16)}
    model = {code: 22.0 for code in range(15)}
    with pytest.raises(ValueError, match="code 15"):
        model_fit.worst_gain_error(transistors, model)
    model[15] = float("nan")
    with pytest.raises(ValueError, match="code 15"):
        model_fit.worst_gain_error(transistors, model)
    with pytest.raises(ValueError):
        model_fit.worst_gain_error({}, {})


def test_cubic_is_the_third_derivative_over_six():
    # tanh(a v) = a v - (a v)^3 / 3 + ..., whose third derivative at 0 is -2 a^3
    a = 3.0
    v = sweep()
    gm1, _, gm3 = model_fit.cubic(v, 1e-3 * np.tanh(a * v))
    assert gm1 == pytest.approx(1e-3 * a, rel=0.01)
    assert gm3 == pytest.approx(1e-3 * -2 * a ** 3 / 6, rel=0.03)


def test_cubic_needs_the_whole_span():
    v = sweep(span=0.05)
    with pytest.raises(ValueError):
        model_fit.cubic(v, 0.02 * v)


def cubic_two_tone(emf, a1, a3, rng):
    """A record of y = a1 x + a3 x^3, x being two tones of amplitude emf, on an uneven grid like a simulator's."""
    time = np.arange(0, SETTLE + RECORD + 5e-12, 5e-12)
    time[1:-1] += rng.uniform(-1e-12, 1e-12, len(time) - 2)
    x = emf * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time + 0.7))
    return time, a1 * x + a3 * x ** 3


@pytest.mark.parametrize("a3", [-50.0, -100.0, -300.0])
def test_intercept_of_a_known_cubic(a3):
    a1 = 10.0
    rng = np.random.default_rng(3)
    powers = np.array([-40.0, -35.0, -30.0])
    fundamental, im3 = [], []
    for power in powers:
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        time, wave = cubic_two_tone(emf, a1, a3, rng)
        fundamental.append(np.mean(model_fit.tone_amplitudes(time, wave, TONES, SETTLE, RECORD, STEP)))
        im3.append(np.mean(model_fit.tone_amplitudes(time, wave, PRODUCTS, SETTLE, RECORD, STEP)))
    iip3, slope_fundamental, slope_im3 = model_fit.intercept(powers, fundamental, im3)

    # per-tone EMF at the intercept: a1 A = (3/4) |a3| A^3
    expected = float(model_fit.available_dbm(np.sqrt(4 / 3 * abs(a1 / a3))))
    assert iip3 == pytest.approx(expected, abs=0.2)
    assert slope_fundamental == pytest.approx(1, abs=0.03)
    assert slope_im3 == pytest.approx(3, abs=0.05)


def test_im3_bins_hold_only_the_products():
    rng = np.random.default_rng(5)
    time, wave = cubic_two_tone(0.02, 10.0, 0.0, rng)
    tones = model_fit.tone_amplitudes(time, wave, TONES, SETTLE, RECORD, STEP)
    products = model_fit.tone_amplitudes(time, wave, PRODUCTS, SETTLE, RECORD, STEP)
    assert tones == pytest.approx([0.2, 0.2], rel=1e-3)
    assert np.all(products < 1e-6 * tones)


def test_record_of_broken_periods_raises():
    time = np.linspace(0, 1.2e-6, 100001)
    wave = np.cos(2 * np.pi * TONES[0] * time)
    with pytest.raises(ValueError, match="whole number"):
        model_fit.tone_amplitudes(time, wave, TONES, 0.1e-6, 1e-6, STEP)


def test_record_past_the_run_raises():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="not the record"):
        model_fit.tone_amplitudes(time, np.zeros_like(time), TONES, SETTLE, RECORD, STEP)


def test_available_power():
    # 1 V EMF behind 50 ohm gives 2.5 mW into a matched load
    assert model_fit.available_dbm(1.0) == pytest.approx(10 * np.log10(2.5))


def input_solution(freq, values, lg=22e-9, ls=3.3e-9):
    """Node voltages and currents of the model's input on lossy Lg and Ls, from a 2 V EMF behind 50 ohm."""
    w = 2 * np.pi * freq
    z_lg = 50 + w * lg / 30 + 1j * w * lg
    y_ls = 1 / (w * ls / 15 + 1j * w * ls)
    y_cin, y_ct = 1j * w * values["cin"], 1j * w * values["ct"]
    y_shunt = values["gg"] + 1j * w * values["cgp"]
    gm = values["gm1"] / (1 + 1j * w * values["tau"])
    # rfin, gate, source; M1's current leaves the gate side and enters the source
    matrix = np.array([
        [1 / z_lg + y_cin, -y_cin, 0],
        [-y_cin, y_cin + y_ct + y_shunt, -y_ct],
        [0, -y_ct - gm, y_ct + gm + y_ls],
    ])
    v_rfin, v_gate, v_source = np.linalg.solve(matrix, np.array([2 / z_lg, 0, 0]))
    i_in = y_cin * (v_rfin - v_gate)
    i_source = v_source * y_ls
    i_drain = values["alpha"] * gm * (v_gate - v_source)
    return i_in, v_rfin, v_gate, v_source, i_source, i_drain


def test_input_network_recovers_its_elements():
    values = {"cin": 11.5e-12, "ct": 1.28e-12, "cgp": 0.19e-12, "gg": 0.12e-3, "gm1": 0.0208, "tau": 21e-12,
              "alpha": 1.03}
    i_in, v_rfin, v_gate, v_source, i_source, i_drain = input_solution(920e6, values)
    tau = model_fit.transit(920e6, i_drain, v_gate - v_source)
    found = model_fit.input_network(920e6, i_in, v_rfin, v_gate, v_source, i_source, i_drain, tau)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_tank_and_output_coupling():
    freq = np.array([900e6, 920e6, 940e6])
    w = 2 * np.pi * freq
    cout, cpo = 3.8e-12, 30e-15
    y_load = 1 / 2e3 + 1j * w * 150e-15
    ratio = 1j * w * cout / (1j * w * (cout + cpo) + y_load)
    assert model_fit.output_coupling(freq, ratio, y_load) == pytest.approx((cout, cpo), rel=1e-6)

    codes = np.arange(16)
    admittance = 0.17e-3 + codes * 5e-6 + 1j * 2 * np.pi * 920e6 * (2.98e-12 + codes * 71e-15)
    assert model_fit.tank(codes, 920e6, admittance) == pytest.approx((2.98e-12, 71e-15, 0.17e-3, 5e-6), rel=1e-6)


def cubic_gain(powers, a1=10.0, a3=-100.0):
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (powers / 10))
    return 20 * np.log10(np.abs(a1 + 0.75 * a3 * emf ** 2))


@pytest.mark.parametrize("step", [2.5, 1.0])
def test_compression_point_of_a_known_cubic(step):
    # gain a1 + (3/4) a3 A^2 falls by 1 dB where A^2 = (4/3) (1 - 10^(-1/20)) |a1 / a3|, at -14.41 dBm
    powers = np.arange(-30.0, 10.1, step)
    expected = float(model_fit.available_dbm(np.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * 10.0 / 100.0)))
    assert model_fit.compression_point(powers, cubic_gain(powers)) == pytest.approx(expected, abs=0.1)


def test_compression_point_interpolates_between_levels():
    # flat at 20 dB up to -10 dBm, then 0.4 dB less for every dB more, so 19 dB at -7.5 dBm
    powers = np.arange(-30.0, 0.1, 1.0)
    gain = 20 - 0.4 * np.clip(powers + 10, 0, None)
    assert model_fit.compression_point(powers, gain) == pytest.approx(-7.5, abs=1e-9)
    assert model_fit.compression_point(powers, gain, drop=2.0) == pytest.approx(-5.0, abs=1e-9)


def test_compression_point_is_referred_to_the_lowest_levels():
    # 0.6 dB of expansion up to -12 dBm, then 0.5 dB/dB down, so 19 dB at -8.8 dBm. A sweep that starts at
    # the peak takes 20.6 dB as its reference and reads -10 dBm
    powers = np.arange(-30.0, 0.1, 1.0)
    gain = np.where(powers <= -15, 20.0, np.where(powers <= -12, 20 + 0.2 * (powers + 15), 20.6 - 0.5 * (powers + 12)))
    assert model_fit.compression_point(powers, gain, flat_db=0.05) == pytest.approx(-8.8, abs=1e-9)
    assert model_fit.compression_point(powers[18:], gain[18:]) == pytest.approx(-10.0, abs=1e-9)


def test_compression_point_needs_a_small_signal_start():
    powers = np.arange(-16.0, 0.1, 1.0)
    gain = cubic_gain(powers)
    assert abs(gain[1] - gain[0]) > 0.1
    with pytest.raises(ValueError, match="does not start small-signal"):
        model_fit.compression_point(powers, gain, flat_db=0.1)
    powers = np.arange(-30.0, 0.1, 1.0)
    assert model_fit.compression_point(powers, cubic_gain(powers), flat_db=0.1) == pytest.approx(-14.41, abs=0.1)


def test_compression_point_sorts_its_levels():
    powers = np.arange(-30.0, 0.1, 1.0)
    gain = 20 - 0.4 * np.clip(powers + 10, 0, None)
    shuffled = np.random.default_rng(3).permutation(len(powers))
    assert model_fit.compression_point(powers[::-1], gain[::-1]) == pytest.approx(-7.5, abs=1e-9)
    assert model_fit.compression_point(powers[shuffled], gain[shuffled]) == pytest.approx(-7.5, abs=1e-9)


def test_compression_point_out_of_reach_raises():
    powers = np.arange(-30.0, 0.1, 5.0)
    with pytest.raises(ValueError, match="not by 1 dB"):
        model_fit.compression_point(powers, np.full_like(powers, 20.0))
    with pytest.raises(ValueError, match="falls by 0.90 dB up to 0 dBm"):
        model_fit.compression_point(powers, 20 - 0.03 * (powers + 30))


@pytest.mark.parametrize("powers, gain", [
    ([-30.0, -20.0, -10.0], [20.0, 19.5]),
    ([-30.0], [20.0]),
    ([[-30.0, -20.0], [-10.0, 0.0]], [[20.0, 19.9], [19.0, 17.0]]),
    ([-30.0, -20.0, -10.0, 0.0], [20.0, 19.9, np.nan, 17.0]),
    ([-30.0, -20.0, np.inf, 0.0], [20.0, 19.9, 19.0, 17.0]),
    ([-30.0, -20.0, -20.0, 0.0], [20.0, 19.9, 19.0, 17.0]),
])
def test_compression_point_garbled_sweep_raises(powers, gain):
    with pytest.raises(ValueError):
        model_fit.compression_point(powers, gain)
