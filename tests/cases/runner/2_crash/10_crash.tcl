case "runner: a passing case beside the crashing ones" {}
case "runner: a body that exits with status 3" { exit 3 }
case "runner: a body that exits with status 0 before its end" { exit 0 }
case "runner: a worker whose result file is garbled after the body" {
    # The worker writes the result and then calls exit: this exit garbles the result first.
    rename exit swelk_exit
    proc exit {args} {
        set f [open [work result.tcl] w]; puts $f "not a result"; close $f
        swelk_exit 0
    }
}
