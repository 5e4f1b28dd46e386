"""Markdown tables under ### headings, as the reports write them and the direction check reads them."""


class TableError(ValueError):
    pass


def table(title, header, rows):
    lines = [f"### {title}", "", _row(header), "|" + "---|" * len(header)]
    lines += [_row(row) for row in rows]
    return lines + [""]


def _row(words):
    return "| " + " | ".join(words) + " |"


def _words(line, number):
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        raise TableError(f"line {number}: not a table row: {line!r}")
    return [word.strip() for word in line[1:-1].split("|")]


def read_tables(text):
    """{title: (header, rows)} of the table under each ### heading.

    A heading with no table, a title given twice, a bad separator or a row of another width than
    its header raises.
    """
    lines = text.splitlines()
    tables = {}
    k = 0
    while k < len(lines):
        if not lines[k].startswith("### "):
            k += 1
            continue
        title, number = lines[k][4:].strip(), k + 1
        k += 1
        while k < len(lines) and not lines[k].strip():
            k += 1
        block = []
        while k < len(lines) and lines[k].startswith("|"):
            block.append((k + 1, lines[k]))
            k += 1
        if len(block) < 3:
            raise TableError(f"line {number}: no table with a row under {title!r}")
        if title in tables:
            raise TableError(f"line {number}: {title!r} is given twice")
        header = _words(block[0][1], block[0][0])
        if block[1][1] != "|" + "---|" * len(header):
            raise TableError(f"line {block[1][0]}: not the separator of {len(header)} columns")
        rows = []
        for line_number, line in block[2:]:
            words = _words(line, line_number)
            if len(words) != len(header):
                raise TableError(f"line {line_number}: {len(words)} columns under a header of {len(header)}")
            rows.append(words)
        tables[title] = (header, rows)
    return tables
