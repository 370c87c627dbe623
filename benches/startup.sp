Thrum start-up: cycles until the output common mode settles, twice
* ------------------------------------------------------------------
* startup.sp
* Common-mode cycles after two starts, vcm push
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
* between clock edges; the clock runs from the start, as the chip's does.
* enable falls once the first start has settled, which clears en and run
* together, and rises again for a second start from the disabled state.
vclk clks    0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
vrst resets  0 pwl(0 0 200n 0 200.2n {vdd})
vena enables 0 pwl(0 0 250n 0 250.2n {vdd} 2850n {vdd} 2850.2n 0 3250n 0 3250.2n {vdd})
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
tran 0.1n 5.26u 0 0.5n

* en and run as the track-and-hold receives them
let ten = -1
meas tran ten when v(xfix.en)=0.8 rise=1
let trun = -1
meas tran trun when v(xfix.run)=0.8 rise=1
let toff = -1
meas tran toff when v(xfix.en)=0.8 fall=1
let ten2 = -1
meas tran ten2 when v(xfix.en)=0.8 rise=2
let trun2 = -1
meas tran trun2 when v(xfix.run)=0.8 rise=2
if ten < 0 or trun < 0 or toff < 0 or ten2 < 0 or trun2 < 0
  echo "error: en or run missed an edge"
  quit 1
end
if toff < trun + 2u
  echo "error: en fell before the first start settled"
  quit 1
end

* ------------------------------------------------------------------
* vcm push
* ------------------------------------------------------------------
* vcm is shared with the ADC, so its move at each transition of en is
* judged: the first start, the fall of en and run together, and the
* second start
let vcm_error = abs(v(xfix.vcm) - 0.8)
let push_first = -1
let push_off = -1
let push_second = -1
meas tran push_first max vcm_error from=$&ten to=$&toff
meas tran push_off max vcm_error from=$&toff to=$&ten2
meas tran push_second max vcm_error from=$&ten2
if push_first < 0 or push_off < 0 or push_second < 0
  echo "error: no vcm record after an edge of en"
  quit 1
end
let push = max(push_first, max(push_off, push_second))
let vcm_push_mv = push * 1000

* ------------------------------------------------------------------
* Held common mode, cycle by cycle
* ------------------------------------------------------------------
* The phase generator releases run on the next rising clock edge, so the
* first whole hold ends one to two periods after run rises. Each later
* hold must end one period after the one before. The first start reads
* 19 holds, which fix the final value, and the second start 13.
let normal_cm = (v(voutp) + v(voutn)) / 2
let offset_cm = (v(offset_voutp) + v(offset_voutn)) / 2
let held = vector(76) * 0
let counts = vector(4)
let counts[0] = 19
let counts[1] = 19
let counts[2] = 13
let counts[3] = 13
let case = 0
while case < 4
  if case = 0 or case = 2
    set hold_node = hold
    set cm_vector = normal_cm
  else
    set hold_node = offset_hold
    set cm_vector = offset_cm
  end
  let tprevious = trun
  if case > 1
    let tprevious = trun2
  end
  let tfirst = tprevious

  let cycle = 0
  while cycle < counts[case]
    let tstart = tprevious + 50n
    if cycle = 0
      let tstart = tfirst
    end
    let thold = -1
    meas tran thold when v($hold_node)=0.8 fall=1 td=$&tstart
    if thold < 0
      echo "error: no end of hold $&cycle of case $&case on $hold_node"
      quit 1
    end
    let gap = thold - tprevious
    if cycle = 0
      if gap > 250n
        echo "error: first hold of case $&case ends $&gap s after run"
        quit 1
      end
    else
      if gap < 90n
        echo "error: hold $&cycle of case $&case is short"
        quit 1
      end
      if gap > 110n
        echo "error: hold $&cycle of case $&case is missing"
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
    let held[case * 19 + cycle] = cm
    let cycle = cycle + 1
  end
  let case = case + 1
end

* ------------------------------------------------------------------
* Settling against the first normal start's final value
* ------------------------------------------------------------------
let final = held[18]
if abs(final - 0.8) > 0.05
  echo "error: final common mode $&final is not within 50 mV of vcm"
  quit 1
end

let cycles_of = vector(4) * 0
let case = 0
while case < 4
  let cycles = -1
  let cycle = 0
  while cycle < counts[case]
    let cm = held[case * 19 + cycle]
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
    echo "error: common mode not settled in case $&case"
    quit 1
  end
  let cycles_of[case] = cycles
  let case = case + 1
end

* cases: first normal, first offset, second normal, second offset
let cm_cycles = max(max(cycles_of[0], cycles_of[1]), max(cycles_of[2], cycles_of[3]))
let cm_cycles_offset = max(cycles_of[1], cycles_of[3])
let first_normal = cycles_of[0]
let first_offset = cycles_of[1]
let second_normal = cycles_of[2]
let second_offset = cycles_of[3]
let push_first_mv = push_first * 1000
let push_off_mv = push_off * 1000
let push_second_mv = push_second * 1000
echo "first start: normal settled after $&first_normal cycles, offset after $&first_offset"
echo "second start: normal settled after $&second_normal cycles, offset after $&second_offset"
echo "vcm push: $&push_first_mv mV at the first en, $&push_off_mv mV at en and run falling, $&push_second_mv mV at the second en"
echo "cm_cycles_second = $&second_normal"
echo "cm_cycles_offset_second = $&second_offset"
echo "vcm_push_off_mv = $&push_off_mv"
echo "cm_cycles_offset = $&cm_cycles_offset"
echo "cm_cycles = $&cm_cycles"
echo "vcm_push_mv = $&vcm_push_mv"
.endc
.end
