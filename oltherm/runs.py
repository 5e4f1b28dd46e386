"""Worker pool, run folders and the result cache.

Each worker is a process with its own run folder under build/runs/ and one libngspice session for its
life. A job is one bench with a list of points, so a worker rarely sources a bench it has not seen.
The pool hands out concurrent.futures Futures. When a worker process dies, or its session can no
longer be used, the job it held fails and a fresh worker takes its place; nothing is defaulted.
"""

import json
import multiprocessing
import os
import sys
import threading
from collections import deque
from concurrent.futures import Future
from multiprocessing.connection import wait
from pathlib import Path

from oltherm.decks import render
from oltherm.kit import liberty_header
from oltherm import measure
from oltherm.files import make_folder
from oltherm.measure import (
    BENCH_OPTIONS,
    Point,
    control_script,
    deck_params,
    point_deck,
    point_entry_fault,
    point_key,
    rules_text,
    run_point,
    schedule,
    time_step,
)
from oltherm.spice import Session, SessionDead

# the bench text is rendered once with these values; every point sets its own with alterparam
NOMINAL = Point(vdd=1.2, temp=25.0, slew=0.1, load=0.01)


class JobFailed(RuntimeError):
    pass


class WorkerCrashed(JobFailed):
    pass


# worker side

_session = None
_folder = None


def worker_session():
    global _session
    if _session is None:
        _session = Session(_folder)
    return _session


def _worker_main(conn, folder):
    global _folder
    _folder = Path(folder)
    while True:
        message = conn.recv()
        if message is None:
            return
        fn, args = message
        try:
            conn.send(("ok", fn(*args)))
        except SessionDead as error:
            conn.send(("dead", type(error).__name__, str(error)))
            os._exit(3)
        except Exception as error:  # every failure goes back to the caller with its text
            conn.send(("error", type(error).__name__, str(error)))


# parent side

class Pool:
    """A process pool with one worker a core and one run folder a worker."""

    def __init__(self, workers, runs_dir):
        self.size = max(1, int(workers))
        self.runs_dir = make_folder(runs_dir)
        # numpy's BLAS in each worker would start a thread a core; ngspice itself is held by num_threads
        os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        self._context = multiprocessing.get_context("spawn")
        self._queue = deque()
        self._lock = threading.Lock()
        self._wake_read, self._wake_write = self._context.Pipe(duplex=False)
        self._workers = []
        self._serial = 0
        self._closing = False
        self.crashes = 0
        for _ in range(self.size):
            self._workers.append(self._start())
        self._thread = threading.Thread(target=self._dispatch, daemon=True)
        self._thread.start()

    def _start(self):
        self._serial += 1
        # the pool's pid keeps run folders apart when several oltherm commands share build/
        folder = self.runs_dir / f"pool{os.getpid()}-worker{self._serial}"
        parent, child = self._context.Pipe()
        process = self._context.Process(target=_worker_main, args=(child, str(folder)), daemon=True)
        process.start()
        child.close()
        return {"process": process, "conn": parent, "job": None, "folder": folder}

    def submit(self, fn, *args):
        future = Future()
        with self._lock:
            if self._closing:
                raise RuntimeError("pool is shut down")
            self._queue.append((future, fn, args))
        self._wake_write.send(None)
        return future

    def _dispatch(self):
        while True:
            with self._lock:
                for index, worker in enumerate(self._workers):
                    if worker["job"] is None and self._queue:
                        future, fn, args = self._queue.popleft()
                        if not future.set_running_or_notify_cancel():
                            continue
                        # A job that does not pickle, or a worker that died while idle, must fail
                        # its future here; an exception would end this thread and hang every job.
                        try:
                            worker["conn"].send((fn, args))
                        except Exception as error:
                            message = f"job not sent to the worker in {worker['folder']}: {error}"
                            future.set_exception(JobFailed(message))
                            if not worker["process"].is_alive():
                                self.crashes += 1
                                self._workers[index] = self._start()
                            continue
                        worker["job"] = future
                if self._closing and not self._queue and all(w["job"] is None for w in self._workers):
                    return
                busy = [w for w in self._workers if w["job"] is not None]

            handles = [self._wake_read] + [w["conn"] for w in busy] + [w["process"].sentinel for w in busy]
            ready = wait(handles)
            if self._wake_read in ready:
                while self._wake_read.poll():
                    self._wake_read.recv()

            for worker in busy:
                message = None
                if worker["conn"] in ready or worker["process"].sentinel in ready:
                    try:
                        if worker["conn"].poll():
                            message = worker["conn"].recv()
                    except (EOFError, OSError):
                        message = None
                    if message is None and worker["process"].is_alive():
                        continue
                    self._finish(worker, message)

    def _finish(self, worker, message):
        future = worker["job"]
        worker["job"] = None
        if message is not None and message[0] == "ok":
            future.set_result(message[1])
            return
        # the worker is replaced before the caller hears of the failure
        if message is None or message[0] == "dead":
            worker["process"].join(timeout=None)
            self.crashes += 1
            with self._lock:
                index = self._workers.index(worker)
                self._workers[index] = self._start()
        if message is None:
            future.set_exception(WorkerCrashed(f"worker in {worker['folder']} died during its job"))
        else:
            future.set_exception(JobFailed(f"{message[1]}: {message[2]}"))

    def shutdown(self):
        with self._lock:
            self._closing = True
        self._wake_write.send(None)
        self._thread.join()
        for worker in self._workers:
            try:
                worker["conn"].send(None)
            except OSError:
                pass
            worker["process"].join()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.shutdown()


# cache of measured values

def cache_path(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def cache_get(cache_dir, key, fault_of):
    """The entry of key, or None when there is none or it is damaged.

    fault_of names what is wrong with an entry against the shape its writer puts, or gives None. A
    damaged entry is moved to the damaged/ folder of the cache and named on stderr, so the point is
    measured again and the fresh result takes its place.
    """
    path = cache_path(cache_dir, key)
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
    except ValueError as error:
        fault = f"unreadable: {error}"
    else:
        fault = fault_of(entry)
    if fault is None:
        return entry

    aside = Path(cache_dir) / "damaged" / path.name
    aside.parent.mkdir(parents=True, exist_ok=True)
    try:
        os.replace(path, aside)
    except FileNotFoundError:
        # another pool on the same cache found it first and has moved it
        pass
    print(f"oltherm: damaged cache entry {path} ({fault}), moved to {aside}; measuring again", file=sys.stderr, flush=True)
    return None


def cache_put(cache_dir, key, result):
    path = cache_path(cache_dir, key)
    make_folder(path.parent)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(result, sort_keys=True))
    temporary.replace(path)


# jobs

def bench_text(bench, kit, header, netlist=None):
    return render(bench, kit, deck_params(bench, NOMINAL, header), options=BENCH_OPTIONS, netlist=netlist)


def point_rules(header):
    """The rules text of a table point's key: the header's numbers and the measurement's version."""
    return rules_text(header, {"measure": measure.RULES_VERSION})


def point_cache_key(bench, loaded, point, header, first_doublings=0):
    """Key of a point: the bench key (session, include closure), the rules and the deck of its first attempt."""
    params = deck_params(bench, point, header, first_doublings)
    _, stop = schedule(bench, point, header, first_doublings)
    script = control_script(params, point.temp, time_step(point, bench.drive), stop)
    return point_key(loaded["key"], point_deck(loaded["text"], script), point_rules(header))


def measure_points(bench, points, cache_dir, first_doublings=0, netlist=None):
    """Job: one bench, several points, each from the cache or from ngspice.

    netlist is the absolute path of an extracted netlist, or None for the kit's plain one. It reaches
    the cache key through the bench's include closure.
    """
    if not Path(cache_dir).is_absolute():
        raise ValueError(f"cache folder {cache_dir} must be absolute: workers run in their own folders")
    session = worker_session()
    header = liberty_header(session.kit.liberty)
    loaded = session.load(bench.name, bench_text(bench, session.kit, header, netlist))
    results = []
    for point in points:
        key = point_cache_key(bench, loaded, point, header, first_doublings)
        result = cache_get(cache_dir, key, lambda entry: point_entry_fault(entry, bench, point, header, first_doublings))
        if result is None:
            before = os.times()
            result = run_point(session, bench, loaded["text"], point, header, session.folder / "failed", first_doublings)
            cache_put(cache_dir, key, result)
            after = os.times()
            result["cpu_s"] = round(after.user + after.system - before.user - before.system, 3)
            result["cached"] = False
        else:
            result["cached"] = True
        results.append(result)
    return results


def run_script(name, text, script, stop, vectors=()):
    """Job: a control script on a bench given as text; its meas values and the named vectors."""
    session = worker_session()
    meas, waves, _ = session.run({"name": name, "text": text}, script, stop, vectors)
    session.drop_plots()
    return meas, waves


def worker_status():
    """Diagnostic job: the worker's pid, thread count, run folder and ngspice version."""
    session = worker_session()
    return {
        "pid": os.getpid(),
        "threads": len(os.listdir("/proc/self/task")),
        "folder": str(session.folder),
        "version": session.version,
    }
