arbiter block testbench

.csparam supply={vdd}

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, 250 MS/s
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk 50

* input drivers, sized as the interpolating inverters
rpa pa_src pa 50
rpb pb_src pb 50
xdan ina pa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdap ina pa vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn inb pb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp inb pb vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut ina inb clk q vdd 0 arbiter

* pin and back-end flip-flop
cload q 0 20f

* Driver inputs fall 500 ps after clk rises, one line a cycle. They return
* 100 ps after clk falls, so the arbiter inputs start low about 125 ps after it.
va pa_src 0 pwl(0 {vdd}
* decisions at +-1, +-2, +-5 and +-20 ps
+ 1520p {vdd} 1570p 0 3100p 0 3150p {vdd}
+ 5500p {vdd} 5550p 0 7100p 0 7150p {vdd}
+ 9501p {vdd} 9551p 0 11100p 0 11150p {vdd}
+ 13502p {vdd} 13552p 0 15100p 0 15150p {vdd}
+ 17500p {vdd} 17550p 0 19100p 0 19150p {vdd}
+ 21500p {vdd} 21550p 0 23100p 0 23150p {vdd}
+ 25505p {vdd} 25555p 0 27100p 0 27150p {vdd}
+ 29520p {vdd} 29570p 0 31100p 0 31150p {vdd}
+ 33500p {vdd} 33550p 0 35100p 0 35150p {vdd}
+ 37500p {vdd} 37550p 0 39100p 0 39150p {vdd}
+ 41500p {vdd} 41550p 0 43100p 0 43150p {vdd}
+ 45502p {vdd} 45552p 0 47100p 0 47150p {vdd}
+ 49501p {vdd} 49551p 0 51100p 0 51150p {vdd}
+ 53500p {vdd} 53550p 0 55100p 0 55150p {vdd}
+ 57500p {vdd} 57550p 0 59100p 0 59150p {vdd}
+ 61520p {vdd} 61570p 0 63100p 0 63150p {vdd}
+ 65505p {vdd} 65555p 0 67100p 0 67150p {vdd}
* both held decisions, returns skewed by up to 400 ps either way
+ 69500p {vdd} 69550p 0 71100p 0 71150p {vdd}
+ 73520p {vdd} 73570p 0 75100p 0 75150p {vdd}
+ 77500p {vdd} 77550p 0 79100p 0 79150p {vdd}
+ 81520p {vdd} 81570p 0 83125p 0 83175p {vdd}
+ 85500p {vdd} 85550p 0 87100p 0 87150p {vdd}
+ 89520p {vdd} 89570p 0 91150p 0 91200p {vdd}
+ 93500p {vdd} 93550p 0 95100p 0 95150p {vdd}
+ 97520p {vdd} 97570p 0 99175p 0 99225p {vdd}
+ 101500p {vdd} 101550p 0 103100p 0 103150p {vdd}
+ 105520p {vdd} 105570p 0 107200p 0 107250p {vdd}
+ 109500p {vdd} 109550p 0 111100p 0 111150p {vdd}
+ 113520p {vdd} 113570p 0 115300p 0 115350p {vdd}
+ 117500p {vdd} 117550p 0 119100p 0 119150p {vdd}
+ 121520p {vdd} 121570p 0 123500p 0 123550p {vdd}
+ 125500p {vdd} 125550p 0 127125p 0 127175p {vdd}
+ 129520p {vdd} 129570p 0 131100p 0 131150p {vdd}
+ 133500p {vdd} 133550p 0 135150p 0 135200p {vdd}
+ 137520p {vdd} 137570p 0 139100p 0 139150p {vdd}
+ 141500p {vdd} 141550p 0 143175p 0 143225p {vdd}
+ 145520p {vdd} 145570p 0 147100p 0 147150p {vdd}
+ 149500p {vdd} 149550p 0 151200p 0 151250p {vdd}
+ 153520p {vdd} 153570p 0 155100p 0 155150p {vdd}
+ 157500p {vdd} 157550p 0 159300p 0 159350p {vdd}
+ 161520p {vdd} 161570p 0 163100p 0 163150p {vdd}
+ 165500p {vdd} 165550p 0 167500p 0 167550p {vdd}
+ 169520p {vdd} 169570p 0 171100p 0 171150p {vdd}
+ 173500p {vdd} 173550p 0 175100p 0 175150p {vdd})

vb pb_src 0 pwl(0 {vdd}
* decisions at +-1, +-2, +-5 and +-20 ps
+ 1500p {vdd} 1550p 0 3100p 0 3150p {vdd}
+ 5501p {vdd} 5551p 0 7100p 0 7150p {vdd}
+ 9500p {vdd} 9550p 0 11100p 0 11150p {vdd}
+ 13500p {vdd} 13550p 0 15100p 0 15150p {vdd}
+ 17502p {vdd} 17552p 0 19100p 0 19150p {vdd}
+ 21505p {vdd} 21555p 0 23100p 0 23150p {vdd}
+ 25500p {vdd} 25550p 0 27100p 0 27150p {vdd}
+ 29500p {vdd} 29550p 0 31100p 0 31150p {vdd}
+ 33520p {vdd} 33570p 0 35100p 0 35150p {vdd}
+ 37501p {vdd} 37551p 0 39100p 0 39150p {vdd}
+ 41502p {vdd} 41552p 0 43100p 0 43150p {vdd}
+ 45500p {vdd} 45550p 0 47100p 0 47150p {vdd}
+ 49500p {vdd} 49550p 0 51100p 0 51150p {vdd}
+ 53505p {vdd} 53555p 0 55100p 0 55150p {vdd}
+ 57520p {vdd} 57570p 0 59100p 0 59150p {vdd}
+ 61500p {vdd} 61550p 0 63100p 0 63150p {vdd}
+ 65500p {vdd} 65550p 0 67100p 0 67150p {vdd}
* both held decisions, returns skewed by up to 400 ps either way
+ 69520p {vdd} 69570p 0 71100p 0 71150p {vdd}
+ 73500p {vdd} 73550p 0 75100p 0 75150p {vdd}
+ 77520p {vdd} 77570p 0 79125p 0 79175p {vdd}
+ 81500p {vdd} 81550p 0 83100p 0 83150p {vdd}
+ 85520p {vdd} 85570p 0 87150p 0 87200p {vdd}
+ 89500p {vdd} 89550p 0 91100p 0 91150p {vdd}
+ 93520p {vdd} 93570p 0 95175p 0 95225p {vdd}
+ 97500p {vdd} 97550p 0 99100p 0 99150p {vdd}
+ 101520p {vdd} 101570p 0 103200p 0 103250p {vdd}
+ 105500p {vdd} 105550p 0 107100p 0 107150p {vdd}
+ 109520p {vdd} 109570p 0 111300p 0 111350p {vdd}
+ 113500p {vdd} 113550p 0 115100p 0 115150p {vdd}
+ 117520p {vdd} 117570p 0 119500p 0 119550p {vdd}
+ 121500p {vdd} 121550p 0 123100p 0 123150p {vdd}
+ 125520p {vdd} 125570p 0 127100p 0 127150p {vdd}
+ 129500p {vdd} 129550p 0 131125p 0 131175p {vdd}
+ 133520p {vdd} 133570p 0 135100p 0 135150p {vdd}
+ 137500p {vdd} 137550p 0 139150p 0 139200p {vdd}
+ 141520p {vdd} 141570p 0 143100p 0 143150p {vdd}
+ 145500p {vdd} 145550p 0 147175p 0 147225p {vdd}
+ 149520p {vdd} 149570p 0 151100p 0 151150p {vdd}
+ 153500p {vdd} 153550p 0 155200p 0 155250p {vdd}
+ 157520p {vdd} 157570p 0 159100p 0 159150p {vdd}
+ 161500p {vdd} 161550p 0 163300p 0 163350p {vdd}
+ 165520p {vdd} 165570p 0 167100p 0 167150p {vdd}
+ 169500p {vdd} 169550p 0 171500p 0 171550p {vdd}
+ 173520p {vdd} 173570p 0 175100p 0 175150p {vdd})

.control
save v(ina) v(inb) v(q) v(clk) i(vsup)
* The step is capped at 1 ps because at 2 ps the solver stops at a clock
* edge with a timestep too small.
tran 1p 175.1n

* schedule of the sources above
compose winner values 0 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose size values 20 1 1 2 2 5 5 20 20 1 2 2 1 5 20 20 5 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20
let cycles = length(winner)

let half = supply/2
let index = vector(length(time))
let missing_delay = 0
let missing_return = 0
let wrong = 0
let flips = 0
let glitches = 0
let disturb = 0
let regen = 0
let regen_count = 0
let delay = 0
let delay_count = 0
let lead = 1

* Crossings are found as the first sample past a level inside a window and
* interpolated, since meas would print every intermediate value.
let k = 0
while k lt cycles
  let rise = 1n + 4n*k
  let fall = rise + 2n
  let want = winner[k]

  * decision just before clk falls
  let i = vecmin(index + 1e9*(time lt fall - 10p))
  let level = v(q)[i]
  let held = level gt half
  if want
    if level lt 0.9*supply
      let wrong = wrong + 1
    end
  else
    if level gt 0.1*supply
      let wrong = wrong + 1
    end
  end

  * delay from the earlier input to q
  let toggled = 0
  if k gt 0
    let toggled = want ne winner[k-1]
  end
  if toggled & ((size[k] eq 2) | (size[k] eq 20))
    if want
      let early = v(ina)
      let past = v(q) ge half
    else
      let early = v(inb)
      let past = v(q) le half
    end
    let w = (time ge rise) & (time le fall)
    let i = vecmin(index + 1e9*(1 - (w & (early ge half))))
    if i lt 1e8
      let t_in = time[i-1] + (half - early[i-1])*(time[i] - time[i-1])/(early[i] - early[i-1])
      let j = vecmin(index + 1e9*(1 - (w & (time gt t_in) & past)))
      if j gt 1e8
        let j = i
      end
      if (j gt i) & (past[j-1] eq 0)
        let t_q = time[j-1] + (half - v(q)[j-1])*(time[j] - time[j-1])/(v(q)[j] - v(q)[j-1])
        if size[k] eq 2
          let regen = max(regen, t_q - t_in)
          let regen_count = regen_count + 1
        else
          let delay = max(delay, t_q - t_in)
          let delay_count = delay_count + 1
        end
      else
        let missing_delay = missing_delay + 1
      end
    else
      let missing_delay = missing_delay + 1
    end
  end

  if k lt cycles - 1
    * the taken decision held through clk low and the returning inputs
    let w = (time ge fall - 10p) & (time le rise + 4n)
    let low = vecmin(v(q) + 10*(1 - w))
    let high = vecmax(v(q) - 10*(1 - w))
    if held
      let move = supply - low
    else
      let move = high
    end
    if move gt half
      let flips = flips + 1
    end
    let disturb = max(disturb, move)

    * reset state across the next rising edge
    let w = (time ge rise + 3.9n) & (time le rise + 4.5n)
    let low = vecmin(v(q) + 10*(1 - w))
    let high = vecmax(v(q) - 10*(1 - w))
    if held
      let move = supply - low
    else
      let move = high
    end
    if move gt 0.1*supply
      let glitches = glitches + 1
    end

    * earliest input return after clk falls
    let w = (time ge fall) & (time le fall + 1n)
    let i = vecmin(index + 1e9*(1 - (w & (v(clk) le half))))
    let j = vecmin(index + 1e9*(1 - (w & ((v(ina) le half) | (v(inb) le half)))))
    if (i lt 1e8) & (j lt 1e8)
      let lead = min(lead, time[j] - time[i])
    else
      let missing_return = missing_return + 1
    end
  end
  let k = k + 1
end

* supply power over whole cycles, most of which change q
let charge = integ(i(vsup))
let i = vecmin(index + 1e9*(time lt 5n))
let j = vecmin(index + 1e9*(time lt 1n + 4n*(cycles - 1)))
let power = -supply*(charge[j] - charge[i])/(time[j] - time[i])

let disturb_mv = disturb/1m
let power_uw = power/1u
echo "arbiter_wrong_decisions = $&wrong"
echo "hold_flips = $&flips"
echo "reset_glitches = $&glitches"
echo "hold_disturb_mv = $&disturb_mv"
echo "power_uw = $&power_uw"

* timing figures only where every crossing was found
if missing_return eq 0
  let return_ps = lead/1p
  echo "input_return_ps = $&return_ps"
else
  echo "arbiter_block: $&missing_return input returns not found"
end
if (missing_delay eq 0) & (regen_count gt 0) & (delay_count gt 0)
  let regen_ps = regen/1p
  let delay_ps = delay/1p
  echo "regen_ps = $&regen_ps"
  echo "delay_ps = $&delay_ps"
else
  echo "arbiter_block: $&missing_delay decisions without a q crossing"
end
.endc

.end
