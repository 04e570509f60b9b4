def grid(head, rows):
    """The lines of a reStructuredText grid table of string cells."""
    widths = [max(len(cells[index]) for cells in [head] + rows) for index in range(len(head))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    out = [rule, line(head), rule.replace("-", "=")]
    for cells in rows:
        out += [line(cells), rule]
    return out
