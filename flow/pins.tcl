namespace eval pins {
    variable rowHeight 3.33
    variable siteWidth 0.48
    variable tolerance 0.0005

    # template grid in nanometres
    variable firstTrack 185
    variable trackPitch 370
    variable signalTracks {1 2 3 4 5 6 7}
    variable mconHalf 85

    variable minimumHits 2
    variable unchecked {POWER GROUND}
}

proc pins::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

# words of a statement after its keyword, without the closing semicolon
proc pins::value {words} {
    set rest [lrange $words 1 end]
    if {[llength $rest] == 0} {
        return ""
    }
    if {[lindex $rest end] eq ";"} {
        set rest [lrange $rest 0 end-1]
    } else {
        lset rest end [string trimright [lindex $rest end] ";"]
    }
    return [join $rest " "]
}

proc pins::numbers {line pattern count} {
    set values [lrange [regexp -inline $pattern $line] 1 end]
    if {[llength $values] != $count} {
        return {}
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return {}
        }
    }
    return $values
}

# LEF reader

proc pins::readLef {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parseLef $text $path]
}

proc pins::parseLef {text source} {
    set macros {}
    set context top
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source line $number"
        regsub {#.*} $line {} line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]

        # every RECT is parsed, whatever layer or pin it belongs to
        if {$keyword eq "RECT"} {
            set corners [numbers $line {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} 4]
            if {$context ni {port obs} || [llength $corners] != 4} {
                error "$where: cannot parse RECT: $line"
            }
            lassign [lmap corner $corners {nm $corner}] x1 y1 x2 y2
            set rect [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            if {$context eq "port" && $layer eq "li1"} {
                dict lappend pin rects $rect
            }
            continue
        }

        switch -- $context {
            top {
                if {$keyword eq "MACRO"} {
                    if {[llength $words] != 2} {
                        error "$where: MACRO needs one name: $line"
                    }
                    set macro [dict create name [lindex $words 1] class {} \
                        origin {0 0} pins {}]
                    set context macro
                }
            }
            macro {
                set name [dict get $macro name]
                switch -- $keyword {
                    CLASS {
                        dict set macro class [value $words]
                    }
                    ORIGIN {
                        set origin [numbers $line {^ORIGIN\s+(\S+)\s+(\S+)\s*;$} 2]
                        if {[llength $origin] != 2} {
                            error "$where: cannot parse ORIGIN: $line"
                        }
                        dict set macro origin $origin
                    }
                    SIZE {
                        set size [numbers $line {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} 2]
                        if {[llength $size] != 2} {
                            error "$where: cannot parse SIZE: $line"
                        }
                        dict set macro width [lindex $size 0]
                        dict set macro height [lindex $size 1]
                    }
                    PIN {
                        if {[llength $words] != 2} {
                            error "$where: PIN needs one name: $line"
                        }
                        set pinName [lindex $words 1]
                        if {[dict exists $macro pins $pinName]} {
                            error "$where: MACRO $name repeats PIN $pinName"
                        }
                        set pin [dict create use {} rects {}]
                        set context pin
                    }
                    OBS {
                        set context obs
                    }
                    END {
                        if {[lindex $words 1] ne $name} {
                            error "$where: END [lindex $words 1] inside MACRO $name"
                        }
                        checkMacro $macro
                        lappend macros $macro
                        set context top
                    }
                }
            }
            pin {
                switch -- $keyword {
                    USE {
                        dict set pin use [string toupper [value $words]]
                    }
                    PORT {
                        set layer {}
                        set context port
                    }
                    END {
                        if {[lindex $words 1] ne $pinName} {
                            error "$where: END [lindex $words 1] inside PIN $pinName"
                        }
                        if {[dict get $pin use] eq ""} {
                            error "$where: PIN $pinName of MACRO $name has no USE"
                        }
                        dict set macro pins $pinName $pin
                        set context macro
                    }
                }
            }
            port {
                switch -- $keyword {
                    LAYER {
                        set layer [value $words]
                    }
                    POLYGON - PATH {
                        if {$layer eq "li1"} {
                            error "$where: $keyword on li1 in PIN $pinName is not read"
                        }
                    }
                    END {
                        if {[llength $words] != 1} {
                            error "$where: END [lindex $words 1] inside a PORT of PIN $pinName"
                        }
                        set context pin
                    }
                }
            }
            obs {
                if {$keyword eq "END"} {
                    set context macro
                }
            }
        }
    }

    if {$context ne "top"} {
        error "$source ends inside MACRO [dict get $macro name]"
    }
    if {[llength $macros] == 0} {
        error "$source holds no MACRO"
    }
    return $macros
}

# row template

proc pins::checkMacro {macro} {
    variable tolerance
    set name [dict get $macro name]
    if {![dict exists $macro width]} {
        error "MACRO $name has no SIZE"
    }
    lassign [dict get $macro origin] x y
    if {abs($x) > $tolerance || abs($y) > $tolerance} {
        error "MACRO $name has ORIGIN $x $y, the track grid needs 0 0"
    }
    checkSize $name [dict get $macro width] [dict get $macro height]
}

proc pins::checkSize {name width height} {
    variable rowHeight
    variable siteWidth
    variable tolerance
    if {abs($height - $rowHeight) > $tolerance} {
        error "MACRO $name is $height um high, the row is $rowHeight um"
    }
    set sites [expr {round($width / $siteWidth)}]
    if {$sites < 1 || abs($width - $sites * $siteWidth) > $tolerance} {
        error "MACRO $name is $width um wide, not a whole number of $siteWidth um sites"
    }
}

# hit points

# whether the union of rects covers the square, all in nanometres
proc pins::covered {rects square} {
    lassign $square left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $left)}]
        set y1 [expr {max($y1, $bottom)}]
        set x2 [expr {min($x2, $right)}]
        set y2 [expr {min($y2, $top)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend clipped [list $x1 $y1 $x2 $y2]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }

    # every cell of the grid cut by the clipped edges must lie in a rect
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set x [expr {($xa + $xb) / 2.0}]
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set y [expr {($ya + $yb) / 2.0}]
            set inside 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# hit points {x k} of li1 rects on a cell of the given width, in nanometres
proc pins::hits {rects width} {
    variable siteWidth
    variable firstTrack
    variable trackPitch
    variable signalTracks
    variable mconHalf
    set sitePitch [nm $siteWidth]
    set hits {}
    for {set x [expr {$sitePitch / 2}]} {$x + $mconHalf <= $width} {incr x $sitePitch} {
        foreach k $signalTracks {
            set y [expr {$firstTrack + $k * $trackPitch}]
            set square [list [expr {$x - $mconHalf}] [expr {$y - $mconHalf}] \
                [expr {$x + $mconHalf}] [expr {$y + $mconHalf}]]
            if {[covered $rects $square]} {
                lappend hits [list [format %.2f [expr {$x / 1000.0}]] $k]
            }
        }
    }
    return $hits
}

# report lines, pin count and failures over a list of macros
proc pins::report {macros} {
    variable minimumHits
    variable unchecked
    set lines {}
    set count 0
    set failed 0
    foreach macro $macros {
        set cell [dict get $macro name]
        dict for {name pin} [dict get $macro pins] {
            if {[dict get $pin use] in $unchecked} {
                continue
            }
            incr count
            set hits [hits [dict get $pin rects] [nm [dict get $macro width]]]
            set line "$cell $name hits [llength $hits]"
            if {[llength $hits] > 0} {
                append line " at " [join [lmap hit $hits {join $hit /}] " "]
            }
            lappend lines $line
            if {[llength $hits] < $minimumHits} {
                lappend lines "FAIL $cell $name has [llength $hits] hit points, needs $minimumHits"
                incr failed
            }
        }
    }
    lappend lines "pin access: $count pins, $failed failed"
    return [dict create lines $lines pins $count failed $failed]
}
