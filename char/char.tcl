set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here procs.tcl]
source [file join $root flow files.tcl]
source [file join $here liberty.tcl]
source [file join $here sequential.tcl]
source [file join $here constraints.tcl]
source [file join $here cells.tcl]
source [file join $here corners.tcl]

set usage {usage:
  tclsh char/char.tcl run LIBRARY CELL CORNER
  tclsh char/char.tcl liberty LIBRARY CORNER
  tclsh char/char.tcl verilog
  tclsh char/char.tcl compare
  tclsh char/char.tcl constraints CELL CORNER
  tclsh char/char.tcl check-constraints
  tclsh char/char.tcl benchmark LIBRARY START_SECONDS CORNER ...}

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

proc libraryOf {name} {
    if {![dict exists $::libraries $name]} {
        fail "no library $name in char/cells.tcl"
    }
    return [dict get $::libraries $name]
}

proc cellOf {library name} {
    if {![dict exists [libraryOf $library] cells $name]} {
        fail "no cell $name in library $library"
    }
    return [dict get [libraryOf $library] cells $name]
}

proc cornerOf {name} {
    if {![dict exists $::corners $name]} {
        fail "no corner $name in char/corners.tcl"
    }
    return [dict merge [dict get $::corners $name] [list name $name]]
}

proc pdkRoot {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc flowHome {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        fail "FLOW_HOME is not set"
    }
    return $::env(FLOW_HOME)
}

# a flip-flop's timing arcs: clock to Q, setup, hold and the two pulse widths
proc arcCount {cell} {
    if {[dict exists $cell clock]} {
        return 5
    }
    return [llength [char::arcs $cell]]
}

proc sessionFolder {corner cell} {
    return [file join $::root build char $corner $cell]
}

# one ngspice session: deck, run, and a strict read of its results

# the model library, the extracted netlist and its ports, and an empty
# session folder
proc sessionInputs {cellName folder} {
    set models [file join [pdkRoot] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "no model library at $models"
    }
    set netlist [file join $::root build extracted $cellName.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist; run signoff extract first"
    }
    file delete -force $folder
    file mkdir $folder
    if {[catch {char::subcktPorts [slurp $netlist] $cellName} ports]} {
        fail "$cellName: $ports"
    }
    return [list $models $netlist $ports]
}

proc run {libraryName cellName cornerName} {
    set cell [cellOf $libraryName $cellName]
    set corner [cornerOf $cornerName]
    set folder [sessionFolder $cornerName $cellName]
    lassign [sessionInputs $cellName $folder] models netlist ports
    if {[dict exists $cell clock]} {
        set status [catch {
            char::flopSession $cellName $cell $corner $folder $netlist $ports $models
        } result]
    } else {
        set status [catch {
            char::gateSession $cellName $cell $corner $netlist $ports $models $folder
        } result]
    }
    if {$status} {
        fail "$cellName at $cornerName: $result"
    }
    lassign $result usage cell
    if {[catch {char::readResults [file join $folder result.txt] $cellName $cell} values]} {
        fail $values
    }
    set runs [dict get $usage runs]
    set wall [dict get $usage wall_s]
    spill [file join $folder benchmark.txt] \
        "arcs [arcCount $cell]\n[join [lmap {key value} $usage {list $key $value}] \n]\n"
    puts [format "char: %s at %s, %d transients, %.1f s" $cellName $cornerName $runs $wall]
}

# Liberty of a library at one corner, from the session results

proc liberty {libraryName cornerName} {
    set library [libraryOf $libraryName]
    set corner [cornerOf $cornerName]
    set lines [char::libraryHeader ${libraryName}__$cornerName $corner [char::transitions]]
    dict for {cellName cell} [dict get $library cells] {
        set folder [sessionFolder $cornerName $cellName]
        if {[catch {
            set values [char::readResults [file join $folder result.txt] $cellName $cell]
            set searched [char::searchedOutputs $cell]
            set cell [char::withLimits $cell $values]
            if {[dict exists $cell clock]} {
                set figures [char::reduceFlop $values $cell $corner]
            } else {
                set figures [char::reduce $values $cell $corner]
            }
            foreach output $searched {
                char::checkLimit [char::cornerSlews $figures] $char::lastTransition \
                    [dict get $cell outputs $output max_capacitance]
            }
            set lefPath [string map [list {{cell}} $cellName {$PDK_ROOT} [pdkRoot]] \
                [dict get $library lef]]
            if {[file pathtype $lefPath] eq "relative"} {
                set lefPath [file join $::root $lefPath]
            }
            lassign [char::lefSize [slurp $lefPath] $cellName] width height
        } message]} {
            fail "$cellName at $cornerName: $message"
        }
        if {[dict exists $cell clock]} {
            lappend lines {*}[char::flopLines $cellName $cell $figures [expr {$width * $height}]]
        } else {
            lappend lines {*}[char::cellLines $cellName $cell $figures [expr {$width * $height}]]
        }
    }
    lappend lines "\}"
    set path [file join $::root build lib ${libraryName}__$cornerName.lib]
    spill $path "[join $lines \n]\n"
    puts "char: wrote [file join build lib [file tail $path]]"
}

# Verilog models from the tt Liberty

proc verilog {} {
    set path [file join $::root build lib sutrack__tt_025C_1v80.lib]
    if {![file readable $path]} {
        fail "no $path; make lib writes it"
    }
    if {[catch {char::readLiberty [slurp $path]} library]} {
        fail "$path: $library"
    }
    dict for {cellName cell} [dict get [libraryOf sutrack] cells] {
        if {[catch {char::verilog $cellName $cell $library} text]} {
            fail "$cellName: $text"
        }
        spill [file join $::root build verilog $cellName.v] $text
    }
    puts "char: wrote build/verilog"
}

# rise and fall figures in ps of one cell of a Liberty: a gate's delay from
# each input, a flip-flop's clock to Q, setup and hold; where the library
# splits an arc by 'when', the slowest is taken
proc figuresOf {library cellName cell transition load} {
    set libraryCell [char::child $library cell $cellName]
    set rows {}
    if {[dict exists $cell clock]} {
        lassign [char::flopPins $cell] clock data output
        set arcs [list "$clock to $output" [char::child $libraryCell pin $output] $clock \
            {cell_rise cell_fall} $load]
        foreach kind {setup hold} {
            set pin [char::child $libraryCell pin $data]
            set timings [lmap timing [char::timingsOf $pin $clock] {
                expr {[dict get $timing attributes timing_type] eq "${kind}_rising"
                    ? $timing : [continue]}
            }]
            lappend arcs "$kind $data" $timings {} {rise_constraint fall_constraint} $transition
        }
    } else {
        set output [lindex [dict keys [dict get $cell outputs]] 0]
        set arcs {}
        foreach input [dict get $cell inputs] {
            lappend arcs "$input to $output" [char::child $libraryCell pin $output] $input \
                {cell_rise cell_fall} $load
        }
    }
    foreach {label source input groups column} $arcs {
        set timings [expr {$input eq "" ? $source : [char::timingsOf $source $input]}]
        if {[llength $timings] == 0} {
            error "no timing for $label"
        }
        set pair {}
        foreach group $groups {
            set slowest {}
            foreach timing $timings {
                set table [char::child $timing $group]
                lappend slowest [char::lookup [char::indexOf $table index_1] \
                    [char::indexOf $table index_2] [char::tableOf $table] $transition $column]
            }
            lappend pair [expr {1000 * [tcl::mathfunc::max {*}$slowest]}]
        }
        lappend rows [list $label {*}$pair]
    }
    return $rows
}

# tt figures of the sutrack cells beside the kit's nearest cells, at the
# middle transition and four INV_X1 inputs of load

proc compare {} {
    set transition [lindex [char::transitions] 2]
    set sources [list \
        sutrack [file join $::root build lib sutrack__tt_025C_1v80.lib] {} \
        hd [file join [pdkRoot] sky130A libs.ref sky130_fd_sc_hd lib \
            sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__ \
        hs [file join [flowHome] platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib] \
            sky130_fd_sc_hs__]
    set cells [dict get [libraryOf sutrack] cells]
    set libraries [dict create]
    foreach {label path prefix} $sources {
        if {![file readable $path]} {
            fail "no Liberty $path"
        }
        set names [dict keys $cells]
        if {$prefix ne ""} {
            set names [lmap cell [dict values $cells] {string cat $prefix [dict get $cell kit]}]
        }
        if {[catch {char::readLiberty [slurp $path] $names} library]} {
            fail "$path: $library"
        }
        dict set libraries $label $library
    }
    set inverter [char::child [char::child [dict get $libraries sutrack] cell INV_X1] pin A]
    set load [expr {4 * [dict get $inverter attributes capacitance]}]
    puts [format "tt_025C_1v80 in ps, transitions %.4f ns, load %.2f fF (four INV_X1 inputs)" \
        $transition [expr {1000 * $load}]]
    puts [format "%-10s %-10s %15s %15s %15s" cell arc sutrack hd hs]
    dict for {name cell} $cells {
        set columns {}
        foreach {label path prefix} $sources {
            set cellName [expr {$prefix eq "" ? $name : "$prefix[dict get $cell kit]"}]
            if {[catch {figuresOf [dict get $libraries $label] $cellName $cell $transition $load} rows]} {
                fail "$cellName: $rows"
            }
            lappend columns $rows
        }
        foreach first [lindex $columns 0] second [lindex $columns 1] third [lindex $columns 2] {
            set row [format "%-10s %-10s" $name [lindex $first 0]]
            foreach entry [list $first $second $third] {
                append row [format " %7.1f/%-7.1f" {*}[lrange $entry 1 2]]
            }
            puts [string trimright $row]
        }
    }
    puts "each entry is rise/fall, the slowest of an arc's 'when' states; setup and hold at both transitions"
}

# constraint check of the committed Liberty: one session for each
# flip-flop and corner, then a judgement of every entry

proc flops {} {
    set found {}
    dict for {cellName cell} [dict get [libraryOf sutrack] cells] {
        if {[dict exists $cell clock]} {
            lappend found $cellName $cell
        }
    }
    return $found
}

proc constraintFolder {cornerName cellName} {
    return [file join $::root build constraints $cornerName $cellName]
}

# the entries of a flip-flop's constraint tables in the committed Liberty,
# and the cell with that Liberty's max_capacitance, at whose loads its
# tables were measured
proc constraintEntriesOf {cellName cell corner} {
    set path [file join $::root lib sutrack__[dict get $corner name].lib]
    if {![file readable $path]} {
        error "no Liberty [file join lib [file tail $path]]"
    }
    if {[catch {
        set library [char::cornerLibrary [slurp $path] $corner [dict keys [flops]]]
        set output [lindex [char::flopPins $cell] 2]
        set pin [char::child [char::child $library cell $cellName] pin $output]
        if {![dict exists $pin attributes max_capacitance]} {
            error "$cellName has no max_capacitance on $output"
        }
        dict set cell outputs $output max_capacitance [dict get $pin attributes max_capacitance]
        list [char::constraintEntries $library $cellName $cell] $cell
    } found]} {
        error "[file join lib [file tail $path]]: $found"
    }
    return $found
}

proc constraints {cellName cornerName} {
    set cell [cellOf sutrack $cellName]
    if {![dict exists $cell clock]} {
        fail "$cellName is no flip-flop"
    }
    set corner [cornerOf $cornerName]
    set folder [constraintFolder $cornerName $cellName]
    lassign [sessionInputs $cellName $folder] models netlist ports
    if {[catch {constraintEntriesOf $cellName $cell $corner} found]} {
        fail "$cellName at $cornerName: $found"
    }
    lassign $found entries cell
    if {[catch {
        char::constraintSession $cellName $cell $corner $folder $netlist $ports $models $entries
    } usage]} {
        fail "$cellName at $cornerName: $usage"
    }
    spill [file join $folder benchmark.txt] \
        "[join [lmap {key value} $usage {list $key $value}] \n]\n"
    puts [format "constraints: %s at %s, %d entries, %d transients, %.1f s wall, %.1f s CPU" \
        $cellName $cornerName [llength $entries] [dict get $usage runs] [dict get $usage wall_s] \
        [dict get $usage cpu_s]]
}

proc passCount {outcomes} {
    return [llength [lmap outcome $outcomes {expr {[dict get $outcome pass] ? 1 : [continue]}}]]
}

proc checkConstraints {} {
    set pendingPath [file join $::root signoff pending]
    if {![file readable $pendingPath]} {
        fail "cannot read $pendingPath"
    }
    set outcomes {}
    set broken {}
    set counts {}
    dict for {cornerName -} $::corners {
        set corner [cornerOf $cornerName]
        foreach {cellName cell} [flops] {
            set path [file join [constraintFolder $cornerName $cellName] result.txt]
            if {[catch {
                set entries [lindex [constraintEntriesOf $cellName $cell $corner] 0]
                if {![file readable $path]} {
                    error "no results, the session did not finish"
                }
                set values [char::readCaptures [slurp $path] $cellName $entries]
                char::judgeConstraints $entries $values [dict get $corner vdd] $cellName/$cornerName
            } judged]} {
                lappend broken "$cellName at $cornerName: $judged"
                continue
            }
            lappend outcomes {*}$judged
            lappend counts [format "%s at %s: %d of %d entries pass" $cellName $cornerName \
                [passCount $judged] [llength $judged]]
        }
    }
    lassign [char::constraintMisses $outcomes [slurp $pendingPath]] misses failures stale
    foreach outcome $misses {
        puts "known miss: [char::constraintLine $outcome] (listed in signoff/pending)"
    }
    foreach outcome $failures {
        puts "FAILED: [char::constraintLine $outcome]"
    }
    foreach line [concat $stale $broken] {
        puts "FAILED: $line"
    }
    foreach line $counts {
        puts "constraints $line"
    }
    set failed [expr {[llength $failures] + [llength $stale] + [llength $broken]}]
    puts [format "constraints: %d entries, %d pass, %d known misses, %d failed" \
        [llength $outcomes] [passCount $outcomes] [llength $misses] $failed]
    exit [expr {$failed > 0}]
}

# wall time, transient time, CPU per arc and peak memory of a corner

proc benchmark {libraryName start cornerNames} {
    set wall [expr {[clock seconds] - $start}]
    foreach cornerName $cornerNames {
        set transient 0.0
        set cpu 0.0
        set arcs 0
        set peak 0
        set peakCell ""
        dict for {cellName cell} [dict get [libraryOf $libraryName] cells] {
            set path [file join [sessionFolder $cornerName $cellName] benchmark.txt]
            if {![file readable $path]} {
                fail "no $path"
            }
            set record [dict create {*}[slurp $path]]
            set transient [expr {$transient + [dict get $record transient_s]}]
            set cpu [expr {$cpu + [dict get $record cpu_s]}]
            incr arcs [dict get $record arcs]
            if {[dict get $record peak_kb] > $peak} {
                set peak [dict get $record peak_kb]
                set peakCell $cellName
            }
        }
        puts [format "benchmark %s %s: wall %d s, ngspice transient %.1f s, wall over transient %.2f,\
            ngspice CPU %.1f s, CPU over transient %.2f, CPU per arc %.1f s (%d arcs),\
            peak memory %.0f MB (%s)" \
            $libraryName $cornerName $wall $transient [expr {$wall / $transient}] \
            $cpu [expr {$cpu / $transient}] [expr {$cpu / $arcs}] $arcs \
            [expr {$peak / 1024.0}] $peakCell]
    }
}

set arguments [lassign $argv command]
switch -- $command {
    run {
        if {[llength $arguments] != 3} {
            fail $usage
        }
        run {*}$arguments
    }
    liberty {
        if {[llength $arguments] != 2} {
            fail $usage
        }
        liberty {*}$arguments
    }
    verilog {
        if {[llength $arguments] != 0} {
            fail $usage
        }
        verilog
    }
    compare {
        if {[llength $arguments] != 0} {
            fail $usage
        }
        compare
    }
    constraints {
        if {[llength $arguments] != 2} {
            fail $usage
        }
        constraints {*}$arguments
    }
    check-constraints {
        if {[llength $arguments] != 0} {
            fail $usage
        }
        checkConstraints
    }
    benchmark {
        if {[llength $arguments] < 3 || ![string is integer -strict [lindex $arguments 1]]} {
            fail $usage
        }
        benchmark [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]
    }
    default {
        fail $usage
    }
}
