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


def with_threshold_offsets(text, rng, sigma_vt):
    """Subcircuit text with a delvtrand drawn for every FinFET, sigma_vt per fin."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            if "delvtrand" in match.group(2):
                raise ValueError(f"device already carries an offset: {line!r}")
            offset = rng.normal(0.0, sigma_vt / np.sqrt(fins(match.group(2))))
            line = f"{match.group(1)}{match.group(2)} delvtrand={offset:.6g}{match.group(3) or ''}"
        lines.append(line)
    return "\n".join(lines)
