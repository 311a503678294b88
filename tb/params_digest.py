import hashlib
import json
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/orx8.toml"
BENCH = "blocks"

# WHAT MAKES A PARAMETER SET
# The leaf cells come from the blocks bench's cell list in the configuration, as signoff
# netlists them. The decks include the DCO parent and the channel themselves. The code is the
# blocks bench with every module it imports or loads from benches/. Nothing in model/ runs when
# a set is made, and the kit's models and corner header come from signoff, not from this tree.
DECKS = ("analog/dco.sp", "channel/link.sp")
CODE = ("benches/blocks.py", "benches/dco.py", "benches/la_offset.py", "benches/sampler_offset.py",
        "orx8/blocks.py", "orx8/dco.py", "orx8/lane.py", "orx8/measure.py", "orx8/spice.py",
        "orx8/step.py", "orx8/waves.py")


class DigestError(Exception):
    pass


def load_config(root):
    path = Path(root) / CONFIG
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DigestError(f"cannot read {CONFIG}: {error}") from None
    include = config.get("include")
    if include:
        try:
            config = {**tomllib.loads((Path(root) / include).read_text()), **config}
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DigestError(f"cannot read {include}: {error}") from None
    return config


def inputs(root=ROOT):
    """Relative paths of every file that a parameter set depends on, sorted."""
    config = load_config(root)
    schematics = {cell.get("name"): cell.get("schematic") for cell in config.get("cell", [])}
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1 or not benches[0].get("cell"):
        raise DigestError(f"{CONFIG} holds no {BENCH} bench with a cell list")
    cells = benches[0]["cell"]
    missing = [cell for cell in cells if not schematics.get(cell)]
    if missing:
        raise DigestError(f"no schematic for cell {', '.join(missing)} in {CONFIG}")
    return sorted({schematics[cell] for cell in cells} | set(DECKS) | set(CODE))


def corner_entry(config, corner):
    """The corner's own settings, so that a changed wire load or supply counts too."""
    entries = [entry for entry in config.get("corner", []) if entry.get("name") == corner]
    if len(entries) != 1:
        raise DigestError(f"no corner {corner} in {CONFIG}")
    return json.dumps(entries[0], sort_keys=True)


def digest(corner, root=ROOT):
    """{"sha256": over everything, "files": one sha256 a file, "corner": the corner's settings}."""
    root = Path(root)
    files = {}
    for name in inputs(root):
        try:
            files[name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
        except OSError as error:
            raise DigestError(f"cannot read {name}: {error}") from None
    entry = corner_entry(load_config(root), corner)
    total = hashlib.sha256()
    for name, value in files.items():
        total.update(f"{name}\0{value}\n".encode())
    total.update(f"corner\0{entry}\n".encode())
    return {"sha256": total.hexdigest(), "files": files, "corner": entry}


def compare(params, corner, root=ROOT):
    """Why a parameter set does not match the current tree, or an empty list when it does."""
    recorded = params.get("digest") if isinstance(params, dict) else None
    if not isinstance(recorded, dict) or not isinstance(recorded.get("sha256"), str):
        return ["the set carries no digest of the files that made it"]
    try:
        current = digest(corner, root)
    except DigestError as error:
        return [str(error)]
    if recorded["sha256"] == current["sha256"]:
        return []
    old = recorded.get("files") if isinstance(recorded.get("files"), dict) else {}
    changed = sorted(name for name in set(old) | set(current["files"])
                     if old.get(name) != current["files"].get(name))
    if recorded.get("corner") != current["corner"]:
        changed.append(f"corner {corner} settings")
    return [f"the set was made from other files ({', '.join(changed) or 'digest differs'})"]
