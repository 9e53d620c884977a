"""Each bench run's CPU, read from the cpu_min that the bench printed, against its budget."""

import argparse
import math
import re
import sys
from pathlib import Path

# CPU minutes a corner, or a sample for quad
BUDGETS = {
    ("pasquad", "loop"): 60,
    ("pasquad", "model"): 12,
    ("pasquad", "ringdiv"): 12,
    ("pasquad", "vco"): 5,
    ("pasquad", "quad"): 2.5,
    ("pasquad", "logic"): 2,
    ("ringdiv", "ringdiv"): 8,
}
CPU = re.compile(r"^cpu_min = (\S+)\s*$")


class BenchTimeError(ValueError):
    pass


def printed_cpu(log):
    """The last cpu_min a bench printed in its command log, in minutes."""
    log = Path(log)
    if not log.is_file():
        raise BenchTimeError(f"{log}: no command log")
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU.match(line.strip())
        if match:
            try:
                found = float(match.group(1))
            except ValueError as error:
                raise BenchTimeError(f"{log}: unreadable cpu_min {match.group(1)!r}") from error
    if found is None:
        raise BenchTimeError(f"{log}: no cpu_min printed")
    if not math.isfinite(found) or found < 0:
        raise BenchTimeError(f"{log}: cpu_min {found!r}")
    return found


def runs(root, configs):
    """(config, bench, run, log) of every bench run under root/CONFIG/spec/BENCH/RUN/command.log."""
    found = []
    for config in configs:
        spec = Path(root) / config / "spec"
        if not spec.is_dir():
            raise BenchTimeError(f"{spec}: no bench runs")
        for log in sorted(spec.glob("*/*/command.log")):
            found.append((config, log.parent.parent.name, log.parent.name, log))
    return found


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def report(root, configs, pending):
    """Lines of the table, and the runs that failed: no cpu_min, or over budget with no cpu-BENCH pending row."""
    lines, failures, totals = [], [], {}
    lines.append(f"{'configuration':<14} {'bench':<8} {'run':<12} {'cpu min':>8} {'budget':>7}")
    for config, bench, run, log in runs(root, configs):
        budget = BUDGETS.get((config, bench))
        if budget is None:
            failures.append(f"{config} {bench} {run}: no budget for this bench")
            continue
        try:
            minutes = printed_cpu(log)
        except BenchTimeError as error:
            lines.append(f"{config:<14} {bench:<8} {run:<12} {'none':>8} {budget:>7g}  {error}")
            failures.append(str(error))
            continue
        totals[(config, bench)] = totals.get((config, bench), 0.0) + minutes
        verdict = ""
        if minutes > budget:
            key = f"cpu-{bench}" if config == "pasquad" else f"cpu-{config}-{bench}"
            verdict = f"over ({key} pending)" if key in pending else "over"
            if key not in pending:
                failures.append(f"{config} {bench} {run}: {minutes:.1f} CPU minutes, budget {budget:g}")
        lines.append(f"{config:<14} {bench:<8} {run:<12} {minutes:>8.1f} {budget:>7g}  {verdict}".rstrip())
    if not totals:
        failures.append("no bench run printed its CPU")
    for (config, bench), minutes in totals.items():
        lines.append(f"{config:<14} {bench:<8} {'all':<12} {minutes:>8.1f}")
    lines.append(f"{'total':<14} {'':<8} {'':<12} {sum(totals.values()):>8.1f}")
    return lines, failures


def main(argv=None):
    arguments = argparse.ArgumentParser(description="each bench run's CPU against its budget")
    arguments.add_argument("--runs", default="build/signoff")
    arguments.add_argument("--pending", default="signoff/pending")
    arguments.add_argument("configs", nargs="+")
    options = arguments.parse_args(argv)
    try:
        lines, failures = report(options.runs, options.configs, pending_keys(options.pending))
    except (BenchTimeError, OSError) as error:
        print(f"bench time: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"bench time: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
