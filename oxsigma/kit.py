"""Process kit and corner lookup.

The kit name and the corner name are the only two strings a user gives; every
path and every corner parameter is derived from them here, so that a wrong name
fails early with a message that lists the names we know.
"""

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path
    library: str

    @property
    def cell_dir(self):
        return self.pdk_root / "sky130A" / "libs.ref" / self.library

    @property
    def spice(self):
        return self.cell_dir / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.cell_dir / "lef" / f"{self.library}.lef"

    @property
    def models(self):
        return self.pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    def liberty(self, corner):
        return self.cell_dir / "lib" / f"{self.library}__{corner}.lib"

    def full_name(self, cell):
        prefix = f"{self.library}__"
        return cell if cell.startswith(prefix) else prefix + cell


KITS = {"sky130hd": "sky130_fd_sc_hd"}


def open_kit(name, pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this tool knows {', '.join(sorted(KITS))}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = Kit(name, root, KITS[name])
    for path in (kit.spice, kit.lef, kit.models):
        if not path.is_file():
            raise KitError(f"kit '{name}' is incomplete: {path} is missing")
    return kit


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool

    @property
    def mismatch_section(self):
        return f"{self.process}_mm"

    @property
    def grid_source(self):
        # corners the kit does not ship take their grids from the typical file
        return self.name if self.shipped else "tt_025C_1v80"


CORNERS = {
    c.name: c
    for c in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0, True),
        Corner("tt_100C_1v80", "tt", 1.80, 100.0, True),
        Corner("ss_n40C_1v60", "ss", 1.60, -40.0, True),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, True),
        Corner("tt_025C_0v90", "tt", 0.90, 25.0, False),
    )
}


def corner(name, kit=None):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': known corners are {', '.join(CORNERS)}")
    found = CORNERS[name]
    if kit is not None and not kit.liberty(found.grid_source).is_file():
        raise KitError(f"corner '{name}' needs {kit.liberty(found.grid_source)}, which is missing")
    return found


def cell_subckt(kit, cell):
    text = kit.spice.read_text()
    full = kit.full_name(cell)
    match = re.search(rf"^\.subckt {re.escape(full)} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise KitError(f"cell '{full}' has no subcircuit in {kit.spice}")
    return match.group(0) + "\n"


def cell_area(kit, cell):
    full = kit.full_name(cell)
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO {re.escape(full)}\n(.*?)^END {re.escape(full)}", text, re.S | re.M)
    if not match:
        raise KitError(f"cell '{full}' has no MACRO in {kit.lef}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"MACRO {full} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


_INCLUDE = re.compile(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)\"?", re.I | re.M)


def include_closure(path):
    """Every file that a deck line `.include` or `.lib` of this file reaches."""
    seen = []
    todo = [Path(path)]
    while todo:
        current = todo.pop()
        if current in seen:
            continue
        if not current.is_file():
            raise KitError(f"included file {current} is missing")
        seen.append(current)
        for name in _INCLUDE.findall(current.read_text(errors="replace")):
            target = Path(name)
            if not target.is_absolute():
                target = current.parent / target
            if target.suffix in (".spice", ".sp", ".lib", ".cir", ".mod") or target.is_file():
                todo.append(target)
    return sorted(seen)
