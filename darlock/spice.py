import os
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from darlock import kit, tools


class SpiceError(RuntimeError):
    pass


def prepare(folder):
    """A run folder with the kit's .spiceinit, its paths written out, and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's {source}: {error.strerror}") from None
    root = str(kit.pdk_root().parent)
    text = text.replace("$PDK_ROOT/$PDK", str(kit.pdk_root())).replace("$PDK_ROOT", root)
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def batch(deck, folder, name="deck", timeout_s=600, options=()):
    """Run deck in batch in its own prepared folder on one thread; returns what ngspice printed,
    which is also kept beside the deck. A printed error is an error."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = prepare(folder)
    (folder / f"{name}.cir").write_text(deck)
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    result = tools.run(["ngspice", "-b", *options, f"{name}.cir"], folder, env, timeout_s, SpiceError,
                       f"{folder}/{name}.cir")
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    for line in text.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise SpiceError(f"ngspice in {folder}: {line.strip()}")
    return text


def run(deck, folder, name="deck", timeout_s=600):
    """Run deck in batch and read the raw file it writes."""
    from spicelib import RawRead

    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = batch(deck, folder, name, timeout_s, ("-r", raw.name))
    if not raw.is_file() or raw.stat().st_size == 0:
        raise SpiceError(f"ngspice wrote no results in {folder}{tools.tail(text)}")
    try:
        return RawRead(str(raw), verbose=False)
    except Exception as error:  # spicelib raises its own types for a short or garbled file
        raise SpiceError(f"{raw}: not a raw file ngspice could have written ({error})") from None


def trace(raw, name):
    names = {trace_name.lower(): trace_name for trace_name in raw.get_trace_names()}
    if name.lower() not in names:
        raise SpiceError(f"the results hold no {name}")
    return raw.get_trace(names[name.lower()]).get_wave()


def parallel(job, work, jobs=None, progress=None):
    """job over each item of work in a pool of processes, results in order; progress is
    called once for each finished item."""
    results = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(job, work):
            results.append(result)
            if progress:
                progress()
    return results
