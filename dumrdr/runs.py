# ---------------------------------------------------------------------------
# runs.py    ngspice runs side by side, for the benches that split one deck
# ---------------------------------------------------------------------------
# A command bench that runs a deck as several shorter runs (dumrdr/adcbench.py,
# dumrdr/dacbench.py) starts them here, one ngspice process each. Any failed
# run or measure stops the others at once and raises RunError, so that the
# command exits non-zero. ngspice reads its start-up file from
# SPICE_USERINIT_DIR, which signoff sets for a command bench.

import concurrent.futures
import subprocess
import threading
import time

from .characterise import FAILURES


class RunError(RuntimeError):
    pass


_RUNNING  = set()
_LOCK     = threading.Lock()
_STOPPING = threading.Event()


def set_line(text, start, value, where):
    """The deck's text with its one line 'start = ...' set to value."""
    lines = text.split("\n")
    found = [number for number, line in enumerate(lines) if line.split("=")[0].split() == start.split()]
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} lines '{start} = ...', not one")
    lines[found[0]] = f"{start} = {value}"
    return "\n".join(lines)


def simulate(folder, text, links=None):
    """Run a deck's text in its folder, with links {name: target} beside it; return its seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        if path.is_file() or path.is_symlink():
            path.unlink()
    for name, target in (links or {}).items():
        (folder / name).symlink_to(target)
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        with _LOCK:
            if _STOPPING.is_set():
                raise RunError(f"not started in {folder}, as another run failed")
            # Without stdbuf a message on stderr can land in the middle of a printed number.
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _RUNNING.add(process)
        try:
            process.wait()
        finally:
            with _LOCK:
                _RUNNING.discard(process)
    seconds = time.monotonic() - started
    if _STOPPING.is_set():
        raise RunError(f"stopped in {folder}, as another run failed")
    log = (folder / "run.log").read_text(errors="replace")
    failure = FAILURES.search(log)
    if process.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit code {process.returncode}"
        raise RunError(f"ngspice failed ({cause}); see {folder}/run.log")
    if "Simulation executed from .control section" not in log:
        raise RunError(f"ngspice stopped before the end of its control section; see {folder}/run.log")
    return seconds


def side_by_side(jobs, workers):
    """Results of jobs [(function, arguments)], at most workers at once, in order.

    The first job to fail stops every ngspice run and its error is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        finished, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [future.exception() for future in futures if future in finished and future.exception()]
        if failed:
            with _LOCK:
                _STOPPING.set()
                for process in _RUNNING:
                    process.terminate()
            pool.shutdown(cancel_futures=True)
            raise failed[0]
        return [future.result() for future in futures]
