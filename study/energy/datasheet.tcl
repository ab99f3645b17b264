namespace eval datasheet {
    # pin transition, 20 to 80 %, and how far a run may miss it
    variable transition 0.053e-9
    variable transitionShare 0.001
    variable steps 8

    variable settledShare 0.02
    variable loads 4

    # simulation timing in seconds
    variable start 0.1e-9
    variable window 5e-9
    variable maxStep 5e-12

    variable summaryKeys {area_um2 input_cap_ff delay_ps energy_fj pdp_fj}

    # committed page against a fresh run
    variable tolerance 0.005

    # tie cells: corners and load current in A
    variable tieCorners {tt_025C_1v80 ss_100C_1v60}
    variable tieLoad 10e-6
}

# cells of the table

proc datasheet::inputsOf {cell} {
    if {![dict exists $cell inputs]} {
        return {}
    }
    return [dict get $cell inputs]
}

# every cell with an input and no clock
proc datasheet::gates {cells} {
    set gates {}
    dict for {name cell} $cells {
        if {![dict exists $cell clock] && [llength [inputsOf $cell]] > 0} {
            lappend gates $name
        }
    }
    return $gates
}

# every cell without an input or a clock
proc datasheet::ties {cells} {
    set ties {}
    dict for {name cell} $cells {
        if {![dict exists $cell clock] && [llength [inputsOf $cell]] == 0} {
            lappend ties $name
        }
    }
    return $ties
}

# the named cells, each of the kind that the script takes
proc datasheet::pick {cells names kind} {
    set kinds [dict create gate [gates $cells] tie [ties $cells]]
    foreach name $names {
        if {![dict exists $cells $name]} {
            error "$name is no cell of char/cells.tcl"
        }
        if {$name in [dict get $kinds $kind]} {
            continue
        }
        if {$kind eq "gate" && $name in [dict get $kinds tie]} {
            error "$name has no input, so it is no gate; study/energy/ties.tcl writes its datasheet"
        }
        error "$name is no $kind of char/cells.tcl"
    }
    return $names
}

# the kit cell of the kit's own Liberty, as a cell of the table: it must
# have the inputs of its sutrack counterpart, and each output of that
# counterpart with the same function in every input state. The other
# outputs of the kit cell keep the kit's function.
proc datasheet::kitCell {library kitName name cell} {
    set found [char::children $library cell $kitName]
    if {[llength $found] != 1} {
        error "the kit's Liberty has [llength $found] cells $kitName"
    }
    set inputs {}
    set outputs [dict create]
    foreach pin [char::children [lindex $found 0] pin] {
        set attributes [dict get $pin attributes]
        if {![dict exists $attributes direction]} {
            error "$kitName: pin [dict get $pin name] has no direction in the kit's Liberty"
        }
        switch -- [dict get $attributes direction] {
            input {lappend inputs [dict get $pin name]}
            output {
                if {![dict exists $attributes function]} {
                    error "$kitName: output [dict get $pin name] has no function in the kit's Liberty"
                }
                dict set outputs [dict get $pin name] [dict get $attributes function]
            }
            default {
                error "$kitName: pin [dict get $pin name] is [dict get $attributes direction]"
            }
        }
    }

    set own [inputsOf $cell]
    if {[lsort $inputs] ne [lsort $own]} {
        error "$kitName has the inputs {$inputs} in the kit's Liberty, $name has {$own}"
    }
    set kit [dict create inputs $own outputs [dict create]]
    dict for {output function} $outputs {
        dict set kit outputs $output [dict create function $function]
    }
    dict for {output spec} [dict get $cell outputs] {
        set function [dict get $spec function]
        if {![dict exists $outputs $output]} {
            error "$kitName has no output $output in the kit's Liberty"
        }
        set kitFunction [dict get $outputs $output]
        foreach state [char::states $own] {
            set value [char::evaluate $function $state]
            if {[catch {char::evaluate $kitFunction $state} kitValue]} {
                error "$kitName: $kitValue"
            }
            if {$kitValue != $value} {
                set at [expr {[dict size $state] > 0 ? " at [char::when $state]" : ""}]
                error "$kitName computes $output = $kitFunction in the kit's Liberty, which is\
                    $kitValue$at, where $output = $function of $name is $value"
            }
        }
        dict set kit outputs $output [dict create function $function]
    }
    return $kit
}

# the kit cell of each named cell: that of the kitref library where it
# holds one, else that of the kit's own Liberty, checked against the cell
proc datasheet::kitCells {cells kitref names libertyPath {prefix sky130_fd_sc_hd__}} {
    set kits [dict create]
    set wanted {}
    foreach name $names {
        set kitName $prefix[dict get $cells $name kit]
        if {[dict exists $kitref $kitName]} {
            dict set kits $name [list $kitName [dict get $kitref $kitName]]
        } elseif {$kitName ni $wanted} {
            lappend wanted $kitName
        }
    }
    if {[llength $wanted] == 0} {
        return $kits
    }

    if {![file readable $libertyPath]} {
        error "cannot read $libertyPath"
    }
    if {[catch {char::readLiberty [slurp $libertyPath] $wanted} library]} {
        error "$libertyPath: $library"
    }
    foreach name $names {
        if {![dict exists $kits $name]} {
            set kitName $prefix[dict get $cells $name kit]
            dict set kits $name [list $kitName [kitCell $library $kitName $name [dict get $cells $name]]]
        }
    }
    return $kits
}

# nodes of a subcircuit's ports, with VPWR and VPB on the map's VPWR
proc datasheet::nodes {ports map} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes [dict get $map VPWR]}
            VGND - VNB {lappend nodes 0}
            default {
                if {![dict exists $map $port]} {
                    error "port $port is neither a pin of the cell table nor a supply"
                }
                lappend nodes [dict get $map $port]
            }
        }
    }
    dict for {port -} $map {
        if {$port ni $ports && $port ne "VPWR"} {
            error "pin $port is no port of the netlist"
        }
    }
    return $nodes
}

proc datasheet::num {value} {
    return [format %.6g $value]
}

proc datasheet::inputEdge {sense outputEdge} {
    return [char::outputEdge $sense $outputEdge]
}

# every result name of a cell's bench
proc datasheet::keys {cell} {
    set keys {}
    for {set block 0} {$block < [llength [char::blocks $cell]]} {incr block} {
        foreach edge {rise fall} {
            foreach quantity {inslew delay slew pin swing supply load window final} {
                lappend keys $quantity:$block:$edge
            }
        }
    }
    return $keys
}

# models, netlists and temperature of a testbench on the INV_X1 load;
# the inverter's netlist is read once where the cell is INV_X1 itself
proc datasheet::deckHead {corner models inverterNetlist cellNetlist} {
    set lines {}
    if {$models ne ""} {
        lappend lines ".lib \"$models\" [dict get $corner process]"
    }
    lappend lines ".include \"$inverterNetlist\""
    if {$cellNetlist ne $inverterNetlist} {
        lappend lines ".include \"$cellNetlist\""
    }
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# deck of one cell's session. A driver's output slew depends on the pin it
# drives, so each edge sets the ramp at the driver's input by a fixed count
# of secant steps until the pin itself sees the target transition.
proc datasheet::deck {name cell corner cellNetlist cellPorts inverterNetlist inverterPorts models} {
    variable transition
    variable loads
    variable steps
    variable start
    variable window
    variable maxStep

    set vdd [dict get $corner vdd]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]
    if {[llength $outputs] != 1} {
        error "$name has [llength $outputs] outputs, the testbench takes one"
    }
    set output [lindex $outputs 0]
    set out [string tolower $output]
    set mid [num [expr {0.5 * $vdd}]]
    set low [num [expr {0.2 * $vdd}]]
    set high [num [expr {0.8 * $vdd}]]
    set t1 [num $start]
    set stop [num [expr {$start + $window}]]

    set lines [list "* datasheet testbench of $name at [dict get $corner name],\
        generated by study/energy/gates.tcl, do not edit"]
    lappend lines {*}[datasheet::deckHead $corner $models $inverterNetlist $cellNetlist]
    set parameters [list vdd=$vdd ramp=[num [expr {$transition / 0.6}]]]
    foreach input $inputs {
        set pin [string tolower $input]
        lappend parameters in_${pin}_lo=0 in_${pin}_hi=0
    }
    lappend lines ".param [join $parameters]" "" \
        "vpwr vpwr 0 {vdd}" "vdrive vdrive 0 {vdd}" "vload vload 0 {vdd}"

    set cellMap [dict create VPWR vpwr $output $out]
    foreach input $inputs {
        set pin [string tolower $input]
        lappend lines \
            "vin$pin in_$pin 0 pwl(0 {in_${pin}_lo} $t1 {in_${pin}_lo} {$t1+ramp} {in_${pin}_hi})" \
            "xdrive$pin [join [nodes $inverterPorts [dict create A in_$pin Y drive_$pin VPWR vdrive]]]\
                INV_X1" \
            "vsense$pin drive_$pin $pin 0"
        dict set cellMap $input $pin
    }
    lappend lines "xcell [join [nodes $cellPorts $cellMap]] $name" "vsenseload $out load 0"
    for {set index 1} {$index <= $loads} {incr index} {
        lappend lines "xload$index [join [nodes $inverterPorts \
            [dict create A load Y loaded$index VPWR vload]]] INV_X1"
    }

    lappend lines "" ".control" "set noaskquit" "echo \"cell $name\" > result.txt" \
        "let target = [num $transition]"
    set block 0
    foreach item [char::blocks $cell] {
        set input [dict get $item input]
        set pin [string tolower $input]
        set sense [dict get $item sense]
        lappend lines "" "* block $block: $input to $output, [char::when [dict get $item side]]"

        # the driver inverts, so its input is held at the opposite level
        foreach side $inputs {
            if {$side ne $input} {
                set level [num [expr {(1 - [dict get $item side $side]) * $vdd}]]
                set node [string tolower $side]
                lappend lines "alterparam in_${node}_lo = $level" "alterparam in_${node}_hi = $level"
            }
        }
        foreach edge {rise fall} {
            set inEdge [inputEdge $sense $edge]
            if {$inEdge eq "rise"} {
                lappend lines "alterparam in_${pin}_lo = $vdd" "alterparam in_${pin}_hi = 0"
                set inSlew "trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
            } else {
                lappend lines "alterparam in_${pin}_lo = 0" "alterparam in_${pin}_hi = $vdd"
                set inSlew "trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"
            }
            if {$edge eq "rise"} {
                set outSlew "trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
            } else {
                set outSlew "trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
            }
            lappend lines \
                "let ramp = target / 0.6" \
                "let lastramp = 0" \
                "let lastslew = 0" \
                "let step = 0" \
                "while step < $steps" \
                "  alterparam ramp = \$&ramp" \
                "  reset" \
                "  tran 1p $stop 0 [num $maxStep]" \
                "  meas tran inslew $inSlew" \
                "  if step = [expr {$steps - 1}]" \
                "    meas tran delay trig v($pin) val=$mid $inEdge=1 targ v($out) val=$mid $edge=1" \
                "    meas tran slew $outSlew" \
                "    meas tran t50in when v($pin)=$mid $inEdge=1" \
                "    meas tran t50out when v($out)=$mid $edge=1" \
                "    meas tran pin integ i(vsense$pin) from=$t1 to=$stop" \
                "    meas tran pinstart find v($pin) at=$t1" \
                "    meas tran pinend find v($pin) at=$stop" \
                "    let swing = pinend - pinstart" \
                "    meas tran supply integ i(vpwr) from=$t1 to=$stop" \
                "    meas tran load integ i(vsenseload) from=$t1 to=$stop" \
                "    meas tran window integ i(vpwr) from=\$&t50in to=\$&t50out" \
                "    meas tran final find v($out) at=$stop"
            foreach quantity {inslew delay slew pin swing supply load window final} {
                lappend lines "    echo \"$quantity:$block:$edge \$&$quantity\" >> result.txt"
            }
            lappend lines \
                "  end" \
                "  let nextramp = ramp" \
                "  if step = 0" \
                "    let nextramp = ramp * target / inslew" \
                "  end" \
                "  if (step > 0) & (abs(inslew - lastslew) > 1e-16)" \
                "    let nextramp = ramp + (target - inslew) * (ramp - lastramp) / (inslew - lastslew)" \
                "  end" \
                "  if nextramp < 1e-12" \
                "    let nextramp = 1e-12" \
                "  end" \
                "  let lastramp = ramp" \
                "  let lastslew = inslew" \
                "  let ramp = nextramp" \
                "  destroy all" \
                "  let step = step + 1" \
                "end"
        }
        incr block
    }
    lappend lines "" "echo \"end $name\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

# figures of one cell in ps, fF and fJ from its bench results: each arc's
# rise and fall with the slowest side state of each edge, and each pin's
# capacitance, the largest over its side states
proc datasheet::figures {values cell vdd} {
    variable transition
    variable transitionShare
    variable settledShare
    set blocks [char::blocks $cell]

    set block 0
    foreach item $blocks {
        foreach edge {rise fall} {
            set slew [dict get $values inslew:$block:$edge]
            if {abs($slew - $transition) > $transitionShare * $transition} {
                error [format "block %d (%s): the input transition is %.2f ps, not %.2f ps" \
                    $block $edge [expr {$slew * 1e12}] [expr {$transition * 1e12}]]
            }
            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
            set final [dict get $values final:$block:$edge]
            if {abs($final - $target) > $settledShare * $vdd} {
                error "block $block ($edge): output ends at $final V, not settled to $target V"
            }
            set swing [dict get $values swing:$block:$edge]
            if {abs(abs($swing) - $vdd) > $settledShare * $vdd} {
                error "block $block ($edge): the input swings $swing V, not $vdd V"
            }
        }
        incr block
    }

    set arcs {}
    foreach arc [char::arcs $cell] {
        set input [dict get $arc input]
        set record [dict create input $input output [dict get $arc output]]
        foreach edge {rise fall} {
            set best ""
            set block 0
            foreach item $blocks {
                if {[dict get $item input] eq $input && [dict get $item output] eq [dict get $arc output]} {
                    set delay [dict get $values delay:$block:$edge]
                    if {$best eq "" || $delay > [dict get $values delay:$best:$edge]} {
                        set best $block
                    }
                }
                incr block
            }
            set supply [dict get $values supply:$best:$edge]
            set load [dict get $values load:$best:$edge]
            set energy [expr {-$vdd * $supply}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $vdd * $load}]
            }
            dict set record $edge [dict create \
                side [char::when [dict get [lindex $blocks $best] side]] \
                delay [expr {[dict get $values delay:$best:$edge] * 1e12}] \
                slew [expr {[dict get $values slew:$best:$edge] * 1e12}] \
                energy [expr {$energy * 1e15}] \
                pdp [expr {-$vdd * [dict get $values window:$best:$edge] * 1e15}]]
        }
        lappend arcs $record
    }

    set capacitance [dict create]
    foreach input [dict get $cell inputs] {
        foreach inEdge {rise fall} {
            set largest ""
            set block 0
            foreach item $blocks {
                if {[dict get $item input] eq $input} {
                    set edge [char::outputEdge [dict get $item sense] $inEdge]
                    set value [expr {abs([dict get $values pin:$block:$edge]
                        / [dict get $values swing:$block:$edge]) * 1e15}]
                    if {$largest eq "" || $value > $largest} {
                        set largest $value
                    }
                }
                incr block
            }
            if {$largest eq ""} {
                error "input $input has no arc"
            }
            dict set capacitance $input $inEdge $largest
        }
    }
    return [dict create arcs $arcs capacitance $capacitance]
}

# figures and summary of a cell from the results of its session
proc datasheet::measure {cellName cell folder vdd area} {
    set path [file join $folder result.txt]
    if {![file readable $path]} {
        error "no results in $path"
    }
    if {[catch {char::parseNamed [slurp $path] $cellName [keys $cell]} values]} {
        error "$path: $values"
    }
    set figures [figures $values $cell $vdd]
    return [list $figures [summary $figures $area]]
}

proc datasheet::meanOf {record quantity} {
    return [expr {([dict get $record rise $quantity] + [dict get $record fall $quantity]) / 2.0}]
}

# the arc with the largest mean of rise and fall delay, the first on a tie
proc datasheet::slowestArc {arcs} {
    if {[llength $arcs] == 0} {
        error "no arcs"
    }
    set slowest [lindex $arcs 0]
    foreach arc [lrange $arcs 1 end] {
        if {[meanOf $arc delay] > [meanOf $slowest delay]} {
            set slowest $arc
        }
    }
    return $slowest
}

# the five figures of a gate
proc datasheet::summary {figures area} {
    set arc [slowestArc [dict get $figures arcs]]
    set largest 0.0
    dict for {input pair} [dict get $figures capacitance] {
        set largest [expr {max($largest, [dict get $pair rise], [dict get $pair fall])}]
    }
    return [dict create area_um2 $area input_cap_ff $largest delay_ps [meanOf $arc delay] \
        energy_fj [meanOf $arc energy] pdp_fj [meanOf $arc pdp] \
        arc "[dict get $arc input] to [dict get $arc output]"]
}

# figure files

proc datasheet::figureKeys {} {
    variable summaryKeys
    return [concat $summaryKeys [lmap key $summaryKeys {string cat kit_ $key}]]
}

proc datasheet::figureText {name summary kitSummary} {
    variable summaryKeys
    set lines [list "cell $name"]
    foreach key $summaryKeys {
        lappend lines "$key [format %.6g [dict get $summary $key]]"
    }
    foreach key $summaryKeys {
        lappend lines "kit_$key [format %.6g [dict get $kitSummary $key]]"
    }
    lappend lines "end $name"
    return "[join $lines \n]\n"
}

# a figure file may hold more names than the required ones, each once;
# those of a gate or flip-flop are required unless others are given
proc datasheet::readFigures {path name {keys ""}} {
    if {![file readable $path]} {
        error "no figure file $path"
    }
    set text [slurp $path]
    if {$keys eq ""} {
        set keys [figureKeys]
    }
    foreach line [lrange [split [string trimright $text \n] \n] 1 end-1] {
        set words [split [string trim $line]]
        if {[llength $words] == 2 && [lindex $words 0] ni $keys} {
            lappend keys [lindex $words 0]
        }
    }
    if {[catch {char::parseNamed $text $name $keys} values]} {
        error "$path: $values"
    }
    return $values
}

# run

# commit of the work tree, marked when it has changes; the pages that make
# datasheets writes before this one are no change of the tree
# the benches' sessions on jobs at once; their CPU and wall time, and the
# commit and target that the pages name
proc datasheet::runBenches {root sessions jobs target script} {
    set start [clock milliseconds]
    set cpu [race::runAll $sessions $jobs]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set commit [commit $root]
    if {$target eq ""} {
        set target "tclsh $script"
    } else {
        set target "make $target"
    }
    return [list $cpu $wall $commit $target]
}

proc datasheet::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "git: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- . ":(exclude)doc/datasheets" 2>@1} \
            status]} {
        error "git status: $status"
    }
    if {$status ne ""} {
        append commit ", with uncommitted changes"
    }
    return $commit
}

proc datasheet::runLine {target corner commit} {
    return "The figures come from ``$target`` at [dict get $corner name] ([dict get $corner process],\
        [format %.2f [dict get $corner vdd]] V, [dict get $corner temp] C), commit $commit."
}

# pages

proc datasheet::pair {record quantity format} {
    return "[format $format [dict get $record rise $quantity]] / [format $format [dict get $record fall $quantity]]"
}

proc datasheet::ratio {value reference} {
    if {$reference <= 0 || $value <= 0} {
        error "no ratio of $value over $reference"
    }
    return [format %.2f [expr {$value / $reference}]]
}

proc datasheet::sides {record} {
    set sides {}
    foreach edge {rise fall} {
        set side [dict get $record $edge side]
        lappend sides [expr {$side eq "" ? "none" : "``$side``"}]
    }
    return [join $sides " / "]
}

# the page of a gate against its kit cell
proc datasheet::gatePage {name kitName cell corner summary kitSummary figures kitFigures target commit} {
    variable loads
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set function [dict get $cell outputs $output function]

    set pins {}
    foreach input [dict get $cell inputs] {
        lappend pins [list $input input "logic input"]
    }
    lappend pins [list $output output "$output = ``$function``"]
    lappend pins [list "VPWR, VGND, VPB, VNB" supply "rails and wells"]

    set rows {}
    foreach {label key format} {
        {Area (um2)} area_um2 %.2f
        {Input capacitance, largest pin (fF)} input_cap_ff %.2f
        {Delay of the slowest arc, mean of rise and fall (ps)} delay_ps %.1f
        {Energy per output transition of that arc (fJ)} energy_fj %.2f
        {Power-delay product of that arc (fJ)} pdp_fj %.2f
    } {
        set value [dict get $summary $key]
        set reference [dict get $kitSummary $key]
        lappend rows [list $label [format $format $value] [format $format $reference] \
            [ratio $value $reference]]
    }
    set summaryTable [listTable "Summary, tt_025C_1v80" [list Figure $name $kitName "Ratio"] $rows]

    set rows {}
    foreach input [dict get $cell inputs] {
        set own [dict get $figures capacitance $input]
        set kit [dict get $kitFigures capacitance $input]
        lappend rows [list $input \
            [format "%.2f / %.2f" [dict get $own rise] [dict get $own fall]] \
            [format "%.2f / %.2f" [dict get $kit rise] [dict get $kit fall]]]
    }
    set capacitanceTable [listTable "Input capacitance, pin rising / falling (fF)" \
        [list Pin $name $kitName] $rows]

    set timingRows {}
    set energyRows {}
    foreach arc [dict get $figures arcs] kitArc [dict get $kitFigures arcs] {
        set label "[dict get $arc input] to [dict get $arc output]"
        foreach {cellName record} [list $name $arc $kitName $kitArc] {
            lappend timingRows [list $label $cellName [sides $record] \
                [pair $record delay %.1f] [pair $record slew %.1f]]
            lappend energyRows [list $label $cellName [pair $record energy %.2f] \
                [format %.2f [meanOf $record energy]] [pair $record pdp %.2f] \
                [format %.2f [meanOf $record pdp]]]
        }
    }
    set timingTable [listTable "Timing, output rising / falling" \
        [list Arc Cell "Side inputs" "Delay (ps)" "Slew (ps)"] $timingRows]
    set energyTable [listTable "Energy, output rising / falling" \
        [list Arc Cell "Energy (fJ)" "Energy, mean (fJ)" "Power-delay product (fJ)" \
            "Power-delay product, mean (fJ)"] $energyRows]

    set vdd [format %.2f [dict get $corner vdd]]
    set steps $datasheet::steps
    set transition [format %.3f [expr {$datasheet::transition * 1e9}]]
    set share [format %.1f [expr {$datasheet::transitionShare * 100}]]
    set window [format %.0f [expr {$datasheet::window * 1e9}]]
    set run [runLine $target $corner $commit]
    set pinTable [listTable Pins {Pin Direction Function} $pins]
    set arc [dict get $summary arc]
    set kitArc [dict get $kitSummary arc]
    set underline [string repeat = [string length $name]]
    set opening [wrap "$name computes $output = ``$function``. It is compared with $kitName,\
        the nearest cell of the kit, in the same testbench and on the netlist that\
        ``signoff extract`` writes from each layout."]
    set slowest [wrap "$arc is the slowest arc of $name and $kitArc that of $kitName. The summary\
        gives the mean of the output's rising and falling edge on that arc, and each ratio is\
        $name over $kitName."]
    set bench [wrap "Every input is driven through an INV_X1 and the output is loaded with\
        [word $loads] INV_X1 inputs, the drivers, the loads and the cell each on a supply of its\
        own at $vdd V. Every netlist is the one that ``signoff extract`` writes. Each edge is a\
        transient of its own from the DC state before it. The input ramp of the driver is found\
        by the secant method in [word $steps] runs, so that the cell's pin moves from 20 % to 80 %\
        in $transition ns, and a run whose pin is more than $share % off is refused. An arc is\
        run in every state of the side inputs that lets it through, and each output edge takes\
        the state with the longest delay."]
    set negative [wrap "A falling output can show a small negative energy, because the rising\
        pin couples charge into VPWR through the gates of the pFETs. Leakage over the window is\
        not removed, because it is below 0.001 fJ for every cell here."]
    set run [wrap $run]
    return [subst -nobackslashes -nocommands {.. generated by make datasheets (study/energy/gates.tcl), do not edit

$name
$underline

$opening

$pinTable

Figures
-------

$slowest

$summaryTable

$capacitanceTable

$timingTable

$energyTable

Testbench
---------

$bench

.. list-table:: Definitions
   :header-rows: 1

   * - Figure
     - Definition
   * - Area
     - the LEF SIZE, from the LEF of sutrack and from the kit's LEF
   * - Input capacitance
     - the charge that flows from the driver into the pin over the edge,
       divided by the pin's swing, the largest over the side states
   * - Delay
     - 50 % of the pin to 50 % of the output
   * - Slew
     - 20 % to 80 % of the output
   * - Energy
     - VDD times the charge drawn from the cell's VPWR over $window ns from
       the start of the driver's ramp, less VDD times the charge into the
       load where the output rises
   * - Power-delay product
     - VDD times the charge drawn from VPWR between the 50 % points of the
       pin and of the output

$negative

$run
}]
}

# tie cells

proc datasheet::rail {name output spec vdd} {
    switch -- [dict get $spec function] {
        1 {return $vdd}
        0 {return 0.0}
        default {
            error "output $output of $name is no tie, its function is '[dict get $spec function]'"
        }
    }
}

proc datasheet::tieKeys {cell} {
    set keys {leakage}
    foreach output [dict keys [dict get $cell outputs]] {
        lappend keys unloaded:$output loaded:$output
    }
    return $keys
}

# deck of a tie cell at one corner: the operating point with every output
# unloaded, then one with the load current on each output in turn. Each
# output is given as its offset from its rail, because echo prints six
# digits, which would leave a drop of microvolts unresolved.
proc datasheet::tieDeck {name cell corner cellNetlist cellPorts models} {
    variable tieLoad
    set vdd [dict get $corner vdd]
    set cellMap [dict create VPWR vpwr]
    set parameters [list vdd=$vdd]
    set sources {}
    set rails [dict create]
    dict for {output spec} [dict get $cell outputs] {
        set node [string tolower $output]
        dict set cellMap $output $node
        dict set rails $output [num [rail $name $output $spec $vdd]]
        lappend parameters load_$node=0
        if {[rail $name $output $spec $vdd] > 0} {
            lappend sources "iload$node $node 0 {load_$node}"
        } else {
            lappend sources "iload$node vload $node {load_$node}"
        }
    }

    set lines [list "* tie testbench of $name at [dict get $corner name],\
        generated by study/energy/ties.tcl, do not edit"]
    if {$models ne ""} {
        lappend lines ".lib \"$models\" [dict get $corner process]"
    }
    lappend lines ".include \"$cellNetlist\"" ".temp [dict get $corner temp]" \
        ".param [join $parameters]" "" "vpwr vpwr 0 {vdd}" "vload vload 0 {vdd}" \
        "xcell [join [nodes $cellPorts $cellMap]] $name" {*}$sources

    lappend lines "" ".control" "set noaskquit" "echo \"cell $name\" > result.txt" "op" \
        "let leakage = -i(vpwr)" "echo \"leakage \$&leakage\" >> result.txt"
    dict for {output rail} $rails {
        set node [string tolower $output]
        lappend lines "let unloaded = v($node) - $rail" \
            "echo \"unloaded:$output \$&unloaded\" >> result.txt"
    }
    lappend lines "destroy all"
    dict for {output rail} $rails {
        set node [string tolower $output]
        lappend lines "" "alterparam load_$node = [num $tieLoad]" "reset" "op" \
            "let loaded = v($node) - $rail" "echo \"loaded:$output \$&loaded\" >> result.txt" \
            "destroy all" "alterparam load_$node = 0"
    }
    lappend lines "" "echo \"end $name\" >> result.txt" quit .endc .end
    return "[join $lines \n]\n"
}

# leakage in pA and each output's drop from its rail in mV; an output off
# its rail when unloaded, or beyond it under load, is refused
proc datasheet::tieFigures {name values cell vdd} {
    variable settledShare
    set figures [dict create leakage_pa [expr {[dict get $values leakage] * 1e12}] drop_mv {}]
    dict for {output spec} [dict get $cell outputs] {
        set rail [rail $name $output $spec $vdd]
        set unloaded [dict get $values unloaded:$output]
        if {abs($unloaded) > $settledShare * $vdd} {
            error [format "%s of %s is %.4g V from its rail of %s V unloaded" $output $name \
                $unloaded $rail]
        }
        set offset [dict get $values loaded:$output]
        set drop [expr {$rail > 0 ? 0.0 - $offset : $offset}]
        if {$drop < 0} {
            error [format "%s of %s moves %.4g mV beyond its rail under load, so the load\
                current has the wrong sense" $output $name [expr {-$drop * 1e3}]]
        }
        dict set figures drop_mv $output [expr {$drop * 1e3}]
    }
    return $figures
}

proc datasheet::tieMeasure {name cell folder vdd} {
    set path [file join $folder result.txt]
    if {![file readable $path]} {
        error "no results in $path"
    }
    if {[catch {char::parseNamed [slurp $path] $name [tieKeys $cell]} values]} {
        error "$path: $values"
    }
    return [tieFigures $name $values $cell $vdd]
}

# the figures of a tie cell's output at every corner, by name
proc datasheet::tieSummary {area figures output} {
    set summary [dict create area_um2 $area]
    dict for {cornerName values} $figures {
        dict set summary leakage_pa:$cornerName [dict get $values leakage_pa]
        dict set summary drop_mv:$cornerName [dict get $values drop_mv $output]
    }
    return $summary
}

proc datasheet::tieFigureKeys {} {
    variable tieCorners
    set keys area_um2
    foreach cornerName $tieCorners {
        lappend keys leakage_pa:$cornerName drop_mv:$cornerName
    }
    return [concat $keys [lmap key $keys {string cat kit_ $key}]]
}

proc datasheet::tieFigureText {name summary kitSummary} {
    set lines [list "cell $name"]
    foreach key [tieFigureKeys] {
        if {[string match kit_* $key]} {
            set value [dict get $kitSummary [string range $key 4 end]]
        } else {
            set value [dict get $summary $key]
        }
        lappend lines "$key [format %.6g $value]"
    }
    lappend lines "end $name"
    return "[join $lines \n]\n"
}

# a ratio where both values are above zero, else both values
proc datasheet::tieRatio {value reference unit} {
    if {$value > 0 && $reference > 0} {
        return [format %.2f [expr {$value / $reference}]]
    }
    return "[format %.3g $value] / [format %.3g $reference] $unit"
}

proc datasheet::cornersLine {target corners commit} {
    set parts [lmap corner $corners {
        format "%s (%s, %.2f V, %s C)" [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]
    }]
    return "The figures come from ``$target`` at [series $parts], commit $commit."
}

# words joined by commas and a final "and"
proc datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# the page of a tie cell against the pin of the kit cell that ties to the
# same rail; corners in the order of the figures
proc datasheet::tiePage {name kitName cell corners summary kitSummary target commit} {
    variable tieLoad
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set function [dict get $cell outputs $output function]
    set load [format %.0f [expr {$tieLoad * 1e6}]]
    if {$function eq "1"} {
        set rail VPWR
        set sense "drawn from $output to VGND"
    } else {
        set rail VGND
        set sense "pushed from VPWR into $output"
    }

    set pins [list [list $output output "$output = ``$function``"] \
        [list "VPWR, VGND, VPB, VNB" supply "rails and wells"]]
    set pinTable [listTable Pins {Pin Direction Function} $pins]

    set rows {}
    set figures [list "Area (um2)" area_um2 %.2f]
    foreach corner $corners {
        set cornerName [dict get $corner name]
        lappend figures "Leakage from VPWR, $cornerName (pA)" leakage_pa:$cornerName %.4g \
            "Drop of $output at $load uA, $cornerName (mV)" drop_mv:$cornerName %.4g
    }
    foreach {label key format} $figures {
        set value [dict get $summary $key]
        set reference [dict get $kitSummary $key]
        set ratio none
        if {$value > 0 && $reference > 0} {
            set ratio [ratio $value $reference]
        }
        lappend rows [list $label [format $format $value] [format $format $reference] $ratio]
    }
    set summaryTable [listTable Summary [list Figure $name "$kitName, $output" Ratio] $rows]

    set underline [string repeat = [string length $name]]
    set opening [wrap "$name holds $output at $rail ($output = ``$function``). It is compared\
        with the $output pin of $kitName, the tie cell of the kit, in the same testbench and on\
        the netlist that ``signoff extract`` writes from each layout."]
    set ratios [wrap "Each ratio is $name over $kitName. Where either value is zero or below, a\
        ratio means nothing and none is given."]
    set bench [wrap "The cell is placed alone, with VPWR and VPB on one source and VGND and VNB\
        at 0 V, in a session of its own at each corner. The leakage is the current drawn from\
        VPWR at the DC operating point with every output unloaded. The drop is the distance of\
        $output from $rail at the DC operating point with $load uA $sense, and a run whose\
        unloaded output is more than [format %.0f [expr {$datasheet::settledShare * 100}]] % of\
        the supply from its rail is refused. The leakage of $kitName is that of the whole cell,\
        and its other output is left unloaded."]
    set leakage [wrap "Each device of $name has no voltage between its drain and source at this\
        point, so its leakage on the extracted netlist is near zero, of the order of the\
        solver's rounding. It is given as the operating point finds it, without a floor."]
    set run [wrap [cornersLine $target $corners $commit]]
    return [subst -nobackslashes -nocommands {.. generated by make datasheets (study/energy/ties.tcl), do not edit

$name
$underline

$opening

$pinTable

Figures
-------

$ratios

$summaryTable

Testbench
---------

$bench

$leakage

$run
}]
}

# a paragraph in lines of at most width characters
proc datasheet::wrap {text {width 76}} {
    return [join [wrapLines $text $width] \n]
}

proc datasheet::word {count} {
    set words {zero one two three four five six seven eight nine ten}
    if {$count < [llength $words]} {
        return [lindex $words $count]
    }
    return $count
}

# a list-table's title and rows, for every list-table of a page
proc datasheet::tables {text} {
    set tables {}
    set title ""
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.\. list-table::\s*(.*)$} $line -> next]} {
            if {$inside} {
                lappend tables [list $title $rows]
            }
            set title [string trim $next]
            set rows {}
            set inside 1
        } elseif {$inside && [regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {$inside && [regexp {^     - (.*)$} $line -> cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        } elseif {$inside && [regexp {^       (\S.*)$} $line -> more]} {
            set last [lindex $rows end]
            lset rows end end "[lindex $last end] $more"
        } elseif {$inside && [string trim $line] ne "" && ![string match "   :*" $line]} {
            lappend tables [list $title $rows]
            set inside 0
        }
    }
    if {$inside} {
        lappend tables [list $title $rows]
    }
    return $tables
}

# differences between the tables of a committed page and a fresh one; a
# number may differ by the tolerance or by one unit of its last printed
# digit, whichever is larger, and any other word must be equal
proc datasheet::compareTables {committed fresh} {
    variable tolerance
    set old [tables $committed]
    set new [tables $fresh]
    if {[llength $old] == 0} {
        return [list "the committed page has no table"]
    }
    if {[llength $old] != [llength $new]} {
        return [list "the committed page has [llength $old] tables, the fresh one [llength $new]"]
    }
    set differences {}
    foreach oldTable $old newTable $new {
        lassign $oldTable title oldRows
        lassign $newTable newTitle newRows
        if {$title ne $newTitle} {
            lappend differences "table '$title' is '$newTitle' in the fresh page"
            continue
        }
        if {[llength $oldRows] != [llength $newRows]} {
            lappend differences "table '$title' has [llength $oldRows] rows, the fresh one [llength $newRows]"
            continue
        }
        foreach oldRow $oldRows newRow $newRows {
            set label [lindex $oldRow 0]
            set oldWords [regexp -all -inline {\S+} [join $oldRow " | "]]
            set newWords [regexp -all -inline {\S+} [join $newRow " | "]]
            if {[llength $oldWords] != [llength $newWords]} {
                lappend differences "$title, $label: '[join $oldRow { | }]' against '[join $newRow { | }]'"
                continue
            }
            foreach oldWord $oldWords newWord $newWords {
                if {[string is double -strict $oldWord] && [string is double -strict $newWord]} {
                    set unit 0.0
                    if {[regexp {\.(\d+)$} $oldWord -> digits]} {
                        set unit [expr {10.0 ** -[string length $digits]}]
                    }
                    set allowed [expr {max($tolerance * abs($oldWord), $unit)}]
                    if {abs($newWord - $oldWord) > $allowed + 1e-12} {
                        lappend differences "$title, $label: $oldWord committed, $newWord fresh"
                    }
                } elseif {$oldWord ne $newWord} {
                    lappend differences "$title, $label: '$oldWord' committed, '$newWord' fresh"
                }
            }
        }
    }
    return $differences
}

# index

# a row of the index, checked against the table's header and kit cell
proc datasheet::keptRow {name kitName kept width} {
    set row [dict get $kept $name row]
    if {[llength $row] != $width} {
        error "$name: the kept row has [llength $row] columns, the table $width"
    }
    if {[lindex $row 1] ne $kitName} {
        error "$name: the kept row names [lindex $row 1], the cell table $kitName"
    }
    return $row
}

# cells and ties are lists of name and kit cell, and of name, kit cell and
# pin; kept holds the row and commit of each cell taken from an earlier
# index, in place of its figures
proc datasheet::indexPage {cells figures corner target commit {ties {}} {tieCorners {}} {kept {}}} {
    set header [list Cell "Kit cell" Area "Input or clock-pin capacitance" Delay Energy \
        "Power-delay product"]
    set rows {}
    foreach {name kitName} $cells {
        if {[dict exists $kept $name]} {
            lappend rows [keptRow $name $kitName $kept [llength $header]]
            continue
        }
        set values [dict get $figures $name]
        set row [list $name $kitName]
        foreach key {area_um2 input_cap_ff delay_ps energy_fj pdp_fj} {
            if {[catch {ratio [dict get $values $key] [dict get $values kit_$key]} value]} {
                error "$name: $key: $value"
            }
            lappend row $value
        }
        lappend rows $row
    }
    set table [listTable "Ratios, sutrack over kit, tt_025C_1v80" $header $rows]

    # ties
    set corners [list $corner]
    foreach extra $tieCorners {
        if {[dict get $extra name] ni [lmap known $corners {dict get $known name}]} {
            lappend corners $extra
        }
    }
    set tieTable ""
    set tieText ""
    if {[llength $ties] > 0} {
        set header [list Cell "Kit cell and pin" Area]
        foreach extra $tieCorners {
            lappend header "Leakage, [dict get $extra name]"
        }
        foreach extra $tieCorners {
            lappend header "Drop at [format %.0f [expr {$datasheet::tieLoad * 1e6}]] uA,\
                [dict get $extra name]"
        }
        set rows {}
        foreach {name kitName pin} $ties {
            if {[dict exists $kept $name]} {
                lappend rows [keptRow $name "$kitName, $pin" $kept [llength $header]]
                continue
            }
            set values [dict get $figures $name]
            set row [list $name "$kitName, $pin" \
                [tieRatio [dict get $values area_um2] [dict get $values kit_area_um2] um2]]
            foreach {quantity unit} {leakage_pa pA drop_mv mV} {
                foreach extra $tieCorners {
                    set key $quantity:[dict get $extra name]
                    if {![dict exists $values $key] || ![dict exists $values kit_$key]} {
                        error "$name: no figure $key"
                    }
                    lappend row [tieRatio [dict get $values $key] [dict get $values kit_$key] $unit]
                }
            }
            lappend rows $row
        }
        set tieTable "\n[listTable "Tie cells, sutrack over kit" $header $rows]\n"
        set tieText "\n[wrap "A tie cell is compared with the pin of the kit's tie cell that\
            ties to the same rail. The table gives its area, its leakage from VPWR with the\
            output unloaded and the drop of its output from the rail at\
            [format %.0f [expr {$datasheet::tieLoad * 1e6}]] uA of load current as ratios over\
            the kit's. Where either value is zero or below, a ratio means nothing and the\
            table gives both values, sutrack first."]\n"
    }

    # runs
    set line [expr {[llength $corners] > 1 ? [cornersLine $target $corners $commit]
        : [runLine $target $corner $commit]}]
    set groups [dict create]
    dict for {name item} $kept {
        dict lappend groups [dict get $item commit] $name
    }
    dict for {earlier names} $groups {
        append line " The rows of [series $names] are kept from the index of commit $earlier."
    }
    set run [wrap $line]
    return [subst -nobackslashes -nocommands {.. generated by make datasheets (study/energy/index.tcl), do not edit

Datasheets
==========

Every logic cell of sutrack has a datasheet of its own, which compares it
with the nearest cell of the kit, simulated in the same testbench on the
netlist that ``signoff extract`` writes. The table gives each figure of a
datasheet's summary as the ratio of the sutrack cell over the kit cell, so
that a ratio below 1 favours sutrack.

$table

For a gate, the capacitance is that of its largest input pin, and the
delay, the energy per output transition and the power-delay product are
the means of the rising and falling output on its slowest arc. For a
flip-flop, the capacitance is that of its clock pin, the delay is the mean
of the CLK to Q rise and fall delays, the energy is the mean energy per
cycle with D held, and the power-delay product is the mean of Equations 2.2
and 2.3 of "Energy Consumption Evaluation of Flip-Flops for Dynamic Voltage
Scaling Systems and Circulating-Temperature Applications", without the
charge of the clock pin.
$tieTable$tieText
$run
}]
}

# the rows of the named cells in an earlier index, each with the commit of
# the run that made it
proc datasheet::keptRows {text names} {
    set flat [regsub -all {\s+} $text " "]
    set main ""
    regexp {The figures come from ``[^`]*`` at .+?, commit ([^.]+)\.} $flat -> main
    set earlier [dict create]
    foreach {- list commit} [regexp -all -inline \
            {The rows of ([^.]+?) are kept from the index of commit ([^.]+)\.} $flat] {
        foreach name [split [string map {" and " ", "} $list] ,] {
            dict set earlier [string trim $name] $commit
        }
    }

    set kept [dict create]
    foreach name $names {
        set found {}
        foreach table [tables $text] {
            foreach row [lrange [lindex $table 1] 1 end] {
                if {[lindex $row 0] eq $name} {
                    lappend found $row
                }
            }
        }
        if {[llength $found] != 1} {
            error "the earlier index has [llength $found] rows of $name"
        }
        if {[dict exists $earlier $name]} {
            set commit [dict get $earlier $name]
        } elseif {$main ne ""} {
            set commit $main
        } else {
            error "the earlier index names no run"
        }
        dict set kept $name [dict create row [lindex $found 0] commit $commit]
    }
    return $kept
}
