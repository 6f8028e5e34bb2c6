import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    [ \t\r\f]*
    (?:
        (?P<newline>\n)
      | (?P<continuation>\\\r?\n)
      | (?P<comment>/\*.*?\*/)
      | (?P<open_comment>/\*)
      | (?P<string>"[^"\n]*")
      | (?P<open_string>")
      | (?P<word>[^\s"(){}:;,\\]+)
      | (?P<punctuation>[(){}:;,])
      | (?P<other>.)
    )
""", re.VERBOSE | re.DOTALL)

# Attributes read as numbers when the file is read, so that a garbled table fails at its line
TABLE_ATTRIBUTES = ("index_1", "index_2", "index_3", "values")


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    value: object
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    source: str = ""
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def get(self, name, default=None):
        attribute = self.attributes.get(name)
        return default if attribute is None else attribute.value

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        return found[0] if len(found) == 1 else None

    def complex_values(self, name):
        return [attribute.value for attribute in self.complex if attribute.name == name]

    def floats(self, name):
        found = self.complex_values(name)
        return found[0] if len(found) == 1 else None

    def table(self):
        """Index lists and rows of a table group; a table of one index has one row."""
        where = f"{self.source}:{self.line}: {self.kind}"
        rows, index_1, index_2 = self.floats("values"), self.floats("index_1"), self.floats("index_2")
        if rows is None:
            raise LibertyError(f"{where} has no values")
        if index_1 is not None:
            shape = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
            if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
                raise LibertyError(f"{where}: values do not fill the {shape[0]} x {shape[1]} grid of its indices")
        return Table(index_1, index_2, rows, self.line)


@dataclass
class Table:
    index_1: list
    index_2: list
    rows: list
    line: int


# TOKENS

KIND_NAMES = {"value": "a name or value"}


def tokens(text, where):
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "newline" or kind == "continuation":
            line += 1
        elif kind == "word" or kind == "string":
            yield "value", value if kind == "word" else value[1:-1], line
        elif kind == "punctuation":
            yield value, value, line
        elif kind == "comment":
            line += value.count("\n")
        elif kind == "open_comment":
            raise LibertyError(f"{where}:{line}: comment is not closed")
        elif kind == "open_string":
            raise LibertyError(f"{where}:{line}: string is not closed on its line")
        else:
            raise LibertyError(f"{where}:{line}: cannot read {value!r}")


# PARSER

def numbers(arguments, name, where, line):
    items = [item for argument in arguments for item in argument.split(",")]
    try:
        return [float(item) for item in items]
    except ValueError:
        bad = next(item for item in items if not is_number(item))
        raise LibertyError(f"{where}:{line}: {name}: {bad.strip()!r} is not a number") from None


def is_number(item):
    try:
        float(item)
    except ValueError:
        return False
    return True


def table_rows(arguments, name, where, line):
    rows = [numbers([argument], name, where, line) for argument in arguments]
    if not rows or any(not row for row in rows):
        raise LibertyError(f"{where}:{line}: {name} has an empty list")
    return rows


def parse(text, where="<text>"):
    stream = tokens(text, where)
    stack, top = [], []
    last_line = 1

    def expect(kinds, after):
        nonlocal last_line
        for kind, value, line in stream:
            last_line = line
            if kind not in kinds:
                wanted = " or ".join(KIND_NAMES.get(kind, repr(kind)) for kind in kinds)
                raise LibertyError(f"{where}:{line}: {value!r} where {wanted} should follow {after}")
            return kind, value, line
        raise LibertyError(f"{where}:{last_line}: file ends after {after}")

    for kind, value, line in stream:
        last_line = line
        if kind == "}":
            if not stack:
                raise LibertyError(f"{where}:{line}: '}}' closes no group")
            stack.pop()
            continue
        if kind != "value":
            raise LibertyError(f"{where}:{line}: {value!r} where a statement should start")

        name = value
        kind, _, _ = expect((":", "("), name)
        if kind == ":":
            _, attribute, _ = expect(("value",), f"{name} :")
            expect((";",), f"{name} : {attribute}")
            if not stack:
                raise LibertyError(f"{where}:{line}: attribute {name} outside the library group")
            stack[-1].attributes[name] = Attribute(name, attribute, line)
            continue

        arguments = []
        while True:
            kind, argument, _ = expect(("value", ")"), f"{name} (")
            if kind == ")":
                break
            arguments.append(argument)
            kind, _, _ = expect((",", ")"), f"{name} ( ... {argument}")
            if kind == ")":
                break

        kind, _, _ = expect((";", "{"), f"{name} (...)")
        if kind == "{":
            group = Group(name, arguments, line, where)
            (stack[-1].groups if stack else top).append(group)
            stack.append(group)
            continue
        if not stack:
            raise LibertyError(f"{where}:{line}: attribute {name} outside the library group")
        if name == "values":
            stack[-1].complex.append(Attribute(name, table_rows(arguments, name, where, line), line))
        elif name in TABLE_ATTRIBUTES:
            stack[-1].complex.append(Attribute(name, numbers(arguments, name, where, line), line))
        else:
            stack[-1].complex.append(Attribute(name, arguments, line))

    if stack:
        open_group = stack[-1]
        raise LibertyError(f"{where}:{last_line}: file ends inside {open_group.kind} "
                           f"({', '.join(open_group.names)}) of line {open_group.line}")
    libraries = [group for group in top if group.kind == "library"]
    if len(top) != 1 or len(libraries) != 1:
        raise LibertyError(f"{where}: {len(top)} top-level groups, {len(libraries)} of them a library; "
                           "a Liberty file holds one library group")
    return libraries[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text ({error.reason} at byte {error.start})") from None
    if not text.strip():
        raise LibertyError(f"{path}: empty")
    return parse(text, str(path))
