#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/tica.toml"
OUT = "build/crossings"
BENCHES = [
    "op", "levels", "ac", "psrr", "noise", "stability", "startup", "linearity", "overload", "overload_hard", "func",
    "ac_ambient", "func_ambient", "ambient_step", "burst",
]
MAX_JOBS = 6
LOGS = ("run.log", "post.log")

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", re.IGNORECASE)


class CrossingError(Exception):
    pass


@dataclass
class Limit:
    row: str
    figure: str
    min: float | None = None
    max: float | None = None

    def holds(self, value):
        if math.isnan(value):
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def words(self):
        bounds = []
        if self.min is not None:
            bounds.append(f"at least {self.min:g}")
        if self.max is not None:
            bounds.append(f"at most {self.max:g}")
        return ", ".join(bounds)


@dataclass
class Run:
    corner: str
    bench: str
    returncode: int
    figures: list = field(default_factory=list)
    message: str = ""


def read_figures(text):
    """Every (name, value) printed as 'name = number', in the order printed."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.append((match.group(1), float(match.group(2))))
    return figures


def read_config(path, root=ROOT):
    """A configuration with the [[spec]] rows of its includes added, whose paths start at the project's root."""
    config = tomllib.loads(Path(path).read_text())
    includes = config.get("include", [])
    rows = list(config.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(Path(root) / include, root)["spec"]
    config["spec"] = rows
    return config


def load_limits(path, root=ROOT):
    """{bench: [Limit]} of the rows that bind at every corner."""
    limits = {}
    for row in read_config(path, root)["spec"]:
        # stretch rows gate nothing, and rows over samples or named corners do not apply at a crossing
        if row.get("stretch") or "samples" in row or "corners" in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        bench, _, figure = row["figure"].partition(".")
        limits.setdefault(bench, []).append(Limit(row["name"], figure, row.get("min"), row.get("max")))
    return limits


def excess(limit, value):
    """How far a value lies past its limit, nan being the furthest."""
    if math.isnan(value):
        return math.inf
    below = limit.min - value if limit.min is not None else -math.inf
    above = value - limit.max if limit.max is not None else -math.inf
    return max(below, above)


def misses(figures, limits):
    """(figure, worst value or None when it was not printed, limit) for every limit that a value breaks."""
    found = []
    for limit in limits:
        values = [value for name, value in figures if name == limit.figure]
        broken = [value for value in values if not limit.holds(value)]
        if not values:
            found.append((limit.figure, None, limit))
        elif broken:
            found.append((limit.figure, max(broken, key=lambda value: excess(limit, value)), limit))
    return found


def summary(figures):
    """name=value, or name=least..greatest for a figure printed more than once, in the order first printed."""
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    parts = []
    for name, numbers in values.items():
        least, greatest = min(numbers), max(numbers)
        if any(math.isnan(value) for value in numbers):
            parts.append(f"{name}=nan")
        elif least == greatest:
            parts.append(f"{name}={least:.4g}")
        else:
            parts.append(f"{name}={least:.4g}..{greatest:.4g}")
    return ", ".join(parts)


def check(run):
    """Raise if the run crashed or printed no figure."""
    if run.returncode != 0:
        raise CrossingError(f"{run.bench} at {run.corner} crashed: {run.message or f'exit {run.returncode}'}")
    if not run.figures:
        raise CrossingError(f"{run.bench} at {run.corner} printed no figure")


def failures(runs):
    """What went wrong in every run that crashed or printed no figure."""
    found = []
    for run in runs:
        try:
            check(run)
        except CrossingError as error:
            found.append(str(error))
    return found


def status(run, limits):
    try:
        check(run)
    except CrossingError:
        return "crashed" if run.returncode != 0 else "nothing printed"
    return "missed" if misses(run.figures, limits) else "met"


def row(run, limits):
    """One line of the table for one corner and bench."""
    marks = []
    for figure, value, limit in misses(run.figures, limits) if run.figures else []:
        shown = "not printed" if value is None else f"{value:.4g}"
        marks.append(f"**{figure} {shown}** ({limit.words()})")
    text = summary(run.figures) if run.figures else run.message
    cells = [run.corner, run.bench, status(run, limits), text.replace("|", "/"), "; ".join(marks)]
    return "| " + " | ".join(cells) + " |"


def table(runs, limits):
    lines = [
        "# Figures at every crossing",
        "",
        f"Each run is one bench of {CONFIG} at one corner. A miss is judged against the rows of {LIMITS} that bind at every corner.",
        "",
        "| Corner | Bench | Status | Figures | Misses |",
        "|---|---|---|---|---|",
    ]
    lines += [row(run, limits.get(run.bench, [])) for run in runs]
    return "\n".join(lines) + "\n"


def simulate(corner, bench, out):
    """One bench at one corner, on one core."""
    folder = out / "runs" / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = []
    run_folder = ROOT / folder / "spec" / bench / corner
    for log in LOGS:
        if (run_folder / log).is_file():
            figures += read_figures((run_folder / log).read_text(errors="replace"))
    said = [line for line in done.stdout.splitlines() + done.stderr.splitlines() if line.startswith(f"{bench} {corner}:")]
    message = said[0].split(":", 1)[1].strip() if said else (done.stderr.strip().splitlines() or [""])[-1]
    return Run(corner, bench, done.returncode, figures, message)


def main(argv):
    parser = argparse.ArgumentParser(description="Shortest benches at every crossing of the specification's ranges.")
    parser.add_argument("--corners", help="corners to run, with commas between them (default: every corner of the configuration)")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, with commas between them")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    args = parser.parse_args(argv)

    corners = [corner["name"] for corner in read_config(ROOT / CONFIG)["corner"]]
    if args.corners:
        unknown = set(args.corners.split(",")) - set(corners)
        if unknown:
            parser.error(f"not corners of {CONFIG}: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner in args.corners.split(",")]
    benches = args.benches.split(",")
    limits = load_limits(ROOT / LIMITS)
    jobs = max(1, min(args.jobs, MAX_JOBS))

    out = Path(OUT)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    pairs = [(corner, bench) for corner in corners for bench in benches]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(*pair, out), pairs))

    (ROOT / out / "table.md").write_text(table(runs, limits))
    failed = failures(runs)
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    missed = sum(status(run, limits.get(run.bench, [])) == "missed" for run in runs)
    print(f"{len(runs)} runs, {missed} with a miss, {len(failed)} crashed or printed nothing, table in {out / 'table.md'}")
    return 1 if failed or not runs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
