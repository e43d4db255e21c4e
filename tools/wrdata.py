"""Rows of numbers as ngspice's wrdata writes them."""


class MeasureError(Exception):
    pass


def read_rows(path, columns):
    """Rows of floats with one value per name in columns; a first line of words is a header."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    if number == 1:
                        continue
                    raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
                if len(values) != len(columns):
                    raise MeasureError(f"{path}:{number}: expected {', '.join(columns)}; found {len(values)} columns")
                rows.append(values)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    return rows
