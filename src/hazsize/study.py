"""Shared parts of the studies on the extracted netlist: the limits' rows, batches of runs and generated reports."""

import csv
import hashlib
import io
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hazsize import ngspice, topology
from hazsize.files import read_text

# other runs share the machine's 8 cores
WORKERS = 4
GIT_LIMIT = 60
# a figure against sign-off's at the same point, a second simulation of the same deck
AGREEMENT = 0.005
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class StudyError(ValueError):
    pass


# rows of the limits

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    low: float | None = None
    high: float | None = None
    samples: int | None = None
    statistic: str | None = None

    @property
    def source(self):
        return f"{self.bench}.{self.figure}"

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"from {self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}"
        return f"at most {self.high:g} {self.unit}"

    def margin(self, value):
        """How far a value sits inside the row's limits, in its unit; negative past a limit."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def miss_text(self, value):
        if self.low is not None and value < self.low:
            return f"below its limit of {self.low:g} {self.unit}"
        return f"above its limit of {self.high:g} {self.unit}"


def _limit(where, table, key):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def rows(spec, benches):
    """The binding [[spec]] rows of the spec's limits whose figure one of the benches prints, in their order."""
    source = spec.limits or spec.source
    found = []
    for index, table in enumerate(spec.rows, 1):
        name = table.get("name")
        where = f"{source}: row {name if isinstance(name, str) else index}"
        if not isinstance(name, str) or not name:
            raise StudyError(f"{where} has no name")
        stretch = table.get("stretch", False)
        if not isinstance(stretch, bool):
            raise StudyError(f"{where}: stretch is {stretch!r}, not true or false")
        figure = table.get("figure")
        if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure):
            raise StudyError(f"{where}: figure {figure!r} is not BENCH.NAME")
        bench, figure_name = figure.split(".")
        if stretch or bench not in benches:
            continue
        low, high = _limit(where, table, "min"), _limit(where, table, "max")
        if low is None and high is None:
            raise StudyError(f"{where} has neither min nor max")
        if low is not None and high is not None and low > high:
            raise StudyError(f"{where}: min {low:g} is above max {high:g}")
        samples = table.get("samples")
        if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
            raise StudyError(f"{where}: samples is {samples!r}, not a count of 2 or more")
        statistic = table.get("statistic")
        if samples is not None and statistic != "3sigma":
            raise StudyError(f"{where}: statistic {statistic!r} over samples is not one that this study judges "
                             f"(3sigma)")
        unit = table.get("unit", "")
        found.append(Row(name, bench, figure_name, unit if isinstance(unit, str) else "", low, high, samples,
                         statistic))
    if not found:
        raise StudyError(f"{source}: no binding row on the {joined(benches)} benches")
    return found


def expected(rows_found):
    """The figures that each bench must print for the rows."""
    figures = {}
    for row in rows_found:
        figures.setdefault(row.bench, [])
        if row.figure not in figures[row.bench]:
            figures[row.bench].append(row.figure)
    return {bench: tuple(names) for bench, names in figures.items()}


# runs

def run_each(runs, batch, workers=WORKERS):
    """{name: figures} of each run in batch/NAME, one ngspice thread a run, where a failed run gives its error's
    text in place of its figures, so that one failure does not void the batch."""
    try:
        results = ngspice.run_each(runs, batch, workers)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None
    return {name: str(result) if isinstance(result, ngspice.NgspiceError) else result
            for name, result in results.items()}


def outcome(results, name):
    """The figures of one run, or its error as a string."""
    if name not in results:
        return f"run {name} gave no result"
    return results[name]


def figure_of(got, row):
    """The figure of a row from one run's outcome and None, or None and the reason that there is none."""
    if isinstance(got, str):
        return None, f"the {row.bench} bench failed: {got}"
    value = got.get(row.figure)
    if value is None:
        return None, f"the {row.bench} bench printed no {row.figure}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None, f"{row.source} is {value!r}, not a number"
    return float(value), None


# the netlist

def extracted(path, cell, config):
    """The text of an extracted netlist, which must hold the cell with the schematic's port order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; `signoff extract {config}` writes it from the built layout")
    text = read_text(path, StudyError)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                continue
            if tuple(words[2:]) != topology.PORTS:
                raise StudyError(f"{path}: {cell} has ports {' '.join(words[2:])}, not {' '.join(topology.PORTS)}")
            return text
    raise StudyError(f"{path}: no .subckt {cell}")


# sign-off's figures

@dataclass(frozen=True)
class SignoffValue:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """The rows of a sign-off run's spec/values.csv. A file that is not in its form is an error."""
    text = read_text(path, StudyError)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise StudyError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUES_HEADER):
            raise StudyError(f"{path}:{number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = cells
        try:
            figure = float(value)
        except ValueError:
            raise StudyError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(figure) or not row or not where:
            raise StudyError(f"{path}:{number}: not a row, a place and a finite value")
        found.append(SignoffValue(row, where, figure, unit, netlist))
    return found


def signoff_value(values, row, where, path):
    given = [value for value in values if value.row == row and value.where == where]
    if len(given) != 1:
        raise StudyError(f"{path}: {len(given)} values of {row} at {where}, not one")
    return given[0]


@dataclass(frozen=True)
class Comparison:
    corner: str
    place: str
    row: Row
    ours: float | None
    theirs: SignoffValue

    @property
    def difference(self):
        if self.ours is None or self.theirs.value == 0:
            return None
        return self.ours / self.theirs.value - 1

    @property
    def agrees(self):
        return self.difference is not None and abs(self.difference) <= AGREEMENT

    def cells(self):
        """Our figure, sign-off's, the difference and the verdict, as the reports' tables give them."""
        difference = self.difference
        return [number(self.ours, 6) or "none", number(self.theirs.value, 6),
                f"{difference:+.3%}" if difference is not None else "none", "agrees" if self.agrees else "differs"]


# reports

@dataclass(frozen=True)
class Tree:
    """The commit that a study ran on, whether the tree had changes, which of the design's own files differ from the
    commit, and the start of the record's SHA-256."""

    head: str
    changed: bool
    design_changes: tuple = ()
    record: str = ""

    def text(self):
        """Sentences that say where a study ran."""
        if not self.changed:
            text = f"It ran on commit {self.head}, with a clean tree."
        elif self.design_changes:
            text = (f"It ran on commit {self.head}, with changes in the working tree, among them "
                    f"{joined(self.design_changes)}.")
        else:
            text = (f"It ran on commit {self.head}, with changes in the working tree but none in the design's spec, "
                    f"configuration or folder.")
        return text + (f" The record's SHA-256 begins {self.record}." if self.record else "")


def _git(root, *words):
    try:
        result = ngspice.limited(["git", *words], GIT_LIMIT, cwd=root, stdin=subprocess.DEVNULL,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise StudyError(f"git cannot be started ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"git ran past its {GIT_LIMIT} s limit and was stopped") from None
    if result.returncode != 0:
        raise StudyError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout


def tree(root, design_files, record):
    """The Tree of the working tree at root. design_files are the design's spec, configuration and folder, and
    record its sizing record."""
    head = _git(root, "rev-parse", "--short", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}", head):
        raise StudyError(f"git rev-parse printed {head!r}, not a commit")
    changed = bool(_git(root, "status", "--porcelain").strip())
    listed = _git(root, "status", "--porcelain", "--", *[str(path) for path in design_files])
    design_changes = tuple(line[3:] for line in listed.splitlines() if line.strip())
    digest = hashlib.sha256(Path(record).read_bytes()).hexdigest()[:12] if Path(record).is_file() else ""
    return Tree(head, changed, design_changes, digest)


def escape(text):
    """Text that reStructuredText takes literally in a paragraph or a table cell."""
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    text = re.sub(r"_(?!\w)", r"\\_", text)
    # a cell that starts like a list, a field, a comment or an underline would be read as one
    if re.match(r"[-+]\s|:\w[^:]*:(\s|$)|\.\.(\s|$)|\(?\w{1,3}[.)]\s|([-=~^:+#'\".])\2+\s*$", text):
        text = "\\" + text
    return text


def literal(text):
    """Text as an inline literal, or escaped where a literal cannot hold it."""
    text = str(text)
    if not text or "``" in text or text != text.strip() or "\n" in text:
        return escape(text)
    return f"``{text}``"


def list_table(title, header, body, widths=None):
    """The lines of a list-table, each cell escaped."""
    lines = [f".. list-table:: {escape(title)}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *body]:
        if len(cells) != len(header):
            raise StudyError(f"table {title!r}: a row has {len(cells)} cells, not {len(header)}")
        for index, cell in enumerate(cells):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {escape(cell)}".rstrip())
    lines.append("")
    return lines


def csv_text(header, body):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(body)
    return buffer.getvalue()


def joined(words):
    """Words as a list in a sentence: a, b and c."""
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def volts_text(value):
    """A supply as the specs give it, with one decimal at least."""
    return f"{value:.1f}" if math.isclose(value * 10, round(value * 10)) else f"{value:g}"


def number(value, digits=4):
    """A figure to four significant digits, as the tables print it."""
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def write(folder, name, rst_lines, csv_body):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rst = folder / f"{name}.rst"
    table = folder / f"{name}.csv"
    table.write_text(csv_body)
    rst.write_text("\n".join(rst_lines).rstrip("\n") + "\n")
    return rst, table
