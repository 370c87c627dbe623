Thrum bias start-up: settling time after supply ramps and en toggles
* ------------------------------------------------------------------
* bias_startup.sp
* Bias start-up time on its real loads
* ------------------------------------------------------------------

.include $ROOT/cells/thrum_core.spice

* ------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------
* the bias drives the core as it does while run is low (OTA inputs at
* vcmi, outputs held at vcm, CMFB preset on, phases parked in track), and
* the wire loads are those of thrum_th
.param ramp=200n
.param early=0
.param ton=250n
.param toff=1250n
.param tend=2350n
vdd  vdd 0 pwl(0 0 {ramp} {vdd})
vgate gate 0 pwl(0 {early} {ton} {early} {ton + 0.2n} 1 {toff} 1 {toff + 0.2n} 0 {toff + 100n} 0
+ {toff + 100.2n} 1 {tend} 1)
ben  ens 0 v = v(vdd) * v(gate)
ren  ens en 200
bib  0 ibias i = 20u * max(0, min(1, (v(vdd) - v(ibias)) / 0.2))
rib  ibias 0 10meg
xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias

xcore inp inn outp outn vcmfb vcmfb vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd 0 thrum_core
vinp  inp  0 0.5
vinn  inn  0 0.5
voutp outp 0 0.8
voutn outn 0 0.8
vvcm  vcm  0 0.8
vp1   p1   vdd 0
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  vdd 0
vrun  run  0 0

cwbn  vbn  0 20f
cwbp  vbp  0 20f
cwbpc vbpc 0 20f
cwbnc vbnc 0 20f

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn)
let worst = 0
let pass = 0

* ------------------------------------------------------------------
* Fast ramp with en after it, then slow ramp with en on the supply
* ------------------------------------------------------------------
* each pass holds two cases, the start after the ramp and the restart
* after en is low for 100 ns. A case starts at en or when the supply
* reaches vdd, whichever is later, and lasts 1 us.
while pass < 2
  if pass = 1
    alterparam ramp=100u
    alterparam early=1
    alterparam ton=1n
    alterparam toff=101u
    alterparam tend=102.1u
    reset
    tran 1n 102.1u 0 20n
    compose starts values 100u 101.1u
  else
    tran 0.2n 2.35u 0 1n
    compose starts values 250n 1350n
  end

  let case = 0
  while case < 2
    let tstart = starts[case]
    let tstop = tstart + 1u
    let tfinal = tstop - 2n
    let tearly = tstart - 50n
    let window = tstop - tstart
    let settle = 0
    let inside = time le tstop

    let vdd_final = 1e9
    meas tran vdd_final find v(vdd) at=$&tfinal
    let net = 0
    while net < 4
      if net = 0
        let wave = v(vbp)
        let low = 0.2
        let high = vdd_final - 0.4
      end
      if net = 1
        let wave = v(vbpc)
        let low = 0.3
        let high = vdd_final - 0.5
      end
      if net = 2
        let wave = v(vbnc)
        let low = 0.7
        let high = 1.4
      end
      if net = 3
        let wave = v(vbn)
        let low = 0.45
        let high = 0.95
      end
      let final = 1e9
      meas tran final find wave at=$&tfinal
      if final < low or final > high
        echo "pass $&pass case $&case: net $&net ends at $&final, outside $&low to $&high, so the bias never started"
        let settle = window
      else
        * the error is forced above the band before the case starts, so a
        * net that is already settled crosses it exactly at the start
        let error = abs(wave - final) / abs(final) * inside + 0.02 * (time lt tstart)
        let tlast = -1
        meas tran tlast when error=0.01 cross=last from=$&tearly to=$&tstop
        let time_net = tlast - tstart
        if tlast < 0
          echo "error: no settling edge of net $&net in pass $&pass case $&case"
          quit 1
        end
        if time_net > settle
          let settle = time_net
        end
      end
      let net = net + 1
    end

    let settle_ns = settle * 1e9
    echo "pass $&pass case $&case: settled after $&settle_ns ns"
    if settle > worst
      let worst = settle
    end
    let case = case + 1
  end
  let pass = pass + 1
end

let worst_ns = worst * 1e9
echo "t_settle_ns = $&worst_ns"
.endc
.end
