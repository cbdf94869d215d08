# Passing cases around one failing one. The first case takes longest, so that with more than one
# job the later cases end first; the output keeps the file's order.
case "runner: a slow passing case" -items {runner.one} {
    after 600
    puts "      output of the slow case"
}
case "runner: a quick passing case" -items {runner.two} {
    puts "      output of the quick case"
}
case "runner: the failing case" -items {runner.three} {
    error "a planted failure"
}
case "runner: a case in its own run folder" {
    set d [work]
    if {![string match "*/tests/run/1_mixed/10_order/4" $d]} { error "run folder $d" }
    if {[file exists [work mark]]} { error "[work mark] exists before the case wrote it" }
    set f [open [work mark] w]; close $f
}
