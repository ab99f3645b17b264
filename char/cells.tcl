# max_capacitance of a sutrack output is the load at which its slowest
# transition, at tt_025C_1v80 with a 1.5 ns input, reaches 1.5 ns, rounded
# down; the kit cells keep the kit's own, so that the grids coincide.
# kit names the nearest cell of sky130_fd_sc_hd and sky130_fd_sc_hs

set libraries {
    sutrack {
        lef build/lef/{cell}.lef
        cells {
            INV_X1 {
                kit inv_1
                inputs {A}
                outputs {Y {function "!A" max_capacitance 0.112}}
            }
            NAND2_X1 {
                kit nand2_1
                inputs {A B}
                outputs {Y {function "!(A&B)" max_capacitance 0.115}}
            }
            AOI21_X1 {
                kit a21oi_1
                inputs {A1 A2 B1}
                outputs {Y {function "!((A1&A2)|B1)" max_capacitance 0.052}}
            }
            DFF_TG_X1 {
                kit dfxtp_1
                clock CLK
                inputs {D}
                outputs {Q {function IQ max_capacitance 0.112}}
                next_state D
            }
            DFF_SP18_X1 {
                kit dfxtp_1
                clock CLK
                inputs {D}
                outputs {Q {function IQ max_capacitance 0.112}}
                next_state D
            }
        }
    }
    kitref {
        lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
        cells {
            sky130_fd_sc_hd__inv_1 {
                inputs {A}
                outputs {Y {function "!A" max_capacitance 0.1812843}}
            }
            sky130_fd_sc_hd__nand2_1 {
                inputs {A B}
                outputs {Y {function "!(A&B)" max_capacitance 0.1666359}}
            }
            sky130_fd_sc_hd__a21oi_1 {
                inputs {A1 A2 B1}
                outputs {Y {function "!((A1&A2)|B1)" max_capacitance 0.0741677}}
            }
        }
    }
}
