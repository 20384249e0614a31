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


def with_offsets(text, role, offset):
    """Subcircuit text with delvtrand=offset(device, fins) on every FinFET; a device given None keeps none."""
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
            value = offset(device, fins(match.group(2)))
            if value is not None:
                line = f"{match.group(1)}{match.group(2)} delvtrand={value:.6g}{match.group(3) or ''}"
        lines.append(line)
    return "\n".join(lines)


def with_threshold_offsets(text, seed, role, sigma_vt):
    """Subcircuit text with a delvtrand drawn for every FinFET, sigma_vt per fin."""
    return with_offsets(text, role, lambda device, count: sigma_vt / np.sqrt(count) * device_draw(seed, role, device))


def with_one_offset(text, role, device, volts):
    """Subcircuit text in which only the named device carries a threshold offset."""
    if device not in device_fins(text):
        raise ValueError(f"no device {device} in {role}")
    return with_offsets(text, role, lambda name, count: volts if name == device else None)


def device_fins(text):
    """{device: NFIN * NF * M} of every FinFET of a subcircuit, by lower-case name."""
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            device = match.group(1).split()[0].lower()
            if device in found:
                raise ValueError(f"device {device} appears twice")
            found[device] = fins(match.group(2))
    return found


def offset_variances(sensitivities, fin_counts, sigma_vt):
    """{device: (s * sigma_vt / sqrt(fins))^2}, the variance each device adds to a threshold.

    sensitivities and fin_counts share their keys; sensitivities are volts of
    threshold per volt of the device's threshold voltage.
    """
    if not sensitivities:
        raise ValueError("no sensitivities")
    if set(sensitivities) != set(fin_counts):
        raise ValueError("sensitivities and fin counts name different devices")
    if not (np.isfinite(sigma_vt) and sigma_vt > 0):
        raise ValueError(f"sigma_vt {sigma_vt!r} is not a positive number")
    variances = {}
    for device, sensitivity in sensitivities.items():
        count = fin_counts[device]
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError(f"{device}: {count!r} is not a fin count")
        if not np.isfinite(sensitivity):
            raise ValueError(f"{device}: sensitivity {sensitivity!r} is not a number")
        variances[device] = (sensitivity * sigma_vt) ** 2 / count
    return variances


def predicted_sigma(sensitivities, fin_counts, sigma_vt):
    """Threshold sigma from independent device offsets of sigma_vt / sqrt(fins) each."""
    return float(np.sqrt(sum(offset_variances(sensitivities, fin_counts, sigma_vt).values())))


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
