import os
import re
import sys
from pathlib import Path

DFF = "DFFHQNx1_ASAP7_75t_R"  # VSS VDD CLK D QN
INV = "INVx1_ASAP7_75t_R"  # VSS VDD A Y
LOGIC_LOADS = (DFF, INV)

LIBRARY_NAME = "asap7sc7p5t_28_R.sp"
OUTPUT_NAME = "kitcells.sp"
REPOSITORY = Path(__file__).resolve().parents[1]
BUILD = REPOSITORY / "build"  # ignored by git, holds the sign-off run folders

INLINE_COMMENT = re.compile(r"\s\$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
MIN_RESISTANCE = 1e-3  # ohm


class KitCellError(ValueError):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set")
    path = Path(root) / "asap7" / "netlist" / LIBRARY_NAME
    if not path.is_file():
        raise KitCellError(f"kit netlist not found: {path}")
    return path


# PARSING

def logical_lines(text):
    """Join continuation lines, drop comments and blank lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = INLINE_COMMENT.search(line)
        if match:
            line = line[:match.start()].rstrip()
        if line.startswith("+"):
            if not lines:
                raise KitCellError(f"line {number}: continuation with nothing before it")
            body = line[1:].strip()
            if body:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + body)
            continue
        if line:
            lines.append((number, line))
    return lines


def parse_library(text):
    """Map each sub-circuit name (lower case) to its name, ports and body lines."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitCellError(f"line {number}: .subckt inside {current['name']}")
            fields = line.split()
            if len(fields) < 2:
                raise KitCellError(f"line {number}: .subckt without a name")
            current = {"name": fields[1], "header": line, "body": [], "line": number}
        elif keyword == ".ends":
            if current is None:
                raise KitCellError(f"line {number}: .ends without .subckt")
            key = current["name"].lower()
            if key in subcircuits:
                raise KitCellError(f"line {number}: {current['name']} defined twice")
            subcircuits[key] = current
            current = None
        elif current is not None:
            current["body"].append((number, line))
    if current is not None:
        raise KitCellError(f"line {current['line']}: {current['name']} has no .ends")
    if not subcircuits:
        raise KitCellError("no sub-circuit found")
    return subcircuits


def instance_target(line, number):
    names = [field for field in line.split()[1:] if "=" not in field]
    if len(names) < 2:
        raise KitCellError(f"line {number}: instance without nodes or sub-circuit: {line}")
    return names[-1]


def rename_device(line, number):
    """M0 d g s b model ... becomes NM0 ..., because OSDI devices must start with N.

    W is dropped: the BSIM-CMG card takes its width from nfin and rejects W.
    """
    fields = line.split()
    if len(fields) < 6 or "=" in "".join(fields[:6]):
        raise KitCellError(f"line {number}: device with too few nodes: {line}")
    if not any(field.lower().startswith("nfin=") for field in fields[6:]):
        raise KitCellError(f"line {number}: device without nfin: {line}")
    fields[0] = "N" + fields[0]
    return " ".join(field for field in fields if not field.lower().startswith("w="))


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise KitCellError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def floor_resistor(line, number):
    """Raise the extractor's 10 micro-ohm shorts to 1 milli-ohm.

    Sparse 1.3 loses the operating point of the flip-flops with them in place.
    """
    fields = line.split()
    if len(fields) < 4:
        raise KitCellError(f"line {number}: resistor with too few fields: {line}")
    if spice_number(fields[3]) < MIN_RESISTANCE:
        fields[3] = f"{MIN_RESISTANCE:g}"
    return " ".join(fields)


# EXTRACTION

def extract(text, cells):
    """Return the named cells and every sub-circuit they use as ngspice text."""
    cells = list(cells)
    if not cells:
        raise KitCellError("no cell requested")
    subcircuits = parse_library(text)

    order = []
    seen = set()

    def visit(name, user):
        key = name.lower()
        if key in seen:
            return
        if key not in subcircuits:
            where = f" (used by {user})" if user else ""
            raise KitCellError(f"sub-circuit {name} not in the library{where}")
        seen.add(key)
        for number, line in subcircuits[key]["body"]:
            if line[0] in "xX":
                visit(instance_target(line, number), subcircuits[key]["name"])
        order.append(key)

    for cell in cells:
        visit(cell, None)

    blocks = []
    for key in order:
        subcircuit = subcircuits[key]
        lines = [subcircuit["header"]]
        for number, line in subcircuit["body"]:
            if line[0] in "mM":
                line = rename_device(line, number)
            elif line[0] in "rR":
                line = floor_resistor(line, number)
            lines.append(line)
        lines.append(".ends")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def write(folder, cells=LOGIC_LOADS, library=None):
    """Write the extracted cells to FOLDER/kitcells.sp and return its path."""
    folder = Path(folder).resolve()
    inside = folder == REPOSITORY or REPOSITORY in folder.parents
    if inside and BUILD not in folder.parents:
        raise KitCellError(f"{folder} is a source folder: write kit copies to a run folder")
    library = Path(library) if library else library_path()
    try:
        text = library.read_text()
    except OSError as error:
        raise KitCellError(f"cannot read {library}: {error}") from error
    body = extract(text, cells)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / OUTPUT_NAME
    path.write_text(f"* kit cells from {library.name}: {' '.join(cells)}\n" + body)
    return path


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m orx8.kitcells FOLDER [CELL ...]")
    print(write(sys.argv[1], sys.argv[2:] or LOGIC_LOADS))
