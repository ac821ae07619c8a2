# MN1 stands between the four outputs, all in one orientation. It is kept as
# one 4 um finger, as in the schematic: drawn as two 2 um halves it raised
# the outputs by 16% at tt, because the narrower fingers moved both the
# mirror ratio and the ratio of MN2 to MN1.
set sizes(bias) {
    {mos MS2  nmos kick nbias vss vss 1 2 1}
    {mos MS3  nmos pbias kick nbias vss 1 0.5 1}
    {mos MO1  nmos ib_csa nbias vss vss 2 2 1}
    {mos MO2  nmos ib_shaper nbias vss vss 2 2 1}
    {mos MN1  nmos nbias nbias vss vss 4 2 1}
    {mos MO3  nmos ib_lower nbias vss vss 2 2 1}
    {mos MO4  nmos ib_upper nbias vss vss 2 2 1}
    {mos MN2  nmos pbias nbias degen vss 16 2 4}
    {res R1   rppd 2 22 1 {degen vss 2}}
    {pair MP1 MP2 pmos nbias pbias pbias pbias vdd vdd 8 2 2}
    {mos MS1  pmos kick vss vdd vdd 0.3 10 1}
}

set ports(bias) {vdd vss ib_csa ib_shaper ib_lower ib_upper}
