#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
KIT = re.compile(r"sky130_fd_pr__\w+")
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, with their first line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def problems(text, name, own_cells):
    """Everything in one block file that a transistor-level block of this project must not contain."""
    found = []
    subckts = []
    for number, line in logical_lines(text):
        body, _, comment = line.partition(";")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{name}:{number}"
        if head == ".subckt":
            subckts.append(words[1])
        elif head == ".include":
            # a parent block such as the core includes its own children, and nothing else
            target = Path(words[1]).stem if len(words) == 2 else ""
            if target not in own_cells or Path(words[1]).name != f"{target}.sp":
                found.append(f"{where}: {' '.join(words)} includes no block of this project")
        elif head.startswith("."):
            if head != ".ends":
                found.append(f"{where}: control line {words[0]} in a block")
        elif head[0] == "x":
            model = words[-1] if "=" not in words[-1] else next(w for w in reversed(words) if "=" not in w)
            if not KIT.fullmatch(model) and model not in own_cells:
                found.append(f"{where}: {words[0]} instantiates {model}, which is neither a kit device nor a project block")
            if MOS.fullmatch(model):
                given = {w.split("=")[0].lower() for w in words if "=" in w}
                missing = [key for key in JUNCTIONS if key not in given]
                if missing:
                    found.append(f"{where}: {words[0]} has no {', '.join(missing)}")
        elif head[0] == "c":
            if "estimate" not in comment:
                found.append(f"{where}: {words[0]} is an ideal capacitor that is not marked as a wire-load estimate")
        elif head[0] == "r":
            if "sky130_fd_pr__res_generic_m1" not in words:
                found.append(f"{where}: {words[0]} is an ideal resistor")
        else:
            found.append(f"{where}: {words[0]} is an ideal element")
    if subckts != [Path(name).stem]:
        found.append(f"{name}: defines {subckts or 'no subcircuit'}, not exactly one named after the file")
    return found


def main(paths):
    own = {Path(p).stem for p in paths}
    found = []
    for path in paths:
        found += problems(Path(path).read_text(), Path(path).name, own)
    for line in found:
        print(line)
    return 1 if found or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
