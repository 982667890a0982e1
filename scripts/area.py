"""Capacitor and gate area of the channel, counted from the cell netlists through the hierarchy."""

import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def read_cells(folder):
    cells = {}
    for path in sorted(folder.glob("*.sp")):
        name = None
        for line in path.read_text().split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                cells[name].append(line.split("$")[0].split())
    return cells


def number(text):
    return float(re.sub(r"[a-zA-Z]+$", "", text))


def area(cells, top, counts):
    for words in cells[top]:
        sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = [word for word in words if "=" not in word][-1]
        if model == "sky130_fd_pr__cap_mim_m3_1":
            counts["mim_um2"] += number(sizes["w"]) * number(sizes["l"])
        elif model.startswith("sky130_fd_pr__"):
            counts["gate_um2"] += number(sizes["w"]) * number(sizes["l"])
            counts["devices"] += 1
        elif model in cells:
            area(cells, model, counts)
        else:
            raise SystemExit(f"unknown subcircuit {model} in {top}")
    return counts


def main(argv):
    top = argv[1] if len(argv) > 1 else "kethold"
    counts = area(read_cells(CELLS), top, {"mim_um2": 0.0, "gate_um2": 0.0, "devices": 0})
    for name, value in counts.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
