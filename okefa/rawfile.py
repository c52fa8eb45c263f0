"""Reader for the binary raw files that ngspice writes."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return the vectors of the single plot in an ngspice binary raw file, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()

    marker = b"Binary:\n"
    end = data.find(marker)
    if end < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:end].decode("ascii", errors="replace").splitlines()
    body = data[end + len(marker):]

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line '{line}'")
            names.append(words[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks {error}") from None
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if points < 1:
        raise RawFileError(f"{path}: no points")

    kind = np.complex128 if "complex" in flags else np.float64
    expected = count * points * np.dtype(kind).itemsize
    if len(body) != expected:
        raise RawFileError(f"{path}: {len(body)} data bytes, {expected} expected (truncated or padded)")

    table = np.frombuffer(body, dtype="<c16" if kind is np.complex128 else "<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds nan or inf")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def write(path, vectors, complex_data=False, plotname="Transient Analysis"):
    """Write vectors (first one the scale) in ngspice's binary layout, for test cases."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=complex if complex_data else float) for name in names])
    lines = ["Title: okefa test case", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {columns.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if complex_data and index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(columns.astype("<c16" if complex_data else "<f8").tobytes())
