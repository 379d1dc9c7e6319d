# ----------------------------------------------------------------------------
# study_csv.py    columns of a committed study CSV
# ----------------------------------------------------------------------------

from pathlib import Path

from scarpad import ScarpadError


def read_columns(path, columns, what):
    """Columns by name, after the generator line; the first column must
    rise from row to row."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"{what} CSV {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise ScarpadError(f"{path}: header is not {','.join(columns)}")
    found = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise ScarpadError(f"{path}: row {number} has {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            try:
                found[name].append(float(field))
            except ValueError:
                raise ScarpadError(f"{path}: row {number}: '{field}' is not a number") from None
    first = found[columns[0]]
    if len(first) < 2:
        raise ScarpadError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(first, first[1:])):
        raise ScarpadError(f"{path}: {columns[0]} does not rise from row to row")
    return found
