* strongarm latch comparator, nand sr latch and output drivers
.subckt comparator inp inn clk q qb vdda vssa

* tail and input pair
* pair w 12 and tail w 16: 100 mV resolved to q in 0.33 to 0.37 ns at tt and 0.44 to 0.52 ns at
* ss_1v71_0c on the extracted quantizer, drawn as a mirror image (delay deck, 2bee4a9)
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinp x1 inp tail vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn x2 inn tail vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled latch
* nmos w 6, pmos w 3: 27.5, 39.6 and 22.5 ps per e-fold at tt, ss and ff (delay deck, 2bee4a9)
xln1 o1 o2 x1 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xln2 o2 o1 x2 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlp1 o1 o2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp2 o2 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset while clk is low
* the pair drains are reset too, so no charge from the last decision is left on them
xr1 o1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 o2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverters isolate the latch from the sr state, which would otherwise
* load o1 and o2 unequally and give the comparator a hysteresis of a few mV
* the first is pmos-heavy to rise early on the falling o edge, the second nmos-heavy to fall early,
* because only those edges carry a decision
xb1p s1 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb1n s1 o1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p s2 o2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb2n s2 o2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p r1 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n r1 s1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p r2 s2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n r2 s2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nand sr latch, r1 falls when inp > inn and sets q
* its 1 um devices only hold the state while the strongarm resets, the drivers below set it
xsp1 q r1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 q qb sq vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sq r1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 qb r2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 qb q sqb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 sqb r2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers into the fbpath gates and the decimator pin, off while the strongarm resets
* q rises from r1 and falls from s2, qb likewise, so that bit 0 no longer waits for qb
* pmos 8, nmos 4 into the extracted strap and the fbpath gates: at 100 mV
* both bits land 0.44 to 0.52 ns after the clock at ss_1v71_0c, against 2.04 and 1.30 ns from the latch
xdqp q r1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdqn q s2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbp qb r2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbn qb s1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends comparator
