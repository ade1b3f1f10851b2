# ------------------------------------------------------------------------------
# spice.py    ngspice runs and raw file reading
# ------------------------------------------------------------------------------

import hashlib
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from contextlib import contextmanager
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"
SEED = 1
RUN_TIMEOUT = 1800


class SpiceError(RuntimeError):
    pass


def ngspice_version():
    path = shutil.which(NGSPICE)
    if path is None:
        raise SpiceError("ngspice not found on PATH")
    result = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, timeout=60)
    for line in (result.stdout + result.stderr).splitlines():
        if "ngspice-" in line:
            return line.strip()
    raise SpiceError("ngspice printed no version line")


def run_env():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


def run_deck(deck_text, folder, name="run"):
    """Run one deck in batch mode in its own folder and return its stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # decks append their plots, so raw files of an earlier run in this folder must go
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset rndseed={SEED}\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            [NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=RUN_TIMEOUT, env=run_env(),
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out on {deck}") from error
    log.write_text(result.stdout + "\n" + result.stderr)
    failure = check_output(result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        raise SpiceError(f"ngspice failed on {deck} ({failure or 'exit ' + str(result.returncode)}), see {log}")
    return result.stdout


FAILURE_PATTERNS = (
    r"^Error",
    r"\berror:",
    r"Fatal",
    r"doAnalyses: .*failed",
    r"Timestep too small",
    r"singular matrix",
    r"simulation\(s\) aborted",
    r"Unknown subckt",
    r"unknown model",
    r"could not find a valid modelname",
)


def check_output(text):
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1: text.find("\n", match.end())]
            return line.strip()
    return ""


def digest(*parts):
    hasher = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else str(part).encode()
        hasher.update(hashlib.sha256(data).digest())
    return hasher.hexdigest()


# ==============================================================================
# Raw files
# ==============================================================================

def read_raw(path):
    """Every plot of a binary ngspice raw file as a list of dicts."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        try:
            plot, position = read_plot(data, position, path)
        except (ValueError, IndexError, KeyError) as error:
            raise SpiceError(f"{path}: raw file is garbled ({error})") from error
        plots.append(plot)
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


def read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SpiceError(f"{path}: raw header cut short")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise SpiceError(f"{path}: variable line not understood")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            encoding = key
            break
        header[key] = value.strip()
    for key in ("no. variables", "no. points", "flags"):
        if key not in header:
            raise SpiceError(f"{path}: raw header has no {key}")
    count = int(header["no. variables"])
    points = int(header["no. points"])
    complex_data = "complex" in header["flags"].lower()
    width = 2 if complex_data else 1
    if encoding != "binary":
        raise SpiceError(f"{path}: raw file is in ascii, which navolt does not read")
    size = points * count * width * 8
    if len(data) - position < size:
        raise SpiceError(f"{path}: raw data cut short")
    block = np.frombuffer(data[position: position + size], dtype="<f8")
    position += size
    if complex_data:
        block = block.view("<c16")
    table = block.reshape(points, count)
    plot = {"name": header.get("plotname", ""), "vectors": dict(zip(names, table.T.copy()))}
    return plot, position


# ==============================================================================
# Worker pool
# ==============================================================================

@contextmanager
def worker_pool(workers, initializer=None, initargs=()):
    """A map, in order, over forked worker processes; one worker runs in this process.

    An executor stands in for multiprocessing.Pool, which waits for ever on a worker that
    died, so such a worker fails the map instead.
    """
    if workers == 1:
        if initializer:
            initializer(*initargs)
        yield lambda function, jobs: [function(job) for job in jobs]
        return

    def mapped(function, jobs):
        try:
            return list(pool.map(function, jobs))
        except BrokenProcessPool as error:
            raise SpiceError(f"an ngspice worker died ({error})") from error

    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(workers, mp_context=context, initializer=initializer, initargs=initargs) as pool:
        yield mapped


# run folder of this worker, set when a numbered pool starts it
NUMBERED = {}


def start_numbered(counter, runs):
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    NUMBERED["folder"] = Path(runs) / f"worker_{number:02d}"


@contextmanager
def numbered_pool(workers, runs):
    """A worker_pool whose workers each run ngspice in a numbered folder of their own under runs."""
    counter = multiprocessing.get_context("fork").Value("i", 0)
    with worker_pool(workers, start_numbered, (counter, runs)) as mapped:
        yield mapped


def worker_folder():
    return NUMBERED["folder"]
