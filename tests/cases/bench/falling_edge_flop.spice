* DFF_TG_X1 stand-in that stores D at the falling clock edge, so that Q
* moves half a cycle early, as in a flip-flop that loses its falling-edge race
.subckt DFF_TG_X1 CLK D Q VGND VNB VPB VPWR
abridge [D CLK] [dd dclk] toDigital
ainvert dclk dclkn invert
aflop dd dclkn dset dreset dq dqb flop
aback [dq] [Q] toAnalog
.model toDigital adc_bridge(in_low=0.9 in_high=0.9)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
.model toAnalog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends DFF_TG_X1

.subckt DFF_SP18_X1 CLK D Q VGND VNB VPB VPWR
xsame CLK D Q VGND VNB VPB VPWR DFF_TG_X1
.ends DFF_SP18_X1
