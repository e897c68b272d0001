# ------------------------------------------------------------------------------
# zolin/liberty.py    reader and table lookup of the library's Liberty
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))',
                   re.DOTALL)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [one for one in self.groups if one.kind == kind]

    def one(self, kind, name=None):
        found = [one for one in self.groups if one.kind == kind and (name is None or one.name == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups"
                               + (f" named {name}" if name else ""))
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} has no {name}")
        try:
            return float(self.attributes[name])
        except ValueError as error:
            raise LibertyError(f"{self.kind} {self.name}: {name} is not a number") from error


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"unreadable text at character {position}")
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if comment is not None or (string is None and mark is None and word is None):
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        else:
            yield ("word", word)


def parse(text):
    stream = list(tokens(text))
    index = 0

    def take():
        nonlocal index
        if index >= len(stream):
            raise LibertyError("the file ends inside a group")
        index += 1
        return stream[index - 1]

    def arguments():
        found = []
        while True:
            kind, value = take()
            if (kind, value) == ("mark", ")"):
                return found
            if (kind, value) != ("mark", ","):
                found.append(value)

    def group(kind, name):
        node = Group(kind, name)
        while True:
            kind_token, word = take()
            if (kind_token, word) == ("mark", "}"):
                return node
            if kind_token == "mark":
                raise LibertyError(f"unexpected {word!r} in {node.kind} {node.name}")
            mark = take()
            if mark == ("mark", ":"):
                _, value = take()
                if take() != ("mark", ";"):
                    raise LibertyError(f"{node.kind} {node.name}: {word} has no ';'")
                node.attributes[word] = value
            elif mark == ("mark", "("):
                values = arguments()
                after = take()
                if after == ("mark", "{"):
                    node.groups.append(group(word, ", ".join(values)))
                elif after == ("mark", ";"):
                    node.complex.setdefault(word, []).append(values)
                else:
                    raise LibertyError(f"{node.kind} {node.name}: {word}(...) is not closed")
            else:
                raise LibertyError(f"{node.kind} {node.name}: {word} is neither an attribute "
                                   "nor a group")

    kind, word = take()
    if word != "library" or take() != ("mark", "("):
        raise LibertyError("the file does not start with a library group")
    name = ", ".join(arguments())
    if take() != ("mark", "{"):
        raise LibertyError("the library group does not open")
    library = group("library", name)
    if index != len(stream):
        raise LibertyError("text follows the library group")
    return library


def read(path):
    path = Path(path)
    try:
        return parse(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from error
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple


def numbers(text):
    try:
        return tuple(float(one) for one in text.replace(",", " ").split())
    except ValueError as error:
        raise LibertyError(f"{text!r} is not a list of numbers") from error


def table(library, timing, kind):
    """A delay or slew table of a timing group, over its template's indices."""
    node = timing.one(kind)
    template = library.one("lu_table_template", node.name)
    slews = numbers(template.complex["index_1"][0][0])
    loads = numbers(template.complex["index_2"][0][0])
    rows = tuple(numbers(row) for row in node.complex.get("values", [[]])[0])
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{kind} is not {len(slews)} x {len(loads)}")
    return Table(slews, loads, rows)


def _bracket(axis, value):
    if not axis[0] <= value <= axis[-1]:
        raise LibertyError(f"{value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    return len(axis) - 2, 1.0


def lookup(found, slew, load):
    """Bilinear value inside the table; a point outside it fails."""
    row, down = _bracket(found.slews, slew)
    column, across = _bracket(found.loads, load)
    corners = [[found.values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    near = corners[0][0] * (1 - across) + corners[0][1] * across
    far = corners[1][0] * (1 - across) + corners[1][1] * across
    return near * (1 - down) + far * down
