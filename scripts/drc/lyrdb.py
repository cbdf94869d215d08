r"""Reads a KLayout report database (lyrdb) with KLayout's own reader and prints, one a line, its
fields separated by tabs, in UTF-8 whatever the locale:
  top       <top cell>
  category  <rule category> <description>   (one line a category the run reported on, violated
                                             or not; a sub-category as <parent>/<name>)
  items     <number of violations>
  item      <rule category> <first value>   (one line a violation)
The description is the text the deck gave the category; the kit's rule files write the rule's
value into it ("5.5. Act.a : Min. Activ width : 0.15 µm"). It is printed escaped, so that a line
stays one line and splits at its tabs: a backslash as \\, a tab as \t, a newline as \n, a carriage
return as \r and any other control character as \xHH; everything else as it is (UTF-8, so µ stays
µ). scripts/drc/deck.tcl (swelk::drc::unescape) reads it back.
Exit 0 when the file was read, 3 when it is missing or cannot be read.
"""
import sys

import klayout.rdb as rdb


def escape(text):
    out = []
    for ch in text:
        if ch == "\\":
            out.append("\\\\")
        elif ch == "\t":
            out.append("\\t")
        elif ch == "\n":
            out.append("\\n")
        elif ch == "\r":
            out.append("\\r")
        elif ord(ch) < 0x20 or ord(ch) == 0x7F:
            out.append(f"\\x{ord(ch):02x}")
        else:
            out.append(ch)
    return "".join(out)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lyrdb.py REPORT.lyrdb")
    sys.stdout.reconfigure(encoding="utf-8", newline="\n")
    db = rdb.ReportDatabase("")
    try:
        db.load(sys.argv[1])
    except Exception as e:  # KLayout raises RuntimeError on a missing or malformed file
        print(f"lyrdb: cannot read {sys.argv[1]}: {e}", file=sys.stderr)
        sys.exit(3)
    # Category names as the deck wrote them (KLayout's path() quotes a name that holds a dot).
    names = {}
    cats = []
    stack = [(c, "") for c in db.each_category()]
    while stack:
        c, parent = stack.pop(0)
        names[c.rdb_id()] = parent + c.name()
        cats.append((names[c.rdb_id()], c.description))
        stack.extend((s, names[c.rdb_id()] + "/") for s in c.each_sub_category())
    print(f"top\t{db.top_cell_name}")
    for n, d in cats:
        print(f"category\t{n}\t{escape(d)}")
    print(f"items\t{db.num_items()}")
    for it in db.each_item():
        vals = [" ".join(v.to_s().split()) for v in it.each_value()]
        print(f"item\t{names.get(it.category_id(), '(no category)')}\t{vals[0] if vals else ''}")


main()
