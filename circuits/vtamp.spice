.subckt vtamp hp hn ta tb clk outa outb c6 c5 c4 c3 c2 c1 c0 vpwr vgnd

* input quad
* 0.75 um2 each keeps the hold load near 36 fF a gate pair; l=0.5 for square-law matching
xia1 da hp cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia2 da ta cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib1 db hn cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib2 db tb cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* hold charge compensation
* The tail pulls cs down at the clock edge and the input channels then draw about 3 fC each from the
* floating hold nodes (370 mV of droop across the array without this), and the overlap of cs falling
* from vpwr about 1 fC more. A device of 0.7 of the input's width with source and drain on the clock
* gives that charge back as its own channel vanishes. With 1.05 um the hold nodes' common mode 0.65 ns
* into evaluation is +7 to +10, +12 to +13 and +0.5 to +4.5 mV off at tt, slow and fast (sampler bench
* stand-ins in decks run outside signoff, held at mid-scale and at +-full scale), within 3 mV of what
* the amplifier without the cs precharge left with 0.75 um. 0.95 um left -14, -6 and -23 mV, and the four-input stage turned the
* -23 mV at fast into untrimmed offsets that tilted with T_k, past the trim range at amplifier 30.
xdp clk hp clk vgnd sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.305 as=0.305 pd=2.68 ps=2.68
xdn clk hn clk vgnd sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.305 as=0.305 pd=2.68 ps=2.68

* cascodes
* keep the input drains near 1 V while the nodes fall, so little drain swing reaches the hold nodes
xca na vpwr da vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb nb vpwr db vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* a switch, not a current source: cs stays near ground so the low taps keep their overdrive
xt cs clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-source precharge
* Left floating in track, cs rose to the highest gate minus a threshold that the hold nodes had
* reached during the track phase, so a moving input left a different cs, and a different charge
* drawn from the hold nodes at the clock edge, than a static one at the same held level. Lifted
* to vpwr in track, every input device is off until the tail pulls cs down, whatever the input did.
xpcs cs clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: cs is about 10 fF and has the whole track phase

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
* Each bit owns a large and a small element on each node. A bit at 1 connects the large one on a
* and the small one on b, a bit at 0 the other two, so the total on the two nodes never changes
* with the code. Elements are switched at the bottom plate, which a pfet holds at vpwr with its
* whole gate drive. Switches in series with the nodes lost their overdrive as the nodes fell, and
* each switch's threshold then set its bit's weight.
* Large elements are about 0.052 um times the bit weight longer than the 1 x 1 um small ones, a
* step near 1.85 ps a code at tt, and each length is set from a 128-code sweep so that the carries
* step alike. Both switches of a pair are equal, so their junctions cancel, and they widen with
* the pair's total so that every pair lags its node alike.
* An element turned off while its node is still precharging keeps that charge on its floating
* plate, so the first evaluation after a change of the top bit reads up to 7 ps off at the slow
* corner and the second 0.6 ps.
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

xla0 na ela0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=1
xwla0 ela0 k0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa0 na esa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa0 esa0 c0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlb0 nb elb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.055 mult=1
xwlb0 elb0 c0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb0 nb esb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb0 esb0 k0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xla1 na ela1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.105 mult=1
xwla1 ela1 k1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64
xsa1 na esa1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa1 esa1 c1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64
xlb1 nb elb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.105 mult=1
xwlb1 elb1 c1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64
xsb1 nb esb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb1 esb1 k1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.444 as=0.444 pd=3.64 ps=3.64

xla2 na ela2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.205 mult=1
xwla2 ela2 k2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsa2 na esa2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa2 esa2 c2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xlb2 nb elb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.205 mult=1
xwlb2 elb2 c2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsb2 nb esb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb2 esb2 k2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

xla3 na ela3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.42 mult=1
xwla3 ela3 k3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.73 l=0.15 ad=0.502 as=0.502 pd=4.04 ps=4.04
xsa3 na esa3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa3 esa3 c3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.73 l=0.15 ad=0.502 as=0.502 pd=4.04 ps=4.04
xlb3 nb elb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.42 mult=1
xwlb3 elb3 c3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.73 l=0.15 ad=0.502 as=0.502 pd=4.04 ps=4.04
xsb3 nb esb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb3 esb3 k3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.73 l=0.15 ad=0.502 as=0.502 pd=4.04 ps=4.04

xla4 na ela4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.825 mult=1
xwla4 ela4 k4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56
xsa4 na esa4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa4 esa4 c4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56
xlb4 nb elb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.825 mult=1
xwlb4 elb4 c4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56
xsb4 nb esb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb4 esb4 k4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56

xla5 na ela5 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.65 mult=1
xwla5 ela5 k5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xsa5 na esa5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa5 esa5 c5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xlb5 nb elb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.65 mult=1
xwlb5 elb5 c5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xsb5 nb esb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb5 esb5 k5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

xla6 na ela6 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.305 mult=1
xwla6 ela6 k6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsa6 na esa6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsa6 esa6 c6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xlb6 nb elb6 sky130_fd_pr__cap_mim_m3_1 w=1 l=4.305 mult=1
xwlb6 elb6 c6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xsb6 nb esb6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xwsb6 esb6 k6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78

* fixed load
* sets the node near 70 fF at tt, and with it the step of about 1.85 ps a code
xfa na vgnd sky130_fd_pr__cap_mim_m3_1 w=4 l=3.4 mult=1
xfb nb vgnd sky130_fd_pr__cap_mim_m3_1 w=4 l=3.4 mult=1

* estimated wire load
cwa na vgnd 4f
cwb nb vgnd 4f
cwqa qa vgnd 1f
cwqb qb vgnd 1f
cwoa outa vgnd 2f
cwob outb vgnd 2f
cwt cs vgnd 2f

* bottom plates, met3 and the wire to the switch
cwela0 ela0 vgnd 0.16f
cwesa0 esa0 vgnd 0.15f
cwelb0 elb0 vgnd 0.16f
cwesb0 esb0 vgnd 0.15f
cwela1 ela1 vgnd 0.16f
cwesa1 esa1 vgnd 0.15f
cwelb1 elb1 vgnd 0.16f
cwesb1 esb1 vgnd 0.15f
cwela2 ela2 vgnd 0.16f
cwesa2 esa2 vgnd 0.15f
cwelb2 elb2 vgnd 0.16f
cwesb2 esb2 vgnd 0.15f
cwela3 ela3 vgnd 0.17f
cwesa3 esa3 vgnd 0.15f
cwelb3 elb3 vgnd 0.17f
cwesb3 esb3 vgnd 0.15f
cwela4 ela4 vgnd 0.19f
cwesa4 esa4 vgnd 0.15f
cwelb4 elb4 vgnd 0.19f
cwesb4 esb4 vgnd 0.15f
cwela5 ela5 vgnd 0.23f
cwesa5 esa5 vgnd 0.15f
cwelb5 elb5 vgnd 0.23f
cwesb5 esb5 vgnd 0.15f
cwela6 ela6 vgnd 0.31f
cwesa6 esa6 vgnd 0.15f
cwelb6 elb6 vgnd 0.31f
cwesb6 esb6 vgnd 0.15f

.ends vtamp
