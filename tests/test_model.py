import math
from dataclasses import replace

import numpy as np
import pytest

from pasquad import model
from pasquad.fit import LoopFit
from pasquad.waves import MeasurementError

F_REF = 93.75e6
PERIOD = 1 / F_REF


def loop(**changes):
    values = dict(corner="tt", icp_up_a=0.58e-3, icp_down_a=0.58e-3, reset_s=190e-12, leak_a=0.0,
                  r1_ohm=12e3, c1_f=30e-12, c2_f=1e-12, r3_ohm=1.5e3, c3_f=0.8e-12, kvco_hz_v=80e6,
                  vctrl_v=0.9, ratio=32, divider_delay_s=0.0, ring_lock_hz=77e6,
                  ring_corner_hz=math.inf, f_ref_hz=F_REF)
    values.update(changes)
    return LoopFit(**values)


def textbook(kvco=80e6):
    """R1, C1 and C2 alone (R3 and C3 too small to count), Icp set for the crossover of greatest margin.

    Open loop Icp Kvco (1 + s tz) / (N (C1 + C2) s^2 (1 + s tp)), tz = R1 C1, tp = tz / b,
    b = 1 + C1 / C2: the phase peaks at wc = sqrt(b) / tz with atan((b - 1) / (2 sqrt(b))),
    and |L(wc)| = 1 when Icp = N wc^2 (C1 + C2) / (Kvco sqrt(b)).
    """
    r1, c1, c2, n = 12e3, 30e-12, 1e-12, 32
    b = 1 + c1 / c2
    wc = math.sqrt(b) / (r1 * c1)
    icp = n * wc ** 2 * (c1 + c2) / (kvco * math.sqrt(b))
    fit = loop(icp_up_a=icp, icp_down_a=icp, r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=1e-3, c3_f=1e-18,
               kvco_hz_v=kvco, ratio=n)
    return fit, wc / (2 * math.pi), math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))


def test_textbook_third_order_loop():
    fit, crossover, margin = textbook()
    assert crossover == pytest.approx(2.4615e6, rel=1e-4)
    assert margin == pytest.approx(69.63, abs=0.01)
    assert model.bw(fit) == pytest.approx(crossover, rel=1e-4)
    assert model.phase_margin(fit) == pytest.approx(margin, abs=0.02)


def test_pump_gain_moves_the_crossover_and_costs_margin():
    fit, crossover, margin = textbook()
    doubled = model.with_pump(fit, 2.0)
    assert model.bw(doubled) > 1.5 * crossover
    assert model.phase_margin(doubled) < margin
    assert model.bw(model.with_pump(fit, 0.5)) < 0.7 * crossover


def test_delay_and_injection_lock_take_their_phase():
    fit, crossover, margin = textbook()
    delayed = replace(fit, divider_delay_s=1e-9)
    assert model.bw(delayed) == pytest.approx(crossover, rel=1e-6)
    assert model.phase_margin(delayed) == pytest.approx(margin - 360 * crossover * 1e-9, abs=0.02)
    locked = replace(fit, ring_corner_hz=77e6)
    assert model.phase_margin(locked) == pytest.approx(margin - math.degrees(math.atan(crossover / 77e6)),
                                                       abs=0.05)


def test_first_cut_loop_of_the_plan():
    fit = loop(ring_corner_hz=77e6)
    assert model.bw(fit) == pytest.approx(2.5e6, rel=0.02)
    assert 59 < model.phase_margin(fit) < 62
    assert model.closed_bandwidth(fit) == pytest.approx(4.0e6, rel=0.05)
    assert 1.0 < model.peaking(fit) < 1.5


def second_order(icp=1e-3, zeta=0.7):
    """C2 and C3 a thousandth of C1: Icp Kvco (1 + s R1 C1) / (N C1 s^2), wn^2 = Icp Kvco / (N C1)."""
    kvco, n, c1 = 100e6, 32, 100e-12
    wn = math.sqrt(icp * kvco / (n * c1))
    fit = loop(icp_up_a=icp, icp_down_a=icp, r1_ohm=2 * zeta / (wn * c1), c1_f=c1, c2_f=c1 / 1000,
               r3_ohm=1.0, c3_f=c1 / 1000, kvco_hz_v=kvco, ratio=n, reset_s=0.0)
    return fit, wn, zeta


def test_closed_loop_bandwidth_of_a_second_order_loop():
    fit, wn, zeta = second_order()
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert model.closed_bandwidth(fit) == pytest.approx(expected, rel=0.01)


def test_step_response_of_a_second_order_loop():
    fit, wn, zeta = second_order()
    step = 100e-12
    edges = np.arange(250) * PERIOD + step
    found = model.step_response(fit, edges, step)
    wd = wn * math.sqrt(1 - zeta ** 2)
    expected = -step * np.exp(-zeta * wn * edges) * (np.cos(wd * edges)
                                                     - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * edges))
    assert found[0] == pytest.approx(-step, rel=1e-3)
    assert np.max(np.abs(found - expected)) < 0.03 * step
    assert np.max(found) > 0.1 * step


def test_step_response_sign_and_symmetry():
    fit = loop(ring_corner_hz=77e6, divider_delay_s=400e-12)
    times = np.linspace(0, 1e-6, 201)
    late = model.step_response(fit, times, 200e-12)
    early = model.step_response(fit, times, -200e-12)
    assert late[0] == pytest.approx(-200e-12, rel=1e-6)
    assert early[0] == pytest.approx(200e-12, rel=1e-6)
    assert np.allclose(late, -early, atol=6e-12)
    assert abs(late[-1]) < 5e-12


def test_pump_mismatch_changes_the_response_both_ways():
    times = np.arange(60) * PERIOD
    even = model.step_response(loop(), times, 1e-9)
    strong_up = model.step_response(loop(icp_up_a=0.7e-3), times, -1e-9)
    strong_down = model.step_response(loop(icp_down_a=0.7e-3), times, 1e-9)
    assert np.allclose(strong_down, -strong_up, atol=30e-12)
    assert np.max(np.abs(strong_down - even)) > 50e-12
    assert np.max(np.abs(strong_up + even)) > 50e-12


def test_injection_lock_transfer():
    fit = loop(ring_corner_hz=77e6)
    assert abs(model.injection_transfer(fit, 77e6)) == pytest.approx(1 / math.sqrt(2))
    assert math.degrees(np.angle(model.injection_transfer(fit, 77e6))) == pytest.approx(-45)
    assert abs(model.ring_noise_transfer(fit, 77e6)) == pytest.approx(1 / math.sqrt(2))
    assert abs(model.ring_noise_transfer(fit, 1e6)) == pytest.approx(1e6 / 77e6, rel=1e-3)


def adler(free_hz, lock_hz, injection_hz, ratio, kick, stop, step=0.5e-12):
    """N theta of a ring locked (Adler) to an injection at N times its frequency, less its locked ramp,
    after the injection's phase steps by kick at t = 0 (RK4 from the locked state)."""
    def slope(theta, phase):
        return 2 * math.pi * free_hz + 2 * math.pi * lock_hz * math.sin(phase - ratio * theta)

    error = math.asin((injection_hz / ratio - free_hz) / lock_hz)
    theta, t, times, moved = -error / ratio, 0.0, [], []
    while t < stop:
        phase = [2 * math.pi * injection_hz * (t + share * step) + kick for share in (0, 0.5, 1)]
        k1 = slope(theta, phase[0])
        k2 = slope(theta + 0.5 * step * k1, phase[1])
        k3 = slope(theta + 0.5 * step * k2, phase[1])
        k4 = slope(theta + step * k3, phase[2])
        theta += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        t += step
        times.append(t)
        moved.append(ratio * theta - (2 * math.pi * injection_hz * t - error))
    return np.array(times), np.array(moved)


@pytest.mark.parametrize("free_hz", [740e6, 760e6])
def test_lock_corner_against_adler_at_four(free_hz):
    half, ratio, injection, kick = 80e6, 4, 3.0e9, 0.01
    low, high = ratio * (free_hz - half), ratio * (free_hz + half)
    corner = model.lock_corner(low, high, injection)
    assert corner == pytest.approx(ratio * math.sqrt(half ** 2 - (injection / ratio - free_hz) ** 2))
    assert corner == pytest.approx(317.49e6, rel=1e-4)
    times, moved = adler(free_hz, half, injection, ratio, kick, 3 / (2 * math.pi * corner))
    expected = kick * (1 - np.exp(-2 * math.pi * corner * times))
    assert np.max(np.abs(moved - expected)) < 0.01 * kick
    assert moved[-1] > 0.9 * kick


def test_lock_corner_refuses_an_injection_outside_the_lock():
    assert model.lock_corner(2.5e9, 3.3e9, 2.9e9) == pytest.approx(400e6)
    assert model.lock_corner(2.5e9, 3.3e9, 3.0e9) == model.lock_corner(2.5e9, 3.3e9, 2.8e9)
    with pytest.raises(MeasurementError):
        model.lock_corner(2.5e9, 2.9e9, 3.0e9)
    with pytest.raises(MeasurementError):
        model.lock_corner(3.3e9, 2.5e9, 3.0e9)


def test_static_offset_takes_the_sign_of_the_charge():
    up = loop(icp_up_a=0.60e-3, icp_down_a=0.58e-3, reset_s=200e-12)
    down = loop(icp_up_a=0.58e-3, icp_down_a=0.60e-3, reset_s=200e-12)
    assert model.static_offset(up) == pytest.approx(-0.02e-3 * 200e-12 / 0.59e-3)
    assert model.static_offset(down) == pytest.approx(0.02e-3 * 200e-12 / 0.59e-3)
    assert model.static_offset(loop(leak_a=1e-9)) == pytest.approx(-1e-9 * PERIOD / 0.58e-3)


def test_pump_scale_for_a_target():
    fit = loop(kvco_hz_v=86e6, ring_corner_hz=77e6)
    scale = model.pump_scale_for(fit, 2.5e6)
    assert scale < 1
    assert model.bw(model.with_pump(fit, scale)) == pytest.approx(2.5e6, rel=1e-6)


@pytest.mark.parametrize("change", [dict(c1_f=-30e-12), dict(kvco_hz_v=math.nan), dict(ratio=0),
                                    dict(r1_ohm="12k"), dict(divider_delay_s=PERIOD),
                                    dict(icp_down_a=None), dict(reset_s=-1e-12), dict(c3_f=math.inf)])
def test_garbled_fit_fails(change):
    with pytest.raises(MeasurementError):
        model.bw(loop(**change))
    with pytest.raises(MeasurementError):
        model.step_response(loop(**change), [0.0, 1e-9], 1e-9)


def test_garbled_times_and_steps_fail():
    with pytest.raises(MeasurementError):
        model.step_response(loop(), [-1e-9, 0.0], 1e-9)
    with pytest.raises(MeasurementError):
        model.step_response(loop(), [], 1e-9)
    with pytest.raises(MeasurementError):
        model.step_response(loop(), [0.0, math.nan], 1e-9)
    with pytest.raises(MeasurementError):
        model.step_response(loop(), [0.0], 0.6 * PERIOD)


def test_frequency_offset_pulls_fb_early_and_is_corrected():
    fit = loop(ring_corner_hz=77e6, divider_delay_s=400e-12)
    times = np.arange(400) * PERIOD
    fast = model.step_response(fit, times, 0.0, vctrl_offset_v=0.01)
    faster = model.step_response(fit, times, 0.0, vctrl_offset_v=0.02)
    slow = model.step_response(fit, times, 0.0, vctrl_offset_v=-0.01)
    assert fast[1] < 0 and slow[1] > 0
    assert np.allclose(faster, 2 * fast, atol=0.02 * np.max(np.abs(fast)))
    assert abs(fast[-1]) < 0.01 * np.max(np.abs(fast))
    drift = 80e6 * 0.01 / 3.0e9
    assert fast[1] - fast[0] == pytest.approx(-drift * PERIOD, rel=0.5)
