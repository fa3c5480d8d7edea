#!/usr/bin/env python3
# SPICE deck assembly for command benches

import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(?P<name>\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)
KIT_CELL = re.compile(r"^sky130_(?:fd|ef)_sc_hd__\w+$", re.IGNORECASE)
ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|could not find a valid modelname|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"\bfailed!")
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s+=\s+(?P<value>\S+)\s*$")


class DeckError(Exception):
    pass


def expand(path_text, directory):
    """Return an include path with quotes stripped, variables expanded and made absolute."""
    text = path_text.strip("\"'")
    text = os.path.expandvars(os.path.expanduser(text))
    if "$" in text:
        raise DeckError(f"include path {path_text} names an unset variable")
    path = Path(text)
    if not path.is_absolute():
        path = directory / path
    return path.resolve()


def is_kit_file(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(path).startswith(str(Path(root).resolve()) + os.sep)


def flatten(deck, seen=()):
    """Return the lines of a deck with every .include inlined, relative to its including file.

    Files under $PDK_ROOT stay .include lines with absolute paths, because they hold no
    project cells and some are large. The title line of an included file is not special.
    """
    deck = Path(deck).resolve()
    if deck in seen:
        raise DeckError(f"{deck} includes itself through {' -> '.join(map(str, seen))}")
    if not deck.is_file():
        where = f" (included by {seen[-1]})" if seen else ""
        raise DeckError(f"{deck} not found{where}")
    lines = []
    for line in deck.read_text(encoding="ascii", errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            target = expand(match.group("path"), deck.parent)
            if is_kit_file(target):
                if not target.is_file():
                    raise DeckError(f"kit file {target} not found (included by {deck})")
                lines.append(f".include {target}")
            else:
                lines.extend(flatten(target, seen + (deck,)))
            continue
        if LIBRARY.match(line):
            raise DeckError(f"{deck}: '{line.strip()}': models come from the corner's header")
        lines.append(line)
    return lines


def logical_lines(lines):
    """Group physical lines into (first, continuations) so that '+' lines follow their card."""
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def subckt_names(lines):
    names = set()
    for line in lines:
        match = SUBCKT.match(line)
        if match:
            names.add(match.group("name").lower())
    return names


def drop_subckts(lines, names):
    """Remove the definitions of the named subcircuits, nested ones with them."""
    kept = []
    depth = 0
    dropping = 0
    for line in lines:
        opening = SUBCKT.match(line)
        if opening:
            depth += 1
            if not dropping and opening.group("name").lower() in names:
                dropping = depth
        if not dropping:
            kept.append(line)
        if ENDS.match(line):
            if depth == 0:
                raise DeckError(f"'{line.strip()}' closes no .subckt")
            if dropping == depth:
                dropping = 0
            depth -= 1
    if depth:
        raise DeckError(f"{depth} .subckt left open at the end of the deck")
    return kept


def instance_models(lines):
    """Return the subcircuit names that X instances use, from their last plain field."""
    models = set()
    for group in logical_lines(lines):
        if not INSTANCE.match(group[0]):
            continue
        fields = " ".join([group[0]] + [line.lstrip()[1:] for line in group[1:]]).split()
        plain = [field for field in fields[1:] if "=" not in field]
        if plain:
            models.add(plain[-1].lower())
    return models


def kit_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise DeckError(f"{path} not found")
    return path.resolve()


def assemble(deck, header, netlist, parameters=None):
    """Return a run deck: the deck's title, the corner's header and cells, the flattened body.

    Every subcircuit that the netlist defines is dropped from the body, so the deck's own
    copies of listed cells give way to the netlist's. Parameters are set after the body,
    where they override the deck's defaults.
    """
    header = Path(header)
    netlist = Path(netlist)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise DeckError(f"the corner's {what} {path} not found")
    supplied = subckt_names(netlist.read_text(encoding="ascii", errors="replace").splitlines())
    if not supplied:
        raise DeckError(f"the netlist {netlist} defines no subcircuit")

    lines = flatten(deck)
    first = Path(deck).read_text(encoding="ascii", errors="replace").splitlines()[:1]
    if not first or not first[0].strip() or first[0].lstrip().startswith((".", "*", "+")):
        raise DeckError(f"{deck}: the first line must be the deck's title")
    title, body = lines[0], lines[1:]
    body = drop_subckts(body, supplied)
    body = [line for line in body if not END.match(line)]

    # Add the kit's standard cells when the body uses them
    defined = supplied | subckt_names(body)
    kit_cells = {model for model in instance_models(body) if KIT_CELL.match(model)}
    extra = []
    if kit_cells - defined:
        library = f".include {kit_cell_library()}"
        if library not in body:
            extra.append(library)

    settings = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([title, f".include {header.resolve()}", f".include {netlist.resolve()}"]
                     + extra + body + settings + [".end", ""])


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck_text, folder, name, timeout):
    """Write and run a deck in its own folder, and return its log; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / "spiceinit").mkdir(exist_ok=True)
        (folder / "spiceinit" / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str((folder / "spiceinit").resolve())
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except FileNotFoundError:
        raise DeckError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck_path} ran past {timeout} s") from None
    text = log_path.read_text(encoding="ascii", errors="replace")
    if done.returncode != 0:
        raise DeckError(f"{deck_path} failed with exit code {done.returncode}, see {log_path}")
    errors = log_errors(text)
    if errors:
        raise DeckError(f"{deck_path}: {errors[0]} (see {log_path})")
    return text


def figures(text, names, source):
    """Return the named 'name = number' lines of a log as floats; fail on any missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group("name") in names:
            found[match.group("name")] = match.group("value")
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"{source} printed no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise DeckError(f"{source}: {name} is '{found[name]}', not a number") from None
        if values[name] != values[name] or abs(values[name]) == float("inf"):
            raise DeckError(f"{source}: {name} is {found[name]}")
    return values
