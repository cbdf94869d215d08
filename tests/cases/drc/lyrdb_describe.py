"""A copy of a KLayout report database (lyrdb) with the description of one rule category replaced,
for the DRC tests (a planted report, written at test time in the case's run folder), with
KLayout's own reader and writer.
  lyrdb_describe.py IN.lyrdb OUT.lyrdb CATEGORY TEXT
Exits 1 with the reason when IN cannot be read or does not list CATEGORY exactly once.
"""
import sys

import klayout.rdb as rdb


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    src, dst, name, text = sys.argv[1:]
    db = rdb.ReportDatabase("")
    try:
        db.load(src)
    except Exception as e:
        sys.exit(f"lyrdb_describe: cannot read {src}: {e}")
    found = []
    stack = list(db.each_category())
    while stack:
        c = stack.pop()
        if c.name() == name:
            found.append(c)
        stack.extend(c.each_sub_category())
    if len(found) != 1:
        sys.exit(f"lyrdb_describe: {src} lists category {name} {len(found)} times, not once")
    found[0].description = text
    db.save(dst)


main()
