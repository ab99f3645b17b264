# an output without max_capacitance gets it at every corner from its own
# session: the load at which its slowest transition with a 1.5 ns input
# reaches 1.5 ns at that corner, rounded down to 1 fF. The kit cells keep
# the kit's own, so that the grids coincide.
# A tie output never switches after power-up, so it has no transition to
# set its limit and keeps that of the kit's conb_1 at tt.
# kit names the nearest cell of sky130_fd_sc_hd and sky130_fd_sc_hs

set libraries {
    sutrack {
        lef build/lef/{cell}.lef
        cells {
            INV_X1 {
                kit inv_1
                inputs {A}
                outputs {Y {function "!A"}}
            }
            NAND2_X1 {
                kit nand2_1
                inputs {A B}
                outputs {Y {function "!(A&B)"}}
            }
            AOI21_X1 {
                kit a21oi_1
                inputs {A1 A2 B1}
                outputs {Y {function "!((A1&A2)|B1)"}}
            }
            NOR2_X1 {
                kit nor2_1
                inputs {A B}
                outputs {Y {function "!(A|B)"}}
            }
            OAI21_X1 {
                kit o21ai_1
                inputs {A1 A2 B1}
                outputs {Y {function "!((A1|A2)&B1)"}}
            }
            AOI22_X1 {
                kit a22oi_1
                inputs {A1 A2 B1 B2}
                outputs {Y {function "!((A1&A2)|(B1&B2))"}}
            }
            TIEHI_X1 {
                kit conb_1
                inputs {}
                outputs {HI {function "1" max_capacitance 1.9038}}
            }
            TIELO_X1 {
                kit conb_1
                inputs {}
                outputs {LO {function "0" max_capacitance 2.0468}}
            }
            DFF_TG_X1 {
                kit dfxtp_1
                clock CLK
                inputs {D}
                outputs {Q {function IQ}}
                next_state D
            }
            DFF_SP18_X1 {
                kit dfxtp_1
                clock CLK
                inputs {D}
                outputs {Q {function IQ}}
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
