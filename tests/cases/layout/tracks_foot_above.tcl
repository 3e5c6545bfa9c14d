set tracks {
    {C D}
    pmos
    {H1 H2}
    {SN G1 G2 RN}
    KB
    nmos
    {Q K}
    QN
    {}
    QI
}
