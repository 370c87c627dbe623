Thrum OTA operating point: saturation margin of every device
* ------------------------------------------------------------------
* ota_op.sp
* OTA saturation margins at the hold point
* ------------------------------------------------------------------

.include $ROOT/cells/thrum_core.spice

vdd vdd 0 {vdd}
ven en  0 {vdd}

* ------------------------------------------------------------------
* OTA at its hold operating point
* ------------------------------------------------------------------
* inputs at vcmi, outputs held at vcm through 1 GH so the .op is not left
* to leakage; vcmfb sits on vbn_ref as the CMFB preset leaves it
.param ibias_current = 20u
bib 0 ibias i = {ibias_current} * max(0, min(1, (v(vdd) - v(ibias)) / 0.2))
rib ibias 0 10meg
xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias
xota  inp inn outp outn vbn_ref vbp vbpc vbnc vbn vdd 0 thrum_ota
vip inp 0 0.5
vin inn 0 0.5
lop outp vop 1e9
lon outn von 1e9
vop vop 0 0.8
von von 0 0.8

.control
set num_threads=1
op
let worst = 10
let margin = abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
echo "xtail1: vds $&@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xinp1: vds $&@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xinn1: vds $&@m.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xsp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsp1.msky130_fd_pr__nfet_01v8[vdsat])
echo "xsp1: vds $&@m.xota.xsp1.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xota.xsp1.msky130_fd_pr__nfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xsp5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsp5.msky130_fd_pr__nfet_01v8[vdsat])
echo "xsp5: vds $&@m.xota.xsp5.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xota.xsp5.msky130_fd_pr__nfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xsn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsn1.msky130_fd_pr__nfet_01v8[vdsat])
echo "xsn1: vds $&@m.xota.xsn1.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xota.xsn1.msky130_fd_pr__nfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xcnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcnp.msky130_fd_pr__nfet_01v8[vdsat])
echo "xcnp: vds $&@m.xota.xcnp.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xota.xcnp.msky130_fd_pr__nfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xcnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcnn.msky130_fd_pr__nfet_01v8[vdsat])
echo "xcnn: vds $&@m.xota.xcnn.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xota.xcnn.msky130_fd_pr__nfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xcpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xcpp: vds $&@m.xota.xcpp.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xcpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xcpn: vds $&@m.xota.xcpn.msky130_fd_pr__pfet_01v8_lvt[vds] vdsat $&@m.xota.xcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xtp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtp1.msky130_fd_pr__pfet_01v8[vdsat])
echo "xtp1: vds $&@m.xota.xtp1.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xota.xtp1.msky130_fd_pr__pfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xtn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtn1.msky130_fd_pr__pfet_01v8[vdsat])
echo "xtn1: vds $&@m.xota.xtn1.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xota.xtn1.msky130_fd_pr__pfet_01v8[vdsat] margin $&margin"
if margin < worst
  let worst = margin
end
if worst > 5
  echo "error: no device margin was read"
  quit 1
end
let worst_mv = worst * 1000
echo "saturation_margin_mv = $&worst_mv"
echo "vfold = $&v(xota.fp)"
echo "vtop = $&v(xota.tp)"
echo "vtail = $&v(xota.tail)"
.endc
.end
