"""Delay of the I buffer's output edges from each ring node's crossing, and its change with each first-stage threshold.

Runs benches/phbuf_threshold.sp at a named corner. Each device's threshold is moved by
+20 and -20 mV in turn, and the figure is half the difference, in ps per 20 mV.
"""

import argparse
import sys
from pathlib import Path

from benches import blocks
from pasquad import spice
from pasquad.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("xdut.xp1", "xdut.xn1", "xdut.xpair", "xpartner.xp1", "xpartner.xn1", "xpartner.xpair")
SHIFT_MV = 20
DELAYS = ("rise_in", "rise_partner", "fall_in", "fall_partner")


def cases(log):
    """Each case's four delays (s), keyed by (device, shift in mV); every case must be printed once, in full."""
    blocks.check_measures("phbuf_threshold", log)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "case":
            continue
        if len(words) != 11 or tuple(words[3::2]) != DELAYS:
            raise MeasurementError(f"phbuf_threshold: garbled case line: {line.strip()}")
        try:
            key = (words[1], int(words[2]))
            delays = dict(zip(DELAYS, (float(word) for word in words[4::2])))
        except ValueError:
            raise MeasurementError(f"phbuf_threshold: garbled case line: {line.strip()}") from None
        if key in found:
            raise MeasurementError(f"phbuf_threshold: case {key} printed twice")
        found[key] = delays
    expected = [("none", 0)] + [(device, shift) for device in DEVICES for shift in (SHIFT_MV, -SHIFT_MV)]
    missing = [key for key in expected if key not in found]
    if missing:
        raise MeasurementError(f"phbuf_threshold: cases not printed: {missing}")
    return found


def sensitivities(found):
    """The unshifted delays (ps), and each device's change of each output edge per 20 mV more threshold (ps)."""
    base = found[("none", 0)]
    figures = {f"{name}_ps": value * 1e12 for name, value in base.items()}
    for device in DEVICES:
        up, down = found[(device, SHIFT_MV)], found[(device, -SHIFT_MV)]
        for edge in ("rise", "fall"):
            change = (up[f"{edge}_in"] - down[f"{edge}_in"]) / 2
            figures[f"{edge}_{device.replace('.', '_')}_ps"] = change * 1e12
    return figures


def measure(corner, folder):
    blocks.prepare("phbuf", corner, folder)
    deck = (ROOT / "benches" / "phbuf_threshold.sp").read_text()
    log = spice.run(deck, "phbuf_threshold", folder)
    return sensitivities(cases(log))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(blocks.CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "work" / "blocks"))
    options = parser.parse_args(argv)
    for corner in options.corner:
        figures = measure(corner, Path(options.folder) / f"phbuf_threshold-{corner}")
        for key, value in figures.items():
            print(f"phbuf_threshold.{corner}.{key} = {value:.4g}")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
