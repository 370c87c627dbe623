Thrum loop: differential phase margin in hold
* ------------------------------------------------------------------
* loop.sp
* Differential loop gain of the hold network
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clocked circuit
* ------------------------------------------------------------------
* supplies the charges that the static network below holds on its
* capacitor-only nodes; 10 mV differential keeps both sides symmetric
xclocked sigp sign clks ens runs vcms clocked_outp clocked_outn clocked_adcp clocked_adcn clocked_hold vdd 0 thrum_fixture

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven  ens  0 pwl(0 0 5n 0 5.2n {vdd})
vrun runs 0 pwl(0 0 225n 0 225.2n {vdd})
vvcm vcms 0 0.8
vsp  sigp 0 0.805
vsn  sign 0 0.795

* ------------------------------------------------------------------
* Static hold network
* ------------------------------------------------------------------

* phases in hold
vp1    p1    0 0
vp1b   p1b   0 {vdd}
vp1e   p1e   0 0
vp2    p2    0 {vdd}
vp2b   p2b   0 0
vstrun run   0 {vdd}
vsten  enss  0 {vdd}
rsten  enss  en 200

* sources and references as in the fixture
rsp   sigp    vinp  200
rsn   sign    vinn  200
iib   0       ibias {ibias_current}
rib   ibias   0     10meg
vcmr  vcmref  0     0.8
rcm   vcmref  vcm   1k
vcmir vcmiref 0     0.5
rcmi  vcmiref vcmi  1k

xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias
xhold vinp vinn xp xn voutp voutn vcmi p1 p1b p1e p2 p2b vdd 0 thrum_hold
xcore xno xpo voutp voutn vcmfb vcmfb_in vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd 0 thrum_core

* reference decoupling and wire loads as in thrum_th
xdcm1  vcm  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcm2  vcm  0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcmi1 vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcmi2 vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cwxp   xp    0 10f
cwxn   xn    0 10f
cwop   voutp 0 40f
cwon   voutn 0 40f
cwbn   vbn   0 20f
cwbp   vbp   0 20f
cwbpc  vbpc  0 20f
cwbnc  vbnc  0 20f

* ADC load, switch closed
xadcswp voutp adcp p2 p2b vdd 0 thrum_bootsw
xadcswn voutn adcn p2 p2b vdd 0 thrum_bootsw
xadccp  adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadccn  adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------
* DC paths of the held charges
* ------------------------------------------------------------------
* The OTA inputs, vcmfb and the boost capacitors of the closed switches
* see only capacitors, gates and off devices in hold. Each gets its stored
* voltage through 1 GH across its capacitor, so the operating point is
* solved with the loop closed and AC above a few Hz is untouched. The
* values are set from the clocked run below.
vhxp  xp                 lxpa                -0.3
lxp   lxpa               voutp               1g
vhxn  xn                 lxna                -0.3
lxn   lxna               voutn               1g
vhfp  vcmfb              lfpa                0.01
lfp   lfpa               voutp               1g
vhfn  vcmfb              lfna                0.01
lfn   lfna               voutn               1g

* Without these the boost nodes settle where leakage puts them, 0.6 to
* 0.85 V below their held level, and at ss_cold the flip switches are then
* too weak for the margin to mean anything.
vhbfp xhold.xflipp.top   lbfpa               1.5
lbfp  lbfpa              xhold.xflipp.bottom 1g
vhbfn xhold.xflipn.top   lbfna               1.5
lbfn  lbfna              xhold.xflipn.bottom 1g
vhbap xadcswp.top        lbapa               1.5
lbap  lbapa              xadcswp.bottom      1g
vhban xadcswn.top        lbana               1.5
lban  lbana              xadcswn.bottom      1g

* ------------------------------------------------------------------
* Step cross-check switch
* ------------------------------------------------------------------
* The step transient below stops on its first time step at some corners
* and not others, so it runs only when asked (--at step_check=1), as the
* recorded cross-check of the phase margin, and never in sign-off.
.param step_check=0
vstepflag stepflag 0 {step_check}
rstepflag stepflag 0 1k

* ------------------------------------------------------------------
* Differential probe at the OTA inputs
* ------------------------------------------------------------------
* series voltage and shunt current, both driven differentially
vtp xpo xp dc 0 ac 0
vtn xno xn dc 0 ac 0
itp 0   xp dc 0 ac 0
itn 0   xn dc 0 ac 0

* ------------------------------------------------------------------
* Common-mode probe between the CMFB output and the sinks' gate
* ------------------------------------------------------------------
vtc vcmfb_in vcmfb dc 0 ac 0
itc 0        vcmfb dc 0 ac 0

.control
set num_threads=1

* held nodes of the clocked circuit and the same nodes of the static one
set clocked_nodes = ( xclocked.xdut.xp xclocked.xdut.xn xclocked.xdut.vcmfb clocked_outp clocked_outn xclocked.xdut.xhold.xflipp.top xclocked.xdut.xhold.xflipp.bottom xclocked.xdut.xhold.xflipn.top xclocked.xdut.xhold.xflipn.bottom xclocked.xadcswp.top xclocked.xadcswp.bottom xclocked.xadcswn.top xclocked.xadcswn.bottom )
set static_nodes = ( xp xn vcmfb voutp voutn xhold.xflipp.top xhold.xflipp.bottom xhold.xflipn.top xhold.xflipn.bottom xadcswp.top xadcswp.bottom xadcswn.top xadcswn.bottom )

* results that outlive their plots
setplot const
let held = 0 * vector(13) + 1e3
let static = 0 * vector(13) - 1e3
let step_check = 0 * vector(2)

* ------------------------------------------------------------------
* Clocked run to a settled hold
* ------------------------------------------------------------------

save v(xclocked.xdut.xp) v(xclocked.xdut.xn) v(xclocked.xdut.vcmfb) v(clocked_outp) v(clocked_outn)
save v(xclocked.xdut.xhold.xflipp.top) v(xclocked.xdut.xhold.xflipp.bottom) v(xclocked.xdut.xhold.xflipn.top) v(xclocked.xdut.xhold.xflipn.bottom)
save v(xclocked.xadcswp.top) v(xclocked.xadcswp.bottom) v(xclocked.xadcswn.top) v(xclocked.xadcswn.bottom)
save v(xp) v(xn) v(vcmfb) v(vcmfb_in) v(voutp) v(voutn) v(xpo) v(xno) i(vtp) i(vtn) i(vtc) v(stepflag)
save v(xhold.xflipp.top) v(xhold.xflipp.bottom) v(xhold.xflipn.top) v(xhold.xflipn.bottom)
save v(xadcswp.top) v(xadcswp.bottom) v(xadcswn.top) v(xadcswn.bottom)

* A 1 GH inductor in transient makes the timestep collapse, so the DC
* paths are shorted for the clocked run and set to 10 H for the step,
* where they carry less than 0.1% of the held charge in 80 ns.
foreach inductor lxp lxn lfp lfn lbfp lbfn lbap lban
  alter $inductor = 1n
end
set previous = $curplot
tran 0.1n 2.4u 0 0.5n
strcmp unchanged $curplot $previous
if $unchanged = 0
  echo "error: clocked run failed"
  quit 1
end

* Samples are read from a uniform copy of the run so that no measure
* prints intermediate values; the last two holds end at 2.3 and 2.4 us.
linearize $clocked_nodes
let last = floor(2.399u / 0.1n + 0.5)
let early = floor(2.299u / 0.1n + 0.5)
let points = 0
let points = length(time)
if points <= last
  echo "error: clocked run ended early"
  quit 1
end
let index = 1
while index <= 13
  let drift = v($clocked_nodes[$&index])[last] - v($clocked_nodes[$&index])[early]
  if abs(drift) > 1m
    echo "error: $clocked_nodes[$&index] still moves by $&drift V over the last cycle"
    quit 1
  end
  let held[index - 1] = v($clocked_nodes[$&index])[last]
  let index = index + 1
end

alter vhxp dc = held[0] - held[3]
alter vhxn dc = held[1] - held[4]
alter vhfp dc = held[2] - held[3]
alter vhfn dc = held[2] - held[4]
alter vhbfp dc = held[5] - held[6]
alter vhbfn dc = held[7] - held[8]
alter vhbap dc = held[9] - held[10]
alter vhban dc = held[11] - held[12]
foreach inductor lxp lxn lfp lfn lbfp lbfn lbap lban
  alter $inductor = 1g
end

* ------------------------------------------------------------------
* Operating point against the held values
* ------------------------------------------------------------------

set previous = $curplot
op
strcmp unchanged $curplot $previous
if $unchanged = 0
  echo "error: no operating point"
  quit 1
end
let step_check[0] = v(stepflag)
let index = 1
while index <= 13
  let static[index - 1] = v($static_nodes[$&index])
  let index = index + 1
end
let deviation = static - held
echo "held and static values: xp xn vcmfb voutp voutn, then top and bottom of the flip and ADC switches' boost capacitors"
print held static deviation
let index = 1
while index <= 13
  if abs(deviation[index - 1]) > 5m | abs(static[index - 1]) > 10
    echo "error: operating point is off the held value at $static_nodes[$&index]"
    quit 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------
* Loop gains, Tian's double injection
* ------------------------------------------------------------------

alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1k 10g
set voltage_run = $curplot
let tv = -(v(xp) - v(xn)) / (v(xpo) - v(xno))

alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 1k 10g
set current_run = $curplot
let ti = (1 + i(vtp) - i(vtn)) / (i(vtn) - i(vtp))

alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 40 1k 10g
set cm_voltage_run = $curplot
let tv = -v(vcmfb) / v(vcmfb_in)

alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(vtc)) / (-i(vtc))
let tv = {$cm_voltage_run}.tv
let cm_loop = (tv * ti - 1) / (tv + ti + 2)
let tv = {$voltage_run}.tv
let ti = {$current_run}.ti
let loop = (tv * ti - 1) / (tv + ti + 2)
alter @itc[acmag] = 0

* loop gain for the datasheet's plot
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop_gain.txt loop_db loop_deg

* ------------------------------------------------------------------
* Margins at the first fall through 0 dB
* ------------------------------------------------------------------
* interpolated in log frequency; the differential loop prints pm_deg and
* the common-mode loop cm_pm_deg
foreach gain loop cm_loop
  if $gain eq loop
    set prefix = ""
  else
    set prefix = "cm_"
  end
  let gain_db = db($gain)
  let gain_phase = 180 / pi * cph($gain)
  let low_db = -1e3
  let start_phase = 1e3
  let low_db = gain_db[0]
  let start_phase = gain_phase[0]
  if abs(start_phase) > 30 | low_db < 0
    echo "error: $gain of $&low_db dB at $&start_phase deg at 1 kHz is not negative feedback"
    quit 1
  end

  let points = 0
  let points = length(gain_db)
  let index = 1
  while index < points
    if gain_db[index] < 0
      break
    end
    let index = index + 1
  end
  if index >= points | points < 2
    echo "error: $gain never crosses unity"
    quit 1
  end
  let margin = -1e3
  let fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
  let below = ln(real(frequency[index - 1]))
  let above = ln(real(frequency[index]))
  let ugf = exp(below + fraction * (above - below)) / 1e6
  let margin = 180 + gain_phase[index - 1] + fraction * (gain_phase[index] - gain_phase[index - 1])
  if margin < -360 | margin > 360
    echo "error: no phase at the unity-gain frequency of $gain"
    quit 1
  end
  echo "{$prefix}pm_deg = $&margin"
  echo "{$prefix}ugf_mhz = $&ugf"
  echo "{$prefix}gain_db = $&low_db"
end

* ------------------------------------------------------------------
* Step check
* ------------------------------------------------------------------
if step_check[0] > 0.5
  * 1 mV differential step in series with the OTA inputs; its overshoot
  * gives the damping of a second-order loop and so a phase margin
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @vtp[pulse] = [ 0 0.5m 20n 10p 10p 1u 2u ]
  alter @vtn[pulse] = [ 0 -0.5m 20n 10p 10p 1u 2u ]
  foreach inductor lxp lxn lfp lfn lbfp lbfn lbap lban
    alter $inductor = 10
  end
  set previous = $curplot
  tran 5p 80n 0 10p
  strcmp unchanged $curplot $previous
  if $unchanged = 0
    echo "error: step run failed"
    quit 1
  end
  linearize v(voutp) v(voutn)
  let points = 0
  let points = length(time)
  if points < 16001
    echo "error: step run ended early"
    quit 1
  end
  let out = v(voutp) - v(voutn)
  let initial = 1e3
  let final = -1e3
  let initial = out[3800]
  let final = out[16000]
  let swing = final - initial
  if abs(swing) < 0.1m | abs(swing) > 0.1
    echo "error: step response of $&swing V cannot be read"
    quit 1
  end
  if swing > 0
    let peak = vecmax(out[4000,16000])
  else
    let peak = vecmin(out[4000,16000])
  end
  let overshoot = (peak - final) / swing
  echo "step of $&swing V, overshoot $&overshoot"

  * an overshoot below 0.1% cannot be told from the settling tail, so the
  * figure is then a lower bound
  if overshoot < 1m
    echo "note: overshoot below 0.1%, pm_step_deg is a lower bound"
    let overshoot = 1m
  end
  let log_os = ln(overshoot)
  let zeta = -log_os / sqrt(pi^2 + log_os^2)
  let pm_step = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  echo "pm_step_deg = $&pm_step"
end
.endc
.end
