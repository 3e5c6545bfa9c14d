** netlisted by xschem from xschem/tdc_stage.sch
* netlist.test case: the XMDN2 line cut short after l=
.subckt tdc_stage CI CO DI DO TC[15] TC[14] TC[13] TC[12] TC[11] TC[10] TC[9] TC[8] TC[7] TC[6] TC[5] TC[4] TC[3] TC[2] TC[1]
+ TC[0] TD[15] TD[14] TD[13] TD[12] TD[11] TD[10] TD[9] TD[8] TD[7] TD[6] TD[5] TD[4] TD[3] TD[2] TD[1] TD[0] VDD VSS
*.PININFO CI:I CO:O DI:I DO:O TC[15:0]:B TD[15:0]:B VDD:B VSS:B
XMCP1 CM CI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMCN1 CM CI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMCP2 CO CM VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMCN2 CO CM VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMTC[15] TC[15] CM TC[15] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[14] TC[14] CM TC[14] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[13] TC[13] CM TC[13] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[12] TC[12] CM TC[12] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[11] TC[11] CM TC[11] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[10] TC[10] CM TC[10] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[9] TC[9] CM TC[9] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[8] TC[8] CM TC[8] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[7] TC[7] CM TC[7] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[6] TC[6] CM TC[6] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[5] TC[5] CM TC[5] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[4] TC[4] CM TC[4] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[3] TC[3] CM TC[3] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[2] TC[2] CM TC[2] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[1] TC[1] CM TC[1] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTC[0] TC[0] CM TC[0] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMDP1 DM DI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMDN1 DM DI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMDP2 DO DM VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMDN2 DO DM VSS VSS sg13_lv_nmos w=0.40u l=
XMDS VDD DI DO VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMTD[15] TD[15] DM TD[15] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[14] TD[14] DM TD[14] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[13] TD[13] DM TD[13] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[12] TD[12] DM TD[12] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[11] TD[11] DM TD[11] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[10] TD[10] DM TD[10] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[9] TD[9] DM TD[9] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[8] TD[8] DM TD[8] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[7] TD[7] DM TD[7] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[6] TD[6] DM TD[6] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[5] TD[5] DM TD[5] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[4] TD[4] DM TD[4] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[3] TD[3] DM TD[3] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[2] TD[2] DM TD[2] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[1] TD[1] DM TD[1] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
XMTD[0] TD[0] DM TD[0] VSS sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
.ends
