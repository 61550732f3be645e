v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=voutp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=voutn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vcmo}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vbref}
C {opin.sym} -600 -280 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=ph1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=ph2}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=ph2b}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=vss}
T {side p} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=CCP model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -420 0 0 {name=l2 sig_type=std_logic lab=voutp}
T {0.15 pF sense, with cr 0.3 pF on the output} 30 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -450 0 0 {name=CRP model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l3 sig_type=std_logic lab=crtop_p}
C {lab_pin.sym} 400 -420 0 0 {name=l4 sig_type=std_logic lab=crbot_p}
T {refresh equal to cc for fast convergence} 430 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MS1TPN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=crtop_p}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MS1TPP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l9 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 420 -230 0 0 {name=l11 sig_type=std_logic lab=crtop_p}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS1BPN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=crbot_p}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MS1BPP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=crbot_p}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MS2TPN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=crtop_p}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MS2TPP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=crtop_p}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MS2BPN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=crbot_p}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MS2BPP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l33 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 420 370 0 0 {name=l35 sig_type=std_logic lab=crbot_p}
C {lab_pin.sym} 420 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 510 390 0 0 0.2 0.2 {}
T {side n} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -450 0 0 {name=CCN model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -480 0 0 {name=l37 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 -420 0 0 {name=l38 sig_type=std_logic lab=voutn}
T {0.15 pF sense, with cr 0.3 pF on the output} 830 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -450 0 0 {name=CRN model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -480 0 0 {name=l39 sig_type=std_logic lab=crtop_n}
C {lab_pin.sym} 1200 -420 0 0 {name=l40 sig_type=std_logic lab=crbot_n}
T {refresh equal to cc for fast convergence} 1230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MS1TNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l41 sig_type=std_logic lab=crtop_n}
C {lab_pin.sym} 780 -200 0 0 {name=l42 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 820 -170 0 0 {name=l43 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 820 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 910 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MS1TNP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l45 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 sig_type=std_logic lab=crtop_n}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 1310 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS1BNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 sig_type=std_logic lab=crbot_n}
C {lab_pin.sym} 780 0 0 0 {name=l50 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 820 30 0 0 {name=l51 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 820 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MS1BNP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l53 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 sig_type=std_logic lab=crbot_n}
C {lab_pin.sym} 1220 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MS2TNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l57 sig_type=std_logic lab=crtop_n}
C {lab_pin.sym} 780 200 0 0 {name=l58 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 820 230 0 0 {name=l59 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MS2TNP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l61 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1180 200 0 0 {name=l62 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1220 170 0 0 {name=l63 sig_type=std_logic lab=crtop_n}
C {lab_pin.sym} 1220 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MS2BNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 sig_type=std_logic lab=crbot_n}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 820 430 0 0 {name=l67 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {small, channel charge near that of the pfet} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MS2BNP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l69 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1220 370 0 0 {name=l71 sig_type=std_logic lab=crbot_n}
C {lab_pin.sym} 1220 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {minimum lvt pfet} 1310 390 0 0 0.2 0.2 {}
T {estimated wire loads} 1700 -560 0 0 0.3 0.3 {}
C {capa.sym} 1700 -450 0 0 {name=Cwvctrl m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1700 -420 0 0 {name=l74 sig_type=std_logic lab=vss}
