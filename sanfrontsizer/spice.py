import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .pdk import SPICEINIT, model_header

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def run(deck, folder=None, name="deck"):
    """Run one deck in batch in its own folder and return (stdout, folder).

    The deck must not load models itself; the caller puts model_header()
    in front. ngspice gets one thread through .spiceinit.
    """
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


def values(text, names=None):
    """Lines of the form 'name = number' from ngspice output."""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*({NUMBER})\b", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    if names:
        missing = [n for n in names if n.lower() not in found]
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
