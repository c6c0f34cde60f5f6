"""A plain deck run on the signoff header with res_xhigh_po's body coefficient restored, for the
command benches that read back the tables the deck writes with wrdata."""
import os
from pathlib import Path

import numpy as np

import card_header
import card_resistor

ERRORS = (card_resistor.CardError, card_header.SimulationError, ValueError, OSError)


class TableError(ValueError):
    pass


def environment():
    """The header, the netlist and the run's folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise KeyError(f"{missing} is not set; signoff runs this bench") from None


def run(deck, netlist, name):
    """Run the deck on the restored header and the given netlist in the run's folder, and return
    what ngspice printed."""
    header, _, folder = environment()
    restored = card_resistor.restore_header(header, folder)
    body = card_header.without_header_parameters(card_header.inline(deck), restored)
    lines = [f"* {name} with the card's resistor coefficient", f".include {restored}", f".include {netlist}", *body[1:]]
    return card_header.run_ngspice(folder, lines, f"{name}_card")


def read_wrdata(path, count, columns=2, rows=1):
    """The sweep and count vectors from ngspice wrdata, which writes the sweep before each vector:
    (sweep, value) for real vectors, (sweep, real, imaginary) for complex ones (columns = 3)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table; the deck did not write it")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if table.shape[1] != columns * count or len(table) < rows:
        raise TableError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected at least {rows} of {columns * count}")
    if columns == 3:
        vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    else:
        vectors = [table[:, 2 * k + 1] for k in range(count)]
    return table[:, 0], vectors
