"""Text tables"""


def print_table(rows):
    """Print rows of strings right-aligned in columns."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(text.rjust(width) for text, width in zip(row, widths)), flush=True)
