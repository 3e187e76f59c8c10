* rc tuner: replica resistor and capacitor bank, threshold divider and strongarm
.subckt rctune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda vssa

* charge switch drivers, one stage more than the reset's, so that the reset lets go first
xcd1p chg1 charge vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1n chg1 charge vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2p chg2 chg1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd2n chg2 chg1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd3p chgb chg2 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcd3n chgb chg2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* charge switch, 28 ohm at tt and 32 ohm at ss, 0.28 % of the replica resistor at every corner
xsc rtop chgb vrefp vdda sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* replica resistor, six units of the loop's res_high_po
xrr_0 rtop rr_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrr_1 rr_1 rr_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrr_2 rr_2 rr_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrr_3 rr_3 rr_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrr_4 rr_4 rr_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrr_5 rr_5 rep vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* replica capacitor, the loop's 3 um unit cell
* fixed part 72.5 units: twice c2's fixed part less the half step that rounds is 73, and the
* comparator's input gate slows the replica by about half a unit more than the charge that rtop
* and the resistor's body hand to it after the switch opens speeds it
xcr_fixed rep vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=72 m=72
* 2.1 um square, half a unit cell with its edge
xcr_half rep vssa sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* replica bank, 2 to 32 units on code0..code4, switched on the vssa side
* nmos 0.25 um a unit, 60 ps with its units at tt, the same for every bit
* small, because an off unit still adds its switch's junction (1.2 % of a unit), which shrinks the code step
xcr0 rep rb0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=2 m=2
xcr1 rep rb1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=4 m=4
xcr2 rep rb2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=8 m=8
xcr3 rep rb3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xcr4 rep rb4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=32 m=32
xsr0 rb0 code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsr1 rb1 code1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2 rb2 code2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr3 rb3 code3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr4 rb4 code4 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset switch to vrefn, 0.5 to 0.6 kohm, 1.5 ns with the replica at most
* small, because its channel charge lands on the replica as it lets go
xrd1p rst1 reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1n rst1 reset vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2p rstg rst1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2n rstg rst1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrst rep rstg vrefn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold divider, 14 of 22 positions above vrefn, each six units in parallel
* 0.6364 of the span is 1 - exp(-20 ns / 19.77 ns), the replica's 100 units at tt with the unit's 1.659 kohm
* 1.6 kohm at the threshold settles the tap through its switch within the two frames after a
* comparison or a code change
xrd_0 vrefp rd_1 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_1 rd_1 rd_2 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_2 rd_2 rd_3 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_3 rd_3 rd_4 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_4 rd_4 rd_5 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_5 rd_5 rd_6 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_6 rd_6 rd_7 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_7 rd_7 threshold vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_8 threshold rd_9 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_9 rd_9 rd_10 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_10 rd_10 rd_11 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_11 rd_11 rd_12 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_12 rd_12 rd_13 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_13 rd_13 rd_14 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_14 rd_14 rd_15 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_15 rd_15 rd_16 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_16 rd_16 rd_17 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_17 rd_17 rd_18 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_18 rd_18 rd_19 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_19 rd_19 rd_20 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_20 rd_20 rd_21 vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6
xrd_21 rd_21 rdoff vssa sky130_fd_pr__res_high_po w=1.41 l=6.9 mult=6 m=6

* divider off once tuned, an nmos at the vrefn end
* 4.5 ohm against the divider's 6.9 kohm, a threshold shift of 0.07 % of the product
xtd1p tunedb tuned vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtd1n tunedb tuned vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd rdoff tunedb vrefn vssa sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58

* tap sampling switch between the divider and the tap, open while the comparator decides, so that
* the tap floats on its own copy of the replica's capacitor and the kickback is common mode
* early trips at about 1.1 v of the strobe's rc, where stb3 trips at 0.9 v, so the switch opens
* 1.2 to 3.8 ns before the comparator's clock rises and closes 2 to 6 ns after it falls, once the
* reset has pulled the pair's drains back up. The clock in the nor keeps it open while it is high.
xhep early stb2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhen early stb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
xhnp1 hn1 early vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnp2 sample clk hn1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnn1 sample early vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn2 sample clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd1p trackb sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd1n trackb sample vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd2p track trackb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhd2n track trackb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos alone, because at the tap's 1.06 v an nmos barely conducts, with a half-width dummy that
* takes back its channel charge as it opens
xshp threshold trackb tap vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshd tap track tap vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap capacitance, a copy of the replica's capacitor on the same code
* 73.5 fixed units, one more than the replica's, because the replica also carries its reset
* switch and the near end of its resistor through the first few hundred ps of the kickback
xct_fixed tap vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=73 m=73
* 2.1 um square, half a unit cell with its edge
xct_half tap vssa sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xct0 tap tb0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=2 m=2
xct1 tap tb1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=4 m=4
xct2 tap tb2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=8 m=8
xct3 tap tb3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=16 m=16
xct4 tap tb4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=32 m=32
xst0 tb0 code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xst1 tb1 code1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 tb2 code2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst3 tb3 code3 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst4 tb4 code4 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator clock, strobe delayed by about 8 ns through an rc
* the comparator then decides after the charge left in the replica resistor has reached the
* replica (a 2 ns time constant at ss), and its outputs still hold at the clock edge that ends the frame
xkd1p stb1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkd1n stb1 strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrk stb1 stb2 vssa sky130_fd_pr__res_high_po w=0.35 l=67
xck stb2 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkd2p stb3 stb2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkd2n stb3 stb2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd3p stb4 stb3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkd3n stb4 stb3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4p clk stb4 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkd4n clk stb4 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* strongarm, replica on the positive input
* pair w 64 l 1, 64 um2 for 0.44 mv of pair offset sigma (sizing/match_pair.txt); with the latch
* the comparator reads 0.73 mv (sizing/match_strongarm.txt), 0.5 % of the product at 3 sigma
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp x1 rep tail vssa sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xinn x2 tap tail vssa sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* latch at l 0.5 and a quarter of the pair's width, so that its mismatch stays behind the pair's gain
xln1 o1 o2 x1 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln2 o2 o1 x2 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp1 o1 o2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 o2 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset while clk is low, pair drains too
xr1 o1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 o2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail to vdda in reset, so that the pair stays off and the replica's rise does not reach the tap
* through the floating tail while the tap tracks the divider
xr5 tail clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, both low while the strongarm resets
* o1 falls when the replica is above the tap, which sets cmp
xo1p cmp o1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1n cmp o1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p cmpb o2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n cmpb o2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_rep rep vssa 20f
cw_tap tap vssa 20f
cw_threshold threshold vssa 10f
cw_rtop rtop vssa 10f
cw_clk clk vssa 5f
cw_cmp cmp vssa 5f
cw_cmpb cmpb vssa 5f
.ends rctune
