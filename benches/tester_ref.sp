* thistle tester_ref: the tester bench's reference, the whole front end in normal mode on the same sample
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
.param leadin=4
.csparam finc={fin}
.csparam amplitude={2*swing}
.csparam vhalf={vdd/2}
.csparam vddc={vdd}
.csparam clk_width={duty*2.5n-50p}
.csparam leadin={leadin}

* TEST PINS OFF CHIP
cltp testp 0 2p
cltn testn 0 2p

* DUT
* Every instance line up to the buffers is the tester deck's, in the same order, so that
* both decks draw the same mismatch sample.
xdut vdd vss inp inn vicm clk rst_n tm frame msel0 msel1 men trst ibias
+ out0p out0n out1p out1n out2p out2n out3p out3n testp testn thistle

* INPUT: 196.875 MHZ, 1 VPP DIFFERENTIAL FROM 25 OHM PER SIDE
vinp inp_src 0 sin({vcm_in} {swing} {fin})
vinn inn_src 0 sin({vcm_in} {-swing} {fin})
rsp inp_src inp 25
rsn inn_src inn 25

* TESTER OFF: THE SEQUENCER'S BUFFERS HELD LOW, LAST
vtm_q tm_q 0 0
vmen_q men_q 0 0
vtrst_q trst_q 0 0
vmsel0_q msel0_q 0 0
vmsel1_q msel1_q 0 0
xbtm tm_q vss vss vdd vdd tm sky130_fd_sc_hd__buf_2
xbmen men_q vss vss vdd vdd men sky130_fd_sc_hd__buf_2
xbtrst trst_q vss vss vdd vdd trst sky130_fd_sc_hd__buf_2
xbmsel0 msel0_q vss vss vdd vdd msel0 sky130_fd_sc_hd__buf_2
xbmsel1 msel1_q vss vss vdd vdd msel1 sky130_fd_sc_hd__buf_2

.save v(clk) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
.save v(xdut.xth.cke0) v(xdut.xth.vcm)
.options klu

.control
set num_threads=1
alter @vclk[pulse] = [ 0 $&vddc 0 50p 50p $&clk_width 2.5n ]
tran 10p 395n 0 20p
let tlast = time[length(time) - 1]
let bias_vcm = v(xdut.xth.vcm)[0]

* FIRST COUNTED SAMPLING EDGE
* Channel 0 samples when cke0 falls; its nominal instant is the clk edge before that.
let edge = leadin + 1
let tfirst = -1
meas tran tfirst when v(xdut.xth.cke0)=$&vhalf fall=$&edge
if tfirst < 0 or tfirst + 127 * 2.5n + 7n > tlast
  echo "error: the run ends before the last read"
end

* HELD READS AT T_K + 7.0 NS
* echo prints six digits, so each edge is written as its offset from a whole nanosecond plus
* whole periods.
* Normal mode needs no correction for the next channel's S_in closing while S_b(k) still
* conducts (R12): the row sampling_gap holds S_b(k) open at least 100 ps before it.
let d0 = v(out0p) - v(out0n)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let c0 = (v(out0p) + v(out0n)) / 2
let c1 = (v(out1p) + v(out1n)) / 2
let c2 = (v(out2p) + v(out2n)) / 2
let c3 = (v(out3p) + v(out3n)) / 2
echo "fin $&finc" > reference_record.txt
echo "amplitude $&amplitude" >> reference_record.txt
echo "phase 0" >> reference_record.txt
echo "stagger 2.5e-9" >> reference_record.txt
echo "period 10e-9" >> reference_record.txt
echo "channels 4" >> reference_record.txt
echo "reads 128" >> reference_record.txt
echo "bias_vcm $&bias_vcm" >> reference_record.txt
let cm_sum = 0
let n = 0
while n < 128
  let channel = n - 4 * floor(n / 4)
  if channel eq 0
    let period = floor(n / 4)
    let from = tfirst + period * 10n - 1.25n
    let tedge = -1
    meas tran tedge when v(clk)=$&vhalf rise=1 td=$&from
    if period eq 0
      let origin = floor(tedge / 1n) * 1n
      echo "origin $&origin" >> reference_record.txt
    end
    let offset = tedge - origin - period * 10n
    echo "edge$&period $&offset" >> reference_record.txt
  end
  let tread = tfirst + n * 2.5n + 7n
  if tread < tlast
    meas tran held find d$&channel at=$&tread
    meas tran held_cm find c$&channel at=$&tread
    echo "$&held" >> reference_record.txt
    let cm_sum = cm_sum + held_cm
  end
  let n = n + 1
end
let read_cm = cm_sum / 128
echo "read_cm $&read_cm" >> reference_record.txt
print tfirst bias_vcm read_cm
.endc
.end
