"""ngspice runner and result cache."""

import concurrent.futures
import fcntl
import hashlib
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from zarc.raw import Plot, RawError, read_raw

DECKS = Path(__file__).parent / "decks"
RAW_NAME = "out.raw"
LOG_NAME = "ngspice.log"

# a run that has not ended after this many seconds is stopped as hung; the limits
# that shape a run are counts (itl1, itl2, itl4 and points per deck), not this
WATCHDOG_BASE_SECONDS = 300
WATCHDOG_SECONDS_PER_POINT = 60

REQUIRED_LINES = (
    (re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*1\b", re.IGNORECASE | re.MULTILINE), ".option seed=1"),
    (re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE), "set num_threads=1"),
    (re.compile(r"^\s*\.options?\b.*\bitl1\s*=", re.IGNORECASE | re.MULTILINE), ".option itl1"),
    (re.compile(r"^\s*\.options?\b.*\bitl4\s*=", re.IGNORECASE | re.MULTILINE), ".option itl4"),
)
MEASURE_LINE = re.compile(r"^\s*\.meas(ure)?\b", re.IGNORECASE | re.MULTILINE)
# a .lib line with one word opens a section; with two it reads a file
READ_LINE = re.compile(r'^[ \t]*\.(?:include|inc)[ \t]+"?([^"\s]+)"?|^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+', re.IGNORECASE | re.MULTILINE)
TABLE_FILE = re.compile(r'\bfile\s*=\s*"([^"]+)"', re.IGNORECASE)
# the last four are table2D's messages on a table file it cannot read, after which it
# holds its output and the run goes on
ERROR_LINE = re.compile(r"^.*\b(error|fatal|aborted|timestep too small|cannot open file|not enough data|too many numbers|not enough numbers)\b.*$", re.IGNORECASE | re.MULTILINE)
# the control lines that a deck without its analysis leaves out
ANALYSIS_LINE = re.compile(r"^\s*(tran|ac|dc|op|noise|tf|pz|sens|disto|pss|sp)\b.*$\n?", re.IGNORECASE | re.MULTILINE)
WRITE_LINE = re.compile(r"^\s*write\b.*$\n?", re.IGNORECASE | re.MULTILINE)
CONTROL_BLOCK = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class RunError(Exception):
    pass


@dataclass
class Deck:
    """An expanded deck; ${raw} stands for its raw file."""

    name: str
    text: str
    points: int = 1
    writes: int = 1


@dataclass
class Result:
    """A deck's plots; cpu_seconds is the CPU time of its ngspice process, where this call ran it."""

    deck: Deck
    key: str
    folder: Path
    plots: list[Plot] = field(default_factory=list)
    cached: bool = False
    cpu_seconds: float | None = None


def without_analysis(deck: Deck) -> Deck:
    """The same deck with the analysis and write commands of its control block removed.

    It still reads its models and parses its circuit, so its CPU time is what the
    deck costs before its analysis starts.
    """
    block = CONTROL_BLOCK.search(deck.text)
    if block is None or not ANALYSIS_LINE.search(block.group(0)):
        raise RunError(f"deck {deck.name} has no analysis in a control block to remove")
    control = WRITE_LINE.sub("", ANALYSIS_LINE.sub("", block.group(0)))

    # ngspice -b exits with 1 on a deck that runs no simulation, unless it quits first
    control = re.sub(r"^(\s*\.endc\b)", r"quit 0\n\1", control, flags=re.IGNORECASE | re.MULTILINE)
    return Deck(f"{deck.name}.without_analysis", deck.text[: block.start()] + control + deck.text[block.end() :], points=deck.points, writes=0)


def fill(template_name: str, **values) -> str:
    """Fill a deck template from src/zarc/decks; a missing value is an error."""
    path = DECKS / template_name
    try:
        return Template(path.read_text()).substitute(raw="${raw}", **values)
    except KeyError as missing:
        raise RunError(f"deck template {path.name} needs the value {missing}") from None


_version = None


def ngspice_version() -> str:
    """The version banner of the ngspice on PATH."""
    global _version
    if _version is None:
        if shutil.which("ngspice") is None:
            raise RunError("ngspice is not on PATH")
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        lines = [line.strip() for line in done.stdout.splitlines() if "ngspice" in line.lower()]
        if done.returncode != 0 or not lines:
            raise RunError(f"ngspice -v failed: {done.stdout}{done.stderr}")
        _version = lines[0]
    return _version


SETTLED_NANOSECONDS = 2_000_000_000
_file_digests: dict[tuple[str, int, int], tuple[str, list[Path], bool]] = {}


def _file_digest(path: Path) -> tuple[str, list[Path], bool]:
    """Digest of a file, the files it reads in turn, and whether it names a table file without a folder."""
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key in _file_digests:
        return _file_digests[key]
    data = path.read_bytes()
    text = data.decode("latin-1")
    bare = any(not Path(match.group(1)).is_absolute() for match in TABLE_FILE.finditer(text))
    digest = (hashlib.sha256(data).hexdigest(), _read_files(text, path.parent), bare)

    # a file written within the last clock tick can be written again without a new
    # mtime on file systems with coarse timestamps, so its digest is kept only once settled
    if time.time_ns() - stat.st_mtime_ns > SETTLED_NANOSECONDS:
        _file_digests[key] = digest
    return digest


def _read_names(text: str) -> list[str]:
    """Names of the files that a deck or model file reads: includes, libraries and table files."""
    names = [match.group(1) or match.group(2) for match in READ_LINE.finditer(text)]
    return names + [match.group(1) for match in TABLE_FILE.finditer(text)]


def _read_files(text: str, base: Path) -> list[Path]:
    """Paths of the files that a deck or model file reads, relative names taken from base."""
    return [Path(name) if Path(name).is_absolute() else base / name for name in _read_names(text)]


def deck_files(text: str, base: Path) -> list[Path]:
    """Every file that a deck reads, followed through nested includes."""
    seen: dict[Path, None] = {}
    pending = _read_files(text, base)

    # a deck runs in its own folder, so a relative name would not be the file hashed here
    relative = [str(path) for path, name in zip(pending, _read_names(text)) if not Path(name).is_absolute()]
    if relative:
        raise RunError(f"deck reads {relative[0]} by a relative name; decks name the files they read by absolute path")
    while pending:
        path = pending.pop()
        resolved = path.resolve()
        if resolved in seen:
            continue
        if not resolved.is_file():
            raise RunError(f"deck reads {path}, which does not exist")
        seen[resolved] = None
        pending.extend(_file_digest(resolved)[1])
    return sorted(seen)


def table_folder(text: str, base: Path | None = None) -> Path | None:
    """The folder of the files that a deck includes and that name their table files without a folder, or None.

    ngspice looks for such a table file in the folder of the deck it runs, then in
    NGSPICE_INPUT_DIR, then in its working folder. A deck runs in a folder of its
    own, so the runner sets NGSPICE_INPUT_DIR to this folder, where the deck's key
    found the table beside the file that names it. There is one such variable, so
    the files must share one folder.
    """
    folders = sorted({path.parent for path in deck_files(text, base or Path.cwd()) if _file_digest(path)[2]})
    if len(folders) > 1:
        raise RunError(f"deck includes files in {folders[0]} and in {folders[1]} that name table files without a folder; ngspice finds them in one folder only")
    return folders[0] if folders else None


def deck_key(deck: Deck, base: Path | None = None, build: Path | None = None) -> str:
    """Hash of the expanded deck, every file it reads and the ngspice version.

    Paths inside the build folder are hashed relative to it, so a copy of the project
    with its build, such as one that signoff plants a fault in, finds its cache.
    """
    base = base or Path.cwd()

    def portable(text: str) -> str:
        return text.replace(str(build), "${build}") if build is not None else text

    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(portable(deck.text).encode())
    for path in deck_files(deck.text, base):
        digest.update(portable(str(path)).encode())
        digest.update(_file_digest(path)[0].encode())
    return digest.hexdigest()[:24]


def check_deck(deck: Deck) -> None:
    """Refuse a deck that breaks the runner's rules."""
    if MEASURE_LINE.search(deck.text):
        raise RunError(f"deck {deck.name} has a .meas line; ngspice 45 skips .meas under -b with a raw file, so measure in measure.py")
    for pattern, what in REQUIRED_LINES:
        if not pattern.search(deck.text):
            raise RunError(f"deck {deck.name} lacks '{what}'")
    if deck.writes and "${raw}" not in deck.text:
        raise RunError(f"deck {deck.name} writes no raw file")


@dataclass(frozen=True)
class Timed:
    """A finished command's exit code, the CPU time charged to it, and whether the watchdog stopped it."""

    code: int
    cpu_seconds: float
    stopped: bool


def run_timed(command: list[str], folder: Path, log: Path, seconds: float, environment: dict[str, str]) -> Timed:
    """Run a command with its output in log, and take its user and system time from the operating system.

    ngspice's own analysis time is elapsed time, which doubles when another process
    shares the core, so the time comes from the rusage of the reaped process.
    """
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    # wait for the process, or stop it at the watchdog's limit
    watchdog = threading.Timer(seconds, stop)
    watchdog.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        watchdog.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return Timed(process.returncode, usage.ru_utime + usage.ru_stime, stopped.is_set())


def _execute(text: str, folder: str, seconds: float, environment: dict[str, str]) -> tuple[int, str, float]:
    """Run one ngspice in its own folder with the caller's environment; returns its exit code, a note and its CPU time."""
    folder_path = Path(folder)
    if folder_path.exists():
        shutil.rmtree(folder_path)
    folder_path.mkdir(parents=True)
    (folder_path / "deck.sp").write_text(text.replace("${raw}", RAW_NAME))
    log = folder_path / LOG_NAME
    done = run_timed(["ngspice", "-b", "deck.sp"], folder_path, log, seconds, environment)
    if done.stopped:
        with open(log, "a") as output:
            output.write(f"\nwatchdog: stopped after {seconds:.0f} s\n")
        return -1, "watchdog", done.cpu_seconds
    return done.code, "", done.cpu_seconds


def release(handle) -> None:
    """Let go of a deck's lock; a fresh run holds none."""
    if handle is not None:
        handle.close()


class Runner:
    """Runs decks through ngspice, each in its own folder, and caches results by deck hash."""

    def __init__(self, build: Path | str = "build", jobs: int | None = None, executor: concurrent.futures.Executor | None = None, progress=None):
        self.build = Path(build).resolve()
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.locks = self.build / "locks"
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.executor = executor
        self.progress = progress or (lambda message: print(message, file=sys.stderr, flush=True))
        self.ran = 0

    def _validate(self, deck: Deck, folder: Path, code: int, note: str) -> list[Plot]:
        log_path = folder / LOG_NAME
        where = f"deck {deck.name} (log {log_path})"
        if note == "watchdog":
            raise RunError(f"{where}: stopped by the watchdog")
        log = log_path.read_text() if log_path.is_file() else ""
        if code != 0:
            raise RunError(f"{where}: ngspice exited with {code}")
        error = ERROR_LINE.search(log)
        if error:
            raise RunError(f"{where}: {error.group(0).strip()}")
        if not deck.writes:
            return []
        try:
            plots = read_raw(folder / RAW_NAME)
        except (RawError, OSError) as failure:
            raise RunError(f"{where}: {failure}") from None
        if len(plots) != deck.writes:
            raise RunError(f"{where}: {len(plots)} plots written where {deck.writes} were expected")
        for plot in plots:
            for trace, values in plot.data.items():
                if not np.all(np.isfinite(values)):
                    raise RunError(f"{where}: trace {trace} of plot {plot.title} holds NaN or infinity")
        return plots

    def run_many(self, decks: list[Deck], fresh: bool = False) -> list[Result]:
        """Run decks, from the cache where their hash is known; any failure raises.

        A fresh call runs every deck itself, neither from the cache nor from another
        process's run, and keeps its results out of the cache, so each result has
        the CPU time of its own ngspice process.
        """
        keys, tables = [], []
        for deck in decks:
            check_deck(deck)
            keys.append(deck_key(deck, build=self.build))
            tables.append(table_folder(deck.text))

        results: list[Result | None] = [None] * len(decks)
        to_run = []

        # a deck given twice runs once
        first_position: dict[str, int] = {}
        repeats = []
        for position, (deck, key) in enumerate(zip(decks, keys)):
            folder = self.cache / key
            if not fresh and (folder / "done").is_file():
                try:
                    plots = read_raw(folder / RAW_NAME)
                except (RawError, OSError) as failure:
                    raise RunError(f"deck {deck.name}: cached result {folder} cannot be read ({failure}); remove that folder to run it again") from None
                results[position] = Result(deck, key, folder, plots, cached=True)
            elif key in first_position:
                repeats.append(position)
            else:
                first_position[key] = position
                to_run.append(position)
        if decks:
            kind = "fresh decks, none from the cache" if fresh else f"decks, {len(decks) - len(to_run)} from the cache"
            self.progress(f"runner: {len(decks)} {kind}, {len(to_run)} to run")

        # Another process that runs the same deck holds its lock, as signoff's benches
        # do when they start together; its decks are taken from the cache once it ends.
        # A fresh run takes no lock, since it neither reads nor writes the cache.
        self.locks.mkdir(parents=True, exist_ok=True)
        held, waiting = {}, []
        for position in to_run:
            if fresh:
                held[position] = None
                continue
            handle = open(self.locks / f"{keys[position]}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                waiting.append((position, handle))
                continue
            held[position] = handle

        # Workers forked from this process would inherit the open lock files and hold
        # every lock until the batch ends, so they start from a fork server instead.
        executor = self.executor or concurrent.futures.ProcessPoolExecutor(max_workers=self.jobs, mp_context=multiprocessing.get_context("forkserver"))
        try:
            failures = self._run_held(decks, keys, tables, results, held, executor, fresh)

            # wait for the other process, then run what it left
            later = {}
            for position, handle in waiting:
                fcntl.flock(handle, fcntl.LOCK_EX)
                done = self.cache / keys[position] / "done"
                if done.is_file():
                    try:
                        plots = read_raw(done.parent / RAW_NAME)
                    except (RawError, OSError) as failure:
                        raise RunError(f"deck {decks[position].name}: another process's result {done.parent} cannot be read ({failure}); remove that folder to run it again") from None
                    results[position] = Result(decks[position], keys[position], done.parent, plots, cached=True)
                    handle.close()
                else:
                    later[position] = handle
            if waiting:
                self.progress(f"runner: {len(waiting) - len(later)} decks from another process's runs, {len(later)} left to run")
            failures += self._run_held(decks, keys, tables, results, later, executor, fresh)
            if failures:
                raise RunError("; ".join(failures))
            for position in repeats:
                first = results[first_position[keys[position]]]
                results[position] = Result(decks[position], first.key, first.folder, first.plots, cached=first.cached, cpu_seconds=first.cpu_seconds)
        finally:
            for _, handle in waiting:
                handle.close()
            if self.executor is None:
                executor.shutdown()
        return results  # type: ignore[return-value]

    def _run_held(self, decks: list[Deck], keys: list[str], tables: list[Path | None], results: list, held: dict, executor, fresh: bool = False) -> list[str]:
        """Run the decks whose locks this process holds, releasing each lock once its result is cached; returns the failures.

        Decks of the most points start first, so that a long deck does not start
        last and keep one worker busy while the others wait. A fresh run stays in a
        folder of this process's own and is not cached.
        """
        # a worker of a fork server holds the environment of its start, so each run takes this one
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        environment.pop("NGSPICE_INPUT_DIR", None)
        folders = {position: self.runs / "fresh" / f"{keys[position]}.{os.getpid()}" if fresh else self.runs / keys[position] for position in held}
        futures = {}
        for position in sorted(held, key=lambda position: -decks[position].points):
            deck = decks[position]
            seconds = WATCHDOG_BASE_SECONDS + WATCHDOG_SECONDS_PER_POINT * deck.points
            own = environment if tables[position] is None else dict(environment, NGSPICE_INPUT_DIR=str(tables[position]))
            futures[executor.submit(_execute, deck.text, str(folders[position]), seconds, own)] = position
        failures = []
        try:
            for done_count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                position = futures[future]
                deck, key, folder = decks[position], keys[position], folders[position]
                try:
                    code, note, cpu_seconds = future.result()
                    plots = self._validate(deck, folder, code, note)
                except RunError as failure:
                    failures.append(str(failure))
                    release(held[position])
                    continue
                if fresh:
                    results[position] = Result(deck, key, folder, plots, cpu_seconds=cpu_seconds)
                else:
                    cached = self.cache / key
                    if cached.exists():
                        shutil.rmtree(cached)
                    shutil.move(str(folder), str(cached))
                    (cached / "done").write_text(deck.name + "\n")
                    release(held[position])
                    results[position] = Result(deck, key, cached, plots, cpu_seconds=cpu_seconds)
                self.ran += 1
                self.progress(f"runner: {done_count}/{len(futures)} done ({deck.name})")
        finally:
            for handle in held.values():
                release(handle)
        return failures

    def run(self, deck: Deck) -> Result:
        return self.run_many([deck])[0]
