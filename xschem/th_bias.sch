v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vcmx}
C {opin.sym} -600 -340 0 0 {name=p3 lab=vbp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=vbpc}
C {opin.sym} -600 -280 0 0 {name=p5 lab=vbnc}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vbref}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
T {mirrors of ibias} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN0 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -450 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -420 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -450 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA at fixed-sink density} 110 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into the vbp diode} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP1 W=80 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -250 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {top-source density at 10 uA, same length as every source on vbp} 510 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=MP6 W=72 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -420 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -450 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -480 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -450 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {9 uA keeps the sink gates off the ibias pin} 910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MN6 W=9 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -250 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -220 0 0 {name=l19 sig_type=std_logic lab=sink6}
C {lab_pin.sym} 820 -250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fixed-sink density at 9 uA} 910 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -250 0 0 {name=RB61 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -280 0 0 {name=l21 sig_type=std_logic lab=sink6}
C {lab_pin.sym} 1000 -220 0 0 {name=l22 sig_type=std_logic lab=sink6_1}
C {lab_pin.sym} 980 -250 0 0 {name=l23 sig_type=std_logic lab=vss}
T {three units make the sink drop at 9 uA} 1020 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1060 -250 0 0 {name=RB62 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -280 0 0 {name=l24 sig_type=std_logic lab=sink6_1}
C {lab_pin.sym} 1060 -220 0 0 {name=l25 sig_type=std_logic lab=sink6_2}
C {lab_pin.sym} 1040 -250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {three units make the sink drop at 9 uA} 1080 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 -250 0 0 {name=RB63 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -280 0 0 {name=l27 sig_type=std_logic lab=sink6_2}
C {lab_pin.sym} 1120 -220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -250 0 0 {name=l29 sig_type=std_logic lab=vss}
T {three units make the sink drop at 9 uA} 1140 -210 0 0 0.15 0.15 {}
T {cascode gates} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN2 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 50 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 80 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l33 sig_type=std_logic lab=vss}
T {5 uA} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MP2A W=2.8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -20 0 0 {name=l34 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 380 -50 0 0 {name=l35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -80 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -50 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {weak bottom device sets vsd of the top sources} 510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MP2B W=20 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 150 0 0 {name=l39 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 120 0 0 {name=l40 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 420 150 0 0 {name=l41 sig_type=std_logic lab=pmid}
T {p cascode density at 5 uA} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=MP3 W=40 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -20 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 -50 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -80 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -50 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {5 uA} 910 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN3B W=10.71 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 780 150 0 0 {name=l47 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 180 0 0 {name=l48 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 820 150 0 0 {name=l49 sig_type=std_logic lab=vss}
T {n cascode density at 5 uA} 910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MN3A W=0.45 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l50 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 780 350 0 0 {name=l51 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 380 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l53 sig_type=std_logic lab=vss}
T {weak bottom device sets the fold voltage} 910 340 0 0 0.2 0.2 {}
T {one-finger replica of a folded side for vbref} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MP4 W=56 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l54 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} -20 650 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 620 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {one finger of MSP} 110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MP4C W=28 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 880 0 0 {name=l58 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -20 850 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 820 0 0 {name=l60 sig_type=std_logic lab=rep_top}
C {lab_pin.sym} 20 850 0 0 {name=l61 sig_type=std_logic lab=rep_top}
T {one finger of MQP} 110 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MN4C W=15 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l62 sig_type=std_logic lab=vbref}
C {lab_pin.sym} -20 1050 0 0 {name=l63 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 1080 0 0 {name=l64 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 20 1050 0 0 {name=l65 sig_type=std_logic lab=vss}
T {one finger of MCP} 110 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MP5 W=52 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 680 0 0 {name=l66 sig_type=std_logic lab=rep_tail}
C {lab_pin.sym} 380 650 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 620 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 650 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {one finger of half MT} 510 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 850 0 0 {name=MP5I W=17 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 880 0 0 {name=l70 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 380 850 0 0 {name=l71 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 420 820 0 0 {name=l72 sig_type=std_logic lab=rep_tail}
C {lab_pin.sym} 420 850 0 0 {name=l73 sig_type=std_logic lab=rep_tail}
T {one finger of MIP, sets the tail drain} 510 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MN4F W=10.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l74 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 780 1050 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1080 0 0 {name=l76 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} 820 1050 0 0 {name=l77 sig_type=std_logic lab=vss}
T {one finger of MFP} 910 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MN4K W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l78 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 780 1250 0 0 {name=l79 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 820 1280 0 0 {name=l80 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} 820 1250 0 0 {name=l81 sig_type=std_logic lab=vss}
T {one finger of MKP, its gate is vbref} 910 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1150 0 0 {name=RR1 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1120 0 0 {name=l82 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} 1200 1180 0 0 {name=l83 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 1180 1150 0 0 {name=l84 sig_type=std_logic lab=vss}
T {two units are 22 times the RDP bank} 1220 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1150 0 0 {name=RR2 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1120 0 0 {name=l85 sig_type=std_logic lab=rep_mid}
C {lab_pin.sym} 1260 1180 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1150 0 0 {name=l87 sig_type=std_logic lab=vss}
T {two units are 22 times the RDP bank} 1280 1190 0 0 0.15 0.15 {}
T {estimated wire loads} 1400 -560 0 0 0.3 0.3 {}
C {capa.sym} 1400 -450 0 0 {name=Cwvbp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -480 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 -420 0 0 {name=l89 sig_type=std_logic lab=vss}
C {capa.sym} 1550 -450 0 0 {name=Cwvbpc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -480 0 0 {name=l90 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1550 -420 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 1700 -450 0 0 {name=Cwvbnc m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=l92 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1700 -420 0 0 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} 1400 -300 0 0 {name=Cwvbn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 -270 0 0 {name=l95 sig_type=std_logic lab=vss}
C {capa.sym} 1550 -300 0 0 {name=Cwvbref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -330 0 0 {name=l96 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1550 -270 0 0 {name=l97 sig_type=std_logic lab=vss}
