* ------------------------------------------------------------------
* thrum_cmfb.spice
* Switched-capacitor common-mode feedback with preset
* ------------------------------------------------------------------

.subckt thrum_cmfb outp outn vcmfb vcm vbn_ref p1 p1b p2 p2b run vdd vss

* ------------------------------------------------------------------
* Sense capacitors, 100 fF
* ------------------------------------------------------------------
* bottom plate (c1) on the outputs, so its substrate parasitic sits on a
* driven node and not on vcmfb
xcsp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* ------------------------------------------------------------------
* Refresh capacitors, equal to the sense capacitors
* ------------------------------------------------------------------
* charged to vcm - vbn_ref in hold and laid across the sense capacitors in
* track, where the outputs are shorted and a kick costs nothing
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* charge in hold
xnhbp rbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphbp rbp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhbn rbn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphbn rbn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhtp rtp p2 vbn_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphtp rtp p2b vbn_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhtn rtn p2 vbn_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphtn rtn p2b vbn_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share in track
xntbp rbp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptbp rbp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntbn rbn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptbn rbn p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnttp rtp p1 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpttp rtp p1b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnttn rtn p1 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpttn rtn p1b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Preset while run is low
* ------------------------------------------------------------------
* holds the sense capacitors near vcm - vbn_ref and the outputs near vcm,
* so the loop settles within 5 cycles of run
xrin runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrip runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output preset, about 25 kohm at tt
* The OTA's common-mode imbalance while the bias starts or stops returns
* through these switches into vcm, which the ADC shares, so they are weak.
xnsop outp runb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsop outp run  vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnson outn runb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpson outn run  vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output clamps to vss
* With the gate one PMOS threshold below vcm while run is low, each clamp
* takes the output's start-up excess to vss and holds it near vcm, where
* the weak preset alone cannot. The gate sits at vdd while run is high.
xclampp vss clampg outp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xclampn vss clampg outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* clamp gate reference, a clamp replica from vcm
* The sink's gate is on vcm, not on a bias line, so the reference is in
* place before en rises. It runs at every state of run; vcm's load still
* falls when run rises, as the clamps stop drawing from vcm through the
* preset switches. The clamp gate's charge at run falling leaves
* through the sink to vss, not into vcm. The replica is four clamp fingers,
* so a clamp with its output at vcm passes 2.5 times the sink current.
xrep    clampref clampref vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrsink  clampref vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp gate to the reference while run is low, to vdd while it is high
xcgn    clampg runb clampref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgoff  clampg runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcmfb to vbn_ref
xnsfb vcmfb runb vbn_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsfb vcmfb run  vbn_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
