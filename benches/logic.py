"""The logic's testbench: rtl/pasquad_ctrl.sv in Icarus under cocotb, closed around the plant."""

import argparse
import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from pasquad import spice
from pasquad.plant import checked

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pasquad_ctrl.sv"
TEST_MODULE = "benches.logic_cocotb"
RESET_TEST = "reset_unknowns"
LOCK_TEST = "lock_time"
TIME_LIMIT_S = 600


class BenchError(RuntimeError):
    pass


def run_cocotb(folder, testcase=None, parameters=None):
    """Build the RTL and run the cocotb module in `folder`; returns the results file and the figures written."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "logic_figures.json"
    out.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"PASQUAD_LOGIC_OUT": str(out)}
    if parameters is not None:
        source = folder / "plant_parameters.json"
        source.write_text(json.dumps(parameters, default=lambda value: value.tolist()))
        environment["PASQUAD_LOGIC_PARAMETERS"] = str(source)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[RTL], hdl_toplevel="pasquad_ctrl", build_dir=build, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module=TEST_MODULE, hdl_toplevel="pasquad_ctrl", build_dir=build,
                          test_dir=folder, testcase=testcase, extra_env=environment, seed=1,
                          results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    if not Path(results).is_file():
        raise BenchError(f"no results from cocotb in {folder}")
    figures = json.loads(out.read_text()) if out.is_file() else {}
    return Path(results), figures


def test_outcomes(results, messages=None):
    """Pass or fail of every test in a cocotb results file, by name; failure texts go into messages."""
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure") if case.find("failure") is not None else case.find("error")
        outcomes[case.get("name")] = failure is None
        if failure is not None and messages is not None:
            messages[case.get("name")] = failure.get("message") or failure.text or "failed"
    return outcomes


def lock_time_us(parameters, folder=None):
    """Reset to a phase error held within 50 ps, through the whole calibration, in microseconds."""
    checked(parameters)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="pasquad-logic-") as scratch:
            return lock_time_us(parameters, scratch)
    results, figures = run_cocotb(folder, testcase=LOCK_TEST, parameters=parameters)
    messages = {}
    outcomes = test_outcomes(results, messages)
    if outcomes.get(LOCK_TEST) is not True or "lock_time_us" not in figures:
        raise BenchError(f"lock time run failed: {messages.get(LOCK_TEST, 'no result')}")
    return float(figures["lock_time_us"])


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder = Path(arguments.parse_args(argv).folder).resolve()

    from benches import logic_cocotb

    try:
        results, figures = run_cocotb(folder, testcase=list(logic_cocotb.CASES) + [RESET_TEST])
        outcomes = test_outcomes(results)
    except Exception as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2
    missing = [name for name in list(logic_cocotb.CASES) + [RESET_TEST] if name not in outcomes]
    if missing or "reset_x" not in figures or outcomes.get(RESET_TEST) is not True:
        print(f"logic bench incomplete: missing {missing or 'the reset figure'}", file=sys.stderr)
        return 2

    messages = {}
    test_outcomes(results, messages)
    for name in logic_cocotb.CASES:
        first = messages.get(name, "").splitlines()[:1] or [""]
        print(f"case {name}: {'pass' if outcomes[name] else 'FAIL ' + first[0].replace('=', ':')}")
    for name, value in sorted(figures.items()):
        if name != "reset_x":
            print(f"{name} = {value:.4g}")
    print(f"failures = {sum(not outcomes[name] for name in logic_cocotb.CASES)}")
    print(f"cases = {len(logic_cocotb.CASES)}")
    print(f"reset_x = {int(figures['reset_x'])}")
    print(f"cpu_min = {spice.cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
