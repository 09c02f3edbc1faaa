sampler and ladder block bench

.option reltol=1e-4 klu
.param vcm=1.1 fs=0.2 tper=4n tfirst=3n tedge=50p tlogic=200p
.param kick=1 steps=1 sine=0 feed=0
.param fall0={tfirst+tper/2} tcal={tfirst+22*tper+tper/2+tlogic}
.param fin={63/128/tper} amplitude={fs*pow(10,-0.45/20)}
.param tfeed7={tfirst+7*tper+300p} tfeed8={tfirst+8*tper+300p} ttau={fall0+9*tper+300p}
.csparam period={tper} first_edge={tfirst} rail={vdd}

* sampling edge
* The n switch's gate falling through vdd/2 marks each sample, and this line alone names it.
esample sample_gate 0 xsampler.phib 0 1

* supplies and references
* The reference buffers are outside the IP, so the ladder ends are driven by ideal sources.
* The stand-in amplifiers have their own source, so sampler_power_uw stays the sampler's.
vdd vdd 0 {vdd}
vamp vamp 0 {vdd}
vrefp vrefp 0 {vcm+fs}
vrefn vrefn 0 {vcm-fs}

* clocks
* The stand-ins' tree has its own copy of the clock, which kick=0 holds low so that they
* stay in precharge.
vclk clksource 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clksource clk 50
vampclk ampclksource 0 pulse(0 {kick*vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rampclk ampclksource ampclk 50

* mode pins
* As the calibration logic does, cal and tap_sel change just after a falling edge. Calibration
* enters at a = 0, then steps from a = 14 to 15 and from 30 to 31, with five cycles on each
* measured pair (the logic's four-cycle wait and one conversion) and four on each preceding one.
vcal calsource 0 pwl(0 0 {tcal} 0 {tcal+tedge} {steps*vdd})
rcal calsource cal 50
vsel0 sel0source 0 pwl(0 0 {tcal} 0 {tcal+tedge} {steps*vdd}
+ {tcal+5*tper} {steps*vdd} {tcal+5*tper+tedge} 0)
vsel14 sel14source 0 pwl(0 0 {tcal+5*tper} 0 {tcal+5*tper+tedge} {steps*vdd}
+ {tcal+9*tper} {steps*vdd} {tcal+9*tper+tedge} 0)
vsel15 sel15source 0 pwl(0 0 {tcal+9*tper} 0 {tcal+9*tper+tedge} {steps*vdd}
+ {tcal+14*tper} {steps*vdd} {tcal+14*tper+tedge} 0)
vsel30 sel30source 0 pwl(0 0 {tcal+14*tper} 0 {tcal+14*tper+tedge} {steps*vdd}
+ {tcal+18*tper} {steps*vdd} {tcal+18*tper+tedge} 0)
vsel31 sel31source 0 pwl(0 0 {tcal+18*tper} 0 {tcal+18*tper+tedge} {steps*vdd})
rsel0 sel0source sel0 50
rsel14 sel14source sel14 50
rsel15 sel15source sel15 50
rsel30 sel30source sel30 50
rsel31 sel31source sel31 50

* input
* Mid-scale, two samples each at +fs and -fs, a full-scale step, five samples at each of the
* tap differences of a = 0, 15 and 31, and mid-scale for calibration. steps=0 leaves the pins
* at vcm for the sine. feed=1 adds a full-scale step inside the hold phases after the 8th and
* 9th edges, then mid-scale and a step of -fs 0.3 ns into the 10th track phase for the time
* constant, which is taken after the clock has run so that a bootstrapped switch is charged.
vinp schedulep 0 pwl(0 {vcm}
+ {fall0+2*tper} {vcm} {fall0+2*tper+tedge} {vcm+steps*fs}
+ {fall0+4*tper} {vcm+steps*fs} {fall0+4*tper+tedge} {vcm-steps*fs}
+ {fall0+6*tper} {vcm-steps*fs} {fall0+6*tper+tedge} {vcm+steps*fs}
+ {fall0+7*tper} {vcm+steps*fs} {fall0+7*tper+tedge} {vcm-steps*31*fs/32}
+ {fall0+12*tper} {vcm-steps*31*fs/32} {fall0+12*tper+tedge} {vcm-steps*fs/32}
+ {fall0+17*tper} {vcm-steps*fs/32} {fall0+17*tper+tedge} {vcm+steps*31*fs/32}
+ {fall0+22*tper} {vcm+steps*31*fs/32} {fall0+22*tper+tedge} {vcm})
vinn schedulen 0 pwl(0 {vcm}
+ {fall0+2*tper} {vcm} {fall0+2*tper+tedge} {vcm-steps*fs}
+ {fall0+4*tper} {vcm-steps*fs} {fall0+4*tper+tedge} {vcm+steps*fs}
+ {fall0+6*tper} {vcm+steps*fs} {fall0+6*tper+tedge} {vcm-steps*fs}
+ {fall0+7*tper} {vcm-steps*fs} {fall0+7*tper+tedge} {vcm+steps*31*fs/32}
+ {fall0+12*tper} {vcm+steps*31*fs/32} {fall0+12*tper+tedge} {vcm+steps*fs/32}
+ {fall0+17*tper} {vcm+steps*fs/32} {fall0+17*tper+tedge} {vcm-steps*31*fs/32}
+ {fall0+22*tper} {vcm-steps*31*fs/32} {fall0+22*tper+tedge} {vcm})
vsinep sinep schedulep sin(0 {sine*amplitude} {fin})
vsinen sinen schedulen sin(0 {-sine*amplitude} {fin})
vfeedp sourcep sinep pwl(0 0 {tfeed7} 0 {tfeed7+tedge} {-feed*2*fs}
+ {fall0+7*tper} {-feed*2*fs} {fall0+7*tper+tedge} 0
+ {tfeed8} 0 {tfeed8+tedge} {feed*2*fs}
+ {fall0+8*tper} {feed*2*fs} {fall0+8*tper+tedge} {feed*31*fs/32}
+ {ttau} {feed*31*fs/32} {ttau+tedge} {feed*15*fs/32})
vfeedn sourcen sinen pwl(0 0 {tfeed7} 0 {tfeed7+tedge} {feed*2*fs}
+ {fall0+7*tper} {feed*2*fs} {fall0+7*tper+tedge} 0
+ {tfeed8} 0 {tfeed8+tedge} {-feed*2*fs}
+ {fall0+8*tper} {-feed*2*fs} {fall0+8*tper+tedge} {-feed*31*fs/32}
+ {ttau} {-feed*31*fs/32} {ttau+tedge} {-feed*15*fs/32})
rinp sourcep vinp 50
rinn sourcen vinn 50

* blocks
* unselected amplifiers keep their tap_sel pins low
xsampler vinp vinn holdp holdn clk cal
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel14 sel15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel30 sel31
+ t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
+ t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63
+ vdd 0 sampler
xladder vrefp vrefn
+ t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
+ t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63
+ 0 ladder

* stand-in amplifier
* The devices of vtamp that touch the hold nodes, the taps or their common source, with one MIM
* on each node in place of the squarer and trim bank. The MIM is sized so that the node falls
* as vtamp's does at the middle code, and it follows the cap corner as the bank does.
.subckt amplifier_load hp hn ta tb clk vpwr vgnd
xia1 da hp cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia2 da ta cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib1 db hn cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib2 db tb cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdp clk hp clk vgnd sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.305 as=0.305 pd=2.68 ps=2.68
xdn clk hn clk vgnd sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.305 as=0.305 pd=2.68 ps=2.68
xca na vpwr da vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb nb vpwr db vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt cs clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa na clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna na vgnd sky130_fd_pr__cap_mim_m3_1 w=4 l=8 mult=1
xnb nb vgnd sky130_fd_pr__cap_mim_m3_1 w=4 l=8 mult=1
cwt cs vgnd 2f
xpcs cs clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends amplifier_load

* stand-in clock tree, as in vtamp_array
xck1p ck1 ampclk vamp vamp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 ampclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ck2 ck1 vamp vamp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck2n ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck3p0 ck3_0 ck2 vamp vamp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n0 ck3_0 ck2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p0 ampclk0 ck3_0 vamp vamp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n0 ampclk0 ck3_0 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p1 ck3_1 ck2 vamp vamp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n1 ck3_1 ck2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p1 ampclk1 ck3_1 vamp vamp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n1 ampclk1 ck3_1 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p2 ck3_2 ck2 vamp vamp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n2 ck3_2 ck2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p2 ampclk2 ck3_2 vamp vamp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n2 ampclk2 ck3_2 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p3 ck3_3 ck2 vamp vamp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n3 ck3_3 ck2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p3 ampclk3 ck3_3 vamp vamp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n3 ampclk3 ck3_3 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cwck0 ampclk0 0 25f
cwck1 ampclk1 0 25f
cwck2 ampclk2 0 25f
cwck3 ampclk3 0 25f

* stand-ins on the hold nodes and taps
* amplifier a takes tap 63-2a on side a and tap 2a+1 on side b; branch b of the tree drives segment b
xamp0 holdp holdn t63 t1 ampclk0 vamp 0 amplifier_load
xamp1 holdp holdn t61 t3 ampclk0 vamp 0 amplifier_load
xamp2 holdp holdn t59 t5 ampclk0 vamp 0 amplifier_load
xamp3 holdp holdn t57 t7 ampclk0 vamp 0 amplifier_load
xamp4 holdp holdn t55 t9 ampclk0 vamp 0 amplifier_load
xamp5 holdp holdn t53 t11 ampclk0 vamp 0 amplifier_load
xamp6 holdp holdn t51 t13 ampclk0 vamp 0 amplifier_load
xamp7 holdp holdn t49 t15 ampclk0 vamp 0 amplifier_load
xamp8 holdp holdn t47 t17 ampclk1 vamp 0 amplifier_load
xamp9 holdp holdn t45 t19 ampclk1 vamp 0 amplifier_load
xamp10 holdp holdn t43 t21 ampclk1 vamp 0 amplifier_load
xamp11 holdp holdn t41 t23 ampclk1 vamp 0 amplifier_load
xamp12 holdp holdn t39 t25 ampclk1 vamp 0 amplifier_load
xamp13 holdp holdn t37 t27 ampclk1 vamp 0 amplifier_load
xamp14 holdp holdn t35 t29 ampclk1 vamp 0 amplifier_load
xamp15 holdp holdn t33 t31 ampclk1 vamp 0 amplifier_load
xamp16 holdp holdn t31 t33 ampclk2 vamp 0 amplifier_load
xamp17 holdp holdn t29 t35 ampclk2 vamp 0 amplifier_load
xamp18 holdp holdn t27 t37 ampclk2 vamp 0 amplifier_load
xamp19 holdp holdn t25 t39 ampclk2 vamp 0 amplifier_load
xamp20 holdp holdn t23 t41 ampclk2 vamp 0 amplifier_load
xamp21 holdp holdn t21 t43 ampclk2 vamp 0 amplifier_load
xamp22 holdp holdn t19 t45 ampclk2 vamp 0 amplifier_load
xamp23 holdp holdn t17 t47 ampclk2 vamp 0 amplifier_load
xamp24 holdp holdn t15 t49 ampclk3 vamp 0 amplifier_load
xamp25 holdp holdn t13 t51 ampclk3 vamp 0 amplifier_load
xamp26 holdp holdn t11 t53 ampclk3 vamp 0 amplifier_load
xamp27 holdp holdn t9 t55 ampclk3 vamp 0 amplifier_load
xamp28 holdp holdn t7 t57 ampclk3 vamp 0 amplifier_load
xamp29 holdp holdn t5 t59 ampclk3 vamp 0 amplifier_load
xamp30 holdp holdn t3 t61 ampclk3 vamp 0 amplifier_load
xamp31 holdp holdn t1 t63 ampclk3 vamp 0 amplifier_load

* hold and tap wire
cwirep holdp 0 30f
cwiren holdn 0 30f
cwire1 t1 0 10f
cwire3 t3 0 10f
cwire5 t5 0 10f
cwire7 t7 0 10f
cwire9 t9 0 10f
cwire11 t11 0 10f
cwire13 t13 0 10f
cwire15 t15 0 10f
cwire17 t17 0 10f
cwire19 t19 0 10f
cwire21 t21 0 10f
cwire23 t23 0 10f
cwire25 t25 0 10f
cwire27 t27 0 10f
cwire29 t29 0 10f
cwire31 t31 0 10f
cwire33 t33 0 10f
cwire35 t35 0 10f
cwire37 t37 0 10f
cwire39 t39 0 10f
cwire41 t41 0 10f
cwire43 t43 0 10f
cwire45 t45 0 10f
cwire47 t47 0 10f
cwire49 t49 0 10f
cwire51 t51 0 10f
cwire53 t53 0 10f
cwire55 t55 0 10f
cwire57 t57 0 10f
cwire59 t59 0 10f
cwire61 t61 0 10f
cwire63 t63 0 10f

.control
* figures and the failure count live in the const plot, so that they outlast each reset
setplot const
let failed = 0
let track_tau_ps = 0
let settle_250_mv = 0
let settle_400_mv = 0
let injection_offset_mv = 0
let cal_error_mv = 0
let cal_error_first_mv = 0
let modes_mv = 0
let ladder_current_ma = 0
let tap_settle_mv = 0
let sampler_power_uw = 0
let hold_feedthrough_pct = 0
let hd3_track_dbc = 0
let hd3_hold_dbc = 0
let cm_2f_mv = 0
let half = rail/2

* conversion, pin and tied levels, and calibration at 250 MS/s
* Clock-pin instants are the rising edges' midpoints, tfirst + k*tper + tedge/2.
save v(holdp) v(holdn) v(sourcep) v(sourcen) v(vdd) i(vdd) i(vrefp) v(sample_gate) v(t1) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(t15) v(t17) v(t19) v(t21) v(t23) v(t25) v(t27) v(t29) v(t31) v(t33) v(t35) v(t37) v(t39) v(t41) v(t43) v(t45) v(t47) v(t49) v(t51) v(t53) v(t55) v(t57) v(t59) v(t61) v(t63)
tran 20p 184.5n
let hold = v(holdp) - v(holdn)
let input = v(sourcep) - v(sourcen)
let supply = -v(vdd) * i(vdd)

* full-scale step, end of the track phase
let held_250 = -10
let input_250 = -10
meas tran held_250 find hold at=31.025n
meas tran input_250 find input at=31.025n
if held_250 < -9 | input_250 < -9
  let failed = failed + 1
end
let settle_250_mv = abs(held_250 - input_250) * 1000

* ladder current before the clock starts
let reference_current = 1
meas tran reference_current avg i(vrefp) from=0.1n to=0.4n
if reference_current > 0
  let failed = failed + 1
end
let ladder_current_ma = -reference_current * 1000

* sampler supply over five conversions
let supply_power = -1
meas tran supply_power avg supply from=11.025n to=31.025n
if supply_power < 0
  let failed = failed + 1
end
let sampler_power_uw = supply_power * 1e6

* taps at each sample instant against their value before the first kick
let tap_settle_mv = 0
foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 35 37 39 41 43 45 47 49 51 53 55 57 59 61 63
  let tap_dc = -10
  meas tran tap_dc find v(t$k) at=0.4n
  if tap_dc < -9
    let failed = failed + 1
  end
  foreach instant 11.025n 15.025n 19.025n 23.025n 27.025n 31.025n
    let tap_now = -10
    meas tran tap_now find v(t$k) at=$instant
    if tap_now < -9
      let failed = failed + 1
    end
    let residual = abs(tap_now - tap_dc) * 1000
    if residual > tap_settle_mv
      let tap_settle_mv = residual
    end
  end
end

* calibration: held difference against the selected taps at the end of the first track phase
* after each change and of the first conversion after the logic's four-cycle wait
let taps_0 = v(t1) - v(t63)
let taps_15 = v(t31) - v(t33)
let taps_31 = v(t63) - v(t1)
let entry = first_edge + 23*period + 25p
foreach a 0 15 31
  let error = hold - taps_$a
  let error_first = -10
  let error_after = -10
  let instant = entry
  meas tran error_first find error at=instant
  let instant = entry + 4*period
  meas tran error_after find error at=instant
  if error_first < -9 | error_after < -9
    let failed = failed + 1
  end
  let cal_error_first_mv = max(cal_error_first_mv, abs(error_first) * 1000)
  let cal_error_mv = max(cal_error_mv, abs(error_after) * 1000)
  let entry = entry + 9*period
end

* sampling edges and held values
* Crossings are found as the first sample past a level inside a window and interpolated,
* since meas would print every intermediate value.
let index = vector(length(time))
let gate = v(sample_gate)
compose cycles values 12 17 22 27 36 45
let count = length(cycles)
let early = vector(count)
let late = vector(count)
let k = 0
while k lt count
  let rise = first_edge + cycles[k]*period
  let window = (time ge rise) & (time le rise + 500p)
  let j = vecmin(index + 1e9*(1 - (window & (gate le half))))
  if j lt 1e8
    if gate[j-1] gt half
      let edge = time[j-1] + (gate[j-1] - half)*(time[j] - time[j-1])/(gate[j-1] - gate[j])
      let instant = edge + 20p
      let j = vecmin(index + 1e9*(time lt instant))
      let early[k] = hold[j-1] + (hold[j] - hold[j-1])*(instant - time[j-1])/(time[j] - time[j-1])
      let instant = edge + 650p
      let j = vecmin(index + 1e9*(time lt instant))
      let late[k] = hold[j-1] + (hold[j] - hold[j-1])*(instant - time[j-1])/(time[j] - time[j-1])
    else
      let failed = failed + 1
    end
  else
    let failed = failed + 1
  end
  let k = k + 1
end

* pin against tied readings of the same level, 20 ps and 0.65 ns after the sampling edge
let k = 0
while k lt 3
  let modes_mv = max(modes_mv, abs(early[k] - early[k+3]) * 1000)
  let modes_mv = max(modes_mv, abs(late[k] - late[k+3]) * 1000)
  let k = k + 1
end

* full-scale step at 400 MS/s
alterparam tper=2.5n
reset
save v(holdp) v(holdn) v(sourcep) v(sourcen)
tran 20p 20.8n
let hold = v(holdp) - v(holdn)
let input = v(sourcep) - v(sourcen)
let held_400 = -10
let input_400 = -10
meas tran held_400 find hold at=20.525n
meas tran input_400 find input at=20.525n
if held_400 < -9 | input_400 < -9
  let failed = failed + 1
end
let settle_400_mv = abs(held_400 - input_400) * 1000

* injection, hold feedthrough and track time constant, with the stand-ins in precharge so that
* they draw nothing
alterparam tper=4n
alterparam kick=0
alterparam feed=1
reset
save v(holdp) v(holdn) v(sourcep) v(sourcen) v(vinp) v(vinn)
tran 20p 43n
let hold = v(holdp) - v(holdn)
let input = v(sourcep) - v(sourcen)
let pins = v(vinp) - v(vinn)
let injection_offset_mv = 0
foreach instant 11.525n 19.525n 27.525n
  let held_now = -10
  let input_now = -10
  meas tran held_now find hold at=$instant
  meas tran input_now find input at=$instant
  if held_now < -9 | input_now < -9
    let failed = failed + 1
  end
  let error = abs(held_now - input_now) * 1000
  if error > injection_offset_mv
    let injection_offset_mv = error
  end
end

* a full-scale pin step 0.3 ns into the hold phases after the 8th and 9th edges, one in each
* direction
let cycle = 7
while cycle lt 9
  let start = first_edge + cycle*period
  let held_before = -10
  let held_after = -10
  let pins_before = -10
  let pins_after = -10
  let instant = start + 250p
  meas tran held_before find hold at=instant
  meas tran pins_before find pins at=instant
  let instant = start + 1.9n
  meas tran held_after find hold at=instant
  meas tran pins_after find pins at=instant
  if held_before < -9 | held_after < -9 | pins_before < -9 | pins_after < -9
    let failed = failed + 1
  end
  let feedthrough = 100 * (held_after - held_before)/(pins_after - pins_before)
  let hold_feedthrough_pct = max(hold_feedthrough_pct, abs(feedthrough))
  let cycle = cycle + 1
end

* track time constant from the tail of the step
let tail_start = -1
let tail_end = -1
let tail_from = first_edge + 9.5*period + 300p
let tail_to = first_edge + 10*period
meas tran tail_start when hold=-0.16 fall=1 from=tail_from to=tail_to
meas tran tail_end when hold=-0.196 fall=1 from=tail_from to=tail_to
if tail_start < 0 | tail_end < 0
  let failed = failed + 1
end
let track_tau_ps = (tail_end - tail_start) / ln(10) * 1e12

* coherent sine, 128 samples at bin 63 after three warm-up cycles
* A 50 ps ceiling keeps this run short. At tt it reads within 0.02 dB of a 10 ps ceiling.
alterparam kick=1
alterparam feed=0
alterparam steps=0
alterparam sine=1
reset
save v(holdp) v(holdn) v(sample_gate)
tran 50p 524.5n
let hold = v(holdp) - v(holdn)
let common = (v(holdp) + v(holdn))/2
let index = vector(length(time))
let gate = v(sample_gate)
let count = 128
let early = vector(count)
let late = vector(count)
let late_common = vector(count)
let k = 0
while k lt count
  let rise = first_edge + (k + 3)*period
  let window = (time ge rise) & (time le rise + 500p)
  let j = vecmin(index + 1e9*(1 - (window & (gate le half))))
  if j lt 1e8
    if gate[j-1] gt half
      let edge = time[j-1] + (gate[j-1] - half)*(time[j] - time[j-1])/(gate[j-1] - gate[j])
      let instant = edge + 20p
      let j = vecmin(index + 1e9*(time lt instant))
      let early[k] = hold[j-1] + (hold[j] - hold[j-1])*(instant - time[j-1])/(time[j] - time[j-1])
      let instant = edge + 650p
      let j = vecmin(index + 1e9*(time lt instant))
      let late[k] = hold[j-1] + (hold[j] - hold[j-1])*(instant - time[j-1])/(time[j] - time[j-1])
      let late_common[k] = common[j-1] + (common[j] - common[j-1])*(instant - time[j-1])/(time[j] - time[j-1])
    else
      let failed = failed + 1
    end
  else
    let failed = failed + 1
  end
  let k = k + 1
end

* amplitudes of bins 63 (fundamental), 61 (third harmonic) and 2 (twice the input)
let phase = 2*pi*vector(count)/count
let fundamental = 2*sqrt(mean(early*cos(63*phase))^2 + mean(early*sin(63*phase))^2)
let third = 2*sqrt(mean(early*cos(61*phase))^2 + mean(early*sin(61*phase))^2)
let hd3_track_dbc = 20*log10(third/fundamental)
let fundamental = 2*sqrt(mean(late*cos(63*phase))^2 + mean(late*sin(63*phase))^2)
let third = 2*sqrt(mean(late*cos(61*phase))^2 + mean(late*sin(61*phase))^2)
let hd3_hold_dbc = 20*log10(third/fundamental)
let cm_2f_mv = 2000*sqrt(mean(late_common*cos(2*phase))^2 + mean(late_common*sin(2*phase))^2)

if failed = 0
  echo "track_tau_ps = $&track_tau_ps"
  echo "settle_250_mv = $&settle_250_mv"
  echo "settle_400_mv = $&settle_400_mv"
  echo "injection_offset_mv = $&injection_offset_mv"
  echo "cal_error_mv = $&cal_error_mv"
  echo "cal_error_first_mv = $&cal_error_first_mv"
  echo "modes_mv = $&modes_mv"
  echo "ladder_current_ma = $&ladder_current_ma"
  echo "tap_settle_mv = $&tap_settle_mv"
  echo "sampler_power_uw = $&sampler_power_uw"
  echo "hold_feedthrough_pct = $&hold_feedthrough_pct"
  echo "hd3_track_dbc = $&hd3_track_dbc"
  echo "hd3_hold_dbc = $&hd3_hold_dbc"
  echo "cm_2f_mv = $&cm_2f_mv"
else
  echo "sampler_block: $&failed measures found nothing"
end
.endc
.end
