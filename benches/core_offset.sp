Thrum core offset: systematic offset of the drawn core in unity feedback
* ------------------------------------------------------------------
* core_offset.sp
* Systematic offset of the core at its hold point
* ------------------------------------------------------------------

.include $ROOT/cells/thrum_core.spice

.param ibias_current = 20u

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* Kit devices copy the replicas of thrum_bias here, fed by ideal
* currents, so that the core is the only cell of the bench and the row
* is judged on its extraction. vbn and vbn_ref carry no DC current and
* share one node.

* top-source gate, one source unit under the cascode replica
ibp   vbp  0    {ibias_current * 8 / 5.3}
xpcr  vbp  vbpc pd1  vdd sky130_fd_pr__pfet_01v8_lvt w=66.7 l=1 nf=7 ad=11.05 as=11.05 pd=78.55 ps=78.55
xpd   pd1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* PMOS cascode gate
ibpc  vbpc 0    {ibias_current}
xrpc  vdd  rpc  vdd      sky130_fd_pr__res_high_po w=0.69 l=31
xpcd  vbpc vbpc rpc  vdd sky130_fd_pr__pfet_01v8_lvt w=44.4 l=1 nf=4 ad=6.44 as=9.66 pd=45.56 ps=68.34

* NMOS cascode gate
ibnc  vdd  vbnc {ibias_current}
xncd  vbnc vbnc rnc  0   sky130_fd_pr__nfet_01v8 w=14.22 l=0.8 nf=2 ad=2.062 as=4.124 pd=14.8 ps=29.6
xrnc  rnc  0    0        sky130_fd_pr__res_high_po w=0.69 l=31

* sink gate, a source unit into a sink unit under their cascodes
xps   ps1  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpsc  vbn  vbpc ps1  vdd sky130_fd_pr__pfet_01v8_lvt w=66.7 l=1 nf=7 ad=11.05 as=11.05 pd=78.55 ps=78.55
xnsc  vbn  vbnc ns1  0   sky130_fd_pr__nfet_01v8 w=21.33 l=0.8 nf=2 ad=3.093 as=6.186 pd=21.91 ps=43.82
xns   ns1  vbn  0    0   sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

vcm   vcm  0    0.8

* ------------------------------------------------------------------
* Phases in hold
* ------------------------------------------------------------------

vp1   p1   0    0
vp1b  p1b  0    {vdd}
vp2   p2   0    {vdd}
vp2b  p2b  0    0
vrun  run  0    {vdd}

* ------------------------------------------------------------------
* Core in unity feedback
* ------------------------------------------------------------------
* Each side's sampling capacitor is flipped from its output to the
* opposite input, as in hold. The capacitors see no DC path, so each
* holds its charge from track (vcmi - vcm at zero input) as a source in
* series with 1 GH across it.
xcore inp inn outp outn vcmfb vcmfb vcm vbn vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd 0 thrum_core

xcfp1 inn  outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfp2 inn  outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfp3 inn  outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfp4 inn  outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn1 inp  outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn2 inp  outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn3 inp  outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn4 inp  outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vhfp  inn  lfpa -0.3
lfp   lfpa outp 1g
vhfn  inp  lfna -0.3
lfn   lfna outn 1g

* The sense capacitors hold vbn_ref - vcm after refresh, which gives
* vcmfb its DC path from outp alone. A second path from outn would tie
* the two outputs together and hide the offset; the common mode is off
* by half the differential output, well under a millivolt.
esense vcmfb lsensea vbn vcm 1
lsense  lsensea outp 1g

.control
set num_threads=1

* ------------------------------------------------------------------
* Zero input, then a split of the held charges
* ------------------------------------------------------------------
* The sweep solves the split from the zero-input point, so the second
* point needs no operating point of its own.

let split = 1m
set previous = $curplot
dc vhfp -0.3 -0.301 -1m
strcmp unchanged $curplot $previous
if $unchanged = 0
  echo "error: no operating point"
  quit 1
end
let points = length(v(outp))
if points < 2
  echo "error: the split was not solved"
  quit 1
end
let output = v(outp) - v(outn)
let vdd_current = -i(vdd)[0]
let cm = (v(outp)[0] + v(outn)[0]) / 2 - v(vcm)[0]

* ------------------------------------------------------------------
* Alive checks
* ------------------------------------------------------------------
* the loop must follow the split within 1%, so the OTA has gain

echo "supply current $&vdd_current A, output common mode $&cm V from vcm"
if abs(cm) > 50m
  echo "error: output common mode off by $&cm V"
  quit 1
end
if vdd_current < 250u | vdd_current > 2m
  echo "error: supply current of $&vdd_current A"
  quit 1
end
let follow = (output[1] - output[0]) / split
if follow < 0.99 | follow > 1.001
  echo "error: the output follows the split by $&follow"
  quit 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* offset_mv is the differential input (inp - inn) that nulls the output

let offset = -output[0] / follow * 1e3
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
