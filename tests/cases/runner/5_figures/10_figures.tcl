# Figures recorded by cases (swelk::test::figure): one met, one missed, from cases that pass; a
# garbled one fails its case.
case "runner: a case that records a met figure" -items {runner.one} {
    figure runner.fig.met 0.5 0.75 1 "met: 0.5 of at most 0.75"
}
case "runner: a case that records a missed figure and passes" {
    figure runner.fig.missed 0.8 0.75 0 "missed: 0.8 above 0.75"
}
case "runner: a case that records a figure with a tab in its note fails" {
    figure runner.fig.garbled 1 2 0 "a\tb"
}
