Thrum bootstrapped switch on-resistance
* ------------------------------------------------------------------
* switch_ron.sp
* On-resistance, boost and terminal stress of thrum_bootsw
* ------------------------------------------------------------------

.include $ROOT/benches/phase_loads.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Phases and input staircase
* ------------------------------------------------------------------

* The switch is open for the first half of every 100 ns cycle, so the
* boost capacitor is precharged before each level is measured.
von  ondrive  0 pulse(0 {vdd} 50n 0.2n 0.2n 49.6n 100n)
vonb onbdrive 0 pulse({vdd} 0 50n 0.2n 0.2n 49.6n 100n)
rdrive  ondrive  on  200
rdriveb onbdrive onb 200

vin vin 0 pwl(0 0.55  110n 0.55  110.5n 0.60  210n 0.60  210.5n 0.65
+ 310n 0.65  310.5n 0.70  410n 0.70  410.5n 0.75  510n 0.75  510.5n 0.80
+ 610n 0.80  610.5n 0.85  710n 0.85  710.5n 0.90  810n 0.90  810.5n 0.95
+ 910n 0.95  910.5n 1.00  1010n 1.00  1010.5n 1.05)

* output held 10 mV below the input
efollow follow 0 vin 0 1
vsense follow vout dc 10m

xdut vin vout on onb vdd 0 thrum_bootsw

* ------------------------------------------------------------------
* Off-state leakage at the widest spread
* ------------------------------------------------------------------

vhigh high 0 1.05
vlow  low  0 0.55
xoff high low 0 vdd vdd 0 thrum_bootsw

* ------------------------------------------------------------------
* Switches driven by thrum_phase
* ------------------------------------------------------------------

* Each phase carries the switches and wire load that it carries in the
* chip. One switch of each kind is watched, because its partner is the
* same. The input alternates between the ends of the range, and the
* generator parks after four cycles to keep the run short.
vclk   clkdrive 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk   clkdrive clk 200
vrun   run      0 pwl(0 0 6.4n 0 6.6n {vdd} 406.4n {vdd} 406.6n 0)
vcm    vcm      0 0.8
vswing swing    0 pwl(0 0.55 100n 0.55 100.5n 1.05 200n 1.05 200.5n 0.55 300n 0.55 300.5n 1.05)
xphase clk run p1 p1b p1e p2 p2b hold holdb vdd 0 thrum_phase
xloads p1 p1b p1e p2 p2b hold holdb vcm vdd thrum_phase_loads

* input switches on p1 and p1b
xinput   swing   sample  p1   p1b   vdd 0 thrum_bootsw
xinput2  swing   sample2 p1   p1b   vdd 0 thrum_bootsw
csample  sample  0       2p
csample2 sample2 0       2p

* flip switches on p2 and p2b
* The flip switches close the sampled capacitors onto an output that
* starts at vcm, as the shorted OTA output does.
xflip    flip    sample  p2   p2b   vdd 0 thrum_bootsw
xflip2   flip2   sample2 p2   p2b   vdd 0 thrum_bootsw
rflip    vcm     flip    1k
rflip2   vcm     flip2   1k
cflip    flip    0       1p
cflip2   flip2   0       1p

* converter switches on hold and holdb, at the end of their route
xconvert  swing  adc     hold holdb vdd 0 thrum_bootsw
xconvert2 swing  adc2    hold holdb vdd 0 thrum_bootsw
cadc      adc    0       1p
cadc2     adc2   0       1p
radc      adc    vcm     10meg
radc2     adc2   vcm     10meg

.control
set num_threads=1
save v(vdd) v(vin) v(vout) v(on) v(onb) i(vsense) i(vlow)
+ v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.pgate) v(xdut.mid)
+ v(xoff.gate) v(xoff.top) v(xoff.bottom) v(xoff.pgate) v(xoff.mid)
+ v(swing) v(p1) v(p1b) v(p2) v(p2b) v(hold) v(holdb) v(sample) v(flip) v(adc)
+ v(xphase.p1nd) v(xphase.p1bn) v(xphase.p2nd) v(xphase.p2bn) v(xphase.holdnd) v(xphase.holdbn)
+ v(xinput.gate) v(xinput.top) v(xinput.bottom) v(xinput.pgate) v(xinput.mid)
+ v(xflip.gate) v(xflip.top) v(xflip.bottom) v(xflip.pgate) v(xflip.mid)
+ v(xconvert.gate) v(xconvert.top) v(xconvert.bottom) v(xconvert.pgate) v(xconvert.mid)
tran 20p 1120n 0 0.1n
if time[length(time) - 1] < 1119n
  echo "error: transient stopped early"
  quit 1
end

* ------------------------------------------------------------------
* Stress across every pair of device terminals
* ------------------------------------------------------------------

* drain, gate, source and bulk of each transistor, in the order listed
set devices    = ( xmain xcharge xdischarge xtopsw xbottomsw xjoin xstart xfollow
+                  xcancelp xpark xcascode xpull xlift xcancelm )
set terminals  = ( vin    gate   vout   vss
+                  vdd    gate   top    top
+                  bottom onb    vss    vss
+                  gate   pgate  top    top
+                  bottom gate   vin    vss
+                  vin    on     bottom vss
+                  pgate  on     bottom vss
+                  pgate  gate   bottom vss
+                  pgate  onb    pgate  vss
+                  pgate  on     vdd    vdd
+                  gate   vdd    mid    mid
+                  mid    onb    vss    vss
+                  mid    onb    vdd    vdd
+                  mid    on     mid    vss )

* Gate to bulk is skipped, because the inverted channel screens it from the oxide.
set first      = ( 1 1 1 2 3 )
set second     = ( 2 3 4 3 4 )
set pairs      = ( drain-gate drain-source drain-bulk gate-source source-bulk )

* both plates of each capacitor
set capacitors = ( xboost xmidcap )
set plates     = ( top bottom mid vdd )

let devicecount = $#devices
let terminalcount = $#terminals
if terminalcount ne 4 * devicecount
  echo "error: device table holds $&terminalcount terminals for $&devicecount devices"
  quit 1
end

* node waves of the switching instance and the open one
let zero = 0 * v(vdd)
foreach node gate top bottom pgate mid
  let n_xdut_{$node} = v(xdut.{$node})
  let n_xoff_{$node} = v(xoff.{$node})
end
let n_xdut_vin  = v(vin)
let n_xdut_vout = v(vout)
let n_xdut_on   = v(on)
let n_xdut_onb  = v(onb)
let n_xdut_vdd  = v(vdd)
let n_xdut_vss  = zero
let n_xoff_vin  = zero + 1.05
let n_xoff_vout = zero + 0.55
let n_xoff_on   = zero
let n_xoff_onb  = v(vdd)
let n_xoff_vdd  = v(vdd)
let n_xoff_vss  = zero
foreach instance xinput xflip xconvert
  foreach node gate top bottom pgate mid
    let n_{$instance}_{$node} = v({$instance}.{$node})
  end
  let n_{$instance}_vin = v(swing)
  let n_{$instance}_vdd = v(vdd)
  let n_{$instance}_vss = zero
end
let n_xinput_vout   = v(sample)
let n_xinput_on     = v(p1)
let n_xinput_onb    = v(p1b)
let n_xflip_vin     = v(flip)
let n_xflip_vout    = v(sample)
let n_xflip_on      = v(p2)
let n_xflip_onb     = v(p2b)
let n_xconvert_vout = v(adc)
let n_xconvert_on   = v(hold)
let n_xconvert_onb  = v(holdb)

let stress_max = 0
let stress_time = 0
set stress_device = none
set stress_pair = none
set instances = ( xdut xoff xinput xflip xconvert )
let number = 1
while number le 5
  set instance = $instances[$&number]

  * transistors
  let index = 0
  foreach device $devices
    let pair = 1
    while pair le 5
      let a = 4 * index + $first[$&pair]
      let b = 4 * index + $second[$&pair]
      set node_a = $terminals[$&a]
      set node_b = $terminals[$&b]
      let across = abs(n_{$instance}_{$node_a} - n_{$instance}_{$node_b})
      let peak = vecmax(across)
      if peak > stress_max
        let stress_max = peak
        let stress_time = vecmax(time * (across ge peak))
        set stress_device = {$instance}.{$device}
        set stress_pair = $pairs[$&pair]
      end
      let pair = pair + 1
    end
    let index = index + 1
  end

  * capacitors
  let index = 0
  foreach device $capacitors
    let a = 2 * index + 1
    let b = 2 * index + 2
    set node_a = $plates[$&a]
    set node_b = $plates[$&b]
    let across = abs(n_{$instance}_{$node_a} - n_{$instance}_{$node_b})
    let peak = vecmax(across)
    if peak > stress_max
      let stress_max = peak
      let stress_time = vecmax(time * (across ge peak))
      set stress_device = {$instance}.{$device}
      set stress_pair = {$node_a}-{$node_b}
    end
    let index = index + 1
  end

  * the resistor-driven pair ends here
  if number = 2
    let stress_resistor = stress_max
  end
  let number = number + 1
end

* output stages of thrum_phase, whose nets take the switches' kickback
set outputs = ( p1   p1b   p2   p2b   hold   holdb  )
set inputs  = ( p1nd p1bn  p2nd p2bn  holdnd holdbn )
set stages  = ( drain-gate nmos-drain-source pmos-drain-source nmos-gate-source pmos-gate-source )
let index = 1
foreach output $outputs
  set input = $inputs[$&index]
  let out = v({$output})
  let in = v(xphase.{$input})
  let pair = 1
  while pair le 5
    if pair = 1
      let across = abs(out - in)
    end
    if pair = 2
      let across = abs(out)
    end
    if pair = 3
      let across = abs(v(vdd) - out)
    end
    if pair = 4
      let across = abs(in)
    end
    if pair = 5
      let across = abs(v(vdd) - in)
    end
    let peak = vecmax(across)
    if peak > stress_max
      let stress_max = peak
      let stress_time = vecmax(time * (across ge peak))
      set stress_device = xphase.{$output}
      set stress_pair = $stages[$&pair]
    end
    let pair = pair + 1
  end
  let index = index + 1
end

let supply = v(vdd)[0]
let stress_ratio = stress_max / supply
let stress_ratio_resistor = stress_resistor / supply
let stress_ns = stress_time * 1e9
let bottom_min = vecmin(n_xdut_bottom)
if vecmin(n_xoff_bottom) < bottom_min
  let bottom_min = vecmin(n_xoff_bottom)
end
echo "largest stress on $stress_device $stress_pair at $&stress_ns ns"
echo "stress_max_v = $&stress_max"
echo "stress_ratio = $&stress_ratio"
echo "stress_ratio_resistor = $&stress_ratio_resistor"
echo "bottom_min_v = $&bottom_min"

* ------------------------------------------------------------------
* Resistance at the end of each closed phase
* ------------------------------------------------------------------

* Samples are read from a uniform copy of the run so that no measure
* prints intermediate values.
linearize v(vdd) v(on) v(vin) i(vsense) i(vlow) v(xdut.gate) v(xdut.top) v(xdut.pgate) v(xdut.mid)
let supply = v(vdd)[0]
let vdrop = 0.01
let ron_max = 0
let ron_min = 1e12
let vgs_min = 1e3
let index = 0
foreach name 0p55 0p60 0p65 0p70 0p75 0p80 0p85 0p90 0p95 1p00 1p05
  let sample = floor((index * 100n + 99.5n) / 20p + 0.5)
  let isw = i(vsense)[sample]
  let vinput = v(vin)[sample]
  let vgs = v(xdut.gate)[sample] - vinput
  if abs(isw) < vdrop / 10k
    echo "error: switch dead at vin = $name"
    quit 1
  end
  let ron = vdrop / abs(isw)
  echo "ron_at_{$name}_ohm = $&ron"
  if ron > ron_max
    let ron_max = ron
  end
  if ron < ron_min
    let ron_min = ron
  end
  if vgs < vgs_min
    let vgs_min = vgs
  end
  let index = index + 1
end
let ron_spread = ron_max - ron_min
let ron_flatness = 100 * ron_spread / ron_max
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_spread_ohm = $&ron_spread"
echo "ron_spread_pct = $&ron_flatness"
echo "gate_boost_min_v = $&vgs_min"

* ------------------------------------------------------------------
* Gate edges at the highest input
* ------------------------------------------------------------------

let half = supply / 2
let turn_on_s = -1
let turn_off_s = -1
let ontarget = vinput + 0.9 * vgs
meas tran turn_on_s trig v(on) val=$&half td=1040n rise=1 targ v(xdut.gate) val=$&ontarget td=1040n rise=1
meas tran turn_off_s trig v(on) val=$&half td=1090n fall=1 targ v(xdut.gate) val=$&vinput td=1090n fall=1
if turn_on_s = -1 | turn_off_s = -1
  echo "error: gate edge not found"
  quit 1
end
let ton_ns = turn_on_s * 1e9
let toff_ns = turn_off_s * 1e9
echo "turn_on_ns = $&ton_ns"
echo "turn_off_ns = $&toff_ns"

* ------------------------------------------------------------------
* Off leakage
* ------------------------------------------------------------------

let leak = abs(i(vlow)[length(i(vlow)) - 1]) * 1e12
echo "leakage_off_pa = $&leak"
.endc

.end
