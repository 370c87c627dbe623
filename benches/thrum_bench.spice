* ------------------------------------------------------------------
* thrum_bench.spice
* Testbench fixture: sources, ADC load, track-and-hold
* ------------------------------------------------------------------

.include $ROOT/cells/thrum_core.spice
.include $ROOT/cells/thrum_th.spice

* bias current; the crossings set it at the ends of its tolerance
.param ibias_current = 20u

* ------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------
* sigp, sign, clks, ens, runs and vcms are the far ends of the source
* impedances; the deck drives them from ideal sources
.subckt thrum_fixture sigp sign clks ens runs vcms voutp voutn adcp adcn hold vdd vss

* source impedances
rsp  sigp vinp 200
rsn  sign vinn 200
rclk clks clk  200
ren  ens  en   200
rrun runs run  200

* references behind 1 kohm
vvcmi vcmisrc vss 0.5
rvcm  vcms    vcm  1k
rvcmi vcmisrc vcmi 1k

* bias current, 10 Mohm source
* the source stops 0.2 V short of vdd, as the chip's PMOS mirror does;
* an ideal source drives ibias to tens of volts while the supply ramps
bib vss ibias i = {ibias_current} * max(0, min(1, (v(vdd) - v(ibias)) / 0.2))
rib ibias vss 10meg

xdut vinp vinn voutp voutn hold holdb clk ibias en run vcm vcmi vdd vss thrum_th

* ADC input a side: a closed-in-hold copy of the input switch and 1 pF
xadcswp voutp adcp hold holdb vdd vss thrum_bootsw
xadcswn voutn adcn hold holdb vdd vss thrum_bootsw
xadccp  adcp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadccn  adcn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* route of hold and holdb to the converter
croute  hold  vss 200f
crouteb holdb vss 200f

.ends
