# LVS netlist reader

import math
import re
from dataclasses import dataclass, field

GRID_NM = 5

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = {"rppd": "rppd"}
TIE_MODELS = ("ntap1", "ptap1")

SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
}

NUMBER = re.compile(
    r"^(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[fpnumk])?$",
    re.IGNORECASE,
)

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class NetlistError(Exception):
    """A netlist that cannot be read, with the file and line it concerns."""


@dataclass
class Device:
    name: str
    kind: str
    nets: tuple
    model: str
    parameters: dict
    ng: int = 1
    m: int = 1
    bends: int = 0
    value: float | None = None


@dataclass
class Netlist:
    path: str
    name: str
    ports: list
    pininfo: dict
    devices: list = field(default_factory=list)


def parse_number(text):
    """Return the value of a SPICE number such as '0.13u', '1meg' or '4e-6'."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"cannot read '{text}' as a number")
    suffix = (match.group("suffix") or "").lower()
    value = float(match.group("mantissa")) * SCALE.get(suffix, 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is out of range")
    return value


def to_nanometres(value):
    """Return a length in metres as whole nanometres, or None when it is not one."""
    nanometres = value * 1e9
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-3:
        return None
    return whole


@dataclass
class Statement:
    first: int
    last: int
    text: str

    def where(self):
        if self.first == self.last:
            return f"line {self.first}"
        return f"lines {self.first}-{self.last}"


class Reader:
    def __init__(self, path):
        self.path = str(path)

    def fail(self, statement, problem):
        raise NetlistError(f'{self.path}, {statement.where()}: {problem}: "{statement.text}"')

    def statements(self):
        try:
            with open(self.path, "rb") as handle:
                data = handle.read()
        except OSError as error:
            raise NetlistError(f"{self.path}: cannot read the netlist ({error.strerror})") from None
        try:
            lines = data.decode("utf-8").splitlines()
        except UnicodeDecodeError as error:
            number = data.count(b"\n", 0, error.start) + 1
            text = data.split(b"\n")[number - 1].decode("utf-8", errors="replace").strip()
            raise NetlistError(f'{self.path}, line {number}: the line is not UTF-8 text: "{text}"') from None
        self.line_count = len(lines)

        statements = []
        for number, raw in enumerate(lines, start=1):
            text = raw.strip()
            if not text:
                continue
            if text.startswith("*"):
                if text.upper().startswith("*.PININFO"):
                    statements.append(Statement(number, number, text))
                continue
            if text.startswith("+"):
                if not statements or statements[-1].text.startswith("*"):
                    raise NetlistError(
                        f'{self.path}, line {number}: continuation line without a statement to continue: "{text}"'
                    )
                previous = statements[-1]
                previous.text = f"{previous.text} {text[1:].strip()}".strip()
                previous.last = number
                continue
            statements.append(Statement(number, number, text))
        return statements

    def read(self):
        subckt = None
        ends = None
        netlist = None
        names = set()

        for statement in self.statements():
            words = strip_comment(statement.text.split())
            if not words:
                continue
            keyword = words[0].lower()

            # Handle control lines
            if keyword == ".end":
                if subckt is None:
                    self.fail(statement, "no .subckt before .end")
                break
            if keyword == ".subckt":
                if subckt is not None:
                    self.fail(statement, f"a second .subckt (the first is at {subckt.where()})")
                subckt = statement
                netlist = self.subckt(statement, words)
                continue
            if keyword == ".ends":
                if subckt is None or ends is not None:
                    self.fail(statement, ".ends without an open .subckt")
                if len(words) > 1 and words[1] != netlist.name:
                    self.fail(statement, f".ends names '{words[1]}' but the open .subckt is '{netlist.name}'")
                ends = statement
                continue
            if keyword.startswith("."):
                self.fail(statement, f"unsupported control line '{words[0]}'")

            # Check a body line
            if subckt is None:
                self.fail(statement, "no .subckt before this line")
            if ends is not None:
                self.fail(statement, f"line after the .ends of '{netlist.name}'")
            if keyword == "*.pininfo":
                self.pininfo(statement, words, netlist)
                continue

            device = self.device(statement, words)
            if device.name in names:
                self.fail(statement, f"device name '{device.name}' is used twice")
            names.add(device.name)
            netlist.devices.append(device)

        if subckt is None:
            raise NetlistError(f"{self.path}, line {self.line_count}: end of file without a .subckt")
        if ends is None:
            self.fail(subckt, f"the .subckt '{netlist.name}' has no .ends")
        return netlist

    def subckt(self, statement, words):
        if len(words) < 2:
            self.fail(statement, ".subckt without a name")
        ports = words[2:]
        for port in ports:
            if "=" in port or ":" in port:
                self.fail(statement, f"parameters on the .subckt line are not supported ('{port}')")
        if len(set(ports)) != len(ports):
            self.fail(statement, "a port is listed twice")
        return Netlist(path=self.path, name=words[1], ports=ports, pininfo={})

    def pininfo(self, statement, words, netlist):
        for item in words[1:]:
            pin, _, direction = item.rpartition(":")
            if not pin or direction.upper() not in DIRECTIONS:
                self.fail(statement, f"cannot read the pin entry '{item}'")
            if pin not in netlist.ports:
                self.fail(statement, f"pin '{pin}' is not a port of '{netlist.name}'")
            netlist.pininfo[pin] = DIRECTIONS[direction.upper()]

    def device(self, statement, words):
        letter = words[0][0].upper()
        if letter == "X":
            self.fail(
                statement,
                "instance lines with an X prefix are not accepted; write the netlist with "
                "xschem's LVS option and 'Use spiceprefix' turned off",
            )
        if letter == "M":
            return self.mos(statement, words)
        if letter == "R":
            return self.resistor(statement, words)
        self.fail(statement, f"device letter '{words[0][0]}' is not supported (only M and R)")

    def mos(self, statement, words):
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            self.fail(statement, "a MOS line needs four nets and a model")
        model = words[5]
        if model not in MOS_MODELS:
            self.fail(statement, f"unknown model '{model}' (accepted: {', '.join(MOS_MODELS)})")
        values = self.assignments(statement, words[6:], {"w", "l", "ng", "m"})

        # Check sizes against the grid
        width, length = self.size(statement, values)
        ng = self.count(statement, values, "ng")
        m = self.count(statement, values, "m")
        width_nm = to_nanometres(width)
        if not width_nm or width_nm % (GRID_NM * ng):
            self.fail(
                statement,
                f"w={values['w']} split into ng={ng} fingers is off the {GRID_NM} nm grid",
            )
        self.on_grid(statement, values, "l", length)

        return Device(
            name=words[0],
            kind=MOS_MODELS[model],
            nets=tuple(words[1:5]),
            model=model,
            parameters={"w": width, "l": length},
            ng=ng,
            m=m,
        )

    def resistor(self, statement, words):
        # R name plus minus value $SUB=body $[model] w= l= b= m=
        if len(words) >= 4 and words[3] in TIE_MODELS:
            return self.tie(statement, words)
        if len(words) < 4 or any("=" in word for word in words[1:4]):
            self.fail(statement, "a resistor line needs two nets and a value")
        value = self.number(statement, words[3], "value")

        body = None
        model = None
        rest = []
        for word in words[4:]:
            if word.upper().startswith("$SUB="):
                body = word[5:]
            elif word.startswith("$[") and word.endswith("]"):
                model = word[2:-1]
            else:
                rest.append(word)
        if model is None:
            self.fail(statement, "the resistor has no $[model] field")
        if model not in RESISTOR_MODELS:
            self.fail(statement, f"unknown model '{model}' (accepted: {', '.join(RESISTOR_MODELS)})")
        if not body:
            self.fail(statement, "the resistor has no $SUB= body net")
        values = self.assignments(statement, rest, {"w", "l", "b", "m"})

        # Check sizes against the grid
        width, length = self.size(statement, values)
        self.on_grid(statement, values, "w", width)
        self.on_grid(statement, values, "l", length)
        bends = self.count(statement, values, "b", least=0, default=0)
        m = self.count(statement, values, "m")

        return Device(
            name=words[0],
            kind=RESISTOR_MODELS[model],
            nets=(words[1], words[2], body),
            model=model,
            parameters={"w": width, "l": length},
            m=m,
            bends=bends,
            value=value,
        )

    def tie(self, statement, words):
        # R name well_or_substrate rail ntap1|ptap1 A= P=, a well or substrate tie with no PCell of its own
        values = self.assignments(statement, words[4:], {"a", "p"})
        for key in ("a", "p"):
            if key not in values:
                self.fail(statement, f"the parameter {key.upper()} is missing")
            if self.number(statement, values[key], key.upper()) <= 0:
                self.fail(statement, f"{key.upper()}={values[key]} is not positive")
        return Device(name=words[0], kind="tie", nets=(words[1], words[2]), model=words[3], parameters={})

    def assignments(self, statement, words, known):
        values = {}
        for word in words:
            key, equals, text = word.partition("=")
            key = key.lower()
            if not equals or not key or not text:
                self.fail(statement, f"cannot read the field '{word}'")
            if key not in known:
                self.fail(statement, f"unknown parameter '{key}'")
            if key in values:
                self.fail(statement, f"parameter '{key}' is given twice")
            values[key] = text
        return values

    def number(self, statement, text, name):
        try:
            return parse_number(text)
        except ValueError:
            self.fail(statement, f"cannot read {name}={text} as a number")

    def size(self, statement, values):
        sizes = []
        for key in ("w", "l"):
            if key not in values:
                self.fail(statement, f"the parameter {key} is missing")
            size = self.number(statement, values[key], key)
            if size <= 0:
                self.fail(statement, f"{key}={values[key]} is not positive")
            sizes.append(size)
        return sizes

    def on_grid(self, statement, values, key, size):
        nanometres = to_nanometres(size)
        if not nanometres or nanometres % GRID_NM:
            self.fail(statement, f"{key}={values[key]} is not on the {GRID_NM} nm grid")

    def count(self, statement, values, key, least=1, default=1):
        if key not in values:
            return default
        try:
            number = parse_number(values[key])
        except ValueError:
            number = None
        if number is None or number != int(number) or number < least:
            kind = "positive" if least > 0 else "non-negative"
            self.fail(statement, f"{key}={values[key]} is not a {kind} whole number")
        return int(number)


def strip_comment(words):
    # A lone '$' starts an inline comment; '$SUB=' and '$[model]' are fields of the rppd line.
    for index, word in enumerate(words):
        if word == "$":
            return words[:index]
    return words


def read_netlist(path):
    """Read an LVS netlist written by xschem and return its one subcircuit."""
    return Reader(path).read()
