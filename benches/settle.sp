Thrum settling: full-scale step in one long hold
* ------------------------------------------------------------------
* settle.sp
* Full-scale step settling in a long hold
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

vdd vdd 0 {vdd}
xfix sigp sign clks ens runs vcms voutp voutn adcp adcn hold vdd 0 thrum_fixture

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* ten 100 ns cycles, then a hold of 200 ns from 1050 ns; the hold before
* it samples -0.5 V and the long one +0.5 V
vclk clks 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n
+ {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 450n {vdd}
+ 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 700n 0
+ 700.2n {vdd} 750n {vdd} 750.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 900n 0 900.2n {vdd} 950n
+ {vdd} 950.2n 0 1000n 0 1000.2n {vdd} 1050n {vdd} 1050.2n 0 1250n 0 1250.2n {vdd})
ven  ens  0 pwl(0 0 5n 0 5.2n {vdd})
vrun runs 0 pwl(0 0 425n 0 425.2n {vdd})
vvcm vcms 0 0.8
vsp  sigp 0 pwl(0 0.55 1005n 0.55 1005.2n 1.05)
vsn  sign 0 pwl(0 1.05 1005n 1.05 1005.2n 0.55)

.control
set num_threads=1
save v(adcp) v(adcn) v(xfix.clk) v(sigp) v(sign)
tran 0.02n 1.26u 0 0.1n
let adcdiff = v(adcp) - v(adcn)
let adccm = (v(adcp) + v(adcn)) / 2
let indiff = v(sigp) - v(sign)

* ------------------------------------------------------------------
* Final value and the 0.1% band
* ------------------------------------------------------------------
let final = 1e9
meas tran final find adcdiff at=1245n
let cm = 1e9
meas tran cm find adccm at=1245n
let input = 1e9
meas tran input find indiff at=1245n
let before = 1e9
meas tran before find adcdiff at=1045n
if abs(cm - 0.8) > 0.05
  echo "error: output common mode $&cm is not within 50 mV of vcm"
  quit 1
end
if abs(final - input) > 0.05
  echo "error: final value $&final is not within 50 mV of the input $&input"
  quit 1
end
if abs(before + input) > 0.05
  echo "error: the hold before the step holds $&before, not the negative input"
  quit 1
end

* ------------------------------------------------------------------
* Last exit from the band after the hold edge
* ------------------------------------------------------------------
* the ADC switch opens at 1250 ns and its charge moves the capacitor, so
* the search stops 2 ns before the end of the hold
let band = 0.001 * abs(final)
let error = abs(adcdiff - final) * (time lt 1248n)
let tedge = -1
let tlast = -1
meas tran tedge when v(xfix.clk)=0.8 fall=1 td=1040n
meas tran tlast when error=$&band fall=last
if tedge < 0
  echo "error: no hold edge found"
  quit 1
end
if tlast < tedge
  echo "error: the output never left the band after the hold edge"
  quit 1
end

let t_settle_ns = (tlast - tedge) * 1e9
echo "t_settle_ns = $&t_settle_ns"

* step for the datasheet's plot
let step_error = adcdiff - final
wrdata step.txt adcdiff step_error
.endc
.end
