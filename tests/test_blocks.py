import pytest

from benches import blocks
from pasquad.waves import MeasurementError

REFBUF_LOG = """
No. of Data Rows : 32012
rise_pfd_ps = 5.793890e+01
fall_pfd_ps = 4.427090e+01
rise_clk_ps = 5.890720e+01
fall_clk_ps = 4.673780e+01
duty_pfd_pct = 5.018150e+01
delay_ps = 1.208990e+02
skew_ps = 1.199100e+00
power_mw = 2.138280e-02
"""


def test_slow_corner_moves_passives_up_with_its_own_supply_and_temperature():
    text = blocks.header("ss")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text
    assert ".temp 85" in text and ".param vdd=1.71" in text


def test_fast_corner_moves_passives_down():
    text = blocks.header("ff")
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "res_high" not in text
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_typical_corner_keeps_nominal_passives():
    text = blocks.header("tt")
    assert "parameters_res_nom.spice" in text and ".temp 27" in text and ".param vdd=1.8" in text


def test_crossing_of_fast_devices_at_low_supply_and_heat():
    text = blocks.header("ff_hot")
    assert "parameters_fet_ff.spice" in text and ".temp 85" in text and ".param vdd=1.71" in text


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        blocks.header("sf")


def test_figures_are_read_from_a_log():
    values = blocks.figures("refbuf", REFBUF_LOG)
    assert values["rise_clk_ps"] == pytest.approx(58.9072)
    assert values["power_mw"] == pytest.approx(0.0213828)
    assert values["duty_pfd_pct"] == pytest.approx(50.1815)


def test_a_missing_figure_fails():
    with pytest.raises(MeasurementError):
        blocks.figures("refbuf", REFBUF_LOG.replace("skew_ps", "skew"))


def test_a_failed_measure_fails_even_when_its_figure_printed():
    log = REFBUF_LOG + " meas tran rise_pfd trig v(ref_pfd) val=0.18 rise=4 targ v(ref_pfd) val=1.62 rise=4 failed!\n"
    with pytest.raises(MeasurementError, match="rise_pfd"):
        blocks.figures("refbuf", log)
    with pytest.raises(MeasurementError, match="tcp"):
        blocks.figures("refbuf", REFBUF_LOG + "Error: measure  tcp  when(WHEN) : out of interval\n")


def test_a_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        blocks.figures("refbuf", REFBUF_LOG.replace("power_mw = 2.138280e-02", "power_mw = nan"))


PFD_LOG = """
up_width_ps = 1.930000e+02
dn_width_ps = 1.930000e+02
overlap_ps = 1.930000e+02
reset_ps = 3.660000e+02
skew_ps = 3.200000e+00
power_uw = 1.110000e+02
span_ps = 6.400000e+01
gain = 1.009000e+00
offset_ps = -1.000000e-02
linearity_ps = 1.200000e-01
lock_offset_ps = -9.406350e+00
"""


def test_pfd_static_offset_is_read_with_its_sign():
    values = blocks.figures("pfd", PFD_LOG)
    assert values["lock_offset_ps"] == pytest.approx(-9.40635)
    assert values["offset_ps"] == pytest.approx(-0.01)


def test_pfd_log_without_its_static_offset_fails():
    with pytest.raises(MeasurementError):
        blocks.figures("pfd", PFD_LOG.replace("lock_offset_ps = -9.406350e+00\n", ""))


PHBUF_LOG = """
sampler_rise_ps = 8.598650e+01
sampler_fall_ps = 7.712742e+01
out_rise_ps = 8.264706e+01
mid3_fall_ps = 6.625985e+01
duty_pct = 4.944200e+01
partner_duty_pct = 4.944200e+01
input_duty_pct = 4.458680e+01
power_mw = 5.349333e-01
load_power_mw = 2.581830e-01
switched_ff = 2.439190e+02
"""


def test_phase_buffer_deck_gets_its_loads(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    blocks.prepare("phbuf", "ss", tmp_path)
    deck = (tmp_path / "phbuf.sp").read_text()
    for name in ("lanes.spice", "ringdiv_standins.spice"):
        assert f".include {name}" in deck and (tmp_path / name).is_file()
    assert "phbuf.spice" in (tmp_path / "cells.spice").read_text()


def test_phase_buffer_figures_and_a_failed_measure():
    values = blocks.figures("phbuf", PHBUF_LOG)
    assert values["sampler_rise_ps"] == pytest.approx(85.9865)
    assert values["duty_pct"] == pytest.approx(49.442)
    assert values["power_mw"] == pytest.approx(0.5349333)
    with pytest.raises(MeasurementError):
        blocks.figures("phbuf", PHBUF_LOG + "\nError: measure  rise_pins  : failed\n")


def test_phase_buffer_figures_need_the_duty():
    with pytest.raises(MeasurementError):
        blocks.figures("phbuf", PHBUF_LOG.replace("duty_pct = 4.944200e+01\n", ""))


PHBUF_PORTS = ["in", "out", "tap", "first", "partner", "vdd", "vss"]
PARTNERS = {"i": "ib", "ib": "i", "q": "qb", "qb": "q"}


def phase_buffers(text):
    """Each phbuf instance's nodes by port, keyed by its own first-stage node."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == "phbuf":
            assert len(words) == len(PHBUF_PORTS) + 2, line
            nodes = dict(zip(PHBUF_PORTS, words[1:-1]))
            found[nodes["first"]] = nodes
    return found


def check_pairs(buffers):
    assert len(buffers) == 4
    for first, nodes in buffers.items():
        partner = buffers[nodes["partner"]]
        assert partner["partner"] == first
        assert PARTNERS[first.split("_")[-1]] == nodes["partner"].split("_")[-1]


def test_cell_has_the_ports_its_instances_use():
    from pasquad.spice import ROOT
    header = (ROOT / "cells" / "phbuf.spice").read_text().splitlines()[0].split()
    assert header[:2] == [".subckt", "phbuf"] and header[2:] == PHBUF_PORTS


def test_every_buffer_is_tied_to_its_complement():
    from pasquad.spice import ROOT
    check_pairs(phase_buffers((ROOT / "cells" / "pasquad.spice").read_text()))
    from pasquad import fit
    check_pairs(phase_buffers(fit.ring_surroundings(37)))


def test_pair_check_catches_a_buffer_tied_to_the_wrong_phase():
    from pasquad.spice import ROOT
    text = (ROOT / "cells" / "pasquad.spice").read_text()
    with pytest.raises(AssertionError):
        check_pairs(phase_buffers(text.replace("first_q first_qb vdd", "first_q first_ib vdd")))
    with pytest.raises(AssertionError):
        check_pairs(phase_buffers(text.replace("first_i first_ib vdd vss phbuf", "first_i vdd vss phbuf")))


def test_ring_bench_ties_each_buffer_to_its_complement(tmp_path):
    from pasquad.ringdiv import RingBench

    class Corner:
        temp, vdd, folder = 27.0, 1.8, tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

        def prelude(self, *includes):
            return ""

    Corner.netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("bias", "ringdiv", "phbuf", "tspc8")))
    deck = RingBench(Corner()).deck((27.0, 1.8), 31, 3.0e9)
    check_pairs(phase_buffers(deck))
