# Helpers of the block's tests (tests/5_block): a build output read whole, a damaged copy written in
# a case's run folder, and a gate run that must fail with its own verdict.
#   source [file join [swelk::test::root] tests lib blocklib.tcl]
#   namespace eval my_tests { namespace import ::swelk::blocktest::* }
namespace eval swelk::blocktest {
    namespace export slurp write_file fails_with block_dir
}

# The block's run folder of this build ($BUILD/block, written by make block), or a path inside it.
proc swelk::blocktest::block_dir {args} {
    return [file join [swelk::test::build] block {*}$args]
}

# The text of PATH; a missing file is an error that names make block.
proc swelk::blocktest::slurp {path} {
    if {![file exists $path]} { error "no $path (run make block first)" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# Writes TEXT to PATH (its folder made); returns PATH.
proc swelk::blocktest::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# Runs a gate that must fail, and whose output must match PATTERN; returns the output.
proc swelk::blocktest::fails_with {pattern args} {
    set out [swelk::test::must_fail {*}$args]
    if {![regexp -- $pattern $out]} { error "failed, but not as expected ($pattern): $out" }
    return $out
}
