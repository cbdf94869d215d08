# swfill_1 layout: fill, 1 site. One site cannot hold the ptap1 ring's pSD alone (rule pSD.k,
# minimum pSD area), so swfill_1 is tapless: rails, NWell and the upper pSD band only. It is
# checked between two swtap cells (specification §3).
namespace import swelk::layout::*
begin swfill_1 1 -tapless 1
finish $::env(SWELK_OUT)
