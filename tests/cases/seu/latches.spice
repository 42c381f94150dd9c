* LATCH_REF and DLXDICE_1 as extracted by Magic through 'signoff extract signoff/woks.toml LATCH_REF DLXDICE_1',
* kept fixed for the tests of the single-node upset bench
* LATCH_REF, extracted by Magic
.subckt LATCH_REF D GATE VGND VPWR Q
X0 db dn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.294 ps=2.38 w=2.1 l=0.5
X1 VGND x2 Q VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X2 Q x2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.5
X3 dn D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.105 ps=1.03 w=0.75 l=0.5
X4 VPWR dn db VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.294 pd=2.38 as=0.5985 ps=4.77 w=2.1 l=0.5
X5 VGND D dn VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X6 dn GATE x2 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X7 VPWR D dn VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.294 pd=2.38 as=0.5985 ps=4.77 w=2.1 l=0.5
X8 db dn VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X9 x2 x1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.112 ps=1.08 w=0.8 l=0.5
X10 VGND dn db VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X11 VPWR x2 x1 VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.228 ps=2.17 w=0.8 l=0.5
X12 Q x2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X13 VGND x2 x1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X14 VPWR x2 Q VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.5
X15 dn D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.294 ps=2.38 w=2.1 l=0.5
X16 x1 GATE db VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X17 x2 x1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
Cw0 D GATE 3.114e-17
Cw1 D Q 1.741e-17
Cw2 D VGND 3.1875e-16
Cw3 D VPWR 6.601e-16
Cw4 D dn 5.2875e-16
Cw5 D x1 1.482e-17
Cw6 D x2 8.92e-18
Cw7 GATE Q 3.679e-17
Cw8 GATE VGND 2.5475e-16
Cw9 GATE VPWR 2.0433e-16
Cw10 GATE db 2.0714e-16
Cw11 GATE dn 5.1985e-16
Cw12 GATE x1 5.3586e-16
Cw13 GATE x2 1.7463e-16
Cw14 Q VGND 3.306e-17
Cw15 Q VPWR 1.6947e-16
Cw16 Q dn 1.418e-17
Cw17 Q x1 8.871e-17
Cw18 Q x2 3.8484e-16
Cw19 VGND VPWR 6.46225e-15
Cw20 VGND db 1.532e-16
Cw21 VGND dn 7.9972e-16
Cw22 VGND x1 1.8195e-16
Cw23 VGND x2 9.0847e-16
Cw24 VPWR db 4.1993e-16
Cw25 VPWR dn 6.0112e-16
Cw26 VPWR x1 4.7968e-16
Cw27 VPWR x2 8.8499e-16
Cw28 db dn 3.8783e-16
Cw29 db x1 5.23e-17
Cw30 db x2 7.32e-18
Cw31 dn x1 3.635e-17
Cw32 dn x2 4.819e-16
Cw33 x1 x2 5.3008e-16
.ends LATCH_REF
* DLXDICE_1, extracted by Magic
.subckt DLXDICE_1 D GATE VGND VNB VPB VPWR Q
X0 VPWR x2 Q VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.5
X1 VGND x2 Q VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X2 db GATE x1 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X3 dn D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X4 db dn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.294 ps=2.38 w=2.1 l=0.5
X5 VGND D dn VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X6 dn D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.5985 pd=4.77 as=0.294 ps=2.38 w=2.1 l=0.5
X7 x3 GATE db VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X8 db dn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X9 x1 x2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X10 VPWR dn db VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.294 pd=2.38 as=0.5985 ps=4.77 w=2.1 l=0.5
X11 Q x2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.5
X12 VGND dn db VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X13 x2 x1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X14 Q x2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X15 VPWR D dn VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.294 pd=2.38 as=0.5985 ps=4.77 w=2.1 l=0.5
X16 x4 GATE dn VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X17 VPWR x4 x1 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.112 pd=1.08 as=0.228 ps=2.17 w=0.8 l=0.5
X18 x4 x3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.112 ps=1.08 w=0.8 l=0.5
X19 VGND x4 x3 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X20 VGND x1 x4 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.105 ps=1.03 w=0.75 l=0.5
X21 dn GATE x2 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X22 VPWR x2 x3 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.228 pd=2.17 as=0.228 ps=2.17 w=0.8 l=0.5
X23 x2 x3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
Cw0 D GATE 1.0746e-16
Cw1 D Q 1.135e-17
Cw2 D VGND 1.1831e-16
Cw3 D VNB 1.8809e-16
Cw4 D VPB 1.5608e-16
Cw5 D VPWR 4.6349e-16
Cw6 D dn 4.6858e-16
Cw7 D x1 5.877e-17
Cw8 D x2 1.5451e-16
Cw9 D x3 1.228e-17
Cw10 D x4 3.991e-17
Cw11 GATE Q 2.304e-17
Cw12 GATE VGND 1.6608e-16
Cw13 GATE VNB 3.5583e-16
Cw14 GATE VPB 2.1074e-16
Cw15 GATE VPWR 9.744e-17
Cw16 GATE db 2.6686e-16
Cw17 GATE dn 9.8587e-16
Cw18 GATE x1 3.3935e-16
Cw19 GATE x2 1.8702e-16
Cw20 GATE x3 7.0247e-16
Cw21 GATE x4 9.936e-17
Cw22 Q VGND 3.301e-17
Cw23 Q VPB 4.546e-17
Cw24 Q VPWR 1.3171e-16
Cw25 Q db 2.13e-18
Cw26 Q dn 1.811e-17
Cw27 Q x1 2.781e-17
Cw28 Q x2 4.4241e-16
Cw29 Q x3 2.095e-17
Cw30 Q x4 1.0499e-16
Cw31 VGND VNB 1.2504e-15
Cw32 VGND VPB 6.708e-17
Cw33 VGND VPWR 6.352e-17
Cw34 VGND db 8.075e-17
Cw35 VGND dn 3.9807e-16
Cw36 VGND x1 1.1262e-16
Cw37 VGND x2 1.01391e-15
Cw38 VGND x3 1.2218e-16
Cw39 VGND x4 1.0622e-16
Cw40 VNB VPB 4.16976e-15
Cw41 VNB VPWR 9.6606e-16
Cw42 VNB db 3.78e-18
Cw43 VNB dn 2.0611e-16
Cw44 VNB x1 1.9052e-16
Cw45 VNB x2 3.9206e-16
Cw46 VNB x3 1.7598e-16
Cw47 VNB x4 1.0662e-16
Cw48 VPB VPWR 4.5199e-16
Cw49 VPB db 7.763e-17
Cw50 VPB dn 2.1661e-16
Cw51 VPB x1 3.7426e-16
Cw52 VPB x2 6.8365e-16
Cw53 VPB x3 3.1807e-16
Cw54 VPB x4 3.2793e-16
Cw55 VPWR db 3.0321e-16
Cw56 VPWR dn 3.1852e-16
Cw57 VPWR x1 1.7738e-16
Cw58 VPWR x2 4.2668e-16
Cw59 VPWR x3 1.3583e-16
Cw60 VPWR x4 1.7165e-16
Cw61 db dn 3.0554e-16
Cw62 db x1 3.0295e-16
Cw63 db x2 4.047e-17
Cw64 db x3 7.252e-17
Cw65 db x4 1.774e-17
Cw66 dn x1 6.735e-17
Cw67 dn x2 6.683e-16
Cw68 dn x3 6.925e-17
Cw69 dn x4 1.6996e-16
Cw70 x1 x2 2.3999e-16
Cw71 x1 x3 6.4478e-16
Cw72 x1 x4 8.2051e-16
Cw73 x2 x3 3.9737e-16
Cw74 x2 x4 6.8429e-16
Cw75 x3 x4 1.4775e-16
.ends DLXDICE_1
