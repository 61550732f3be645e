v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=bp}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=x}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=f}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=vcmx}
C {iopin.sym} -600 -220 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -600 -190 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=vtest}
C {ipin.sym} -600 -130 0 0 {name=p9 lab=s2}
C {ipin.sym} -600 -100 0 0 {name=p10 lab=s3}
C {ipin.sym} -600 -70 0 0 {name=p11 lab=s4}
C {ipin.sym} -600 -40 0 0 {name=p12 lab=sf}
C {ipin.sym} -600 -10 0 0 {name=p13 lab=t1}
C {ipin.sym} -600 20 0 0 {name=p14 lab=t2}
C {ipin.sym} -600 50 0 0 {name=p15 lab=t3}
C {ipin.sym} -600 80 0 0 {name=p16 lab=tfol}
C {iopin.sym} -600 110 0 0 {name=p17 lab=vdd}
C {iopin.sym} -600 140 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS2 W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {two fingers share one drain on x; under 500 ohm at ss_hot because the input common mode reaches x through it} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MTfol W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=tfol}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {two fingers share one small drain on x} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=MNS3 W=64 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {about 160 ohm at 0.8 V, ss_cold} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPS3 W=32 L=0.35 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 680 -30 0 0 {name=l14 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 680 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {about 160 ohm at 0.8 V, ss_cold} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPs3inv W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 900 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=s3}
C {lab_pin.sym} 900 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {sized to its pfet gate} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNs3inv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 1120 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sized to its pfet gate} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNS4 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {about 300 ohm at 0.8 V, ss_cold} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 200 0 0 {name=MPS4 W=16 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 170 0 0 {name=l30 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 200 200 0 0 {name=l31 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 240 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {about 300 ohm at 0.8 V, ss_cold} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPs4inv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l33 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 460 170 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l35 sig_type=std_logic lab=s4}
C {lab_pin.sym} 460 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {sized to its pfet gate} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNs4inv W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l37 sig_type=std_logic lab=s4b}
C {lab_pin.sym} 680 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l39 sig_type=std_logic lab=s4}
C {lab_pin.sym} 680 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sized to its pfet gate} 700 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=MNSf W=48 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l41 sig_type=std_logic lab=f}
C {lab_pin.sym} 900 230 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 200 0 0 {name=l43 sig_type=std_logic lab=sf}
C {lab_pin.sym} 900 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {under 300 ohm over the output swing} 920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MPSf W=96 L=0.35 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l45 sig_type=std_logic lab=f}
C {lab_pin.sym} 1120 170 0 0 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 200 0 0 {name=l47 sig_type=std_logic lab=sfb}
C {lab_pin.sym} 1120 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {under 300 ohm over the output swing} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPsfinv W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=sfb}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=sf}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {wide nfet holds the gate low while out slews} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=MNsfinv W=12 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l53 sig_type=std_logic lab=sfb}
C {lab_pin.sym} 240 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 400 0 0 {name=l55 sig_type=std_logic lab=sf}
C {lab_pin.sym} 240 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wide nfet holds the gate low while out slews} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 0 {name=MNT1 W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l57 sig_type=std_logic lab=bp}
C {lab_pin.sym} 460 430 0 0 {name=l58 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 420 400 0 0 {name=l59 sig_type=std_logic lab=t1}
C {lab_pin.sym} 460 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {about 1 kohm, test mode only} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 400 0 0 {name=MPT1 W=5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 680 370 0 0 {name=l62 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 640 400 0 0 {name=l63 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 680 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {about 1 kohm, test mode only} 700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MPt1inv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l65 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 900 370 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l67 sig_type=std_logic lab=t1}
C {lab_pin.sym} 900 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {sized to its pfet gate} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNt1inv W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l69 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1120 430 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l71 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1120 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sized to its pfet gate} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNT2 W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=f}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=vtest}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {about 1 kohm, test mode only} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 600 0 0 {name=MPT2 W=5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l77 sig_type=std_logic lab=f}
C {lab_pin.sym} 240 570 0 0 {name=l78 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 200 600 0 0 {name=l79 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 240 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {about 1 kohm, test mode only} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=MPt2inv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l81 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 460 570 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l83 sig_type=std_logic lab=t2}
C {lab_pin.sym} 460 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {sized to its pfet gate} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MNt2inv W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l85 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 680 630 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l87 sig_type=std_logic lab=t2}
C {lab_pin.sym} 680 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {sized to its pfet gate} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 600 0 0 {name=MNT3 W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l89 sig_type=std_logic lab=f}
C {lab_pin.sym} 900 630 0 0 {name=l90 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 860 600 0 0 {name=l91 sig_type=std_logic lab=t3}
C {lab_pin.sym} 900 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {about 1 kohm, test mode only} 920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=MPT3 W=5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l93 sig_type=std_logic lab=f}
C {lab_pin.sym} 1120 570 0 0 {name=l94 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1080 600 0 0 {name=l95 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1120 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {about 1 kohm, test mode only} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPt3inv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 20 770 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l99 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {sized to its pfet gate} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=MNt3inv W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l101 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 240 830 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 800 0 0 {name=l103 sig_type=std_logic lab=t3}
C {lab_pin.sym} 240 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sized to its pfet gate} 260 840 0 0 0.2 0.2 {}
C {capa.sym} 440 800 0 0 {name=Cwx m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 770 0 0 {name=l105 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire} 480 840 0 0 0.2 0.2 {}
C {capa.sym} 660 800 0 0 {name=Cwbp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 660 770 0 0 {name=l107 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 830 0 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire} 700 840 0 0 0.2 0.2 {}
C {capa.sym} 880 800 0 0 {name=Cwf m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 770 0 0 {name=l109 sig_type=std_logic lab=f}
C {lab_pin.sym} 880 830 0 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire} 920 840 0 0 0.2 0.2 {}
C {capa.sym} 1100 800 0 0 {name=Cwout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 770 0 0 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 830 0 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire} 1140 840 0 0 0.2 0.2 {}
