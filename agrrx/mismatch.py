import hashlib
import re

import numpy as np

DEVICE = re.compile(r"^(N\S+(?:\s+\S+){4}\s+[np]mos_lvt\b)(.*?)(\s*\$.*)?$")


def fins(parameters):
    """NFIN * NF * M of a device's parameter text."""
    values = {}
    for name in ("nfin", "nf", "m"):
        found = re.search(rf"\b{name}=(\d+)", parameters)
        values[name] = int(found.group(1)) if found else 1
    if not re.search(r"\bnfin=\d+", parameters):
        raise ValueError(f"device without nfin: {parameters.strip()!r}")
    return values["nfin"] * values["nf"] * values["m"]


def device_draw(seed, role, device):
    """A standard normal draw for one device, from a generator keyed by seed, block role and device name.

    The key goes through SHA-256, so a device keeps its draw when other
    devices or blocks are added, removed or reordered.
    """
    key = f"{seed}/{role}/{device}".encode()
    state = int.from_bytes(hashlib.sha256(key).digest()[:8], "little")
    return float(np.random.default_rng(state).standard_normal())


def with_threshold_offsets(text, seed, role, sigma_vt):
    """Subcircuit text with a delvtrand drawn for every FinFET, sigma_vt per fin."""
    lines = []
    names = set()
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            if "delvtrand" in match.group(2):
                raise ValueError(f"device already carries an offset: {line!r}")
            device = match.group(1).split()[0].lower()
            if device in names:
                raise ValueError(f"device {device} appears twice in {role}")
            names.add(device)
            offset = sigma_vt / np.sqrt(fins(match.group(2))) * device_draw(seed, role, device)
            line = f"{match.group(1)}{match.group(2)} delvtrand={offset:.6g}{match.group(3) or ''}"
        lines.append(line)
    return "\n".join(lines)


def subcircuit(netlist, name):
    """The text of one .subckt block of a netlist, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {name} in the netlist")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].lower().split()
        if words[:1] == [".subckt"]:
            raise ValueError(f"subcircuit {name} has no .ends before the next .subckt")
        if words[:1] == [".ends"]:
            if len(words) > 1 and words[1] != name.lower():
                raise ValueError(f"subcircuit {name} ends with {lines[end].strip()!r}")
            return "\n".join(lines[starts[0]:end + 1])
    raise ValueError(f"subcircuit {name} has no .ends")


def renamed(text, name):
    """A subcircuit's text under another name; its own .subckt and .ends lines change, nothing else."""
    lines = text.splitlines()
    head = lines[0].split()
    tail = lines[-1].split()
    if head[0].lower() != ".subckt" or tail[0].lower() != ".ends":
        raise ValueError("the text is not one subcircuit")
    lines[0] = " ".join([head[0], name] + head[2:])
    lines[-1] = f"{tail[0]} {name}"
    return "\n".join(lines)
