v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock element} 20 -500 0 0 0.4 0.4 {}
T {data element} 20 -200 0 0 0.4 0.4 {}
T {clock trim bank} 600 -460 0 0 0.4 0.4 {}
T {data trim bank} 600 -160 0 0 0.4 0.4 {}
T {speed-up} 460 -180 0 0 0.3 0.3 {}
T {Every w and l is read from the sizing file that xschemrc sources, sizing/tdc16.tcl
unless CUSVERN_SIZING names another. A bus width cannot follow a variable, so the banks
are drawn 16 units wide here and the skew units are not drawn. make netlist runs
xschem/stage_banks.tcl, which writes a copy with both banks trim_n units wide and
skew_units fixed units on CM (on DM when negative), and netlists that copy. Both banks
and the skew units sit on the inner nodes CM and DM, which fall on the converted edge.} 20 120 0 0 0.3 0.3 {}
N 20 -350 80 -350 {lab=CI}
N 80 -400 80 -350 {lab=CI}
N 80 -350 80 -300 {lab=CI}
N 120 -370 120 -350 {lab=CM}
N 120 -350 120 -330 {lab=CM}
N 120 -350 280 -350 {lab=CM}
N 280 -400 280 -350 {lab=CM}
N 280 -350 280 -300 {lab=CM}
N 320 -370 320 -350 {lab=CO}
N 320 -350 320 -330 {lab=CO}
N 320 -350 520 -350 {lab=CO}
N 580 -350 620 -350 {lab=CM}
N 20 -450 120 -450 {lab=VDD}
N 120 -450 160 -450 {lab=VDD}
N 160 -450 320 -450 {lab=VDD}
N 320 -450 360 -450 {lab=VDD}
N 120 -450 120 -430 {lab=VDD}
N 120 -400 160 -400 {lab=VDD}
N 160 -450 160 -400 {lab=VDD}
N 320 -450 320 -430 {lab=VDD}
N 320 -400 360 -400 {lab=VDD}
N 360 -450 360 -400 {lab=VDD}
N 20 -250 120 -250 {lab=VSS}
N 120 -250 160 -250 {lab=VSS}
N 160 -250 320 -250 {lab=VSS}
N 320 -250 360 -250 {lab=VSS}
N 120 -270 120 -250 {lab=VSS}
N 120 -300 160 -300 {lab=VSS}
N 160 -300 160 -250 {lab=VSS}
N 320 -270 320 -250 {lab=VSS}
N 320 -300 360 -300 {lab=VSS}
N 360 -300 360 -250 {lab=VSS}
N 660 -400 660 -380 {lab=TC[15:0] bus=1}
N 660 -400 780 -400 {lab=TC[15:0] bus=1}
N 780 -400 780 -350 {lab=TC[15:0] bus=1}
N 780 -350 780 -300 {lab=TC[15:0] bus=1}
N 660 -300 780 -300 {lab=TC[15:0] bus=1}
N 660 -320 660 -300 {lab=TC[15:0] bus=1}
N 780 -350 820 -350 {lab=TC[15:0] bus=1}
N 660 -350 720 -350 {lab=VSS}
N 20 -50 80 -50 {lab=DI}
N 80 -100 80 -50 {lab=DI}
N 80 -50 80 0 {lab=DI}
N 120 -70 120 -50 {lab=DM}
N 120 -50 120 -30 {lab=DM}
N 120 -50 280 -50 {lab=DM}
N 280 -100 280 -50 {lab=DM}
N 280 -50 280 0 {lab=DM}
N 320 -70 320 -50 {lab=DO}
N 320 -50 320 -30 {lab=DO}
N 320 -50 500 -50 {lab=DO}
N 500 -50 520 -50 {lab=DO}
N 580 -50 620 -50 {lab=DM}
N 500 -70 500 -50 {lab=DO}
N 20 -150 120 -150 {lab=VDD}
N 120 -150 160 -150 {lab=VDD}
N 160 -150 320 -150 {lab=VDD}
N 320 -150 360 -150 {lab=VDD}
N 360 -150 500 -150 {lab=VDD}
N 120 -150 120 -130 {lab=VDD}
N 120 -100 160 -100 {lab=VDD}
N 160 -150 160 -100 {lab=VDD}
N 320 -150 320 -130 {lab=VDD}
N 320 -100 360 -100 {lab=VDD}
N 360 -150 360 -100 {lab=VDD}
N 500 -150 500 -130 {lab=VDD}
N 440 -100 460 -100 {lab=DI}
N 500 -100 580 -100 {lab=VSS}
N 20 50 120 50 {lab=VSS}
N 120 50 160 50 {lab=VSS}
N 160 50 320 50 {lab=VSS}
N 320 50 360 50 {lab=VSS}
N 120 30 120 50 {lab=VSS}
N 120 0 160 0 {lab=VSS}
N 160 0 160 50 {lab=VSS}
N 320 30 320 50 {lab=VSS}
N 320 0 360 0 {lab=VSS}
N 360 0 360 50 {lab=VSS}
N 660 -100 660 -80 {lab=TD[15:0] bus=1}
N 660 -100 780 -100 {lab=TD[15:0] bus=1}
N 780 -100 780 -50 {lab=TD[15:0] bus=1}
N 780 -50 780 0 {lab=TD[15:0] bus=1}
N 660 0 780 0 {lab=TD[15:0] bus=1}
N 660 -20 660 0 {lab=TD[15:0] bus=1}
N 780 -50 820 -50 {lab=TD[15:0] bus=1}
N 660 -50 720 -50 {lab=VSS}
C {ipin.sym} -200 -460 0 0 {name=p1 lab=CI}
C {opin.sym} -200 -430 0 0 {name=p2 lab=CO}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=DI}
C {opin.sym} -200 -370 0 0 {name=p4 lab=DO}
C {iopin.sym} -200 -340 0 0 {name=p5 lab=TC[15:0]}
C {iopin.sym} -200 -310 0 0 {name=p6 lab=TD[15:0]}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p8 lab=VSS}
C {lab_pin.sym} 20 -350 0 0 {name=p9 lab=CI}
C {lab_wire.sym} 220 -350 0 0 {name=p10 lab=CM}
C {lab_wire.sym} 460 -350 0 0 {name=p11 lab=CO}
C {lab_pin.sym} 20 -450 0 0 {name=p12 lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 820 -350 2 0 {name=p14 lab=TC[15:0]}
C {lab_pin.sym} 720 -350 2 0 {name=p15 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=p16 lab=DI}
C {lab_wire.sym} 220 -50 0 0 {name=p17 lab=DM}
C {lab_wire.sym} 460 -50 0 0 {name=p18 lab=DO}
C {lab_pin.sym} 20 -150 0 0 {name=p19 lab=VDD}
C {lab_pin.sym} 20 50 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=p21 lab=DI}
C {lab_pin.sym} 580 -100 2 0 {name=p22 lab=VSS}
C {lab_pin.sym} 820 -50 2 0 {name=p23 lab=TD[15:0]}
C {lab_pin.sym} 720 -50 2 0 {name=p24 lab=VSS}
C {lab_pin.sym} 580 -350 0 0 {name=p27 lab=CM}
C {lab_pin.sym} 580 -50 0 0 {name=p28 lab=DM}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MCP1
l="tcleval([set ::element_l]u)"
w="tcleval([set ::clock_wp1]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MCN1
l="tcleval([set ::element_l]u)"
w="tcleval([set ::clock_wn1]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MCP2
l="tcleval([set ::element_l]u)"
w="tcleval([set ::clock_wp2]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MCN2
l="tcleval([set ::element_l]u)"
w="tcleval([set ::clock_wn2]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -350 0 0 {name=MTC[15:0]
l="tcleval([set ::unit_l]u)"
w="tcleval([set ::unit_w]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MDP1
l="tcleval([set ::element_l]u)"
w="tcleval([set ::data_wp1]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MDN1
l="tcleval([set ::element_l]u)"
w="tcleval([set ::data_wn1]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MDP2
l="tcleval([set ::element_l]u)"
w="tcleval([set ::data_wp2]u)"
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDN2
l="tcleval([set ::element_l]u)"
w="tcleval([set ::data_wn2]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MDS
l="tcleval([set ::element_l]u)"
w="tcleval([set ::data_speedup_w]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -50 0 0 {name=MTD[15:0]
l="tcleval([set ::unit_l]u)"
w="tcleval([set ::unit_w]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
