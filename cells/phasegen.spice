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

* input c is the ring input and sits at the top of the stack, its length lc sets the gap
* the pull-up of b closes the window, so it has its own width wpb, wide for matching
* scale multiplies the widths and lengths of the stack, for area at the same drive
.subckt pg_nand3 a b c y vdd vss wn=2.0 wp=2.0 wpb=2.0 lpb=0.15 lc=0.15 scale=1
xn1 y c m1 vss sky130_fd_pr__nfet_01v8 w={wn*scale} l={lc*scale} ad={wn*scale*0.29} as={wn*scale*0.29} pd={2*(wn*scale+0.29)} ps={2*(wn*scale+0.29)}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn*scale} l={0.15*scale} ad={wn*scale*0.29} as={wn*scale*0.29} pd={2*(wn*scale+0.29)} ps={2*(wn*scale+0.29)}
xn3 m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn*scale} l={0.15*scale} ad={wn*scale*0.29} as={wn*scale*0.29} pd={2*(wn*scale+0.29)} ps={2*(wn*scale+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lpb} ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends


.subckt pg_nor2 a b y vdd vss wn=1.0 wp=2.0
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* inverter with a long, weak pull-down and a strong pull-up
.subckt pg_skew a y vdd vss wn=2.0 lpd=0.6 wp=4.0
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lpd} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* true single-phase flip-flop, rising edge of ck, output qb is the inverted sample and is dynamic while ck is low
.subckt pg_tspc d ck qb vdd vss s=1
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

.subckt phasegen clk ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b clk50 vdda vssa ring_l=0.6 ring_s=1 hold_w=1.33 hold_l=0.6 hold_s=1 close_wp=6.0 close_l=0.15 register_s=2 driver_s=1

* clock, the counter takes the pin and the window register its inverse
* the inverter is sized for the widened window register
xclkn clk clkn vdda vssa pg_inv wn={1.5*register_s} wp={3.0*register_s}

* the comparator clocks take an inverse of their own, so that the window register's clock keeps its load
* x4 into the four clock gates and wire, about 30 fF
xclkc clk clkc vdda vssa pg_inv wn=2.0 wp=4.0

* wire estimates
cw_clk clk vssa 5f
cw_clkn clkn vssa 5f
cw_clkc clkc vssa 5f

* johnson counter, state k = 0 1 2 3 is q1 q2 = 00 10 11 01, every state legal
xcnta q2 clk q1 vdda vssa pg_tspc
xcntb q1 clk q2b vdda vssa pg_tspc
xq1b q1 q1b vdda vssa pg_inv wn=0.5 wp=1.0
xq2 q2b q2 vdda vssa pg_inv wn=0.5 wp=1.0

* window register, the counter state half a clock later
* one flop for each literal, so that every window closes on the falling edge of a flop output
* these flops time both edges of every window, so they are widened by register_s against mismatch
xwin1 q1 clkn p1b vdda vssa pg_tspc s={register_s}
xwin2 q1b clkn p1 vdda vssa pg_tspc s={register_s}
xwin3 q2b clkn p2 vdda vssa pg_tspc s={register_s}
xwin4 q2 clkn p2b vdda vssa pg_tspc s={register_s}

* wire estimates, equal on every literal
cw_p1 p1 vssa 5f
cw_p1b p1b vssa 5f
cw_p2 p2 vssa 5f
cw_p2b p2b vssa 5f

* window ring, window k waits for window k-1 to close
* the ring input is taken ahead of the w and wb drivers, whose fbpath loads change with the bit
* the literal that closes a window sits in the middle of the stack, so every window closes through the same input
* the closing pull-up, close_wp, times the close of one window and the opening of the next, and at 1.5 um it set
* most of the path spread, 0.13 % rms against 0.067 % at 6 um in path-spread attempt 2
xn0 p2b p1b wa3 n0 vdda vssa pg_nand3 wn=2.0 wp=1.5 wpb={close_wp} lpb={close_l} lc={ring_l} scale={ring_s}
xn1 p1 p2b wa0 n1 vdda vssa pg_nand3 wn=2.0 wp=1.5 wpb={close_wp} lpb={close_l} lc={ring_l} scale={ring_s}
xn2 p2 p1 wa1 n2 vdda vssa pg_nand3 wn=2.0 wp=1.5 wpb={close_wp} lpb={close_l} lc={ring_l} scale={ring_s}
xn3 p1b p2 wa2 n3 vdda vssa pg_nand3 wn=2.0 wp=1.5 wpb={close_wp} lpb={close_l} lc={ring_l} scale={ring_s}

* window drivers, pass gate and inverter of equal delay so that w and wb cross together
xwa0 n0 wa0 vdda vssa pg_pass wn={2.0*driver_s} wp={4.0*driver_s}
xwa1 n1 wa1 vdda vssa pg_pass wn={2.0*driver_s} wp={4.0*driver_s}
xwa2 n2 wa2 vdda vssa pg_pass wn={2.0*driver_s} wp={4.0*driver_s}
xwa3 n3 wa3 vdda vssa pg_pass wn={2.0*driver_s} wp={4.0*driver_s}
xwc0 n0 wc0 vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xwc1 n1 wc1 vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xwc2 n2 wc2 vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xwc3 n3 wc3 vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xw0 wa0 w0 vdda vssa pg_inv wn={1.5*driver_s} wp={3.0*driver_s}
xw1 wa1 w1 vdda vssa pg_inv wn={1.5*driver_s} wp={3.0*driver_s}
xw2 wa2 w2 vdda vssa pg_inv wn={1.5*driver_s} wp={3.0*driver_s}
xw3 wa3 w3 vdda vssa pg_inv wn={1.5*driver_s} wp={3.0*driver_s}
xw0b wc0 w0b vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xw1b wc1 w1b vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xw2b wc2 w2b vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}
xw3b wc3 w3b vdda vssa pg_inv wn={1.0*driver_s} wp={2.0*driver_s}

* wire estimates, the ring drawn as a closed loop with paths 0 and 1 facing 3 and 2, so that every link,
* the closing one included, is one path pitch of about 10 um at 0.09 fF/um (design review R71)
cw_wa0 wa0 vssa 0.9f
cw_wa1 wa1 vssa 0.9f
cw_wa2 wa2 vssa 0.9f
cw_wa3 wa3 vssa 0.9f
cw_n0 n0 vssa 0.9f
cw_n1 n1 vssa 0.9f
cw_n2 n2 vssa 0.9f
cw_n3 n3 vssa 0.9f

* wire estimates
cw_w0 w0 vssa 10f
cw_w1 w1 vssa 10f
cw_w2 w2 vssa 10f
cw_w3 w3 vssa 10f
cw_w0b w0b vssa 10f
cw_w1b w1b vssa 10f
cw_w2b w2b vssa 10f
cw_w3b w3b vssa 10f

* comparator clocks, clock k is clk while window k-1 is still open
* every clock rises from the same clk edge through equal gates and falls with clk, 2.5 ns before
* the next rises, so no comparator samples while another is clocked or resetting
* the ring outputs change only while clkc is high, so the clocks cannot glitch, and each carries one gate
* x2 from the delay tables into a comparator clock and wire, about 40 fF, with clkc next to the output
xck0 clkc n3 ck0 vdda vssa pg_nor2 wn=1.0 wp=4.0
xck1 clkc n0 ck1 vdda vssa pg_nor2 wn=1.0 wp=4.0
xck2 clkc n1 ck2 vdda vssa pg_nor2 wn=1.0 wp=4.0
xck3 clkc n2 ck3 vdda vssa pg_nor2 wn=1.0 wp=4.0

* wire estimates
cw_ck0 ck0 vssa 10f
cw_ck1 ck1 vssa 10f
cw_ck2 ck2 vssa 10f
cw_ck3 ck3 vssa 10f

* far end k held at vcm while window k is closed, break-before-make at both edges
* a skewed inverter lets the hold go as soon as the ring opens window k, a gate ahead of the
* reference gate, and its weak pull-down starts the hold again some time after the reference gate is off;
* that delay sets the far end's float and so the window charge, and its pull-down is long for matching
* pass gate and inverter of equal delay, so that both halves of the hold gate switch together
* the inverter senses the skewed inverter's slow edge, so its threshold mismatch moves the hold's start and
* with it the far end's tail charge; hold_s scales its w and l together (path-spread attempts 5 and 6)
xe0 wa0 e0 vdda vssa pg_skew wn={hold_w} lpd={hold_l}
xe1 wa1 e1 vdda vssa pg_skew wn={hold_w} lpd={hold_l}
xe2 wa2 e2 vdda vssa pg_skew wn={hold_w} lpd={hold_l}
xe3 wa3 e3 vdda vssa pg_skew wn={hold_w} lpd={hold_l}
xd0 e0 d0 vdda vssa pg_inv wn={1.5*hold_s} wp={3.0*hold_s} l={0.15*hold_s}
xd1 e1 d1 vdda vssa pg_inv wn={1.5*hold_s} wp={3.0*hold_s} l={0.15*hold_s}
xd2 e2 d2 vdda vssa pg_inv wn={1.5*hold_s} wp={3.0*hold_s} l={0.15*hold_s}
xd3 e3 d3 vdda vssa pg_inv wn={1.5*hold_s} wp={3.0*hold_s} l={0.15*hold_s}
xd0b e0 d0b vdda vssa pg_pass wn=1.5 wp=3.0
xd1b e1 d1b vdda vssa pg_pass wn=1.5 wp=3.0
xd2b e2 d2b vdda vssa pg_pass wn=1.5 wp=3.0
xd3b e3 d3b vdda vssa pg_pass wn=1.5 wp=3.0

* wire estimates
cw_d0 d0 vssa 10f
cw_d1 d1 vssa 10f
cw_d2 d2 vssa 10f
cw_d3 d3 vssa 10f
cw_d0b d0b vssa 10f
cw_d1b d1b vssa 10f
cw_d2b d2b vssa 10f
cw_d3b d3b vssa 10f

* decimator clock, high in window states 3 and 0
* the other three literals carry a gate of the same area, so that every window closes on an equal load
xc50a p1b c50a vdda vssa pg_inv wn=0.42 wp=0.84
xload1 vssa p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload2 vssa p2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xload3 vssa p2b vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xc50 c50a clk50 vdda vssa pg_inv wn=2.0 wp=4.0

* wire estimate
cw_clk50 clk50 vssa 20f

.ends
