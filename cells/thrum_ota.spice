* ------------------------------------------------------------------
* thrum_ota.spice
* Fully differential folded-cascode OTA, PMOS input
* ------------------------------------------------------------------

.subckt thrum_ota inp inn outp outn vcmfb vbp vbpc vbnc vbn vdd vss

* ------------------------------------------------------------------
* Tail, 120 uA
* ------------------------------------------------------------------
* four units of the 30 uA pfet_01v8 source, L = 2 for output resistance;
* 48 um wide so under 0.2 V of saturation voltage fits under the pair
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* ------------------------------------------------------------------
* Input pair, 60 uA a side
* ------------------------------------------------------------------
* pfet_01v8_lvt for headroom above a 0.5 V input; 4 x 50/0.75 a side gives
* 150 um2 for the 10.89 mV um coefficient, near weak inversion for gm/Id;
* L = 0.75 rather than 0.5 doubles the pair's output resistance
xinp1 fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinp2 fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinp3 fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinp4 fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinn1 fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinn2 fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinn3 fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99
xinn4 fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99

* ------------------------------------------------------------------
* Folding sinks, 150 uA a side
* ------------------------------------------------------------------
* five 30 uA units of 24/2.4 a side (288 um2); a wider unit lowers the
* saturation voltage to under 0.18 V at no cost in offset, because gm_N
* grows as the threshold mismatch falls; the fifth unit is the CMFB's
xsp1 fp vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp2 fp vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp3 fp vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp4 fp vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp5 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn1 fn vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn2 fn vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn3 fn vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn4 fn vbn   vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn5 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2.4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* ------------------------------------------------------------------
* Cascodes, 90 uA a side
* ------------------------------------------------------------------
* wide NMOS cascode runs at 0.12 V saturation voltage or less, so the output
* can reach 0.55 V over a folding node of 0.28 V to 0.36 V; L = 0.8 for gain
xcnp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=64 l=0.8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcnn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=64 l=0.8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* low-threshold PMOS cascode leaves room for a 1.05 V output at 1.62 V;
* L = 1 for intrinsic gain, which sets the upper half of the output resistance;
* 200 um wide for 0.15 V of saturation voltage at ss_hot
xcpp outp vbpc tp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xcpn outn vbpc tn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* ------------------------------------------------------------------
* Top sources, 90 uA a side
* ------------------------------------------------------------------
* three 30 uA units a side, 288 um2 of pfet_01v8 at under 0.2 V of
* saturation voltage, so each keeps 0.1 V of margin at 0.3 V across it
xtp1 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtp2 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtp3 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn1 tn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn2 tn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xtn3 tn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

.ends
