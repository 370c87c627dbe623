Thrum supply rejection: ripple on vss, and a vdd tone aliased to bin 1
* ------------------------------------------------------------------
* psrr_supply.sp
* Supply ripple as the SerDes leaves it
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* Two fixtures, each a mismatch sample of its own. The first sees 20 mV
* at 1.09375 MHz (bin 7 of 64) on vss alone, the second 20 mV at
* 9.84375 MHz on vdd, which the 10 MS/s sampling folds into bin 1.
vsupply     vdd_clean  0 {vdd}
vground     vss_ripple 0 sin(0 20m 1.09375meg)
valias      vdd_alias  0 sin({vdd} 20m 9.84375meg)

xground sigp sign ground_clks ground_ens ground_runs vcms ground_outp ground_outn ground_adcp ground_adcn ground_hold vdd_clean vss_ripple thrum_fixture
xalias  sigp sign alias_clks  alias_ens  alias_runs  vcms alias_outp  alias_outn  alias_adcp  alias_adcn  alias_hold  vdd_alias 0          thrum_fixture

* ------------------------------------------------------------------
* Clock and controls from gates on the rippled supply
* ------------------------------------------------------------------
.subckt supply_buffer a y vdd vss
xna mid a   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa mid a   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb y   mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y   mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

xground_clk clkin ground_clks vdd_clean vss_ripple supply_buffer
xground_en  enin  ground_ens  vdd_clean vss_ripple supply_buffer
xground_run runin ground_runs vdd_clean vss_ripple supply_buffer
xalias_clk  clkin alias_clks  vdd_alias 0          supply_buffer
xalias_en   enin  alias_ens   vdd_alias 0          supply_buffer
xalias_run  runin alias_runs  vdd_alias 0          supply_buffer

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
vclk clkin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven  enin  0 pwl(0 0 5n 0 5.2n {vdd})
vrun runin 0 pwl(0 0 425n 0 425.2n {vdd})
vvcm vcms  0 0.8
vsp  sigp  0 0.8
vsn  sign  0 0.8

.control
set num_threads=1
save v(ground_adcp) v(ground_adcn) v(ground_hold) v(xground.clk)
save v(alias_adcp) v(alias_adcn) v(alias_hold) v(xalias.clk) v(sigp) v(sign)
tran 0.1n 7.35u 0 0.5n
let indiff = v(sigp) - v(sign)

* ------------------------------------------------------------------
* Samples from cycle 8, read 1 ns after each ADC switch opens
* ------------------------------------------------------------------
* held values are read against 0 V, where the ADC's reference sits
let ground_diff = v(ground_adcp) - v(ground_adcn)
let ground_cm = (v(ground_adcp) + v(ground_adcn)) / 2
let alias_diff = v(alias_adcp) - v(alias_adcn)
let alias_cm = (v(alias_adcp) + v(alias_adcn)) / 2
let held = vector(128)
let common = vector(128)
let input = vector(128)

let fixture = 0
while fixture < 2
  if fixture = 0
    set clock_node = xground.clk
    set hold_node = ground_hold
    set diff_vector = ground_diff
    set cm_vector = ground_cm
  else
    set clock_node = xalias.clk
    set hold_node = alias_hold
    set diff_vector = alias_diff
    set cm_vector = alias_cm
  end

  let index = 0
  while index < 64
    let tstart = 100n * (index + 8) + 40n
    let thold = -1
    let tsample = -1
    meas tran tsample when v($clock_node)=0.8 fall=1 td=$&tstart
    meas tran thold when v($hold_node)=0.8 fall=1 td=$&tstart
    if tsample < 0
      echo "error: no sampling edge after $&tstart on $clock_node"
      quit 1
    end
    if thold < 0
      echo "error: no end of hold after $&tstart on $hold_node"
      quit 1
    end
    let tread = thold + 1n
    let value = 1e9
    meas tran value find $diff_vector at=$&tread
    let cm = 1e9
    meas tran cm find $cm_vector at=$&tread
    let vin = 1e9
    meas tran vin find indiff at=$&tsample
    let held[fixture * 64 + index] = value
    let common[fixture * 64 + index] = cm
    let input[fixture * 64 + index] = vin
    let index = index + 1
  end
  let fixture = fixture + 1
end

setplot new
let sample = vector(64)
setscale sample
let held = tran1.held[0,63]
let common = tran1.common[0,63]
let input = tran1.input[0,63]
wrdata ground_samples.txt held common input
let held = tran1.held[64,127]
let common = tran1.common[64,127]
let input = tran1.input[64,127]
wrdata alias_samples.txt held common input
.endc
.end
