# Liberty text: a writer for the characteriser, a small reader and its Boolean functions

import re
from dataclasses import dataclass, field

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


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
    names: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0
    lines: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    children = all

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {what}, not one")
        return found[0]

    def attribute(self, name):
        """The attribute with its line: a simple one's value is its text, a complex one's its list of words.
        Of a complex attribute given more than once, the first is taken."""
        found = [attribute for attribute in self.complex if attribute.name == name]
        if name in self.attributes:
            found.append(Attribute(name, self.attributes[name], self.lines[name]))
        return min(found, key=lambda attribute: attribute.line, default=None)

    def get(self, name, default=None):
        found = self.attribute(name)
        return default if found is None else found.value

    def values(self, key):
        """The numbers of a complex attribute such as index_1 or values, as one flat list."""
        for found in self.complex:
            if found.name == key:
                try:
                    return [float(number) for word in found.value for number in word.replace(",", " ").split()]
                except ValueError:
                    raise LibertyError(f"line {found.line}: {key} of {self.kind} ({self.name}) holds something that is no number") from None
        raise LibertyError(f"line {self.line}: {self.kind} ({self.name}) has no {key}")


# Writing

def number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def quoted(text):
    return f'"{text}"'


def table_text(kind, template, indices, rows, indent, digits=5):
    """A table group. rows is a list of lists for two indices, or one list for one index."""
    pad, inner = "  " * indent, "  " * (indent + 1)
    lines = [f"{pad}{kind} ({template}) {{"]
    for at, index in enumerate(indices, 1):
        lines.append(f'{inner}index_{at} ("{", ".join(number(value, digits) for value in index)}");')
    rows = rows if rows and isinstance(rows[0], (list, tuple)) else [rows]
    texts = [quoted(", ".join(number(value, digits) for value in row)) for row in rows]
    lines.append(f"{inner}values ( \\")
    lines += [f"{inner}  {text}{', ' if at < len(texts) - 1 else ' '}\\" for at, text in enumerate(texts)]
    lines.append(f"{inner});")
    lines.append(f"{pad}}}")
    return lines


# Boolean functions

def parse_function(text, where):
    """Liberty's function syntax as a tree: ('name', N), ('const', 0|1), ('not', x), ('and'|'or'|'xor', x, y)."""
    words = re.findall(r"\s+|[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|.", text)
    words = [word for word in words if not word.isspace()]
    at = 0

    def fail(problem):
        raise LibertyError(f'{where}: {problem} in the function "{text}"')

    def peek():
        return words[at] if at < len(words) else ""

    def take():
        nonlocal at
        at += 1
        return words[at - 1]

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = differ()
        while peek() in ("&", "*") or starts(peek()):
            if not starts(peek()):
                take()
            node = ("and", node, differ())
        return node

    def differ():
        node = inverted()
        while peek() == "^":
            take()
            node = ("xor", node, inverted())
        return node

    def inverted():
        if peek() == "!":
            take()
            return ("not", inverted())
        node = primary()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def primary():
        word = take() if at < len(words) else ""
        if word == "(":
            node = either()
            closing = take() if at < len(words) else ""
            if closing != ")":
                fail("a '(' that is never closed")
            return node
        if word in ("0", "1"):
            return ("const", int(word))
        if IDENTIFIER.fullmatch(word):
            return ("name", word)
        fail(f"unexpected {word!r}" if word else "a missing operand")

    def starts(word):
        return word == "(" or word == "!" or word in ("0", "1") or bool(IDENTIFIER.fullmatch(word))

    if not words:
        fail("nothing")
    tree = either()
    if at < len(words):
        fail(f"unexpected {words[at]!r}")
    return tree


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_in(part) for part in tree[1:]))


def evaluate(tree, levels):
    """0 or 1: the function's value at levels, which must give every name in it."""
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# Reading

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<open>/\*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\r?\n)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.VERBOSE | re.DOTALL)


def read(text, source="Liberty"):
    """The library group of a Liberty text. Raises LibertyError naming the line of anything it can't read."""
    return Reader(text, source).library()


def tokens(text, source):
    """(kind, text, line) of every token; strings lose their quotes and line continuations."""
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            snippet = text[at:at + 20].split("\n")[0]
            if text[at] == '"':
                raise LibertyError(f"{source}, line {line}: string that is never closed: {snippet}")
            raise LibertyError(f"{source}, line {line}: cannot read {snippet!r}")
        kind = match.lastgroup
        if kind == "open":
            raise LibertyError(f"{source}, line {line}: comment that is never closed")
        if kind == "string":
            found.append(("string", re.sub(r"\\\r?\n", "", match.group()[1:-1]), line))
        elif kind in ("punctuation", "word"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        at = match.end()
    return found


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.at = 0

    def fail(self, line, problem):
        raise LibertyError(f"{self.source}, line {line}: {problem}")

    def peek(self):
        if self.at < len(self.tokens):
            return self.tokens[self.at]
        last = self.tokens[-1][2] if self.tokens else 1
        return ("end", "", last)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def expect(self, text, context):
        kind, found, line = self.take()
        if found != text or kind != "punctuation":
            self.fail(line, f"expected '{text}' {context}, found {found or 'the end of the file'!r}")

    def arguments(self, name, line):
        words = []
        while True:
            kind, text, at = self.take()
            if kind == "punctuation" and text == ")" and not words:
                return words
            if kind not in ("word", "string"):
                self.fail(at, f"expected an argument of {name}, found {text or 'the end of the file'!r}")
            words.append(text)
            kind, text, at = self.take()
            if text == ")" and kind == "punctuation":
                return words
            if text != "," or kind != "punctuation":
                self.fail(at, f"expected ',' or ')' in the arguments of {name} (line {line}), found {text or 'the end of the file'!r}")

    def ended(self, name, line):
        """Take the ';' after an attribute; a line break may stand in for it."""
        kind, text, at = self.peek()
        if kind == "punctuation" and text == ";":
            self.take()
        elif at == line and kind != "end" and text != "}":
            self.fail(at, f"expected ';' after {name}, found {text!r}")

    def statements(self, parent):
        while True:
            kind, text, line = self.take()
            if kind == "punctuation" and text == "}":
                return
            if kind == "end":
                self.fail(parent.line, f"group {parent.kind} ({', '.join(parent.names)}) is never closed")
            if kind == "punctuation" and text == ";":
                continue
            if kind != "word":
                self.fail(line, f"expected an attribute or group name, found {text!r}")
            self.statement(parent, text, line)

    def statement(self, parent, name, line):
        kind, text, at = self.take()
        if kind == "punctuation" and text == ":":
            words = []
            while self.peek()[0] in ("word", "string") and self.peek()[2] == at:
                words.append(self.take()[1])
            if not words:
                self.fail(at, f"attribute {name} has no value")
            # Refuse a repeated simple attribute rather than pick one of its values
            if name in parent.attributes:
                self.fail(line, f"{name} of {parent.kind} ({parent.name}) is given twice, first on line {parent.lines[name]}")
            parent.attributes[name] = " ".join(words)
            parent.lines[name] = line
            self.ended(name, at)
        elif kind == "punctuation" and text == "(":
            words = self.arguments(name, line)
            if self.peek()[:2] == ("punctuation", "{"):
                self.take()
                group = Group(name, words, line=line)
                self.statements(group)
                parent.groups.append(group)
            else:
                parent.complex.append(Attribute(name, words, line))
                self.ended(name, self.tokens[self.at - 1][2])
        else:
            self.fail(at, f"expected ':' or '(' after {name}, found {text or 'the end of the file'!r}")

    def library(self):
        kind, text, line = self.take()
        if kind != "word" or text != "library":
            self.fail(line, f"expected a library group, found {text or 'nothing'!r}")
        self.expect("(", "after library")
        group = Group("library", self.arguments("library", line), line=line)
        self.expect("{", "to open the library")
        self.statements(group)
        kind, text, at = self.peek()
        if kind != "end":
            self.fail(at, f"text after the end of the library: {text!r}")
        return group


def table_shape(group):
    """(rows, columns) of a table group, checked against its values."""
    first = group.values("index_1")
    second = group.values("index_2") if any(found.name == "index_2" for found in group.complex) else None
    values = group.values("values")
    wanted = len(first) * (len(second) if second else 1)
    if len(values) != wanted:
        raise LibertyError(f"line {group.line}: {group.kind} has {len(values)} values for a table of {wanted}")
    return (len(first), len(second)) if second else (len(first),)
