* trial assistant for the eight-path variant's first integrator, as the four-path one: x follows the
* reference opposite the active path's, and ra in series with ca draws each bit change's step from out1
* it is not placed in core_droop8, because with it the transistors' tone records read a third harmonic
* about 10 dB higher; the step deck alone carries it, beside the loop without it
.subckt assist8 b0 b1 b2 b3 b4 b5 b6 b7 w0 w1 w2 w3 w4 w5 w6 w7 w0b w1b w2b w3b w4b w5b w6b w7b
+ vrefp vrefn out vdda vssa
xw0 b0 w0 w0b vrefp vrefn x vdda vssa assist8_window
xw1 b1 w1 w1b vrefp vrefn x vdda vssa assist8_window
xw2 b2 w2 w2b vrefp vrefn x vdda vssa assist8_window
xw3 b3 w3 w3b vrefp vrefn x vdda vssa assist8_window
xw4 b4 w4 w4b vrefp vrefn x vdda vssa assist8_window
xw5 b5 w5 w5b vrefp vrefn x vdda vssa assist8_window
xw6 b6 w6 w6b vrefp vrefn x vdda vssa assist8_window
xw7 b7 w7 w7b vrefp vrefn x vdda vssa assist8_window

* ra = 6 units of rf's 5.73 x 28 um, 10.0 kOhm at tt. rf less r2_8 (2.52 kOhm) less the switch is 8.8 kOhm,
* and the four-path sweep put its best about 1.4 kOhm above that figure, so 6 units again. On the windows
* deck at tt s swings -9.9 to +12.4 mV (5.5 mV rms) with it, against -22.9 to +22.4 mV (11.7) without.
* Units of rf's width give ra a distributed lag of the same order as rf's, so the copy does not lead
xra0 out ra1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xra1 ra1 ra2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xra2 ra2 ra3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xra3 ra3 ra4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xra4 ra4 ra5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xra5 ra5 top vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* ca = 128 units of 3 x 3 um, 2.54 pF, ra ca 25 ns and the corner 6.3 MHz, as in the four-path core,
* since the band is the same 1.56 MHz and a shorter copy decays over a run of equal bits.
* The bottom plate is on x, which is driven, to keep its parasitic off out
xca top x sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128 mult=128

* wire estimates, x runs past eight switch pairs
cw_x x vssa 15f
cw_top top vssa 5f
.ends assist8

* one window, as the four-path assistant's: x to vrefp when its bit is 1, to vrefn when it is 0
.subckt assist8_window b w wb vrefp vrefn x vdda vssa

* pg = nand(w, b), x1 (wn 1, wp 1), about 190 ps into the switch's gate of about 25 fF, inside
* rf's own lag; the window input sits next to the output, so that the static bit never delays an edge
xpa pg w vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb pg b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc pg w pm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pm b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ng = nor(wb, b), x1 (wn 0.5, wp 2), about 100 ps into the 6 fF gate
xna ng wb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb ng b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc ng wb nm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd nm b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* single switches, about 370 Ohm at vrefp and 80 Ohm at vrefn against ra's 10 kOhm, as in the
* four-path assistant; ra absorbs them, and no precision is needed
xsp x pg vrefp vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn x ng vrefn vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends assist8_window
