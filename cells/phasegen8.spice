* phase generator for the eight comparator paths

* gates, junction rule ad = as = w x 0.29 um, pd = ps = 2 (w + 0.29 um), sizes as in sizing/delay.sp
* they are today's phase generator gates under names of their own, so that this file stands alone
.subckt pg8_inv a y vdd vss wn=0.5 wp=1.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* always-on pass gate, matches one inverter delay on the true output of a complementary pair
.subckt pg8_pass a y vdd vss wn=0.5 wp=1.0
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* input c is the ring input and sits at the top of the stack, its length lc sets the gap
* the pull-up of b closes the window, so it has its own width wpb, wide for matching
.subckt pg8_nand3 a b c y vdd vss wn=2.0 wp=2.0 wpb=2.0 lc=0.15
xn1 y c m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={lc} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = not(a b), input b next to the output
.subckt pg8_nand2 a b y vdd vss wn=2.0 wp=2.0
xn1 y b m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 m a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pg8_nor2 a b y vdd vss wn=1.0 wp=2.0
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = not(c (a + b)), stacks of two sized as the nand2 and nor2 of the delay tables
.subckt pg8_oai21 a b c y vdd vss wn=1.0 wp=2.0
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a mp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mp b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 ad={wp*0.145} as={wp*0.145} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}
.ends

* inverter with a long, weak pull-down and a strong pull-up
.subckt pg8_skew a y vdd vss wn=2.0 lpd=0.6 wp=4.0
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lpd} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* true single-phase flip-flop, rising edge of ck, output qb is the inverted sample and is dynamic while ck is low
.subckt pg8_tspc d ck qb vdd vss s=1
* stage two and the output pull-up are widened so that the two-stage rising output is not much slower than the falling one
* s scales every width, for the window register's matching
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*s} l=0.15 ad={0.29*s} as={0.29*s} pd={2*(1.0*s+0.29)} ps={2*(1.0*s+0.29)}
xp2 x1 ck a vdd sky130_fd_pr__pfet_01v8 w={1.0*s} l=0.15 ad={0.29*s} as={0.29*s} pd={2*(1.0*s+0.29)} ps={2*(1.0*s+0.29)}
xn1 x1 d vss vss sky130_fd_pr__nfet_01v8 w={0.5*s} l=0.15 ad={0.145*s} as={0.145*s} pd={2*(0.5*s+0.29)} ps={2*(0.5*s+0.29)}
xp3 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w={1.0*s} l=0.15 ad={0.29*s} as={0.29*s} pd={2*(1.0*s+0.29)} ps={2*(1.0*s+0.29)}
xn2 x2 x1 b vss sky130_fd_pr__nfet_01v8 w={1.5*s} l=0.15 ad={0.435*s} as={0.435*s} pd={2*(1.5*s+0.29)} ps={2*(1.5*s+0.29)}
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w={1.5*s} l=0.15 ad={0.435*s} as={0.435*s} pd={2*(1.5*s+0.29)} ps={2*(1.5*s+0.29)}
xp4 qb x2 vdd vdd sky130_fd_pr__pfet_01v8 w={3.0*s} l=0.15 ad={0.87*s} as={0.87*s} pd={2*(3.0*s+0.29)} ps={2*(3.0*s+0.29)}
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w={2.0*s} l=0.15 ad={0.58*s} as={0.58*s} pd={2*(2.0*s+0.29)} ps={2*(2.0*s+0.29)}
xn5 c x2 vss vss sky130_fd_pr__nfet_01v8 w={2.0*s} l=0.15 ad={0.58*s} as={0.58*s} pd={2*(2.0*s+0.29)} ps={2*(2.0*s+0.29)}
.ends

* johnson counter, state k = 0 to 7 is q1 q2 q3 q4 = 0000 1000 1100 1110 1111 0111 0011 0001
* the third stage takes q2 (q1 + q3) in place of q2, which is q2 in every legal state and breaks
* the cycle of the eight illegal states, every one of which then reaches the legal cycle within five clocks
.subckt pg8_counter clk400 q1 q2 q3 q4 q1b q2b q3b q4b vdda vssa
xcnt1 q4 clk400 q1 vdda vssa pg8_tspc
xcnt2 q1b clk400 q2 vdda vssa pg8_tspc
xcnt3 fix clk400 q3 vdda vssa pg8_tspc
xcnt4 q3b clk400 q4 vdda vssa pg8_tspc
xfix q1 q3 q2 fix vdda vssa pg8_oai21
xq1b q1 q1b vdda vssa pg8_inv wn=0.5 wp=1.0
xq2b q2 q2b vdda vssa pg8_inv wn=0.5 wp=1.0
xq3b q3 q3b vdda vssa pg8_inv wn=0.5 wp=1.0
xq4b q4 q4b vdda vssa pg8_inv wn=0.5 wp=1.0
.ends

* the window register's clock, the inverse of the pin
* eight register flops of s = 2 are about 90 um of gate, twice today's four, so the inverter is twice today's
.subckt pg8_register_clock clk400 clkn vdda vssa register_s=2
xclkn clk400 clkn vdda vssa pg8_inv wn={3.0*register_s} wp={6.0*register_s}

* wire estimate
cw_clkn clkn vssa 10f
.ends

* window register, the counter state half a clock later
* one flop for each literal, so that every window closes on the falling edge of a flop output
* these flops time both edges of every window, so they are widened by register_s against mismatch
.subckt pg8_register clkn q1 q2 q3 q4 q1b q2b q3b q4b p1 p2 p3 p4 p1b p2b p3b p4b vdda vssa register_s=2
xwin1 q1b clkn p1 vdda vssa pg8_tspc s={register_s}
xwin2 q1 clkn p1b vdda vssa pg8_tspc s={register_s}
xwin3 q2b clkn p2 vdda vssa pg8_tspc s={register_s}
xwin4 q2 clkn p2b vdda vssa pg8_tspc s={register_s}
xwin5 q3b clkn p3 vdda vssa pg8_tspc s={register_s}
xwin6 q3 clkn p3b vdda vssa pg8_tspc s={register_s}
xwin7 q4b clkn p4 vdda vssa pg8_tspc s={register_s}
xwin8 q4 clkn p4b vdda vssa pg8_tspc s={register_s}

* wire estimates, equal on every literal
cw_p1 p1 vssa 5f
cw_p1b p1b vssa 5f
cw_p2 p2 vssa 5f
cw_p2b p2b vssa 5f
cw_p3 p3 vssa 5f
cw_p3b p3b vssa 5f
cw_p4 p4 vssa 5f
cw_p4b p4b vssa 5f
.ends

.subckt phasegen8 clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ clk50 retime0 retime1 vdda vssa ring_l=0.3 hold_w=1.5 hold_l=0.6 hold_s=1 close_wp=6.0 register_s=2

* the counter, its register and the register's clock are subcircuits that the startup8 deck takes alone;
* they stay in this order, which is the order in which the devices draw their mismatch
xregister_clock clk400 clkn vdda vssa pg8_register_clock register_s={register_s}

* the comparator clocks take an inverse of their own, so that the window register's clock keeps its load
* x8 into the eight clock gates and wire, about 60 fF
xclkc clk400 clkc vdda vssa pg8_inv wn=4.0 wp=8.0

* wire estimates
cw_clk clk400 vssa 10f
cw_clkc clkc vssa 10f

xcounter clk400 q1 q2 q3 q4 q1b q2b q3b q4b vdda vssa pg8_counter
xregister clkn q1 q2 q3 q4 q1b q2b q3b q4b p1 p2 p3 p4 p1b p2b p3b p4b vdda vssa pg8_register register_s={register_s}

* window ring, window k waits for window k-1 to close
* the ring input at l = 0.3, half today's, gives a gap of about 170 ps and a window charge D of 0.972 at tt,
* the 5/6 of D Rin / Rf; at l = 0.6 the gap took twice its share of a 2.5 ns sample and D read 0.938
* input a is the literal that opens window k and b the one that closes it, so every literal drives
* one a and one b input and every window closes through the same input
* the ring outputs must stay short, because 5 fF on each moved the vrefn gate's opening at tt from
* 29 ps after its hold line fell through half vdda to 4 ps before it
xn0 p4b p1b wa7 n0 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn1 p1 p2b wa0 n1 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn2 p2 p3b wa1 n2 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn3 p3 p4b wa2 n3 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn4 p4 p1 wa3 n4 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn5 p1b p2 wa4 n5 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn6 p2b p3 wa5 n6 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}
xn7 p3b p4 wa6 n7 vdda vssa pg8_nand3 wn=2.0 wp=1.5 wpb={close_wp} lc={ring_l}

* wire estimates, the ring drawn as a closed loop with paths 0 to 3 facing 7 to 4, so that every link,
* the closing one included, is one path pitch of about 10 um at 0.09 fF/um (design review R71)
cw_wa0 wa0 vssa 0.9f
cw_wa1 wa1 vssa 0.9f
cw_wa2 wa2 vssa 0.9f
cw_wa3 wa3 vssa 0.9f
cw_wa4 wa4 vssa 0.9f
cw_wa5 wa5 vssa 0.9f
cw_wa6 wa6 vssa 0.9f
cw_wa7 wa7 vssa 0.9f
cw_n0 n0 vssa 0.9f
cw_n1 n1 vssa 0.9f
cw_n2 n2 vssa 0.9f
cw_n3 n3 vssa 0.9f
cw_n4 n4 vssa 0.9f
cw_n5 n5 vssa 0.9f
cw_n6 n6 vssa 0.9f
cw_n7 n7 vssa 0.9f


* window drivers, w from an inverter and wb from a nand2 that waits for the hold's nmos drive d to fall
* (sensed as dn), so that the vrefn gate and the vrefp gate's nmos half make only after the hold lets go;
* the w inverter's pull-down is as wide as its pull-up, so that the vrefp gate breaks before the hold's
* pmos half, which starts to conduct as soon as d0b leaves vdda while the far end sits at vrefp
xwa0 n0 wa0 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa1 n1 wa1 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa2 n2 wa2 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa3 n3 wa3 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa4 n4 wa4 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa5 n5 wa5 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa6 n6 wa6 vdda vssa pg8_pass wn=2.0 wp=4.0
xwa7 n7 wa7 vdda vssa pg8_pass wn=2.0 wp=4.0
xwc0 n0 wc0 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc1 n1 wc1 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc2 n2 wc2 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc3 n3 wc3 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc4 n4 wc4 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc5 n5 wc5 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc6 n6 wc6 vdda vssa pg8_inv wn=1.0 wp=2.0
xwc7 n7 wc7 vdda vssa pg8_inv wn=1.0 wp=2.0
xw0 wa0 w0 vdda vssa pg8_inv wn=3.0 wp=3.0
xw1 wa1 w1 vdda vssa pg8_inv wn=3.0 wp=3.0
xw2 wa2 w2 vdda vssa pg8_inv wn=3.0 wp=3.0
xw3 wa3 w3 vdda vssa pg8_inv wn=3.0 wp=3.0
xw4 wa4 w4 vdda vssa pg8_inv wn=3.0 wp=3.0
xw5 wa5 w5 vdda vssa pg8_inv wn=3.0 wp=3.0
xw6 wa6 w6 vdda vssa pg8_inv wn=3.0 wp=3.0
xw7 wa7 w7 vdda vssa pg8_inv wn=3.0 wp=3.0
xw0b wc0 dn0 w0b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw1b wc1 dn1 w1b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw2b wc2 dn2 w2b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw3b wc3 dn3 w3b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw4b wc4 dn4 w4b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw5b wc5 dn5 w5b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw6b wc6 dn6 w6b vdda vssa pg8_nand2 wn=6.0 wp=3.0
xw7b wc7 dn7 w7b vdda vssa pg8_nand2 wn=6.0 wp=3.0

* wire estimates
cw_w0 w0 vssa 10f
cw_w1 w1 vssa 10f
cw_w2 w2 vssa 10f
cw_w3 w3 vssa 10f
cw_w4 w4 vssa 10f
cw_w5 w5 vssa 10f
cw_w6 w6 vssa 10f
cw_w7 w7 vssa 10f
cw_w0b w0b vssa 10f
cw_w1b w1b vssa 10f
cw_w2b w2b vssa 10f
cw_w3b w3b vssa 10f
cw_w4b w4b vssa 10f
cw_w5b w5b vssa 10f
cw_w6b w6b vssa 10f
cw_w7b w7b vssa 10f

* comparator clocks, clock k is clk400 while window k-1 is still open
* every clock rises from the same clk400 edge through equal gates and falls with clk400, 1.25 ns
* before the next rises, so no comparator samples while another is clocked or resetting
* the ring outputs change only while clkc is high, so the clocks cannot glitch, and each carries one gate
* x2 from the delay tables into a comparator clock and wire, about 40 fF, with clkc next to the output
xck0 clkc n7 ck0 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck1 clkc n0 ck1 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck2 clkc n1 ck2 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck3 clkc n2 ck3 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck4 clkc n3 ck4 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck5 clkc n4 ck5 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck6 clkc n5 ck6 vdda vssa pg8_nor2 wn=1.0 wp=4.0
xck7 clkc n6 ck7 vdda vssa pg8_nor2 wn=1.0 wp=4.0

* wire estimates
cw_ck0 ck0 vssa 10f
cw_ck1 ck1 vssa 10f
cw_ck2 ck2 vssa 10f
cw_ck3 ck3 vssa 10f
cw_ck4 ck4 vssa 10f
cw_ck5 ck5 vssa 10f
cw_ck6 ck6 vssa 10f
cw_ck7 ck7 vssa 10f

* far end k held at vcm while window k is closed, break-before-make at both edges, as in the four-path generator
xe0 wa0 e0 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe1 wa1 e1 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe2 wa2 e2 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe3 wa3 e3 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe4 wa4 e4 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe5 wa5 e5 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe6 wa6 e6 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
xe7 wa7 e7 vdda vssa pg8_skew wn={hold_w} lpd={hold_l}
* the nmos drive d pulls down six times as hard as the four-path generator's, so that the hold lets go
* before the vrefp gate makes (2.5 ns windows left 48 ps with 38 uA in the weaker gate at ff); its pull-up
* at 1.5 times and hold_w at 1.5 in place of 1.33 keep the hold's make, and with it the far end's tail
* charge, near its old time against the larger load on e
xd0 e0 d0 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd1 e1 d1 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd2 e2 d2 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd3 e3 d3 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd4 e4 d4 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd5 e5 d5 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd6 e6 d6 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd7 e7 d7 vdda vssa pg8_inv wn={9.0*hold_s} wp={4.5*hold_s} l={0.15*hold_s}
xd0b e0 d0b vdda vssa pg8_pass wn=1.5 wp=3.0
xd1b e1 d1b vdda vssa pg8_pass wn=1.5 wp=3.0
xd2b e2 d2b vdda vssa pg8_pass wn=1.5 wp=3.0
xd3b e3 d3b vdda vssa pg8_pass wn=1.5 wp=3.0
xd4b e4 d4b vdda vssa pg8_pass wn=1.5 wp=3.0
xd5b e5 d5b vdda vssa pg8_pass wn=1.5 wp=3.0
xd6b e6 d6b vdda vssa pg8_pass wn=1.5 wp=3.0
xd7b e7 d7b vdda vssa pg8_pass wn=1.5 wp=3.0

* the hold's nmos drive as the window drivers see it
xdn0 d0 dn0 vdda vssa pg8_inv wn=3.0 wp=6
xdn1 d1 dn1 vdda vssa pg8_inv wn=3.0 wp=6
xdn2 d2 dn2 vdda vssa pg8_inv wn=3.0 wp=6
xdn3 d3 dn3 vdda vssa pg8_inv wn=3.0 wp=6
xdn4 d4 dn4 vdda vssa pg8_inv wn=3.0 wp=6
xdn5 d5 dn5 vdda vssa pg8_inv wn=3.0 wp=6
xdn6 d6 dn6 vdda vssa pg8_inv wn=3.0 wp=6
xdn7 d7 dn7 vdda vssa pg8_inv wn=3.0 wp=6

* wire estimates
cw_d0 d0 vssa 10f
cw_d1 d1 vssa 10f
cw_d2 d2 vssa 10f
cw_d3 d3 vssa 10f
cw_d4 d4 vssa 10f
cw_d5 d5 vssa 10f
cw_d6 d6 vssa 10f
cw_d7 d7 vssa 10f
cw_d0b d0b vssa 10f
cw_d1b d1b vssa 10f
cw_d2b d2b vssa 10f
cw_d3b d3b vssa 10f
cw_d4b d4b vssa 10f
cw_d5b d5b vssa 10f
cw_d6b d6b vssa 10f
cw_d7b d7b vssa 10f

* decimator and retiming clocks, each high for four window states
* clk50 is p3 (states 3 to 6), retime0 p1b (states 5 to 0) and retime1 p1 (states 1 to 4)
* the other five literals carry a gate of the same area, so that every window closes on an equal load
xc50a p3 c50a vdda vssa pg8_inv wn=0.42 wp=0.84
xc50 c50a clk50 vdda vssa pg8_inv wn=2.0 wp=4.0
xrt0a p1b rt0a vdda vssa pg8_inv wn=0.42 wp=0.84
xrt0 rt0a retime0 vdda vssa pg8_inv wn=2.0 wp=4.0
xrt1a p1 rt1a vdda vssa pg8_inv wn=0.42 wp=0.84
xrt1 rt1a retime1 vdda vssa pg8_inv wn=2.0 wp=4.0
xload1 vssa p2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload2 vssa p2b vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload3 vssa p3b vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload4 vssa p4 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload5 vssa p4b vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* wire estimates, each strobe runs to the logic
cw_clk50 clk50 vssa 20f
cw_retime0 retime0 vssa 20f
cw_retime1 retime1 vssa 20f

.ends
