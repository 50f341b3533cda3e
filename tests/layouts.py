"""Small GDS layouts from text cases: one rectangle a line (layer datatype x1 y1 x2 y2, in um)."""

from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases"


def gds(name, folder):
    """Writes the case tests/cases/NAME.txt as folder/NAME.gds. 'cell NAME' starts a cell and
    'place NAME X Y' places one, so a cell that is placed is no top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for number, line in enumerate((CASES / f"{name}.txt").read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = layout.cell(words[1]) or layout.create_cell(words[1])
            continue
        if cell is None:
            cell = layout.create_cell("TOP")
        if words[0] == "place":
            child = layout.cell(words[1]) or layout.create_cell(words[1])
            offset = db.DVector(float(words[2]), float(words[3]))
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset)))
            continue
        if len(words) != 6:
            raise ValueError(f"{name}.txt line {number}: {line!r}")
        layer, datatype = int(words[0]), int(words[1])
        x1, y1, x2, y2 = (float(word) for word in words[2:])
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
