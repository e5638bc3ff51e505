import math
import os
import re
import sys
from pathlib import Path

RAW_FILE = "noise_input1.raw"
TOTAL = "onoise_total"
ELEMENT = re.compile(r"onoise_total[._]([a-z])\.(.+)")
SUBTERM_SUFFIXES = ("_thermal", "_1overf")
TOLERANCE = 1e-3

# blocks by instance path, first match wins
BLOCKS = [
    ("photodiode", r"xpd\d+\."),
    ("clamp", r"xdut\.xclamp\d+\."),
    ("core", r"xdut\.xcore\."),
    ("comb2", r"xdut\.xcomb2\."),
    ("lpf", r"xdut\.xlpf\."),
    ("balun", r"xdut\.xbalun\."),
    ("bias", r"xdut\.xbias\."),
    ("load", r"xload\."),
]

# devices of the core schematic, which an extracted core renumbers
CORE_DEVICES = [
    ("m1", r"xdut\.xcore\.xrgc\d\.xm1\."),
    ("booster", r"xdut\.xcore\.xrgc\d\.x(m2|mp|d1|d2)\."),
    ("sink", r"xdut\.xcore\.xrgc\d\.x(mc|ms|rd)\."),
    ("r1", r"xdut\.xcore\.xcomb1[ab]\.xr1[a-d]\."),
    ("m3", r"xdut\.xcore\.xcomb1[ab]\.xm3\."),
    ("rs", r"xdut\.xcore\.xcomb1[ab]\.xrs[a-d]\."),
]


class NoiseError(Exception):
    pass


def unwrap(name):
    """The vector name inside the v( ) or i( ) that ngspice writes around it."""
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def read_raw(text):
    """{name: value} from an ASCII raw file of one real point."""
    lines = text.splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names_start = number + 1
            break
        header[key.strip()] = value.strip()
    else:
        raise NoiseError("no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError("no variable or point count") from None
    if points != 1 or header.get("Flags", "real") != "real":
        raise NoiseError(f"expected one real point, found {points} ({header.get('Flags')})")
    names = [unwrap(line.split()[1]) for line in lines[names_start:names_start + count]]
    try:
        values_start = lines.index("Values:", names_start + count)
    except ValueError:
        raise NoiseError("no values") from None
    words = " ".join(lines[values_start + 1:]).split()
    if len(names) != count or len(words) != count + 1:
        raise NoiseError(f"{count} variables, but {len(names)} names and {len(words) - 1} values")
    try:
        return dict(zip(names, map(float, words[1:])))
    except ValueError:
        raise NoiseError("a value is not a number") from None


def element_totals(vectors):
    """{instance path: integrated output noise} of every noisy element, without its separate terms."""
    totals = {}
    for name, value in vectors.items():
        match = ELEMENT.fullmatch(name)
        if not match:
            continue
        kind, path = match.groups()
        # a term of a transistor is named after the transistor, a term of a resistor carries a suffix
        if path.rsplit(".", 1)[-1].startswith(kind) and not path.endswith(SUBTERM_SUFFIXES):
            totals[path] = value
    return totals


def group(totals, patterns):
    """Root-sum-square of the elements in each group, and of those in none."""
    power = {name: 0.0 for name, _ in patterns}
    power["other"] = 0.0
    for path, value in totals.items():
        name = next((name for name, pattern in patterns if re.match(pattern, path)), "other")
        power[name] += value**2
    return power


def contributions(vectors, devices=False):
    """Lines of contrib_NAME_uv, in uV rms, by block or with the core split by device."""
    if TOTAL not in vectors:
        raise NoiseError(f"no {TOTAL} in the noise plot")
    total = vectors[TOTAL]
    patterns = CORE_DEVICES + BLOCKS if devices else BLOCKS
    power = group(element_totals(vectors), patterns)
    if devices:
        power["core_other"] = power.pop("core")

    # the element totals add up to the total in power, so a shortfall is a name this script misread
    if not math.isclose(sum(power.values()), total**2, rel_tol=TOLERANCE):
        shown = 1e6 * math.sqrt(sum(power.values()))
        raise NoiseError(f"the elements add up to {shown:.4g} uV, the total is {1e6 * total:.4g} uV")
    lines = [f"contrib_{name}_uv = {1e6 * math.sqrt(value):.5g}" for name, value in power.items()]
    return lines + [f"contrib_total_uv = {1e6 * total:.5g}"]


def main(argv):
    devices = "--devices" in argv[1:]
    paths = [word for word in argv[1:] if word != "--devices"]
    try:
        if paths:
            path = Path(paths[0])
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / RAW_FILE
        else:
            raise NoiseError("give the raw file, or set SIGNOFF_DIR to the run folder")
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
        lines = contributions(read_raw(path.read_text()), devices)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("contributions of input 1, uV rms from 1 MHz to 1 GHz")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
