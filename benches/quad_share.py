"""One quadrature sample's spacing error split by the device group whose threshold mismatch it keeps."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pasquad import quad
from pasquad.waves import MeasurementError, read_figures

# Each instance of these fets takes a factor on its threshold mismatch (share=0 or 1). Every
# instance still draws its own number in the same order, so a group run keeps the draws of the
# whole run and drops the rest.
SHARED_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
MISMATCH = "mismatch_factor*"
RING, BUFFER = "ringdiv", "phbuf"
PHASE_NODE = re.compile(r"ph(\d+)$")


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    drain: str
    gate: str
    source: str
    ports: tuple

    @property
    def nfet(self):
        return "nfet" in self.model

    def ends(self):
        return {self.drain, self.source}


def shared_models(text, models=SHARED_MODELS):
    """The kit's fet models with an instance parameter share (default 1) on each mismatch term of the given subcircuits."""
    out, inside, counts = [], None, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] in models:
            inside = fields[1]
            counts[inside] = 0
            line = f"{line.rstrip()} share=1"
        elif len(fields) >= 2 and fields[0].lower() == ".ends" and fields[1] == inside:
            inside = None
        elif inside and not line.lstrip().startswith("*") and MISMATCH in line:
            counts[inside] += line.count(MISMATCH)
            line = line.replace(MISMATCH, MISMATCH + "share*")
        out.append(line)
    missing = [model for model in models if not counts.get(model)]
    if missing:
        raise MeasurementError(f"no mismatch term found in {', '.join(missing)}")
    return "\n".join(out) + "\n"


def shared_header(text, models_path):
    """A sample's corner header with the kit's fet models replaced by the scratch copy."""
    lines, replaced = [], 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and Path(fields[1]).name == "models_fet.spice":
            line = f".include {models_path}"
            replaced += 1
        lines.append(line)
    if replaced != 1:
        raise MeasurementError(f"header includes models_fet.spice {replaced} times, expected once")
    if not re.search(r"\.param\s+mc_mm_switch\s*=\s*1\b", text, re.IGNORECASE):
        raise MeasurementError("header does not switch mismatch on")
    return "\n".join(lines) + "\n"


def devices(text, models=SHARED_MODELS):
    """Every shared fet of a netlist, by line index, with the subcircuit that holds it and that subcircuit's ports."""
    found, cell, ports = {}, "", ()
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell, ports = fields[1], tuple(field for field in fields[2:] if "=" not in field)
        elif keyword == ".ends":
            cell, ports = "", ()
        elif keyword[0] == "x" and len(fields) >= 6 and fields[5] in models:
            found[index] = Device(cell, fields[0].lower(), fields[5], *fields[1:4], ports)
    return found


def partner(node):
    match = PHASE_NODE.match(node)
    return match and f"ph{(int(match.group(1)) + 180) % 360}"


def ring_stage(device, cross):
    """A ring device that drives a phase node from a phase node: the main pair (cross False) or the cross pair (True)."""
    if device.cell != RING or not PHASE_NODE.match(device.gate):
        return False
    outputs = [node for node in device.ends() if PHASE_NODE.match(node)]
    return len(outputs) == 1 and (partner(outputs[0]) == device.gate) == cross


def buffer_first(device):
    """A buffer device on its first stage's node (the fourth port) or driven from its ring node (the first)."""
    if device.cell != BUFFER or len(device.ports) < 4:
        return False
    return device.ports[3] in device.ends() or device.gate == device.ports[0]


GROUPS = {
    "every": lambda device: True,
    "buffers": lambda device: device.cell == BUFFER,
    "ring": lambda device: device.cell == RING,
    "neither": lambda device: False,
    "ring-main-n": lambda device: device.nfet and ring_stage(device, False),
    "ring-main-p": lambda device: not device.nfet and ring_stage(device, False),
    "ring-cross": lambda device: ring_stage(device, True),
    "buffer-first": buffer_first,
    "buffer-later": lambda device: device.cell == BUFFER and not buffer_first(device),
}
WHOLE = ("every", "buffers", "ring", "neither")
FINE = ("ring-main-n", "ring-main-p", "ring-cross", "buffer-first", "buffer-later")


def named(spec):
    """A group of named instances in one cell, from CELL:NAME,NAME (xn1 in every buffer: phbuf:xn1)."""
    cell, _, names = spec.partition(":")
    wanted = {name.strip().lower() for name in names.split(",") if name.strip()}
    if not cell or not wanted:
        raise MeasurementError(f"group {spec!r} is not CELL:NAME[,NAME]")
    return lambda device: device.cell == cell and device.name in wanted


def shared_netlist(text, keep, models=SHARED_MODELS):
    """The netlist with share=1 on each shared fet that keep accepts and share=0 on the rest, and the count kept."""
    lines = text.splitlines()
    kept = 0
    for index, device in devices(text, models).items():
        share = int(bool(keep(device)))
        kept += share
        lines[index] = f"{lines[index].rstrip()} share={share}"
    return "\n".join(lines) + "\n", kept


def held_setting(log_text):
    """The trim code, band and vctrl of a sample's locked run, and its figures, from the quad bench's log."""
    figures = read_figures(log_text, ("trim_code", "band", "vctrl_v", "err_deg", "ring_err_deg"))
    return int(figures["trim_code"]), int(figures["band"]), figures["vctrl_v"], figures


class ScratchCorner:
    """A sample's corner as the quad bench sees it, with its own header and netlist."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = Path(header), Path(netlist), Path(folder), vdd
        self.name = "share"

    def prelude(self, *includes):
        return "\n".join([f".include {self.header}", f".include {self.netlist}"]
                         + [f".include {path}" for path in includes])


def vdd_of(header_text):
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.IGNORECASE)
    if not match:
        raise MeasurementError("header gives no vdd")
    return float(match.group(1))


def start_up_folder(sample):
    """The folder of signoff's ngspice start-up file for a sample: its own copy, or its run's."""
    for folder in (sample, sample.parents[2] / "spice"):
        if (folder / ".spiceinit").is_file():
            return folder
    if os.environ.get("SPICE_USERINIT_DIR"):
        return Path(os.environ["SPICE_USERINIT_DIR"])
    raise MeasurementError(f"{sample}: no .spiceinit beside it or in its run's spice folder")


def run_group(sample, folder, models_path, name, keep, setting):
    """The locked run of one group: its worst spacing at the samplers, the four spacings and the ring's worst spacing."""
    header_text = (sample / "header.spice").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(shared_header(header_text, models_path))
    text, kept = shared_netlist((sample / "cells.spice").read_text(), keep)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    bench = quad.QuadBench(ScratchCorner(header, netlist, folder, vdd_of(header_text)), folder)
    reading = bench.locked(*setting)
    return name, kept, reading


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path, help="the sample's run folder (header.spice, cells.spice, command.log, and .spiceinit or its run's)")
    parser.add_argument("--out", type=Path, default=Path("build/quad_share"))
    parser.add_argument("--fine", action="store_true", help="also the ring's main and cross pairs and the buffers' stages")
    parser.add_argument("--group", action="append", default=[], help="a named group, or CELL:NAME,NAME")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    sample = args.sample.resolve()
    code, band, vctrl, figures = held_setting((sample / "command.log").read_text())
    print(f"# {sample}: code {code}, band {band}, vctrl {vctrl:.6g} V; "
          f"bench err_deg {figures['err_deg']:.4f}, ring_err_deg {figures['ring_err_deg']:.4f}", flush=True)
    # the bench's runs read signoff's start-up file (ngbehavior=hsa and the rest), so these must too
    os.environ["SPICE_USERINIT_DIR"] = str(start_up_folder(sample))
    names = list(args.group) or list(WHOLE) + (list(FINE) if args.fine else [])
    groups = {name: GROUPS[name] if name in GROUPS else named(name) for name in names}

    out = args.out.resolve() / sample.name
    out.mkdir(parents=True, exist_ok=True)
    models_path = out / "models_fet.spice"
    kit = next(Path(line.split()[1]) for line in (sample / "header.spice").read_text().splitlines()
               if line.lower().startswith(".include") and line.rstrip().endswith("models_fet.spice"))
    models_path.write_text(shared_models(kit.read_text()))

    # each group in its own folder, since every group names its runs alike
    folders = {name: out / re.sub(r"[^\w-]", "_", name) for name in groups}
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        jobs = [pool.submit(run_group, sample, folders[name], models_path, name, keep, (code, band, vctrl))
                for name, keep in groups.items()]
        results = [job.result() for job in jobs]

    print("| kept in | fets | err_deg | ring_err_deg | i-q | q-ib | ib-qb | qb-i | vco (GHz) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, kept, reading in results:
        spacing = reading["errors"]
        print(f"| {name} | {kept} | {reading['worst_spacing'][0]:.3f} | {reading['ring_worst_spacing'][0]:.3f} | "
              + " | ".join(f"{error:+.3f}" for error in spacing.values())
              + f" | {reading['frequency'] / 1e9:.5f} |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"quad share failed: {error}", file=sys.stderr)
        sys.exit(1)
