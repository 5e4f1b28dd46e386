"""The libngspice session of one worker process, and fresh ngspice -b runs for the checks.

A session loads libngspice once through ctypes inside its own run folder, whose .spiceinit is the
kit's plus num_threads=1. Benches are sourced once and kept loaded; each point is a control script
of alterparam lines, reset, option temp and the analysis. libngspice returns success for runs that
failed, so every line ngspice prints is collected and searched for error text, and the analysis must
leave a new plot that reaches its stop time before any vector is read.
"""

import ctypes
import ctypes.util
import hashlib
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from oltherm.kit import kit_from_env

ERROR_TEXT = re.compile(
    r"\berror\b|singular matrix|gmin stepping failed|timestep too small|aborted|cannot recover|failed!",
    re.IGNORECASE,
)
TIMESTEP_TEXT = re.compile(r"timestep too small", re.IGNORECASE)
MEAS_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
TITLE_PREFIX = "oltherm bench "


class SpiceError(RuntimeError):
    """A point that ngspice did not finish cleanly; carries the deck path and what ngspice printed."""

    def __init__(self, message, deck=None, output=()):
        self.deck = deck
        self.output = list(output)
        where = f" (deck {deck})" if deck else ""
        tail = "\n".join(self.output[-12:])
        super().__init__(f"{message}{where}" + (f"\n{tail}" if tail else ""))

    @property
    def timestep_abort(self):
        return any(TIMESTEP_TEXT.search(line) for line in self.output)


class SessionDead(SpiceError):
    """ngspice asked to exit or can no longer be used; the worker must be replaced."""


# run folder set-up

def spiceinit_text(kit):
    return kit.spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def _expand(text, env):
    return re.sub(r"\$(\w+)", lambda m: env.get(m.group(1), m.group(0)), text)


def osdi_files(spiceinit, env):
    files = []
    for line in spiceinit.splitlines():
        match = re.match(r"^\s*osdi\s+'?([^'\s]+)'?", line)
        if match:
            files.append(Path(_expand(match.group(1), env)))
    return files


def source_path(spiceinit, env):
    dirs = []
    for line in spiceinit.splitlines():
        match = re.match(r"^\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
        if match:
            dirs += [Path(_expand(word, env)) for word in match.group(1).split() if word != "$sourcepath"]
    return dirs


def include_closure(text, folder, search):
    """Every file that .lib and .include lines reach from a deck, resolved as ngspice does."""
    found = []
    pending = [(text, Path(folder))]
    while pending:
        body, here = pending.pop()
        for line in body.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword in (".include", ".inc") and len(words) >= 2:
                name = words[1]
            elif keyword == ".lib" and len(words) >= 3:
                name = words[1]
            else:
                continue
            name = name.strip("'\"")
            candidates = [Path(name)] if os.path.isabs(name) else [here / name, Path(folder) / name]
            candidates += [] if os.path.isabs(name) else [d / name for d in search]
            path = next((c.resolve() for c in candidates if c.is_file()), None)
            if path is None:
                raise SpiceError(f"include {name!r} not found on the source path", output=[line])
            if path not in found:
                found.append(path)
                pending.append((path.read_text(errors="replace"), path.parent))
    return sorted(found)


def digest_files(paths):
    sha = hashlib.sha256()
    for path in paths:
        sha.update(str(path).encode() + b"\0")
        sha.update(Path(path).read_bytes())
    return sha.hexdigest()


# ctypes binding

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_Running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One libngspice instance; a process may hold only one."""

    _open = False

    def __init__(self, folder, kit=None):
        if Session._open:
            raise RuntimeError("libngspice is a singleton; one session a process")
        self.kit = kit or kit_from_env()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lines = []
        self.exited = None
        self.current = None
        self.keys = {}

        # run folder: the kit's .spiceinit plus one thread a run
        self.spiceinit = spiceinit_text(self.kit)
        (self.folder / ".spiceinit").write_text(self.spiceinit)
        os.environ.update(self.kit.env())
        os.chdir(self.folder)
        env = dict(os.environ)
        self.osdi = osdi_files(self.spiceinit, env)
        self.search = source_path(self.spiceinit, env)
        missing = [str(p) for p in self.osdi if not p.is_file()]
        if missing:
            raise SpiceError("OSDI files missing: " + ", ".join(missing))

        self._callbacks = (
            _SendChar(self._on_text),
            _SendStat(lambda *_: 0),
            _Exit(self._on_exit),
            _Running(lambda *_: 0),
        )
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(name)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        send_char, send_stat, on_exit, running = self._callbacks
        self.lib.ngSpice_Init(send_char, send_stat, on_exit, None, None, running, None)
        Session._open = True

        init_output = list(self.lines)
        if any(ERROR_TEXT.search(line) for line in init_output):
            raise SessionDead("ngspice start-up failed", output=init_output)
        self.version = self._version()
        self.base_key = self._base_key()

    # callbacks

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    # commands

    def command(self, text):
        """Run one ngspice command and return what it printed."""
        if self.exited is not None:
            raise SessionDead(f"ngspice has exited with status {self.exited}")
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if self.exited is not None or any("cannot recover" in line for line in output):
            raise SessionDead(f"ngspice died on {text!r}", output=output)
        if status != 0:
            raise SpiceError(f"ngspice returned {status} on {text!r}", output=output)
        return output

    def _version(self):
        output = self.command("version -f")
        for line in output:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(0)
        raise SessionDead("ngspice printed no version", output=output)

    def _base_key(self):
        sha = hashlib.sha256()
        sha.update(self.version.encode() + b"\0" + self.spiceinit.encode() + b"\0")
        sha.update(digest_files(self.osdi).encode())
        return sha.hexdigest()

    def bench_key(self, text):
        """Key of a bench: the session's part plus the whole include closure of the bench."""
        files = include_closure(text, self.folder, self.search)
        return hashlib.sha256((self.base_key + digest_files(files)).encode()).hexdigest()

    def load(self, name, text):
        """Make a bench the one loaded circuit, sourcing it unless it already is.

        ngspice keeps one internal deck for alterparam and reset: with three circuits loaded, reset
        on an older one re-created the last sourced bench in its place. So a session holds exactly
        one bench, and a switch removes it and sources the next.
        """
        text = f"{TITLE_PREFIX}{name}\n" + text.split("\n", 1)[1]
        if self.current is not None and self.current["name"] == name and self.current["text"] == text:
            return self.current
        while self.current is not None or self._circuits():
            self.command("remcirc")
            self.current = None
        path = self.folder / f"{name}.cir"
        path.write_text(text)
        output = self.command(f"source {path}")
        if any(ERROR_TEXT.search(line) for line in output):
            raise SpiceError("bench did not load", deck=path, output=output)
        if name not in self.keys or self.keys[name][0] != text:
            self.keys[name] = (text, self.bench_key(text))
        self.current = {"name": name, "path": path, "key": self.keys[name][1], "text": text}
        self._expect(name)
        return self.current

    def _circuits(self):
        """Titles of the loaded circuits, newest first."""
        titles = []
        for line in self.command("setcirc"):
            words = line.replace("Current", "").split(None, 1)
            if len(words) == 2 and words[0].isdigit():
                titles.append(words[1].strip().lower())
        return titles

    def _expect(self, name):
        titles = self._circuits()
        if titles != [f"{TITLE_PREFIX}{name}".lower()]:
            raise SpiceError(f"expected bench {name} alone, ngspice holds {titles}")

    def run(self, bench, script, stop, vectors=(), deck=None, scale="time"):
        """Run a point's control script on a loaded bench; return its meas values and vectors.

        The last line of the script must be the analysis, whose scale vector (time for a transient,
        v-sweep for a DC sweep of a voltage source) must reach stop. Raises SpiceError with the deck
        path on any error text, a missing or short plot, or a vector that is not there.
        """
        self.load(bench["name"], bench["text"])
        before = self.lib.ngSpice_CurPlot()
        output = []
        try:
            for line in script:
                output += self.command(line)
        except SessionDead as dead:
            raise SessionDead(str(dead).split("\n")[0], deck=deck, output=output + dead.output) from None
        except SpiceError as error:
            raise SpiceError(str(error).split("\n")[0], deck=deck, output=output + error.output) from None
        bad = [line for line in output if ERROR_TEXT.search(line)]
        if bad:
            raise SpiceError(f"ngspice reported: {bad[0].strip()}", deck=deck, output=output)
        self._expect(bench["name"])

        plot = self.lib.ngSpice_CurPlot()
        if plot == before or plot is None or plot.startswith(b"const"):
            raise SpiceError("the analysis made no new plot", deck=deck, output=output)
        axis = self.vector(scale)
        # a transient needs two time points; a DC sweep may be a single point
        least = 2 if scale == "time" else 1
        if axis is None or len(axis) < least or axis[-1] < stop * (1 - 1e-5):
            reached = "nothing" if axis is None or len(axis) == 0 else f"{axis[-1]:.4g}"
            raise SpiceError(f"the plot's {scale} stops at {reached}, short of {stop:.4g}", deck=deck, output=output)

        meas = {}
        for line in output:
            match = MEAS_LINE.match(line)
            if match:
                meas[match.group(1).lower()] = float(match.group(2))
        waves = {scale: axis}
        for name in vectors:
            data = self.vector(name)
            if data is None:
                raise SpiceError(f"vector {name} missing from the plot", deck=deck, output=output)
            waves[name] = data
        return meas, waves, output

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        vec = info.contents
        if not vec.v_realdata or vec.v_length <= 0:
            return None
        return np.ctypeslib.as_array(vec.v_realdata, shape=(vec.v_length,)).copy()

    def drop_plots(self):
        """Free finished plots so that a long job does not grow without bound."""
        self.command("destroy all")


# fresh batch runs

def batch_run(deck_text, folder, kit=None):
    """Run a whole deck in a fresh ngspice -b with the kit's .spiceinit and one thread.

    Returns the meas values it printed. Any error text, a failed measure or a non-zero exit raises.
    """
    kit = kit or kit_from_env()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, **kit.env(), OMP_NUM_THREADS="1")
    done = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True
    )
    output = (done.stdout + done.stderr).splitlines()
    (folder / "deck.out").write_text("\n".join(output) + "\n")
    bad = [line for line in output if ERROR_TEXT.search(line) or "failed" in line.lower()]
    if done.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise SpiceError(f"ngspice -b: {first}", deck=deck, output=output)
    meas = {}
    for line in output:
        match = MEAS_LINE.match(line)
        if match:
            meas[match.group(1).lower()] = float(match.group(2))
    return meas


def read_wrdata(path, names):
    """Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames set.

    The header must name exactly the scale and the vectors asked for, and every row must hold one
    finite number a column; anything else raises, so no garbled or cut file is read as data.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: wrdata file is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: wrdata file is empty")
    header = lines[0].split()
    if [h.lower() for h in header] != [n.lower() for n in names]:
        raise SpiceError(f"{path}: columns are {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path} line {number}: not a number: {line.strip()!r}") from None
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise SpiceError(f"{path} line {number}: expected {len(names)} finite numbers: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path}: wrdata file holds no row")
    columns = np.array(rows).T
    return {name: column for name, column in zip(names, columns)}
