Thrum start-up: cycles until the output common mode settles
* ------------------------------------------------------------------
* startup.sp
* Common-mode cycles after start-up
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

vdd vdd 0 pwl(0 0 200n {vdd})
xfix sigp sign clks ens runs vcms voutp voutn adcp adcn hold vdd 0 thrum_fixture

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* supply ramp, en at 250 ns and run four cycles later; the clock runs from
* the start, as the chip's does
.param preset_error=0
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
ven  ens  0 pwl(0 0 250n 0 250.2n {vdd})
vrun runs 0 pwl(0 0 655n 0 655.2n {vdd})
vvcm vcms 0 pwl(0 {0.8 + preset_error} 655n {0.8 + preset_error} 655.2n 0.8)
vsp  sigp 0 0.8
vsn  sign 0 0.8

.control
set num_threads=1
save v(voutp) v(voutn) v(hold) v(xfix.vcm)
let worst = 0
let final = -1
let vcm_push_mv = -1
let run = 0

* ------------------------------------------------------------------
* Normal start, then the sense capacitors 100 mV off
* ------------------------------------------------------------------
* in the second run vcm sits 100 mV high while run is low, so the preset
* leaves the sense capacitors 100 mV off and the refresh path must pull
* the common mode back to the first run's final value
while run < 2
  if run = 1
    alterparam preset_error=0.1
    reset
  end
  tran 0.1n 2.66u 0 0.5n
  let outcm = (v(voutp) + v(voutn)) / 2

  if run = 0
    let thold = -1
    meas tran thold when v(hold)=0.8 fall=1 td=2550n
    if thold < 0
      echo "error: no end of hold after 2550 ns"
      quit 1
    end
    let tread = thold - 1n
    let final = 1e9
    meas tran final find outcm at=$&tread

    * vcm is shared with the ADC, so its push by the start-up is judged
    let vcm_error = abs(v(xfix.vcm) - 0.8)
    let push = -1
    meas tran push max vcm_error from=250n to=2.66u
    if push < 0
      echo "error: no vcm record after en"
      quit 1
    end
    let vcm_push_mv = push * 1000
  end

  * run is released on the clock edge at 700 ns, so cycle k is the hold
  * that ends at 800 ns + 100 ns k
  let cycles = -1
  let tprevious = 0
  let cycle = 0
  while cycle < 19
    let tstart = 705n + 100n * cycle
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
    let tread = thold - 1n
    let cm = 1e9
    meas tran cm find outcm at=$&tread
    if abs(cm - final) > 0.01
      let cycles = -1
    end
    if abs(cm - final) <= 0.01
      if cycles < 0
        let cycles = cycle + 1
      end
    end
    let cycle = cycle + 1
  end

  if abs(final - 0.8) > 0.05
    echo "error: final common mode $&final is not within 50 mV of vcm"
    quit 1
  end
  if cycles < 0
    echo "error: common mode not settled after 19 cycles in run $&run"
    quit 1
  end
  echo "run $&run: settled after $&cycles cycles"
  if run = 1
    echo "cm_cycles_offset = $&cycles"
  end
  if cycles > worst
    let worst = cycles
  end
  let run = run + 1
end

echo "cm_cycles = $&worst"
echo "vcm_push_mv = $&vcm_push_mv"
.endc
.end
