"""The part of the kit's model library that a cell's decks use.

Reading the whole `sky130.lib.spice` section took ngspice about 7 s of every
deck (measured alone on one core, with no instance in the deck), because it
parses every device of the kit. A cell needs only the subcircuits of its own
device models. The section asked for is read here with its `.include` and
`.lib` lines followed as ngspice follows them, every `.subckt` of another
device and every `.model` card outside a kept subcircuit is dropped, and the
rest is written out unchanged as one library with that single section. Every
parameter, option and kept subcircuit keeps its kit text, so a deck draws the
same threshold shifts and gives the same values as with the kit's file
(tests/test_models.py runs one deck both ways).
"""

import hashlib
import threading
from pathlib import Path

from . import directed as directedmod


class ModelError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model file {path}: {error}") from None


def _section(path, name):
    lines = _read(path)
    body, inside = [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and head == ".endl":
            return body
        if inside:
            body.append(line)
    raise ModelError(f"{path} has no section '{name}'")


def _expand(lines, folder, depth=0):
    if depth > 20:
        raise ModelError("model files include each other more than 20 deep")
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".include", ".inc") and len(words) >= 2:
            target = (folder / words[1].strip("\"'")).resolve()
            out += _expand(_read(target), target.parent, depth + 1)
        elif head == ".lib" and len(words) == 3:
            target = (folder / words[1].strip("\"'")).resolve()
            out += _expand(_section(target, words[2]), target.parent, depth + 1)
        else:
            out.append(line)
    return out


def _statements(lines):
    """Lines grouped into statements: a line and the '+' lines that continue it."""
    found = []
    for line in lines:
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def subset(library, section, devices):
    """Text of one library section holding only the subcircuits named in `devices` (lower case)."""
    keep = {name.lower() for name in devices}
    library = Path(library)
    flat = _expand(_section(library, section), library.parent)
    out = [f"* subcircuits {', '.join(sorted(keep))} of section {section} of {library},",
           "* written by oxsigma.models from the kit's text, with every other device left out",
           f".lib {section}"]
    skipping, inside, found = None, False, set()
    for statement in _statements(flat):
        words = statement[0].split()
        head = words[0].lower() if words else ""
        if skipping:
            if head == ".ends":
                skipping = None
            continue
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() not in keep:
                skipping = words[1] if len(words) > 1 else "?"
                continue
            inside = True
            found.add(words[1].lower())
        elif head == ".ends":
            inside = False
        elif head == ".model" and not inside:
            continue
        out += statement
    missing = sorted(keep - found)
    if missing:
        raise ModelError(f"section {section} of {library} defines no subcircuit {', '.join(missing)}")
    out.append(f".endl {section}")
    return "\n".join(out) + "\n"


class Store:
    """Subsets written once a run under one folder, named by their content."""

    def __init__(self, library, folder):
        self.library = Path(library)
        self.folder = Path(folder)
        self._known = {}
        self._lock = threading.Lock()

    def get(self, section, devices, directed=False):
        """(path, digest) of the subset of `section` for these device models; a directed subset takes each
        device's standardized shift as a parameter (oxsigma.directed)."""
        key = (section, tuple(sorted(d.lower() for d in devices)), directed)
        with self._lock:
            if key not in self._known:
                text = subset(self.library, section, key[1])
                if directed:
                    text = directedmod.models_text(text)
                digest = hashlib.sha256(text.encode()).hexdigest()
                path = self.folder / f"{section}{'-directed' if directed else ''}-{digest[:16]}.sp"
                if not path.is_file():
                    self.folder.mkdir(parents=True, exist_ok=True)
                    temporary = path.with_suffix(".tmp")
                    temporary.write_text(text)
                    temporary.replace(path)
                self._known[key] = (path, digest)
            return self._known[key]
