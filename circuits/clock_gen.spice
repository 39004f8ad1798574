.subckt clock_gen clk rst_n tm frame ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 cke0 cke1 cke2 cke3
+ ckeb0 ckeb1 ckeb2 ckeb3 ckh0 ckh1 ckh2 ckh3 vdd vss

* DRIVER SIZES
* Widths in um, two fingers each, sized for 100 fF a line. Each ck and cke line carries two
* bootstrap switches (about 30 fF with wire) and each ckb and ckeb line about 60 fF. Each
* ckh line carries two 20 um hold clamps, about 85 fF with wire.
.param wn_cke=6 wp_cke=12 $ about 100 ps edges at tt, fan-out 4 from inv_2
.param wn_ckeb=6 wp_ckeb=12
.param wn_ck=6 wp_ck=12
.param wn_ckb=6 wp_ckb=12
.param wn_ckh=3 wp_ckh=6 $ hold switches are not on the sampling edge
.param wn_sample=6 wp_sample=4 $ sampling gate, wide for Vt matching on the clk edge

* CLOCK TREE
Xclkin clk vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_2
Xclkretime clk_in vss vss vdd vdd clk_retime sky130_fd_sc_hd__clkbuf_4
Xclkcount clk_in vss vss vdd vdd clk_count sky130_fd_sc_hd__clkbuf_2
Cw_clk_in clk_in vss 5f $ wire estimate
Cw_clk_retime clk_retime vss 30f $ wire estimate, eight flops
Cw_clk_count clk_count vss 10f $ wire estimate

* SAMPLING CLOCK
* Every channel samples on this one buffered clk. Its rising edge reaches ckeb through one
* hand-sized gate and the driver, so only those two stages and the switch differ by channel.
* In tester mode all four gates fall on the same edge, and their Miller charge slows it. With
* a clkbuf_8 a gate's threshold offset then gave 15 % more skew than in normal mode.
Xclksample clk_in vss vss vdd vdd clk_sample sky130_fd_sc_hd__clkbuf_16 $ tester-mode slowdown 2 %, not 7 %
Cw_clk_sample clk_sample vss 30f $ wire estimate, balanced to the four sampling gates

* TRACK CLOCK
* Tracks start on clk_track, one clkbuf_4 after clk, which keeps ck and cke 170 ps clear of
* the previous channel's sampling edge at ff and leaves a 2.14 ns track at ss -40 C. The
* delay cells swing too far between corners to do both. slot_start is high around the edge
* that starts slot 0, in both modes.
Xclktrack clk_in vss vss vdd vdd clk_track sky130_fd_sc_hd__clkbuf_4 $ the clkbuf_16 moves the sampling edge 28 ps earlier
Cw_clk_track clk_track vss 20f $ wire estimate
Xslotstart clk_retime in_slot3 rst_sync vss vss vdd vdd slot_start sky130_fd_sc_hd__dfrtn_1

* RESET SYNCHRONISER
* Assertion is asynchronous, so a track in progress is cut short when rst_n falls.
Xrst0 clk_count vdd rst_n vss vss vdd vdd rst_meta sky130_fd_sc_hd__dfrtp_1
Xrst1 clk_count rst_meta rst_n vss vss vdd vdd rst_sync sky130_fd_sc_hd__dfrtp_1

* SLOT COUNTER
* Two-bit Johnson count: 00 in slot 3, then 10, 11, 01 in slots 0 to 2.
Xcount0 clk_count count1_n rst_sync vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1
Xcount1 clk_count count0 rst_sync vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1
Xcount0n count0 vss vss vdd vdd count0_n sky130_fd_sc_hd__inv_1
Xcount1n count1 vss vss vdd vdd count1_n sky130_fd_sc_hd__inv_1
Xslot3 count0 count1 vss vss vdd vdd in_slot3 sky130_fd_sc_hd__nor2_1
Xslot0 count0_n count1 vss vss vdd vdd in_slot0 sky130_fd_sc_hd__nor2_1
Xslot1 count0_n count1_n vss vss vdd vdd in_slot1 sky130_fd_sc_hd__nor2_1
Xslot2 count0 count1_n vss vss vdd vdd in_slot2 sky130_fd_sc_hd__nor2_1
Xframe in_slot0 vss vss vdd vdd frame sky130_fd_sc_hd__buf_4

* TESTER MODE
* tm_mode loads only on the edge that ends slot 1, so a new mode starts with the capture
* for slot 3. Channel 3 then never tracks on into a tester slot 0, and every period is whole.
Xtmload tm_mode tm in_slot1 vss vss vdd vdd tm_next sky130_fd_sc_hd__mux2_1
Xtm clk_count tm_next rst_sync vss vss vdd vdd tm_mode sky130_fd_sc_hd__dfrtp_1
Xnext1 in_slot0 in_slot3 tm_mode vss vss vdd vdd next1 sky130_fd_sc_hd__mux2_1
Xnext2 in_slot1 in_slot3 tm_mode vss vss vdd vdd next2 sky130_fd_sc_hd__mux2_1
Xnext3 in_slot2 in_slot3 tm_mode vss vss vdd vdd next3 sky130_fd_sc_hd__mux2_1

* RETIME
* slotK is high for the slot in which channel K tracks. Its D input settles a slot early.
Xretime0 clk_retime in_slot3 rst_sync vss vss vdd vdd slot0 sky130_fd_sc_hd__dfrtp_1
Xretime1 clk_retime next1 rst_sync vss vss vdd vdd slot1 sky130_fd_sc_hd__dfrtp_1
Xretime2 clk_retime next2 rst_sync vss vss vdd vdd slot2 sky130_fd_sc_hd__dfrtp_1
Xretime3 clk_retime next3 rst_sync vss vss vdd vdd slot3 sky130_fd_sc_hd__dfrtp_1

* CHANNEL 0
* ckeb rises on the clk_sample edge that ends the slot, through the sampling gate
* (clk_sample and enable, or sample_n) and the driver. enable0 is slot0 taken on the falling
* clk edge, so it settles half a period before that edge and is still high when sample_n
* rises and holds ckeb. cke is the sampling gate's output inverted, so it falls with ckeb.
* late rises on the clk_track edge that starts the slot (the previous channel's enable, or
* slot_start in tester mode) and slot holds it until after the sampling edge.
* ckh is gated by the ckb line itself, so it can't overlap ck whatever load the switches
* put on ckb.
Xenable0 clk_retime slot0 rst_sync vss vss vdd vdd enable0 sky130_fd_sc_hd__dfrtn_1
Xlate0 clk_track slot_start slot0 vss vss vdd vdd late0 sky130_fd_sc_hd__a21o_1
Xslotn0 slot0 vss vss vdd vdd slot_n0 sky130_fd_sc_hd__inv_1
Xsample0 late0 vdd vss vss vdd vdd sample_n0 sky130_fd_sc_hd__nand2_2
Xtrack0 late0 vdd vss vss vdd vdd track_n0 sky130_fd_sc_hd__nand2_2
Xhold0 slot_n0 ckb0 vss vss vdd vdd hold_n0 sky130_fd_sc_hd__nand2_1
Xtrackb0 track_n0 vss vss vdd vdd track0 sky130_fd_sc_hd__inv_2
Xsampleb0 sample0 vss vss vdd vdd sampleb0 sky130_fd_sc_hd__inv_2
XMckep0 cke0 sampleb0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cke} l=0.15 nf=2 ad={0.145*wp_cke} as={0.29*wp_cke} pd={wp_cke+0.58} ps={2*wp_cke+1.16}
XMcken0 cke0 sampleb0 vss vss sky130_fd_pr__nfet_01v8 w={wn_cke} l=0.15 nf=2 ad={0.145*wn_cke} as={0.29*wn_cke} pd={wn_cke+0.58} ps={2*wn_cke+1.16}
XMsna0 sample0 clk_sample sna0 vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsne0 sna0 enable0 vss vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsnh0 sample0 sample_n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsph0 sample0 sample_n0 spa0 vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspa0 spa0 clk_sample vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspe0 spa0 enable0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMckebp0 ckeb0 sample0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckeb} l=0.15 nf=2 ad={0.145*wp_ckeb} as={0.29*wp_ckeb} pd={wp_ckeb+0.58} ps={2*wp_ckeb+1.16}
XMckebn0 ckeb0 sample0 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckeb} l=0.15 nf=2 ad={0.145*wn_ckeb} as={0.29*wn_ckeb} pd={wn_ckeb+0.58} ps={2*wn_ckeb+1.16}
XMckp0 ck0 track_n0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15 nf=2 ad={0.145*wp_ck} as={0.29*wp_ck} pd={wp_ck+0.58} ps={2*wp_ck+1.16}
XMckn0 ck0 track_n0 vss vss sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15 nf=2 ad={0.145*wn_ck} as={0.29*wn_ck} pd={wn_ck+0.58} ps={2*wn_ck+1.16}
XMckbp0 ckb0 track0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckb} l=0.15 nf=2 ad={0.145*wp_ckb} as={0.29*wp_ckb} pd={wp_ckb+0.58} ps={2*wp_ckb+1.16}
XMckbn0 ckb0 track0 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckb} l=0.15 nf=2 ad={0.145*wn_ckb} as={0.29*wn_ckb} pd={wn_ckb+0.58} ps={2*wn_ckb+1.16}
XMckhp0 ckh0 hold_n0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckh} l=0.15 nf=2 ad={0.145*wp_ckh} as={0.29*wp_ckh} pd={wp_ckh+0.58} ps={2*wp_ckh+1.16}
XMckhn0 ckh0 hold_n0 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckh} l=0.15 nf=2 ad={0.145*wn_ckh} as={0.29*wn_ckh} pd={wn_ckh+0.58} ps={2*wn_ckh+1.16}

* CHANNEL 1
Xenable1 clk_retime slot1 rst_sync vss vss vdd vdd enable1 sky130_fd_sc_hd__dfrtn_1
Xstart1 enable0 slot_start tm_mode vss vss vdd vdd start1 sky130_fd_sc_hd__mux2_1
Xlate1 clk_track start1 slot1 vss vss vdd vdd late1 sky130_fd_sc_hd__a21o_1
Xslotn1 slot1 vss vss vdd vdd slot_n1 sky130_fd_sc_hd__inv_1
Xsample1 late1 vdd vss vss vdd vdd sample_n1 sky130_fd_sc_hd__nand2_2
Xtrack1 late1 vdd vss vss vdd vdd track_n1 sky130_fd_sc_hd__nand2_2
Xhold1 slot_n1 ckb1 vss vss vdd vdd hold_n1 sky130_fd_sc_hd__nand2_1
Xtrackb1 track_n1 vss vss vdd vdd track1 sky130_fd_sc_hd__inv_2
Xsampleb1 sample1 vss vss vdd vdd sampleb1 sky130_fd_sc_hd__inv_2
XMckep1 cke1 sampleb1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cke} l=0.15 nf=2 ad={0.145*wp_cke} as={0.29*wp_cke} pd={wp_cke+0.58} ps={2*wp_cke+1.16}
XMcken1 cke1 sampleb1 vss vss sky130_fd_pr__nfet_01v8 w={wn_cke} l=0.15 nf=2 ad={0.145*wn_cke} as={0.29*wn_cke} pd={wn_cke+0.58} ps={2*wn_cke+1.16}
XMsna1 sample1 clk_sample sna1 vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsne1 sna1 enable1 vss vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsnh1 sample1 sample_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsph1 sample1 sample_n1 spa1 vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspa1 spa1 clk_sample vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspe1 spa1 enable1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMckebp1 ckeb1 sample1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckeb} l=0.15 nf=2 ad={0.145*wp_ckeb} as={0.29*wp_ckeb} pd={wp_ckeb+0.58} ps={2*wp_ckeb+1.16}
XMckebn1 ckeb1 sample1 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckeb} l=0.15 nf=2 ad={0.145*wn_ckeb} as={0.29*wn_ckeb} pd={wn_ckeb+0.58} ps={2*wn_ckeb+1.16}
XMckp1 ck1 track_n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15 nf=2 ad={0.145*wp_ck} as={0.29*wp_ck} pd={wp_ck+0.58} ps={2*wp_ck+1.16}
XMckn1 ck1 track_n1 vss vss sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15 nf=2 ad={0.145*wn_ck} as={0.29*wn_ck} pd={wn_ck+0.58} ps={2*wn_ck+1.16}
XMckbp1 ckb1 track1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckb} l=0.15 nf=2 ad={0.145*wp_ckb} as={0.29*wp_ckb} pd={wp_ckb+0.58} ps={2*wp_ckb+1.16}
XMckbn1 ckb1 track1 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckb} l=0.15 nf=2 ad={0.145*wn_ckb} as={0.29*wn_ckb} pd={wn_ckb+0.58} ps={2*wn_ckb+1.16}
XMckhp1 ckh1 hold_n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckh} l=0.15 nf=2 ad={0.145*wp_ckh} as={0.29*wp_ckh} pd={wp_ckh+0.58} ps={2*wp_ckh+1.16}
XMckhn1 ckh1 hold_n1 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckh} l=0.15 nf=2 ad={0.145*wn_ckh} as={0.29*wn_ckh} pd={wn_ckh+0.58} ps={2*wn_ckh+1.16}

* CHANNEL 2
Xenable2 clk_retime slot2 rst_sync vss vss vdd vdd enable2 sky130_fd_sc_hd__dfrtn_1
Xstart2 enable1 slot_start tm_mode vss vss vdd vdd start2 sky130_fd_sc_hd__mux2_1
Xlate2 clk_track start2 slot2 vss vss vdd vdd late2 sky130_fd_sc_hd__a21o_1
Xslotn2 slot2 vss vss vdd vdd slot_n2 sky130_fd_sc_hd__inv_1
Xsample2 late2 vdd vss vss vdd vdd sample_n2 sky130_fd_sc_hd__nand2_2
Xtrack2 late2 vdd vss vss vdd vdd track_n2 sky130_fd_sc_hd__nand2_2
Xhold2 slot_n2 ckb2 vss vss vdd vdd hold_n2 sky130_fd_sc_hd__nand2_1
Xtrackb2 track_n2 vss vss vdd vdd track2 sky130_fd_sc_hd__inv_2
Xsampleb2 sample2 vss vss vdd vdd sampleb2 sky130_fd_sc_hd__inv_2
XMckep2 cke2 sampleb2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cke} l=0.15 nf=2 ad={0.145*wp_cke} as={0.29*wp_cke} pd={wp_cke+0.58} ps={2*wp_cke+1.16}
XMcken2 cke2 sampleb2 vss vss sky130_fd_pr__nfet_01v8 w={wn_cke} l=0.15 nf=2 ad={0.145*wn_cke} as={0.29*wn_cke} pd={wn_cke+0.58} ps={2*wn_cke+1.16}
XMsna2 sample2 clk_sample sna2 vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsne2 sna2 enable2 vss vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsnh2 sample2 sample_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsph2 sample2 sample_n2 spa2 vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspa2 spa2 clk_sample vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspe2 spa2 enable2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMckebp2 ckeb2 sample2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckeb} l=0.15 nf=2 ad={0.145*wp_ckeb} as={0.29*wp_ckeb} pd={wp_ckeb+0.58} ps={2*wp_ckeb+1.16}
XMckebn2 ckeb2 sample2 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckeb} l=0.15 nf=2 ad={0.145*wn_ckeb} as={0.29*wn_ckeb} pd={wn_ckeb+0.58} ps={2*wn_ckeb+1.16}
XMckp2 ck2 track_n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15 nf=2 ad={0.145*wp_ck} as={0.29*wp_ck} pd={wp_ck+0.58} ps={2*wp_ck+1.16}
XMckn2 ck2 track_n2 vss vss sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15 nf=2 ad={0.145*wn_ck} as={0.29*wn_ck} pd={wn_ck+0.58} ps={2*wn_ck+1.16}
XMckbp2 ckb2 track2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckb} l=0.15 nf=2 ad={0.145*wp_ckb} as={0.29*wp_ckb} pd={wp_ckb+0.58} ps={2*wp_ckb+1.16}
XMckbn2 ckb2 track2 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckb} l=0.15 nf=2 ad={0.145*wn_ckb} as={0.29*wn_ckb} pd={wn_ckb+0.58} ps={2*wn_ckb+1.16}
XMckhp2 ckh2 hold_n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckh} l=0.15 nf=2 ad={0.145*wp_ckh} as={0.29*wp_ckh} pd={wp_ckh+0.58} ps={2*wp_ckh+1.16}
XMckhn2 ckh2 hold_n2 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckh} l=0.15 nf=2 ad={0.145*wn_ckh} as={0.29*wn_ckh} pd={wn_ckh+0.58} ps={2*wn_ckh+1.16}

* CHANNEL 3
Xenable3 clk_retime slot3 rst_sync vss vss vdd vdd enable3 sky130_fd_sc_hd__dfrtn_1
Xstart3 enable2 slot_start tm_mode vss vss vdd vdd start3 sky130_fd_sc_hd__mux2_1
Xlate3 clk_track start3 slot3 vss vss vdd vdd late3 sky130_fd_sc_hd__a21o_1
Xslotn3 slot3 vss vss vdd vdd slot_n3 sky130_fd_sc_hd__inv_1
Xsample3 late3 vdd vss vss vdd vdd sample_n3 sky130_fd_sc_hd__nand2_2
Xtrack3 late3 vdd vss vss vdd vdd track_n3 sky130_fd_sc_hd__nand2_2
Xhold3 slot_n3 ckb3 vss vss vdd vdd hold_n3 sky130_fd_sc_hd__nand2_1
Xtrackb3 track_n3 vss vss vdd vdd track3 sky130_fd_sc_hd__inv_2
Xsampleb3 sample3 vss vss vdd vdd sampleb3 sky130_fd_sc_hd__inv_2
XMckep3 cke3 sampleb3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cke} l=0.15 nf=2 ad={0.145*wp_cke} as={0.29*wp_cke} pd={wp_cke+0.58} ps={2*wp_cke+1.16}
XMcken3 cke3 sampleb3 vss vss sky130_fd_pr__nfet_01v8 w={wn_cke} l=0.15 nf=2 ad={0.145*wn_cke} as={0.29*wn_cke} pd={wn_cke+0.58} ps={2*wn_cke+1.16}
XMsna3 sample3 clk_sample sna3 vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsne3 sna3 enable3 vss vss sky130_fd_pr__nfet_01v8 w={wn_sample} l=0.15 nf=2 ad={0.145*wn_sample} as={0.29*wn_sample} pd={wn_sample+0.58} ps={2*wn_sample+1.16}
XMsnh3 sample3 sample_n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsph3 sample3 sample_n3 spa3 vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspa3 spa3 clk_sample vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMspe3 spa3 enable3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_sample} l=0.15 ad={0.29*wp_sample} as={0.29*wp_sample} pd={2*wp_sample+0.58} ps={2*wp_sample+0.58}
XMckebp3 ckeb3 sample3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckeb} l=0.15 nf=2 ad={0.145*wp_ckeb} as={0.29*wp_ckeb} pd={wp_ckeb+0.58} ps={2*wp_ckeb+1.16}
XMckebn3 ckeb3 sample3 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckeb} l=0.15 nf=2 ad={0.145*wn_ckeb} as={0.29*wn_ckeb} pd={wn_ckeb+0.58} ps={2*wn_ckeb+1.16}
XMckp3 ck3 track_n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15 nf=2 ad={0.145*wp_ck} as={0.29*wp_ck} pd={wp_ck+0.58} ps={2*wp_ck+1.16}
XMckn3 ck3 track_n3 vss vss sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15 nf=2 ad={0.145*wn_ck} as={0.29*wn_ck} pd={wn_ck+0.58} ps={2*wn_ck+1.16}
XMckbp3 ckb3 track3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckb} l=0.15 nf=2 ad={0.145*wp_ckb} as={0.29*wp_ckb} pd={wp_ckb+0.58} ps={2*wp_ckb+1.16}
XMckbn3 ckb3 track3 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckb} l=0.15 nf=2 ad={0.145*wn_ckb} as={0.29*wn_ckb} pd={wn_ckb+0.58} ps={2*wn_ckb+1.16}
XMckhp3 ckh3 hold_n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckh} l=0.15 nf=2 ad={0.145*wp_ckh} as={0.29*wp_ckh} pd={wp_ckh+0.58} ps={2*wp_ckh+1.16}
XMckhn3 ckh3 hold_n3 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckh} l=0.15 nf=2 ad={0.145*wn_ckh} as={0.29*wn_ckh} pd={wn_ckh+0.58} ps={2*wn_ckh+1.16}

.ends clock_gen
