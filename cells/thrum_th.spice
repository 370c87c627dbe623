* ------------------------------------------------------------------
* thrum_th.spice
* Thrum track-and-hold, whole circuit
* ------------------------------------------------------------------

.subckt thrum_th vinp vinn voutp voutn hold holdb clk ibias en run vcm vcmi vdd vss

xphase clk run p1 p1b p1e p2 p2b hold holdb vdd vss thrum_phase
xbias  ibias en vbp vbpc vbnc vbn vbn_ref vdd vss thrum_bias
xhold  vinp vinn xp xn voutp voutn vcmi p1 p1b p1e p2 p2b vdd vss thrum_hold

* xp sits under voutp in hold, so it feeds the inverting input of that side
xcore  xn xp voutp voutn vcmfb vcmfb vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd vss thrum_core

* ------------------------------------------------------------------
* Reference decoupling, 2 pF each
* ------------------------------------------------------------------
* holds vcm and vcmi against the per-cycle charge of the CMFB and the
* top-plate switches behind the reference buffer's output impedance
xdcm1  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcm2  vcm  vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
cwxp  xp    vss 10f
cwxn  xn    vss 10f
cwop  voutp vss 40f
cwon  voutn vss 40f
cwbn  vbn   vss 20f
cwbp  vbp   vss 20f
cwbpc vbpc  vss 20f
cwbnc vbnc  vss 20f

.ends
