* feedback path: window and bit gating, reference and hold transmission gates
.subckt fbpath q qb win winb dmp dmpb vrefp vrefn vcm out vdda vssa

* vrefp enable, pgp = nand(win, qb)
* the window input sits next to the output, so the static bit input never delays an edge
xgp1 pgp win vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgp2 pgp qb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgp3 pgp win gp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp4 gp qb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complement of the vrefp gate, ngp = nor(winb, q), in step with pgp so that the two
* gates' overlap currents into the vrefp pin cancel at both edges
xcp1 cp q vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 ngp winb cp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp3 ngp winb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcp4 ngp q vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vrefn enable, ngn = nor(winb, qb)
xgn1 gn qb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn2 ngn winb gn vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn3 ngn winb vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
xgn4 ngn qb vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18

* complement of the vrefn gate, pgn = nand(win, q), in step with ngn
xcn1 pgn win vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcn2 pgn q vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcn3 pgn win cn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn4 cn q vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vrefp gate, about 320 Ohm at tt
* the nmos half barely conducts at 1.5 V and is sized so that its overlap matches the pmos
xsp out pgp vrefp vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xsp_c out ngp vrefp vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vrefn gate, w 3.25 matches the vrefp gate within 0.1 % of rf over the corners, pmos half sized as at vrefp
xsn out ngn vrefn vssa sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.94 as=0.94 pd=7.08 ps=7.08
xsn_c out pgn vrefn vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58

* vcm hold gate, on while the window is closed, low threshold for the mid-rail level
* the pmos is as much wider as it is shorter, so that the two channel charges cancel when the hold lets go
xsd out dmp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.42 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd_c out dmpb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.78 as=2.78 pd=19.78 ps=19.78

.ends fbpath
