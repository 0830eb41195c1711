"""Reading LEF files: the kit's I/O and technology LEF, and our own abstracts."""

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path


class LefError(Exception):
    pass


BLOCK_KEYWORDS = {
    "MACRO", "SITE", "PIN", "PORT", "OBS", "LAYER", "VIA", "VIARULE", "UNITS",
    "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "BEGINEXT",
}
TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')


@dataclass
class Statement:
    tokens: list
    line: int

    @property
    def keyword(self):
        return self.tokens[0].upper()


@dataclass
class Block:
    keyword: str
    name: str
    line: int
    statements: list = field(default_factory=list)
    children: list = field(default_factory=list)

    def find(self, keyword):
        return [s for s in self.statements if s.keyword == keyword]

    def blocks(self, keyword):
        return [b for b in self.children if b.keyword == keyword]


def _statements(text, path):
    pending, start = [], None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = [t for t in TOKEN.findall(line) if not t.startswith("#")]
        for token in tokens:
            if not pending and token != ";":
                start = number
            if token == ";":
                if pending:
                    yield Statement(pending, start), True
                pending = []
            else:
                pending.append(token)

        # Block openers and END carry no semicolon and end at the line end.
        if pending and start == number and (
            pending[0].upper() in BLOCK_KEYWORDS or pending[0].upper() == "END"
        ):
            yield Statement(pending, start), False
            pending = []

    if pending:
        raise LefError(f"{path}:{start}: statement '{' '.join(pending[:4])}' has no ';'")


def read_lef(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, path)


def parse(text, path="<text>"):
    """The block tree of a LEF text; path only names it in errors."""
    root = Block("LIBRARY", str(path), 0)
    stack = [root]
    for statement, closed in _statements(text, path):
        if closed:
            stack[-1].statements.append(statement)
            continue

        if statement.keyword != "END":
            name = statement.tokens[1] if len(statement.tokens) > 1 else ""
            if statement.keyword in ("UNITS", "PROPERTYDEFINITIONS"):
                name = ""
            block = Block(statement.keyword, name, statement.line)
            stack[-1].children.append(block)
            stack.append(block)
            continue

        name = statement.tokens[1] if len(statement.tokens) > 1 else ""
        if len(stack) == 1:
            if name.upper() == "LIBRARY":
                return root
            raise LefError(f"{path}:{statement.line}: END {name} closes nothing")
        block = stack.pop()
        if block.keyword in ("PORT", "OBS"):
            matches = name == ""
        elif block.keyword in ("UNITS", "PROPERTYDEFINITIONS"):
            matches = name.upper() == block.keyword
        else:
            matches = name == block.name
        if not matches:
            raise LefError(
                f"{path}:{statement.line}: END {name} does not close "
                f"{block.keyword} {block.name} of line {block.line}"
            )

    if len(stack) > 1:
        block = stack[-1]
        raise LefError(f"{path}:{block.line}: {block.keyword} {block.name} is not closed")
    return root


# Numbers

def to_dbu(token, dbu, path, line):
    try:
        value = Decimal(token) * dbu
    except InvalidOperation:
        raise LefError(f"{path}:{line}: '{token}' is not a number") from None
    if value != value.to_integral_value():
        raise LefError(f"{path}:{line}: {token} is finer than the database unit")
    return int(value)


def numbers(statement, count, dbu, path, shape):
    values = statement.tokens[1:]
    if len(values) != count:
        raise LefError(f"{path}:{statement.line}: {statement.keyword} needs {shape}")
    return [to_dbu(v, dbu, path, statement.line) for v in values]


def single(block, keyword, dbu, path):
    found = block.find(keyword)
    if not found:
        raise LefError(f"{path}:{block.line}: {block.keyword} {block.name} has no {keyword}")
    return numbers(found[0], 1, dbu, path, "one number")[0]


def size(block, dbu, path):
    found = block.find("SIZE")
    if not found:
        raise LefError(f"{path}:{block.line}: {block.keyword} {block.name} has no SIZE")
    tokens = found[0].tokens
    if len(tokens) != 4 or tokens[2].upper() != "BY":
        raise LefError(f"{path}:{found[0].line}: SIZE must read 'SIZE width BY height'")
    return (to_dbu(tokens[1], dbu, path, found[0].line), to_dbu(tokens[3], dbu, path, found[0].line))


def rects(block, dbu, path):
    """(layer, (x1, y1, x2, y2)) of every RECT in the PORT and OBS blocks under block."""
    shapes = []
    layer = None
    for statement in block.statements:
        if statement.keyword == "LAYER":
            if len(statement.tokens) != 2:
                raise LefError(f"{path}:{statement.line}: LAYER needs one name")
            layer = statement.tokens[1]
        elif statement.keyword == "RECT":
            values = statement.tokens[1:]
            if len(values) == 6 and values[0].upper() == "MASK":
                values = values[2:]
            if len(values) != 4:
                raise LefError(f"{path}:{statement.line}: RECT needs four numbers")
            x1, y1, x2, y2 = (to_dbu(v, dbu, path, statement.line) for v in values)
            if layer is None:
                raise LefError(f"{path}:{statement.line}: RECT before any LAYER")
            if x1 == x2 or y1 == y2:
                raise LefError(f"{path}:{statement.line}: RECT has no area")
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif statement.keyword in ("POLYGON", "VIA"):
            raise LefError(f"{path}:{statement.line}: {statement.keyword} is not supported here")
    for child in block.children:
        shapes.extend(rects(child, dbu, path))
    return shapes


def named(root, keyword, name, path):
    found = [b for b in root.blocks(keyword) if b.name == name]
    if not found:
        raise LefError(f"{path}: no {keyword} {name}")
    if len(found) > 1:
        raise LefError(f"{path}:{found[1].line}: {keyword} {name} is defined twice")
    return found[0]


# Technology LEF

def spacings(block, dbu, path):
    """All spacing values of a routing layer, SPACING statements and SPACINGTABLE."""
    values = []
    for statement in block.find("SPACING"):
        values.append(to_dbu(statement.tokens[1], dbu, path, statement.line))
    for statement in block.find("SPACINGTABLE"):
        tokens = statement.tokens[1:]
        if not tokens or tokens[0].upper() != "PARALLELRUNLENGTH":
            raise LefError(f"{path}:{statement.line}: SPACINGTABLE must be PARALLELRUNLENGTH")
        tokens = tokens[1:]
        columns = 0
        while columns < len(tokens) and tokens[columns].upper() != "WIDTH":
            columns += 1
        rows = tokens[columns:]
        if columns == 0 or not rows or len(rows) % (columns + 2):
            raise LefError(f"{path}:{statement.line}: garbled SPACINGTABLE")
        for start in range(0, len(rows), columns + 2):
            row = rows[start:start + columns + 2]
            if row[0].upper() != "WIDTH":
                raise LefError(f"{path}:{statement.line}: garbled SPACINGTABLE")
            values.extend(to_dbu(v, dbu, path, statement.line) for v in row[2:])
    if not values:
        raise LefError(f"{path}:{block.line}: LAYER {block.name} has no spacing")
    return values


def read_tech(path, routing_layers, cut_layers):
    root = read_lef(path)

    units = root.blocks("UNITS")
    database = units[0].find("DATABASE") if units else []
    if not database or len(database[0].tokens) != 3 or database[0].tokens[1].upper() != "MICRONS":
        raise LefError(f"{path}: no 'DATABASE MICRONS n' in UNITS")
    try:
        dbu = int(database[0].tokens[2])
    except ValueError:
        raise LefError(f"{path}:{database[0].line}: DATABASE MICRONS needs an integer") from None
    if dbu <= 0:
        raise LefError(f"{path}:{database[0].line}: DATABASE MICRONS must be positive")

    grid = root.find("MANUFACTURINGGRID")
    if not grid:
        raise LefError(f"{path}: no MANUFACTURINGGRID")
    grid = numbers(grid[0], 1, dbu, path, "one number")[0]

    layers = {}
    for name in routing_layers:
        block = named(root, "LAYER", name, path)
        direction = block.find("DIRECTION")
        if not direction or len(direction[0].tokens) != 2 or direction[0].tokens[1].upper() not in (
            "HORIZONTAL", "VERTICAL"
        ):
            raise LefError(f"{path}:{block.line}: LAYER {name} needs DIRECTION HORIZONTAL or VERTICAL")
        values = spacings(block, dbu, path)
        layers[name] = {
            "direction": direction[0].tokens[1].upper(),
            "pitch": single(block, "PITCH", dbu, path),
            "offset": single(block, "OFFSET", dbu, path),
            "width": single(block, "WIDTH", dbu, path),
            "spacing": min(values),
            "largest_spacing": max(values),
        }
        if layers[name]["pitch"] <= 0 or layers[name]["width"] <= 0:
            raise LefError(f"{path}:{block.line}: LAYER {name} needs a positive PITCH and WIDTH")

    cuts = {}
    for name in cut_layers:
        block = named(root, "LAYER", name, path)
        enclosures = []
        for statement in block.find("ENCLOSURE"):
            values = [t for t in statement.tokens[1:] if t.upper() not in ("BELOW", "ABOVE")]
            if len(values) != 2:
                raise LefError(f"{path}:{statement.line}: ENCLOSURE needs two numbers")
            enclosures.extend(to_dbu(v, dbu, path, statement.line) for v in values)
        if not enclosures:
            raise LefError(f"{path}:{block.line}: LAYER {name} has no ENCLOSURE")
        cuts[name] = {"width": single(block, "WIDTH", dbu, path), "enclosure": max(enclosures)}

    return {"dbu": dbu, "grid": grid, "layers": layers, "cuts": cuts}


def site_size(root, name, dbu, path):
    return size(named(root, "SITE", name, path), dbu, path)


def sites(paths, dbu=1000):
    """Width and height in database units of every SITE in the given LEF files."""
    found = {}
    for path in paths:
        for block in read_lef(path).blocks("SITE"):
            found[block.name] = size(block, dbu, path)
    return found
