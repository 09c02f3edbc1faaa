.subckt vtamp hp hn ta tb clk outa outb c6 c5 c4 c3 c2 c1 c0 vpwr vgnd

* input quad
* 0.75 um2 each keeps the hold load near 36 fF a gate pair; l=0.5 for square-law matching
xia1 da hp cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia2 da ta cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib1 db hn cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib2 db tb cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* hold charge compensation
* The tail pulls cs down at the clock edge and the input channels then draw about 3 fC each from the
* floating hold nodes (370 mV of droop across the array without this). A half-size device with source
* and drain on the clock gives that charge back as its own channel vanishes.
xdp clk hp clk vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xdn clk hn clk vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08

* cascodes
* keep the input drains near 1 V while the nodes fall, so little drain swing reaches the hold nodes
xca na vpwr da vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb nb vpwr db vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* a switch, not a current source: cs stays near ground so the low taps keep their overdrive
xt cs clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xpa na clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarers
* The first inverter's threshold defines the edge, so the folding gates select between sharp edges
* instead of blending two 0.4 ns ramps. Both sides carry the same devices and the same load.
xq1an qa na vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, 1.3 fF on the node
xq1ap qa na vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ threshold near vdd/2
xq2an outa qa vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge into 5 fF of gates
xq2ap outa qa vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset edge, 2 ns to settle
xq1bn qb nb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, 1.3 fF on the node
xq1bp qb nb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ threshold near vdd/2
xq2bn outb qb vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge into 5 fF of gates
xq2bp outb qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset edge, 2 ns to settle

* trim bank
* Each bit owns a pair of elements: the larger goes to node a and the smaller to node b when the
* bit is 1, the other way round when it is 0. The total on the two nodes never changes with the
* code, so trim moves the difference of the two edges and not their mean. The elements are
* 1 x 2 um units whose partners are longer by 0.035 um times the bit weight, a step of 0.16 fF a
* code at tt. Every element is always on one node and replaces a fixed load capacitor. Each switch is
* 1.5 um per 4.95 fF of its element, so that every element lags the falling node alike.
xinv0n k0 c0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv0p k0 c0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1n k1 c1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1p k1 c1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2n k2 c2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2p k2 c2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3n k3 c3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3p k3 c3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv4n k4 c4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv4p k4 c4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv5n k5 c5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv5p k5 c5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv6n k6 c6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv6p k6 c6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl0 l0 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2.035 mult=1
xcs0 s0 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla0 na k0 l0 vpwr sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 ad=0.441 as=0.441 pd=3.62 ps=3.62
xlb0 nb c0 l0 vpwr sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 ad=0.441 as=0.441 pd=3.62 ps=3.62
xsb0 nb k0 s0 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa0 na c0 s0 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl1 l1 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2.07 mult=1
xcs1 s1 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla1 na k1 l1 vpwr sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.449 as=0.449 pd=3.68 ps=3.68
xlb1 nb c1 l1 vpwr sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.449 as=0.449 pd=3.68 ps=3.68
xsb1 nb k1 s1 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa1 na c1 s1 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl2 l2 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2.14 mult=1
xcs2 s2 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla2 na k2 l2 vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xlb2 nb c2 l2 vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb2 nb k2 s2 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa2 na c2 s2 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl3 l3 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2.28 mult=1
xcs3 s3 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla3 na k3 l3 vpwr sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xlb3 nb c3 l3 vpwr sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xsb3 nb k3 s3 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa3 na c3 s3 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl4 l4 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2.56 mult=1
xcs4 s4 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla4 na k4 l4 vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36
xlb4 nb c4 l4 vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36
xsb4 nb k4 s4 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4 na c4 s4 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl5 l5 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=3.12 mult=1
xcs5 s5 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla5 na k5 l5 vpwr sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
xlb5 nb c5 l5 vpwr sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
xsb5 nb k5 s5 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa5 na c5 s5 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcl6 l6 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=4.24 mult=1
xcs6 s6 vgnd sky130_fd_pr__cap_mim_m3_1 w=1 l=2 mult=1
xla6 na k6 l6 vpwr sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.887 as=0.887 pd=6.7 ps=6.7
xlb6 nb c6 l6 vpwr sky130_fd_pr__pfet_01v8 w=3.06 l=0.15 ad=0.887 as=0.887 pd=6.7 ps=6.7
xsb6 nb k6 s6 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa6 na c6 s6 vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire load
cwa na vgnd 4f
cwb nb vgnd 4f
cwqa qa vgnd 1f
cwqb qb vgnd 1f
cwoa outa vgnd 2f
cwob outb vgnd 2f
cwt cs vgnd 2f

.ends vtamp
