Thrum start-up: cycles until the output common mode settles
* ------------------------------------------------------------------
* startup.sp
* Common-mode cycles after start-up
* ------------------------------------------------------------------

.include $ROOT/benches/thrum_bench.spice

vdd vdd 0 pwl(0 0 200n {vdd})

* Two fixtures start together, the second with its sense capacitors
* 100 mV off. The co-simulated sequencer cannot be restarted by reset,
* so the offset start shares the normal one's transient.
xfix    sigp sign clks ens runs vcms        voutp        voutn        adcp        adcn        hold        vdd 0 thrum_fixture
xoffset sigp sign clks ens runs offset_vcms offset_voutp offset_voutn offset_adcp offset_adcn offset_hold vdd 0 thrum_fixture

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* reset is released at the end of the supply ramp and enable rises
* between clock edges; the clock runs from the start, as the chip's does
vclk clks    0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vrst resets  0 pwl(0 0 200n 0 200.2n {vdd})
vena enables 0 pwl(0 0 250n 0 250.2n {vdd})
vvcm vcms    0 0.8
vsp  sigp    0 0.8
vsn  sign    0 0.8

* ------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------
* rtl/thrum_seq.sv in Icarus drives en and run of both fixtures
ain  [clks resets enables] [clock_d rst_n_d enable_d] logic_in
aseq [clock_d rst_n_d enable_d] [en_d run_d ready_d] sequencer
aout [en_d run_d] [ens runs] logic_out

* the offset fixture's vcm sits 100 mV high while run is low
avcm [run_d] [offset_vcms] vcm_preset

* XSPICE delays default to 1 ns. The bridges are set near zero, and the
* logic to the clock-to-output of sky130_fd_sc_hd__dfrtp_1 at tt.
.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer  d_cosim simulation="ivlng" sim_args=["thrum_seq.vvp"] delay=0.3n
.model logic_out  dac_bridge out_low=0   out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model vcm_preset dac_bridge out_low=0.9 out_high=0.8   out_undef=0.8     t_rise=0.2n t_fall=0.2n

.control
set num_threads=1

* ------------------------------------------------------------------
* Sequencer build
* ------------------------------------------------------------------
* The build writes a small control file only when iverilog succeeds.
* Sourcing a missing file stops ngspice, whereas d_cosim hangs on a
* missing .vvp. remcirc drops the empty circuit that source makes.
shell sh $ROOT/benches/thrum_seq_build.sh $ROOT
let sequencer_built = 0
source thrum_seq_built.cir
remcirc
if sequencer_built = 0
  echo "error: the sequencer did not build"
  quit 1
end

* ------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------
* ngspice lowers trtol from 7 to 1 for any XSPICE device. Only bridges
* and logic are added here, so the analog part keeps the other benches'
* time-step control.
set xtrtol=7
save v(voutp) v(voutn) v(hold) v(xfix.vcm) v(xfix.en) v(xfix.run)
save v(offset_voutp) v(offset_voutn) v(offset_hold)
tran 0.1n 2.86u 0 0.5n

* en and run as the track-and-hold receives them
let ten = -1
meas tran ten when v(xfix.en)=0.8 rise=1
if ten < 0
  echo "error: en never rose"
  quit 1
end
let trun = -1
meas tran trun when v(xfix.run)=0.8 rise=1
if trun < 0
  echo "error: run never rose"
  quit 1
end

* vcm is shared with the ADC, so its push by the start-up is judged
let vcm_error = abs(v(xfix.vcm) - 0.8)
let push = -1
meas tran push max vcm_error from=$&ten
if push < 0
  echo "error: no vcm record after en"
  quit 1
end
let vcm_push_mv = push * 1000

* ------------------------------------------------------------------
* Held common mode, cycle by cycle
* ------------------------------------------------------------------
* The phase generator releases run on the next rising clock edge, so the
* first whole hold ends one to two periods after run rises. Each later
* hold must end one period after the one before.
let normal_cm = (v(voutp) + v(voutn)) / 2
let offset_cm = (v(offset_voutp) + v(offset_voutn)) / 2
let held = vector(38) * 0
let fixture = 0
while fixture < 2
  if fixture = 0
    set hold_node = hold
    set cm_vector = normal_cm
  else
    set hold_node = offset_hold
    set cm_vector = offset_cm
  end

  let tprevious = trun
  let cycle = 0
  while cycle < 19
    let tstart = tprevious + 50n
    if cycle = 0
      let tstart = trun
    end
    let thold = -1
    meas tran thold when v($hold_node)=0.8 fall=1 td=$&tstart
    if thold < 0
      echo "error: no end of hold $&cycle on $hold_node"
      quit 1
    end
    let gap = thold - tprevious
    if cycle = 0
      if gap > 250n
        echo "error: first hold on $hold_node ends $&gap s after run"
        quit 1
      end
    else
      if gap < 90n
        echo "error: hold $&cycle on $hold_node is short"
        quit 1
      end
      if gap > 110n
        echo "error: hold $&cycle on $hold_node is missing"
        quit 1
      end
    end
    let tprevious = thold

    let tread = thold - 1n
    let cm = 1e9
    meas tran cm find $cm_vector at=$&tread
    if cm > 1e8
      echo "error: no common mode read at $&tread"
      quit 1
    end
    let held[fixture * 19 + cycle] = cm
    let cycle = cycle + 1
  end
  let fixture = fixture + 1
end

* ------------------------------------------------------------------
* Settling against the normal start's final value
* ------------------------------------------------------------------
let final = held[18]
if abs(final - 0.8) > 0.05
  echo "error: final common mode $&final is not within 50 mV of vcm"
  quit 1
end

let worst = 0
let fixture = 0
while fixture < 2
  let cycles = -1
  let cycle = 0
  while cycle < 19
    let cm = held[fixture * 19 + cycle]
    if abs(cm - final) > 0.01
      let cycles = -1
    end
    if abs(cm - final) <= 0.01
      if cycles < 0
        let cycles = cycle + 1
      end
    end
    let cycle = cycle + 1
  end

  if cycles < 0
    echo "error: common mode not settled after 19 cycles in fixture $&fixture"
    quit 1
  end
  if fixture = 0
    echo "normal start: settled after $&cycles cycles"
  else
    echo "offset start: settled after $&cycles cycles"
    echo "cm_cycles_offset = $&cycles"
  end
  if cycles > worst
    let worst = cycles
  end
  let fixture = fixture + 1
end

echo "cm_cycles = $&worst"
echo "vcm_push_mv = $&vcm_push_mv"
.endc
.end
