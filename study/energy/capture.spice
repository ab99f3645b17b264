* capture of DFF_TG_X1 and DFF_SP18_X1: D through INV_X1, Q into four INV_X1,
* a 10 ns clock with fast edges for seven cycles and 1.5 ns edges for seven more

.param rfast = {0.01n / 0.6}
.param rslow = {1.5n / 0.6}

vpwr vpwr 0 {vdd}
vdrive vdrive 0 {vdd}
vload vload 0 {vdd}

* rising edges at 5 ns + 10 ns k, falling edges 5 ns later
vclkfast clk clkslow pulse(0 {vdd} {5n - rfast / 2} {rfast} {rfast} {5n - rfast} 10n 7)
vclkslow clkslow 0 pulse(0 {vdd} {75n - rslow / 2} {rslow} {rslow} {5n - rslow} 10n 7)

* D stores 1 0 0 1 1 0 1 in each half and changes 2.5 ns after a rising
* edge, while CLK is high
vdin din 0 pwl(0 0 7.5n 0 7.55n {vdd} 27.5n {vdd} 27.55n 0 47.5n 0 47.55n {vdd}
+ 57.5n {vdd} 57.55n 0 77.5n 0 77.55n {vdd} 97.5n {vdd} 97.55n 0
+ 117.5n 0 117.55n {vdd} 127.5n {vdd} 127.55n 0)
xdrive din 0 0 vdrive vdrive d INV_X1

xtg clk d tgq 0 0 vpwr vpwr DFF_TG_X1
xtgload1 tgq 0 0 vload vload tgload1 INV_X1
xtgload2 tgq 0 0 vload vload tgload2 INV_X1
xtgload3 tgq 0 0 vload vload tgload3 INV_X1
xtgload4 tgq 0 0 vload vload tgload4 INV_X1

xsp18 clk d sp18q 0 0 vpwr vpwr DFF_SP18_X1
xsp18load1 sp18q 0 0 vload vload sp18load1 INV_X1
xsp18load2 sp18q 0 0 vload vload sp18load2 INV_X1
xsp18load3 sp18q 0 0 vload vload sp18load3 INV_X1
xsp18load4 sp18q 0 0 vload vload sp18load4 INV_X1

.control
tran 10p 145n 0 10p
meas tran supply find v(vpwr) at=1n

* Q from 3 ns after each rising edge until the next one starts
meas tran tg0 min v(tgq) from=8n to=13.7n
meas tran tg1 max v(tgq) from=18n to=23.7n
meas tran tg2 max v(tgq) from=28n to=33.7n
meas tran tg3 min v(tgq) from=38n to=43.7n
meas tran tg4 min v(tgq) from=48n to=53.7n
meas tran tg5 max v(tgq) from=58n to=63.7n
meas tran tg6 min v(tgq) from=68n to=73.7n
meas tran tg7 min v(tgq) from=78n to=83.7n
meas tran tg8 max v(tgq) from=88n to=93.7n
meas tran tg9 max v(tgq) from=98n to=103.7n
meas tran tg10 min v(tgq) from=108n to=113.7n
meas tran tg11 min v(tgq) from=118n to=123.7n
meas tran tg12 max v(tgq) from=128n to=133.7n
meas tran tg13 min v(tgq) from=138n to=143.7n
meas tran sp0 min v(sp18q) from=8n to=13.7n
meas tran sp1 max v(sp18q) from=18n to=23.7n
meas tran sp2 max v(sp18q) from=28n to=33.7n
meas tran sp3 min v(sp18q) from=38n to=43.7n
meas tran sp4 min v(sp18q) from=48n to=53.7n
meas tran sp5 max v(sp18q) from=58n to=63.7n
meas tran sp6 min v(sp18q) from=68n to=73.7n
meas tran sp7 min v(sp18q) from=78n to=83.7n
meas tran sp8 max v(sp18q) from=88n to=93.7n
meas tran sp9 max v(sp18q) from=98n to=103.7n
meas tran sp10 min v(sp18q) from=108n to=113.7n
meas tran sp11 min v(sp18q) from=118n to=123.7n
meas tran sp12 max v(sp18q) from=128n to=133.7n
meas tran sp13 min v(sp18q) from=138n to=143.7n
let high = 0.9 * supply
let low = 0.1 * supply
let dff_tg_ok = (tg0 gt high) and (tg1 lt low) and (tg2 lt low) and (tg3 gt high)
+ and (tg4 gt high) and (tg5 lt low) and (tg6 gt high) and (tg7 gt high)
+ and (tg8 lt low) and (tg9 lt low) and (tg10 gt high) and (tg11 gt high)
+ and (tg12 lt low) and (tg13 gt high)
let dff_sp18_ok = (sp0 gt high) and (sp1 lt low) and (sp2 lt low) and (sp3 gt high)
+ and (sp4 gt high) and (sp5 lt low) and (sp6 gt high) and (sp7 gt high)
+ and (sp8 lt low) and (sp9 lt low) and (sp10 gt high) and (sp11 gt high)
+ and (sp12 lt low) and (sp13 gt high)
print dff_tg_ok
print dff_sp18_ok
.endc
.end
