set tracks {
    {C D}
    pmos
    {H1 H2 RN}
    {SN G1 G2}
    {}
    nmos
    {Q K}
    QN
    KB
    QI
}
