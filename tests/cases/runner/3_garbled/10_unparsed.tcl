case "runner: a case before the garbled part" {}
case "runner: a case whose braces do not close" {
    if {1} {
