import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import ringdiv  # noqa: E402


def test_sizes_read_by_instance_name():
    devices = ringdiv.read_devices()
    band = devices["xband5a0"]
    assert (band["w"], band["l"], band["nf"]) == (4.536, 0.73, 8)
    assert band["nets"] == ["trimb5", "ph0", "trimb5", "vss"]
    assert devices["xcouple1"]["nets"][0] == "injn"
    assert not any(name.startswith("cw_") for name in devices)


def test_every_stage_has_both_hops_and_its_capacitor(tmp_path):
    library, top, tiles = ringdiv.build()
    for stage in range(4):
        pins = tiles[stage]["pins"]
        for name in ("in_a", "in_b", "out_a", "out_b", "inj", "header_gate"):
            assert name in pins
    labels = {label.text for label in top.cell.labels}
    ports = "injp injn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_ring en ph0 ph90 ph180 ph270 vdd vss".split()
    assert set(ports) <= labels


def sized(tmp_path, name, **sizes):
    """A copy of the cell with some devices' widths set, whatever the cell now has."""
    lines = []
    for line in ringdiv.SCHEMATIC.read_text().splitlines():
        device = line.split(" ", 1)[0]
        if device in sizes:
            line = re.sub(r" w=\S+", f" w={sizes[device]}", line, count=1)
        lines.append(line)
    cell = tmp_path / name
    cell.write_text("\n".join(lines) + "\n")
    return ringdiv.read_devices(cell)


def test_resized_header_fits_over_the_core(tmp_path):
    narrow = ringdiv.stage_tile(0, sized(tmp_path, "narrow.spice", xheader0=20))
    wide = ringdiv.stage_tile(0, sized(tmp_path, "wide.spice", xheader0=49))
    assert wide["header_x1"] - wide["xh"] < 2 * (narrow["header_x1"] - narrow["xh"])
    assert wide["yh1"] - wide["yh0"] > narrow["yh1"] - narrow["yh0"]


def test_missing_device_fails(tmp_path):
    cell = tmp_path / "ringdiv.spice"
    cell.write_text("\n".join(line for line in ringdiv.SCHEMATIC.read_text().splitlines() if not line.startswith("xheader2")))
    with pytest.raises(KeyError):
        ringdiv.stage_tile(2, ringdiv.read_devices(cell))


def test_tall_hold_is_folded_to_the_row(tmp_path):
    plain = ringdiv.stage_tile(0, sized(tmp_path, "plain.spice", xholdp=2, xholdn=1))
    tall = ringdiv.stage_tile(0, sized(tmp_path, "tall.spice", xholdp=4, xholdn=2))
    assert tall["ypt"] - tall["yn"] == pytest.approx(plain["ypt"] - plain["yn"])
    assert tall["b_right"] > plain["b_right"]
    assert ringdiv.hold_fingers({"w": 4.0, "nf": 1}, 1.5) == (4, 1.0)
    assert ringdiv.hold_fingers({"w": 2.0, "nf": 1}, 0.6) == (4, 0.5)
    assert ringdiv.hold_fingers({"w": 1.0, "nf": 1}, 2.0) == (1, 1.0)


def test_swapped_stage_with_dummy_loads_fails(tmp_path):
    lines = [line for line in ringdiv.SCHEMATIC.read_text().splitlines() if line.startswith("xdummy") and line.split()[0].endswith("1")]
    extra = [line.split()[0][:-1] + "0 " + " ".join(line.split()[1:]).replace("ph225", "ph0").replace("ph45", "ph180") for line in lines]
    cell = tmp_path / "ringdiv.spice"
    cell.write_text(ringdiv.SCHEMATIC.read_text().replace(".ends", "\n".join(extra) + "\n.ends"))
    devices = ringdiv.read_devices(cell)
    tile = ringdiv.stage_tile(0, devices)
    with pytest.raises(SystemExit, match="dummy loads"):
        ringdiv.finish_tile(tile, 0, devices)
    assert set(ringdiv.A_STUB) == set(ringdiv.B_STUB) == {0, 1, 2, 3}
