v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vout}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=phi}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswitch W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ron under 60 ohm at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=Cboost model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=bottom}
T {gate keeps 90% of vdd} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=Mcharge W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 460 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=top}
T {refills the boost charge in hold} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=Mpass W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 -30 0 0 {name=l12 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 0 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=top}
T {small, limits the turn-on current} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=Mlift W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 900 30 0 0 {name=l16 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 860 0 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bottom follows vin} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mreset W=12 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {holds bottom while the gate rises} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 200 0 0 {name=Mpgate_up W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 240 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 200 0 0 {name=l25 sig_type=std_logic lab=phi}
C {lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {small, static} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=Mpgate_start W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 460 230 0 0 {name=l28 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 200 0 0 {name=l29 sig_type=std_logic lab=phi}
C {lab_pin.sym} 460 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {small, start-up only} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=Mpgate_hold W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 230 0 0 {name=l32 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 640 200 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {small, static} 700 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=Mclamp W=12 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 230 0 0 {name=l36 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 860 200 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {low threshold, wide, keeps clamp up} 920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Moff W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l39 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 430 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=phib}
C {lab_pin.sym} 20 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gate off within 0.4 ns} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 400 0 0 {name=MPinv W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 430 0 0 {name=l43 sig_type=std_logic lab=phib}
C {lab_pin.sym} 240 370 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 400 0 0 {name=l45 sig_type=std_logic lab=phi}
C {lab_pin.sym} 240 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {drives Moff} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MNinv W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l47 sig_type=std_logic lab=phib}
C {lab_pin.sym} 460 430 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l49 sig_type=std_logic lab=phi}
C {lab_pin.sym} 460 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {drives Moff} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=MPdelay W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l51 sig_type=std_logic lab=phid}
C {lab_pin.sym} 680 370 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 400 0 0 {name=l53 sig_type=std_logic lab=phib}
C {lab_pin.sym} 680 400 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {minimum} 700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=MNdelay W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l55 sig_type=std_logic lab=phid}
C {lab_pin.sym} 900 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l57 sig_type=std_logic lab=phib}
C {lab_pin.sym} 900 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {minimum} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cdelay model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l59 sig_type=std_logic lab=phid}
C {lab_pin.sym} 0 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {holds reset past the gate rise} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 600 0 0 {name=MPreset_a W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l61 sig_type=std_logic lab=reset}
C {lab_pin.sym} 240 570 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 600 0 0 {name=l63 sig_type=std_logic lab=phid}
C {lab_pin.sym} 240 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {drives Mreset} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 0 {name=MPreset_b W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l65 sig_type=std_logic lab=reset}
C {lab_pin.sym} 460 570 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l67 sig_type=std_logic lab=phi}
C {lab_pin.sym} 460 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {drives Mreset} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MNreset_a W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l69 sig_type=std_logic lab=reset}
C {lab_pin.sym} 680 630 0 0 {name=l70 sig_type=std_logic lab=n_reset}
C {lab_pin.sym} 640 600 0 0 {name=l71 sig_type=std_logic lab=phid}
C {lab_pin.sym} 680 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {drives Mreset} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=MNreset_b W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l73 sig_type=std_logic lab=n_reset}
C {lab_pin.sym} 900 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l75 sig_type=std_logic lab=phi}
C {lab_pin.sym} 900 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {drives Mreset} 920 640 0 0 0.2 0.2 {}
