Thrum phase generator timing
* ------------------------------------------------------------------
* phase_timing.sp
* Edge timing and parking of thrum_phase
* ------------------------------------------------------------------

.include $ROOT/benches/phase_loads.spice

vdd  vdd  0 {vdd}
vsw  vsw  0 {vdd}
vcm  vcm  0 0.8

* ------------------------------------------------------------------
* Clock and run
* ------------------------------------------------------------------

vclk clkdrive 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clkdrive clk 200

* run rises while clk is low, 3.6 ns before a rising edge
vrun run 0 pwl(0 0 406.4n 0 406.6n {vdd})

xdut clk run p1 p1b p1e p2 p2b hold holdb vdd 0 thrum_phase

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------

* Each phase drives the devices that it drives in thrum_th, with their
* sources and drains on vcm, and an estimate of its wiring.
xloads   p1 p1b p1e p2 p2b hold holdb vcm vsw thrum_phase_loads

* input switches on p1 and p1b
xinput1  vcm     sample1 p1  p1b  vsw 0   thrum_bootsw
xinput2  vcm     sample2 p1  p1b  vsw 0   thrum_bootsw
cinput1  sample1 0       2p
cinput2  sample2 0       2p

* flip switches on p2 and p2b
xflip1   vcm     flip1   p2  p2b  vsw 0   thrum_bootsw
xflip2   vcm     flip2   p2  p2b  vsw 0   thrum_bootsw
cflip1   flip1   0       2p
cflip2   flip2   0       2p

* converter switches on hold and holdb
xadc1    vcm     adc1    hold holdb vsw 0 thrum_bootsw
xadc2    vcm     adc2    hold holdb vsw 0 thrum_bootsw
cadc1    adc1    0       1p
cadc2    adc2    0       1p

.control
set num_threads=1
save v(vdd) i(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(hold) v(xflip1.gate)
tran 10p 1000n

let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* ------------------------------------------------------------------
* Parked while run is low
* ------------------------------------------------------------------

let p2_parked_max = -1
let hold_parked_max = -1
let p1_parked_min = -1
meas tran p2_parked_max max v(p2) from=0 to=406n
meas tran hold_parked_max max v(hold) from=0 to=406n
meas tran p1_parked_min min v(p1) from=1n to=406n
if p2_parked_max = -1 | hold_parked_max = -1 | p1_parked_min = -1
  echo "error: parking measure did not run"
  quit 1
end
if p2_parked_max > 0.1 * supply | hold_parked_max > 0.1 * supply | p1_parked_min < 0.9 * supply
  let p2_pulses_parked = 1
else
  let p2_pulses_parked = 0
end
echo "p2_pulses_parked = $&p2_pulses_parked"

* ------------------------------------------------------------------
* Steady cycle after the start
* ------------------------------------------------------------------

* The cycle whose hold starts at 660 ns is measured, two holds after the first.
let t_clk_p2 = -1
let t_p1e_p1 = -1
let t_p1_p2 = -1
let t_p2_p1 = -1
let t_hold_p2 = -1
let t_p1_hold = -1
let t_p1_p1b = -1
let t_hold_p1 = -1
let t_p1_edge = -1
let t_hold_width = -1
let t_first_hold = -1
meas tran t_clk_p2 trig v(clk) val=$&half fall=1 td=650n targ v(p2) val=$&half rise=1 td=650n
meas tran t_p1e_p1 trig v(p1e) val=$&half fall=1 td=650n targ v(p1) val=$&half fall=1 td=650n
meas tran t_p1_p2 trig v(p1) val=$&half fall=1 td=650n targ v(p2) val=$&half rise=1 td=650n
meas tran t_p2_p1 trig v(p2) val=$&half fall=1 td=700n targ v(p1) val=$&half rise=1 td=700n
meas tran t_hold_p2 trig v(hold) val=$&half fall=1 td=700n targ v(p2) val=$&half fall=1 td=700n
meas tran t_p1_hold trig v(p1) val=$&half fall=1 td=650n targ v(hold) val=$&half rise=1 td=650n
meas tran t_hold_p1 trig v(hold) val=$&half fall=1 td=700n targ v(p1) val=$&half rise=1 td=700n
meas tran t_p1_p1b trig v(p1) val=$&half rise=1 td=700n targ v(p1b) val=$&half fall=1 td=700n
meas tran t_p1_edge trig v(p1) val=$&low rise=1 td=700n targ v(p1) val=$&high rise=1 td=700n
meas tran t_hold_width trig v(p2) val=$&half rise=1 td=650n targ v(p2) val=$&half fall=1 td=650n
meas tran t_first_hold trig v(p2) val=$&half rise=1 td=406n targ v(p2) val=$&half fall=1 td=406n
if t_clk_p2 = -1 | t_p1e_p1 = -1 | t_p1_p2 = -1 | t_p2_p1 = -1 | t_hold_p2 = -1
  echo "error: phase edge not found, generator dead"
  quit 1
end
if t_hold_p1 = -1 | t_p1_hold = -1 | t_p1_p1b = -1 | t_p1_edge = -1 | t_hold_width = -1 | t_first_hold = -1
  echo "error: phase edge not found, generator dead"
  quit 1
end

let delay_clk_p2_ns = t_clk_p2 * 1e9
let lead_p1e_p1_ns = t_p1e_p1 * 1e9
let gap_p1_p2_ns = t_p1_p2 * 1e9
let gap_p2_p1_ns = t_p2_p1 * 1e9
let hold_lead_ns = t_hold_p2 * 1e9
let gap_p1_hold_ns = t_p1_hold * 1e9
let gap_hold_p1_ns = t_hold_p1 * 1e9
let skew_p1_p1b_ns = t_p1_p1b * 1e9
let edge_p1_ns = t_p1_edge * 1e9
let hold_width_ns = t_hold_width * 1e9
let first_hold_ns = t_first_hold * 1e9
echo "delay_clk_p2_ns = $&delay_clk_p2_ns"
echo "lead_p1e_p1_ns = $&lead_p1e_p1_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "hold_lead_ns = $&hold_lead_ns"
echo "gap_p1_hold_ns = $&gap_p1_hold_ns"
echo "gap_hold_p1_ns = $&gap_hold_p1_ns"
echo "skew_p1_p1b_ns = $&skew_p1_p1b_ns"
echo "edge_p1_ns = $&edge_p1_ns"
echo "hold_width_ns = $&hold_width_ns"
echo "first_hold_ns = $&first_hold_ns"

* ------------------------------------------------------------------
* Flip switch gate and supply power
* ------------------------------------------------------------------

let flip_gate = -1
let t_flip_on = -1
let i_average = 1
meas tran flip_gate find v(xflip1.gate) at=700n
let flip_target = 0.8 + 0.9 * (flip_gate - 0.8)
meas tran t_flip_on trig v(p2) val=$&half rise=1 td=650n targ v(xflip1.gate) val=$&flip_target rise=1 td=650n
meas tran i_average avg i(vdd) from=500n to=900n
if flip_gate = -1 | t_flip_on = -1 | i_average = 1
  echo "error: flip gate or supply measure did not run"
  quit 1
end
let flip_on_ns = t_flip_on * 1e9
let power_uw = -i_average * supply * 1e6
echo "flip_on_ns = $&flip_on_ns"
echo "power_uw = $&power_uw"
.endc

.end
