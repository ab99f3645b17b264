set cell $::env(CELL)
set root $::env(ROOT)
path search [concat [list [file join $root cells]] [path search]]
load $cell
select top cell

# drawing aid only; sign-off DRC is signoff's
drc style drc(full)
drc check
drc catchup
set listing [open [file join $root build drc $cell.txt] w]
puts $listing "$cell [drc listall count total]"
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts $listing "$why: $box"
    }
}
close $listing

gds write [file join $root build gds $cell.gds]
lef write [file join $root build lef $cell.lef]

# netgen input
extract path .
extract all
ext2spice lvs
ext2spice -o [file join $root build netgen $cell.spice]
quit -noprompt
