proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# outcomes (a dict of name and pass) against the rows PREFIX:NAME of the
# pending list: a listed failure is a known miss, an unlisted one fails,
# and a listed name that passes or does not exist is stale; rows named in
# skip belong to another check
proc pendingMisses {prefix outcome pendingText {skip {}}} {
    set known {}
    foreach line [split $pendingText \n] {
        if {[regexp "^[string map {. \\.} $prefix]:(\\S+)" $line -> name] && $name ni $skip} {
            lappend known $name
        }
    }
    set misses {}
    set failures {}
    dict for {name pass} $outcome {
        if {$pass} {
            continue
        }
        if {$name in $known} {
            lappend misses $name
        } else {
            lappend failures $name
        }
    }
    set stale {}
    foreach name $known {
        if {![dict exists $outcome $name]} {
            lappend stale "signoff/pending lists $prefix:$name, which does not exist"
        } elseif {[dict get $outcome $name]} {
            lappend stale "signoff/pending lists $prefix:$name, which passes"
        }
    }
    return [list $misses $failures $stale]
}

# a reStructuredText list-table, header row first
proc listTable {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# a paragraph as a list of lines of at most width characters, never
# breaking between a number and its unit
proc wrapLines {text width} {
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[llength $words] > 0 && [regexp {^(V|mV|C|ns|ps|fF|fJ|um2|kHz|MHz|%)[.,;)]*$} $word]
                && [string is double -strict [lindex $words end]]} {
            lset words end "[lindex $words end] $word"
        } else {
            lappend words $word
        }
    }
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# a reStructuredText simple table as a list of lines: columns as wide as
# their widest cell, two spaces apart, a rule under the header
proc simpleTable {header rows} {
    set widths {}
    foreach row [concat [list $header] $rows] {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return $lines
}
