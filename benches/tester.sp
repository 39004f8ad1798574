* thistle tester: whole front end in tester mode, the sequencer in d_cosim, 32 recorded periods
* scripts/tester_bench.tcl fills in the @...@ fields and runs this deck in its own folder.
.include "@header@"
.include "@netlist@"
.include "@root@/circuits/track_hold.spice"
.include "@root@/circuits/thistle.spice"
.include "@kit_cells@"
.include "@root@/benches/rig.inc"

.param fin=196.875e6
.param vcm_in=0.6
.param swing=0.25
.param trelease=3.1n
.param duty=@duty@
.csparam finc={fin}
.csparam amplitude={2*swing}
.csparam vhalf={vdd/2}
.csparam vddc={vdd}
.csparam clk_width={duty*2.5n-50p}

* TEST PINS OFF CHIP
cltp testp 0 2p
cltn testn 0 2p

* DUT
xdut vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn thistle

* INPUT: 196.875 MHZ, 1 VPP DIFFERENTIAL FROM 25 OHM PER SIDE
vinp inp_src 0 sin({vcm_in} {swing} {fin})
vinn inn_src 0 sin({vcm_in} {-swing} {fin})
rsp inp_src inp 25
rsn inn_src inn 25

* SEQUENCER
* Bridge outputs that are still unknown before the first clk edge read as 0, as the reset
* makes them, so the operating point at t = 0 is the reference deck's.
aseq_in [clk rst_n frame] [clk_d rst_n_d frame_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [clk_d rst_n_d frame_d] [tm_d men_d trst_d msel0_d msel1_d record_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=10p
aseq_out [tm_d men_d trst_d msel0_d msel1_d record_d done_d]
+ [tm_q men_q trst_q msel0_q msel1_q record done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p

* SEQUENCER OUTPUT BUFFERS, LAST
xbtm tm_q vss vss vdd vdd tm sky130_fd_sc_hd__buf_2
xbmen men_q vss vss vdd vdd men sky130_fd_sc_hd__buf_2
xbtrst trst_q vss vss vdd vdd trst sky130_fd_sc_hd__buf_2
xbmsel0 msel0_q vss vss vdd vdd msel0 sky130_fd_sc_hd__buf_2
xbmsel1 msel1_q vss vss vdd vdd msel1 sky130_fd_sc_hd__buf_2

.save v(clk) v(testp) v(testn) v(record) v(done) v(tm) v(men) v(trst) v(msel0) v(msel1)
.save v(xdut.xth.vcm)
.options klu

.control
set num_threads=1
alter @vclk[pulse] = [ 0 $&vddc 0 50p 50p $&clk_width 2.5n ]

* RUN UNTIL DONE, AND A NANOSECOND MORE
stop when v(done) > 0.5
tran 10p 640n 0 20p
let tdone = time[length(time) - 1]
if tdone < 639n
  delete all
  let tstop = tdone + 1n
  set stop_at = "$&tstop"
  stop when time = $stop_at
  resume
end
let tlast = time[length(time) - 1]
let bias_vcm = v(xdut.xth.vcm)[0]

* SEQUENCER OUTPUTS MUST MOVE
let ttm = -1
let tmen = -1
meas tran ttm when v(tm)=$&vhalf rise=1
meas tran tmen when v(men)=$&vhalf rise=1
if ttm < 0 or tmen < 0
  echo "error: tm or men never rises, so the sequencer's outputs do not move"
end
let above = v(record) gt vhalf
let last = length(above) - 1
let before = last - 1
let later = above[1,$&last]
let earlier = above[0,$&before]
let pulses = floor(mean(later gt earlier) * last + 0.5)
if pulses ne 32
  echo "error: the sequencer recorded $&pulses periods, not 32, before the run ended at $&tlast s"
end
let done_end = v(done)[$&last]
if done_end < vhalf
  echo "error: done is low at the end of the run"
end

* READS AT EACH WINDOW'S END
* Each recorded period starts at the clk edge that ends slot 0, where all four channels
* sample. The reader takes testp - testn at the clk edges that end the four windows: falling
* and rising in slot 2, then in slot 3. The sequencer turns the channel order from period to
* period, so each read goes to the channel that the select pins name, and the record lists
* every period's reads channel 0 first. echo prints six digits, so each edge is written as its
* offset from a whole nanosecond plus whole periods.
let test = v(testp) - v(testn)
let test_cm = (v(testp) + v(testn)) / 2
let select = v(msel0) + 2 * v(msel1)
echo "fin $&finc" > tester_record.txt
echo "amplitude $&amplitude" >> tester_record.txt
echo "phase 0" >> tester_record.txt
echo "stagger 0" >> tester_record.txt
echo "period 10e-9" >> tester_record.txt
echo "channels 4" >> tester_record.txt
echo "reads 128" >> tester_record.txt
echo "bias_vcm $&bias_vcm" >> tester_record.txt
let cm_sum = 0
let cm_count = 0
let period = 0
let reads = vector(4)
let seen = vector(4)
while period < pulses and period < 32
  let pulse = period + 1
  let trecord = -1
  meas tran trecord when v(record)=$&vhalf rise=$&pulse
  let from = trecord - 1.25n
  let tedge = -1
  meas tran tedge when v(clk)=$&vhalf rise=1 td=$&from
  if period eq 0
    let origin = floor(tedge / 1n) * 1n
    echo "origin $&origin" >> tester_record.txt
  end
  let offset = tedge - origin - period * 10n
  echo "edge$&period $&offset" >> tester_record.txt
  let from = tedge + 2.6n
  let seen = 0 * seen
  let window = 0
  while window < 4
    let tread = -1
    if window eq 0 or window eq 2
      meas tran tread when v(clk)=$&vhalf fall=1 td=$&from
    else
      meas tran tread when v(clk)=$&vhalf rise=1 td=$&from
    end
    let held = 0
    let held_cm = 0
    let selected = -1
    meas tran held find test at=$&tread
    meas tran held_cm find test_cm at=$&tread
    meas tran selected find select at=$&tread
    let channel = floor(selected / vddc + 0.5)
    if channel lt 0 or channel gt 3 or abs(selected - channel * vddc) > 0.1
      echo "error: window $&window of period $&period has its select pins at $&selected V"
    else
      if seen[$&channel] > 0
        echo "error: period $&period reads channel $&channel twice"
      end
      let seen[$&channel] = 1
      let reads[$&channel] = held
    end
    if tread < 0 or tread > tlast
      echo "error: no clk edge ends window $&window of period $&period"
    end
    let cm_sum = cm_sum + held_cm
    let cm_count = cm_count + 1
    let from = tread
    let window = window + 1
  end
  let channel = 0
  while channel < 4
    let value = reads[$&channel]
    echo "$&value" >> tester_record.txt
    let channel = channel + 1
  end
  let period = period + 1
end
if cm_count > 0
  let read_cm = cm_sum / cm_count
  echo "read_cm $&read_cm" >> tester_record.txt
  print read_cm
end
print ttm tmen bias_vcm
.endc
.end
