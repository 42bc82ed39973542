"""Reader and writer for ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

from pathlib import Path

import numpy as np

# Only an ac plot holds complex vectors. ngspice writes one of them as two
# columns under the same name (real, then imaginary) and a real vector of the
# same plot as one column.
COMPLEX_SCALES = ("frequency",)


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def header_groups(names, path):
    """Split the header into (name, column count) after the scale."""
    scale = names[0]
    if is_number(scale):
        raise ValueError(f"{path}: no header line (write it with 'set wr_vecnames')")
    if scale in names[1:]:
        raise ValueError(f"{path}: scale '{scale}' appears twice (write it with 'set wr_singlescale')")

    groups = []
    for name in names[1:]:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])

    seen = set()
    for name, count in groups:
        if name in seen:
            raise ValueError(f"{path}: vector '{name}' written twice")
        seen.add(name)
        if count > 2:
            raise ValueError(f"{path}: vector '{name}' has {count} columns")
        if count == 2 and scale not in COMPLEX_SCALES:
            raise ValueError(f"{path}: vector '{name}' has two columns in a '{scale}' plot")
    return scale, groups


def parse_rows(lines, width, path):
    rows = []
    for number, line in enumerate(lines, start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, header has {width}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return np.array(rows)


def read_wrdata(path):
    """Return {name: array} with the scale under its own name and ac vectors complex."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: empty file or blank header")

    names = lines[0].split()
    scale, groups = header_groups(names, path)
    table = parse_rows(lines[1:], len(names), path)

    data = {scale: table[:, 0]}
    column = 1
    for name, count in groups:
        if count == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
        column += count
    return data


def vector(data, name, path=""):
    """Look up a vector by name, also when it was written as v(name)."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    where = f"{path}: " if path else ""
    raise ValueError(f"{where}no vector '{name}' (found {', '.join(data)})")


def write_wrdata(path, scale_name, scale, vectors):
    """Write a table laid out as ngspice wrdata does, complex vectors in two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
