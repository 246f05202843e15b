import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .pdk import SPICEINIT, model_header

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^[ \t]*([A-Za-z_][\w.\[\]]*)[ \t]*=[ \t]*(\S*)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder=None, name="deck"):
    """Run one deck in batch in its own folder and return (stdout, folder).

    The deck must not load models itself; the caller puts model_header()
    in front. ngspice gets one thread through .spiceinit.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder or tempfile.mkdtemp(prefix="sfs-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        env=env,
        capture_output=True,
        text=True,
    )
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}):\n{_tail(text)}")
    for pattern in (r"^Error", r"^\s*Error:", r"could not find a valid modelname", r"singular matrix", r"timestep too small", r"simulation\(s\) aborted"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise SimulationError(f"ngspice reported '{match.group(0).strip()}' in {path}:\n{_tail(text)}")
    return text, folder


def _tail(text, lines=25):
    return "\n".join(text.splitlines()[-lines:])


def number(token):
    """The token as a float when it is one whole, finite number, else None."""
    if not re.fullmatch(NUMBER, token):
        return None
    value = float(token)
    return value if math.isfinite(value) else None


def values(text, names=None):
    """Lines of the form 'name = number' from ngspice output.

    A requested name must be printed with a whole, finite number, and with
    the same value each time it is printed. Other names that fail this are
    left out rather than refused.
    """
    printed = {}
    for match in PRINTED.finditer(text):
        printed.setdefault(match.group(1).lower(), []).append(match.group(2))
    wanted = {name.lower() for name in names or ()}
    found = {}
    for name, tokens in printed.items():
        numbers = [number(token) for token in tokens]
        if None in numbers:
            if name in wanted:
                raise SimulationError(f"{name} = {tokens[numbers.index(None)]!r} is not a finite number")
            continue
        if len(set(numbers)) > 1:
            if name in wanted:
                raise SimulationError(f"{name} printed {len(numbers)} times with different values: {', '.join(tokens)}")
            continue
        found[name] = numbers[0]
    missing = [name for name in names or () if name.lower() not in found]
    if missing:
        raise SimulationError(f"figures missing from the output: {', '.join(missing)}")
    return found


def deck(body, corner="tt", temp=27, title="sanfrontsizer deck", res="typical", cap="typical"):
    return f"{title}\n{model_header(corner, res, cap)}.temp {temp}\n.option temp={temp} tnom=27\n{body}\n.end\n"


def run_many(decks, folder, workers=None):
    """Run a list of (name, deck) in a pool, one folder and one thread each."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1

    def one(item):
        name, text = item
        return run(text, folder / name, name=name)[0]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, decks))
