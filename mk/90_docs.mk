# The README's figures that quote a committed file or a run (tests/cases/readme/quotes.tsv;
# scripts/docs/quotes.tcl; tests/1_library/30_readme_quotes.tcl holds the README to the list). After
# a committed file changes (a Liberty regenerated, a report remade):
#   make readme-quotes          prints each listed quote with its file's value now ("same" or
#                               "CHANGED") at the README's printed precision
#   make readme-quotes-refresh  writes $(BUILD)/docs/README.md and $(BUILD)/docs/quotes.tsv, copies
#                               with every changed figure set; compare them with README.md and the
#                               list, reread each sentence whose figure moved, then copy them over
#   make readme-quotes-check    the check the test runs
.PHONY: readme-quotes readme-quotes-refresh readme-quotes-check
readme-quotes:
	@tclsh $(ROOT)/scripts/docs/quotes.tcl -print

readme-quotes-refresh:
	@mkdir -p $(BUILD)/docs
	tclsh $(ROOT)/scripts/docs/quotes.tcl -print -refresh $(BUILD)/docs

readme-quotes-check:
	@tclsh $(ROOT)/scripts/docs/quotes.tcl
