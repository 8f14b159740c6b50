"""Reset values of the register block, read from the SystemVerilog package that the logic imports."""
import operator
import re
from pathlib import Path
from typing import NamedTuple

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "fp_pkg.sv"
BANDS = 8
CODE_BITS = 4

DECLARATION = re.compile(r"\blocalparam\b[^;=]*?\bICP_CODE\b[^;]*;", re.S)
EXACT = re.compile(r"localparam\s+logic\s*\[\s*3\s*:\s*0\s*\]\s*ICP_CODE\s*\[\s*(?:8|0\s*:\s*7)\s*\]"
                   r"\s*=\s*'\{(?P<values>[^{}]*)\}\s*;")
LITERAL = re.compile(r"(?:4\s*'\s*(?:(?P<base>[dDhHbB])\s*(?P<digits>[0-9a-fA-F_]+)))|(?P<plain>[0-9]+)")
RADIX = {"d": 10, "h": 16, "b": 2}
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)


class TableError(ValueError):
    pass


class Declaration(NamedTuple):
    codes: tuple
    start: int
    end: int


def _blank_comments(text):
    return COMMENT.sub(lambda comment: re.sub(r"[^\n]", " ", comment.group()), text)


def _code(item):
    match = LITERAL.fullmatch(item.strip())
    if not match:
        raise TableError(f"pump code {item.strip()!r} is not a 4-bit literal")
    if match.group("plain") is not None:
        value = int(match.group("plain"))
    else:
        digits = match.group("digits").replace("_", "")
        try:
            value = int(digits, RADIX[match.group("base").lower()])
        except ValueError as error:
            raise TableError(f"pump code {item.strip()!r} is not a 4-bit literal") from error
    if not 0 <= value < 1 << CODE_BITS:
        raise TableError(f"pump code {item.strip()} lies outside 0 to 15")
    return value


def pump_declaration(text, source="fp_pkg.sv"):
    """The eight pump codes of ICP_CODE, band 0 first, and where its declaration lies in text."""
    # comments are blanked rather than removed so that the span indexes the original text
    declarations = list(DECLARATION.finditer(_blank_comments(text)))
    if len(declarations) != 1:
        raise TableError(f"{source} declares ICP_CODE {len(declarations)} times, expected once")
    declaration = declarations[0]
    match = EXACT.fullmatch(declaration.group())
    if not match:
        raise TableError(f"{source}: ICP_CODE is not declared as localparam logic [3:0] ICP_CODE [8] = '{{...}};")

    items = match.group("values").split(",")
    if len(items) != BANDS:
        raise TableError(f"{source}: ICP_CODE holds {len(items)} codes, expected {BANDS}")
    return Declaration(tuple(_code(item) for item in items), declaration.start(), declaration.end())


def pump_table(path=PACKAGE):
    """The eight pump codes of ICP_CODE, band 0 first."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the pump table from {path}: {error}") from error
    return pump_declaration(text, path).codes


def pump_code(band, path=PACKAGE):
    """Pump code that the register block sets for a ring band."""
    try:
        index = operator.index(band)
    except TypeError:
        index = None
    if isinstance(band, bool) or index is None or not 0 <= index < BANDS:
        raise ValueError(f"band {band!r} is not one of 0 to {BANDS - 1}")
    return pump_table(path)[index]
