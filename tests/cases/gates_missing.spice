* quantizer, extracted by Magic
.subckt quantizer vrefp0 vrefp1 vrefp2 vrefp3 vrefn0 vrefn1 vrefn2 vrefn3 vcm s vdda vssa
X0 vrefn0 xfb0_ngn far0 vssa sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.9425 ps=7.08 w=3.25 l=0.15
X1 vrefp0 xfb0_pgp far0 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X2 far0 xfb0_pgp vrefp0 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X3 vrefp0 xfb0_ngp far0 vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 far0 d0b vcm vdda sky130_fd_pr__pfet_01v8_lvt ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.35
X5 vcm d0 far0 vssa sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.42
X6 vrefn0 xfb0_pgn far0 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015
+ ps=7.58 w=3.5 l=0.15
X7 xfb0_pgp far0 vdda vdda sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X8 far0 net_1 vssa sky130_fd_pr__res_high_po_2p85 l=28
X9 vrefp1 xfb1_pgp far1 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X10 far1 xfb1_ngp vrefp1 vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X11 far1 xfb1_ngn vrefn1 vssa sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.9425 ps=7.08 w=3.25 l=0.15
X12 far1 d1 vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.42
X13 vrefp2 xfb2_pgp far2 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X14 vrefn2 xfb2_ngn far2 vssa sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.9425 ps=7.08 w=3.25 l=0.15
X16 vrefp3 xfb3_pgp far3 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X17 vrefn3 xfb3_ngn far3 vssa sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.9425 ps=7.08 w=3.25 l=0.15
X18 vcm d3b far3 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.35
X19 vrefp2 vrefp3 far3 vdda sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
Cw0 far0 vrefp0 6.46454e-15
Cw1 far0 vcm 3.43684e-15
.ends
