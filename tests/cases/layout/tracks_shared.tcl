set tracks {
    {C D}
    pmos
    {H1 H2}
    {SN G1 G2 RN}
    {}
    nmos
    {Q QN}
    K
    KB
    QI
}
