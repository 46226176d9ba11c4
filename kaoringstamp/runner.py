# Parallel ngspice runs

import contextlib
import fcntl
import itertools
import os
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECK = "deck.cir"
LOG = "run.log"
CONSOLE = "console.log"
NAME = re.compile(r"[A-Za-z0-9_+-][A-Za-z0-9_.+-]*")
ERROR = re.compile(r"\bError\b|\bERROR\b|error:|\bFatal\b|Timestep too small|simulation\(s\) aborted"
                   r"|interrupted due to error|Unable to open|Undefined parameter|no such command"
                   r"|is not a valid .* line, ignored|Too (few|many) parameters for subcircuit")


POOL = Path(tempfile.gettempdir()) / f"kaoringstamp-cores-{os.getuid()}"


class RunError(RuntimeError):
    pass


def machine_cores():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def core(urgent=False, pool=None, cores=None, stop=None):
    """Hold one of the machine's cores, shared by every run of every bench on the machine.

    signoff starts several command benches side by side, and each would otherwise start a run
    on every core. A core is a lock file in pool; the first one is kept for urgent runs (the
    longest run of a bench), so that it starts as soon as any core frees. Yields the core's number.
    """
    cores = cores or machine_cores()
    pool = Path(pool or POOL)
    pool.mkdir(parents=True, exist_ok=True)
    choices = range(cores) if urgent or cores == 1 else range(1, cores)
    while True:
        for number in choices:
            handle = open(pool / f"core{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                handle.close()
            return
        if stop is not None and stop.is_set():
            raise RunError("stopped while waiting for a core")
        time.sleep(0.5)


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    cpu_seconds: float


def _spiceinit(folder):
    """Start-up file of a worker: the caller's own, if any, then one thread."""
    lines = []
    base = os.environ.get("SPICE_USERINIT_DIR")
    if base and Path(base).resolve() != folder.resolve():
        existing = Path(base) / ".spiceinit"
        if existing.is_file():
            lines.append(existing.read_text().rstrip("\n"))
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def first_error(folder):
    """First line of the run's log or console output that reports an ngspice error, or None."""
    for name in (LOG, CONSOLE):
        path = folder / name
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if ERROR.search(line):
                return f"{name}:{number}: {line.strip()}"
    return None


def _last_line(folder):
    for name in (LOG, CONSOLE):
        path = folder / name
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
            if lines:
                return f"{name}: {lines[-1]}"
    return "no log written"


def _check(name, folder, code, expected):
    error = first_error(folder)
    if code != 0:
        status = f"killed by signal {-code}" if code < 0 else f"exited with status {code}"
        return f"run {name} {status}: {error or _last_line(folder)}"
    if error:
        return f"run {name} reported an error: {error}"
    for file in expected:
        path = folder / file
        if not path.is_file() or path.stat().st_size == 0:
            return f"run {name} left no {file} in {folder}"
    return None


def run_decks(decks, folder, jobs=None, expected=(), urgent=(), pool=None):
    """Run each deck in folder/NAME with one ngspice thread, at most jobs at once.

    Each run also holds one of the machine's cores (see core), so that the benches that signoff
    runs side by side share the cores. Runs named in urgent may take the core kept for them.
    expected names the files that every run must leave, or maps a run name to its own.
    No wall-clock limit is set, because each deck bounds its own run by its simulated time.
    Returns a Run for each name, and raises RunError for the first run that failed.
    """
    if not decks:
        raise ValueError("no decks to run")
    for name in decks:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ValueError(f"run name {name!r} is not a plain folder name")
    if jobs is None:
        jobs = os.cpu_count() or 1
    if unknown := set(urgent) - set(decks):
        raise ValueError(f"urgent names unknown runs: {', '.join(sorted(unknown))}")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a positive integer, got {jobs!r}")
    if isinstance(expected, dict):
        unknown = set(expected) - set(decks)
        if unknown:
            raise ValueError(f"expected files given for unknown runs: {', '.join(sorted(unknown))}")
        wanted = {name: list(expected.get(name, ())) for name in decks}
    else:
        if isinstance(expected, str):
            raise ValueError("expected must be a list of file names, not one string")
        wanted = {name: list(expected) for name in decks}

    # write every deck and start-up file, clearing what an earlier run left
    folder = Path(folder)
    for name, text in decks.items():
        worker = folder / name
        worker.mkdir(parents=True, exist_ok=True)
        for stale in (LOG, CONSOLE, *wanted[name]):
            (worker / stale).unlink(missing_ok=True)
        (worker / DECK).write_text(text if text.endswith("\n") else text + "\n")
        _spiceinit(worker)

    stop = threading.Event()
    lock = threading.Lock()
    order, failures = itertools.count(1), []

    def fail(message):
        with lock:
            failures.append(message)
        stop.set()
        raise RunError(message)

    def run(name):
        if stop.is_set():
            return None
        worker = folder / name
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(worker.resolve()), OMP_NUM_THREADS="1")
        with core(name in urgent, pool, stop=stop) as number, open(worker / CONSOLE, "w") as console:
            with lock:
                print(f"ngspice {name}: started on core {number} ({next(order)} of {len(decks)})", flush=True)
            try:
                process = subprocess.Popen(["ngspice", "-b", DECK, "-o", LOG], cwd=worker, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT)
            except OSError as error:
                fail(f"run {name} could not start ngspice: {error}")

            # wait here rather than in Popen to get the child's own CPU time
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        print(f"ngspice {name}: ended, {seconds:.1f} s CPU", flush=True)

        problem = _check(name, worker, code, wanted[name])
        if problem:
            fail(problem)
        return Run(name, worker, seconds)

    # stop starting runs after the first failure, and let the running ones finish
    results = {}
    with ThreadPoolExecutor(max_workers=min(jobs, len(decks))) as executor:
        futures = {name: executor.submit(run, name) for name in decks}
        for name, future in futures.items():
            try:
                result = future.result()
            except RunError:
                continue
            if result is not None:
                results[name] = result
    if failures:
        skipped = len(decks) - len(results) - len(failures)
        others = f" ({len(failures) - 1} more failed, {skipped} not started)" if len(failures) > 1 or skipped else ""
        raise RunError(f"{failures[0]}{others}")
    return results
