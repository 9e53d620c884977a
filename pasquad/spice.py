"""Running ngspice decks for the command benches."""

import contextlib
import fcntl
import os
import resource
import signal
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from pasquad.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOADS = ROOT / "benches" / "loads"
ERRORS = ("error", "could not find", "unknown subckt", "singular matrix", "timestep too small",
          "no such vector", "fatal", "aborted")
# Operating point fallback for decks with oscillators: when Newton, gmin and source stepping
# fail, ngspice's default transient op runs 10 us in 100 ns steps, which crawls for hours
# through the VCO and ring; 4 ns in 50 ps steps settles the bias and keeps the state reached.
OP_FALLBACK = "optran 1 1 1 50p 4n 0"


class OperatingPointLost(MeasurementError):
    """The operating point came from the transient fallback, which ignores .ic presets."""


class Cancelled(MeasurementError):
    """A run started ahead was stopped, because its deck was not the one wanted."""


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"signoff environment incomplete: {error}") from error
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: missing")

    def prelude(self, *includes):
        lines = [f".include {self.header}", f".include {self.simulated()}"]
        lines += [f".include {path}" for path in includes]
        return "\n".join(lines)

    def simulated(self):
        """The netlist that the decks include: signoff's, with identical parallel fingers merged.

        Without device mismatch, fingers that share every node and every size are one device
        evaluated once and multiplied (m), which gives the same solution for fewer model
        evaluations. With mismatch each finger keeps its own draw, so the netlist stays as given.
        """
        header = self.header.read_text().lower().replace(" ", "")
        if ".parammc_mm_switch=0" not in header:
            return self.netlist
        merged = self.folder / f"{self.netlist.stem}.merged.spice"
        if not merged.is_file():
            text = merge_parallel(self.netlist.read_text())
            scratch = merged.with_name(f"{merged.name}.{os.getpid()}.{threading.get_ident()}")
            scratch.write_text(text)
            scratch.replace(merged)
        return merged


FET = "sky130_fd_pr__"


def _instance_key(fields):
    """Nodes, model and sizes of a transistor line, with source and drain in a fixed order when tied."""
    drain, gate, source, body = fields[1:5]
    sizes = dict(field.split("=", 1) for field in fields[6:])
    if drain == source:
        ends = sorted([(sizes.get("ad"), sizes.get("pd")), (sizes.get("as"), sizes.get("ps"))],
                      key=lambda pair: tuple(str(value) for value in pair))
        sizes["ad"], sizes["pd"] = ends[0]
        sizes["as"], sizes["ps"] = ends[1]
    return (drain, gate, source, body, fields[5].lower(), tuple(sorted(sizes.items())))


def merge_parallel(text):
    """Write each set of identical parallel transistors of a netlist once, with m = their count.

    Only kit transistor lines (X, four nodes, a sky130_fd_pr fet, name=value sizes, no m and no
    continuation) merge, and only with lines of the same subcircuit that share drain, gate,
    source, body, model and every size; where drain and source are one node the two ends may
    come in either order. Every other line is kept as it stands.
    """
    lines = text.splitlines()
    out, counts, first = [], {}, {}
    scope = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            scope += 1
        following = lines[index + 1] if index + 1 < len(lines) else ""
        mergeable = (len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower().startswith(FET)
                     and "fet" in fields[5].lower() and all("=" in field for field in fields[6:])
                     and not any(field.lower().startswith("m=") for field in fields[6:])
                     and not following.lstrip().startswith("+"))
        if not mergeable:
            out.append(line)
            continue
        key = (scope, _instance_key(fields))
        if key in counts:
            counts[key] += 1
            continue
        counts[key] = 1
        first[key] = len(out)
        out.append(line)
    for key, count in counts.items():
        if count > 1:
            out[first[key]] = f"{out[first[key]]} m={count}"
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _first_in_line(queue, ticket):
    """Whether ticket is the earliest live ticket in the queue; a dead process's tickets are removed."""
    for waiting in sorted(queue.iterdir()):
        if waiting.name == ticket.name:
            return True
        try:
            pid = int(waiting.name.split("-")[2])
        except (IndexError, ValueError):
            continue
        if not _alive(pid):
            waiting.unlink(missing_ok=True)
            continue
        return False
    return True


@contextlib.contextmanager
def core(cancel=None, queued=None):
    """Hold one of the machine's cores for one ngspice run.

    Every bench and every fault's copy of the project takes its cores from one set of lock files,
    so that benches that run side by side, each with its own pool of runs, never start more
    ngspice processes than there are cores. Waiting runs take a ticket and are served in the
    order of (PASQUAD_PRIORITY, arrival): without the queue, a bench with many runs in flight
    took every core that came free, and a lone run waited up to 17 minutes. The loop bench runs
    at priority 0, ahead of the rest, because its chain sets CI's wall time.
    """
    folder = Path(os.environ.get("PASQUAD_CORES", Path(tempfile.gettempdir()) / f"pasquad-cores-{os.getuid()}"))
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = int(os.environ.get("PASQUAD_CORE_COUNT", os.cpu_count() or 1))
    priority = min(max(int(os.environ.get("PASQUAD_PRIORITY", "1")), 0), 9)
    ticket = queue / f"{priority}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    if queued is not None:
        queued.set()
    try:
        while True:
            if cancel is not None and cancel.is_set():
                raise Cancelled("stopped while waiting for a core")
            if _first_in_line(queue, ticket):
                for slot in range(count):
                    stream = open(folder / f"core{slot}", "a")
                    try:
                        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        stream.close()
                        continue
                    ticket.unlink(missing_ok=True)
                    try:
                        yield slot
                    finally:
                        fcntl.flock(stream, fcntl.LOCK_UN)
                        stream.close()
                    return
            time.sleep(0.2)
    finally:
        ticket.unlink(missing_ok=True)


def processor(slot):
    """The CPU that the run in a core slot is bound to.

    On the 8-CPU virtual machines that CI runs on, eight single-threaded ngspice runs left to the
    scheduler took 27 to 95 s each where the same eight, each bound to its own CPU before it
    starts, took 11 to 16 s (doc/bench-time.md). A run bound only after it has started can
    stall on its CPU, so the binding is made by taskset, ahead of ngspice.
    """
    cpus = sorted(os.sched_getaffinity(0))
    return cpus[slot % len(cpus)]


class Log(str):
    """An ngspice run's log, with the CPU seconds that the kernel counted for its process."""

    cpu_s = 0.0


# every run's (folder, name, CPU seconds), for a bench's own account of its time
USAGE = []
_usage_guard = threading.Lock()


def _wait(process, timeout, cancel=None):
    """Exit status and CPU seconds (user and system) of a process, killed after timeout seconds.

    A process is also killed once cancel (a threading.Event) is set, and then gives Cancelled.

    ngspice-45's own report gives wall-clock times only (its analysis time doubles on a shared core),
    so the process's CPU is read from the kernel as it is reaped.
    """
    limit = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        stopped = cancel is not None and cancel.is_set()
        if stopped or time.monotonic() > limit:
            process.send_signal(signal.SIGKILL)
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -signal.SIGKILL
            if stopped:
                error = Cancelled(f"ngspice (pid {process.pid}) stopped")
                error.cpu_s = usage.ru_utime + usage.ru_stime
                raise error
            return None, 0.0
        time.sleep(0.05)


def run(deck, name, folder, timeout=1800, cancel=None, queued=None):
    """Write deck as NAME.sp in folder, run ngspice once, and return its log (a Log, with its CPU).

    A non-zero exit, a time-out or an error line in the log is a failed run. Setting cancel
    (a threading.Event) stops the run, waiting or running, with Cancelled. queued, an Event,
    is set once the run has its place in the queue for a core.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    output = folder / f"{name}.out"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    with core(cancel, queued) as slot, open(output, "w") as stream:
        command = ["taskset", "-c", str(processor(slot)), "ngspice", "-b", path.name, "-o", log.name]
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT)
        try:
            code, cpu = _wait(process, timeout, cancel)
        except Cancelled as error:
            with _usage_guard:
                USAGE.append((folder, name, error.cpu_s))
            raise
    if code is None:
        raise MeasurementError(f"{path}: ngspice ran past {timeout} s")
    with _usage_guard:
        USAGE.append((folder, name, cpu))
    text = log.read_text(errors="replace") if log.is_file() else ""
    text += output.read_text(errors="replace")
    if code != 0:
        raise MeasurementError(f"{path}: ngspice exited with {code}")
    if "transient op started" in text.lower() and any(
            line.lower().startswith(".ic") for line in path.read_text().splitlines()):
        raise OperatingPointLost(f"{path}: operating point from the transient fallback, presets lost")
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and "warning" not in lowered:
            raise MeasurementError(f"{path}: {line.strip()}")
    result = Log(text)
    result.cpu_s = cpu
    return result


def cpu_minutes():
    """This process's CPU and that of every child it has reaped, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def usage_by_part(folder):
    """CPU minutes of this process's ngspice runs, by each run folder's first part under folder."""
    parts = {}
    for run_folder, name, seconds in list(USAGE):
        try:
            part = Path(run_folder).relative_to(folder).parts[0]
        except (ValueError, IndexError):
            part = name
        part = part.rstrip("0123456789_") or part
        parts[part] = parts.get(part, 0.0) + seconds / 60
    return ", ".join(f"{part} {minutes:.2f}" for part, minutes in sorted(parts.items()))
