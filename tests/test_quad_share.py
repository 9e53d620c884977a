from pathlib import Path

import pytest

from benches import quad_share
from pasquad.waves import MeasurementError

MODELS = """\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + deltox = sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+ swx_vth = {sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.ends sky130_fd_pr__nfet_g5v0d10v5
"""

NETLIST = """\
.subckt ringdiv injp injn ib_ring en ph0 ph90 ph180 ph270 vdd vss
X1 ph180 ph315 vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X14 vss ph180 ph45 vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X10 ph225 ph0 top1 vdd sky130_fd_pr__pfet_01v8 ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.15
X40 top0 ph180 ph0 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.8 l=0.15
X41 ph0 ph180 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X5 trimb2 ph45 trimb2 vss sky130_fd_pr__nfet_01v8 ad=0.16 pd=1.7 as=2.69 ps=28.61 w=0.565 l=0.73
X0 vdd gate3 top3 vdd sky130_fd_pr__pfet_01v8 ad=0.48 pd=3.7 as=0.48 ps=3.7 w=3.465 l=0.3
X8 vdd ph315 dummya3 vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.57 as=0.14 ps=1.57 w=0.5 l=0.15
X13 net1 ib_ring vss sky130_fd_pr__res_high_po_0p35 l=10
.ends ringdiv

.subckt phbuf in out tap first partner vdd vss
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27
xpair first partner vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xp2 mid2 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xn2 mid2 first vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
.ends phbuf

.subckt bias en vmid vdd vss
xampa pg vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
.ends bias
"""

LOG = """\
trim_code = 29
ring_free_mhz = 748.2
band = 6
vctrl_v = 0.780412
err_deg = 4.0512
duty_err_pct = 1.2
ring_err_deg = 2.13
"""


def kept(group):
    text, count = quad_share.shared_netlist(NETLIST, quad_share.GROUPS[group])
    return count, {line.split()[0] for line in text.splitlines() if line.endswith("share=1")}


def test_each_listed_model_takes_a_factor_on_its_live_mismatch_terms():
    text = quad_share.shared_models(MODELS, ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"))
    lines = text.splitlines()
    assert lines[0].endswith("mult=1 share=1")
    assert "mismatch_factor*share*MC_MM_SWITCH*AGAUSS" in lines[1]
    assert "share" not in lines[2]
    assert "mismatch_factor*share*" in lines[7]
    assert "share" not in "".join(lines[9:])


def test_a_model_without_a_mismatch_term_is_refused():
    with pytest.raises(MeasurementError, match="pfet_01v8_lvt"):
        quad_share.shared_models(MODELS, ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"))


def test_the_header_takes_the_scratch_models_with_mismatch_on():
    header = ".param MC_MM_SWITCH=1\n.include /kit/continuous/models_fet.spice\n.option seed=8\n.param vdd=1.8\n"
    text = quad_share.shared_header(header, Path("/scratch/models_fet.spice"))
    assert ".include /scratch/models_fet.spice" in text
    assert "/kit/" not in text
    assert quad_share.vdd_of(text) == 1.8
    with pytest.raises(MeasurementError, match="mismatch"):
        quad_share.shared_header(header.replace("=1", "=0", 1), Path("/scratch/models_fet.spice"))


def test_every_fet_of_the_listed_models_gets_a_factor_and_nothing_else_changes():
    text, count = quad_share.shared_netlist(NETLIST, quad_share.GROUPS["every"])
    assert count == 14
    assert "X13 net1 ib_ring vss sky130_fd_pr__res_high_po_0p35 l=10\n" in text
    assert len(text.splitlines()) == len(NETLIST.splitlines())
    _, count = quad_share.shared_netlist(NETLIST, quad_share.GROUPS["neither"])
    assert count == 0


def test_cells_split_into_ring_and_buffers():
    assert kept("ring")[0] == 8
    assert kept("buffers")[1] == {"xp1", "xn1", "xpair", "xp2", "xn2"}


def test_the_ring_pairs_are_found_by_their_connections():
    assert kept("ring-main-n")[1] == {"X1", "X14"}
    assert kept("ring-main-p")[1] == {"X10"}
    assert kept("ring-cross")[1] == {"X40", "X41"}


def test_the_buffer_stages_split_at_the_first_node():
    assert kept("buffer-first")[1] == {"xp1", "xn1", "xpair"}
    assert kept("buffer-later")[1] == {"xp2", "xn2"}


def test_a_named_group_keeps_those_instances_of_its_cell():
    text, count = quad_share.shared_netlist(NETLIST, quad_share.named("phbuf:xn1, xpair"))
    assert count == 2
    with pytest.raises(MeasurementError):
        quad_share.named("phbuf")


def test_the_held_setting_comes_from_the_bench_log():
    code, band, vctrl, figures = quad_share.held_setting(LOG)
    assert (code, band, vctrl) == (29, 6, 0.780412)
    assert figures["err_deg"] == 4.0512


def test_the_runs_read_signoffs_start_up_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    sample = tmp_path / "job" / "spec" / "quad" / "tt_sample_8"
    sample.mkdir(parents=True)
    with pytest.raises(MeasurementError, match="spiceinit"):
        quad_share.start_up_folder(sample)
    (tmp_path / "job" / "spice").mkdir()
    (tmp_path / "job" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert quad_share.start_up_folder(sample) == tmp_path / "job" / "spice"
    (sample / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert quad_share.start_up_folder(sample) == sample
