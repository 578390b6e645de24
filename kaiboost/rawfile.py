# ---------------------------------------------------------------------------
# rawfile.py   reader of ngspice binary transient files
# ---------------------------------------------------------------------------

import numpy as np


class RawFileError(ValueError):
    """A raw file that is cut short, garbled or not a real transient."""


def read(path):
    """Vectors of a real binary raw file, by lower-case name."""
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path} has no binary section")
    header = data[:marker].decode("latin-1").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").split():
        raise RawFileError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path} does not state its variables and points") from None
    if count != len(names) or count < 2:
        raise RawFileError(f"{path} lists {len(names)} variables but states {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != points * count * 8:
        raise RawFileError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
