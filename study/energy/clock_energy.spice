* clock energy of DFF_TG_X1, DFF_SP18_X1 and sky130_fd_sc_hd__dfxtp_1: a 20 ns
* clock with 0.05 ns edges from a source of each flip-flop's own, D through
* INV_X1, Q into four INV_X1; one flip-flop holds D at 0, one at 1, one
* toggles D

vdrive vdrive 0 {vdd}
vload vload 0 {vdd}
vhold0 hold0 0 {vdd}
vhold1 hold1 0 0
vtoggle toggle 0 pulse(0 {vdd} 20n 50p 50p {20n - 50p} 40n)
xdrive0 hold0 0 0 vdrive vdrive d0 INV_X1
xdrive1 hold1 0 0 vdrive vdrive d1 INV_X1
xdrivet toggle 0 0 vdrive vdrive dt INV_X1

* sutrack, transmission gate
vtgclk0 tgclk0 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vtgclk1 tgclk1 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vtgclkt tgclkt 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vtgpwr0 tgpwr0 0 {vdd}
vtgpwr1 tgpwr1 0 {vdd}
vtgpwrt tgpwrt 0 {vdd}
xtg0 tgclk0 d0 tgq0 0 0 tgpwr0 tgpwr0 DFF_TG_X1
xtg1 tgclk1 d1 tgq1 0 0 tgpwr1 tgpwr1 DFF_TG_X1
xtgt tgclkt dt tgqt 0 0 tgpwrt tgpwrt DFF_TG_X1
xtgload0 tgq0 0 0 vload vload tgn0 INV_X1
xtgload1 tgq0 0 0 vload vload tgn1 INV_X1
xtgload2 tgq0 0 0 vload vload tgn2 INV_X1
xtgload3 tgq0 0 0 vload vload tgn3 INV_X1
xtgload4 tgq1 0 0 vload vload tgn4 INV_X1
xtgload5 tgq1 0 0 vload vload tgn5 INV_X1
xtgload6 tgq1 0 0 vload vload tgn6 INV_X1
xtgload7 tgq1 0 0 vload vload tgn7 INV_X1
xtgload8 tgqt 0 0 vload vload tgn8 INV_X1
xtgload9 tgqt 0 0 vload vload tgn9 INV_X1
xtgload10 tgqt 0 0 vload vload tgn10 INV_X1
xtgload11 tgqt 0 0 vload vload tgn11 INV_X1

* sutrack, single phase
vspclk0 spclk0 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vspclk1 spclk1 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vspclkt spclkt 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vsppwr0 sppwr0 0 {vdd}
vsppwr1 sppwr1 0 {vdd}
vsppwrt sppwrt 0 {vdd}
xsp0 spclk0 d0 spq0 0 0 sppwr0 sppwr0 DFF_SP18_X1
xsp1 spclk1 d1 spq1 0 0 sppwr1 sppwr1 DFF_SP18_X1
xspt spclkt dt spqt 0 0 sppwrt sppwrt DFF_SP18_X1
xspload0 spq0 0 0 vload vload spn0 INV_X1
xspload1 spq0 0 0 vload vload spn1 INV_X1
xspload2 spq0 0 0 vload vload spn2 INV_X1
xspload3 spq0 0 0 vload vload spn3 INV_X1
xspload4 spq1 0 0 vload vload spn4 INV_X1
xspload5 spq1 0 0 vload vload spn5 INV_X1
xspload6 spq1 0 0 vload vload spn6 INV_X1
xspload7 spq1 0 0 vload vload spn7 INV_X1
xspload8 spqt 0 0 vload vload spn8 INV_X1
xspload9 spqt 0 0 vload vload spn9 INV_X1
xspload10 spqt 0 0 vload vload spn10 INV_X1
xspload11 spqt 0 0 vload vload spn11 INV_X1

* sky130_fd_sc_hd
vhdclk0 hdclk0 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vhdclk1 hdclk1 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vhdclkt hdclkt 0 pulse(0 {vdd} 5n 50p 50p {10n - 50p} 20n)
vhdpwr0 hdpwr0 0 {vdd}
vhdpwr1 hdpwr1 0 {vdd}
vhdpwrt hdpwrt 0 {vdd}
xhd0 hdclk0 d0 0 0 hdpwr0 hdpwr0 hdq0 sky130_fd_sc_hd__dfxtp_1
xhd1 hdclk1 d1 0 0 hdpwr1 hdpwr1 hdq1 sky130_fd_sc_hd__dfxtp_1
xhdt hdclkt dt 0 0 hdpwrt hdpwrt hdqt sky130_fd_sc_hd__dfxtp_1
xhdload0 hdq0 0 0 vload vload hdn0 INV_X1
xhdload1 hdq0 0 0 vload vload hdn1 INV_X1
xhdload2 hdq0 0 0 vload vload hdn2 INV_X1
xhdload3 hdq0 0 0 vload vload hdn3 INV_X1
xhdload4 hdq1 0 0 vload vload hdn4 INV_X1
xhdload5 hdq1 0 0 vload vload hdn5 INV_X1
xhdload6 hdq1 0 0 vload vload hdn6 INV_X1
xhdload7 hdq1 0 0 vload vload hdn7 INV_X1
xhdload8 hdqt 0 0 vload vload hdn8 INV_X1
xhdload9 hdqt 0 0 vload vload hdn9 INV_X1
xhdload10 hdqt 0 0 vload vload hdn10 INV_X1
xhdload11 hdqt 0 0 vload vload hdn11 INV_X1

.control
tran 10p 360n 0 10p
meas tran supply find v(vdrive) at=1n

* charge from each clock source on one rising and one falling edge, and
* on two rising edges of the toggling flip-flop; VPWR over 16 cycles
meas tran tgr0 integ i(vtgclk0) from=104n to=110n
meas tran tgf0 integ i(vtgclk0) from=114n to=120n
meas tran tgr1 integ i(vtgclk1) from=104n to=110n
meas tran tgf1 integ i(vtgclk1) from=114n to=120n
meas tran tgra integ i(vtgclkt) from=104n to=110n
meas tran tgrb integ i(vtgclkt) from=124n to=130n
meas tran tgs0 integ i(vtgpwr0) from=40n to=360n
meas tran tgs1 integ i(vtgpwr1) from=40n to=360n
meas tran tgst integ i(vtgpwrt) from=40n to=360n
meas tran spr0 integ i(vspclk0) from=104n to=110n
meas tran spf0 integ i(vspclk0) from=114n to=120n
meas tran spr1 integ i(vspclk1) from=104n to=110n
meas tran spf1 integ i(vspclk1) from=114n to=120n
meas tran spra integ i(vspclkt) from=104n to=110n
meas tran sprb integ i(vspclkt) from=124n to=130n
meas tran sps0 integ i(vsppwr0) from=40n to=360n
meas tran sps1 integ i(vsppwr1) from=40n to=360n
meas tran spst integ i(vsppwrt) from=40n to=360n
meas tran hdr0 integ i(vhdclk0) from=104n to=110n
meas tran hdf0 integ i(vhdclk0) from=114n to=120n
meas tran hdr1 integ i(vhdclk1) from=104n to=110n
meas tran hdf1 integ i(vhdclk1) from=114n to=120n
meas tran hdra integ i(vhdclkt) from=104n to=110n
meas tran hdrb integ i(vhdclkt) from=124n to=130n
meas tran hds0 integ i(vhdpwr0) from=40n to=360n
meas tran hds1 integ i(vhdpwr1) from=40n to=360n
meas tran hdst integ i(vhdpwrt) from=40n to=360n

* a source delivers negative current; fF and fJ
let tgcap0 = (abs(tgr0) + abs(tgf0)) / (2 * supply)
let tgcap1 = (abs(tgr1) + abs(tgf1)) / (2 * supply)
let tg_clock_cap_ff = 1e15 * ((tgcap0 gt tgcap1) * tgcap0 + (tgcap0 le tgcap1) * tgcap1)
let tg_clock0_fj = -1e15 * supply * tgr0
let tg_clock1_fj = -1e15 * supply * tgr1
let tg_held0_fj = -1e15 * supply * tgs0 / 16 + tg_clock0_fj
let tg_held1_fj = -1e15 * supply * tgs1 / 16 + tg_clock1_fj
let tg_held_fj = (tg_held0_fj + tg_held1_fj) / 2
let tg_toggle_fj = -1e15 * supply * (tgst / 16 + (tgra + tgrb) / 2)
let spcap0 = (abs(spr0) + abs(spf0)) / (2 * supply)
let spcap1 = (abs(spr1) + abs(spf1)) / (2 * supply)
let sp18_clock_cap_ff = 1e15 * ((spcap0 gt spcap1) * spcap0 + (spcap0 le spcap1) * spcap1)
let sp18_clock0_fj = -1e15 * supply * spr0
let sp18_clock1_fj = -1e15 * supply * spr1
let sp18_held0_fj = -1e15 * supply * sps0 / 16 + sp18_clock0_fj
let sp18_held1_fj = -1e15 * supply * sps1 / 16 + sp18_clock1_fj
let sp18_held_fj = (sp18_held0_fj + sp18_held1_fj) / 2
let sp18_toggle_fj = -1e15 * supply * (spst / 16 + (spra + sprb) / 2)
let hdcap0 = (abs(hdr0) + abs(hdf0)) / (2 * supply)
let hdcap1 = (abs(hdr1) + abs(hdf1)) / (2 * supply)
let hd_clock_cap_ff = 1e15 * ((hdcap0 gt hdcap1) * hdcap0 + (hdcap0 le hdcap1) * hdcap1)
let hd_clock0_fj = -1e15 * supply * hdr0
let hd_clock1_fj = -1e15 * supply * hdr1
let hd_held0_fj = -1e15 * supply * hds0 / 16 + hd_clock0_fj
let hd_held1_fj = -1e15 * supply * hds1 / 16 + hd_clock1_fj
let hd_held_fj = (hd_held0_fj + hd_held1_fj) / 2
let hd_toggle_fj = -1e15 * supply * (hdst / 16 + (hdra + hdrb) / 2)
print tg_clock_cap_ff
print tg_clock0_fj
print tg_clock1_fj
print tg_held0_fj
print tg_held1_fj
print tg_held_fj
print tg_toggle_fj
let sp18_over_tg = sp18_held_fj / tg_held_fj
print sp18_clock_cap_ff
print sp18_clock0_fj
print sp18_clock1_fj
print sp18_held0_fj
print sp18_held1_fj
print sp18_held_fj
print sp18_toggle_fj
print sp18_over_tg
print hd_clock_cap_ff
print hd_clock0_fj
print hd_clock1_fj
print hd_held0_fj
print hd_held1_fj
print hd_held_fj
print hd_toggle_fj
.endc
.end
