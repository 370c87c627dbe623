* ------------------------------------------------------------------
* thrum_bootsw.spice
* Bootstrapped NMOS sampling switch
* ------------------------------------------------------------------

* Connect vin to the driven side. It supplies the gate charge at
* turn-on and takes a small kick when the bottom plate is discharged.

.subckt thrum_bootsw vin vout on onb vdd vss

* ------------------------------------------------------------------
* Main switch
* ------------------------------------------------------------------

xmain      vin    gate   vout   vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ low Vt and 10 um keep Ron under 135 ohm at every corner, a fifth of the 630 ohm tracking budget

* ------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------

xboost     top    bottom        sky130_fd_pr__cap_mim_m3_1   w=12  l=12                                          $ about ten times the gate node, so the gate sits about 0.87 vdd above vin
cbottom    bottom vss    10f                                                                                     $ estimate of the bottom-plate parasitic
ctop       top    vss    5f                                                                                      $ estimate of wiring and n-well load

* ------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------

xcharge    vdd    gate   top    top  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ holds top at vdd while the gate is still low at turn-on
xdischarge bottom onb    vss    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ weak, so the gate is off before the bottom plate pulls on vin

* ------------------------------------------------------------------
* Boost path
* ------------------------------------------------------------------

* pgate rests at vdd, not at top, so no device on it sees more than
* the supply once on has fallen.

xtopsw     gate   pgate  top    top  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ sets the turn-on time, under 0.5 ns at ss_cold
xbottomsw  bottom gate   vin    vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ carries the gate charge from vin without lagging the gate
xjoin      vin    on     bottom vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ minimum, keeps the floating bottom plate from dipping below vss before xbottomsw conducts
xstart     pgate  on     bottom vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ low Vt, so pgate starts down early in the on edge
xfollow    pgate  gate   bottom vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ keeps pgate on the bottom plate, so xtopsw sees only the boost
xpark      pgate  on     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcancelp   pgate  onb    pgate  vss  sky130_fd_pr__nfet_01v8     w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ dummy, its onb edge cancels the on edge coupled in through xstart and xpark

* ------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------

* mid is lifted to vdd while the switch is closed, which keeps the
* cascode drain-source voltage near vin instead of vin plus a threshold.
* xcascode sits in its own p-well on mid, over a deep n-well on vdd, so
* its drain junction never holds the boosted gate against vss. At
* turn-on xlift and xcascode charge the gate from vdd before the
* capacitor takes over, which keeps top within vdd of the gate.

xcascode   gate   vdd    mid    mid  sky130_fd_pr__nfet_01v8     w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ wide to hold down the drain overshoot at turn-off
cwell      mid    vdd    4f                                                                                      $ estimate of the p-well to deep n-well junction
xpull      mid    onb    vss    vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sets the turn-off time, about 0.15 ns
xlift      mid    onb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmidcap    mid    vdd           sky130_fd_pr__cap_mim_m3_1   w=2.5 l=2.5                                         $ holds mid at vdd against the gate edge coupled through the cascode well
xcancelm   mid    on     mid    vss  sky130_fd_pr__nfet_01v8     w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ dummy, its on edge cancels the onb edge coupled in through xpull and xlift

.ends thrum_bootsw
