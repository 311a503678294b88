import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

# The copy of the project that signoff makes for a fault uses the cache in its own build folder.
CACHE = Path(__file__).resolve().parents[1] / "build" / "simcache"
FORMAT = "orx8 simcache 1"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
SPLIT = re.compile(r"[\s=(),'\"{}]+")
OUTPUT_COMMANDS = ("wrdata", "write", "wrs2p", "wrnodev")

counts = {"reused": 0, "run": 0, "uncacheable": 0}
_version = None


class Uncacheable(Exception):
    pass


def sha256(data):
    return hashlib.sha256(data).hexdigest()


def file_sha(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def ngspice_version():
    global _version
    if _version is None:
        result = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or not result.stdout.strip():
            raise Uncacheable("ngspice -v gave no version")
        _version = result.stdout
    return _version


# NETLIST TEXT

def logical_lines(text):
    """Lines with continuations joined and full-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    return [token for token in SPLIT.split(line) if token]


def split_definitions(lines):
    """Global lines and {name: [definition lines, ...]} of a file's logical lines."""
    global_lines, definitions = [], {}
    depth, current = 0, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if depth == 0:
                current = [line]
                definitions.setdefault(line.split()[1].lower(), []).append(current)
            else:
                current.append(line)
            depth += 1
        elif word == ".ends" and depth:
            current.append(line)
            depth -= 1
        elif depth:
            current.append(line)
        else:
            global_lines.append(line)
    if depth:
        raise Uncacheable("a .subckt has no .ends")
    return global_lines, definitions


def instance_names(lines):
    """Every lower-case token of the X lines, the sub-circuit names among them."""
    names = set()
    for line in lines:
        if line[:1] in "xX":
            names.update(token.lower() for token in line.split()[1:])
    return names


# KEY

class Source:
    """One included file: its lines, its includes and its sub-circuit definitions."""

    def __init__(self, path, lines):
        self.path = path
        self.lines = lines
        self.includes = []
        self.global_lines, self.definitions = split_definitions(
            [line for line in lines if not INCLUDE.match(line)])


def resolve(name, places):
    name = name.strip("'\"")
    path = Path(name)
    candidates = [path] if path.is_absolute() else [place / path for place in places]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise Uncacheable(f"included file {name} not found")


def load_includes(lines, places, sources, stack):
    """Sources of the .include and .lib lines, in order, read recursively."""
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        path = resolve(match.group(2), places)
        if path in stack:
            raise Uncacheable(f"{path} includes itself")
        source = Source(path, logical_lines(path.read_text(errors="replace")))
        sources.append(source)
        source.includes = load_includes(source.lines, [path.parent, *places], sources,
                                        stack | {path})
        found.append((match, source))
    return found


def reachable(deck_lines, sources):
    """Names of the definitions that the deck's instances reach, through every file."""
    definitions = {}
    for source in sources:
        for name, bodies in source.definitions.items():
            definitions.setdefault(name, []).extend(bodies)
    names = instance_names(deck_lines)
    for source in sources:
        names |= instance_names(source.global_lines)
    reached, queue = set(), [name for name in names if name in definitions]
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        reached.add(name)
        for body in definitions[name]:
            queue += [item for item in instance_names(body) if item in definitions]
    return reached


def with_data(lines, places, listings):
    """Lines with every token that names an existing file replaced by a digest of its contents.

    A PWL table or any other data file so enters the key by content and not by path. The first
    word after an output command (wrdata, write) names what the run writes, so it is left as it
    is, and an output path outside the workdir makes the deck uncacheable because a hit would
    not restore it.
    """
    for place in places:
        if place not in listings:
            listings[place] = set(os.listdir(place)) if place.is_dir() else set()
    rewritten = []
    for line in lines:
        words = tokens(line)
        skip = None
        if words and words[0].lower() in OUTPUT_COMMANDS and len(words) > 1:
            skip = words[1]
            if "/" in skip:
                raise Uncacheable(f"{words[0]} writes outside the workdir: {skip}")
        for word in words:
            if word == skip:
                continue
            if "/" in word:
                candidates = [word] if os.path.isabs(word) else [os.path.join(place, word)
                                                                  for place in places]
            else:
                candidates = [os.path.join(place, word) for place in places
                              if word in listings[place]]
            for candidate in candidates:
                if os.path.isfile(candidate):
                    line = line.replace(word, f"<data {file_sha(candidate)}>")
                    break
        rewritten.append(line)
    return rewritten


def source_digest(source, reached, places, listings):
    parts = ["file"]
    for match, included in source.includes:
        parts.append(f"include {match.group(1).lower()}{match.group(3)} "
                     f"{source_digest(included, reached, places, listings)}")
    parts += source.global_lines
    for name in sorted(source.definitions):
        if name in reached:
            for definition in source.definitions[name]:
                parts += definition
    return sha256("\n".join(with_data(parts, [source.path.parent, *places], listings)).encode())


def key(deck_text, deck_dir, workdir, spiceinit, expect):
    """sha256 over the deck with each include replaced by the digest of what it brings in,
    the .spiceinit, the OSDI model it loads, the ngspice version and the expected outputs."""
    places = [Path(workdir).resolve(), Path(deck_dir).resolve()]
    lines = logical_lines(deck_text)
    sources = []
    top = iter(load_includes(lines, places, sources, frozenset()))
    reached = reachable(lines, sources)
    listings = {}
    parts = [FORMAT, "ngspice " + ngspice_version(), "spiceinit " + spiceinit]
    for word in spiceinit.split():
        if word.endswith(".osdi") and Path(word).is_file():
            parts.append(f"osdi {file_sha(word)}")
    for line in lines:
        if INCLUDE.match(line):
            match, source = next(top)
            parts.append(f"include {match.group(1).lower()}{match.group(3)} "
                         f"{source_digest(source, reached, places, listings)}")
        else:
            parts += with_data([line], places, listings)
    parts.append("expect " + json.dumps(sorted(expect)))
    return sha256("\n".join(parts).encode())


# ENTRIES

def entry_dir(name):
    return CACHE / "entries" / name[:2] / name


def snapshot(workdir):
    state = {}
    for folder, _, files in os.walk(workdir):
        for file in files:
            path = Path(folder) / file
            info = path.stat()
            state[path.relative_to(workdir).as_posix()] = (info.st_size, info.st_mtime_ns,
                                                           info.st_ino)
    return state


def load(name, expect):
    """(log, {relative path: entry file}) of a whole entry, or None when it is missing or corrupt."""
    folder = entry_dir(name)
    try:
        manifest = json.loads((folder / "manifest.json").read_text())
        if manifest.get("key") != name or not isinstance(manifest.get("files"), dict):
            return None
        log_path = folder / "log"
        if file_sha(log_path) != manifest["log"]:
            return None
        files = {}
        for relative, digest in manifest["files"].items():
            path = folder / "files" / relative
            if file_sha(path) != digest:
                return None
            files[relative] = path
        if any(output not in files for output in expect):
            return None
        return log_path.read_text(), files
    except (OSError, ValueError, KeyError, TypeError):
        return None


def store(name, log, workdir, changed):
    folder = entry_dir(name)
    temporary = folder.parent / f".{name}.{os.getpid()}"
    if temporary.exists():
        shutil.rmtree(temporary)
    (temporary / "files").mkdir(parents=True)
    manifest = {"key": name, "files": {}}
    (temporary / "log").write_text(log)
    manifest["log"] = file_sha(temporary / "log")
    for relative in sorted(changed):
        target = temporary / "files" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(workdir / relative, target)
        manifest["files"][relative] = file_sha(target)
    (temporary / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    if folder.exists():
        shutil.rmtree(folder)
    os.rename(temporary, folder)


def restore(files, workdir):
    for relative, path in files.items():
        target = workdir / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)


# RUN

def output_names(deck_text):
    names = []
    for line in logical_lines(deck_text):
        words = tokens(line)
        if len(words) > 1 and words[0].lower() in OUTPUT_COMMANDS:
            names.append(words[1])
    return names


def run(deck, workdir, spiceinit, expect, simulate):
    """The log of a deck from the cache, or from simulate() which is then stored.

    simulate runs ngspice, writes workdir/STEM.log and raises on a failed run, so only runs
    that pass spice.run's checks are stored.
    """
    deck, workdir = Path(deck).resolve(), Path(workdir).resolve()
    text = deck.read_text()
    try:
        name = key(text, deck.parent, workdir, spiceinit, expect)
    except Uncacheable:
        counts["uncacheable"] += 1
        return simulate()
    log_path = workdir / f"{deck.stem}.log"
    left_out = {deck, workdir / ".spiceinit", log_path}
    CACHE.joinpath("locks").mkdir(parents=True, exist_ok=True)
    with open(CACHE / "locks" / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = load(name, expect)
        if found:
            log, files = found
            restore(files, workdir)
            log_path.write_text(log)
            counts["reused"] += 1
            return log
        before = snapshot(workdir)
        log = simulate()
        after = snapshot(workdir)
        changed = {relative for relative, state in after.items()
                   if before.get(relative) != state and workdir / relative not in left_out}
        changed |= {relative for relative in [*expect, *output_names(text)]
                    if (workdir / relative).is_file()}
        store(name, log, workdir, changed)
        counts["run"] += 1
        return log


def summary(label):
    """A plain line with the decks reused from the cache and those simulated."""
    text = f"{label}: {counts['reused']} decks reused from build/simcache, {counts['run']} run"
    if counts["uncacheable"]:
        text += f", {counts['uncacheable']} more run uncached"
    return text
