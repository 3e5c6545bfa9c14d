set columns {
    {{MKP KB K VDD latch_logic_wp latch_l}     {MKN KB K VSS latch_logic_wn latch_l}}
    {{MLP2 VDD QN QI latch_logic_wp latch_l}   {MLN2 VSS QN XL latch_logic_wn latch_l}}
    {{MLP1 QI SN VDD latch_logic_wp latch_l}   {MLN1 XL SN QI latch_logic_wn latch_l}}
    {{MSP2 VDD K SN latch_logic_wp latch_l}    {MSN2 VSS K XS latch_logic_wn latch_l}}
    {{MSP1 SN H1 VDD latch_logic_wp latch_l}   {MSN1 XS H1 SN latch_logic_wn latch_l}}
    {{MH1P H1 G1 VDD latch_logic_wp latch_grant_lp} {MH1N H1 G1 VSS latch_logic_wn latch_l}}
    {{MA1 VDD C G1 latch_in_wp latch_l}        {MA3 G1 C A latch_in_wn latch_l}}
    {{MA2 G1 G2 VDD latch_cross_wp latch_l}    {MA4 A G2 F latch_cross_wn latch_l}}
    {{MB2 VDD G1 G2 latch_cross_wp latch_l}    {MB4 F G1 B latch_cross_wn latch_l}}
    {{MB1 G2 D VDD latch_in_wp latch_l}        {MB3 B D G2 latch_in_wn latch_l}}
    {{MH2P VDD G2 H2 latch_logic_wp latch_grant_lp} {MH2N VSS G2 H2 latch_logic_wn latch_l}}
    {{MRP1 VDD H2 RN latch_logic_wp latch_l}   {MRN1 RN H2 XR latch_logic_wn latch_l}}
    {{MRP2 RN K VDD latch_logic_wp latch_l}    {MRN2 XR K VSS latch_logic_wn latch_l}}
    {{MNP1 VDD RN QN latch_logic_wp latch_l}   {MNN1 QN RN XN latch_logic_wn latch_l}}
    {{MNP2 QN QI VDD latch_logic_wp latch_l}   {MNN2 XN QI VSS latch_logic_wn latch_l}}
    {{MOP VDD QN Q latch_logic_wp latch_l}     {MON VSS QN Q latch_logic_wn latch_l}}
}
