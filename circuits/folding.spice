.subckt fold_gates a0 b0 a1 b1 a2 b2 a3 b3 fa fb vpwr vgnd

* Each series stack is built twice with its inputs in both orders, so the gate's delay does
* not depend on which input arrives last.

* first level
* a01 and a23 pass the late falling edge of their pair as a rising edge, b01 and b23 the early one
xa01p1 xa01_s1 a0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01p2 a01 b1 xa01_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01p3 xa01_s2 b1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01p4 a01 a0 xa01_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa01n1 a01 a0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa01n2 a01 b1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb01p1 b01 b0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01p2 b01 a1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb01n1 b01 b0 xb01_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01n2 xb01_s1 a1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01n3 b01 a1 xb01_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb01n4 xb01_s2 b0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xa23p1 xa23_s1 a2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23p2 a23 b3 xa23_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23p3 xa23_s2 b3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23p4 a23 a2 xa23_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa23n1 a23 a2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa23n2 a23 b3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb23p1 b23 b2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23p2 b23 a3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb23n1 b23 b2 xb23_s1 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23n2 xb23_s1 a3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23n3 b23 a3 xb23_s2 vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xb23n4 xb23_s2 b2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* second level
* fa falls with the early one of a01 and a23, fb with the late one of b01 and b23
xfap1 xfa_s1 a01 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfap2 fa a23 xfa_s1 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfap3 xfa_s2 a23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfap4 fa a01 xfa_s2 vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfan1 fa a01 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfan2 fa a23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1 fb b01 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfbp2 fb b23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfbn1 fb b01 xfb_s1 vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn2 xfb_s1 b23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn3 fb b23 xfb_s2 vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn4 xfb_s2 b01 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwa01 a01 vgnd 2f
cwb01 b01 vgnd 2f
cwa23 a23 vgnd 2f
cwb23 b23 vgnd 2f
cwfa fa vgnd 4f
cwfb fb vgnd 4f

.ends fold_gates

.subckt interp a0 a1 b0 b1 fa fb vpwr vgnd

* gate-weighted halves
* each output is driven by two equal inverters, so its edge falls halfway between its inputs' edges
xa0p fa a0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0n fa a0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa1p fa a1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n fa a1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0p fb b0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n fb b0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p fb b1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n fb b1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends interp

.subckt folding oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 oa8 oa9 oa10 oa11 oa12 oa13 oa14 oa15 oa16 oa17 oa18 oa19 oa20 oa21 oa22 oa23 oa24 oa25 oa26 oa27 oa28 oa29 oa30 oa31 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19 ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 ca0 ca1 ca2 cb0 cb1 cb2 vpwr vgnd

* groups
* group g folds amplifiers g, g+8, g+16 and g+24
xg0 oa0 ob0 oa8 ob8 oa16 ob16 oa24 ob24 fan0 fbn0 vpwr vgnd fold_gates
xg1 oa1 ob1 oa9 ob9 oa17 ob17 oa25 ob25 fan1 fbn1 vpwr vgnd fold_gates
xg2 oa2 ob2 oa10 ob10 oa18 ob18 oa26 ob26 fan2 fbn2 vpwr vgnd fold_gates
xg3 oa3 ob3 oa11 ob11 oa19 ob19 oa27 ob27 fan3 fbn3 vpwr vgnd fold_gates
xg4 oa4 ob4 oa12 ob12 oa20 ob20 oa28 ob28 fan4 fbn4 vpwr vgnd fold_gates
xg5 oa5 ob5 oa13 ob13 oa21 ob21 oa29 ob29 fan5 fbn5 vpwr vgnd fold_gates
xg6 oa6 ob6 oa14 ob14 oa22 ob22 oa30 ob30 fan6 fbn6 vpwr vgnd fold_gates
xg7 oa7 ob7 oa15 ob15 oa23 ob23 oa31 ob31 fan7 fbn7 vpwr vgnd fold_gates

* fine pairs
* even bits take one folded pair, odd bits interpolate two; bit 15 takes group 0 with a and b exchanged
xi0 fan0 fan0 fbn0 fbn0 fa0 fb0 vpwr vgnd interp
xi1 fan0 fan1 fbn0 fbn1 fa1 fb1 vpwr vgnd interp
xi2 fan1 fan1 fbn1 fbn1 fa2 fb2 vpwr vgnd interp
xi3 fan1 fan2 fbn1 fbn2 fa3 fb3 vpwr vgnd interp
xi4 fan2 fan2 fbn2 fbn2 fa4 fb4 vpwr vgnd interp
xi5 fan2 fan3 fbn2 fbn3 fa5 fb5 vpwr vgnd interp
xi6 fan3 fan3 fbn3 fbn3 fa6 fb6 vpwr vgnd interp
xi7 fan3 fan4 fbn3 fbn4 fa7 fb7 vpwr vgnd interp
xi8 fan4 fan4 fbn4 fbn4 fa8 fb8 vpwr vgnd interp
xi9 fan4 fan5 fbn4 fbn5 fa9 fb9 vpwr vgnd interp
xi10 fan5 fan5 fbn5 fbn5 fa10 fb10 vpwr vgnd interp
xi11 fan5 fan6 fbn5 fbn6 fa11 fb11 vpwr vgnd interp
xi12 fan6 fan6 fbn6 fbn6 fa12 fb12 vpwr vgnd interp
xi13 fan6 fan7 fbn6 fbn7 fa13 fb13 vpwr vgnd interp
xi14 fan7 fan7 fbn7 fbn7 fa14 fb14 vpwr vgnd interp
xi15 fan7 fbn0 fbn7 fan0 fa15 fb15 vpwr vgnd interp

* coarse buffers at T15, T31 and T47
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

* dummy coarse load
* Amplifiers 7, 15 and 23 drive the coarse buffers and all sit in group 7, so amplifier 31 gets the
* same load to keep one common delay across the group. Its outputs see what an arbiter input would.
xc3ap ca3 oa31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3an ca3 oa31 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3bp cb3 ob31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3bn cb3 ob31 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cdummya ca3 vgnd 3f
cdummyb cb3 vgnd 3f

.ends folding
