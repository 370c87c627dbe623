Thrum noise: integrated differential output noise
* ------------------------------------------------------------------
* noise.sp
* Sampled and hold noise, a .noise estimate
* ------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is a .noise estimate of a clocked circuit. The track
* network gives the noise sampled on Cs, which the flip-around hold passes
* to the output with a gain of one; the static hold network gives the
* noise at the ADC capacitors. The two add as a root sum of squares.

.include $ROOT/benches/thrum_bench.spice

* Sparse, not KLU, which breaks .noise
.option sparse

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Clocked circuit
* ------------------------------------------------------------------
* supplies the charges that the static networks hold on their
* capacitor-only nodes
xclocked sigp sign clks ens runs vcms clocked_outp clocked_outn clocked_adcp clocked_adcn clocked_hold vdd 0 thrum_fixture

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
ven  ens  0 pwl(0 0 5n 0 5.2n {vdd})
vrun runs 0 pwl(0 0 225n 0 225.2n {vdd})
vvcm vcms 0 0.8
vsp  sigp 0 0.805 ac 0
vsn  sign 0 0.795

* ------------------------------------------------------------------
* Track network
* ------------------------------------------------------------------
* input switches and top-plate switches closed; the outputs only reach
* the open flip switches and the output short, so they get a DC path
rtsp   sigp        track_inp  200
rtsn   sign        track_inn  200
vtcmi  track_ref   0          0.5
rtcmi  track_ref   track_vcmi 1k
ltop   track_outp  vcmref     1g
lton   track_outn  vcmref     1g

* p1 p1b p1e p2 p2b tied for track
xtrack track_inp track_inn track_xp track_xn track_outp track_outn track_vcmi vdd 0 vdd 0 vdd vdd 0 thrum_hold

xtdcmi1 track_vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtdcmi2 track_vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ctwxp   track_xp   0 10f
ctwxn   track_xn   0 10f

* boost capacitors of the closed input switches, set from the clocked run
vtbp  xtrack.xinp.top lbtpa               1.5
lbtp  lbtpa           xtrack.xinp.bottom  1g
vtbn  xtrack.xinn.top lbtna               1.5
lbtn  lbtna           xtrack.xinn.bottom  1g

* sampled voltage across the two Cs, (bp - xp) - (bn - xn)
etbottom track_bottom 0            xtrack.bp xtrack.bn 1
etdiff   track_diff   track_bottom track_xn  track_xp  1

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
iib   0       ibias 20u
rib   ibias   0     10meg
vcmr  vcmref  0     0.8
rcm   vcmref  vcm   1k
vcmir vcmiref 0     0.5
rcmi  vcmiref vcmi  1k

xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias
xhold vinp vinn xp xn voutp voutn vcmi p1 p1b p1e p2 p2b vdd 0 thrum_hold
xcore xn xp voutp voutn vcmfb vcmfb vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd 0 thrum_core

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
* solved with the loop closed and nothing above a few Hz is touched. The
* values are set from the clocked run.
vhxp  xp                 lxpa                -0.3
lxp   lxpa               voutp               1g
vhxn  xn                 lxna                -0.3
lxn   lxna               voutn               1g
vhfp  vcmfb              lfpa                0.01
lfp   lfpa               voutp               1g
vhfn  vcmfb              lfna                0.01
lfn   lfna               voutn               1g
vhbfp xhold.xflipp.top   lbfpa               1.5
lbfp  lbfpa              xhold.xflipp.bottom 1g
vhbfn xhold.xflipn.top   lbfna               1.5
lbfn  lbfna              xhold.xflipn.bottom 1g
vhbap xadcswp.top        lbapa               1.5
lbap  lbapa              xadcswp.bottom      1g
vhban xadcswn.top        lbana               1.5
lban  lbana              xadcswn.bottom      1g

* test current for the feedback factor, and the input of .noise
iop 0 voutp dc 0 ac 0
ion 0 voutn dc 0 ac 0

.control
set num_threads=1

* held nodes of the clocked circuit and the same nodes of the static ones
set clocked_nodes = ( xclocked.xdut.xp xclocked.xdut.xn xclocked.xdut.vcmfb clocked_outp clocked_outn xclocked.xdut.xhold.xflipp.top xclocked.xdut.xhold.xflipp.bottom xclocked.xdut.xhold.xflipn.top xclocked.xdut.xhold.xflipn.bottom xclocked.xadcswp.top xclocked.xadcswp.bottom xclocked.xadcswn.top xclocked.xadcswn.bottom )
set static_nodes = ( xp xn vcmfb voutp voutn xhold.xflipp.top xhold.xflipp.bottom xhold.xflipn.top xhold.xflipn.bottom xadcswp.top xadcswp.bottom xadcswn.top xadcswn.bottom )
set clocked_track = ( xclocked.xdut.xp xclocked.xdut.xn xclocked.xdut.xhold.bp xclocked.xdut.xhold.bn xclocked.xdut.xhold.xinp.top xclocked.xdut.xhold.xinp.bottom xclocked.xdut.xhold.xinn.top xclocked.xdut.xhold.xinn.bottom )
set static_track = ( track_xp track_xn xtrack.bp xtrack.bn xtrack.xinp.top xtrack.xinp.bottom xtrack.xinn.top xtrack.xinn.bottom )

* results that outlive their plots
setplot const
let held = 0 * vector(13) + 1e3
let static = 0 * vector(13) - 1e3
let tracked = 0 * vector(8) + 1e3
let static_tracked = 0 * vector(8) - 1e3
let noise_uv = 0 * vector(2) - 1
let feedback = 0 * vector(2)
let position = 1

* ------------------------------------------------------------------
* Clocked run to a settled hold
* ------------------------------------------------------------------

save v(xclocked.xdut.xp) v(xclocked.xdut.xn) v(xclocked.xdut.vcmfb) v(clocked_outp) v(clocked_outn)
save v(xclocked.xdut.xhold.xflipp.top) v(xclocked.xdut.xhold.xflipp.bottom) v(xclocked.xdut.xhold.xflipn.top) v(xclocked.xdut.xhold.xflipn.bottom)
save v(xclocked.xadcswp.top) v(xclocked.xadcswp.bottom) v(xclocked.xadcswn.top) v(xclocked.xadcswn.bottom)
save v(xclocked.xdut.xhold.bp) v(xclocked.xdut.xhold.bn)
save v(xclocked.xdut.xhold.xinp.top) v(xclocked.xdut.xhold.xinp.bottom) v(xclocked.xdut.xhold.xinn.top) v(xclocked.xdut.xhold.xinn.bottom)
save v(xp) v(xn) v(vcmfb) v(voutp) v(voutn)
save v(xhold.xflipp.top) v(xhold.xflipp.bottom) v(xhold.xflipn.top) v(xhold.xflipn.bottom)
save v(xadcswp.top) v(xadcswp.bottom) v(xadcswn.top) v(xadcswn.bottom)
save v(track_xp) v(track_xn) v(xtrack.bp) v(xtrack.bn)
save v(xtrack.xinp.top) v(xtrack.xinp.bottom) v(xtrack.xinn.top) v(xtrack.xinn.bottom)

* a 1 GH inductor in transient makes the timestep collapse, so the DC
* paths are shorted for the clocked run
foreach inductor lxp lxn lfp lfn lbfp lbfn lbap lban lbtp lbtn ltop lton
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
* prints intermediate values. The last two holds end at 2.3 and 2.4 us,
* and the last track ends at 2.35 us.
linearize $clocked_nodes $clocked_track
let last = floor(2.399u / 0.1n + 0.5)
let early = floor(2.299u / 0.1n + 0.5)
let track_end = floor(2.349u / 0.1n + 0.5)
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
let index = 1
while index <= 8
  let tracked[index - 1] = v($clocked_track[$&index])[track_end]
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
alter vtbp dc = tracked[4] - tracked[5]
alter vtbn dc = tracked[6] - tracked[7]
foreach inductor lxp lxn lfp lfn lbfp lbfn lbap lban lbtp lbtn ltop lton
  alter $inductor = 1g
end

* ------------------------------------------------------------------
* Operating points against the clocked run
* ------------------------------------------------------------------

set previous = $curplot
op
strcmp unchanged $curplot $previous
if $unchanged = 0
  echo "error: no operating point"
  quit 1
end
let index = 1
while index <= 13
  let static[index - 1] = v($static_nodes[$&index])
  let index = index + 1
end
let index = 1
while index <= 8
  let static_tracked[index - 1] = v($static_track[$&index])
  let index = index + 1
end
let deviation = static - held
let track_deviation = static_tracked - tracked
echo "hold: xp xn vcmfb voutp voutn, then top and bottom of the flip and ADC switches' boost capacitors"
print held static deviation
echo "track: xp xn bp bn, then top and bottom of the input switches' boost capacitors"
print tracked static_tracked track_deviation
let index = 1
while index <= 13
  if abs(deviation[index - 1]) > 5m | abs(static[index - 1]) > 10
    echo "error: operating point is off the held value at $static_nodes[$&index]"
    quit 1
  end
  let index = index + 1
end
let index = 1
while index <= 8
  if abs(track_deviation[index - 1]) > 5m | abs(static_tracked[index - 1]) > 10
    echo "error: operating point is off the tracked value at $static_track[$&index]"
    quit 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------
* Feedback factor
* ------------------------------------------------------------------
* only for the note on the top-plate charge at the end
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac lin 1 1meg 1meg
let ratio = (v(xp) - v(xn)) / (v(voutp) - v(voutn))
let feedback[0] = mag(ratio)
alter @iop[acmag] = 0
alter @ion[acmag] = 0

* ------------------------------------------------------------------
* Track noise, sampled on Cs
* ------------------------------------------------------------------

* the noise vectors are not in the save list above
save all
noise v(track_diff) vsp dec 20 1k 10g
let noise_uv[0] = onoise_total * 1e6
if not(noise_uv[0] > 0 & noise_uv[0] < 1e4)
  echo "error: no track noise"
  quit 1
end

* ------------------------------------------------------------------
* Hold noise at the ADC capacitors
* ------------------------------------------------------------------

noise v(adcp, adcn) iop dec 20 1k 10g
let noise_uv[1] = onoise_total * 1e6
if not(noise_uv[1] > 0 & noise_uv[1] < 1e4)
  echo "error: no hold noise"
  quit 1
end

* ------------------------------------------------------------------
* Bias resistors
* ------------------------------------------------------------------
* Each poly resistor of thrum_bias must show noise at the node it feeds,
* because a zero is a model failure and not a quiet resistor. The counter
* lives in the constants plot, as every noise run opens new plots.
set nodes = ( vbn vbn_ref vbpc vbnc )
foreach resistor xrbn xrbr xrpc xrnc
  noise v($nodes[$&position]) iop dec 10 1k 1g 1
  let share = 0
  let share = onoise_total_r.xbias.{$resistor}.rbody
  if not(share > 1n)
    echo "error: $resistor of thrum_bias makes no noise"
    quit 1
  end
  let share_uv = share * 1e6
  echo "$resistor: $&share_uv uV rms at $nodes[$&position]"
  setplot const
  let position = position + 1
end

* ------------------------------------------------------------------
* Results
* ------------------------------------------------------------------

setplot const

* The track network leaves out the charge that the top-plate parasitics
* (mostly the OTA input) sample with Cs, which scales its power by 1 / beta,
* so the track part is referred through the measured feedback factor.
let beta = feedback[0]
if not(beta > 0.1 & beta <= 1)
  echo "error: feedback factor $&beta is out of range"
  quit 1
end
let vn_track = noise_uv[0] / sqrt(beta)
let vn_hold = noise_uv[1]
let vn = sqrt(vn_track^2 + vn_hold^2)
echo "beta = $&beta"
echo "vn_uv = $&vn"
echo "vn_track_uv = $&vn_track"
echo "vn_hold_uv = $&vn_hold"
.endc
.end
