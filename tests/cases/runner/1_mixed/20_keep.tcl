# A case that keeps a value and one that needs it, listed before it.
namespace eval keeptest { variable value {} }
case "runner: a case that needs the keeping one reads its value" -needs {{runner: a case that keeps a value}} {
    if {$keeptest::value ne "forty two"} { error "the kept value is '$keeptest::value'" }
}
case "runner: a case that keeps a value" {
    set keeptest::value "forty two"
    keep keeptest::value
}
