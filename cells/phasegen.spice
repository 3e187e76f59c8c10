* phase generator for the four comparator paths

* gates, junction rule ad = as = w x 0.29 um, pd = ps = 2 (w + 0.29 um), sizes as in sizing/delay.sp
.subckt pg_inv a y vdd vss wn=0.5 wp=1.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* always-on pass gate, matches one inverter delay on the true output of a complementary pair
.subckt pg_pass a y vdd vss wn=0.5 wp=1.0
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pg_nand2 a b y vdd vss wn=1.0 wp=1.0
xn1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* input c is the ring input and sits at the top of the stack
.subckt pg_nand3 a b c y vdd vss wn=2.0 wp=2.0
xn1 y c m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* input a is the last to arrive and sits next to the output
.subckt pg_nor3 a b c y vdd vss wn=1.0 wp=2.0
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 m1 b m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 m2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* true single-phase flip-flop, rising edge of ck, output qb is the inverted sample and is dynamic while ck is low
.subckt pg_tspc d ck qb vdd vss
* stage two and the output pull-up are widened so that the two-stage rising output is not much slower than the falling one
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x1 ck a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 x2 x1 b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 qb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 c x2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt phasegen clk ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b clk50 vdda vssa

* clock, the counter takes the pin and the window register its inverse
* x4 for four register clocks of about 6 fF each (delay_inv x4 40f, 80 ps at tt)
xclkn clk clkn vdda vssa pg_inv wn=2.0 wp=4.0

* wire estimates
cw_clk clk vssa 5f
cw_clkn clkn vssa 5f

* johnson counter, state k = 0 1 2 3 is q1 q2 = 00 10 11 01
* masters a and b hold the state, shadows a2 and b2 sample the inverse input so that every
* literal rises on the fast falling edge of a tspc output, and settle one clock after power-up
xcnta q2 clk xa vdda vssa pg_tspc
xcntb q1m clk xb vdda vssa pg_tspc
xcnta2 q2m clk xa2 vdda vssa pg_tspc
xcntb2 q1b clk xb2 vdda vssa pg_tspc

* x2 literals for about 12 fF of decode and register inputs, x1 where only a flop input is driven
xq1b xa q1b vdda vssa pg_inv wn=1.0 wp=2.0
xq2 xb q2 vdda vssa pg_inv wn=1.0 wp=2.0
xq1 xa2 q1 vdda vssa pg_inv wn=1.0 wp=2.0
xq2b xb2 q2b vdda vssa pg_inv wn=1.0 wp=2.0
xq1m q1b q1m vdda vssa pg_inv wn=0.5 wp=1.0
xq2m q2 q2m vdda vssa pg_inv wn=0.5 wp=1.0

* comparator clocks, one state each, the literal that enters the state is next to the output
* nand2 x2 into the 15 fF input of a x8 driver (delay_nand2 x2 fo4, 79 ps fall at tt)
xm0 q2b q1b m0 vdda vssa pg_nand2 wn=2.0 wp=2.0
xm1 q1 q2b m1 vdda vssa pg_nand2 wn=2.0 wp=2.0
xm2 q2 q1 m2 vdda vssa pg_nand2 wn=2.0 wp=2.0
xm3 q1b q2 m3 vdda vssa pg_nand2 wn=2.0 wp=2.0

* x8 for 20 to 40 fF of comparator clock and wire (delay_inv x8 40f, 56 ps at tt and 74 ps at ss)
xck0 m0 ck0 vdda vssa pg_inv wn=4.0 wp=8.0
xck1 m1 ck1 vdda vssa pg_inv wn=4.0 wp=8.0
xck2 m2 ck2 vdda vssa pg_inv wn=4.0 wp=8.0
xck3 m3 ck3 vdda vssa pg_inv wn=4.0 wp=8.0

* wire estimates
cw_ck0 ck0 vssa 10f
cw_ck1 ck1 vssa 10f
cw_ck2 ck2 vssa 10f
cw_ck3 ck3 vssa 10f

* window register, the counter state half a clock later, literals built as in the counter
xwin1 q1b clkn rp1 vdda vssa pg_tspc
xwin2 q1 clkn rp1b vdda vssa pg_tspc
xwin3 q2b clkn rp2 vdda vssa pg_tspc
xwin4 q2 clkn rp2b vdda vssa pg_tspc
xp1 rp1 p1b vdda vssa pg_inv wn=1.0 wp=2.0
xp1b rp1b p1 vdda vssa pg_inv wn=1.0 wp=2.0
xp2 rp2 p2b vdda vssa pg_inv wn=1.0 wp=2.0
xp2b rp2b p2 vdda vssa pg_inv wn=1.0 wp=2.0

* window ring, window k waits for window k-1 to close
* nand3 x2 (2 um stack, 2 um pull-ups) drives about 10 fF of driver, gap and dump inputs
* the literal that closes a window sits in the middle of the stack, so every window closes through the same input
xn0 p2b p1b g3 n0 vdda vssa pg_nand3
xn1 p1 p2b g0 n1 vdda vssa pg_nand3
xn2 p2 p1 g1 n2 vdda vssa pg_nand3
xn3 p1b p2 g2 n3 vdda vssa pg_nand3

* gap delay, the length of the first inverter sets the gap, widths minimal to load n lightly
* into four fbpaths at tt, l 0.15, 0.6 and 0.8 give 178, 274 and 318 ps at the w outputs and 33, 125 and 168 ps on the feedback currents
xt0 n0 t0 vdda vssa pg_inv wn=0.5 wp=1.0 l=0.6
xt1 n1 t1 vdda vssa pg_inv wn=0.5 wp=1.0 l=0.6
xt2 n2 t2 vdda vssa pg_inv wn=0.5 wp=1.0 l=0.6
xt3 n3 t3 vdda vssa pg_inv wn=0.5 wp=1.0 l=0.6
xg0 t0 g0 vdda vssa pg_inv wn=0.5 wp=1.0
xg1 t1 g1 vdda vssa pg_inv wn=0.5 wp=1.0
xg2 t2 g2 vdda vssa pg_inv wn=0.5 wp=1.0
xg3 t3 g3 vdda vssa pg_inv wn=0.5 wp=1.0

* window drivers, pass gate and inverter of equal delay so that w and wb cross together
* w x8 for about 70 fF of fbpath gating on win, wb x6 for about 45 fF on winb (delay_inv x8 40f, 56 ps at tt)
xwa0 n0 wa0 vdda vssa pg_pass wn=1.5 wp=3.0
xwa1 n1 wa1 vdda vssa pg_pass wn=1.5 wp=3.0
xwa2 n2 wa2 vdda vssa pg_pass wn=1.5 wp=3.0
xwa3 n3 wa3 vdda vssa pg_pass wn=1.5 wp=3.0
xwc0 n0 wc0 vdda vssa pg_inv wn=1.5 wp=3.0
xwc1 n1 wc1 vdda vssa pg_inv wn=1.5 wp=3.0
xwc2 n2 wc2 vdda vssa pg_inv wn=1.5 wp=3.0
xwc3 n3 wc3 vdda vssa pg_inv wn=1.5 wp=3.0
xw0 wa0 w0 vdda vssa pg_inv wn=4.0 wp=8.0
xw1 wa1 w1 vdda vssa pg_inv wn=4.0 wp=8.0
xw2 wa2 w2 vdda vssa pg_inv wn=4.0 wp=8.0
xw3 wa3 w3 vdda vssa pg_inv wn=4.0 wp=8.0

xw0b wc0 w0b vdda vssa pg_inv wn=3.0 wp=6.0
xw1b wc1 w1b vdda vssa pg_inv wn=3.0 wp=6.0
xw2b wc2 w2b vdda vssa pg_inv wn=3.0 wp=6.0
xw3b wc3 w3b vdda vssa pg_inv wn=3.0 wp=6.0

* wire estimates
cw_w0 w0 vssa 10f
cw_w1 w1 vssa 10f
cw_w2 w2 vssa 10f
cw_w3 w3 vssa 10f
cw_w0b w0b vssa 10f
cw_w1b w1b vssa 10f
cw_w2b w2b vssa 10f
cw_w3b w3b vssa 10f

* dump k while window k+1 is open, the counter is in state k+1 and the clock is low
* the clock pin ends the dump at the next rising edge without waiting for the counter
* nor3 with 2 um pull-ups, the slow rise only delays the dump start, which has margin
xe0 n1 m1 clk e0 vdda vssa pg_nor3
xe1 n2 m2 clk e1 vdda vssa pg_nor3
xe2 n3 m3 clk e2 vdda vssa pg_nor3
xe3 n0 m0 clk e3 vdda vssa pg_nor3

* x2 drivers, the fbpath dump inputs are about 2 fF (delay_inv x2 10f, 59 ps at tt)
xda0 e0 da0 vdda vssa pg_inv wn=0.5 wp=1.0
xda1 e1 da1 vdda vssa pg_inv wn=0.5 wp=1.0
xda2 e2 da2 vdda vssa pg_inv wn=0.5 wp=1.0
xda3 e3 da3 vdda vssa pg_inv wn=0.5 wp=1.0
xdc0 e0 dc0 vdda vssa pg_pass wn=0.5 wp=1.0
xdc1 e1 dc1 vdda vssa pg_pass wn=0.5 wp=1.0
xdc2 e2 dc2 vdda vssa pg_pass wn=0.5 wp=1.0
xdc3 e3 dc3 vdda vssa pg_pass wn=0.5 wp=1.0
xd0 da0 d0 vdda vssa pg_inv wn=1.0 wp=2.0
xd1 da1 d1 vdda vssa pg_inv wn=1.0 wp=2.0
xd2 da2 d2 vdda vssa pg_inv wn=1.0 wp=2.0
xd3 da3 d3 vdda vssa pg_inv wn=1.0 wp=2.0
xd0b dc0 d0b vdda vssa pg_inv wn=1.0 wp=2.0
xd1b dc1 d1b vdda vssa pg_inv wn=1.0 wp=2.0
xd2b dc2 d2b vdda vssa pg_inv wn=1.0 wp=2.0
xd3b dc3 d3b vdda vssa pg_inv wn=1.0 wp=2.0

* wire estimates
cw_d0 d0 vssa 10f
cw_d1 d1 vssa 10f
cw_d2 d2 vssa 10f
cw_d3 d3 vssa 10f
cw_d0b d0b vssa 10f
cw_d1b d1b vssa 10f
cw_d2b d2b vssa 10f
cw_d3b d3b vssa 10f

* decimator clock, high in window states 3 and 0, x4 for the route to the logic
xc50a p1b c50a vdda vssa pg_inv wn=0.5 wp=1.0
xc50 c50a clk50 vdda vssa pg_inv wn=2.0 wp=4.0

* wire estimate
cw_clk50 clk50 vssa 20f

.ends
