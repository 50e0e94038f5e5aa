import re
from dataclasses import dataclass

from model.spice import ROOT

DOCUMENT = ROOT / "doc" / "word_map.md"
SECTIONS = {"4 GHz streams": "stream4", "2 GHz streams": "stream2", "Branch at 250 MHz": "branch"}


class WordMapError(ValueError):
    pass


@dataclass
class WordMap:
    stream4: dict
    stream2: dict
    branch: dict


def parse(text):
    """The three tables of the word map: each row gives a stream (or word bit), its symbol offset
    within the sampling period and the bit of the symbol that it carries."""
    tables = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        heading = re.match(r"^#+\s+(.*?)\s*$", line)
        if heading:
            section = SECTIONS.get(heading.group(1))
            if section:
                tables[section] = {}
            continue
        if section is None or not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3:
            raise WordMapError(f"word map line {number}: expected three columns")
        if cells[0] in ("Stream", "Word bit") or set(cells[0]) <= set("-: "):
            continue
        name, offset, bit = cells
        if not re.fullmatch(r"-?\d+", offset) or bit not in ("MSB", "LSB"):
            raise WordMapError(f"word map line {number}: garbled row {line!r}")
        if name.strip("`") in tables[section]:
            raise WordMapError(f"word map line {number}: {name} twice")
        tables[section][name.strip("`")] = (int(offset), bit.lower())
    missing = [name for name in SECTIONS.values() if not tables.get(name)]
    if missing:
        raise WordMapError(f"word map: no table for {', '.join(missing)}")
    return WordMap(**tables)


def load(path=DOCUMENT):
    return parse(path.read_text())
