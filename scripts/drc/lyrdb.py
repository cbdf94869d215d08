"""Reads a KLayout report database (lyrdb) with KLayout's own reader and prints, one a line:
  top <top cell>
  categories <number of rule categories the run reported on>
  items <number of violations>
  item <rule> <first value>          (one line a violation)
Exit 0 when the file was read, 3 when it is missing or cannot be read.
"""
import sys

import klayout.rdb as rdb


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lyrdb.py REPORT.lyrdb")
    db = rdb.ReportDatabase("")
    try:
        db.load(sys.argv[1])
    except Exception as e:  # KLayout raises RuntimeError on a missing or malformed file
        print(f"lyrdb: cannot read {sys.argv[1]}: {e}", file=sys.stderr)
        sys.exit(3)
    ncat = 0
    stack = list(db.each_category())
    while stack:
        c = stack.pop()
        ncat += 1
        stack.extend(c.each_sub_category())
    print(f"top {db.top_cell_name}")
    print(f"categories {ncat}")
    print(f"items {db.num_items()}")
    for it in db.each_item():
        cat = db.category_by_id(it.category_id())
        vals = [v.to_s() for v in it.each_value()]
        print(f"item {cat.path()} {vals[0] if vals else ''}")


main()
