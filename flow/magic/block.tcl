set root $::env(ROOT)
path search [concat [list [file join $root cells]] [path search]]

# vias of the technology LEF, then the routed block over the drawn cells
lef read [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
def read $::env(DEF)
select top cell
gds write $::env(GDS)
quit -noprompt
