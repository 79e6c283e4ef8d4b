"""Wire loads of a SPICE deck (cw_* capacitors and the estimates table) flattened to ngspice's
node names, and the budget variables they make."""

import ast
import csv
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from spice.run import locate

GLOBAL_NODES = {"0", "gnd"}
PREFIX = "cw_"
MAX_FARADS = 1e-9
GROUND = "gnd"
ESTIMATE_FIELDS = ["cell", "net_a", "net_b", "estimate_ff"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Line:
    words: list
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    where: str
    library: bool = False
    body: list = field(default_factory=list)
    local: list = field(default_factory=list)


@dataclass
class Estimate:
    cell: str
    key: str
    nets: tuple
    farads: float
    where: str

    @property
    def coupling(self):
        return self.nets[1] != GROUND

    @property
    def femtofarads(self):
        return self.farads * 1e15


@dataclass
class Load:
    """A cw_ capacitor of the deck, or a row of the estimates table on one instance of its cell."""
    name: str
    nodes: tuple
    farads: float
    where: str
    estimate: Estimate = None
    instance: str = None

    @property
    def applied(self):
        return self.estimate is not None

    @property
    def cell(self):
        return self.estimate.cell if self.estimate else None

    @property
    def femtofarads(self):
        return self.farads * 1e15


@dataclass
class Variable:
    """The budget variable of one flattened net or net pair: the sum of the loads on it."""
    name: str
    nodes: tuple
    loads: list

    @property
    def farads(self):
        return sum(load.farads for load in self.loads)

    @property
    def femtofarads(self):
        return self.farads * 1e15

    @property
    def where(self):
        return ", ".join(load.where for load in self.loads)


# Numbers and expressions

def spice_number(text, unit=None):
    """A number with an optional SPICE scale; with a unit, only that unit may follow the scale."""
    match = NUMBER.fullmatch(text.strip())
    if not match or (unit is not None and match[3].lower() not in ("", unit)):
        raise ValueError(text)
    value = float(match[1])
    if match[2]:
        value *= SCALE[match[2].lower()]
    return value


BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
          ast.Pow: operator.pow}
UNARY = {ast.UAdd: operator.pos, ast.USub: operator.neg}


def evaluate(text, params, unit=None):
    """A value: a number with a SPICE scale, or {expression} over numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    else:
        return spice_number(text, unit)

    # Scaled numbers become plain ones before Python parses the rest
    def plain(match):
        return repr(spice_number(match[0]))

    python = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*", plain, text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        raise ValueError(text)

    try:
        return walk(ast.parse(python, mode="eval"))
    except (SyntaxError, ZeroDivisionError, TypeError):
        raise ValueError(text) from None


# Reading files

def split_words(text):
    """Words of a card; braces and quotes stay whole, and 'a = b' becomes 'a=b'."""
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", text)


def logical_lines(path, title):
    """Cards of a file with continuations joined and comments dropped, each with file:line."""
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    cards = []
    for number, text in enumerate(raw, start=1):
        if title and number == 1:
            continue
        text = re.split(r";|\s\$\s", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1][1] += " " + stripped[1:]
            continue
        cards.append([f"{path}:{number}", stripped])
    return cards


def unquote(word):
    return word.strip("\"'")


class Deck:
    # Subcircuits from a .lib section are the PDK's devices: only their names are read, and the
    # flattener never enters them. An inner net of xtp.xs is ngspice's node xtp.xs.NET. Without
    # strict, an instance of a subcircuit that no file defines is taken as a kit device, so that
    # budget-check can flatten the schematics without the kit's libraries.
    def __init__(self, path, search=(), title=True, more=(), strict=True):
        self.path = Path(path)
        self.search = [Path(folder) for folder in search]
        self.strict = strict
        self.subcircuits = {}
        self.top = []
        self.params = {}
        self.globals = set(GLOBAL_NODES)
        self.instances = []
        self.nodes = set()
        self._aliases = {}
        self._estimates = {}
        self._read(Path(path), title=title, seen=())
        for extra in more:
            self._read(Path(extra), title=False, seen=())

    @classmethod
    def of_cells(cls, paths):
        """The subcircuits of schematic files, none of them a deck with a title."""
        paths = [Path(path) for path in paths]
        if not paths:
            raise NetlistError("no schematic files")
        return cls(paths[0], title=False, more=paths[1:])

    def _read(self, path, title, seen):
        if path in seen:
            raise NetlistError(f"{path} includes itself")
        seen = (*seen, path)
        current = None
        in_control = False
        for where, text in logical_lines(path, title):
            words = split_words(text)
            keyword = words[0].lower()

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc"):
                self._need(words, 2, where)
                self._read(locate(path, unquote(words[1]), self.search), title=False, seen=seen)
            elif keyword == ".lib":
                self._need(words, 3, where)
                for name in library_subcircuits(locate(path, unquote(words[1]), self.search), words[2].lower(), where):
                    self.subcircuits.setdefault(name, Subcircuit(name, [], {}, where, library=True))
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current.name} (its .ends is missing?)")
                current = self._subcircuit(words, where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                self.subcircuits[current.name] = current
                current = None
            elif keyword == ".global":
                self.globals.update(word.lower() for word in words[1:])
            elif keyword == ".param" and current is not None:
                for word in words[1:]:
                    name, _, value = word.partition("=")
                    current.local.append((name.lower(), value))
            elif keyword == ".param":
                for word in words[1:]:
                    name, _, value = word.partition("=")
                    try:
                        self.params[name.lower()] = evaluate(value, self.params)
                    except ValueError:
                        pass
            elif keyword.startswith("."):
                continue
            else:
                (current.body if current is not None else self.top).append(Line([word.lower() for word in words], where))
        if current is not None:
            raise NetlistError(f"{current.where}: .subckt {current.name} is never closed by .ends")

    @staticmethod
    def _need(words, count, where):
        if len(words) < count:
            raise NetlistError(f"{where}: {words[0]} needs {count - 1} argument(s)")

    @staticmethod
    def _subcircuit(words, where):
        if len(words) < 2:
            raise NetlistError(f"{where}: .subckt without a name")
        ports, params = [], {}
        for word in words[2:]:
            if word.lower() == "params:":
                continue
            if "=" in word:
                name, _, value = word.partition("=")
                params[name.lower()] = value
            else:
                ports.append(word.lower())
        return Subcircuit(words[1].lower(), ports, params, where)

    def loads(self, estimates=()):
        """Every cw_ capacitor of every instance and, for each instance of a cell that the
        estimates table names, that cell's rows, in netlist order. The flattened instances are
        kept in self.instances as (path, cell, ports), and every node in self.nodes."""
        self._estimates = {}
        for estimate in estimates:
            self._estimates.setdefault(estimate.cell, []).append(estimate)
        for cell, rows in self._estimates.items():
            subcircuit = self.subcircuits.get(cell)
            if subcircuit is None or subcircuit.library:
                raise NetlistError(f"{rows[0].where}: cell {cell} of the estimates table has no schematic in {self.path}")

        found = []
        self.instances, self.nodes = [], set()
        self._expand(self.top, [], {}, dict(self.params), found, depth=0, estimated=None)
        names = [load.name for load in found]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise NetlistError(f"two capacitors flatten to the same variable: {', '.join(doubled)}")
        placed = {cell for _, cell, _ in self.instances}
        for cell, rows in self._estimates.items():
            if cell not in placed:
                raise NetlistError(f"{self.path} holds no instance of {cell} for the estimates ({rows[0].where})")
        return found

    def _node(self, name, path, ports):
        if name in ports:
            return ports[name]
        if name in self.globals:
            return "0" if name == "gnd" else name
        return ".".join([*path, name])

    def _expand(self, lines, path, ports, params, found, depth, estimated):
        if depth > 50:
            raise NetlistError(f"subcircuits nest deeper than 50 levels at {'.'.join(path)}")
        for line in lines:
            words = line.words
            name = words[0]
            self.nodes.update(self._node(net, path, ports) for net in element_nets(words))
            if name.startswith(PREFIX):
                # The table holds a drawn cell's loads, so a capacitor of its own would count twice
                if estimated is not None:
                    raise NetlistError(f"{line.where}: {name} is a wire load inside {estimated}, whose estimates "
                                       f"are in the table; a drawn cell keeps none of its own")
                found.append(self._capacitor(line, path, ports, params))
            elif name.startswith("x"):
                self._instance(line, path, ports, params, found, depth, estimated)

    def _capacitor(self, line, path, ports, params):
        words = line.words
        if len(words) != 4:
            raise NetlistError(f"{line.where}: a wire load reads 'cw_NAME node node value', got {' '.join(words)!r}")
        try:
            farads = evaluate(words[3], params, unit="f")
        except ValueError:
            raise NetlistError(f"{line.where}: bad capacitance {words[3]!r} on {words[0]}") from None
        if not math.isfinite(farads) or farads <= 0:
            raise NetlistError(f"{line.where}: capacitance of {words[0]} must be a number above zero, got {words[3]!r}")
        # A bare number is farads in SPICE, and a wire load of a nanofarad or more is a lost scale factor.
        if farads >= MAX_FARADS:
            raise NetlistError(f"{line.where}: {words[0]} = {words[3]!r} is {farads:g} F, too large for a wire load")
        nodes = tuple(self._node(node, path, ports) for node in words[1:3])
        return Load("_".join([*path, words[0]]), nodes, farads, line.where)

    def _instance(self, line, path, ports, params, found, depth, estimated):
        words = line.words
        positional = [word for word in words[1:] if "=" not in word and word != "params:"]
        overrides = [word for word in words[1:] if "=" in word]
        if not positional:
            raise NetlistError(f"{line.where}: instance {words[0]} names no subcircuit")
        *nets, model = positional
        subcircuit = self.subcircuits.get(model)
        if subcircuit is None and not self.strict:
            return
        if subcircuit is None:
            raise NetlistError(f"{line.where}: instance {words[0]} of unknown subcircuit {model!r}")
        if subcircuit.library:
            return
        if len(nets) != len(subcircuit.ports):
            raise NetlistError(f"{line.where}: instance {words[0]} has {len(nets)} nodes, {model} has {len(subcircuit.ports)} ports")

        inner_params = dict(self.params)
        for key, text in subcircuit.params.items():
            inner_params[key] = self._value(text, inner_params)
        for word in overrides:
            key, _, text = word.partition("=")
            inner_params[key] = self._value(text, params)
        for key, text in subcircuit.local:
            inner_params[key] = self._value(text, inner_params)

        inner_ports = {port: self._node(net, path, ports) for port, net in zip(subcircuit.ports, nets)}
        inner_path = [*path, words[0]]
        self.instances.append((".".join(inner_path), model, inner_ports))
        if model in self._estimates:
            found += self._estimated(subcircuit, inner_path, inner_ports)
            estimated = model
        self._expand(subcircuit.body, inner_path, inner_ports, inner_params, found, depth + 1, estimated)

    def _estimated(self, subcircuit, path, ports):
        names = self.aliases(subcircuit.name)
        found = []
        for estimate in self._estimates[subcircuit.name]:
            nodes = []
            for net in estimate.nets:
                canonical = canonical_net(names, net, subcircuit.name, estimate.where)
                nodes.append(ports[canonical] if canonical in ports else ".".join([*path, canonical]))
            found.append(Load(".".join([*path, estimate.key]), tuple(nodes), estimate.farads, estimate.where,
                              estimate, ".".join(path)))
        return found

    def flattened(self, cell):
        """Every node of every instance of a cell, by ngspice's name."""
        names = set(self.aliases(cell).values())
        return {ports.get(net, f"{path}.{net}") for path, model, ports in self.instances if model == cell
                for net in names}

    def aliases(self, cell):
        """{hierarchical name: canonical name} of every net of a cell, where the canonical name is the
        one a net has at its highest level (xtp.xs.in is in, xtp.xr.in is xtp.inr)."""
        if cell in self._aliases:
            return self._aliases[cell]
        subcircuit = self.subcircuits.get(cell)
        if subcircuit is None or subcircuit.library:
            raise NetlistError(f"no schematic of {cell}")
        names = {port: port for port in subcircuit.ports}
        self._alias(subcircuit, [], {port: port for port in subcircuit.ports}, names, depth=0)
        self._aliases[cell] = names
        return names

    def _alias(self, subcircuit, path, ports, names, depth):
        if depth > 50:
            raise NetlistError(f"subcircuits nest deeper than 50 levels at {'.'.join(path)}")
        for line in subcircuit.body:
            nets = element_nets(line.words)
            for net in nets:
                names.setdefault(".".join([*path, net]), ports.get(net, ".".join([*path, net])))
            inner = self.subcircuits.get(line.words[-1]) if line.words[0].startswith("x") else None
            positional = [word for word in line.words[1:] if "=" not in word and word != "params:"]
            if inner is None or inner.library or len(positional) - 1 != len(inner.ports):
                continue
            inner_ports = {port: ports.get(net, ".".join([*path, net])) for port, net in zip(inner.ports, nets)}
            self._alias(inner, [*path, line.words[0]], inner_ports, names, depth + 1)

    @staticmethod
    def _value(text, params):
        try:
            return evaluate(text, params)
        except ValueError:
            # Parameters that no wire load uses may hold expressions this reader does not know.
            return math.nan


def element_nets(words):
    """The nets of an element card, by its first letter; an instance's are all but its model."""
    kind = words[0][:1]
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word and word != "params:"]
        return positional[:-1]
    count = {"m": 4, "q": 3, "e": 4, "g": 4}.get(kind, 2)
    return [word for word in words[1:1 + count] if "=" not in word]


def canonical_net(names, net, cell, where):
    """A net of the estimates table, which must carry the name it has at its highest level."""
    canonical = names.get(net)
    if canonical is None:
        raise NetlistError(f"{where}: net {net} is not in the schematic of {cell}")
    if canonical != net:
        raise NetlistError(f"{where}: net {net} of {cell} is {canonical} at its highest level; name it so")
    return canonical


def one_per_net(found):
    """The budget variables of the loads: exactly one for each flattened net or net pair.

    Loads that land on one node, or on one pair of nodes, merge into one variable whose estimate
    is their sum and whose name joins theirs with '+' in sorted order: the core's row on outp
    and the top wire cw_outp make the variable cw_outp+xcore.outp. Such loads come from
    different files (a drawn cell's rows in the table, the top wires in the deck) and cannot be
    merged by hand. Two cw_ capacitors on one net can, so they are an error. budget-check then
    compares each load with its share of the variable's bound in its cell's extraction, and the
    whole variable with its bound in the macro's, where the net is whole."""
    groups, capacitors = {}, {}
    for load in found:
        key = frozenset(load.nodes)
        if len(key) < 2:
            raise NetlistError(f"{load.where}: {load.name} has both ends on {load.nodes[0]}")
        if not load.applied:
            if key in capacitors:
                first = capacitors[key]
                other = [node for node in load.nodes if node != "0"]
                what = f"net {other[0]}" if len(other) == 1 else f"pair {'/'.join(other)}"
                raise NetlistError(f"two variables on {what}: {first.name} ({first.where}) and "
                                   f"{load.name} ({load.where}); merge them into one")
            capacitors[key] = load
        groups.setdefault(key, []).append(load)
    return [Variable("+".join(sorted(load.name for load in loads)), loads[0].nodes, loads)
            for loads in groups.values()]


# Estimates table

def read_estimates(path):
    """Rows of the estimates table, checked for one row per net or net pair of each cell."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered or [word.strip() for word in numbered[0][1].split(",")] != ESTIMATE_FIELDS:
        raise NetlistError(f"{path}: the first row must read {','.join(ESTIMATE_FIELDS)}")

    found, seen = [], {}
    for number, line in numbered[1:]:
        where = f"{path}:{number}"
        fields = [word.strip().lower() for word in next(csv.reader([line]))]
        if len(fields) != 4 or not all(fields[1:]):
            raise NetlistError(f"{where}: a row reads cell,net_a,net_b,estimate_ff, got {line.strip()!r}")
        cell, net_a, net_b, text = fields
        if not cell:
            raise NetlistError(f"{where}: the row names no cell")
        try:
            farads = float(text) * 1e-15
        except ValueError:
            raise NetlistError(f"{where}: bad estimate {text!r}") from None
        if not math.isfinite(farads) or farads <= 0:
            raise NetlistError(f"{where}: the estimate must be a number of fF above zero, got {text!r}")
        if net_a == GROUND or net_a == net_b:
            raise NetlistError(f"{where}: {net_a},{net_b} is no net to ground and no pair of two nets")
        key = net_a if net_b == GROUND else f"{net_a}__{net_b}"
        pair = (cell, frozenset((net_a, net_b)))
        if pair in seen:
            raise NetlistError(f"{where}: a second variable on {' and '.join(sorted(pair[1] - {GROUND}))} of {cell} "
                               f"(first at line {seen[pair]}); merge the estimates into one")
        seen[pair] = number
        found.append(Estimate(cell, key, (net_a, net_b), farads, where))
    if not found:
        raise NetlistError(f"{path} holds no estimate")
    return found


def library_subcircuits(path, section, where):
    """Names of the subcircuits that a .lib section defines, through its includes and nested sections."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"{where}: cannot read library {path}: {error.strerror}") from None
    names, inside, found = [], False, False
    for text in lines:
        words = text.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".lib" and len(words) >= 3:
            names += library_subcircuits(locate(Path(path), unquote(words[1])), words[2].lower(), where)
        elif inside and keyword in (".include", ".inc") and len(words) >= 2:
            names += included_subcircuits(locate(Path(path), unquote(words[1])), where)
        elif inside and keyword == ".subckt" and len(words) >= 2:
            names.append(words[1].lower())
    if not found:
        raise NetlistError(f"{where}: library {path} has no section {section}")
    return names


def included_subcircuits(path, where):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{where}: cannot read {path}: {error.strerror}") from None
    return [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]


def loads(path, search=(), estimates=()):
    return Deck(path, search).loads(estimates)


def variables(path, search=(), estimates=()):
    return one_per_net(loads(path, search, estimates))
