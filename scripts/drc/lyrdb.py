"""Reads a KLayout report database (lyrdb) with KLayout's own reader and prints, one a line, its
fields separated by tabs:
  top       <top cell>
  category  <rule category>          (one line a category the run reported on, violated or not;
                                      a sub-category as <parent>/<name>)
  items     <number of violations>
  item      <rule category> <first value>   (one line a violation)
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
    # Category names as the deck wrote them (KLayout's path() quotes a name that holds a dot).
    names = {}
    stack = [(c, "") for c in db.each_category()]
    while stack:
        c, parent = stack.pop(0)
        names[c.rdb_id()] = parent + c.name()
        stack.extend((s, names[c.rdb_id()] + "/") for s in c.each_sub_category())
    print(f"top\t{db.top_cell_name}")
    for n in names.values():
        print(f"category\t{n}")
    print(f"items\t{db.num_items()}")
    for it in db.each_item():
        vals = [" ".join(v.to_s().split()) for v in it.each_value()]
        print(f"item\t{names.get(it.category_id(), '(no category)')}\t{vals[0] if vals else ''}")


main()
