* ------------------------------------------------------------------
* thrum_phase.spice
* Non-overlapping two-phase clock generator
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------

.subckt thrum_phase_inv a y vdd vss
xn  y     a   vss   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xp  y     a   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
.ends thrum_phase_inv

.subckt thrum_phase_drive a y vdd vss
xn  y     a   vss   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xp  y     a   vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
.ends thrum_phase_drive

.subckt thrum_phase_nor a b y vdd vss
xna y     a   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnb y     b   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpa stack a   vdd   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xpb y     b   stack vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
.ends thrum_phase_nor

.subckt thrum_phase_nand a b y vdd vss
xna y     a   stack vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnb stack b   vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpa y     a   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xpb y     b   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
.ends thrum_phase_nand

* Long channels set the non-overlap, about 0.25 ns a stage at tt.
.subckt thrum_phase_slow a y vdd vss
xn  y     a   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp  y     a   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
.ends thrum_phase_slow

.subckt thrum_phase_pass a y on onb vdd vss
xn  a     on  y     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xp  a     onb y     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends thrum_phase_pass

* ------------------------------------------------------------------
* Generator
* ------------------------------------------------------------------

.subckt thrum_phase clk run p1 p1b p1e p2 p2b hold holdb vdd vss

* clock input
xclockin     clk       clockb              vdd vss  thrum_phase_inv
xclockbuf    clockb    clock               vdd vss  thrum_phase_inv

* run synchroniser
* Clearing is asynchronous and release waits for a rising clock edge,
* so the first hold after run rises is always a whole one.
xrunin       run       runb                vdd vss  thrum_phase_inv
xmasterin    vdd       master clockb clock vdd vss  thrum_phase_pass
xmaster      master    run    masterb      vdd vss  thrum_phase_nand
xmasterfb    masterb   masterfb            vdd vss  thrum_phase_inv
xmasterkeep  masterfb  master clock clockb vdd vss  thrum_phase_pass
xslavein     masterb   slave  clock clockb vdd vss  thrum_phase_pass
xslave       slave     runb   running      vdd vss  thrum_phase_nor
xslavefb     running   stopped             vdd vss  thrum_phase_inv
xslavekeep   stopped   slave  clockb clock vdd vss  thrum_phase_pass

* phase requests
xholdreq     clock     stopped holdreq     vdd vss  thrum_phase_nor
xtrackreq    holdreq   trackreq            vdd vss  thrum_phase_inv
xp1req       holdreq   p2late  p1req       vdd vss  thrum_phase_nor
xp2req       trackreq  p1late  p2req       vdd vss  thrum_phase_nor

* p1 lag behind p1e
xlead1       p1req     lead1               vdd vss  thrum_phase_slow
xlead2       lead1     p1reqlate           vdd vss  thrum_phase_slow

* non-overlap, taken from the loaded outputs
xp1delay1    p1        p1delay1            vdd vss  thrum_phase_slow
xp1delay2    p1delay1  p1delay2            vdd vss  thrum_phase_slow
xp1delay3    p1delay2  p1delay3            vdd vss  thrum_phase_slow
xp1delay4    p1delay3  p1late              vdd vss  thrum_phase_slow
xp2delay1    p2        p2delay1            vdd vss  thrum_phase_slow
xp2delay2    p2delay1  p2delay2            vdd vss  thrum_phase_slow
xp2delay3    p2delay2  p2delay3            vdd vss  thrum_phase_slow
xp2delay4    p2delay3  p2late              vdd vss  thrum_phase_slow

* p1e
xp1emid      p1req     p1en                vdd vss  thrum_phase_inv
xp1e1        p1en      p1e                 vdd vss  thrum_phase_inv
xp1e2        p1en      p1e                 vdd vss  thrum_phase_inv

* p1
* The pass gates stand in for the inverter of the complement, so each
* switch sees on and onb cross together.
xp1mid       p1req     p1reqlate p1n       vdd vss  thrum_phase_nor
xp1pass      p1n       p1nd vdd vss        vdd vss  thrum_phase_pass
xp1          p1nd      p1                  vdd vss  thrum_phase_drive
xp1bmid      p1n       p1bn                vdd vss  thrum_phase_inv
xp1b         p1bn      p1b                 vdd vss  thrum_phase_drive

* p2
* p2 falls only once the loaded hold has fallen and holdlate follows it,
* so the converter switches open ahead of the flip switches whatever the
* route load on hold.
xp2mid       p2req     holdlate p2n        vdd vss  thrum_phase_nor
xp2pass      p2n       p2nd vdd vss        vdd vss  thrum_phase_pass
xp21         p2nd      p2                  vdd vss  thrum_phase_inv
xp22         p2nd      p2                  vdd vss  thrum_phase_inv
xp2bmid      p2n       p2bn                vdd vss  thrum_phase_inv
xp2b1        p2bn      p2b                 vdd vss  thrum_phase_inv
xp2b2        p2bn      p2b                 vdd vss  thrum_phase_inv

* hold
* hold is gated by clockb directly, so it falls at the clock edge and the
* converter switches open before p1 can close the output short. The last
* stages are full drivers for the 200 fF route to the converter, where a
* slow holdb lets the ADC switch's mid fall ahead of its gate.
xholdmid     p2req     clockb  holdn       vdd vss  thrum_phase_nand
xholdpass    holdn     holdnd vdd vss      vdd vss  thrum_phase_pass
xhold1       holdnd    hold                vdd vss  thrum_phase_drive
xhold2       holdnd    hold                vdd vss  thrum_phase_drive
xholdbmid    holdn     holdbn              vdd vss  thrum_phase_inv
xholdb1      holdbn    holdb               vdd vss  thrum_phase_drive
xholdb2      holdbn    holdb               vdd vss  thrum_phase_drive

* hold lead on p2, taken from the loaded output
xholddelay1  hold      holddelay1          vdd vss  thrum_phase_slow
xholddelay2  holddelay1 holddelay2         vdd vss  thrum_phase_slow
xholddelay3  holddelay2 holddelay3         vdd vss  thrum_phase_slow
xholddelay4  holddelay3 holdlate           vdd vss  thrum_phase_slow

.ends thrum_phase
