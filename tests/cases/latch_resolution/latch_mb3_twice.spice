** latch resolution test case: tdc_latch as netlisted, with its data-side input nmos twice
** netlisted by xschem from xschem/tdc_latch.sch, sizing sizing/tdc16.tcl
.subckt tdc_latch C D K Q VDD VSS
*.PININFO C:I D:I K:I Q:O VDD:B VSS:B
XMA1 G1 C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMA2 G1 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMA3 G1 C A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMA4 A G2 F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMB1 G2 D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMB2 G2 G1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMB3 G2 D B VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMB3 G2 D B VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMB4 B G1 F VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMF F KB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMH1P H1 G1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMH1N H1 G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMH2P H2 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMH2N H2 G2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKP KB K VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMKN KB K VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSP1 SN H1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMSP2 SN K VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMSN1 SN K XS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSN2 XS H1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP1 RN H2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMRP2 RN K VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMRN1 RN K XR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRN2 XR H2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMLP1 QI SN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMLP2 QI QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMLN1 QI SN XL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMLN2 XL QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNP1 QN RN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNP2 QN QI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNN1 QN RN XN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNN2 XN QI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMOP Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMON Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
