# ---------------------------------------------------------------------------
# frame.py: pad frame read from the kit I/O LEF
# ---------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

from .layers import METALS

KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef")
REFERENCE = "sg13g2_IOPadInOut16mA"
CORNER = "sg13g2_Corner"

RAIL_NETS = ("iovss", "iovdd", "vss", "vdd")
SIGNAL_PINS = ("c2p", "c2p_en", "p2c")

# Statements accepted and ignored. Anything else is an error, so that a
# garbled file never loses a rail without notice.
_FILE_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                    "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE",
                    "NOWIREEXTENSIONATPIN", "MAXVIASTACK", "FIXEDMASK"}
_SITE_STATEMENTS = {"CLASS", "SYMMETRY", "ROWPATTERN", "SIZE"}
_MACRO_STATEMENTS = {"CLASS", "FIXEDMASK", "FOREIGN", "ORIGIN", "EEQ", "SIZE",
                     "SYMMETRY", "SITE", "PROPERTY", "SOURCE"}
_PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY",
                   "GROUNDSENSITIVITY", "MUSTJOIN", "PROPERTY"}

# Top-level blocks skipped whole, with the word that closes them (None when
# the block closes with its own name)
_SKIPPED_BLOCKS = {
    "UNITS": "UNITS",
    "PROPERTYDEFINITIONS": "PROPERTYDEFINITIONS",
    "SPACING": "SPACING",
    "LAYER": None,
    "VIA": None,
    "VIARULE": None,
}


class FrameError(ValueError):
    pass


# ---------------------------------------------------------------------------
# shapes and macros
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    width: float
    height: float
    site: str | None
    pins: Mapping[str, tuple[Rect, ...]]
    obstructions: tuple[Rect, ...]
    kinds: Mapping[str, tuple[str, str]] = None      # pin -> (DIRECTION, USE)


@dataclass(frozen=True)
class Lef:
    path: Path
    sites: Mapping[str, Site]
    macros: Mapping[str, Macro]


# ---------------------------------------------------------------------------
# tokens
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r";|[^\s;]+")


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), start=1):
            line = line.split("#", 1)[0]
            self.items.extend((word, number) for word in _TOKEN.findall(line))
        self.index = 0

    def error(self, line, message):
        return FrameError(f"{self.path}:{line}: {message}")

    def at_end(self):
        return self.index >= len(self.items)

    def peek(self):
        return self.items[self.index] if not self.at_end() else (None, None)

    def take(self, context, opened):
        if self.at_end():
            raise self.error(opened, f"{context} opened here is not terminated before the end of the file")
        item = self.items[self.index]
        self.index += 1
        return item

    def statement(self, first, line):
        words = [first]
        while True:
            word, _ = self.take(f"statement {first}", line)
            if word == ";":
                return words
            words.append(word)


def _number(tokens, word, line, what):
    try:
        value = float(word)
    except ValueError:
        raise tokens.error(line, f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise tokens.error(line, f"{what}: '{word}' is not a finite number")
    return value


def _size(tokens, words, line):
    if len(words) != 4 or words[2] != "BY":
        raise tokens.error(line, f"SIZE needs 'SIZE width BY height ;', found '{' '.join(words)}'")
    width = _number(tokens, words[1], line, "SIZE width")
    height = _number(tokens, words[3], line, "SIZE height")
    if width <= 0 or height <= 0:
        raise tokens.error(line, f"SIZE {width:g} BY {height:g} is not a positive size")
    return width, height


def _rect(tokens, words, line, net, layer):
    if layer is None:
        raise tokens.error(line, "RECT before any LAYER")
    values = words[1:]
    if values[:1] == ["MASK"]:
        values = values[2:]
    if "ITERATE" in values:
        raise tokens.error(line, "RECT ITERATE is not supported")
    if len(values) != 4:
        raise tokens.error(line, f"RECT needs 4 numbers, found {len(values)}")
    x0, y0, x1, y1 = (_number(tokens, value, line, "RECT") for value in values)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if x0 == x1 or y0 == y1:
        raise tokens.error(line, "RECT has no area")
    return Rect(net, layer, x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------

def _close(tokens, name, kind, opened):
    word, line = tokens.take(f"{kind} {name}", opened)
    if word != name:
        raise tokens.error(line, f"{kind} {name} opened at line {opened} is closed by 'END {word}'")


def _geometry(tokens, net, context, opened):
    """RECTs of one PORT or OBS block, up to its bare END."""
    rects = []
    layer = None
    while True:
        word, line = tokens.take(context, opened)
        if word == "END":
            return rects
        words = tokens.statement(word, line)
        if word == "LAYER":
            if len(words) < 2:
                raise tokens.error(line, "LAYER without a name")
            layer = words[1]
        elif word == "RECT":
            rects.append(_rect(tokens, words, line, net, layer))
        elif word in ("POLYGON", "PATH", "VIA"):
            # Skipping these would silently drop part of a rail or pin.
            raise tokens.error(line, f"{word} geometry is not supported")
        elif word not in ("WIDTH", "CLASS"):
            raise tokens.error(line, f"unexpected '{word}' in {context}")


def _pin(tokens, name, opened):
    """Rectangles of one pin, with its direction and use ('' where not given)."""
    rects = []
    kind = {"DIRECTION": "", "USE": ""}
    while True:
        word, line = tokens.take(f"PIN {name}", opened)
        if word == "END":
            _close(tokens, name, "PIN", opened)
            return tuple(rects), (kind["DIRECTION"], kind["USE"])
        if word == "PORT":
            rects.extend(_geometry(tokens, name, f"PORT of pin {name}", line))
        elif word in _PIN_STATEMENTS or word.startswith("ANTENNA"):
            words = tokens.statement(word, line)
            if word in kind:
                if len(words) != 2:
                    raise tokens.error(line, f"{word} of pin {name} needs one word")
                kind[word] = words[1]
        else:
            raise tokens.error(line, f"unexpected '{word}' in PIN {name}")


def _site(tokens, opened):
    name, _ = tokens.take("SITE", opened)
    size = None
    while True:
        word, line = tokens.take(f"SITE {name}", opened)
        if word == "END":
            _close(tokens, name, "SITE", opened)
            break
        if word not in _SITE_STATEMENTS:
            raise tokens.error(line, f"unexpected '{word}' in SITE {name}")
        words = tokens.statement(word, line)
        if word == "SIZE":
            size = _size(tokens, words, line)
    if size is None:
        raise tokens.error(opened, f"SITE {name} has no SIZE")
    return Site(name, *size)


def _origin(tokens, words, line, name):
    if len(words) != 3:
        raise tokens.error(line, f"ORIGIN needs 2 numbers, found {len(words) - 1}")
    x, y = (_number(tokens, word, line, "ORIGIN") for word in words[1:])
    if (x, y) != (0.0, 0.0):
        # Pin rectangles are taken as cell coordinates, which holds only at a zero origin.
        raise tokens.error(line, f"MACRO {name} has ORIGIN {x:g} {y:g}, only 0 0 is supported")


def _skip_density(tokens, name, opened):
    while True:
        word, line = tokens.take(f"DENSITY of {name}", opened)
        if word == "END":
            return
        tokens.statement(word, line)


def _macro(tokens, opened):
    name, _ = tokens.take("MACRO", opened)
    kind = ""
    size = None
    site = None
    pins = {}
    kinds = {}
    obstructions = []
    while True:
        word, line = tokens.take(f"MACRO {name}", opened)
        if word == "END":
            _close(tokens, name, "MACRO", opened)
            break
        if word == "PIN":
            pin, _ = tokens.take("PIN", line)
            if pin in pins:
                raise tokens.error(line, f"pin {pin} appears twice in MACRO {name}")
            pins[pin], kinds[pin] = _pin(tokens, pin, line)
        elif word == "OBS":
            obstructions.extend(_geometry(tokens, "", f"OBS of {name}", line))
        elif word == "DENSITY":
            _skip_density(tokens, name, line)
        elif word in _MACRO_STATEMENTS:
            words = tokens.statement(word, line)
            if word == "SIZE":
                size = _size(tokens, words, line)
            elif word == "CLASS":
                kind = " ".join(words[1:])
            elif word == "SITE" and len(words) >= 2:
                site = words[1]
            elif word == "ORIGIN":
                _origin(tokens, words, line, name)
        else:
            raise tokens.error(line, f"unexpected '{word}' in MACRO {name}")
    if size is None:
        raise tokens.error(opened, f"MACRO {name} has no SIZE")
    return Macro(name, kind, size[0], size[1], site, pins, tuple(obstructions), kinds)


def _skip_block(tokens, word, line):
    closer = _SKIPPED_BLOCKS[word]
    if closer is None:
        closer, _ = tokens.take(word, line)
    while True:
        current, _ = tokens.take(f"{word} {closer}", line)
        if current == "END" and tokens.peek()[0] == closer:
            tokens.take(word, line)
            return


def read_lef(path):
    """Sites and macros of a LEF file, with pin and obstruction rectangles."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FrameError(f"{path}: LEF file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FrameError(f"{path}: cannot read LEF file ({error})") from None

    tokens = _Tokens(path, text)
    sites = {}
    macros = {}
    while not tokens.at_end():
        word, line = tokens.take("file", 1)
        if word == "SITE":
            site = _site(tokens, line)
            if site.name in sites:
                raise tokens.error(line, f"SITE {site.name} is defined twice")
            sites[site.name] = site
        elif word == "MACRO":
            macro = _macro(tokens, line)
            if macro.name in macros:
                raise tokens.error(line, f"MACRO {macro.name} is defined twice")
            macros[macro.name] = macro
        elif word in _SKIPPED_BLOCKS:
            _skip_block(tokens, word, line)
        elif word == "END":
            closer, _ = tokens.take("END", line)
            if closer != "LIBRARY":
                raise tokens.error(line, f"'END {closer}' outside any block")
            break
        elif word in _FILE_STATEMENTS:
            tokens.statement(word, line)
        else:
            raise tokens.error(line, f"unexpected '{word}' at the top level")
    if not tokens.at_end():
        word, line = tokens.peek()
        raise tokens.error(line, f"'{word}' after END LIBRARY")
    return Lef(path, sites, macros)


# ---------------------------------------------------------------------------
# frame
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    source: Path
    reference: str
    pitch: float
    height: float
    site: str
    site_size: tuple[float, float]
    corner_site: str
    corner_size: tuple[float, float]
    rail_rects: tuple[Rect, ...]
    pad: tuple[Rect, ...]
    pins: Mapping[str, tuple[Rect, ...]]

    def rails(self, net=None, layer=None):
        if net is not None and net not in RAIL_NETS:
            raise FrameError(f"{net} is not a rail net ({', '.join(RAIL_NETS)})")
        if layer is not None and layer not in METALS:
            raise FrameError(f"{layer} is not a metal of the kit")
        return tuple(rect for rect in self.rail_rects
                     if net in (None, rect.net) and layer in (None, rect.layer))

    def rail_bands(self, net, layer=None):
        """Distinct (y0, y1) intervals of one rail net, lowest first."""
        return tuple(sorted({(rect.y0, rect.y1) for rect in self.rails(net, layer)}))

    def rail_above(self, net, layer, y):
        """The lowest rail of net on layer that starts at or above y."""
        found = [rect for rect in self.rails(net, layer) if rect.y0 >= y]
        if not found:
            raise FrameError(f"{self.source}: no {layer} rail of {net} above y {y:g}")
        return min(found, key=lambda rect: rect.y0)

    def rail_below(self, net, layer, y):
        """The highest rail of net on layer that ends at or below y."""
        found = [rect for rect in self.rails(net, layer) if rect.y1 <= y]
        if not found:
            raise FrameError(f"{self.source}: no {layer} rail of {net} below y {y:g}")
        return max(found, key=lambda rect: rect.y1)

    def pad_rects(self):
        return tuple((rect.layer, rect.box) for rect in self.pad)

    def pin_rects(self, name):
        if name not in self.pins:
            raise FrameError(f"{self.source}: MACRO {self.reference} has no pin {name}")
        return tuple((rect.layer, rect.box) for rect in self.pins[name])


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FrameError("PDK_ROOT is not set, so the kit I/O LEF cannot be found")
    return Path(root) / KIT_LEF


def _ordered(rects):
    return tuple(sorted(rects, key=lambda rect: (RAIL_NETS.index(rect.net),
                                                 METALS.index(rect.layer), rect.y0, rect.x0)))


def read_frame(lef_path=None, reference=REFERENCE):
    path = Path(lef_path) if lef_path is not None else kit_lef()
    lef = read_lef(path)

    def need(table, name, what):
        if name not in table:
            raise FrameError(f"{path}: no {what} {name}")
        return table[name]

    macro = need(lef.macros, reference, "MACRO")
    if macro.site is None:
        raise FrameError(f"{path}: MACRO {reference} names no SITE")
    site = need(lef.sites, macro.site, "SITE")
    corner = need(lef.macros, CORNER, "MACRO")
    if corner.site is None:
        raise FrameError(f"{path}: MACRO {CORNER} names no SITE")
    corner_site = need(lef.sites, corner.site, "SITE")

    # frame consistency
    if macro.height != site.height:
        raise FrameError(f"{path}: MACRO {reference} is {macro.height:g} high, "
                         f"SITE {site.name} is {site.height:g}")
    steps = macro.width / site.width
    if abs(steps - round(steps)) > 1e-9:
        raise FrameError(f"{path}: MACRO {reference} width {macro.width:g} is not a "
                         f"whole number of {site.name} sites")
    if (corner.width, corner.height) != (corner_site.width, corner_site.height):
        raise FrameError(f"{path}: MACRO {CORNER} does not fill SITE {corner_site.name}")

    # rails and pins
    def metal_pin(name):
        if name not in macro.pins or not macro.pins[name]:
            raise FrameError(f"{path}: MACRO {reference} has no pin {name} with rectangles")
        for rect in macro.pins[name]:
            if rect.layer not in METALS:
                raise FrameError(f"{path}: pin {name} of MACRO {reference} is drawn on "
                                 f"{rect.layer}, which is not a metal")
        return macro.pins[name]

    rails = [rect for net in RAIL_NETS for rect in metal_pin(net)]
    pad = metal_pin("pad")
    pins = {name: metal_pin(name) for name in SIGNAL_PINS if name in macro.pins}

    return Frame(
        source=path,
        reference=reference,
        pitch=macro.width,
        height=macro.height,
        site=site.name,
        site_size=(site.width, site.height),
        corner_site=corner_site.name,
        corner_size=(corner.width, corner.height),
        rail_rects=_ordered(rails),
        pad=tuple(sorted(pad, key=lambda rect: METALS.index(rect.layer))),
        pins=MappingProxyType(pins),
    )
