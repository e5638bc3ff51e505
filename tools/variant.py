#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from crossings import LOGS, read_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tica.toml"
VARIANTS = Path("build/variants")
JOBS = 2
CRASH = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|not settled", re.M)


def copy_project(target):
    """The work tree as it stands, without build outputs and history."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(ROOT, target, ignore=lambda folder, names: [n for n in names if Path(folder) == ROOT and n in ("build", ".git", ".pytest_cache")])


def simulate(tree, bench, corners, out, extracted=False):
    """{corner: [(name, value)]} of one bench, or None for a corner whose run crashed or printed nothing."""
    # the schematics are used in both trees unless asked, because a patch of a drawn leaf would miss its extracted netlist
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", str(JOBS), "--out", str(out)]
    if not extracted:
        command.append("--schematic")
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    said = done.stdout.splitlines() + done.stderr.splitlines()
    figures = {}
    for corner in corners:
        folder = tree / out / "spec" / bench / corner
        found, broken = [], False
        for log in LOGS:
            if (folder / log).is_file():
                text = (folder / log).read_text(errors="replace")
                found += read_figures(text)
                broken = broken or bool(CRASH.search(text))
        # a corner that stopped is void on its own, so the other corners of an attempt still compare
        figures[corner] = found if found and not broken and not stopped(said, bench, corner) else None
    # signoff sim also exits 1 for a row that is only missed, such as psrr, so the logs decide
    if done.returncode != 0 and None in figures.values():
        print(done.stdout + done.stderr, file=sys.stderr)
    return figures


def stopped(lines, bench, corner):
    """Whether signoff said that this bench stopped with an error at this corner."""
    return any(line.startswith(f"{bench} {corner}:") and "error" in line for line in lines)


def values(figures, names):
    """(name, index, value) of every named figure, in the order printed."""
    return [(name, index, value) for name in names for index, value in enumerate(v for n, v in figures if n == name)]


def main(argv):
    parser = argparse.ArgumentParser(description="A bench on a patched copy of the project against the clean project.")
    parser.add_argument("patch", help="patch for patch -p1, or several with commas between them, applied in that order")
    parser.add_argument("bench")
    parser.add_argument("figures", help="figures to compare, with commas between them")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--extracted", action="store_true",
                        help="both trees on the drawn leaves; only for patches that leave the drawn circuits alone")
    args = parser.parse_args(argv)

    patches = [(ROOT / path).resolve() for path in args.patch.split(",")]
    name = "+".join(patch.stem for patch in patches)
    corners = args.corners.split(",")
    names = args.figures.split(",")
    suffix = ".extracted" if args.extracted else ""
    copy = ROOT / VARIANTS / f"{name}{suffix}"
    copy_project(copy)
    for path, patch in zip(args.patch.split(","), patches):
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        if applied.returncode != 0:
            print(f"error: {path} does not apply to the work tree\n{applied.stdout}{applied.stderr}", file=sys.stderr)
            return 1
    if args.extracted:
        leaves = [cell["name"] for cell in tomllib.loads((ROOT / "signoff/tica.toml").read_text()).get("cell", [])
                  if cell.get("layout")]
        missing = [leaf for leaf in leaves if not (ROOT / f"build/gds/{leaf}.gds").is_file()]
        if not leaves or missing:
            print(f"error: --extracted needs the GDS of {', '.join(missing) or 'the drawn leaves'} (make gds)",
                  file=sys.stderr)
            return 1
        (copy / "build/gds").mkdir(parents=True, exist_ok=True)
        for leaf in leaves:
            shutil.copy(ROOT / f"build/gds/{leaf}.gds", copy / f"build/gds/{leaf}.gds")

    clean = simulate(ROOT, args.bench, corners, VARIANTS / f"{name}{suffix}.clean", args.extracted)
    variant = simulate(copy, args.bench, corners, Path("build/signoff/variant"), args.extracted)

    failed = False
    print(f"{args.bench} at {', '.join(corners)}, clean against {name}")
    print(f"{'corner':<10} {'figure':<18} {'clean':>10} {'variant':>10} {'change':>10}")
    for corner in corners:
        if clean[corner] is None or variant[corner] is None:
            which = "clean" if clean[corner] is None else name
            print(f"error: the {which} run at {corner} crashed or printed nothing", file=sys.stderr)
            failed = True
            continue
        before = values(clean[corner], names)
        after = values(variant[corner], names)
        if not before or [key[:2] for key in before] != [key[:2] for key in after]:
            print(f"error: {corner} does not print the same {', '.join(names)} in both runs", file=sys.stderr)
            failed = True
            continue
        for (figure, index, old), (_, _, new) in zip(before, after):
            label = f"{figure}[{index + 1}]" if sum(f == figure for f, _, _ in before) > 1 else figure
            share = f" ({100 * (new - old) / abs(old):+.1f} %)" if old else ""
            print(f"{corner:<10} {label:<18} {old:>10.4g} {new:>10.4g} {new - old:>+10.3g}{share}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
