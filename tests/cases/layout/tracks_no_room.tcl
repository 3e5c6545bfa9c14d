set tracks {
    K
    {C H2}
    pmos
    {G1 RN Q}
    {H1 QI}
    {G2 KB QN}
    nmos
    SN
    F
    {}
    D
}
