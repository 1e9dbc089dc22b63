# ==============================================================================
# drc_report.py    marker counts of a KLayout DRC report database (.lyrdb)
# ==============================================================================
# A KLayout deck declares every rule it runs as a category of its report
# database, nested categories as paths, and writes each marker as an item that
# names its category by that path ('GATE.S.1', or 'outer'.'inner'). The count of
# a rule is the number of its items; a declared rule without items counts 0.
# In deep (hierarchical) mode a marker found inside a cell is written once, in
# that cell, and stands for every placement of the cell; such markers are
# counted apart as well, since the database does not say how often the cell is
# placed.

import argparse
import dataclasses
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class DrcReportError(ValueError):
    pass


@dataclasses.dataclass
class Rule:
    name: str            # the category's path, its parts joined by '.'
    description: str
    markers: int
    in_cells: int = 0    # of markers, those written inside a cell below the top

    @property
    def label(self):
        """The rule as a reader knows it. A blank name is shown by its description's
        first word, a name run into its text ('X.1X.1 : ...', a comma missing in the
        deck) by the name once."""
        head = self.name.split(" : ")[0].strip() or self.description.split(" : ")[0].strip()
        half = len(head) // 2
        return head[:half] if len(head) % 2 == 0 and head and head[:half] == head[half:] else head


@dataclasses.dataclass
class DrcReport:
    path: Path
    top_cell: str
    rules: list          # Rule, in the order the deck declared them

    @property
    def markers(self):
        return sum(rule.markers for rule in self.rules)

    @property
    def in_cells(self):
        return sum(rule.in_cells for rule in self.rules)

    def counts(self):
        """{label: (markers, of those inside cells)}; rules that share a label add up."""
        counts = {}
        for rule in self.rules:
            markers, in_cells = counts.get(rule.label, (0, 0))
            counts[rule.label] = (markers + rule.markers, in_cells + rule.in_cells)
        return counts


def category_path(text):
    """The parts of an item's category path: quoted parts ('a.b', with backslash
    escapes) or bare ones, joined by dots."""
    parts, at, text = [], 0, text.strip()
    while True:
        if text[at:at + 1] in ("'", '"'):
            quote, at, part = text[at], at + 1, []
            while at < len(text) and text[at] != quote:
                if text[at] == "\\" and at + 1 < len(text):
                    at += 1
                part.append(text[at])
                at += 1
            if at >= len(text):
                raise DrcReportError(f"unclosed quote in the category path {text!r}")
            parts.append("".join(part))
            at += 1
        else:
            end = text.find(".", at)
            end = len(text) if end < 0 else end
            parts.append(text[at:end].strip())
            at = end
        if at == len(text):
            return tuple(parts)
        if text[at] != ".":
            raise DrcReportError(f"unreadable category path {text!r}")
        at += 1


def _declared(element, outer=()):
    """(path, description) of every category under element, depth first."""
    for category in element.findall("category"):
        path = (*outer, category.findtext("name", default=""))
        yield path, category.findtext("description", default="").strip()
        nested = category.find("categories")
        if nested is not None:
            yield from _declared(nested, path)


def read(path):
    """The report database at path, every declared rule with its marker count."""
    path = Path(path)
    if not path.is_file():
        raise DrcReportError(f"no report database at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcReportError(f"{path} is not readable XML: {error}") from None
    if root.tag != "report-database":
        raise DrcReportError(f"{path} holds <{root.tag}>, not a KLayout report database")
    categories = root.find("categories")
    if categories is None:
        raise DrcReportError(f"{path} declares no categories")
    declared = dict(_declared(categories))
    top = root.findtext("top-cell", default="").strip()
    counts, in_cells = dict.fromkeys(declared, 0), dict.fromkeys(declared, 0)
    items = root.find("items")
    for number, item in enumerate([] if items is None else items.findall("item"), 1):
        named = item.findtext("category")
        if named is None or not named.strip():
            raise DrcReportError(f"{path}: item {number} names no category")
        where = category_path(named)
        if where not in counts:
            raise DrcReportError(f"{path}: item {number} names the category {named.strip()}, "
                                 f"which the database does not declare")
        counts[where] += 1
        in_cells[where] += item.findtext("cell", default=top).strip() not in ("", top)
    rules = [Rule(".".join(where), description, counts[where], in_cells[where]) for where, description in declared.items()]
    return DrcReport(path, top, rules)


def summary(report, source=""):
    """Short text: each rule with markers, in the deck's order, then the totals."""
    counts = report.counts()
    found = [(label, *numbers) for label, numbers in counts.items() if numbers[0]]
    width = max([len(label) for label, *_ in found] + [4])
    lines = [f"# markers of {source or report.path}, top cell {report.top_cell or '(none)'}",
             "# a marker inside a cell stands for every placement of that cell",
             f"# {'rule':<{width - 2}}  markers  in cells"]
    lines += [f"{label:<{width}}  {markers:7d}  {in_cells:8d}" for label, markers, in_cells in found]
    lines.append(f"# {report.markers} markers ({report.in_cells} inside cells) in {len(found)} of "
                 f"{len(counts)} rules, {len(counts) - len(found)} rules without markers")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Marker count of every rule of a KLayout report database")
    parser.add_argument("report", help="the .lyrdb file the deck wrote")
    parser.add_argument("--summary", help="write the summary here as well")
    args = parser.parse_args(argv)
    try:
        text = summary(read(args.report), args.report)
    except DrcReportError as error:
        print(f"drc_report: {error}", file=sys.stderr)
        return 1
    if args.summary:
        Path(args.summary).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
