sampler and ladder block bench

.option reltol=1e-4
.param vcm=1.1 fs=0.2 tper=4n tfirst=3n tedge=50p tlogic=200p tload=150p kick=1
.param fall0={tfirst+tper/2} rise8={tfirst+8*tper}

* supplies and references
* The reference buffers are outside the IP, so the ladder ends are driven by ideal sources.
vdd vdd 0 {vdd}
vrefp vrefp 0 {vcm+fs}
vrefn vrefn 0 {vcm-fs}

* clock and mode pins
* Calibration enters at a = 0 and then steps from a = 14 to 15 and from 30 to 31, as the
* calibration logic does, with two cycles on each preceding tap pair.
vclk clksource 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clksource clk 50
vcal calsource 0 pwl(0 0 {rise8+tlogic} 0 {rise8+tlogic+tedge} {vdd})
rcal calsource cal 50
vsel0 sel0source 0 pwl(0 0 {rise8+tlogic} 0 {rise8+tlogic+tedge} {vdd}
+ {rise8+tper+tlogic} {vdd} {rise8+tper+tlogic+tedge} 0)
vsel14 sel14source 0 pwl(0 0 {rise8+tper+tlogic} 0 {rise8+tper+tlogic+tedge} {vdd}
+ {rise8+3*tper+tlogic} {vdd} {rise8+3*tper+tlogic+tedge} 0)
vsel15 sel15source 0 pwl(0 0 {rise8+3*tper+tlogic} 0 {rise8+3*tper+tlogic+tedge} {vdd}
+ {rise8+4*tper+tlogic} {vdd} {rise8+4*tper+tlogic+tedge} 0)
vsel30 sel30source 0 pwl(0 0 {rise8+4*tper+tlogic} 0 {rise8+4*tper+tlogic+tedge} {vdd}
+ {rise8+6*tper+tlogic} {vdd} {rise8+6*tper+tlogic+tedge} 0)
vsel31 sel31source 0 pwl(0 0 {rise8+6*tper+tlogic} 0 {rise8+6*tper+tlogic+tedge} {vdd})
rsel0 sel0source sel0 50
rsel14 sel14source sel14 50
rsel15 sel15source sel15 50
rsel30 sel30source sel30 50
rsel31 sel31source sel31 50

* input
* A step in the first, long track phase gives the time constant. Then come two samples each
* at mid-scale, +fs and -fs, a full-scale step, and mid-scale for calibration.
vinp sourcep 0 pwl(0 {vcm} 0.5n {vcm} 0.55n {vcm-fs/2}
+ {fall0} {vcm-fs/2} {fall0+tedge} {vcm}
+ {fall0+2*tper} {vcm} {fall0+2*tper+tedge} {vcm+fs}
+ {fall0+4*tper} {vcm+fs} {fall0+4*tper+tedge} {vcm-fs}
+ {fall0+6*tper} {vcm-fs} {fall0+6*tper+tedge} {vcm+fs}
+ {fall0+7*tper} {vcm+fs} {fall0+7*tper+tedge} {vcm})
vinn sourcen 0 pwl(0 {vcm} 0.5n {vcm} 0.55n {vcm+fs/2}
+ {fall0} {vcm+fs/2} {fall0+tedge} {vcm}
+ {fall0+2*tper} {vcm} {fall0+2*tper+tedge} {vcm-fs}
+ {fall0+4*tper} {vcm-fs} {fall0+4*tper+tedge} {vcm+fs}
+ {fall0+6*tper} {vcm+fs} {fall0+6*tper+tedge} {vcm-fs}
+ {fall0+7*tper} {vcm-fs} {fall0+7*tper+tedge} {vcm})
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

* amplifier input devices and their wire, 32 gates on each hold node and two on each odd tap
* The devices evaluate from tload after each rising clock edge and precharge from tload after
* each falling one. The copies made with m need no matching.
vdrain drain 0 pulse(0.6 {0.6+0.1*kick} {tfirst+tload} {tedge} {tedge} {tper/2-tedge} {tper})
vsource source 0 pulse(0.6 {0.6-0.45*kick} {tfirst+tload} {tedge} {tedge} {tper/2-tedge} {tper})
xloadp drain holdp source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32
xloadn drain holdn source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32
cwirep holdp 0 30f
cwiren holdn 0 30f

xload1 drain t1 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire1 t1 0 10f
xload3 drain t3 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire3 t3 0 10f
xload5 drain t5 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire5 t5 0 10f
xload7 drain t7 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire7 t7 0 10f
xload9 drain t9 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire9 t9 0 10f
xload11 drain t11 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire11 t11 0 10f
xload13 drain t13 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire13 t13 0 10f
xload15 drain t15 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire15 t15 0 10f
xload17 drain t17 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire17 t17 0 10f
xload19 drain t19 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire19 t19 0 10f
xload21 drain t21 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire21 t21 0 10f
xload23 drain t23 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire23 t23 0 10f
xload25 drain t25 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire25 t25 0 10f
xload27 drain t27 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire27 t27 0 10f
xload29 drain t29 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire29 t29 0 10f
xload31 drain t31 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire31 t31 0 10f
xload33 drain t33 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire33 t33 0 10f
xload35 drain t35 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire35 t35 0 10f
xload37 drain t37 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire37 t37 0 10f
xload39 drain t39 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire39 t39 0 10f
xload41 drain t41 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire41 t41 0 10f
xload43 drain t43 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire43 t43 0 10f
xload45 drain t45 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire45 t45 0 10f
xload47 drain t47 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire47 t47 0 10f
xload49 drain t49 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire49 t49 0 10f
xload51 drain t51 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire51 t51 0 10f
xload53 drain t53 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire53 t53 0 10f
xload55 drain t55 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire55 t55 0 10f
xload57 drain t57 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire57 t57 0 10f
xload59 drain t59 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire59 t59 0 10f
xload61 drain t61 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
cwire61 t61 0 10f
xload63 drain t63 source 0 sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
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
let ladder_current_ma = 0
let tap_settle_mv = 0
let sampler_power_uw = 0

* conversion and calibration at 250 MS/s
* Sample instants are the rising clock edges, tfirst + k*tper + tedge/2.
save v(holdp) v(holdn) v(sourcep) v(sourcen) v(vdd) i(vdd) i(vrefp) v(t1) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(t15) v(t17) v(t19) v(t21) v(t23) v(t25) v(t27) v(t29) v(t31) v(t33) v(t35) v(t37) v(t39) v(t41) v(t43) v(t45) v(t47) v(t49) v(t51) v(t53) v(t55) v(t57) v(t59) v(t61) v(t63)
tran 10p 63.3n
let hold = v(holdp) - v(holdn)
let input = v(sourcep) - v(sourcen)
let supply = -v(vdd) * i(vdd)

* track time constant from the tail of the mid-track step
let tail_start = -1
let tail_end = -1
meas tran tail_start when hold=-0.16 fall=1 from=0.5n to=2.9n
meas tran tail_end when hold=-0.196 fall=1 from=0.5n to=2.9n
if tail_start < 0 | tail_end < 0
  let failed = failed + 1
end
let track_tau_ps = (tail_end - tail_start) / ln(10) * 1e12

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

* calibration: held difference against the selected taps at the end of each track phase
let cal_error_mv = 0
let held_cal = -10
let taps_cal = -10
meas tran held_cal find hold at=39.025n
meas tran taps_cal find v(t1) at=39.025n
let tap_other = -10
meas tran tap_other find v(t63) at=39.025n
if held_cal < -9 | taps_cal < -9 | tap_other < -9
  let failed = failed + 1
end
let error = abs(held_cal - taps_cal + tap_other) * 1000
if error > cal_error_mv
  let cal_error_mv = error
end
let held_cal = -10
let taps_cal = -10
let tap_other = -10
meas tran held_cal find hold at=51.025n
meas tran taps_cal find v(t31) at=51.025n
meas tran tap_other find v(t33) at=51.025n
if held_cal < -9 | taps_cal < -9 | tap_other < -9
  let failed = failed + 1
end
let error = abs(held_cal - taps_cal + tap_other) * 1000
if error > cal_error_mv
  let cal_error_mv = error
end
let held_cal = -10
let taps_cal = -10
let tap_other = -10
meas tran held_cal find hold at=63.025n
meas tran taps_cal find v(t63) at=63.025n
meas tran tap_other find v(t1) at=63.025n
if held_cal < -9 | taps_cal < -9 | tap_other < -9
  let failed = failed + 1
end
let error = abs(held_cal - taps_cal + tap_other) * 1000
if error > cal_error_mv
  let cal_error_mv = error
end

* full-scale step at 400 MS/s
alterparam tper=2.5n
reset
save v(holdp) v(holdn) v(sourcep) v(sourcen)
tran 10p 20.8n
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

* injection with the amplifier devices left in precharge, so that their own kick does not hide it
alterparam tper=4n
alterparam kick=0
reset
save v(holdp) v(holdn) v(sourcep) v(sourcen)
tran 10p 28n
let hold = v(holdp) - v(holdn)
let input = v(sourcep) - v(sourcen)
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

if failed = 0
  echo "track_tau_ps = $&track_tau_ps"
  echo "settle_250_mv = $&settle_250_mv"
  echo "settle_400_mv = $&settle_400_mv"
  echo "injection_offset_mv = $&injection_offset_mv"
  echo "cal_error_mv = $&cal_error_mv"
  echo "ladder_current_ma = $&ladder_current_ma"
  echo "tap_settle_mv = $&tap_settle_mv"
  echo "sampler_power_uw = $&sampler_power_uw"
else
  echo "sampler_block: $&failed measures found nothing"
end
.endc
.end
