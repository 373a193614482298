import argparse
import sys
from pathlib import Path

COLUMNS = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target", "Typ Value", "Max Limit", "Max Value", "Status"]


class SummaryError(ValueError):
    pass


def statuses(text):
    """{result: status word} of the table in a CACE summary."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines()
            if line.strip().startswith("|")]
    if not rows or rows[0] != COLUMNS:
        raise SummaryError("no CACE summary table with the expected columns")
    found = {}
    for row in rows[2:]:
        if len(row) != len(COLUMNS):
            raise SummaryError(f"a row has {len(row)} cells, {len(COLUMNS)} expected: {' | '.join(row)}")
        result, status = row[2], row[-1].split()
        if not status:
            raise SummaryError(f"result {result} has no status")
        if result in found:
            raise SummaryError(f"result {result} appears twice")
        found[result] = status[0]
    return found


def check(text, wanted):
    """The results of wanted that CACE did not report as met."""
    found = statuses(text)
    return [f"{name}: {found.get(name, 'not in the summary')}" for name in wanted if found.get(name) != "Pass"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="every named result of a CACE summary is met")
    parser.add_argument("summary", type=Path)
    parser.add_argument("results", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        missed = check(arguments.summary.read_text(), arguments.results)
    except (SummaryError, OSError) as error:
        print(f"error: {arguments.summary}: {error}", file=sys.stderr)
        return 1
    for line in missed:
        print(f"not met: {line}")
    print(f"{len(arguments.results) - len(missed)} of {len(arguments.results)} results met")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
