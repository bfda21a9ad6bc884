# Numbers read from simulations.
namespace eval ::lisdra {}

# A finite number. Tcl also takes nan and inf as doubles, which no measurement should hold.
proc ::lisdra::is_number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}
