* feedback path: window and bit gating, reference and dump gates
.subckt fbpath q qb win winb dmp dmpb vrefp vrefn vcm out vdda vssa

* window inputs, each rebuilt from the other pin by one inverter so that both stay one stage deep
xwi1 wi winb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwi2 wi winb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwi3 wib win vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwi4 wib win vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bit inputs, buffered so that the comparator latch sees a light and equal load
xqi1 qi qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqi2 qi qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi3 qbi q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqi4 qbi q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrefp pmos gate, pgp = nand(win, qb), sized for edges of about 40 ps on the 72 um gate
* the window input sits next to the output, so the static bit input never delays an edge
xgp1 pgp wi vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgp2 pgp qbi vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgp3 pgp wi gp vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xgp4 gp qbi vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* vrefn nmos gate, ngn = nor(winb, qb), rise and fall matched to pgp
xgn1 gn qbi vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgn2 ngn wib gn vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgn3 ngn wib vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgn4 ngn qbi vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* complements of the reference gates, ngp = nor(winb, q) and pgn = nand(win, q)
* they barely conduct at 0.3 and 1.5 V and are kept small
xcp1 cp qi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2 ngp wib cp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3 ngp wib vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp4 ngp qi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn1 pgn wi vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 pgn qi vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn3 pgn wi cn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcn4 cn qi vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* weak dump control, on while dmp is high and the window is low
* long pull-downs and pull-ups turn the weak gate off slowly, so its channel charge leaves through vcm
xgd1 gd dmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd2 ngd wi gd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd3 ngd wi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd4 ngd dmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd1 pgd wib vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd2 pgd dmp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhd3 pgd wib hd vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhd4 hd dmp vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* strong dump pulse for the first part of the dump
* it takes the far end to within 1 % of vcm about 0.25 ns after the window falls at tt, before dmp rises
* a strong gate that stayed on to the end of dmp would leave several fC on the floating far end,
* and all of that charge would reach s, so the pulse ends early and the weak gate clears it
* the five inverters set the pulse to about 0.3 ns
xdl1p dl1 wib vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl1n dl1 wib vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl2p dl2 dl1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl2n dl2 dl1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl3p dl3 dl2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl3n dl3 dl2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl4p dl4 dl3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl4n dl4 dl3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl5p dl5 dl4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl5n dl5 dl4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nsd = nor(win, dl4), psd = nand(winb, dl5), fast to turn on and slow to turn off
xgs1 gs dl4 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgs2 nsd wi gs vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgs3 nsd wi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgs4 nsd dl4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs1 psd wib vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs2 psd dl5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhs3 psd wib hs vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhs4 hs dl5 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vrefp gate, pmos in a well at vdda, w 72 for 55 to 70 Ohm over the corners
xsp out pgp vrefp vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
xsp_c out ngp vrefp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrefn gate, w 16 matches the vrefp gate at tt
xsn out ngn vrefn vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn_c out pgn vrefn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm dump gates, the weak pair sized so that its n and p injection cancel at tt
xsd out ngd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.42 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd_c out pgd vcm vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xss out nsd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.42 ad=5.8 as=5.8 pd=40.58 ps=40.58
xss_c out psd vcm vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* gate wires, wire estimate
cw_pgp pgp vssa 3f
cw_ngn ngn vssa 2f
cw_nsd nsd vssa 2f
cw_psd psd vssa 2f
.ends fbpath
