set tracks {
    C
    K
    pmos
    {G1 RN Q}
    {H1 H2 QI}
    {G2 KB QN}
    nmos
    SN
    D
}
