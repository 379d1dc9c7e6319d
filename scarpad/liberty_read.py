# ----------------------------------------------------------------------------
# liberty_read.py    groups, attributes and tables of a Liberty file
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from scarpad import ScarpadError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\[ \t]*\r?\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, argument=None):
        for group in self.children(kind):
            if argument is None or group.arguments[:1] == [argument]:
                return group
        return None


def tokens(text, name):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise ScarpadError(f"{name}: cannot read Liberty near offset {position}")
        position = match.end()
        comment, string, continuation, punctuation, word = match.groups()
        if comment or continuation:
            continue
        found.append(string[1:-1] if string else punctuation or word)
    return found


def parse(text, name="Liberty"):
    """The top group of a Liberty text."""
    items = tokens(text, name)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != symbol:
            seen = items[position] if position < len(items) else "the end"
            raise ScarpadError(f"{name}: expected '{symbol}', found '{seen}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(items) and items[position] != ")":
            if items[position] != ",":
                values.append(items[position])
            position += 1
        expect(")")
        return values

    def group(kind):
        nonlocal position
        found = Group(kind, arguments())
        expect("{")
        while position < len(items) and items[position] != "}":
            word = items[position]
            position += 1
            if position < len(items) and items[position] == ":":
                position += 1
                if position >= len(items):
                    raise ScarpadError(f"{name}: attribute {word} has no value")
                found.attributes[word] = items[position]
                position += 1
                expect(";")
            elif position < len(items) and items[position] == "(":
                start = position
                values = arguments()
                if position < len(items) and items[position] == "{":
                    position = start
                    found.groups.append(group(word))
                else:
                    found.attributes[word] = values
                    if position < len(items) and items[position] == ";":
                        position += 1
            else:
                raise ScarpadError(f"{name}: cannot read '{word}' in {kind}")
        expect("}")
        return found

    if not items or items[0] != "library":
        raise ScarpadError(f"{name}: not a Liberty library")
    position = 1
    top = group("library")
    if position != len(items):
        raise ScarpadError(f"{name}: text after the library group")
    return top


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"Liberty {path} not found")
    return parse(path.read_text(errors="replace"), path.name)


def numbers(text, name):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise ScarpadError(f"{name}: '{text}' is not a list of numbers") from None


def table_values(table, name):
    """Rows of a table group as lists of floats."""
    values = table.attributes.get("values")
    if not values:
        raise ScarpadError(f"{name}: table {table.kind} has no values")
    return [numbers(row, name) for row in values]


def table_index(table, index, name):
    """index_1 or index_2 of a table group as a list of floats."""
    values = table.attributes.get(index)
    if not values:
        raise ScarpadError(f"{name}: table {table.kind} has no {index}")
    return numbers(values[0], name)
