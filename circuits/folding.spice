.subckt folding oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 oa8 oa9 oa10 oa11 oa12 oa13 oa14 oa15 oa16 oa17 oa18 oa19 oa20 oa21 oa22 oa23 oa24 oa25 oa26 oa27 oa28 oa29 oa30 oa31 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19 ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 ca0 ca1 ca2 cb0 cb1 cb2 vpwr vgnd

* Each series stack is built twice with its inputs in both orders, so the gate's delay does
* not depend on which input arrives last. Sizes balance the a path (late then early) against
* the b path (early then late) at the arbiters to within a few ps at the typical corner.

* group 0
xa01_0p1 xa01_0_s1 oa0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_0p2 a01_0 ob8 xa01_0_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_0p3 xa01_0_s2 ob8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_0p4 a01_0 oa0 xa01_0_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_0n1 a01_0 oa0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_0n2 a01_0 ob8 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_0p1 b01_0 ob0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_0p2 b01_0 oa8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_0n1 b01_0 ob0 xb01_0_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_0n2 xb01_0_s1 oa8 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_0n3 b01_0 oa8 xb01_0_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_0n4 xb01_0_s2 ob0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_0p1 xa23_0_s1 oa16 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_0p2 a23_0 ob24 xa23_0_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_0p3 xa23_0_s2 ob24 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_0p4 a23_0 oa16 xa23_0_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_0n1 a23_0 oa16 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_0n2 a23_0 ob24 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_0p1 b23_0 ob16 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_0p2 b23_0 oa24 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_0n1 b23_0 ob16 xb23_0_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_0n2 xb23_0_s1 oa24 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_0n3 b23_0 oa24 xb23_0_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_0n4 xb23_0_s2 ob16 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_0p1 xfa_0_s1 a01_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_0p2 fan0 a23_0 xfa_0_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_0p3 xfa_0_s2 a23_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_0p4 fan0 a01_0 xfa_0_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_0n1 fan0 a01_0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_0n2 fan0 a23_0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_0p1 fbn0 b01_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_0p2 fbn0 b23_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_0n1 fbn0 b01_0 xfb_0_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_0n2 xfb_0_s1 b23_0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_0n3 fbn0 b23_0 xfb_0_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_0n4 xfb_0_s2 b01_0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 1
xa01_1p1 xa01_1_s1 oa1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_1p2 a01_1 ob9 xa01_1_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_1p3 xa01_1_s2 ob9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_1p4 a01_1 oa1 xa01_1_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_1n1 a01_1 oa1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_1n2 a01_1 ob9 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_1p1 b01_1 ob1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_1p2 b01_1 oa9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_1n1 b01_1 ob1 xb01_1_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_1n2 xb01_1_s1 oa9 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_1n3 b01_1 oa9 xb01_1_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_1n4 xb01_1_s2 ob1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_1p1 xa23_1_s1 oa17 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_1p2 a23_1 ob25 xa23_1_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_1p3 xa23_1_s2 ob25 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_1p4 a23_1 oa17 xa23_1_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_1n1 a23_1 oa17 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_1n2 a23_1 ob25 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_1p1 b23_1 ob17 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_1p2 b23_1 oa25 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_1n1 b23_1 ob17 xb23_1_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_1n2 xb23_1_s1 oa25 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_1n3 b23_1 oa25 xb23_1_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_1n4 xb23_1_s2 ob17 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_1p1 xfa_1_s1 a01_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1p2 fan1 a23_1 xfa_1_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1p3 xfa_1_s2 a23_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1p4 fan1 a01_1 xfa_1_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1n1 fan1 a01_1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_1n2 fan1 a23_1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_1p1 fbn1 b01_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_1p2 fbn1 b23_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_1n1 fbn1 b01_1 xfb_1_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_1n2 xfb_1_s1 b23_1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_1n3 fbn1 b23_1 xfb_1_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_1n4 xfb_1_s2 b01_1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 2
xa01_2p1 xa01_2_s1 oa2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_2p2 a01_2 ob10 xa01_2_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_2p3 xa01_2_s2 ob10 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_2p4 a01_2 oa2 xa01_2_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_2n1 a01_2 oa2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_2n2 a01_2 ob10 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_2p1 b01_2 ob2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_2p2 b01_2 oa10 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_2n1 b01_2 ob2 xb01_2_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_2n2 xb01_2_s1 oa10 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_2n3 b01_2 oa10 xb01_2_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_2n4 xb01_2_s2 ob2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_2p1 xa23_2_s1 oa18 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_2p2 a23_2 ob26 xa23_2_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_2p3 xa23_2_s2 ob26 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_2p4 a23_2 oa18 xa23_2_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_2n1 a23_2 oa18 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_2n2 a23_2 ob26 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_2p1 b23_2 ob18 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_2p2 b23_2 oa26 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_2n1 b23_2 ob18 xb23_2_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_2n2 xb23_2_s1 oa26 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_2n3 b23_2 oa26 xb23_2_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_2n4 xb23_2_s2 ob18 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_2p1 xfa_2_s1 a01_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2p2 fan2 a23_2 xfa_2_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2p3 xfa_2_s2 a23_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2p4 fan2 a01_2 xfa_2_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2n1 fan2 a01_2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_2n2 fan2 a23_2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_2p1 fbn2 b01_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_2p2 fbn2 b23_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_2n1 fbn2 b01_2 xfb_2_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_2n2 xfb_2_s1 b23_2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_2n3 fbn2 b23_2 xfb_2_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_2n4 xfb_2_s2 b01_2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 3
xa01_3p1 xa01_3_s1 oa3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_3p2 a01_3 ob11 xa01_3_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_3p3 xa01_3_s2 ob11 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_3p4 a01_3 oa3 xa01_3_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_3n1 a01_3 oa3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_3n2 a01_3 ob11 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_3p1 b01_3 ob3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_3p2 b01_3 oa11 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_3n1 b01_3 ob3 xb01_3_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_3n2 xb01_3_s1 oa11 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_3n3 b01_3 oa11 xb01_3_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_3n4 xb01_3_s2 ob3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_3p1 xa23_3_s1 oa19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_3p2 a23_3 ob27 xa23_3_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_3p3 xa23_3_s2 ob27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_3p4 a23_3 oa19 xa23_3_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_3n1 a23_3 oa19 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_3n2 a23_3 ob27 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_3p1 b23_3 ob19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_3p2 b23_3 oa27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_3n1 b23_3 ob19 xb23_3_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_3n2 xb23_3_s1 oa27 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_3n3 b23_3 oa27 xb23_3_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_3n4 xb23_3_s2 ob19 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_3p1 xfa_3_s1 a01_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3p2 fan3 a23_3 xfa_3_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3p3 xfa_3_s2 a23_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3p4 fan3 a01_3 xfa_3_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3n1 fan3 a01_3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_3n2 fan3 a23_3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_3p1 fbn3 b01_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_3p2 fbn3 b23_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_3n1 fbn3 b01_3 xfb_3_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_3n2 xfb_3_s1 b23_3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_3n3 fbn3 b23_3 xfb_3_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_3n4 xfb_3_s2 b01_3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 4
xa01_4p1 xa01_4_s1 oa4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_4p2 a01_4 ob12 xa01_4_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_4p3 xa01_4_s2 ob12 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_4p4 a01_4 oa4 xa01_4_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_4n1 a01_4 oa4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_4n2 a01_4 ob12 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_4p1 b01_4 ob4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_4p2 b01_4 oa12 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_4n1 b01_4 ob4 xb01_4_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_4n2 xb01_4_s1 oa12 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_4n3 b01_4 oa12 xb01_4_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_4n4 xb01_4_s2 ob4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_4p1 xa23_4_s1 oa20 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_4p2 a23_4 ob28 xa23_4_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_4p3 xa23_4_s2 ob28 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_4p4 a23_4 oa20 xa23_4_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_4n1 a23_4 oa20 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_4n2 a23_4 ob28 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_4p1 b23_4 ob20 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_4p2 b23_4 oa28 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_4n1 b23_4 ob20 xb23_4_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_4n2 xb23_4_s1 oa28 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_4n3 b23_4 oa28 xb23_4_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_4n4 xb23_4_s2 ob20 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_4p1 xfa_4_s1 a01_4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_4p2 fan4 a23_4 xfa_4_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_4p3 xfa_4_s2 a23_4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_4p4 fan4 a01_4 xfa_4_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_4n1 fan4 a01_4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_4n2 fan4 a23_4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_4p1 fbn4 b01_4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_4p2 fbn4 b23_4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_4n1 fbn4 b01_4 xfb_4_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_4n2 xfb_4_s1 b23_4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_4n3 fbn4 b23_4 xfb_4_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_4n4 xfb_4_s2 b01_4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 5
xa01_5p1 xa01_5_s1 oa5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_5p2 a01_5 ob13 xa01_5_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_5p3 xa01_5_s2 ob13 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_5p4 a01_5 oa5 xa01_5_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_5n1 a01_5 oa5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_5n2 a01_5 ob13 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_5p1 b01_5 ob5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_5p2 b01_5 oa13 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_5n1 b01_5 ob5 xb01_5_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_5n2 xb01_5_s1 oa13 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_5n3 b01_5 oa13 xb01_5_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_5n4 xb01_5_s2 ob5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_5p1 xa23_5_s1 oa21 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_5p2 a23_5 ob29 xa23_5_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_5p3 xa23_5_s2 ob29 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_5p4 a23_5 oa21 xa23_5_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_5n1 a23_5 oa21 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_5n2 a23_5 ob29 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_5p1 b23_5 ob21 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_5p2 b23_5 oa29 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_5n1 b23_5 ob21 xb23_5_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_5n2 xb23_5_s1 oa29 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_5n3 b23_5 oa29 xb23_5_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_5n4 xb23_5_s2 ob21 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_5p1 xfa_5_s1 a01_5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_5p2 fan5 a23_5 xfa_5_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_5p3 xfa_5_s2 a23_5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_5p4 fan5 a01_5 xfa_5_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_5n1 fan5 a01_5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_5n2 fan5 a23_5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_5p1 fbn5 b01_5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_5p2 fbn5 b23_5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_5n1 fbn5 b01_5 xfb_5_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_5n2 xfb_5_s1 b23_5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_5n3 fbn5 b23_5 xfb_5_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_5n4 xfb_5_s2 b01_5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 6
xa01_6p1 xa01_6_s1 oa6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_6p2 a01_6 ob14 xa01_6_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_6p3 xa01_6_s2 ob14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_6p4 a01_6 oa6 xa01_6_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_6n1 a01_6 oa6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_6n2 a01_6 ob14 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_6p1 b01_6 ob6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_6p2 b01_6 oa14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_6n1 b01_6 ob6 xb01_6_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_6n2 xb01_6_s1 oa14 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_6n3 b01_6 oa14 xb01_6_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_6n4 xb01_6_s2 ob6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_6p1 xa23_6_s1 oa22 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_6p2 a23_6 ob30 xa23_6_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_6p3 xa23_6_s2 ob30 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_6p4 a23_6 oa22 xa23_6_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_6n1 a23_6 oa22 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_6n2 a23_6 ob30 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_6p1 b23_6 ob22 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_6p2 b23_6 oa30 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_6n1 b23_6 ob22 xb23_6_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_6n2 xb23_6_s1 oa30 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_6n3 b23_6 oa30 xb23_6_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_6n4 xb23_6_s2 ob22 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_6p1 xfa_6_s1 a01_6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_6p2 fan6 a23_6 xfa_6_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_6p3 xfa_6_s2 a23_6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_6p4 fan6 a01_6 xfa_6_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_6n1 fan6 a01_6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_6n2 fan6 a23_6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_6p1 fbn6 b01_6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_6p2 fbn6 b23_6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_6n1 fbn6 b01_6 xfb_6_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_6n2 xfb_6_s1 b23_6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_6n3 fbn6 b23_6 xfb_6_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_6n4 xfb_6_s2 b01_6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group 7
xa01_7p1 xa01_7_s1 oa7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_7p2 a01_7 ob15 xa01_7_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_7p3 xa01_7_s2 ob15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_7p4 a01_7 oa7 xa01_7_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01_7n1 a01_7 oa7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01_7n2 a01_7 ob15 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01_7p1 b01_7 ob7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_7p2 b01_7 oa15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01_7n1 b01_7 ob7 xb01_7_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_7n2 xb01_7_s1 oa15 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_7n3 b01_7 oa15 xb01_7_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01_7n4 xb01_7_s2 ob7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23_7p1 xa23_7_s1 oa23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_7p2 a23_7 ob31 xa23_7_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_7p3 xa23_7_s2 ob31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_7p4 a23_7 oa23 xa23_7_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23_7n1 a23_7 oa23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23_7n2 a23_7 ob31 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23_7p1 b23_7 ob23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_7p2 b23_7 oa31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23_7n1 b23_7 ob23 xb23_7_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_7n2 xb23_7_s1 oa31 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_7n3 b23_7 oa31 xb23_7_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23_7n4 xb23_7_s2 ob23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xfa_7p1 xfa_7_s1 a01_7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_7p2 fan7 a23_7 xfa_7_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_7p3 xfa_7_s2 a23_7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_7p4 fan7 a01_7 xfa_7_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_7n1 fan7 a01_7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_7n2 fan7 a23_7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_7p1 fbn7 b01_7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_7p2 fbn7 b23_7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_7n1 fbn7 b01_7 xfb_7_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_7n2 xfb_7_s1 b23_7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_7n3 fbn7 b23_7 xfb_7_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_7n4 xfb_7_s2 b01_7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 0
xi0a0p fa0 fan0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0a0n fa0 fan0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0a1p fa0 fan0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0a1n fa0 fan0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0b0p fb0 fbn0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0b0n fb0 fbn0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0b1p fb0 fbn0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0b1n fb0 fbn0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 1
xi1a0p fa1 fan0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1a0n fa1 fan0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1a1p fa1 fan1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1a1n fa1 fan1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1b0p fb1 fbn0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1b0n fb1 fbn0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1b1p fb1 fbn1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1b1n fb1 fbn1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 2
xi2a0p fa2 fan1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2a0n fa2 fan1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2a1p fa2 fan1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2a1n fa2 fan1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2b0p fb2 fbn1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2b0n fb2 fbn1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2b1p fb2 fbn1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2b1n fb2 fbn1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 3
xi3a0p fa3 fan1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3a0n fa3 fan1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3a1p fa3 fan2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3a1n fa3 fan2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3b0p fb3 fbn1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3b0n fb3 fbn1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3b1p fb3 fbn2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3b1n fb3 fbn2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 4
xi4a0p fa4 fan2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4a0n fa4 fan2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4a1p fa4 fan2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4a1n fa4 fan2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4b0p fb4 fbn2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4b0n fb4 fbn2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4b1p fb4 fbn2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4b1n fb4 fbn2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 5
xi5a0p fa5 fan2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5a0n fa5 fan2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5a1p fa5 fan3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5a1n fa5 fan3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5b0p fb5 fbn2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5b0n fb5 fbn2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5b1p fb5 fbn3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5b1n fb5 fbn3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 6
xi6a0p fa6 fan3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6a0n fa6 fan3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6a1p fa6 fan3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6a1n fa6 fan3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6b0p fb6 fbn3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6b0n fb6 fbn3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6b1p fb6 fbn3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6b1n fb6 fbn3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 7
xi7a0p fa7 fan3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7a0n fa7 fan3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7a1p fa7 fan4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7a1n fa7 fan4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7b0p fb7 fbn3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7b0n fb7 fbn3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7b1p fb7 fbn4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7b1n fb7 fbn4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 8
xi8a0p fa8 fan4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8a0n fa8 fan4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8a1p fa8 fan4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8a1n fa8 fan4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8b0p fb8 fbn4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8b0n fb8 fbn4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8b1p fb8 fbn4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8b1n fb8 fbn4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 9
xi9a0p fa9 fan4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9a0n fa9 fan4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi9a1p fa9 fan5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9a1n fa9 fan5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi9b0p fb9 fbn4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9b0n fb9 fbn4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi9b1p fb9 fbn5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9b1n fb9 fbn5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 10
xi10a0p fa10 fan5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10a0n fa10 fan5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi10a1p fa10 fan5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10a1n fa10 fan5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi10b0p fb10 fbn5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10b0n fb10 fbn5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi10b1p fb10 fbn5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10b1n fb10 fbn5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 11
xi11a0p fa11 fan5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11a0n fa11 fan5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi11a1p fa11 fan6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11a1n fa11 fan6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi11b0p fb11 fbn5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11b0n fb11 fbn5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi11b1p fb11 fbn6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11b1n fb11 fbn6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 12
xi12a0p fa12 fan6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12a0n fa12 fan6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi12a1p fa12 fan6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12a1n fa12 fan6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi12b0p fb12 fbn6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12b0n fb12 fbn6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi12b1p fb12 fbn6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12b1n fb12 fbn6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 13
xi13a0p fa13 fan6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13a0n fa13 fan6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi13a1p fa13 fan7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13a1n fa13 fan7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi13b0p fb13 fbn6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13b0n fb13 fbn6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi13b1p fb13 fbn7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13b1n fb13 fbn7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 14
xi14a0p fa14 fan7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14a0n fa14 fan7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi14a1p fa14 fan7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14a1n fa14 fan7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi14b0p fb14 fbn7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14b0n fb14 fbn7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi14b1p fb14 fbn7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14b1n fb14 fbn7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine 15
xi15a0p fa15 fan7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15a0n fa15 fan7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi15a1p fa15 fbn0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15a1n fa15 fbn0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi15b0p fb15 fbn7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15b0n fb15 fbn7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi15b1p fb15 fan0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15b1n fb15 fan0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* coarse
xc0ap ca0 oa7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0an ca0 oa7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0bp cb0 ob7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0bn cb0 ob7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1ap ca1 oa15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1an ca1 oa15 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1bp cb1 ob15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1bn cb1 ob15 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2ap ca2 oa23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2an ca2 oa23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2bp cb2 ob23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2bn cb2 ob23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire load
cwa01_0 a01_0 vgnd 2f
cwb01_0 b01_0 vgnd 2f
cwa23_0 a23_0 vgnd 2f
cwb23_0 b23_0 vgnd 2f
cwfa0 fan0 vgnd 4f
cwfb0 fbn0 vgnd 4f
cwa01_1 a01_1 vgnd 2f
cwb01_1 b01_1 vgnd 2f
cwa23_1 a23_1 vgnd 2f
cwb23_1 b23_1 vgnd 2f
cwfa1 fan1 vgnd 4f
cwfb1 fbn1 vgnd 4f
cwa01_2 a01_2 vgnd 2f
cwb01_2 b01_2 vgnd 2f
cwa23_2 a23_2 vgnd 2f
cwb23_2 b23_2 vgnd 2f
cwfa2 fan2 vgnd 4f
cwfb2 fbn2 vgnd 4f
cwa01_3 a01_3 vgnd 2f
cwb01_3 b01_3 vgnd 2f
cwa23_3 a23_3 vgnd 2f
cwb23_3 b23_3 vgnd 2f
cwfa3 fan3 vgnd 4f
cwfb3 fbn3 vgnd 4f
cwa01_4 a01_4 vgnd 2f
cwb01_4 b01_4 vgnd 2f
cwa23_4 a23_4 vgnd 2f
cwb23_4 b23_4 vgnd 2f
cwfa4 fan4 vgnd 4f
cwfb4 fbn4 vgnd 4f
cwa01_5 a01_5 vgnd 2f
cwb01_5 b01_5 vgnd 2f
cwa23_5 a23_5 vgnd 2f
cwb23_5 b23_5 vgnd 2f
cwfa5 fan5 vgnd 4f
cwfb5 fbn5 vgnd 4f
cwa01_6 a01_6 vgnd 2f
cwb01_6 b01_6 vgnd 2f
cwa23_6 a23_6 vgnd 2f
cwb23_6 b23_6 vgnd 2f
cwfa6 fan6 vgnd 4f
cwfb6 fbn6 vgnd 4f
cwa01_7 a01_7 vgnd 2f
cwb01_7 b01_7 vgnd 2f
cwa23_7 a23_7 vgnd 2f
cwb23_7 b23_7 vgnd 2f
cwfa7 fan7 vgnd 4f
cwfb7 fbn7 vgnd 4f

.ends folding
