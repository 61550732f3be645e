v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=xp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=xn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=voutp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=voutn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=vss}
T {tail and input pair} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MT W=2288 L=2 nf=44 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {285 uA, long for output resistance, so the test-mode follower slope holds up to x = 0.65 V at ss_cold} 110 -510 0 0 0.2 0.2 {}
T {finger widths of every device match one replica finger in th_bias} 400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MIP W=374 L=0.35 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=tail}
T {short and wide for gm per amp, sets the noise floor} 110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MSP W=1232 L=2 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=topp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {145 uA at 0.12 uA/um, vdsat about 0.1 V, same length as every source on vbp} 110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MQP W=616 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=voutp}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 70 0 0 {name=l15 sig_type=std_logic lab=topp}
C {lab_pin.sym} 20 100 0 0 {name=l16 sig_type=std_logic lab=topp}
T {own well, short for a small top node} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCP W=330 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=voutp}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {low vdsat holds gain down to 0.4 V, short for a small fold node} 110 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MFP W=231 L=1 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {231 uA fixed, small gate area keeps the degeneration at high frequency} 110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MKP W=66 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 730 0 0 {name=l27 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 700 0 0 {name=l28 sig_type=std_logic lab=vss}
T {66 uA under cm control, small gate load on vctrl} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 950 0 0 {name=RDP1 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=l29 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 0 980 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 950 0 0 {name=l31 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 20 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 50 950 0 0 {name=RDP2 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 50 920 0 0 {name=l32 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 50 980 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 950 0 0 {name=l34 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 70 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 950 0 0 {name=RDP3 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 920 0 0 {name=l35 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 100 980 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 950 0 0 {name=l37 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 120 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 950 0 0 {name=RDP4 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 150 920 0 0 {name=l38 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 150 980 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 950 0 0 {name=l40 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 170 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 950 0 0 {name=RDP5 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 920 0 0 {name=l41 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 200 980 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 950 0 0 {name=l43 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 220 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 250 950 0 0 {name=RDP6 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 250 920 0 0 {name=l44 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 250 980 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 950 0 0 {name=l46 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 270 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 950 0 0 {name=RDP7 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 920 0 0 {name=l47 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 300 980 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 950 0 0 {name=l49 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 320 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 350 950 0 0 {name=RDP8 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 350 920 0 0 {name=l50 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 350 980 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 950 0 0 {name=l52 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 370 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 950 0 0 {name=RDP9 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 920 0 0 {name=l53 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 400 980 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 950 0 0 {name=l55 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 420 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 950 0 0 {name=RDP10 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 450 920 0 0 {name=l56 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 450 980 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 950 0 0 {name=l58 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 470 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 950 0 0 {name=RDP11 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 920 0 0 {name=l59 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 500 980 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 950 0 0 {name=l61 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 520 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MIN W=374 L=0.35 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l62 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 680 -300 0 0 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 720 -330 0 0 {name=l64 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -300 0 0 {name=l65 sig_type=std_logic lab=tail}
T {short and wide for gm per amp, sets the noise floor} 810 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MSN W=1232 L=2 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l66 sig_type=std_logic lab=topn}
C {lab_pin.sym} 680 -100 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -130 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -100 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {145 uA at 0.12 uA/um, vdsat about 0.1 V, same length as every source on vbp} 810 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MQN W=616 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l70 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 680 100 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 70 0 0 {name=l72 sig_type=std_logic lab=topn}
C {lab_pin.sym} 720 100 0 0 {name=l73 sig_type=std_logic lab=topn}
T {own well, short for a small top node} 810 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MCN W=330 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l74 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 680 300 0 0 {name=l75 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 330 0 0 {name=l76 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 720 300 0 0 {name=l77 sig_type=std_logic lab=vss}
T {low vdsat holds gain down to 0.4 V, short for a small fold node} 810 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MFN W=231 L=1 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l78 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 680 500 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 530 0 0 {name=l80 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 720 500 0 0 {name=l81 sig_type=std_logic lab=vss}
T {231 uA fixed, small gate area keeps the degeneration at high frequency} 810 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MKN W=66 L=0.5 nf=22 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l82 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 680 700 0 0 {name=l83 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 730 0 0 {name=l84 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 720 700 0 0 {name=l85 sig_type=std_logic lab=vss}
T {66 uA under cm control, small gate load on vctrl} 810 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 950 0 0 {name=RDN1 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 920 0 0 {name=l86 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 700 980 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 950 0 0 {name=l88 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 720 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 950 0 0 {name=RDN2 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 750 920 0 0 {name=l89 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 750 980 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 950 0 0 {name=l91 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 770 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 950 0 0 {name=RDN3 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 920 0 0 {name=l92 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 800 980 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 950 0 0 {name=l94 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 820 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 850 950 0 0 {name=RDN4 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 850 920 0 0 {name=l95 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 850 980 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 950 0 0 {name=l97 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 870 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 950 0 0 {name=RDN5 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 0 {name=l98 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 900 980 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 950 0 0 {name=l100 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 920 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 950 950 0 0 {name=RDN6 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 950 920 0 0 {name=l101 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 950 980 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 950 0 0 {name=l103 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 970 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 950 0 0 {name=RDN7 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 920 0 0 {name=l104 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1000 980 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 950 0 0 {name=l106 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 1020 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 950 0 0 {name=RDN8 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 920 0 0 {name=l107 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1050 980 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 950 0 0 {name=l109 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 1070 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 950 0 0 {name=RDN9 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 920 0 0 {name=l110 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1100 980 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 950 0 0 {name=l112 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 1120 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1150 950 0 0 {name=RDN10 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1150 920 0 0 {name=l113 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1150 980 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 950 0 0 {name=l115 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 1170 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 950 0 0 {name=RDN11 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 920 0 0 {name=l116 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1200 980 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 950 0 0 {name=l118 sig_type=std_logic lab=vss}
T {one of eleven, 0.1 V} 1220 990 0 0 0.15 0.15 {}
T {sink degeneration} 0 860 0 0 0.3 0.3 {}
T {the sinks carry twice the input current, and 0.1 V across a resistor is quieter than the same 0.1 V spent on vdsat} 0 890 0 0 0.2 0.2 {}
T {output band limit} 1500 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CBP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l119 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1500 330 0 0 {name=l120 sig_type=std_logic lab=voutn}
T {half of 0.13 pF across the outputs} 1530 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CBN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l121 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1800 330 0 0 {name=l122 sig_type=std_logic lab=voutp}
T {mirror of cbp, bottom plates split} 1830 340 0 0 0.2 0.2 {}
T {narrows the held noise band, spending gbw and slew margin, and loads only the differential mode} 1500 400 0 0 0.2 0.2 {}
T {estimated wire loads} 1500 -560 0 0 0.3 0.3 {}
C {capa.sym} 1500 -450 0 0 {name=Cwxp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -480 0 0 {name=l123 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1500 -420 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 1650 -450 0 0 {name=Cwxn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -480 0 0 {name=l125 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1650 -420 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 1800 -450 0 0 {name=Cwvoutp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=l127 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1800 -420 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 1500 -300 0 0 {name=Cwvoutn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=l129 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1500 -270 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 1650 -300 0 0 {name=Cwfoldp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -330 0 0 {name=l131 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1650 -270 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 1800 -300 0 0 {name=Cwfoldn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -330 0 0 {name=l133 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1800 -270 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 1500 -150 0 0 {name=Cwtopp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -180 0 0 {name=l135 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1500 -120 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1650 -150 0 0 {name=Cwtopn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -180 0 0 {name=l137 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1650 -120 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1800 -150 0 0 {name=Cwtail m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -180 0 0 {name=l139 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1800 -120 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1500 0 0 0 {name=Cwsinkp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l141 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1500 30 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1650 0 0 0 {name=Cwsinkn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -30 0 0 {name=l143 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1650 30 0 0 {name=l144 sig_type=std_logic lab=vss}
