Thrum offset: held output with both inputs at vcm
* ------------------------------------------------------------------
* offset.sp
* Whole-circuit offset with the inputs at vcm
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

vdd vdd 0 {vdd}
xfix sigp sign clks ens runs vcms voutp voutn adcp adcn hold vdd 0 thrum_fixture

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven  ens  0 pwl(0 0 5n 0 5.2n {vdd})
vrun runs 0 pwl(0 0 425n 0 425.2n {vdd})
vvcm vcms 0 0.8
vsp  sigp 0 0.8
vsn  sign 0 0.8

.control
set num_threads=1
save v(adcp) v(adcn) v(hold)
tran 0.1n 1.85u 0 0.5n
let adcdiff = v(adcp) - v(adcn)
let adccm = (v(adcp) + v(adcn)) / 2

* ------------------------------------------------------------------
* Read once the common mode has settled
* ------------------------------------------------------------------
* a hold is read only when its common mode is within 0.5 mV of the hold
* before, so a start-up transient never passes for offset; the common
* mode halves its error each cycle. The window reaches cycle 17, set
* when the outputs started up to 0.4 V off, and was kept after the
* preset's replica brought them near vcm, because no shorter one was run
let previous = -1
let tprevious = 0
let found = 0
let cycle = 5
while cycle < 18
  let tstart = 100n * cycle + 60n
  let thold = -1
  meas tran thold when v(hold)=0.8 fall=1 td=$&tstart
  if thold < 0
    echo "error: no end of hold after $&tstart"
    quit 1
  end
  if thold - tprevious < 90n
    echo "error: hold $&cycle is missing"
    quit 1
  end
  let tprevious = thold
  let tread = thold + 1n
  let held = 1e9
  meas tran held find adcdiff at=$&tread
  let cm = 1e9
  meas tran cm find adccm at=$&tread
  if found = 0
    if abs(cm - previous) < 0.5m
      let found = 1
      let vos = held
      let cmread = cm
    end
  end
  let previous = cm
  let cycle = cycle + 1
end

if found = 0
  echo "error: output common mode never settled"
  quit 1
end
if abs(cmread - 0.8) > 0.05
  echo "error: output common mode $&cmread is not within 50 mV of vcm"
  quit 1
end
if abs(vos) > 0.05
  echo "error: held value $&vos is not within 50 mV of the input"
  quit 1
end

let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
