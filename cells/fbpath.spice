* feedback path: window and bit gating, reference and hold transmission gates
.subckt fbpath q qb win winb dmp dmpb vrefp vrefn vcm out vdda vssa

* vrefp enable, pgp = nand(win, qb)
* the window input sits next to the output, so the static bit input never delays an edge
xgp1 pgp win vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgp2 pgp qb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgp3 pgp win gp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgp4 gp qb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* complement of the vrefp gate, ngp = nor(winb, q), in step with pgp so that the two
* gates' overlap currents into the vrefp pin cancel at both edges
xcp1 cp q vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp2 ngp winb cp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp3 ngp winb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp4 ngp q vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vrefn enable, ngn = nor(winb, qb, dmp)
* the hold input lets the vrefn gate make only after the hold gate's nmos has let go, because dmp
* falls about 55 ps after a two-input enable rises (schematic, tt); it sits next to the output as the
* last input to arrive, and the windows bench then reads no hold overlap at any vrefn opening
xgn1 gn qb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgn2 gn2 winb gn vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xgn5 ngn dmp gn2 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xgn3 ngn winb vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xgn4 ngn qb vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xgn6 ngn dmp vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78

* complement of the vrefn gate, pgn = nand(win, q, dmpb), in step with ngn
xcn1 pgn win vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn2 pgn q vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn5 pgn dmpb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn3 pgn dmpb cn2 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcn6 cn2 win cn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcn4 cn q vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vrefp gate, twice the first drawn core's width for the half-impedance rf, so its share of rf holds
* the nmos half barely conducts at 1.5 V and is sized so that its overlap matches the pmos
xsp out pgp vrefp vdda sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsp_c out ngp vrefp vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* vrefn gate, twice the first drawn core's width as at vrefp, pmos half sized as at vrefp
xsn out ngn vrefn vssa sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsn_c out pgn vrefn vdda sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* vcm hold gate, on while the window is closed, low threshold for the mid-rail level
* the pmos is as much wider as it is shorter, so that the two channel charges cancel when the hold lets go
xsd out dmp vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.42 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsd_c out dmpb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 ad=5.568 as=5.568 pd=38.98 ps=38.98

.ends fbpath
