"""Directed decks, in which every instance takes the threshold shifts given to it.

The kit draws each transistor's mismatch with one AGAUSS(0,1.0,1) in its threshold expression. A directed
model subset replaces that term of every kept subcircuit by the subcircuit parameter mm_z, and a directed
cell netlist hands each device the value z_<device> of its cell instance, so an instance line that gives
z_x0=0.5 z_x1=-1.2 takes exactly those standardized shifts. Every other word of the kit's text stays, so a
directed deck is its Monte Carlo deck with the draws replaced by given values.
"""

import re

PARAMETER = "mm_z"
TERM = re.compile(r"agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)


class DirectedError(ValueError):
    pass


def models_text(text):
    """A model subset's text with the mismatch draw of each subcircuit replaced by its parameter mm_z."""
    out, inside, found = [], None, {}
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower()
            found[inside] = 0
            out.append(f"{line} {PARAMETER}=0")
            continue
        if head == ".ends":
            inside = None
        elif inside and not line.lstrip().startswith("*"):
            line, count = TERM.subn(PARAMETER, line)
            found[inside] += count
        out.append(line)
    if not found:
        raise DirectedError("the model text holds no subcircuit")
    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        listed = ", ".join(f"{name} ({count})" for name, count in sorted(wrong.items()))
        raise DirectedError(f"each subcircuit must draw its mismatch once with AGAUSS(0,1.0,1), but {listed} "
                            "do not")
    return "\n".join(out) + "\n"


def parameter_of(device):
    return f"z_{device.lower()}"


def netlist_text(text, devices):
    """A cell subcircuit whose instance takes z_<device> of each named device and passes it on as mm_z."""
    wanted = [name.lower() for name in devices]
    lines = text.splitlines()
    header = next((k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"),
                  None)
    if header is None:
        raise DirectedError("the netlist text has no .subckt line")
    lines[header] += " " + " ".join(f"{parameter_of(name)}=0" for name in wanted)
    seen = set()
    k = header + 1
    while k < len(lines):
        words = lines[k].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() in wanted:
            last = k
            while last + 1 < len(lines) and lines[last + 1].startswith("+"):
                last += 1
            lines[last] += f" {PARAMETER}={{{parameter_of(words[0])}}}"
            seen.add(words[0].lower())
            k = last
        k += 1
    missing = [name for name in wanted if name not in seen]
    if missing:
        raise DirectedError(f"the netlist has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def instance_words(devices, row):
    """The parameters of one instance line: each device's standardized shift."""
    if len(devices) != len(row):
        raise DirectedError(f"{len(row)} shifts given for {len(devices)} devices")
    words = []
    for name, value in zip(devices, row):
        value = float(value)
        if value != value or abs(value) == float("inf"):
            raise DirectedError(f"the shift of {name} is not a number: {value}")
        words.append(f"{parameter_of(name)}={value:.10g}")
    return " ".join(words)
