# ----------------------------------------------------------------------------
# spice.py    ngspice runs, log checks and printed figures
# ----------------------------------------------------------------------------

import multiprocessing
import os
import pathlib
import re
import resource
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICEINIT = ROOT / ".spiceinit"
RUN_LIMIT = 600                   # seconds; a hung run fails rather than waits


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------- log checks ---

# A failed stepping or a transient operating point leaves a wrong DC point
# with exit status 0, so each of these lines fails the run.
FATAL = [
    ("failed stepping", re.compile(r"stepping failed", re.I)),
    ("transient operating point", re.compile(r"transient op started", re.I)),
    ("no convergence", re.compile(r"no convergence|non-convergence|iteration limit", re.I)),
    ("timestep too small", re.compile(r"timestep too small", re.I)),
    ("singular matrix", re.compile(r"singular", re.I)),
    ("error", re.compile(r"^\s*(?:\*\*\s*)?error\b|fatal error", re.I | re.M)),
    ("measure failed", re.compile(r"^\s*\S+\s*=\s*failed|measure\s+\S+\s+failed|"
                                  r"out of interval", re.I | re.M)),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*"
                    r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$")
BEGIN = "nelo_figures_begin"
END = "nelo_figures_end"


def check_log(text):
    for label, pattern in FATAL:
        match = pattern.search(text)
        if match:
            line = text[:match.start()].count("\n") + 1
            raise SpiceError(f"{label} (log line {line}: {match.group(0).strip()!r})")


def figures(text, names):
    """The values of the given names, printed between the two marks."""
    lines = text.splitlines()
    try:
        first = lines.index(BEGIN)
        last = lines.index(END, first)
    except ValueError:
        raise SpiceError("log does not hold the printed figures") from None
    found = {}
    for line in lines[first + 1:last]:
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            raise SpiceError(f"cannot read the figure line {line!r}")
        name = match.group(1).lower()
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return found


def print_block(names):
    """Control lines that print each figure between two marks."""
    return "\n".join([f"echo {BEGIN}"] + [f"print {name}" for name in names] + [f"echo {END}"])


# ------------------------------------------------------------------- run ---

def prepare(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise SpiceError(f"{SPICEINIT} is missing")
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    return folder


def environment():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(folder, deck, names=(), program="ngspice"):
    """Run one deck in its worker folder; return its figures, log and CPU time."""
    folder = prepare(folder)
    (folder / "deck.sp").write_text(deck)
    if shutil.which(program) is None:
        raise SpiceError(f"{program} is not installed")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment(),
                                capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice ran past {RUN_LIMIT} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    try:
        if result.returncode != 0:
            raise SpiceError(f"ngspice exit status {result.returncode}")
        check_log(log)
        values = figures(log, names) if names else {}
    except SpiceError as error:
        raise SpiceError(f"{folder / 'deck.sp'}: {error}") from None
    return values, log, seconds


# ---------------------------------------------------------- bench decks ---

def inline(path, seen=()):
    """Lines of a bench deck with every .include of the project read in."""
    path = pathlib.Path(path)
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {error.filename}") from None
    body = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match:
            body += inline(path.parent / match.group(1), (*seen, path))
        else:
            body.append(line)
    return body


def bench_deck(path, netlists, corner):
    """A signoff bench deck with models, cells, temperature and supply put in."""
    lines = inline(path)
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = [f".lib {corner.models} {corner.section}"]
    header += [f".include {pathlib.Path(netlist).resolve()}" for netlist in netlists]
    header += [f".temp {corner.temp:g}", f".param vdd = {corner.vdd:g}"]
    return "\n".join(lines[:1] + header + lines[1:] + [".end", ""])


# ------------------------------------------------------------------ pool ---

def worker_count():
    """Cores this process may run on, the default size of every pool."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def worker_folder(folder):
    """Run folder of the calling pool worker, worker0 outside a pool."""
    identity = multiprocessing.current_process()._identity
    return pathlib.Path(folder) / f"worker{identity[0] if identity else 0}"


def run_pool(run_job, jobs, workers, start, arguments, error):
    """Results of run_job by job, one simulation a worker.

    run_job returns (job, result, failure text or None), and the first
    failure stops the pool and is raised as the given error class.
    """
    results = {}
    if workers <= 1:
        start(*arguments)
        for job, result, failure in map(run_job, jobs):
            if failure:
                raise error(failure)
            results[job] = result
        return results
    with multiprocessing.Pool(workers, start, arguments) as pool:
        for job, result, failure in pool.imap_unordered(run_job, jobs):
            if failure:
                pool.terminate()
                raise error(failure)
            results[job] = result
    return results
