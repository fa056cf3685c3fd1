"""Liberty groups: a writer for the characteriser and a reader for the views made from its files."""

import re
from pathlib import Path


class LibertyError(Exception):
    pass


class Quoted(str):
    """A value that is written inside double quotes."""


class Group:
    def __init__(self, kind, name="", entries=None):
        self.kind, self.name, self.entries = kind, name, list(entries or [])

    def add(self, *entries):
        self.entries += entries
        return self

    def set(self, key, value):
        self.entries.append((key, value))
        return self

    def complex(self, key, *values):
        self.entries.append((key, list(values)))
        return self

    @property
    def groups(self):
        return [entry for entry in self.entries if isinstance(entry, Group)]

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.all(kind):
            if name is None or group.name == name:
                return group
        return None

    def get(self, key, default=None):
        for entry in self.entries:
            if isinstance(entry, tuple) and entry[0] == key:
                return entry[1]
        return default

    def number(self, key):
        value = self.get(key)
        if value is None:
            raise LibertyError(f"{self.kind} ({self.name}) has no {key}")
        return float(value)

    def table(self, kind):
        """(index_1, index_2 or None, values as rows) of a table group inside this one, or None."""
        group = self.first(kind)
        if group is None:
            return None
        axes = [numbers(group.get(f"index_{at}")) if group.get(f"index_{at}") is not None else None for at in (1, 2)]
        rows = [numbers([row]) for row in group.get("values")]
        return axes[0], axes[1], rows


def numbers(values):
    """The floats in a complex attribute's quoted lists."""
    if values is None:
        return []
    text = ",".join(values if isinstance(values, list) else [values])
    return [float(word) for word in re.findall(r"[^\s,]+", text)]


def number_text(value):
    return f"{value:.6g}"


def row_text(values):
    return Quoted(", ".join(number_text(value) for value in values))


def _value_text(value):
    if isinstance(value, Quoted):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number_text(value)
    return str(value)


def write(group, indent=0):
    """The text of a group and everything in it."""
    pad = "  " * indent
    lines = [f"{pad}{group.kind} ({group.name}) {{"]
    for entry in group.entries:
        if isinstance(entry, Group):
            lines.append(write(entry, indent + 1))
        elif isinstance(entry[1], list):
            values = [_value_text(value) for value in entry[1]]
            if len(values) > 1 and all(isinstance(value, Quoted) for value in entry[1]):
                joined = (", \\\n" + pad + "    ").join(values)
                lines.append(f"{pad}  {entry[0]} ( \\\n{pad}    {joined} \\\n{pad}  );")
            else:
                lines.append(f"{pad}  {entry[0]} ({', '.join(values)});")
        else:
            # a string of several rows, such as a statetable's, is continued under its first row
            text = (" \\\n" + " " * (len(pad) + len(entry[0]) + 6)).join(_value_text(entry[1]).split("\n"))
            lines.append(f"{pad}  {entry[0]} : {text};")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def _tokens(text, path):
    line, at = 1, 0
    while at < len(text):
        match = _TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[at:at + 20]!r}")
        if match[1] is not None:
            yield line, "string", match[1]
        elif match[2]:
            yield line, match[2], match[2]
        elif match[3]:
            yield line, "word", match[3]
        line += match[0].count("\n")
        at = match.end()


def parse(text, path="<liberty>"):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text, path))
    at = 0

    def take(*kinds):
        nonlocal at
        if at >= len(tokens):
            raise LibertyError(f"{path}: the text ends inside a group")
        line, kind, word = tokens[at]
        if kinds and kind not in kinds:
            raise LibertyError(f"{path}:{line}: expected {' or '.join(kinds)}, found {word!r}")
        at += 1
        return line, kind, word

    def value(kind, word):
        return Quoted(re.sub(r"\s*\\\n\s*", "\n", word)) if kind == "string" else word

    def name_text(word):
        return f'"{word}"' if isinstance(word, Quoted) and re.search(r"[\s,]", word) else word

    def body(group):
        while tokens[at][1] != "}":
            _, _, key = take("word")
            line, kind, _ = take(":", "(")
            if kind == ":":
                _, kind, word = take("word", "string")
                group.entries.append((key, value(kind, word)))
                if at < len(tokens) and tokens[at][1] == ";":
                    take(";")
                continue
            values = []
            while tokens[at][1] != ")":
                _, kind, word = take("word", "string", ",")
                if kind != ",":
                    values.append(value(kind, word))
            take(")")
            if at < len(tokens) and tokens[at][1] == "{":
                take("{")
                child = Group(key, ", ".join(map(name_text, values)))
                body(child)
                take("}")
                group.entries.append(child)
            else:
                group.entries.append((key, values))
                if at < len(tokens) and tokens[at][1] == ";":
                    take(";")

    _, _, kind = take("word")
    take("(")
    name = take("word", "string")[2] if tokens[at][1] != ")" else ""
    take(")")
    take("{")
    top = Group(kind, name)
    body(top)
    take("}")
    return top


def read(path):
    with open(path) as stream:
        return parse(stream.read(), str(path))


def read_cell(path, name):
    """(the library group, the group of cell NAME) of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    top = read(path)
    group = top.first("cell", name)
    if group is None:
        raise LibertyError(f"{path}: no cell {name}")
    return top, group
