set tracks {
    C
    K
    pmos
    {G1 QI Q}
    {H1 H2 RN}
    {G2 KB QN}
    nmos
    SN
    D
    F
}
