# Datasheet tables and text

import textwrap

EXTRACTED = "extracted IP"
TABLE = "\0"
WIDTH = 100


def table(header, rows):
    rows = [[str(item) for item in row] for row in rows]
    widths = [max(len(item) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(item.ljust(width) for item, width in zip(items, widths)).rstrip()

    return [TABLE + item for item in [rule, line(header), rule] + [line(row) for row in rows] + [rule]] + [""]


def fixed(value, digits):
    return f"{value:.{digits}f}"


def span_row(name, range_name, values, digits, unit, limit, source):
    # least, typical (tt) and greatest over the four corners
    return [name, range_name, fixed(min(values), digits), fixed(values[0], digits),
            fixed(max(values), digits), unit, limit, source]


def wrapped(lines):
    # fill every paragraph to the page width, tables and directives as they are
    result = []
    paragraph = []
    for line in lines + [""]:
        if line.startswith(TABLE) or line.startswith("..") or not line.strip():
            if paragraph:
                result += textwrap.wrap(" ".join(paragraph), WIDTH, break_on_hyphens=False)
                paragraph = []
            result.append(line.removeprefix(TABLE))
        elif set(line) <= set("=-") or (result and not result[-1].strip() and len(line) < 40
                                         and not paragraph):
            result.append(line)
        else:
            paragraph.append(line.strip())
    while result and not result[-1]:
        result.pop()
    return result
