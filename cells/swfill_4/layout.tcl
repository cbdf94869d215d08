# swfill_4 layout: fill, 4 site(s). It carries the ptap1 ring's bottom strip and the
# ntap1 strip, so that the rings and strips of the cells beside it join through it.
namespace import swelk::layout::*
begin swfill_4 4 -ring bottom
finish $::env(SWELK_OUT)
