* ------------------------------------------------------------------
* phase_loads.spice
* Gate and wire loads of the phases in thrum_th
* ------------------------------------------------------------------

* Every switch gate on the phases except the bootstrapped switches, which
* each bench places itself, with the route of hold and holdb to the
* converter. Sources and drains sit on vcm; vsw is the PMOS bulk.
.subckt thrum_phase_loads p1 p1b p1e p2 p2b hold holdb vcm vsw

* p1 and p1b: output short, CMFB track switches
xshortn  vcm     p1      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshortp  vcm     p1b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackn1 vcm     p1      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackn2 vcm     p1      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackn3 vcm     p1      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackn4 vcm     p1      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackp1 vcm     p1b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackp2 vcm     p1b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackp3 vcm     p1b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackp4 vcm     p1b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwirep1  p1      0       30f
cwirep1b p1b     0       30f

* p1e: top-plate switches
xtopp    vcm     p1e     vcm 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn    vcm     p1e     vcm 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwirep1e p1e     0       20f

* p2 and p2b: CMFB hold switches
xholdn1  vcm     p2      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn2  vcm     p2      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn3  vcm     p2      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn4  vcm     p2      vcm 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp1  vcm     p2b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp2  vcm     p2b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp3  vcm     p2b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp4  vcm     p2b     vcm vsw  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwirep2  p2      0       30f
cwirep2b p2b     0       30f

* hold and holdb: route to the converter
croute   hold    0       200f
crouteb  holdb   0       200f

.ends
