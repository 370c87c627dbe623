* ------------------------------------------------------------------
* thrum_bias.spice
* Cascode bias distribution from the 20 uA bench current
* ------------------------------------------------------------------

.subckt thrum_bias ibias en vbp vbpc vbnc vbn vbn_ref vdd vss

* ------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------
xeni  enb   en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp  enb   en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Input reference, 20 uA
* ------------------------------------------------------------------
* cascoded like the sinks, so its mirrors copy it at a 0.4 V drain
xnd  nd1   ibias vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=2.4 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xncr ibias vbnc  nd1 vss sky130_fd_pr__nfet_01v8 w=14.22 l=0.8 nf=2 ad=2.062 as=4.124 pd=14.8 ps=29.6

* ------------------------------------------------------------------
* Top-source gate, one 30 uA unit
* ------------------------------------------------------------------
* exact copy of an OTA top-source unit under a PMOS cascode replica, so
* every PMOS unit of the OTA carries this current
xm1   m1c  ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c  bp   vbnc  m1c vss sky130_fd_pr__nfet_01v8 w=21.33 l=0.8 nf=2 ad=3.093 as=6.186 pd=21.91 ps=43.82
xsen  vbp  en    bp  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcr  vbp  vbpc  pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=66.7 l=1 nf=7 ad=11.05 as=11.05 pd=78.55 ps=78.55
xpd   pd1  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpoff vbp  en    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Sink gate, one 30 uA unit
* ------------------------------------------------------------------
* a PMOS unit feeds an exact copy of an OTA sink unit, so the sinks take
* exactly what the tail and top sources give and vcmfb settles at vbn_ref
xps   ps1  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpsc  nref vbpc  ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=66.7 l=1 nf=7 ad=11.05 as=11.05 pd=78.55 ps=78.55
xnsc  nref vbnc  ns1 vss sky130_fd_pr__nfet_01v8 w=21.33 l=0.8 nf=2 ad=3.093 as=6.186 pd=21.91 ps=43.82
xns   ns1  nref  vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnsoff nref enb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the sink gates and the CMFB reference take it through 10 kohm each,
* which with their gate load filters bias noise out of the sinks
xrbn  nref vbn     vss sky130_fd_pr__res_high_po w=0.69 l=21
xrbr  nref vbn_ref vss sky130_fd_pr__res_high_po w=0.69 l=21

* ------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------
* replica of the PMOS cascode at its current density, lowered by 20 uA
* through 15 kohm, so the top sources keep about 0.3 V across them
xm2  vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=2.4 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xrpc vdd  rpc   vdd sky130_fd_pr__res_high_po w=0.69 l=31
xpcd vbpc vbpc  rpc vdd sky130_fd_pr__pfet_01v8_lvt w=44.4 l=1 nf=4 ad=6.44 as=9.66 pd=45.56 ps=68.34

* ------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------
* replica of the NMOS cascode raised by 20 uA through 15 kohm, which puts
* the folding nodes at 0.28 V (ff_hot) to 0.36 V (ss_hot)
xpm3    vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xncd    vbnc vbnc rnc vss sky130_fd_pr__nfet_01v8 w=14.22 l=0.8 nf=2 ad=2.062 as=4.124 pd=14.8 ps=29.6
xrnc    rnc  vss  vss sky130_fd_pr__res_high_po w=0.69 l=31
xnccoff vbnc enb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: vbnc and vbp hold each other off at zero current, so while
* vbnc sits below an NMOS threshold xst pulls vbp down, and xsten opens
* the path while en is low. Once vbnc is up the sense inverter still draws
* 0.94 uA at ff_hot, where vdd - vbnc (1.02 V) is above the PMOS threshold,
* and under 5 nA at tt, ss_cold and ss_hot.
xsup  stg  vbnc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsun  stg  vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst   vbp  stg  st1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsten st1  en   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
