v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND1} 160 -500 0 0 0.4 0.4 {}
T {output inverter} 480 -500 0 0 0.4 0.4 {}
T {NAND2} 160 -80 0 0 0.4 0.4 {}
T {balance inverter} 480 -80 0 0 0.4 0.4 {}
T {Q goes high when C rises before D.
QN only loads QB2 as Q loads QB1, to keep the arbiter symmetric.} 20 340 0 0 0.3 0.3 {}
N 40 -300 80 -300 {lab=C}
N 80 -400 80 -300 {lab=C}
N 80 -300 80 -180 {lab=C}
N 80 -180 280 -180 {lab=C}
N 260 -400 280 -400 {lab=QB2}
N 260 -300 280 -300 {lab=QB2}
N 120 -370 120 -350 {lab=QB1}
N 120 -350 320 -350 {lab=QB1}
N 320 -370 320 -350 {lab=QB1}
N 320 -350 320 -330 {lab=QB1}
N 320 -350 520 -350 {lab=QB1}
N 520 -400 520 -350 {lab=QB1}
N 520 -350 520 -300 {lab=QB1}
N 320 -270 320 -250 {lab=X1}
N 320 -250 320 -210 {lab=X1}
N 280 -250 320 -250 {lab=X1}
N 560 -370 560 -350 {lab=Q}
N 560 -350 560 -330 {lab=Q}
N 560 -350 660 -350 {lab=Q}
N 20 -450 120 -450 {lab=VDD}
N 120 -450 160 -450 {lab=VDD}
N 160 -450 320 -450 {lab=VDD}
N 320 -450 360 -450 {lab=VDD}
N 360 -450 560 -450 {lab=VDD}
N 560 -450 600 -450 {lab=VDD}
N 120 -450 120 -430 {lab=VDD}
N 120 -400 160 -400 {lab=VDD}
N 160 -450 160 -400 {lab=VDD}
N 320 -450 320 -430 {lab=VDD}
N 320 -400 360 -400 {lab=VDD}
N 360 -450 360 -400 {lab=VDD}
N 560 -450 560 -430 {lab=VDD}
N 560 -400 600 -400 {lab=VDD}
N 600 -450 600 -400 {lab=VDD}
N 20 -130 320 -130 {lab=VSS}
N 320 -130 360 -130 {lab=VSS}
N 360 -130 560 -130 {lab=VSS}
N 560 -130 600 -130 {lab=VSS}
N 320 -150 320 -130 {lab=VSS}
N 320 -300 360 -300 {lab=VSS}
N 320 -180 360 -180 {lab=VSS}
N 360 -300 360 -180 {lab=VSS}
N 360 -180 360 -130 {lab=VSS}
N 560 -270 560 -130 {lab=VSS}
N 560 -300 600 -300 {lab=VSS}
N 600 -300 600 -130 {lab=VSS}
N 40 120 80 120 {lab=D}
N 80 20 80 120 {lab=D}
N 80 120 80 240 {lab=D}
N 80 240 280 240 {lab=D}
N 260 20 280 20 {lab=QB1}
N 260 120 280 120 {lab=QB1}
N 120 50 120 70 {lab=QB2}
N 120 70 320 70 {lab=QB2}
N 320 50 320 70 {lab=QB2}
N 320 70 320 90 {lab=QB2}
N 320 70 520 70 {lab=QB2}
N 520 20 520 70 {lab=QB2}
N 520 70 520 120 {lab=QB2}
N 320 150 320 170 {lab=X2}
N 320 170 320 210 {lab=X2}
N 280 170 320 170 {lab=X2}
N 560 50 560 70 {lab=QN}
N 560 70 560 90 {lab=QN}
N 560 70 660 70 {lab=QN}
N 20 -30 120 -30 {lab=VDD}
N 120 -30 160 -30 {lab=VDD}
N 160 -30 320 -30 {lab=VDD}
N 320 -30 360 -30 {lab=VDD}
N 360 -30 560 -30 {lab=VDD}
N 560 -30 600 -30 {lab=VDD}
N 120 -30 120 -10 {lab=VDD}
N 120 20 160 20 {lab=VDD}
N 160 -30 160 20 {lab=VDD}
N 320 -30 320 -10 {lab=VDD}
N 320 20 360 20 {lab=VDD}
N 360 -30 360 20 {lab=VDD}
N 560 -30 560 -10 {lab=VDD}
N 560 20 600 20 {lab=VDD}
N 600 -30 600 20 {lab=VDD}
N 20 290 320 290 {lab=VSS}
N 320 290 360 290 {lab=VSS}
N 360 290 560 290 {lab=VSS}
N 560 290 600 290 {lab=VSS}
N 320 270 320 290 {lab=VSS}
N 320 120 360 120 {lab=VSS}
N 320 240 360 240 {lab=VSS}
N 360 120 360 240 {lab=VSS}
N 360 240 360 290 {lab=VSS}
N 560 150 560 290 {lab=VSS}
N 560 120 600 120 {lab=VSS}
N 600 120 600 290 {lab=VSS}
C {ipin.sym} -200 -460 0 0 {name=p1 lab=C}
C {ipin.sym} -200 -430 0 0 {name=p2 lab=D}
C {opin.sym} -200 -400 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -370 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -340 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 40 -300 0 0 {name=p6 lab=C}
C {lab_pin.sym} 260 -400 0 0 {name=p7 lab=QB2}
C {lab_pin.sym} 260 -300 0 0 {name=p8 lab=QB2}
C {lab_wire.sym} 440 -350 0 0 {name=p9 lab=QB1}
C {lab_pin.sym} 280 -250 0 0 {name=p10 lab=X1}
C {lab_pin.sym} 660 -350 2 0 {name=p11 lab=Q}
C {lab_pin.sym} 20 -450 0 0 {name=p12 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 40 120 0 0 {name=p14 lab=D}
C {lab_pin.sym} 260 20 0 0 {name=p15 lab=QB1}
C {lab_pin.sym} 260 120 0 0 {name=p16 lab=QB1}
C {lab_wire.sym} 440 70 0 0 {name=p17 lab=QB2}
C {lab_pin.sym} 280 170 0 0 {name=p18 lab=X2}
C {lab_pin.sym} 660 70 2 0 {name=p19 lab=QN}
C {lab_pin.sym} 20 -30 0 0 {name=p20 lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MPA1
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPB1
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNA1
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MNB1
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 0 {name=MPQ
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_out_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -300 0 0 {name=MNQ
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_out_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=MPA2
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=MPB2
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNA2
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNB2
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 20 0 0 {name=MPQN
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_out_wp]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 120 0 0 {name=MNQN
l="tcleval([set ::latch_l]u)"
w="tcleval([set ::latch_out_wn]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
