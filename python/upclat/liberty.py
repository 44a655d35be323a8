# Liberty text: a writer for the characteriser and a small reader

import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {what}, not one")
        return found[0]

    def values(self, key):
        """The numbers of a complex attribute such as index_1 or values, as one flat list."""
        for name, words in self.complex:
            if name == key:
                try:
                    return [float(number) for word in words for number in word.replace(",", " ").split()]
                except ValueError:
                    raise LibertyError(f"line {self.line}: {key} of {self.kind} ({self.name}) holds something that is no number") from None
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


# Reading

TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|\\\n|[(){}:;,]|[^\s(){}:;,"]+|\n', re.S)


def read(text, source="Liberty"):
    """The top group of a Liberty text. Raises LibertyError naming the line of anything it can't read."""
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        word = match[0]
        if word.startswith(("/*", "//")) or word == "\\\n":
            line += word.count("\n")
            continue
        if word == "\n":
            line += 1
            continue
        tokens.append((word, line))
        line += word.count("\n")
    gaps = TOKEN.sub("", text).strip()
    if gaps:
        raise LibertyError(f"{source}: cannot read {gaps[:40]!r}")
    top, at = _group(tokens, 0, source)
    if at != len(tokens):
        raise LibertyError(f"{source}: line {tokens[at][1]}: text after the end of {top.kind} ({top.name})")
    return top


def _group(tokens, at, source):
    def fail(message):
        where = tokens[at][1] if at < len(tokens) else (tokens[-1][1] if tokens else 1)
        raise LibertyError(f"{source}: line {where}: {message}")

    if at >= len(tokens):
        fail("the text ends where a group should start")
    kind, line = tokens[at]
    names, at = _arguments(tokens, at + 1, fail)
    if at >= len(tokens) or tokens[at][0] != "{":
        fail(f"{kind} has no {{")
    group = Group(kind, names, line=line)
    at += 1
    while True:
        if at >= len(tokens):
            fail(f"{kind} ({group.name}) is not closed")
        word = tokens[at][0]
        if word == "}":
            return group, at + 1
        following = tokens[at + 1][0] if at + 1 < len(tokens) else ""
        if following == ":":
            end = at + 2
            while end < len(tokens) and tokens[end][0] not in (";", "}"):
                end += 1
            if end >= len(tokens) or tokens[end][0] != ";" or end == at + 2:
                at = min(end, len(tokens) - 1)
                fail(f"the attribute {word} is not ended by ;")
            group.attributes[word] = " ".join(token.strip('"') for token, _ in tokens[at + 2:end])
            at = end + 1
        elif following == "(":
            arguments, end = _arguments(tokens, at + 1, fail)
            if end < len(tokens) and tokens[end][0] == "{":
                child, at = _group(tokens, at, source)
                group.groups.append(child)
            elif end < len(tokens) and tokens[end][0] == ";":
                group.complex.append((word, arguments))
                at = end + 1
            else:
                at = end
                fail(f"{word} (...) is followed by neither {{ nor ;")
        else:
            at += 1
            fail(f"unexpected {word!r} in {kind} ({group.name})")


def _arguments(tokens, at, fail):
    if at >= len(tokens) or tokens[at][0] != "(":
        fail("a ( is missing")
    words, at = [], at + 1
    while at < len(tokens) and tokens[at][0] != ")":
        if tokens[at][0] != ",":
            words.append(tokens[at][0].strip('"'))
        at += 1
    if at >= len(tokens):
        fail("a ) is missing")
    return words, at + 1


def table_shape(group):
    """(rows, columns) of a table group, checked against its values."""
    first = group.values("index_1")
    second = group.values("index_2") if any(name == "index_2" for name, _ in group.complex) else None
    values = group.values("values")
    wanted = len(first) * (len(second) if second else 1)
    if len(values) != wanted:
        raise LibertyError(f"line {group.line}: {group.kind} has {len(values)} values for a table of {wanted}")
    return (len(first), len(second)) if second else (len(first),)
