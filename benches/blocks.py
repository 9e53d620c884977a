"""Runs the blocks' own decks (bias, pump, filter, reference buffer, PFD, divider, monitor, phase buffer) at a named corner.

Each deck reads header.spice and cells.spice from its run folder. Under signoff
both come from its environment, otherwise they are written here.
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from pasquad import spice
from pasquad.waves import MeasurementError, read_figures

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

# name: (process, vdd, temperature, passives)
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss": ("ss", 1.71, 85, "high"),
    "ff": ("ff", 1.89, -40, "low"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.71, 85, "low"),
    "ss_passive_low": ("ss", 1.71, 85, "low"),
    "ff_passive_high": ("ff", 1.89, -40, "high"),
}

BENCHES = {
    "bias": (["bias"], ["ib_cp_ua", "ib_vco_ua", "ib_ring_ua", "ib_ota_ua", "ib_cmp_ua", "vmid_v",
                        "vmid_share", "power_mw", "start_us", "off_na", "back_share"]),
    "cp": (["bias", "cp", "lpf"], ["icp_up_ua", "icp_dn_ua", "mismatch_pct", "dc_mismatch_pct", "spread_pct",
                               "lock_offset_ps", "leak_na", "stopped_fc", "force_us", "force_mv", "power_mw"]),
    "lpf": (["lpf"], ["c_total_pf", "z_bw_kohm", "vctrl_pole_mhz", "fc_mhz", "pm_deg"]),
    "refbuf": (["refbuf", "pfd"], ["rise_pfd_ps", "fall_pfd_ps", "rise_clk_ps", "fall_clk_ps", "duty_pfd_pct",
                                   "delay_ps", "skew_ps", "power_mw"]),
    "pfd": (["bias", "refbuf", "pfd", "cp"], ["up_width_ps", "dn_width_ps", "overlap_ps", "reset_ps", "skew_ps",
                                              "power_uw", "span_ps", "gain", "offset_ps", "linearity_ps",
                                              "lock_offset_ps"]),
    "tspc8": (["tspc8", "pfd"], ["ratio_min_300", "ratio_max_300", "ratio_min_750", "ratio_max_750",
                                 "ratio_min_2000", "ratio_max_2000", "power_uw", "duty_pct"]),
    "phbuf": (["phbuf"], ["sampler_rise_ps", "sampler_fall_ps", "out_rise_ps", "mid3_fall_ps", "duty_pct",
                          "partner_duty_pct", "input_duty_pct", "power_mw", "load_power_mw", "switched_ff"]),
    "quadmon": (["quadmon", "bias"], ["pos_ok", "pos_margin_mv", "neg_ok", "neg_margin_mv", "zero_mv",
                                      "gain_mv_per_deg", "power_uw"]),
}


def section(path, name):
    """Cards of one section of the kit's library, with its calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise MeasurementError(f"{path}: no section {name}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Models, temperature and vdd of a corner, with the passives moved as the corner says."""
    process, vdd, temperature, passives = CORNERS[corner]
    text = "\n".join(section(KIT / "sky130.lib.spice", process))
    if passives != "nom":
        # the kit pairs its passive corners with typical transistors only, so they are swapped in here
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return f"{text}\n.temp {temperature}\n.param vdd={vdd}\n"


def prepare(bench, corner, folder):
    """Write the deck, its header and its cells into folder; return the deck's name."""
    cells, _ = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        given = spice.Corner()
        shutil.copyfile(given.header, folder / "header.spice")
        shutil.copyfile(given.netlist, folder / "cells.spice")
    else:
        (folder / "header.spice").write_text(header(corner))
        (folder / "cells.spice").write_text("".join(f".include {ROOT / 'cells' / name}.spice\n" for name in cells))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    shutil.copyfile(ROOT / "benches" / f"{bench}.sp", folder / f"{bench}.sp")
    for load in (spice.LOADS / "lanes.spice", ROOT / "benches" / "ringdiv_standins.spice"):
        shutil.copyfile(load, folder / load.name)
    return bench


def check_measures(bench, log):
    """Fail on any measure the log reports as failed, since ngspice keeps its old value."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        names = [one or other for one, other in failed]
        raise MeasurementError(f"{bench}: measure failed: {', '.join(names)}")


def figures(bench, log):
    """The bench's figures from its log; a failed measure or a figure not printed fails."""
    check_measures(bench, log)
    return read_figures(log, BENCHES[bench][1])


def measure(bench, corner, folder):
    """Run one deck at one corner and return its figures."""
    name = prepare(bench, corner, folder)
    log = spice.run((folder / f"{name}.sp").read_text(), name, folder)
    return figures(bench, log)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="+", choices=sorted(BENCHES))
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "work" / "blocks"))
    options = parser.parse_args(argv)
    for bench in options.benches:
        for corner in options.corner:
            folder = Path(os.environ.get("SIGNOFF_DIR") or Path(options.folder) / f"{bench}-{corner}")
            figures = measure(bench, corner, folder)
            for key, value in figures.items():
                print(f"{bench}.{key} = {value:.6g}" if "SIGNOFF_DIR" not in os.environ else f"{key} = {value:.6g}")
            sys.stdout.flush()


if __name__ == "__main__":
    main()
