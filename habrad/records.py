# ============================================================================
# records.py    Run records for doc/ from signoff sim output
# ============================================================================

import argparse
import csv
import io
import re
import sys
from pathlib import Path

# "cal tt: a=1, b=2", "cal tt mismatch: a=1..2(sigma 0.5)" and, for a
# swept setting, "cal tt carrier_dbm=-40.0: a=1"
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>[^:]+?)(?P<mismatch> mismatch)?: "
                     r"(?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S.*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>.*)$")
BOUND = re.compile(r"\(at (?P<side>most|least) (?P<limit>[-+0-9.eE]+)\)")


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse(text):
    """Figures, failures and row verdicts of one signoff sim transcript.

    Returns (figures, failures, rows): figures maps (bench, corner) to a
    dict of name to value text, where a corner's mismatch line is kept
    under the corner name plus " mismatch"; failures maps (bench, corner)
    to the message of a run that gave no figures; rows lists the row
    lines in order.
    """
    figures, failures, rows = {}, {}, []
    for line in text.splitlines():
        line = line.rstrip()
        row = ROW.match(line)
        if row:
            rows.append((row["name"], row["verdict"]))
            continue
        summary = SUMMARY.match(line)
        if not summary:
            continue
        corner = summary["corner"] + (" mismatch" if summary["mismatch"] else "")
        key = (summary["bench"], corner)
        parts = summary["body"].split(", ")
        found = [FIGURE.match(part) for part in parts]
        if all(found):
            figures[key] = {match["name"]: match["value"] for match in found}
        elif any(found):
            raise RecordError(f"a summary line is partly unreadable: {line!r}")
        else:
            failures[key] = summary["body"]
    if not figures and not failures:
        raise RecordError("the transcript holds no bench summary line")
    return figures, failures, rows


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def table(header, body):
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width)
                             for cell, width in zip(header, widths)).rstrip(),
             rule]
    for cells in body:
        lines.append("  ".join(str(cell).ljust(width)
                               for cell, width in zip(cells, widths)).rstrip())
    lines.append(rule)
    return lines


def outside(rows, values):
    """Samples of values.csv text that lie outside their row's bound."""
    bounds = {}
    for name, verdict in rows:
        bound = BOUND.search(verdict)
        if bound:
            bounds[name] = (bound["side"], float(bound["limit"]))
    found = []
    for record in csv.DictReader(io.StringIO(values)):
        try:
            name, where, value = record["row"], record["where"], record["value"]
        except KeyError:
            raise RecordError("values.csv lacks a row, where or value column")
        if name not in bounds or "sample" not in where:
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise RecordError(f"values.csv: {name} at {where} is not a "
                              f"number: {value!r}") from None
        side, limit = bounds[name]
        if (side == "most" and number > limit) or \
                (side == "least" and number < limit):
            found.append((name, where, value))
    return found


def distribution(name, rows, values):
    """Per-corner spread of one row's samples in values.csv text.

    Returns the limit's side and value, and for each corner in the order of
    the file its count, median, 90th percentile, worst and count beyond the
    limit.
    """
    bound = None
    for row, verdict in rows:
        if row == name:
            bound = BOUND.search(verdict)
    if bound is None:
        raise RecordError(f"the transcript gives no limit for {name}")
    side, limit = bound["side"], float(bound["limit"])

    corners = {}
    for record in csv.DictReader(io.StringIO(values)):
        try:
            row, where, value = record["row"], record["where"], record["value"]
        except KeyError:
            raise RecordError("values.csv lacks a row, where or value column")
        if row != name or " sample " not in where:
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise RecordError(f"values.csv: {name} at {where} is not a "
                              f"number: {value!r}") from None
        corners.setdefault(where.split()[0], []).append(number)
    if not corners:
        raise RecordError(f"values.csv holds no sample of {name}")

    spread = []
    for corner, numbers in corners.items():
        ordered = sorted(numbers)
        beyond = sum(number > limit if side == "most" else number < limit
                      for number in ordered)
        spread.append((corner, len(ordered), _quantile(ordered, 0.5),
                       _quantile(ordered, 0.9),
                       ordered[-1] if side == "most" else ordered[0], beyond))
    return side, limit, spread


def _one_header(parts):
    """values.csv texts joined under the first one's header."""
    lines = []
    for index, part in enumerate(parts):
        rows = part.strip().splitlines()
        lines += rows if index == 0 else rows[1:]
    return lines


def _quantile(ordered, fraction):
    """Linear-interpolated quantile of a sorted list."""
    position = fraction * (len(ordered) - 1)
    low = int(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def render(title, command, commit, text, values=None, spread=None):
    """A record of one transcript, or of several joined in order.

    values may be the text of one values.csv or a list of them.
    """
    if not isinstance(text, str):
        text = "\n".join(text)
    if isinstance(values, str):
        values = [values]
    figures, failures, rows = parse(text)
    lines = [title, "=" * len(title), "",
             ".. This file is generated by habrad/records.py from the output",
             "   of the command below. Edit the generator, not this file.", "",
             f"Command: ``{command}``", "",
             f"Commit: {commit}", ""]

    benches = []
    for bench, _ in list(figures) + list(failures):
        if bench not in benches:
            benches.append(bench)
    for bench in benches:
        corners = [corner for name, corner in figures if name == bench]
        lines += [bench, "-" * len(bench), ""]
        if corners:
            names = []
            for corner in corners:
                for name in figures[(bench, corner)]:
                    if name not in names:
                        names.append(name)
            lines.append(f"The figures of the {bench} bench are given below, "
                         "one column a corner.")
            lines.append("")
            body = [[name] + [figures[(bench, corner)].get(name, "")
                              for corner in corners] for name in names]
            lines += table(["Figure"] + corners, body)
            lines.append("")
        for (name, corner), message in failures.items():
            if name == bench:
                lines += [f"No figures at {corner}: {message}", ""]

    if rows:
        lines += ["Rows", "----", "",
                  "The verdict of each row is given below as the tool "
                  "printed it.", ""]
        lines += [f"- {name}: {verdict}" for name, verdict in rows]
        lines.append("")

    if values is not None:
        beyond = [sample for part in values for sample in outside(rows, part)]
        lines += ["Samples outside their row's limit", "-" * 33, ""]
        if beyond:
            lines.append("Every sample outside its row's limit is listed "
                         "below.")
            lines.append("")
            lines += table(["Row", "Sample", "Value"], beyond)
        else:
            lines.append("No sample lies outside its row's limit.")
        lines.append("")

    if spread is not None:
        if values is None:
            raise RecordError("a distribution needs the run's values.csv")
        side, limit, corners = distribution(spread, rows,
                                            "\n".join(_one_header(values)))
        heading = f"Distribution of {spread}"
        lines += [heading, "-" * len(heading), "",
                  f"The samples of {spread} at each corner are given below, "
                  f"with the count beyond the limit of {limit:g} "
                  f"(at {side}).", ""]
        body = [[corner, count, f"{median:.3g}", f"{high:.3g}", f"{worst:.3g}",
                 beyond]
                for corner, count, median, high, worst, beyond in corners]
        lines += table(["Corner", "Samples", "Median", "90th percentile",
                        "Worst", "Beyond limit"], body)
        lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transcript", type=Path, nargs="+")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--values", type=Path, action="append",
                        help="values.csv of a run, to list the samples "
                             "outside their row's limit; once for each run")
    parser.add_argument("--distribution", metavar="ROW",
                        help="add the spread of this row's samples at each "
                             "corner, from --values")
    options = parser.parse_args(arguments)
    try:
        text = [path.read_text() for path in options.transcript]
        values = [path.read_text() for path in options.values] \
            if options.values else None
        sys.stdout.write(render(options.title, options.command, options.commit,
                                text, values, options.distribution))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
