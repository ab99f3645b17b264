# edits of a Liberty copy for the planted bugs of tests/energy.test and
# tests/capacitance.test; every edit fails where it finds nothing to edit

namespace eval edit {}

proc edit::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc edit::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the indices of the lines that the command prefix test accepts; it is
# called with the groups around a line, as a list of {header related_pin},
# and the trimmed line
proc edit::matching {lines test} {
    set stack {}
    set found {}
    set index 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string index $trimmed end] eq "\{"} {
            lappend stack [list $trimmed ""]
        } elseif {$trimmed eq "\}"} {
            set stack [lrange $stack 0 end-1]
        } else {
            if {[regexp {^related_pin : "([^"]*)";$} $trimmed -> pin]} {
                lset stack end 1 $pin
            }
            if {[{*}$test $stack $trimmed]} {
                lappend found $index
            }
        }
        incr index
    }
    return $found
}

proc edit::inCell {stack cell} {
    return [expr {[lsearch -glob -index 0 $stack "cell (\"$cell\") \{"] >= 0}]
}

# the lines of the values of one power table of a cell, from the
# internal_power group of the related pin
proc edit::tableLines {lines cell related group} {
    set starts [matching $lines [list apply {{cell related group stack trimmed} {
        set power [lsearch -glob -index 0 $stack "internal_power*"]
        expr {[edit::inCell $stack $cell] && $power >= 0
            && [lindex $stack $power 1] eq $related
            && [string match "$group (*" [lindex $stack end 0]]
            && [string match "values(*" $trimmed]}
    }} $cell $related $group]]
    if {[llength $starts] != 1} {
        error "[llength $starts] $group tables of $cell from $related"
    }
    set first [lindex $starts 0]
    set last $first
    while {![string match "*);" [string trim [lindex $lines $last]]]} {
        incr last
        if {$last >= [llength $lines]} {
            error "the $group table of $cell from $related does not end"
        }
    }
    return [list $first $last]
}

# a line with each number in it multiplied by factor
proc edit::scaleLine {line factor} {
    set result ""
    set at 0
    foreach span [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $line] {
        lassign $span first last
        append result [string range $line $at $first-1]
        append result [format %.7f [expr {[string range $line $first $last] * $factor}]]
        set at [expr {$last + 1}]
    }
    return "$result[string range $line $at end]"
}

proc edit::scaleTable {cell related group factor text} {
    set lines [split $text \n]
    lassign [tableLines $lines $cell $related $group] first last
    for {set index $first} {$index <= $last} {incr index} {
        lset lines $index [scaleLine [lindex $lines $index] $factor]
    }
    return [join $lines \n]
}

# rise_power and fall_power of one related pin with their values swapped
proc edit::swapTables {cell related text} {
    set lines [split $text \n]
    lassign [tableLines $lines $cell $related rise_power] riseFirst riseLast
    lassign [tableLines $lines $cell $related fall_power] fallFirst fallLast
    if {$riseLast - $riseFirst != $fallLast - $fallFirst} {
        error "the power tables of $cell from $related differ in length"
    }
    set rise [lrange $lines $riseFirst $riseLast]
    set fall [lrange $lines $fallFirst $fallLast]
    set lines [lreplace $lines $riseFirst $riseLast {*}$fall]
    set lines [lreplace $lines $fallFirst $fallLast {*}$rise]
    return [join $lines \n]
}

# a simple attribute of one pin of a cell multiplied by factor
proc edit::scaleAttribute {cell pin attribute factor text} {
    set lines [split $text \n]
    set found [matching $lines [list apply {{cell pin attribute stack trimmed} {
        expr {[edit::inCell $stack $cell] && [lindex $stack end 0] eq "pin (\"$pin\") \{"
            && [string match "$attribute : *;" $trimmed]}
    }} $cell $pin $attribute]]
    if {[llength $found] != 1} {
        error "[llength $found] $attribute attributes of $cell pin $pin"
    }
    set index [lindex $found 0]
    lset lines $index [scaleLine [lindex $lines $index] $factor]
    return [join $lines \n]
}

# the copy at path, edited in place by a command prefix that takes its
# text last
proc edit::patch {path command} {
    write $path [{*}$command [read $path]]
}
