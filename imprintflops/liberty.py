import math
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

    def number(self, name):
        """A simple attribute read as a finite number, or None where the group does not give it."""
        attribute = self.attributes.get(name)
        if attribute is None:
            return None
        return finite(attribute.value, f"{self.kind} {self.name}: {name}", self.source, attribute.line)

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
            check_shape(rows, index_1, index_2, where)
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


# NUMBERS

def finite(text, name, where, line):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}:{line}: {name}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}:{line}: {name}: {text.strip()!r} is not a finite number")
    return value


def numbers(arguments, name, where, line):
    return [finite(item, name, where, line) for argument in arguments for item in argument.split(",")]


def refuse_infinite(text, name, where, line):
    """Refuses any comma-separated word that Python reads as nan, inf or a number past the float range, in any
    attribute, so that no reader's float() takes one."""
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise LibertyError(f"{where}:{line}: {name}: {item.strip()!r} is not a finite number")


def check_shape(rows, index_1, index_2, where):
    shape = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: values do not fill the {shape[0]} x {shape[1]} grid of its indices")


def check_table(group, templates):
    """A table group's values against its own indices, or those of its template where it gives none."""
    for name in TABLE_ATTRIBUTES:
        found = [attribute for attribute in group.complex if attribute.name == name]
        if len(found) > 1:
            raise LibertyError(f"{group.source}:{found[1].line}: {name} is given twice in {group.kind} "
                               f"({', '.join(group.names)}), first on line {found[0].line}")
    if group.floats("values") is None:
        return
    template = templates.get(group.name)
    indices = {}
    for name in ("index_1", "index_2", "index_3"):
        own = group.floats(name)
        indices[name] = own if own is not None or template is None else template.floats(name)
    # A scalar table has no indices, and three-dimensional tables are not read
    if indices["index_1"] is None or indices["index_3"] is not None:
        return
    check_shape(group.floats("values"), indices["index_1"], indices["index_2"],
                f"{group.source}:{group.line}: {group.kind}")


# PARSER

def table_rows(arguments, name, where, line):
    rows = [numbers([argument], name, where, line) for argument in arguments]
    if not rows or any(not row for row in rows):
        raise LibertyError(f"{where}:{line}: {name} has an empty list")
    return rows


def parse(text, where="<text>"):
    stream = tokens(text, where)
    stack, top, templates = [], [], {}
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
            group = stack.pop()
            if any(attribute.name in TABLE_ATTRIBUTES for attribute in group.complex):
                check_table(group, templates)
            if len(stack) == 1 and group.kind.endswith("_template"):
                templates[group.name] = group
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
            group = stack[-1]
            if name in group.attributes:
                raise LibertyError(f"{where}:{line}: {name} is given twice in {group.kind} ({', '.join(group.names)}), "
                                   f"first on line {group.attributes[name].line}")
            refuse_infinite(attribute, name, where, line)
            group.attributes[name] = Attribute(name, attribute, line)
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
            for argument in arguments:
                refuse_infinite(argument, name, where, line)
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
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise LibertyError(f"{path}: empty")
    return parse(text, str(path))
