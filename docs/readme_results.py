"""Puts a sign-off run's specification table into README.md, between the results markers.

The table is signoff's own (build/signoff/humwell/spec/table.md of a run); this script only
copies it in, with a line naming the run that made it.
Run: python3 docs/readme_results.py BUILD_FOLDER "a line naming the run"
"""

import re
import sys
from pathlib import Path

BEGIN = "<!-- results: made by docs/readme_results.py from a sign-off run's table; do not edit by hand -->"
END = "<!-- end of results -->"


def section(table, run):
    lines = [line for line in table.strip().split("\n") if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit("readme_results: the table has no rows, or is not signoff's specification table")
    return "\n".join([BEGIN, "", run, "", *lines, "", END])


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, run = Path(sys.argv[1]), sys.argv[2]
    table = (folder / "spec" / "table.md").read_text()
    readme = Path(__file__).resolve().parent.parent / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit("readme_results: README.md needs one pair of results markers")
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: section(table, run), text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
