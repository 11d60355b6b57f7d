import contextlib
import fcntl
import hashlib
import os
import shutil
import sys

# Block runs that two benches of one corner would make from the same inputs are made once.
# The model bench and the lane benches at wire=1 fit the same corner from the same decks, and
# the key covers every input of a block run, so a planted fault or another corner makes its own.
SOURCES = ("benches", "circuits", "channel", "measure")
SETTINGS = ("REUMON_CHANNEL",)


def netlist_text(path):
    # signoff heads each bench's netlist with a comment naming the bench
    with open(path) as handle:
        return "".join(line for line in handle if not line.startswith("*"))


def source_text(root):
    digest = hashlib.sha256()
    for top in SOURCES:
        for folder, names, files in sorted(os.walk(os.path.join(root, top))):
            names[:] = sorted(name for name in names if name != "__pycache__")
            for name in sorted(files):
                if name.endswith((".py", ".sp", ".inc", ".spice")):
                    path = os.path.join(folder, name)
                    digest.update(os.path.relpath(path, root).encode())
                    with open(path, "rb") as handle:
                        digest.update(handle.read())
    return digest.hexdigest()


def run_key(root, name, header, netlist, settings):
    digest = hashlib.sha256()
    parts = [name, netlist_text(header), netlist_text(netlist), source_text(root)]
    parts += [f"{key}={settings[key]!r}" for key in sorted(settings)]
    parts += [f"{key}={os.environ.get(key, '')}" for key in SETTINGS]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


@contextlib.contextmanager
def shared_run(store, key, folder):
    # Yields True when a finished run was copied into folder. Otherwise the caller runs into
    # folder, and the folder is kept for the next bench only when the block ends without error.
    os.makedirs(store, exist_ok=True)
    kept = os.path.join(store, key)
    with open(os.path.join(store, f"{key}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(os.path.join(kept, ".origin")):
            with open(os.path.join(kept, ".origin")) as handle:
                origin = handle.read().strip()
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(kept, folder, ignore=shutil.ignore_patterns(".origin"))
            print(f"block run {os.path.basename(folder)} taken from {origin}", file=sys.stderr)
            yield True
            return
        yield False
        partial = f"{kept}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        shutil.copytree(folder, partial)
        with open(os.path.join(partial, ".origin"), "w") as handle:
            handle.write(f"{folder}\n")
        shutil.rmtree(kept, ignore_errors=True)
        os.rename(partial, kept)
