.subckt sampler vinp vinn holdp holdn clk cal
+ tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15
+ tap_sel16 tap_sel17 tap_sel18 tap_sel19 tap_sel20 tap_sel21 tap_sel22 tap_sel23 tap_sel24 tap_sel25 tap_sel26 tap_sel27 tap_sel28 tap_sel29 tap_sel30 tap_sel31
+ t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
+ t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63
+ vpwr vgnd

* sampling phases
* phib takes three stages and phi two. phi rises 4, 6 and 3 ps (tt, slow, fast) before phib
* falls through vdd/2. Of first stages of 6, 8, 9 and 10 um, 8 um gave the smallest injection offset
* at tt and fast and 9 um at slow (sampler bench, stand-ins with 0.95 um compensation devices); 6 um,
* with phi 10 ps late, left 7.5 to 12 mV.
xa1n clka clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sets how far phi runs ahead of phib
xa1p clka clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the n width for equal edges
xa2n phi clka vgnd vgnd sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ drives both main p gates (2 x 52 um x 0.35 um, about 0.35 pF) in about 30 ps
xa2p phi clka vpwr vpwr sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ twice the n width for equal edges
xb1n clkb clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps the clk pin near 25 fF
xb1p clkb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the n width
xb2n clkc clkb vgnd vgnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout near 3
xb2p clkc clkb vpwr vpwr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the n width
xb3n phib clkc vgnd vgnd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ drives both main n gates (44 um)
xb3p phib clkc vpwr vpwr sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ twice the n width

* dummy phases
* Each dummy switches one stage after the opposite main phase, so it takes its charge
* from the hold node only after the main switch has opened.
xd1n phid phib vgnd vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 11 um dummy n gates
xd1p phid phib vpwr vpwr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the n width
xd2n phibd phi vgnd vgnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 26 um x 0.35 um dummy p gates
xd2p phibd phi vpwr vpwr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the n width

* mode
xm1n calb cal vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static, switches within a hold phase
xm1p calb cal vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the n width
xm2n calh calb vgnd vgnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ iso and cal gates, about 0.5 pF
xm2p calh calb vpwr vpwr sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the n width

* Every switch sits in its own well tied to its driven node (n devices in p-wells over
* deep n-well), because with body effect neither device conducts near 1.0 V at the slow
* corner. The dummies share the main switch's wells.
* The p devices of the isolation and sampling gates are low-threshold (pfet_01v8_lvt, whose
* shortest length is 0.35 um). From 0.9 to 1.3 V at the slow corner a regular p passes 0.04 to
* 1.36 mS per 10 um and the n above 1.0 V almost nothing, so the gates' resistance nearly
* quadrupled near 1.0 V and the held difference 20 ps after the edge carried -34 dBc of third
* harmonic at 123 MHz; the low-threshold p passes 0.66 to 1.69 mS per 10 um over the same range.

* vinp side
xisopn calp calb vinp vinp sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=18 ad=14.5 as=16.11 pd=105.22 ps=116.91 $ static, wide to keep the track time constant near 0.1 ns
xisopp calp calh vinp vinp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=18 ad=14.5 as=16.11 pd=105.22 ps=116.91 $ static, same width as n; low threshold for the upper inputs at the slow corner
xswpn holdp phib calp calp sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=23.16 ps=34.74 $ sets the track time constant against injection
xswpp holdp phi calp calp sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=8 ad=7.54 as=9.43 pd=54.32 ps=67.9 $ carries 1.1 to 1.3 V at the slow corner: track time constant 0.15 ns there (.ci/run of b1d1582), against 0.37 ns with the regular 26 um p
xdumpn holdp phid holdp calp sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=1.59 as=3.19 pd=11.58 ps=23.16 $ half of the main n
xdumpp holdp phibd holdp calp sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=4 ad=3.77 as=5.66 pd=27.16 ps=40.74 $ half of the main p
xcalpn calp calh muxp calp sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ static, sized for one-phase tap settling
xcalpp calp calb muxp calp sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.74 ps=44.99 $ wider p for the upper taps

* vinn side
xisonn caln calb vinn vinn sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=18 ad=14.5 as=16.11 pd=105.22 ps=116.91
xisonp caln calh vinn vinn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=18 ad=14.5 as=16.11 pd=105.22 ps=116.91
xswnn holdn phib caln caln sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=23.16 ps=34.74
xswnp holdn phi caln caln sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=8 ad=7.54 as=9.43 pd=54.32 ps=67.9
xdumnn holdn phid holdn caln sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=1.59 as=3.19 pd=11.58 ps=23.16
xdumnp holdn phibd holdn caln sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=4 ad=3.77 as=5.66 pd=27.16 ps=40.74
xcalnn caln calh muxn caln sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xcalnp caln calb muxn caln sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.74 ps=44.99

* tap mux
xsel0n selb0 tap_sel0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, loads tap_sel lightly
xsel0p selb0 tap_sel0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width
xmuxp0n muxp tap_sel0 t1 t1 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ passes the taps below 1.1 V
xmuxp0p muxp selb0 t1 t1 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wider p for the taps from 1.1 V up
xmuxn0n muxn tap_sel0 t63 t63 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn0p muxn selb0 t63 t63 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel1n selb1 tap_sel1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1p selb1 tap_sel1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp1n muxp tap_sel1 t3 t3 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp1p muxp selb1 t3 t3 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn1n muxn tap_sel1 t61 t61 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn1p muxn selb1 t61 t61 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel2n selb2 tap_sel2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2p selb2 tap_sel2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp2n muxp tap_sel2 t5 t5 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp2p muxp selb2 t5 t5 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn2n muxn tap_sel2 t59 t59 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn2p muxn selb2 t59 t59 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel3n selb3 tap_sel3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3p selb3 tap_sel3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp3n muxp tap_sel3 t7 t7 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp3p muxp selb3 t7 t7 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn3n muxn tap_sel3 t57 t57 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn3p muxn selb3 t57 t57 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel4n selb4 tap_sel4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4p selb4 tap_sel4 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp4n muxp tap_sel4 t9 t9 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp4p muxp selb4 t9 t9 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn4n muxn tap_sel4 t55 t55 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn4p muxn selb4 t55 t55 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel5n selb5 tap_sel5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5p selb5 tap_sel5 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp5n muxp tap_sel5 t11 t11 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp5p muxp selb5 t11 t11 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn5n muxn tap_sel5 t53 t53 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn5p muxn selb5 t53 t53 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel6n selb6 tap_sel6 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6p selb6 tap_sel6 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp6n muxp tap_sel6 t13 t13 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp6p muxp selb6 t13 t13 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn6n muxn tap_sel6 t51 t51 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn6p muxn selb6 t51 t51 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel7n selb7 tap_sel7 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel7p selb7 tap_sel7 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp7n muxp tap_sel7 t15 t15 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp7p muxp selb7 t15 t15 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn7n muxn tap_sel7 t49 t49 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn7p muxn selb7 t49 t49 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel8n selb8 tap_sel8 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel8p selb8 tap_sel8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp8n muxp tap_sel8 t17 t17 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp8p muxp selb8 t17 t17 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn8n muxn tap_sel8 t47 t47 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn8p muxn selb8 t47 t47 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel9n selb9 tap_sel9 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel9p selb9 tap_sel9 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp9n muxp tap_sel9 t19 t19 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp9p muxp selb9 t19 t19 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn9n muxn tap_sel9 t45 t45 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn9p muxn selb9 t45 t45 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel10n selb10 tap_sel10 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel10p selb10 tap_sel10 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp10n muxp tap_sel10 t21 t21 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp10p muxp selb10 t21 t21 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn10n muxn tap_sel10 t43 t43 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn10p muxn selb10 t43 t43 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel11n selb11 tap_sel11 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel11p selb11 tap_sel11 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp11n muxp tap_sel11 t23 t23 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp11p muxp selb11 t23 t23 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn11n muxn tap_sel11 t41 t41 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn11p muxn selb11 t41 t41 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel12n selb12 tap_sel12 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel12p selb12 tap_sel12 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp12n muxp tap_sel12 t25 t25 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp12p muxp selb12 t25 t25 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn12n muxn tap_sel12 t39 t39 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn12p muxn selb12 t39 t39 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel13n selb13 tap_sel13 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel13p selb13 tap_sel13 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp13n muxp tap_sel13 t27 t27 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp13p muxp selb13 t27 t27 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn13n muxn tap_sel13 t37 t37 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn13p muxn selb13 t37 t37 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel14n selb14 tap_sel14 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel14p selb14 tap_sel14 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp14n muxp tap_sel14 t29 t29 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp14p muxp selb14 t29 t29 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn14n muxn tap_sel14 t35 t35 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn14p muxn selb14 t35 t35 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel15n selb15 tap_sel15 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel15p selb15 tap_sel15 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp15n muxp tap_sel15 t31 t31 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp15p muxp selb15 t31 t31 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn15n muxn tap_sel15 t33 t33 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn15p muxn selb15 t33 t33 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel16n selb16 tap_sel16 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel16p selb16 tap_sel16 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp16n muxp tap_sel16 t33 t33 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp16p muxp selb16 t33 t33 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn16n muxn tap_sel16 t31 t31 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn16p muxn selb16 t31 t31 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel17n selb17 tap_sel17 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel17p selb17 tap_sel17 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp17n muxp tap_sel17 t35 t35 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp17p muxp selb17 t35 t35 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn17n muxn tap_sel17 t29 t29 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn17p muxn selb17 t29 t29 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel18n selb18 tap_sel18 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel18p selb18 tap_sel18 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp18n muxp tap_sel18 t37 t37 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp18p muxp selb18 t37 t37 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn18n muxn tap_sel18 t27 t27 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn18p muxn selb18 t27 t27 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel19n selb19 tap_sel19 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel19p selb19 tap_sel19 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp19n muxp tap_sel19 t39 t39 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp19p muxp selb19 t39 t39 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn19n muxn tap_sel19 t25 t25 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn19p muxn selb19 t25 t25 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel20n selb20 tap_sel20 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel20p selb20 tap_sel20 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp20n muxp tap_sel20 t41 t41 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp20p muxp selb20 t41 t41 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn20n muxn tap_sel20 t23 t23 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn20p muxn selb20 t23 t23 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel21n selb21 tap_sel21 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel21p selb21 tap_sel21 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp21n muxp tap_sel21 t43 t43 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp21p muxp selb21 t43 t43 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn21n muxn tap_sel21 t21 t21 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn21p muxn selb21 t21 t21 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel22n selb22 tap_sel22 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel22p selb22 tap_sel22 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp22n muxp tap_sel22 t45 t45 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp22p muxp selb22 t45 t45 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn22n muxn tap_sel22 t19 t19 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn22p muxn selb22 t19 t19 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel23n selb23 tap_sel23 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel23p selb23 tap_sel23 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp23n muxp tap_sel23 t47 t47 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp23p muxp selb23 t47 t47 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn23n muxn tap_sel23 t17 t17 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn23p muxn selb23 t17 t17 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel24n selb24 tap_sel24 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel24p selb24 tap_sel24 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp24n muxp tap_sel24 t49 t49 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp24p muxp selb24 t49 t49 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn24n muxn tap_sel24 t15 t15 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn24p muxn selb24 t15 t15 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel25n selb25 tap_sel25 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel25p selb25 tap_sel25 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp25n muxp tap_sel25 t51 t51 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp25p muxp selb25 t51 t51 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn25n muxn tap_sel25 t13 t13 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn25p muxn selb25 t13 t13 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel26n selb26 tap_sel26 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel26p selb26 tap_sel26 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp26n muxp tap_sel26 t53 t53 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp26p muxp selb26 t53 t53 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn26n muxn tap_sel26 t11 t11 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn26p muxn selb26 t11 t11 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel27n selb27 tap_sel27 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel27p selb27 tap_sel27 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp27n muxp tap_sel27 t55 t55 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp27p muxp selb27 t55 t55 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn27n muxn tap_sel27 t9 t9 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn27p muxn selb27 t9 t9 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel28n selb28 tap_sel28 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel28p selb28 tap_sel28 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp28n muxp tap_sel28 t57 t57 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp28p muxp selb28 t57 t57 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn28n muxn tap_sel28 t7 t7 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn28p muxn selb28 t7 t7 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel29n selb29 tap_sel29 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel29p selb29 tap_sel29 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp29n muxp tap_sel29 t59 t59 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp29p muxp selb29 t59 t59 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn29n muxn tap_sel29 t5 t5 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn29p muxn selb29 t5 t5 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel30n selb30 tap_sel30 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel30p selb30 tap_sel30 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp30n muxp tap_sel30 t61 t61 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp30p muxp selb30 t61 t61 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn30n muxn tap_sel30 t3 t3 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn30p muxn selb30 t3 t3 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsel31n selb31 tap_sel31 vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel31p selb31 tap_sel31 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuxp31n muxp tap_sel31 t63 t63 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxp31p muxp selb31 t63 t63 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmuxn31n muxn tap_sel31 t1 t1 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmuxn31p muxn selb31 t1 t1 sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* estimated wire and well load
* A p-well over deep n-well is taken as 1 fF per um of n width to vpwr, an n-well as
* 0.3 fF per um of p width to vgnd.
cwirephi phi vgnd 10f
cwirephib phib vgnd 10f
cwirephid phid vgnd 10f
cwirephibd phibd vgnd 10f
cwirecalp calp vgnd 5f
cwiremuxp muxp vgnd 25f
cwireholdp holdp vgnd 5f
cpwellvinp vinp vpwr 100f
cnwellvinp vinp vgnd 30f
cpwellcalp calp vpwr 57f
cnwellcalp calp vgnd 33f
cwirecaln caln vgnd 5f
cwiremuxn muxn vgnd 25f
cwireholdn holdn vgnd 5f
cpwellvinn vinn vpwr 100f
cnwellvinn vinn vgnd 30f
cpwellcaln caln vpwr 57f
cnwellcaln caln vgnd 33f
cpwellt1 t1 vpwr 32f
cnwellt1 t1 vgnd 14.4f
cpwellt3 t3 vpwr 32f
cnwellt3 t3 vgnd 14.4f
cpwellt5 t5 vpwr 32f
cnwellt5 t5 vgnd 14.4f
cpwellt7 t7 vpwr 32f
cnwellt7 t7 vgnd 14.4f
cpwellt9 t9 vpwr 32f
cnwellt9 t9 vgnd 14.4f
cpwellt11 t11 vpwr 32f
cnwellt11 t11 vgnd 14.4f
cpwellt13 t13 vpwr 32f
cnwellt13 t13 vgnd 14.4f
cpwellt15 t15 vpwr 32f
cnwellt15 t15 vgnd 14.4f
cpwellt17 t17 vpwr 32f
cnwellt17 t17 vgnd 14.4f
cpwellt19 t19 vpwr 32f
cnwellt19 t19 vgnd 14.4f
cpwellt21 t21 vpwr 32f
cnwellt21 t21 vgnd 14.4f
cpwellt23 t23 vpwr 32f
cnwellt23 t23 vgnd 14.4f
cpwellt25 t25 vpwr 32f
cnwellt25 t25 vgnd 14.4f
cpwellt27 t27 vpwr 32f
cnwellt27 t27 vgnd 14.4f
cpwellt29 t29 vpwr 32f
cnwellt29 t29 vgnd 14.4f
cpwellt31 t31 vpwr 32f
cnwellt31 t31 vgnd 14.4f
cpwellt33 t33 vpwr 32f
cnwellt33 t33 vgnd 14.4f
cpwellt35 t35 vpwr 32f
cnwellt35 t35 vgnd 14.4f
cpwellt37 t37 vpwr 32f
cnwellt37 t37 vgnd 14.4f
cpwellt39 t39 vpwr 32f
cnwellt39 t39 vgnd 14.4f
cpwellt41 t41 vpwr 32f
cnwellt41 t41 vgnd 14.4f
cpwellt43 t43 vpwr 32f
cnwellt43 t43 vgnd 14.4f
cpwellt45 t45 vpwr 32f
cnwellt45 t45 vgnd 14.4f
cpwellt47 t47 vpwr 32f
cnwellt47 t47 vgnd 14.4f
cpwellt49 t49 vpwr 32f
cnwellt49 t49 vgnd 14.4f
cpwellt51 t51 vpwr 32f
cnwellt51 t51 vgnd 14.4f
cpwellt53 t53 vpwr 32f
cnwellt53 t53 vgnd 14.4f
cpwellt55 t55 vpwr 32f
cnwellt55 t55 vgnd 14.4f
cpwellt57 t57 vpwr 32f
cnwellt57 t57 vgnd 14.4f
cpwellt59 t59 vpwr 32f
cnwellt59 t59 vgnd 14.4f
cpwellt61 t61 vpwr 32f
cnwellt61 t61 vgnd 14.4f
cpwellt63 t63 vpwr 32f
cnwellt63 t63 vgnd 14.4f

.ends sampler
