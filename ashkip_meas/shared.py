"""Simulations that two benches of one sign-off run both read, made once by whichever asks first.

The dc and model_dc benches read the same transistor run of benches/dc.sp at each corner, and the
model and model_dc benches the same block runs. The folder lies beside the run folders of the
sign-off run (under its shared/), so it never outlives that run, and its name holds a digest of
every input, so a run with another netlist, corner, deck or control never reads it. SPICE comment
lines are left out of the digest: the header of a corner repeated at its own temperature differs
from the corner's only in its comment.
"""
import fcntl
import hashlib
import shutil
from pathlib import Path

from .wrdata import MeasurementError, run_dir

MADE_BY = "made_by"


def digest(files, texts):
    """Digest of the named files' contents (SPICE comment lines left out) and of the texts or bytes."""
    total = hashlib.sha256()
    for name in sorted(files):
        path = Path(files[name])
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file for the shared run")
        total.update(name.encode() + b"\0")
        data = path.read_bytes()
        if path.suffix in (".spice", ".sp"):
            data = b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))
        total.update(data + b"\0")
    for text in texts:
        total.update((text if isinstance(text, bytes) else text.encode()) + b"\0")
    return total.hexdigest()[:16]


def run_once(tag, files, texts, make):
    """Folder of the shared simulation tag, and the run folder of the bench that made it.

    files ({name: path}) are copied into the folder under their names, and make(folder) runs the
    simulation there, unless an earlier bench of the same sign-off run has done so with the same
    inputs. A lock keeps a second bench waiting while the first runs it. A failed make leaves no
    mark, so the next bench to ask runs it again.
    """
    here = Path(run_dir()).resolve()
    base = here.parents[2] / "shared"
    base.mkdir(exist_ok=True)
    folder = base / f"{tag}-{digest(files, texts)}"
    with open(base / f"{folder.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        mark = folder / MADE_BY
        if not mark.is_file():
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir()
            for name, path in files.items():
                shutil.copyfile(path, folder / name)
            make(folder)
            mark.write_text(f"{here}\n")
        return folder, mark.read_text().strip()
