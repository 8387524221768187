# ==============================================================================
# reuse.py                      results shared within one sign-off run
# ==============================================================================

"""Decks and training runs that one sign-off run would otherwise repeat.

The model bench, the lane and the half-drive lane at one corner run the same
block decks on the same netlist, and train the logic on the same analog side.
Their results are kept under build/signoff/NAME/shared, which every sign-off
run empties first, and a later run with identical inputs copies them. The key
covers the deck's lines and those of the files it includes, less comments
and the subcircuits that the deck does not reach, so a deck that uses a
patched or edited cell never matches. Outside build/signoff nothing is kept.
"""

import hashlib
import json
import os
import re
import shutil
import tempfile
import time
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)\s*$", re.I)
POLL_S  = 1.0


def shared_folder(workdir):
    """build/signoff/NAME/shared for a run folder below build/signoff/NAME, else None."""
    for folder in Path(workdir).resolve().parents:
        if folder.parent.name == "signoff" and folder.parent.parent.name == "build":
            return folder / "shared"
    return None


def _expanded(text, base, seen=frozenset()):
    """A deck's lines with each include in place, continuations joined, and no comments."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(match[2].strip("'\""))
            path = path if path.is_absolute() else base / path
            if not path.is_file():
                raise FileNotFoundError(f"the deck includes {path}, which does not exist")
            path = path.resolve()
            if path in seen:
                raise ValueError(f"{path} includes itself")
            lines += _expanded(path.read_text(errors="replace"), path.parent, seen | {path})
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def _instance_of(line):
    """The subcircuit that an x line instantiates, in lower case."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if words else ""


def _used_lines(lines):
    """Lines outside subcircuits, then each subcircuit that they reach, by name."""
    bodies = {}
    top = []
    current = None
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = [line]
        elif current is not None:
            bodies[current].append(line)
            if head == ".ends":
                current = None
        else:
            top.append(line)

    used = set()
    waiting = [_instance_of(line) for line in top if line[0] in "xX"]
    while waiting:
        name = waiting.pop()
        if name in used or name not in bodies:
            continue
        used.add(name)
        waiting += [_instance_of(line) for line in bodies[name][1:] if line[0] in "xX"]
    return top + [line for name in sorted(used) for line in bodies[name]]


def deck_key(deck_text, name, workdir):
    """Digest of a deck run under this name.

    It covers the deck's own lines and the included files' lines, except
    comments and the subcircuits that no instance of the deck reaches, so a
    netlist that differs only in a cell this deck does not use gives the
    same key.
    """
    lines = _used_lines(_expanded(deck_text, Path(workdir).resolve()))
    return hashlib.sha256("\n".join([name, *lines]).encode()).hexdigest()


def record_key(values, sources):
    """Digest of a JSON-able record and the text of the source files that act on it."""
    digest = hashlib.sha256(json.dumps(values, sort_keys=True).encode())
    for path in sorted(Path(item).resolve() for item in sources):
        digest.update(str(path.name).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def outputs(name, workdir):
    """Files of a deck's run: its log and every file it wrote under its own name."""
    return sorted(path for path in Path(workdir).glob(f"{name}.*")
                  if path.is_file() and path.suffix != ".sp")


def kept(folder, key):
    """The record of a kept run, or None."""
    path = folder / key / "record.json"
    return json.loads(path.read_text()) if path.is_file() else None


def fetch(folder, key, workdir):
    """Copies a kept run's files into the run folder; returns its record, or None."""
    record = kept(folder, key)
    if record is None:
        return None
    for path in (folder / key).iterdir():
        if path.name != "record.json":
            shutil.copyfile(path, Path(workdir) / path.name)
    return record


def _owner_alive(claim):
    try:
        text = claim.read_text().strip()
    except FileNotFoundError:
        return False
    if not text:
        return True              # the owner has not written its number yet
    try:
        os.kill(int(text), 0)
    except ProcessLookupError:
        return False
    except (PermissionError, ValueError):
        return True
    return True


def claim(folder, key):
    """Waits while another run makes this key; returns its record, or None once this run is to make it.

    A run that claims a key must call release() when it ends, kept or not.
    A claim whose process has ended is taken over.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.claim"
    while True:
        record = kept(folder, key)
        if record is not None:
            return record
        try:
            descriptor = os.open(path, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            if _owner_alive(path):
                time.sleep(POLL_S)
            else:
                path.unlink(missing_ok=True)
            continue
        with os.fdopen(descriptor, "w") as handle:
            handle.write(str(os.getpid()))
        record = kept(folder, key)
        if record is not None:
            release(folder, key)
        return record


def release(folder, key):
    (folder / f"{key}.claim").unlink(missing_ok=True)


def store(folder, key, files, record):
    """Keeps the files and a record; an entry that another run made first stands."""
    folder.mkdir(parents=True, exist_ok=True)
    if (folder / key).exists():
        return
    draft = Path(tempfile.mkdtemp(prefix="draft_", dir=folder))
    for path in files:
        shutil.copyfile(path, draft / Path(path).name)
    (draft / "record.json").write_text(json.dumps(record))
    try:
        os.rename(draft, folder / key)
    except OSError:
        shutil.rmtree(draft, ignore_errors=True)
