"""Shared pieces of the deck generators in this folder."""

import os

BIT_LINES = "+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7"
PROGRAM_GATES = "+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7"


def fuse_row(program_gates=PROGRAM_GATES):
    """The fuse row on the bench's nets, with its PD gates on the given nets."""
    return ["Xarr FSOURCE RWL 0 0", BIT_LINES, program_gates + " hesfuse_array"]


def timing(path=None):
    """The datasheet timing parameters of hesfuse_timing.inc (or of the file given), in seconds."""
    units = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    values = {}
    path = path or os.path.join(os.path.dirname(os.path.abspath(__file__)), "hesfuse_timing.inc")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".param"]:
                name, value = words[1], words[3]
                scale = units.get(value[-1], 1.0)
                values[name] = float(value.rstrip("nup")) * scale
    return values


def write(name, lines):
    """Write a deck beside this file."""
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), name), "w") as handle:
        handle.write("\n".join(lines) + "\n")
