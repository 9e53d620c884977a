import pytest

from benches import phbuf_threshold
from pasquad.waves import MeasurementError

# ps of delay per mV of threshold, by device: (rise, fall)
SLOPES = {"xdut.xp1": (0.0, 0.11), "xdut.xn1": (0.15, 0.0), "xdut.xpair": (0.06, -0.05),
          "xpartner.xp1": (0.05, 0.0), "xpartner.xn1": (0.0, 0.03), "xpartner.xpair": (-0.03, 0.0)}
BASE_PS = {"rise_in": 251.0, "rise_partner": 323.0, "fall_in": 339.0, "fall_partner": 267.0}


def case_line(device, shift):
    rise, fall = SLOPES.get(device, (0.0, 0.0))
    delays = {name: value + (rise if name.startswith("rise") else fall) * shift for name, value in BASE_PS.items()}
    return f"case {device} {shift} " + " ".join(f"{name} {value * 1e-12:.6E}" for name, value in delays.items())


def log(skip=None, extra=""):
    lines = ["Circuit: phbuf_threshold", case_line("none", 0)]
    lines += [case_line(device, shift) for device in phbuf_threshold.DEVICES for shift in (20, -20)]
    return "\n".join(line for line in lines if line != skip) + "\n" + extra


def test_each_device_moves_its_own_edge_by_its_slope():
    figures = phbuf_threshold.sensitivities(phbuf_threshold.cases(log()))
    assert figures["rise_in_ps"] == pytest.approx(251.0)
    assert figures["fall_partner_ps"] == pytest.approx(267.0)
    assert figures["fall_xdut_xp1_ps"] == pytest.approx(2.2)
    assert figures["rise_xdut_xp1_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rise_xdut_xn1_ps"] == pytest.approx(3.0)
    assert figures["fall_xdut_xpair_ps"] == pytest.approx(-1.0)
    assert figures["rise_xpartner_xpair_ps"] == pytest.approx(-0.6)


def test_a_missing_case_fails():
    with pytest.raises(MeasurementError):
        phbuf_threshold.cases(log(skip=case_line("xdut.xn1", -20)))


def test_a_garbled_case_fails():
    with pytest.raises(MeasurementError):
        phbuf_threshold.cases(log().replace("fall_in 3.", "fall_in x3.", 1))
    with pytest.raises(MeasurementError):
        phbuf_threshold.cases(log().replace(" fall_partner ", " ", 1))


def test_a_failed_measure_fails():
    with pytest.raises(MeasurementError):
        phbuf_threshold.cases(log(extra="Error: measure  fall_in  trig(TRIG) : bad syntax\n"))
