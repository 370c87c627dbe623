Sequencer through d_cosim with the start-up bench's bridges
* ------------------------------------------------------------------
* seq_cosim.sp
* Co-simulated sequencer alone, for its port order
* ------------------------------------------------------------------

* The test replaces ROOT with the project, or with a copy of its
* sequencer files. enable rises at 250 ns between clock edges.

.param vdd=1.8

vclk clks    0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vrst resets  0 pwl(0 0 200n 0 200.2n {vdd})
vena enables 0 pwl(0 0 250n 0 250.2n {vdd})

ain  [clks resets enables] [clock_d rst_n_d enable_d] logic_in
aseq [clock_d rst_n_d enable_d] [en_d run_d ready_d] sequencer
aout [en_d run_d ready_d] [ens runs readys] logic_out

.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="ivlng" sim_args=["thrum_seq.vvp"] delay=0.3n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.control
set num_threads=1
shell sh ROOT/benches/thrum_seq_build.sh ROOT
let sequencer_built = 0
source thrum_seq_built.cir
remcirc
if sequencer_built = 0
  echo "error: the sequencer did not build"
  quit 1
end

tran 0.1n 2.2u
meas tran t_en    when v(ens)=0.9    rise=1
meas tran t_run   when v(runs)=0.9   rise=1
meas tran t_ready when v(readys)=0.9 rise=1
.endc
.end
